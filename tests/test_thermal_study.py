# ------------------------------------------------------------------------------
# test_thermal_study.py : limits and inputs of the thermal start comparison
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from drecl import measure, thermal_study
from drecl.bench import frame

DECK = "\n".join(["* drecl_buf_x1 bench", ".tran 0.1p 71433.3p", ".control", "run",
                  "wrdata wave.txt v(d_t)", "echo drecl_done = 1", ".endc", ".end", ""])


def run(rise_delay=4.0, fall_delay=4.0, rise_skew=0.2, fall_skew=-0.2) -> dict:
    return {"rise_delay": rise_delay, "fall_delay": fall_delay, "rise_skew": rise_skew, "fall_skew": fall_skew,
            "swing": 0.29, "supply": 0.001}


def row(rows: list, figure: str) -> dict:
    return next(found for found in rows if found["figure"] == figure)


# ------------------------------------------------------------------------------
# comparison limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("shift, within", [(0.0599, True), (0.0601, False), (-0.0599, True), (-0.0601, False)])
def test_a_skew_is_held_to_six_hundredths_of_a_picosecond(shift, within):
    found = row(thermal_study.compare(run(), run(rise_skew=0.2 + shift)), "rise_skew")
    assert found["difference"] == pytest.approx(shift)
    assert found["within"] == within


@pytest.mark.parametrize("shift, within", [(0.0599, True), (0.0601, False), (-0.0599, True), (-0.0601, False)])
def test_the_signed_distortion_is_held_to_the_same_limit(shift, within):
    rows = thermal_study.compare(run(), run(fall_delay=4.0 + shift))
    assert row(rows, "dcd")["difference"] == pytest.approx(shift)
    assert row(rows, "dcd")["within"] == within
    assert row(rows, "delay")["difference"] == pytest.approx(shift / 2)
    assert row(rows, "delay")["within"]


def test_the_difference_is_the_long_run_less_the_balanced_start():
    rows = thermal_study.compare(run(fall_skew=-0.25), run(fall_skew=-0.2))
    assert row(rows, "fall_skew")["difference"] == pytest.approx(0.05)
    assert row(thermal_study.compare(run(fall_skew=-0.2), run(fall_skew=-0.25)), "fall_skew")["difference"] \
        == pytest.approx(-0.05)


def test_the_worst_row_is_the_largest_magnitude_in_either_order():
    rows = [{"figure": "rise_skew", "difference": 0.03}, {"figure": "dcd", "difference": -0.05}]
    assert thermal_study.worst(rows)["figure"] == "dcd"
    assert thermal_study.worst(rows[::-1])["figure"] == "dcd"


def test_no_compared_row_fails():
    with pytest.raises(thermal_study.StudyError):
        thermal_study.worst([])


# ------------------------------------------------------------------------------
# missing and garbled inputs
# ------------------------------------------------------------------------------
def test_a_run_without_a_skew_fails():
    broken = run()
    del broken["fall_skew"]
    with pytest.raises(thermal_study.StudyError, match="fall_skew"):
        thermal_study.compare(run(), broken)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.2"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(thermal_study.StudyError):
        thermal_study.compare(run(rise_skew=value), run())


def test_a_thermal_node_missing_from_the_long_run_fails():
    balanced = {"xdut.xq1.t": 3.28, "xdut.xq2.t": 3.28}
    start = {"xdut.xq1.t": 0.02, "xdut.xq2.t": 6.55}
    with pytest.raises(thermal_study.StudyError, match="xdut.xq2.t"):
        thermal_study.thermal_rows(balanced, start, {"xdut.xq1.t": 3.43}, {"xdut.xq1.t": 3.43})


def test_thermal_offsets_and_drift_are_signed():
    found = thermal_study.thermal_rows({"xdut.xq1.t": 3.0}, {"xdut.xq1.t": 0.5}, {"xdut.xq1.t": 3.2},
                                       {"xdut.xq1.t": 3.25})[0]
    assert found["offset_start"] == pytest.approx(-2.5)
    assert found["offset_end"] == pytest.approx(0.2)
    assert found["drift"] == pytest.approx(-0.05)


def test_a_garbled_thermal_wave_fails(tmp_path):
    (tmp_path / "thermal_xdut.txt").write_text("7.0e-08 3.1 7.0e-08 not-a-number\n" * 5)
    with pytest.raises(measure.MeasureError, match="garbled"):
        thermal_study.thermal_means(tmp_path, ["xdut.xq1.t", "xdut.xq2.t"], 100.0, 2)


def test_a_missing_thermal_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        thermal_study.thermal_means(tmp_path, ["xdut.xq1.t"], 100.0, 2)


def test_held_states_with_different_nodes_do_not_balance():
    case = thermal_study.Case("drecl_buf_x1", frame.CHAIN_EDGE, False)
    held = {(case.name, 0): {"temperatures": {"xdut.xq1.t": 0.0}},
            (case.name, 1): {"temperatures": {"xdut.xq2.t": 6.5}}}
    with pytest.raises(measure.MeasureError):
        thermal_study.balance(case, held)


def test_a_failed_measurement_ends_the_run_with_one_line(monkeypatch, tmp_path, capsys):
    def failing(out, workers):
        raise measure.MeasureError("fewer than three rising clock edges after the start")

    monkeypatch.setattr(thermal_study, "run_study", failing)
    assert thermal_study.main(["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "rising clock edges" in error
    assert not (tmp_path / "report.txt").exists()


# ------------------------------------------------------------------------------
# balanced starts
# ------------------------------------------------------------------------------
def test_a_chained_divider_takes_its_own_four_held_starts():
    chained = thermal_study.Case("drecl_div2_x1", frame.CHAIN_EDGE, True)
    held = {(chained.name, variant): {"temperatures": {"xdut.xqmc.t": float(index), "xdrv1.xqmc.t": 1.0}}
            for index, variant in enumerate(thermal_study.held_variants(chained))}
    found = thermal_study.balance(chained, held)
    assert found["xdut.xqmc.t"] == pytest.approx(1.5)
    assert found["xdrv1.xqmc.t"] == pytest.approx(1.0)


def test_the_long_runs_start_is_the_first_held_variant():
    buffer = thermal_study.Case("drecl_buf_x1", frame.CHAIN_EDGE, False)
    chained = thermal_study.Case("drecl_div2_x1", frame.CHAIN_EDGE, True)
    assert thermal_study.held_variants(buffer)[0] == 0
    assert thermal_study.held_variants(chained)[0] == (False, 0)
    assert len(thermal_study.held_variants(chained)) == 4


# ------------------------------------------------------------------------------
# long runs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("run_ps, cycles", [(70000.0, 178), (70000.1, 179), (69999.9, 178)])
def test_the_measured_periods_start_at_least_the_run_length_after_the_clock(run_ps, cycles):
    assert thermal_study.clock_cycles(400.0, 3, run_ps) == cycles
    assert (cycles - 3) * 400.0 >= run_ps


def test_a_clock_without_a_period_fails():
    with pytest.raises(thermal_study.StudyError):
        thermal_study.clock_cycles(0.0, 1)


def test_the_saved_deck_starts_saving_late_and_writes_each_instance():
    deck = thermal_study.saved_deck(DECK, 68490.0, {"xdut": ["xdut.xq1.t"], "xload": ["xload.xq1.t"]})
    lines = deck.split("\n")
    assert ".tran 0.1p 71433.3p 68490.0p" in lines
    done = lines.index("echo drecl_done = 1")
    assert lines[done - 2:done] == ["wrdata thermal_xdut.txt v(xdut.xq1.t)", "wrdata thermal_xload.txt v(xload.xq1.t)"]


@pytest.mark.parametrize("deck", [DECK.replace(".tran 0.1p 71433.3p\n", ""),
                                  DECK.replace(".tran 0.1p 71433.3p", ".tran 0.1p 71433.3p 1000p"),
                                  DECK.replace("echo drecl_done = 1\n", "")])
def test_a_deck_without_one_plain_transient_or_its_closing_line_fails(deck):
    with pytest.raises(thermal_study.StudyError):
        thermal_study.saved_deck(deck, 68490.0, {"xdut": ["xdut.xq1.t"]})


def test_the_thermal_mean_weights_an_uneven_step_by_time():
    time_ps = np.array([0.0, 1.0, 2.0, 10.0])
    values = time_ps * 2
    assert thermal_study.time_mean(time_ps, values, 0.0, 10.0) == pytest.approx(10.0)
    assert thermal_study.time_mean(time_ps, values, 0.5, 1.5) == pytest.approx(2.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 5.0), (5.0, 10.1), (5.0, 5.0)])
def test_a_thermal_window_past_the_wave_fails(start, stop):
    with pytest.raises(thermal_study.StudyError):
        thermal_study.time_mean([0.0, 10.0], [1.0, 1.0], start, stop)


def test_the_pair_devices_are_those_on_the_input_pins():
    assert thermal_study.pair_nodes(frame.Cell("drecl_buf_x1"), ("A", "A_N")) == ["xdut.xq1.t", "xdut.xq2.t"]
    with pytest.raises(thermal_study.StudyError):
        thermal_study.pair_nodes(frame.Cell("drecl_buf_x1"), ("CLK",))
