# ------------------------------------------------------------------------------
# test_study.py : kit report readers, finger pitch and thermal table
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from drecl import device_cells, study

FIXTURES = Path(__file__).parent / "fixtures" / "study"
CASES    = Path(__file__).parent / "cases" / "study"

# captured from the kit's run_lvs.py on this machine; layout runs end in a Congratulations or an ERROR line
MATCH_LOG         = FIXTURES / "lvs_match_npn13g2_nx2_log.txt"
MATCH_NETLIST     = FIXTURES / "lvs_match_npn13g2_nx2_extracted.txt"
MISMATCH_LOG      = FIXTURES / "lvs_mismatch_npn13g2_nx2_x_element_log.txt"
MISMATCH_NETLIST  = FIXTURES / "lvs_mismatch_npn13g2_nx2_x_element_extracted.txt"
EMPTY_LOG         = FIXTURES / "lvs_empty_layout_log.txt"
EMPTY_NETLIST     = FIXTURES / "lvs_empty_layout_extracted.txt"

# captured from the kit's run_drc.py, trimmed to the rules that fired and a few clean ones
DRC_VIOLATIONS    = FIXTURES / "drc_violations_ihp_ptap1_lyrdb.txt"
DRC_CLEAN         = FIXTURES / "drc_clean_kit_ptap1_lyrdb.txt"

EMWIND            = (33, 0)
EMITTER_NM        = (70, 900)


# ------------------------------------------------------------------------------
# LVS log reader
# ------------------------------------------------------------------------------
def test_captured_match_is_a_match_with_its_two_devices():
    verdict = study.read_lvs(MATCH_LOG, MATCH_NETLIST, expected_devices=2)
    assert verdict.status == "match"
    assert verdict.matched
    assert [line.split()[0] for line in verdict.devices] == ["Q$1", "R$2"]


def test_captured_mismatch_is_a_mismatch():
    verdict = study.read_lvs(MISMATCH_LOG, MISMATCH_NETLIST, expected_devices=2)
    assert verdict.status == "mismatch"
    assert verdict.readable and not verdict.matched


def test_empty_layout_that_the_kit_passes_is_not_a_match():
    assert "Congratulations! Netlists match." in EMPTY_LOG.read_text()
    verdict = study.read_lvs(EMPTY_LOG, EMPTY_NETLIST)
    assert verdict.status == "empty"
    assert not verdict.matched


def test_match_with_the_wrong_device_count_is_not_a_match():
    verdict = study.read_lvs(MATCH_LOG, MATCH_NETLIST, expected_devices=3)
    assert verdict.status == "mismatch"
    assert "expected 3" in verdict.reason


def test_garbled_log_cannot_be_read(tmp_path):
    lines = MATCH_LOG.read_text().splitlines()
    lines[len(lines) // 2] = "\x1b[31m#@!& lost"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines))
    verdict = study.read_lvs(garbled, MATCH_NETLIST)
    assert verdict.status == "unreadable"
    assert not verdict.readable


def test_log_of_another_tool_cannot_be_read():
    verdict = study.read_lvs(CASES / "not_a_kit_log.txt", MATCH_NETLIST)
    assert verdict.status == "unreadable"


@pytest.mark.parametrize("keep", ["before the verdict", "after the verdict"])
def test_truncated_log_cannot_be_read(tmp_path, keep):
    lines = MATCH_LOG.read_text().splitlines()
    verdict_line = next(index for index, line in enumerate(lines) if "Congratulations" in line)
    cut = verdict_line if keep == "before the verdict" else verdict_line + 1
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:cut]))
    assert study.read_lvs(truncated, MATCH_NETLIST).status == "unreadable"


def test_missing_log_cannot_be_read(tmp_path):
    verdict = study.read_lvs(tmp_path / "drecl_dev_npn13g2_nx2.log", MATCH_NETLIST)
    assert verdict.status == "unreadable"


def test_match_without_an_extracted_netlist_cannot_be_read(tmp_path):
    verdict = study.read_lvs(MATCH_LOG, tmp_path / "drecl_dev_npn13g2_nx2_extracted.cir")
    assert verdict.status == "unreadable"


def test_log_with_both_verdicts_cannot_be_read(tmp_path):
    lines = MATCH_LOG.read_text().splitlines()
    mismatch = next(line for line in MISMATCH_LOG.read_text().splitlines() if "Netlists don't match" in line)
    both = tmp_path / "both.txt"
    both.write_text("\n".join(lines[:-1] + [mismatch, lines[-1]]))
    assert study.read_lvs(both, MATCH_NETLIST).status == "unreadable"


# ------------------------------------------------------------------------------
# DRC report reader
# ------------------------------------------------------------------------------
def run_folder(tmp_path, source: Path) -> Path:
    folder = tmp_path / "drc"
    folder.mkdir()
    shutil.copy(source, folder / "cell_cell_full.lyrdb")
    return folder


def test_report_with_violations_names_each_rule_and_count(tmp_path):
    result = study.read_drc(run_folder(tmp_path, DRC_VIOLATIONS))
    assert result.rules == {"M1.d": 1}
    assert not result.clean


def test_clean_report_is_clean(tmp_path):
    result = study.read_drc(run_folder(tmp_path, DRC_CLEAN))
    assert result.rules == {}
    assert result.clean
    assert result.categories > 0


@pytest.mark.parametrize("case", ["garbled.lyrdb.txt", "truncated.lyrdb.txt", "no_rules.lyrdb.txt"])
def test_unreadable_report_fails(tmp_path, case):
    with pytest.raises(study.StudyError):
        study.read_drc(run_folder(tmp_path, CASES / case))


def test_missing_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="found 0"):
        study.read_drc(tmp_path)


def test_two_reports_fail(tmp_path):
    folder = run_folder(tmp_path, DRC_CLEAN)
    shutil.copy(DRC_CLEAN, folder / "cell_cell_metal1.lyrdb")
    with pytest.raises(study.StudyError, match="found 2"):
        study.read_drc(folder)


def test_crashed_rule_table_is_a_failure_though_the_report_reads(tmp_path):
    result = study.read_drc(run_folder(tmp_path, DRC_CLEAN))
    console = "metal1 generated an exception: boom\nTotal DRC Run time: 60 seconds\n"
    assert study.drc_console_problems(console, 0, result)
    assert not study.drc_console_problems("Total DRC Run time: 60 seconds\n", 0, result)


def test_unfinished_or_inconsistent_drc_run_is_a_failure(tmp_path):
    clean = study.read_drc(run_folder(tmp_path, DRC_CLEAN))
    assert study.drc_console_problems("", 0, clean)
    assert study.drc_console_problems("Total DRC Run time: 60 seconds\n", 1, clean)
    assert study.drc_console_problems("Total DRC Run time: 60 seconds\n", 2, clean)


# ------------------------------------------------------------------------------
# finger pitch
# ------------------------------------------------------------------------------
def two_windows(tmp_path, pitch_nm: int) -> Path:
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pitch")
    layer = layout.layer(*EMWIND)
    width, height = EMITTER_NM
    for centre in (0, pitch_nm):
        top.shapes(layer).insert(kdb.Box(centre - width // 2, -height // 2, centre + width // 2, height // 2))
    path = tmp_path / f"pitch_{pitch_nm}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("pitch_nm", [1845, 1855])
def test_pitch_is_reported_exactly_and_off_by_five_nm_is_off(tmp_path, pitch_nm):
    check = study.pitch_check(two_windows(tmp_path, pitch_nm), expected_um=1.850, tolerance_um=0.001)
    assert check["measured_um"] == pitch_nm / 1000
    assert check["on_pitch"] is False


@pytest.mark.parametrize("pitch_nm, on_pitch", [(1848, False), (1849, True), (1850, True), (1851, True),
                                                 (1852, False)])
def test_pitch_passes_only_within_one_nm(tmp_path, pitch_nm, on_pitch):
    check = study.pitch_check(two_windows(tmp_path, pitch_nm), expected_um=1.850, tolerance_um=0.001)
    assert check["on_pitch"] is on_pitch


def test_study_tolerance_is_one_nm():
    assert study.PITCH_TOLERANCE_UM == 0.001


# ------------------------------------------------------------------------------
# schematic forms
# ------------------------------------------------------------------------------
def test_npn_schematic_uses_a_q_element_and_a_substrate_tie():
    text = study.study_schematic(device_cells.by_name("drecl_dev_npn13g2_nx2"))
    assert ".SUBCKT drecl_dev_npn13g2_nx2 C B E VEE" in text
    assert "Q1 C B E SUB npn13G2 le=0.9u we=0.07u Nx=2" in text
    assert "RT1 VEE SUB ptap1 A=1p P=4u" in text


def test_tap_schematic_carries_area_and_perimeter():
    text = study.study_schematic(device_cells.by_name("drecl_dev_ntap1_w2"))
    assert "R1 VCC WELL ntap1 A=2p P=6u" in text


def test_lengths_without_a_unit_are_refused():
    with pytest.raises(study.StudyError):
        study.microns("4")


# ------------------------------------------------------------------------------
# report table
# ------------------------------------------------------------------------------
def small_result() -> dict:
    check = {"measured_um": 1.85, "expected_um": 1.85, "tolerance_um": 0.001, "on_pitch": True, "windows": 2}
    off = {"measured_um": 1.845, "expected_um": 1.85, "tolerance_um": 0.001, "on_pitch": False, "windows": 2}
    return {
        "records": [
            {"device": "ptap1", "generator": "kit PCell", "variant": "1 um", "texts": ["sub!"],
             "drc": {"rules": {}}, "lvs": {"verdict": "match", "extracted": ["R$1 VEE \\$2 ptap1 A=1p P=4u"]}},
            {"device": "ptap1", "generator": "ihp-gdsfactory 2.0.1", "variant": "1 um", "texts": [],
             "drc": {"rules": {"M1.d": 1}}, "lvs": {"verdict": "mismatch", "extracted": []}},
        ],
        "pitch": {"expected_um": 1.85, "tolerance_um": 0.001, "columns": ["kit PCell", "other"],
                  "rows": [{"Nx": 2, "kit PCell": check, "other": off}]},
        "thermal": {"card":     {"model": "npn13G2_NX_vbic"},
                    "bench":    {"corner": "tt", "collector_v": 1.0, "base_v": 0.0},
                    "cases":    [thermal_case(1, 11352.0, 0.4287e-12, 11.25e-9),
                                 thermal_case(2, 6083.4, 0.8282e-12, 6.03e-9)],
                    "failures": []},
    }


def thermal_case(nx: int, rth: float, cth: float, tau: float) -> dict:
    return {"nx": nx, "emitter_ma": [0.1 * nx, 1.0 * nx], "rth_k_per_w": rth, "cth_j_per_k": cth,
            "cth_ngspice": 1e-12, "rth_cth_s": rth * cth, "rth_cth_ngspice_s": rth * 1e-12, "tau_s": tau,
            "rise_before_k": 2.03, "rise_after_k": 21.20, "power_rth_k": 21.21, "rise_error": -0.0005,
            "loop_gain": 0.009}


def test_table_is_marked_generated_and_shows_each_verdict():
    table = study.rst_table(small_result())
    assert table.splitlines()[0].startswith(".. Generated by drecl.study")
    assert "clean, density not run" in table
    assert "M1.d (1)" in table
    assert "mismatch; extracted no device" in table
    assert "``sub!``" in table
    assert "1.845 (off)" in table
    assert table == study.rst_table(small_result())


def test_extracted_model_is_the_last_word_before_the_parameters():
    assert study.device_model("Q$1 C B E \\$5 npn13G2 we=70n le=900n Nx=2 m=1") == "npn13G2"
    assert study.device_model("R$2 VEE \\$5 ptap1 A=1p P=4u") == "ptap1"


def test_table_shows_the_thermal_step_at_both_nx():
    table = study.rst_table(small_result())
    assert "npn13G2 thermal step at tt" in table
    assert "0.429" in table and "0.828" in table
    assert "4.87" in table and "11.25" in table
    assert "2.31" in table
    assert "0.9995" in table


def test_thermal_step_that_could_not_run_is_a_failure_in_one_line(tmp_path, monkeypatch):
    monkeypatch.setattr(study.thermal, "MODEL_LIBRARY", tmp_path / "hbt.lib")
    heating = study.thermal_study(tmp_path / "thermal")
    assert heating["failures"] and "\n" not in heating["failures"][0]
    result = small_result()
    result["thermal"] = heating
    assert "npn13G2 thermal step not measured" in study.rst_table(result)
