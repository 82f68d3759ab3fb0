# ------------------------------------------------------------------------------
# test_bench.py : bench figures against limits and hand values
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np
import pytest

from drecl import bench, devices, measure, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "drecl_buf_x1.spice"
LIBERTY = ROOT / "lib" / "tt" / "drecl_tt.lib"


# ------------------------------------------------------------------------------
# figures from numbers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall", [(3.0, 5.0), (5.0, 3.0)])
def test_duty_cycle_distortion_is_a_magnitude_in_both_orders(rise, fall):
    figures = bench.delay_figures(rise, fall)
    assert figures["delay_ps"] == pytest.approx(4.0)
    assert figures["dcd_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("raised, lowered", [(10.1, 9.8), (9.8, 10.1), (9.9, 10.2), (10.2, 9.9)])
def test_ripple_takes_the_larger_change_of_either_sign(raised, lowered):
    assert bench.ripple_figure(10.0, raised, lowered, 0.010) == pytest.approx(20.0)


def test_ripple_just_past_its_limit():
    assert bench.ripple_figure(10.0, 10.201, 10.0, 0.010) > 20.0


@pytest.mark.parametrize("supply, expected", [(1.15, 15.0), (0.84, -16.0), (2.30, 15.0)])
def test_tail_error_against_the_specification(supply, expected):
    stages = 2 if supply > 2 else 1
    assert bench.tail_error(supply, stages, 1.0) == pytest.approx(expected)


def test_toggle_bisection_lands_within_its_resolution():
    found = bench.bisect_rate(lambda rate: rate < 37.0, 5.0, 160.0, 7)
    assert 37.0 * (1 - 0.03) <= found < 37.0


def test_toggle_bisection_fails_when_even_the_lowest_rate_loses_its_swing():
    with pytest.raises(measure.MeasureError):
        bench.bisect_rate(lambda rate: False, 5.0, 160.0, 7)


def test_toggle_bisection_reports_the_top_of_its_range():
    assert bench.bisect_rate(lambda rate: True, 5.0, 160.0, 7) == 160.0


@pytest.mark.parametrize("order", [0, 1])
def test_stress_picks_the_worst_device_in_either_order(order):
    first = ("Q1", "c1", "b1", "e1")
    second = ("Q2", "c2", "b2", "e2")
    terminals = [first, second] if order == 0 else [second, first]
    voltages = {
        "c1": np.array([1.0, 1.2]), "b1": np.array([1.3, 1.1]), "e1": np.array([0.2, 0.2]),
        "c2": np.array([2.0, 2.0]), "b2": np.array([1.5, 1.5]), "e2": np.array([0.6, 0.7]),
    }
    vce, vbc = bench.stress(terminals, voltages)
    assert vce == pytest.approx(1.4)
    assert vbc == pytest.approx(0.3)


def test_stress_refuses_a_cell_with_no_hbt():
    with pytest.raises(measure.MeasureError):
        bench.stress([], {})


def synthetic_wave(true_late_ps: float, complement_late_ps: float) -> dict:
    """A differential input edge at 100 ps and back at 400 ps, outputs 5 ps later plus the given offsets."""
    time = np.arange(0, 700, 0.1)

    def ramp(start, rising, low=3.0, high=3.3, width=10.0):
        share = np.clip((time - start) / width, 0, 1)
        return low + (high - low) * (share if rising else 1 - share)

    def pulse(start, stop, low=3.0, high=3.3):
        return np.where(time < stop, ramp(start, True, low, high), ramp(stop, False, low, high))

    input_true = pulse(100, 400)
    input_complement = 6.3 - input_true
    output_true = pulse(105 + true_late_ps, 405 + true_late_ps)
    output_complement = 6.3 - pulse(105 + complement_late_ps, 405 + complement_late_ps)
    return {"time": time * 1e-12, "in_t": input_true, "in_c": input_complement, "out_t": output_true,
            "out_c": output_complement, "i_vcc": -np.full_like(time, 1e-3)}


@pytest.mark.parametrize("true_late, complement_late", [(1.0, 0.0), (0.0, 1.0)])
def test_skew_is_the_single_ended_difference_whichever_output_is_late(true_late, complement_late):
    timing = bench.edge_timing(synthetic_wave(true_late, complement_late), 100, 400)
    assert timing["rise_skew"] == pytest.approx(1.0, abs=0.02)
    assert timing["fall_skew"] == pytest.approx(1.0, abs=0.02)
    assert timing["rise_delay"] == pytest.approx(5.5, abs=0.05)
    assert timing["swing"] == pytest.approx(0.3, abs=1e-6)
    assert timing["supply"] == pytest.approx(1e-3)


def test_edge_timing_fails_on_an_output_that_never_moves():
    wave = synthetic_wave(0.0, 0.0)
    wave["out_t"] = np.full_like(wave["out_t"], 3.3)
    with pytest.raises(measure.MeasureError):
        bench.edge_timing(wave, 100, 400)


def test_bench_fails_without_its_signoff_variables(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["cell", "drecl_buf_x1"]) == 1
    assert "sign-off variables missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# figures against hand values, on the extracted buffer at tt
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing; make builds it before the tests")
    corner = spice.corners()["tt"]
    return bench.Setting(corner.header(), NETLIST, corner.vdd, tmp_path_factory.mktemp("bench"))


@pytest.fixture(scope="module")
def nominal(typical):
    cell = bench.Cell("drecl_buf_x1")
    return bench.run_edges(cell, typical, typical.folder / "nominal", typical.vdd)


def load_resistance() -> float:
    return devices.rppd_resistance(2.0, 2.05)


def output_capacitance_ff() -> float:
    """Load of one like cell (Liberty input capacitance) plus the extracted wiring on Y."""
    text = LIBERTY.read_text()
    pin = re.search(r"pin \(A\) \{[^}]*capacitance : ([0-9.]+);", text)
    wiring = 0.0
    for line in NETLIST.read_text().splitlines():
        parts = line.split()
        if line.startswith("Cw") and "Y" in parts[1:3]:
            wiring += float(parts[3])
    return float(pin.group(1)) * 1000 + wiring * 1e15


def test_swing_is_tail_current_times_load(nominal):
    by_hand = nominal["supply"] * load_resistance()
    assert nominal["swing"] == pytest.approx(by_hand, rel=0.03)


def time_constant_ps() -> float:
    return load_resistance() * output_capacitance_ff() * 1e-15 * 1e12


# The driver's edge (about 10 ps) is slower than the load's time constant (about 3 ps), so an
# RC output crosses mid-swing one time constant after its input does, not ln 2 of one.
def test_delay_against_the_rc_estimate_of_the_load(nominal):
    by_hand = time_constant_ps()
    delay = (nominal["rise_delay"] + nominal["fall_delay"]) / 2
    assert 0.6 * by_hand < delay < 1.6 * by_hand, (delay, by_hand)


def test_skew_against_a_deliberate_load_on_one_output(typical, monkeypatch):
    cell = bench.Cell("drecl_buf_x1")
    added_ff = 10.0
    original = bench.chain_deck

    def loaded(*arguments, **keywords):
        return original(*arguments, **keywords).replace(".tran", f"CEXTRA q_t 0 {added_ff}f\n.tran", 1)

    monkeypatch.setattr(bench, "chain_deck", loaded)
    timing = bench.run_edges(cell, typical, typical.folder / "skewed", typical.vdd)
    # the added time constant shifts a crossing by between ln 2 of it (a step) and all of it (a ramp)
    added_tau = load_resistance() * added_ff * 1e-15 * 1e12
    mean_skew = (timing["rise_skew"] + timing["fall_skew"]) / 2
    assert 0.85 * math.log(2) * added_tau < mean_skew < 1.15 * added_tau, timing


def test_ripple_within_the_hand_bound_from_the_bias_sensitivity(typical, nominal):
    # A CML delay is R C and does not depend on the tail current to first order. Even if it were
    # inversely proportional to it, a supply change dV moves the delay by delay * S * dV / VCC.
    cell = bench.Cell("drecl_buf_x1")
    raised = bench.run_edges(cell, typical, typical.folder / "raised", typical.vdd + 0.010)
    lowered = bench.run_edges(cell, typical, typical.folder / "lowered", typical.vdd - 0.010)

    def mean(run):
        return (run["rise_delay"] + run["fall_delay"]) / 2

    points = [bench.bias_point(bias_setting(typical), typical.folder / f"bias{index}", typical.vdd * factor)
              for index, factor in enumerate((0.95, 1.0, 1.05))]
    sensitivity = abs(bench.supply_sensitivity(*points, 0.05))
    bound_fs_per_mv = mean(nominal) * 1000 * max(sensitivity, 0.05) / (typical.vdd * 1000)
    assert bench.ripple_figure(mean(nominal), mean(raised), mean(lowered), 0.010) < 2 * bound_fs_per_mv


def bias_setting(typical):
    return bench.Setting(typical.header, ROOT / "build" / "extracted" / "drecl_bias.spice", typical.vdd, typical.folder)


def test_toggle_against_a_first_order_rc_stage(typical, nominal):
    cell = bench.Cell("drecl_buf_x1")
    counter = iter(range(100))
    found = bench.bisect_rate(
        lambda rate: bench.toggle_keeps(cell, typical, typical.folder / f"toggle{next(counter)}", rate,
                                        nominal["swing"]),
        bench.TOGGLE_LOW_GHZ, bench.TOGGLE_HIGH_GHZ, bench.TOGGLE_STEPS)
    # a first-order stage driven by a square wave keeps tanh(T / 4 tau) of its swing
    by_hand = 1000.0 / (4 * math.atanh(bench.TOGGLE_KEEP) * time_constant_ps())
    assert 0.6 * by_hand < found < 1.6 * by_hand, (found, by_hand)


def test_headroom_at_nominal_against_the_stack_budget(typical, tmp_path):
    setting = bench.Setting(typical.header, NETLIST, typical.vdd, tmp_path)
    figures = bench.headroom_bench("drecl_buf_x1", setting)
    # stack budget at 3.3 V and 27 C: the tail has the largest Vce, the swing is the largest forward Vbc
    assert figures["vce_max_v"] == pytest.approx(1.05, rel=0.10)
    assert figures["vbc_max_v"] == pytest.approx(0.30, rel=0.15)


# ------------------------------------------------------------------------------
# bias cell
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("low, high, expected", [(0.95, 1.05, 1.0), (1.05, 0.95, -1.0)])
def test_supply_sensitivity_keeps_its_sign(low, high, expected):
    assert bench.supply_sensitivity(low, 1.0, high, 0.05) == pytest.approx(expected)


def test_supply_sensitivity_just_past_its_limit():
    assert bench.supply_sensitivity(0.9849, 1.0, 1.0151, 0.05) > 0.3


def test_supply_sensitivity_fails_without_current():
    with pytest.raises(measure.MeasureError):
        bench.supply_sensitivity(0.0, 0.0, 0.0, 0.05)


def test_settle_time_of_a_first_order_rise():
    time = np.linspace(0, 10, 10001)
    values = 1.4 * (1 - np.exp(-time / 0.5))
    # within 1 % after ln(100) time constants
    assert bench.settle_time(time, values, 0.0, 0.01) == pytest.approx(0.5 * math.log(100), abs=0.01)


def test_settle_time_fails_when_the_bias_never_starts():
    time = np.linspace(0, 10, 101)
    with pytest.raises(measure.MeasureError, match="never started"):
        bench.settle_time(time, np.zeros_like(time), 1.0, 0.01)


def test_settle_time_fails_when_still_moving_at_the_end():
    time = np.linspace(0, 10, 101)
    values = 1.0 + 0.1 * np.sin(time * 3)
    values[-1] = 1.0
    with pytest.raises(measure.MeasureError, match="not settled"):
        bench.settle_time(time, values, 1.0, 0.01)


def test_bias_tail_against_the_multiplier_by_hand(typical):
    # P = (1 + RA/RB)(Vbe1 + Vbe2) - RA1 (VCC - V(N1)) / RC and VB = P - Vbe(QF), with every Vbe
    # taken as 0.86 V (the stack runs near 0.3 mA); the tail carries (VB - 0.877 V) / 500 ohm.
    from drecl.topologies import bias

    vbe = 0.86
    ratio = bias.RESISTORS["XRA1"][2] / bias.RESISTORS["XRB1"][2]
    bottom = (1 + ratio) * vbe
    injected = (typical.vdd - (bottom + vbe)) / bias.RESISTORS["XRC"][2]
    top = (1 + ratio) * 2 * vbe - bias.RESISTORS["XRA1"][2] * injected
    by_hand = (top - vbe - 0.877) / 500.0
    measured = bench.bias_point(bias_setting(typical), typical.folder / "bias_hand", typical.vdd)
    assert measured == pytest.approx(by_hand, rel=0.20)


def test_a_negative_unate_arc_names_its_delays_by_the_output_edge():
    wave = synthetic_wave(0.0, 0.0)
    wave["out_t"], wave["out_c"] = wave["out_c"].copy(), wave["out_t"].copy()
    timing = bench.edge_timing(wave, 100, 400)
    assert timing["fall_delay"] == pytest.approx(5.0, abs=0.05)
    assert timing["rise_delay"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_arc_is_picked_in_either_order(order):
    fast = {"rise_delay": 4.0, "fall_delay": 4.0, "rise_skew": 0.9, "fall_skew": 0.1, "swing": 0.29}
    slow = {"rise_delay": 6.0, "fall_delay": 9.0, "rise_skew": 0.2, "fall_skew": 0.3, "swing": 0.31}
    runs = {(0, 0): fast, (1, 0): slow} if order == 0 else {(1, 0): slow, (0, 0): fast}
    figures, slowest = bench.combine_arcs(runs)
    assert slowest == (1, 0)
    assert figures["delay_ps"] == pytest.approx(7.5)
    assert figures["dcd_ps"] == pytest.approx(3.0)
    assert figures["skew_ps"] == pytest.approx(0.9)
    assert figures["swing_mv"] == pytest.approx(290.0)


def test_no_arc_is_no_figure():
    with pytest.raises(measure.MeasureError):
        bench.combine_arcs({})
