# ------------------------------------------------------------------------------
# test_measure.py : waveform measurement and ngspice log tests
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from drecl import measure, spice
from drecl.characterise import evaluate
from drecl.measure import MeasureError
from drecl.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "measure"

# one pulse between 0.2 and 1.0: rises over 100-200, falls over 300-400
PULSE_TIME   = [0.0, 100.0, 200.0, 300.0, 400.0, 500.0]
PULSE_VALUES = [0.2, 0.2, 1.0, 1.0, 0.2, 0.2]

# two pulses between 0 and 1: mid-swing rises at 1.5 and 5.5
TRAIN_TIME   = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0]
TRAIN_VALUES = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0]

# straight ramp of 4 between 0.2 and 1.0, starting at 10
RAMP_START    = 10.0
RAMP_DURATION = 4.0
RAMP_LOW      = 0.2
RAMP_HIGH     = 1.0
RAMP_TIME     = np.linspace(0.0, 30.0, 301)


def ramp(first: float, second: float, time=RAMP_TIME) -> np.ndarray:
    corners = [0.0, RAMP_START, RAMP_START + RAMP_DURATION, 30.0]
    return np.interp(time, corners, [first, first, second, second])


# ------------------------------------------------------------------------------
# crossing
# ------------------------------------------------------------------------------
def test_crossing_rising():
    assert measure.crossing(PULSE_TIME, PULSE_VALUES, 0.44, True) == pytest.approx(130.0, abs=1e-9)


def test_crossing_falling():
    assert measure.crossing(PULSE_TIME, PULSE_VALUES, 0.44, False) == pytest.approx(370.0, abs=1e-9)


def test_crossing_first_edge_without_window():
    assert measure.crossing(TRAIN_TIME, TRAIN_VALUES, 0.5, True) == pytest.approx(1.5, abs=1e-9)


def test_crossing_after_skips_earlier_edge():
    assert measure.crossing(TRAIN_TIME, TRAIN_VALUES, 0.5, True, after=2.0) == pytest.approx(5.5, abs=1e-9)


def test_crossing_window_holds_edge():
    time = measure.crossing(TRAIN_TIME, TRAIN_VALUES, 0.5, True, after=2.0, before=6.0)
    assert time == pytest.approx(5.5, abs=1e-9)


def test_crossing_before_closes_window():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(TRAIN_TIME, TRAIN_VALUES, 0.5, True, after=2.0, before=5.0)


def test_crossing_inside_segment_after_window_start():
    assert measure.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.7, True, after=0.5) == pytest.approx(0.7, abs=1e-9)


def test_crossing_flat_waveform_raises():
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(PULSE_TIME, [0.2] * len(PULSE_TIME), 0.44, True)


def test_crossing_level_above_swing_raises():
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(PULSE_TIME, PULSE_VALUES, 1.5, False)


@pytest.mark.parametrize("time, values, after", [
    ([0.0], [0.0], 0.0),
    ([], [], 0.0),
    (TRAIN_TIME, TRAIN_VALUES, 8.5),
])
def test_crossing_too_few_samples_raises(time, values, after):
    with pytest.raises(MeasureError, match="no samples|no rising crossing"):
        measure.crossing(time, values, 0.5, True, after=after)


# ------------------------------------------------------------------------------
# edge
# ------------------------------------------------------------------------------
def test_edge_rising_ramp():
    middle, transition = measure.edge(RAMP_TIME, ramp(RAMP_LOW, RAMP_HIGH), RAMP_LOW, RAMP_HIGH, True, 0.0)
    assert middle == pytest.approx(RAMP_START + 0.5 * RAMP_DURATION, abs=1e-9)
    assert transition == pytest.approx(0.6 * RAMP_DURATION, abs=1e-9)


def test_edge_falling_ramp():
    middle, transition = measure.edge(RAMP_TIME, ramp(RAMP_HIGH, RAMP_LOW), RAMP_LOW, RAMP_HIGH, False, 0.0)
    assert middle == pytest.approx(RAMP_START + 0.5 * RAMP_DURATION, abs=1e-9)
    assert transition == pytest.approx(0.6 * RAMP_DURATION, abs=1e-9)


def test_edge_other_thresholds():
    middle, transition = measure.edge(RAMP_TIME, ramp(RAMP_LOW, RAMP_HIGH), RAMP_LOW, RAMP_HIGH, True, 0.0,
                                      lower_pct=10.0, upper_pct=90.0)
    assert transition == pytest.approx(0.8 * RAMP_DURATION, abs=1e-9)


def test_edge_ramp_given_by_corners():
    time = [0.0, RAMP_START, RAMP_START + RAMP_DURATION, 30.0]
    values = ramp(RAMP_LOW, RAMP_HIGH, time)
    middle, transition = measure.edge(time, values, RAMP_LOW, RAMP_HIGH, True, 0.0)
    assert middle == pytest.approx(RAMP_START + 0.5 * RAMP_DURATION, abs=1e-9)
    assert transition == pytest.approx(0.6 * RAMP_DURATION, abs=1e-9)


def test_edge_tiny_swing_measures():
    low, high = 1.0, 1.0 + 1e-9
    middle, transition = measure.edge(RAMP_TIME, ramp(low, high), low, high, True, 0.0)
    assert middle == pytest.approx(RAMP_START + 0.5 * RAMP_DURATION, abs=1e-4)
    assert transition == pytest.approx(0.6 * RAMP_DURATION, abs=1e-4)


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (RAMP_HIGH, RAMP_LOW)])
def test_edge_no_swing_raises(low, high):
    with pytest.raises(MeasureError, match="no swing"):
        measure.edge(RAMP_TIME, ramp(RAMP_LOW, RAMP_HIGH), low, high, True, 0.0)


# ------------------------------------------------------------------------------
# level
# ------------------------------------------------------------------------------
def test_level_mean_over_window():
    time = np.arange(10.0)
    assert measure.level(time, 2 * time, 2.0, 4.0) == pytest.approx(6.0)


def test_level_empty_window_raises():
    time = np.arange(10.0)
    with pytest.raises(MeasureError, match="no samples"):
        measure.level(time, 2 * time, 4.2, 4.8)


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def test_wrdata_good_file():
    wave = measure.read_wrdata(CASES / "good.txt", ["in", "out"])

    assert set(wave) == {"time", "in", "out"}
    assert wave["time"] == pytest.approx([0.0, 1e-12, 2e-12, 3e-12])
    assert wave["in"] == pytest.approx([0.2, 0.4, 0.6, 0.8])
    assert wave["out"] == pytest.approx([1.0, 0.9, 0.7, 0.5])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "wave.txt", ["in", "out"])


def test_wrdata_garbled_file():
    with pytest.raises(MeasureError, match="garbled"):
        measure.read_wrdata(CASES / "garbled.txt", ["in", "out"])


def test_wrdata_wrong_column_count():
    with pytest.raises(MeasureError, match="expected 4 columns"):
        measure.read_wrdata(CASES / "columns.txt", ["in", "out"])


def test_wrdata_more_names_than_vectors():
    with pytest.raises(MeasureError, match="expected 6 columns"):
        measure.read_wrdata(CASES / "good.txt", ["in", "out", "extra"])


def test_wrdata_too_few_rows():
    with pytest.raises(MeasureError, match="some rows"):
        measure.read_wrdata(CASES / "short.txt", ["in", "out"])


def test_wrdata_time_backwards():
    with pytest.raises(MeasureError, match="backwards"):
        measure.read_wrdata(CASES / "backwards.txt", ["in", "out"])


# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------
def test_parse_collects_figures():
    log = "Circuit: * bench\nTOUT = 1.5e-10\n  swing_mv   =  300\nNote: no DC path\ndrecl_done = 1\n"
    assert spice.parse(log) == {"tout": 1.5e-10, "swing_mv": 300.0, "drecl_done": 1.0}


def test_parse_truncated_log_raises():
    with pytest.raises(SimulationError, match="ended before its last line"):
        spice.parse("tout = 1.5e-10\nswing_mv = 300\n")


def test_parse_error_line_raises():
    with pytest.raises(SimulationError, match="unknown subcircuit"):
        spice.parse("Error: unknown subcircuit xdut\ntout = 1.5e-10\ndrecl_done = 1\n")


@pytest.mark.parametrize("line", ["tout = failed", "tout failed", "TOUT = FAILED"])
def test_parse_failed_measure_raises(line):
    with pytest.raises(SimulationError, match="(?i)measure tout failed"):
        spice.parse(f"{line}\ndrecl_done = 1\n")


def test_need_in_order_asked():
    figures = {"tout": 1.5e-10, "swing_mv": 300.0, "drecl_done": 1.0}
    assert spice.need(figures, "swing_mv", "tout") == [300.0, 1.5e-10]


def test_need_missing_figure_raises():
    with pytest.raises(SimulationError, match="missing figures: tin"):
        spice.need({"tout": 1.5e-10}, "tout", "tin")


# ------------------------------------------------------------------------------
# drive level expressions
# ------------------------------------------------------------------------------
def test_evaluate_expression_of_vdd():
    assert evaluate("vdd - 0.3", 3.3) == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("number", [2.85, 3])
def test_evaluate_number_passes_through(number):
    assert evaluate(number, 3.3) == number


def test_evaluate_power_is_refused():
    with pytest.raises(ValueError):
        evaluate("9 ** 9 ** 9", 3.3)


def test_evaluate_import_raises():
    with pytest.raises(ValueError):
        evaluate("__import__('os')", 3.3)


def test_evaluate_other_name_raises():
    with pytest.raises(ValueError):
        evaluate("vd - 0.3", 3.3)


def test_a_figure_named_error_is_not_an_error():
    assert spice.parse("error_ps = 0.5\ndrecl_done = 1\n")["error_ps"] == 0.5


def test_a_malformed_number_is_not_a_figure():
    with pytest.raises(SimulationError):
        spice.need(spice.parse("tout = 1.2.3\ndrecl_done = 1\n"), "tout")
