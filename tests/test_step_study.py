# ------------------------------------------------------------------------------
# test_step_study.py : limits and worst picks of the step comparison
# ------------------------------------------------------------------------------
import math

import pytest

from drecl import step_study

TASK = {"kind": "bench", "job": "cell", "cell": "drecl_buf_x1", "place": "tt"}


def result(figures: dict, error: str = "", step: float = 0.5) -> dict:
    return {"task": TASK, "step_ps": step, "figures": figures, "error": error}


@pytest.mark.parametrize("value, within", [(10.049, True), (10.051, False), (9.949, False), (9.951, True)])
def test_a_time_is_held_to_five_hundredths_of_a_picosecond(value, within):
    assert step_study.deviation("delay_ps", 10.0, value)[1] == within


@pytest.mark.parametrize("value, within", [(100.99, True), (101.01, False), (98.99, False), (99.01, True)])
def test_any_other_figure_is_held_to_one_percent(value, within):
    assert step_study.deviation("swing_mv", 100.0, value)[1] == within


def test_a_table_entry_is_a_time_by_its_family():
    assert step_study.is_time("setup D>CLK rise[0]")
    assert not step_study.is_time("ripple_fs_per_mv")


def test_a_zero_reference_holds_only_zero():
    assert step_study.deviation("tail_error_pct", 0.0, 0.0) == (0.0, True)
    assert not step_study.deviation("tail_error_pct", 0.0, 1e-9)[1]


def test_a_figure_missing_from_the_candidate_fails():
    rows = step_study.compare(result({"delay_ps": 3.0, "swing_mv": 300.0}), result({"delay_ps": 3.0}))
    missing = next(row for row in rows if row["figure"] == "swing_mv")
    assert math.isnan(missing["value"]) and not missing["passed"]


@pytest.mark.parametrize("reference_error, candidate_error", [("ngspice stopped", ""), ("", "timestep too small")])
def test_a_failed_run_on_either_side_fails(reference_error, candidate_error):
    rows = step_study.compare(result({"delay_ps": 3.0}, reference_error), result({"delay_ps": 3.0}, candidate_error))
    assert [row["passed"] for row in rows] == [False]


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_the_worst_row_of_a_family_is_the_larger_in_either_order(first, second):
    rows = [{"figure": "delay_ps", "deviation": first}, {"figure": "delay_ps", "deviation": second}]
    assert step_study.worst_rows(rows)[0]["deviation"] == 0.03
