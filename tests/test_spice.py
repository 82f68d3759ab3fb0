# ------------------------------------------------------------------------------
# test_spice.py : simulator warning tally and rppd vmax runs
# ------------------------------------------------------------------------------
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from drecl import spice
from drecl.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "spice"

VMAX_I1 = "V(i1,c) voltage is greater than specified by vmax"
VMAX_I2 = "V(i2,c) voltage is greater than specified by vmax"
GMIN    = "Warning: Dynamic gmin stepping failed"
SUPPLY_MAX_V = 3.465



def case(name: str) -> str:
    """A log excerpt without its banner."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith("#"))


@pytest.fixture(autouse=True)
def clean_tally():
    spice.reset_warnings()
    yield
    spice.reset_warnings()


# ------------------------------------------------------------------------------
# tally
# ------------------------------------------------------------------------------
def test_repeated_warning_counted_once_per_line():
    figures = spice.parse(case("repeated_log.txt"))
    assert figures["drecl_done"] == 1.0
    assert spice.warning_tally() == {f"OSDI(debug) n.xdut.x0.nr1: WARNING: {VMAX_I1}": (3, 1)}


def test_every_warning_class_kept():
    spice.parse(case("mixed_log.txt"))
    assert spice.warning_tally() == {
        f"OSDI(debug) n.xfix_bias.x3.nr1: WARNING: {VMAX_I1}":                    (2, 1),
        f"OSDI(debug) n.xdut.x2.nr1: WARNING: {VMAX_I2}":                         (1, 1),
        "The temperature limiting function received NaN.":                         (1, 1),
        "Warning: singular matrix:  check node xdut.xqa0n.s1":                     (1, 1),
        GMIN:                                                                      (1, 1),
        "OSDI(warn) n.xdut.x1.nr1: Irb current density is greater than specified by jmax": (1, 1),
    }


def test_notes_are_not_warnings():
    found = spice.warnings_in(case("mixed_log.txt"))
    assert not any(text.startswith("Note:") or "heat sink" in text or "shown only once" in text for text in found)


def test_runs_add_up():
    for _ in range(2):
        spice.parse(case("repeated_log.txt"))
    spice.parse(case("mixed_log.txt"))
    assert spice.warning_tally()[f"OSDI(debug) n.xdut.x0.nr1: WARNING: {VMAX_I1}"] == (6, 2)
    assert spice.warning_tally()[GMIN] == (1, 1)


def test_order_does_not_change_tally():
    spice.parse(case("first_log.txt"))
    forward_tally, forward_lines = spice.warning_tally(), spice.warning_lines()
    spice.reset_warnings()
    spice.parse(case("second_log.txt"))
    assert spice.warning_tally() == forward_tally
    assert spice.warning_lines() == forward_lines
    assert len(forward_lines) == 2


def test_figure_named_warning_is_a_figure():
    figures = spice.parse(case("figures_log.txt"))
    assert figures["warning_count"] == 3.0
    assert spice.warning_tally() == {}


def test_tally_is_thread_safe():
    log = case("repeated_log.txt")
    with ThreadPoolExecutor(max_workers=8) as pool:
        list(pool.map(lambda _: spice.parse(log), range(400)))
    assert spice.warning_tally() == {f"OSDI(debug) n.xdut.x0.nr1: WARNING: {VMAX_I1}": (1200, 400)}


# ------------------------------------------------------------------------------
# voided runs
# ------------------------------------------------------------------------------
def test_error_line_still_fails():
    with pytest.raises(SimulationError, match="unknown subcircuit"):
        spice.parse(case("error_log.txt"))
    assert spice.warning_tally() == {GMIN: (1, 1)}


ABORTED = re.compile(r"^\s*tran simulation\(s\) aborted\s*$")


def test_an_aborted_analysis_voids_the_run_unless_the_caller_tolerates_it():
    log = "tran simulation(s) aborted\ndrecl_done = 1\n"
    with pytest.raises(SimulationError, match="aborted"):
        spice.parse(log)
    assert spice.parse(log, tolerated=(ABORTED,)) == {"drecl_done": 1.0}


def test_a_tolerated_abort_still_fails_on_an_error_line():
    log = "tran simulation(s) aborted\nError: no such vector\ndrecl_done = 1\n"
    with pytest.raises(SimulationError, match="no such vector"):
        spice.parse(log, tolerated=(ABORTED,))


def test_truncated_log_still_fails():
    with pytest.raises(SimulationError, match="ended before its last line"):
        spice.parse(case("truncated_log.txt"))
    assert spice.warning_tally() == {f"OSDI(debug) n.xdut.x0.nr1: WARNING: {VMAX_I1}": (1, 1)}


# ------------------------------------------------------------------------------
# report lines
# ------------------------------------------------------------------------------
def test_report_lines_most_frequent_first():
    spice.parse(case("mixed_log.txt"))
    lines = spice.warning_lines()
    assert lines[0] == f"ngspice warning, 2 times in 1 run: OSDI(debug) n.xfix_bias.x3.nr1: WARNING: {VMAX_I1}"
    assert "ngspice warning, once in 1 run: The temperature limiting function received NaN." in lines
    assert len(lines) == 6


def test_report_lines_are_never_figures():
    for name in ("mixed_log.txt", "repeated_log.txt", "figures_log.txt"):
        spice.parse(case(name))
    spice.record_warnings(spice.warnings_in("Warning: tout = 1.5e-10\n"))
    lines = spice.warning_lines()
    assert lines
    assert not any(spice.FIGURE.match(line) or spice.FAILED_MEASURE.match(line) for line in lines)
    assert spice.parse("\n".join(lines) + "\ndrecl_done = 1\n") == {"drecl_done": 1.0}


def test_no_warnings_no_lines():
    spice.parse("tout = 1.5e-10\ndrecl_done = 1\n")
    assert spice.warning_lines() == []


# ------------------------------------------------------------------------------
# rppd vmax in ngspice
# ------------------------------------------------------------------------------
def vmax_warnings() -> dict:
    return {text: counts for text, counts in spice.warning_tally().items() if "vmax" in text}


def test_rppd_converged_point_is_quiet(tmp_path, ngspice):
    figures = spice.run((CASES / "rppd_converged.sp").read_text(), tmp_path)
    assert spice.warning_tally() == {}
    assert 3.0 < figures["r1_i1_v"] < SUPPLY_MAX_V
    assert figures["r2_i2_v"] == pytest.approx(figures["r1_i1_v"])


def test_rppd_vmax_compares_body_with_end_node(tmp_path, ngspice):
    figures = spice.run((CASES / "rppd_vmax.sp").read_text(), tmp_path)
    assert 3.0 < figures["r3_i1_v"] < 3.4
    assert set(vmax_warnings()) == {f"OSDI(debug) n.xr1.nr1: WARNING: {VMAX_I1}",
                                    f"OSDI(debug) n.xr2.nr1: WARNING: {VMAX_I2}"}


def test_rppd_vmax_fires_on_iterates_only(tmp_path, ngspice):
    deck = (CASES / "rppd_stage.sp").read_text()
    quiet = spice.run(deck, tmp_path / "newton")
    assert spice.warning_tally() == {}

    # skipping the plain Newton start sends ngspice through gmin stepping to the same point
    title, rest = deck.split("\n", 1)
    stepped = spice.run(f"{title}\n.option noopiter\n{rest}", tmp_path / "gmin")
    assert vmax_warnings()
    assert GMIN in spice.warning_tally()
    for name in ("y_v", "yn_v", "e_v", "s_v"):
        assert stepped[name] == pytest.approx(quiet[name], abs=1e-5)
    assert max(quiet.values()) <= SUPPLY_MAX_V
