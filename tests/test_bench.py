# ------------------------------------------------------------------------------
# test_bench.py : bench figures against limits and hand values
# ------------------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from drecl import bench, devices, measure, spice
from drecl.bench import bias, edges, frame, headroom

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "drecl_buf_x1.spice"
LIBERTY = ROOT / "lib" / "tt" / "drecl_tt.lib"


# ------------------------------------------------------------------------------
# figures from numbers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall", [(3.0, 5.0), (5.0, 3.0)])
def test_duty_cycle_distortion_is_a_magnitude_in_both_orders(rise, fall):
    figures = frame.delay_figures(rise, fall)
    assert figures["delay_ps"] == pytest.approx(4.0)
    assert figures["dcd_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("rise, fall, expected", [(3.0, 5.0, 2.0), (5.0, 3.0, -2.0)])
def test_signed_distortion_is_positive_when_the_high_phase_widens(rise, fall, expected):
    assert frame.signed_distortion({"rise_delay": rise, "fall_delay": fall}) == pytest.approx(expected)


def test_an_edge_ramp_spans_its_slew_over_sixty_percent():
    assert frame.Edge("ramp", 5.0).ramp_ps == pytest.approx(5.0 / 0.6)
    assert [edge.slew_ps for edge in frame.RAMP_EDGES] == pytest.approx([5.0, 15.0, 40.0])


@pytest.mark.parametrize("raised, lowered", [(10.1, 9.8), (9.8, 10.1), (9.9, 10.2), (10.2, 9.9)])
def test_ripple_takes_the_larger_change_of_either_sign(raised, lowered):
    assert frame.ripple_figure(10.0, raised, lowered, 0.010) == pytest.approx(20.0)


def test_ripple_just_past_its_limit():
    assert frame.ripple_figure(10.0, 10.201, 10.0, 0.010) > 20.0


@pytest.mark.parametrize("supply, expected", [(1.15, 15.0), (0.84, -16.0), (2.30, 15.0)])
def test_tail_error_against_the_specification(supply, expected):
    stages = 2 if supply > 2 else 1
    assert frame.tail_error(supply, stages, 1.0) == pytest.approx(expected)


def test_toggle_bisection_lands_within_its_resolution():
    found = frame.bisect_rate(lambda rate: rate < 37.0, 5.0, 160.0, 7)
    assert 37.0 * (1 - 0.03) <= found < 37.0


def test_toggle_bisection_fails_when_even_the_lowest_rate_loses_its_swing():
    with pytest.raises(measure.MeasureError):
        frame.bisect_rate(lambda rate: False, 5.0, 160.0, 7)


def test_toggle_bisection_reports_the_top_of_its_range():
    assert frame.bisect_rate(lambda rate: True, 5.0, 160.0, 7) == 160.0


@pytest.mark.parametrize("order", [0, 1])
def test_stress_picks_the_worst_device_in_either_order(order):
    first = ("Q1", "c1", "b1", "e1")
    second = ("Q2", "c2", "b2", "e2")
    terminals = [first, second] if order == 0 else [second, first]
    voltages = {
        "c1": np.array([1.0, 1.2]), "b1": np.array([1.3, 1.1]), "e1": np.array([0.2, 0.2]),
        "c2": np.array([2.0, 2.0]), "b2": np.array([1.5, 1.5]), "e2": np.array([0.6, 0.7]),
    }
    vce, vbc = headroom.stress(terminals, voltages)
    assert vce == pytest.approx(1.4)
    assert vbc == pytest.approx(0.3)


def test_stress_refuses_a_cell_with_no_hbt():
    with pytest.raises(measure.MeasureError):
        headroom.stress([], {})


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
            "out_c": output_complement, "i_vcc": -np.full_like(time, 1e-3), "tail0": np.full_like(time, 1e-3)}


@pytest.mark.parametrize("true_late, complement_late, sign", [(1.0, 0.0, 1), (0.0, 1.0, -1)])
def test_skew_is_the_signed_single_ended_difference_whichever_output_is_late(true_late, complement_late, sign):
    timing = edges.edge_timing(synthetic_wave(true_late, complement_late), 100, 400)
    assert timing["rise_skew"] == pytest.approx(sign * 1.0, abs=0.02)
    assert timing["fall_skew"] == pytest.approx(sign * 1.0, abs=0.02)
    assert timing["rise_delay"] == pytest.approx(5.5, abs=0.05)
    assert timing["swing"] == pytest.approx(0.3, abs=1e-6)
    assert timing["supply"] == pytest.approx(1e-3)


def test_edge_timing_fails_on_an_output_that_never_moves():
    wave = synthetic_wave(0.0, 0.0)
    wave["out_t"] = np.full_like(wave["out_t"], 3.3)
    with pytest.raises(measure.MeasureError):
        edges.edge_timing(wave, 100, 400)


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
    return frame.Setting(corner.header(), NETLIST, corner.vdd, tmp_path_factory.mktemp("bench"))


@pytest.fixture(scope="module")
def nominal(typical):
    cell = frame.Cell("drecl_buf_x1")
    return edges.run_edges(cell, typical, typical.folder / "nominal", typical.vdd)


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
    cell = frame.Cell("drecl_buf_x1")
    added_ff = 10.0
    original = edges.chain_deck

    def loaded(*arguments, **keywords):
        return original(*arguments, **keywords).replace(".tran", f"CEXTRA q_t 0 {added_ff}f\n.tran", 1)

    monkeypatch.setattr(edges, "chain_deck", loaded)
    timing = edges.run_edges(cell, typical, typical.folder / "skewed", typical.vdd)
    # the added time constant shifts a crossing by between ln 2 of it (a step) and all of it (a ramp)
    added_tau = load_resistance() * added_ff * 1e-15 * 1e12
    mean_skew = (timing["rise_skew"] + timing["fall_skew"]) / 2
    assert 0.85 * math.log(2) * added_tau < mean_skew < 1.15 * added_tau, timing


def test_ripple_within_the_hand_bound_from_the_bias_sensitivity(typical, nominal):
    # A CML delay is R C and does not depend on the tail current to first order. Even if it were
    # inversely proportional to it, a supply change dV moves the delay by delay * S * dV / VCC.
    cell = frame.Cell("drecl_buf_x1")
    raised = edges.run_edges(cell, typical, typical.folder / "raised", typical.vdd + 0.010)
    lowered = edges.run_edges(cell, typical, typical.folder / "lowered", typical.vdd - 0.010)

    def mean(run):
        return (run["rise_delay"] + run["fall_delay"]) / 2

    points = [bias.bias_point(bias_setting(typical), typical.folder / f"bias{index}", typical.vdd * factor)
              for index, factor in enumerate((0.95, 1.0, 1.05))]
    sensitivity = abs(bias.supply_sensitivity(*points, 0.05))
    bound_fs_per_mv = mean(nominal) * 1000 * max(sensitivity, 0.05) / (typical.vdd * 1000)
    assert frame.ripple_figure(mean(nominal), mean(raised), mean(lowered), 0.010) < 2 * bound_fs_per_mv


def bias_setting(typical):
    return frame.Setting(typical.header, ROOT / "build" / "extracted" / "drecl_bias.spice", typical.vdd, typical.folder)


def test_toggle_against_a_first_order_rc_stage(typical, nominal):
    cell = frame.Cell("drecl_buf_x1")
    counter = iter(range(100))
    found = frame.bisect_rate(
        lambda rate: edges.toggle_keeps(cell, typical, typical.folder / f"toggle{next(counter)}", rate,
                                        nominal["swing"]),
        edges.TOGGLE_LOW_GHZ, edges.TOGGLE_HIGH_GHZ, edges.TOGGLE_STEPS)
    # A first-order stage driven by a square wave of period T is open by 1 - exp(-T / 4 tau) of its
    # swing at the centre of each bit, where the eye is read. The driver ahead slows it further.
    by_hand = 1000.0 / (4 * math.log(1 / (1 - edges.TOGGLE_KEEP)) * time_constant_ps())
    assert 0.6 * by_hand < found < 1.4 * by_hand, (found, by_hand)


def test_headroom_at_nominal_against_the_stack_budget(typical, tmp_path):
    setting = frame.Setting(typical.header, NETLIST, typical.vdd, tmp_path)
    figures = headroom.headroom_bench("drecl_buf_x1", setting)
    # Stack budget at 3.3 V and 27 C with Vbe = 0.877 V and 0.1 V across each emitter resistor: the pair
    # device that is off sees VCC - (VCC - Vbe - 0.1 V) = 0.98 V, just above the tail's 0.95 V, and the
    # swing is the largest forward Vbc.
    assert figures["vce_max_v"] == pytest.approx(0.98, rel=0.05)
    assert figures["vbc_max_v"] == pytest.approx(0.30, rel=0.15)


# ------------------------------------------------------------------------------
# bias cell
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("low, high, expected", [(0.95, 1.05, 1.0), (1.05, 0.95, -1.0)])
def test_supply_sensitivity_keeps_its_sign(low, high, expected):
    assert bias.supply_sensitivity(low, 1.0, high, 0.05) == pytest.approx(expected)


def test_supply_sensitivity_just_past_its_limit():
    assert bias.supply_sensitivity(0.9849, 1.0, 1.0151, 0.05) > 0.3


def test_supply_sensitivity_fails_without_current():
    with pytest.raises(measure.MeasureError):
        bias.supply_sensitivity(0.0, 0.0, 0.0, 0.05)


def test_settle_time_of_a_first_order_rise():
    time = np.linspace(0, 10, 10001)
    values = 1.4 * (1 - np.exp(-time / 0.5))
    # within 1 % after ln(100) time constants
    assert bias.settle_time(time, values, 0.0, 0.01) == pytest.approx(0.5 * math.log(100), abs=0.01)


def test_settle_time_fails_when_the_bias_never_starts():
    time = np.linspace(0, 10, 101)
    with pytest.raises(measure.MeasureError, match="never started"):
        bias.settle_time(time, np.zeros_like(time), 1.0, 0.01)


def test_settle_time_fails_when_still_moving_at_the_end():
    time = np.linspace(0, 10, 101)
    values = 1.0 + 0.1 * np.sin(time * 3)
    values[-1] = 1.0
    with pytest.raises(measure.MeasureError, match="not settled"):
        bias.settle_time(time, values, 1.0, 0.01)


def test_bias_tail_against_the_multiplier_by_hand(typical):
    # P = (1 + RA/RB)(Vbe1 + Vbe2) - RA1 (VCC - V(N1)) / RC and VB = P - Vbe(QF), with every Vbe
    # taken as 0.86 V (the stack runs near 0.3 mA); the tail carries (VB - 0.877 V) / 500 ohm.
    from drecl.topologies import bias as bias_cell

    vbe = 0.86
    ratio = bias_cell.RESISTORS["XRA1"][2] / bias_cell.RESISTORS["XRB1"][2]
    bottom = (1 + ratio) * vbe
    injected = (typical.vdd - (bottom + vbe)) / bias_cell.RESISTORS["XRC"][2]
    top = (1 + ratio) * 2 * vbe - bias_cell.RESISTORS["XRA1"][2] * injected
    by_hand = (top - vbe - 0.877) / 500.0
    measured = bias.bias_point(bias_setting(typical), typical.folder / "bias_hand", typical.vdd)
    assert measured == pytest.approx(by_hand, rel=0.20)


def test_a_negative_unate_arc_names_its_delays_by_the_output_edge():
    wave = synthetic_wave(0.0, 0.0)
    wave["out_t"], wave["out_c"] = wave["out_c"].copy(), wave["out_t"].copy()
    timing = edges.edge_timing(wave, 100, 400)
    assert timing["fall_delay"] == pytest.approx(5.0, abs=0.05)
    assert timing["rise_delay"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_arc_is_picked_in_either_order(order):
    fast = {"rise_delay": 4.0, "fall_delay": 4.0, "rise_skew": 0.9, "fall_skew": 0.1, "swing": 0.29}
    slow = {"rise_delay": 6.0, "fall_delay": 9.0, "rise_skew": 0.2, "fall_skew": 0.3, "swing": 0.31}
    runs = {(0, 0): fast, (1, 0): slow} if order == 0 else {(1, 0): slow, (0, 0): fast}
    figures, slowest = edges.combine_arcs(runs)
    assert slowest == (1, 0)
    assert figures["delay_ps"] == pytest.approx(7.5)
    assert figures["dcd_ps"] == pytest.approx(3.0)
    assert figures["skew_ps"] == pytest.approx(0.9)
    assert figures["swing_mv"] == pytest.approx(290.0)


def test_no_arc_is_no_figure():
    with pytest.raises(measure.MeasureError):
        edges.combine_arcs({})


# ------------------------------------------------------------------------------
# worst over every input edge
# ------------------------------------------------------------------------------
def timing_run(delay: float, rise_skew: float, fall_skew: float, distortion: float = 0.0) -> dict:
    return {"rise_delay": delay - distortion / 2, "fall_delay": delay + distortion / 2, "rise_skew": rise_skew,
            "fall_skew": fall_skew, "swing": 0.3}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_skew_that_changes_sign_with_the_ramp_reports_the_larger_magnitude(order, sign):
    fast_ramp = timing_run(3.0, sign * 0.76, sign * -0.50)
    slow_ramp = timing_run(4.0, sign * -0.24, sign * 0.10)
    keys = [(0, 0, "ramp5"), (0, 0, "ramp40")]
    runs = dict(zip(keys, (fast_ramp, slow_ramp))) if order == 0 else dict(zip(keys[::-1], (slow_ramp, fast_ramp)))
    figures, _ = edges.combine_arcs(runs)
    assert figures["skew_ps"] == pytest.approx(0.76)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_distortion_over_the_edges_is_the_largest_magnitude(order, sign):
    small = timing_run(3.0, 0.0, 0.0, sign * 0.3)
    large = timing_run(5.0, 0.0, 0.0, -sign * 1.1)
    keys = [(0, 0, "chain"), (0, 0, "ramp40")]
    runs = dict(zip(keys, (small, large))) if order == 0 else dict(zip(keys[::-1], (large, small)))
    figures, _ = edges.combine_arcs(runs)
    assert figures["dcd_ps"] == pytest.approx(1.1)


def test_delay_comes_from_the_nominal_edge_even_where_a_ramp_is_slower():
    runs = {(0, 0, "chain"): timing_run(3.2, 0.1, 0.1), (0, 0, "ramp40"): timing_run(4.7, 1.3, -1.2),
            (1, 0, "straight"): timing_run(5.0, 0.2, 0.2), (1, 0, "ramp40"): timing_run(9.0, 0.2, 0.2)}
    figures, slowest = edges.combine_arcs(runs, {(0, 0, "chain"), (1, 0, "straight")})
    assert slowest == (1, 0, "straight")
    assert figures["delay_ps"] == pytest.approx(5.0)
    assert figures["skew_ps"] == pytest.approx(1.3)


def test_a_nominal_edge_that_was_not_measured_fails():
    with pytest.raises(measure.MeasureError):
        edges.combine_arcs({(0, 0, "ramp5"): timing_run(3.0, 0.1, 0.1)}, {(0, 0, "chain")})


# ------------------------------------------------------------------------------
# settled eye opening of the toggle figure
# ------------------------------------------------------------------------------
def toggle_wave(rate_ghz: float, response) -> tuple:
    """Outputs of a stage that follows the bench's own square wave through 'response', a function of the
    time in ps and the drive from -1 to 1; the outputs swing 300 mV about 3.15 V."""
    points, start, stop = edges.toggle_points(rate_ghz)
    time = np.arange(0.0, stop, 0.1)
    drive = 2 * np.interp(time, [point[0] for point in points], [point[1] for point in points]) - 1
    shape = response(time, drive)
    wave = {"time": time * 1e-12, "out_t": 3.15 + 0.15 * shape, "out_c": 3.15 - 0.15 * shape}
    period = 1000.0 / rate_ghz
    return wave, start, start + (edges.TOGGLE_CYCLES // 2) * period


def lowpass(time, drive, tau_ps: float):
    step = time[1] - time[0]
    value = drive[0]
    shape = np.empty_like(drive)
    for index, target in enumerate(drive):
        value += (target - value) * step / tau_ps
        shape[index] = value
    return shape


def peaking(tau_ps: float, spike: float, spike_tau_ps: float):
    """A first-order stage with a short spike added on every edge, which overshoots the resting levels."""
    return lambda time, drive: lowpass(time, drive, tau_ps) + spike * (drive - lowpass(time, drive, spike_tau_ps))


def peak_to_peak_keeps(rate_ghz: float, response) -> bool:
    wave, _, settled_from = toggle_wave(rate_ghz, response)
    settled = wave["time"] * 1e12 >= settled_from
    return min(np.ptp(wave["out_t"][settled]), np.ptp(wave["out_c"][settled])) >= edges.TOGGLE_KEEP * 0.3


def opening_keeps(rate_ghz: float, response) -> bool:
    wave, start, settled_from = toggle_wave(rate_ghz, response)
    return edges.settled_opening(wave, start, settled_from) >= edges.TOGGLE_KEEP * 0.3


def test_a_clean_square_wave_opens_its_whole_swing():
    wave, start, settled_from = toggle_wave(10.0, lambda time, drive: drive)
    assert edges.settled_opening(wave, start, settled_from) == pytest.approx(0.3, abs=1e-6)


def test_overshoot_opens_no_more_than_the_resting_swing():
    def overshooting(time, drive):
        return drive + 0.5 * (drive - lowpass(time, drive, 10.0))

    wave, start, settled_from = toggle_wave(5.0, overshooting)
    assert np.ptp(wave["out_t"][wave["time"] * 1e12 > settled_from]) > 0.33
    assert edges.settled_opening(wave, start, settled_from) == pytest.approx(0.3, abs=1e-3)


def test_an_overshooting_stage_gets_a_lower_rate_from_the_eye_than_from_peak_to_peak():
    response = peaking(5.0, 0.3, 1.0)
    by_eye = frame.bisect_rate(lambda rate: opening_keeps(rate, response), 5.0, 160.0, edges.TOGGLE_STEPS)
    by_peaks = frame.bisect_rate(lambda rate: peak_to_peak_keeps(rate, response), 5.0, 160.0, edges.TOGGLE_STEPS)
    assert by_eye < by_peaks * 0.97, (by_eye, by_peaks)


@pytest.mark.parametrize("share, keeps", [(0.799, False), (0.801, True)])
def test_opening_just_either_side_of_eighty_percent(share, keeps):
    # a sine centred in the resting band opens exactly twice its amplitude at the bit centres
    def response(time, drive):
        points, start, _ = edges.toggle_points(20.0)
        shape = share * np.sin(2 * math.pi * 20.0e-3 * (time - start) + math.pi / 2)
        return np.where(time < start, -1.0, shape)
    wave, start, settled_from = toggle_wave(20.0, response)
    opening = edges.settled_opening(wave, start, settled_from)
    assert (opening >= edges.TOGGLE_KEEP * 0.3) == keeps, opening


def test_an_output_that_never_crosses_has_a_shut_eye():
    wave, start, settled_from = toggle_wave(20.0, lambda time, drive: np.full_like(time, -1.0))
    assert edges.settled_opening(wave, start, settled_from) == 0.0


def test_a_garbled_toggle_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 3.3 0 3.0\nnot a number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "wave.txt", frame.WAVE_NAMES)


# ------------------------------------------------------------------------------
# duty-cycle distortion against an input offset, on the extracted buffer at tt
# ------------------------------------------------------------------------------
# An offset in series with the true input moves the switching point by Vos over the differential slope,
# earlier on one edge and later on the other, so 9 mV on 9 mV/ps per side gives 2 x 9 / 18 = 1.0 ps.
# The run without offset is subtracted, because a DC start leaves the pair device that was on warmer
# (the kit's HBT model has self-heating), which alone gives a distortion that grows with the ramp.
def test_duty_cycle_distortion_against_an_input_offset(typical):
    cell = frame.Cell("drecl_buf_x1")
    low, high = cell.drive(typical.vdd)
    slope_mv_per_ps = 9.0
    edge = frame.Edge("offset", (high - low) * 1000 / slope_mv_per_ps * frame.SLEW_SPAN)
    distortion = {}
    for index, offset in enumerate((0.009, 0.0, -0.009)):
        run = edges.run_edges(cell, typical, typical.folder / f"offset{index}", typical.vdd, edge=edge,
                              offset_v=offset)
        distortion[offset] = frame.signed_distortion(run)
    assert distortion[0.009] - distortion[0.0] == pytest.approx(1.0, rel=0.10), distortion
    assert distortion[-0.009] - distortion[0.0] == pytest.approx(-1.0, rel=0.10), distortion


def test_an_offset_is_refused_on_an_edge_through_drivers(typical):
    cell = frame.Cell("drecl_buf_x1")
    with pytest.raises(ValueError):
        edges.chain_deck(cell, typical, frame.edge_points(10, 100, 200), 300, typical.vdd, drivers=2, offset_v=0.009)


# ------------------------------------------------------------------------------
# clock edge of a clocked cell
# ------------------------------------------------------------------------------
def clock_wave(true_late: float = 0.0, complement_late: float = 0.0, holds: bool = True) -> tuple:
    """A clock sequence at 10 ps slew with outputs 6 ps after each loading clock edge, plus the given offsets."""
    times = edges.clock_times(frame.STRAIGHT_EDGE.ramp_ps)
    time = np.arange(0, times["stop"], 0.1)
    ramp = frame.STRAIGHT_EDGE.ramp_ps

    def level(points, low, high):
        return low + (high - low) * np.interp(time, [point[0] for point in points], [point[1] for point in points])

    clock = [(0, 1), (times["hold_first"], 1), (times["hold_first"] + ramp, 0), (times["load_up"], 0),
             (times["load_up"] + ramp, 1), (times["hold_second"], 1), (times["hold_second"] + ramp, 0),
             (times["load_down"], 0), (times["load_down"] + ramp, 1)]

    def output(late):
        up, down = times["load_up"] + 6 + late, times["load_down"] + 6 + late
        if not holds:
            up = times["data_up"] + 6 + late
        return [(0, 0), (up, 0), (up + ramp, 1), (down, 1), (down + ramp, 0)]

    wave = {"time": time * 1e-12, "in_t": level(clock, 2.12, 2.42), "in_c": level(clock, 2.42, 2.12),
            "out_t": level(output(true_late), 3.0, 3.3), "out_c": level(output(complement_late), 3.3, 3.0),
            "i_vcc": -np.full_like(time, 1e-3), "tail0": np.full_like(time, 1e-3)}
    return wave, times


@pytest.mark.parametrize("true_late, complement_late, sign", [(1.0, 0.0, 1), (0.0, 1.0, -1)])
def test_clock_edge_delay_and_skew_in_either_order(true_late, complement_late, sign):
    wave, times = clock_wave(true_late, complement_late)
    timing = edges.clock_timing(wave, times)
    # clock and outputs share one ramp, so the differential output crosses 6 ps plus the mean offset later
    expected = 6 + (true_late + complement_late) / 2
    assert timing["rise_delay"] == pytest.approx(expected, abs=0.05)
    assert timing["fall_delay"] == pytest.approx(expected, abs=0.05)
    assert timing["rise_skew"] == pytest.approx(sign * 1.0, abs=0.02)
    assert timing["fall_skew"] == pytest.approx(sign * 1.0, abs=0.02)
    assert timing["swing"] == pytest.approx(0.3, abs=1e-6)


def test_a_cell_that_loads_while_it_should_hold_fails():
    wave, times = clock_wave(holds=False)
    with pytest.raises(measure.MeasureError, match="did not hold"):
        edges.clock_timing(wave, times)


def test_a_clock_edge_that_moves_no_output_fails():
    wave, times = clock_wave()
    wave["out_t"] = np.where(wave["time"] * 1e12 > times["load_down"], wave["out_t"][0] + 0.3, wave["out_t"])
    wave["out_c"] = np.where(wave["time"] * 1e12 > times["load_down"], wave["out_c"][0] - 0.3, wave["out_c"])
    with pytest.raises(measure.MeasureError):
        edges.clock_timing(wave, times)


# ------------------------------------------------------------------------------
# dividers
# ------------------------------------------------------------------------------
def divider_wave(period=400.0, cycles=8, delay=12.0, true_late=0.0, skip=None, tail=(1.0e-3, 1.0e-3)):
    """A square clock and an output that changes on each rising clock edge, one edge missing when asked."""
    time = np.arange(0.0, 300.0 + cycles * period, 0.1)
    clock = np.where(((time - 300.0) % period) < period / 2, 1.0, -1.0)
    clock[time < 300.0] = -1.0
    rises = [300.0 + index * period for index in range(cycles)]
    state = np.zeros_like(time)
    level = 0
    for index, moment in enumerate(rises):
        if index == skip:
            continue
        level ^= 1
        state = np.where(time >= moment + delay, level, state)

    def output(late):
        shifted = np.interp(time - late, time, state)
        return 3.0 + 0.3 * shifted

    true = output(true_late)
    complement = 3.3 - (output(0.0) - 3.0)
    return {"time": time * 1e-12, "in_t": 2.27 + 0.15 * clock, "in_c": 2.27 - 0.15 * clock, "out_t": true,
            "out_c": complement, "i_vcc": np.full_like(time, -4e-3), "tail0": np.full_like(time, tail[0]),
            "tail1": np.full_like(time, tail[1])}


def test_divider_delays_are_named_by_the_output_edge():
    timing = edges.divider_timing(divider_wave(delay=12.0), 1100.0, 400.0, 2)
    assert timing["rise_delay"] == pytest.approx(12.0, abs=0.2)
    assert timing["fall_delay"] == pytest.approx(12.0, abs=0.2)


@pytest.mark.parametrize("late, sign", [(1.5, 1), (-1.5, -1)])
def test_divider_skew_keeps_the_sign_of_the_late_output(late, sign):
    timing = edges.divider_timing(divider_wave(true_late=late), 1100.0, 400.0, 2)
    assert timing["rise_skew"] == pytest.approx(sign * 1.5, abs=0.1)
    assert timing["fall_skew"] == pytest.approx(sign * 1.5, abs=0.1)


@pytest.mark.parametrize("currents, expected", [((0.95, 1.10), 10.0), ((1.10, 0.95), 10.0), ((0.88, 1.05), -12.0)])
def test_the_worst_tail_is_picked_in_either_order(currents, expected):
    assert frame.worst_tail_error(list(currents), [1.0] * len(currents)) == pytest.approx(expected)


def test_no_tail_is_no_figure():
    with pytest.raises(measure.MeasureError):
        frame.worst_tail_error([], [])


def test_a_divider_that_toggles_on_every_edge_divides():
    wave = divider_wave(period=400.0, cycles=12)
    assert edges.divides(wave, 300.0, 400.0, 12, 0.3)


def test_a_divider_that_misses_one_edge_does_not_divide():
    wave = divider_wave(period=400.0, cycles=12, skip=9)
    assert not edges.divides(wave, 300.0, 400.0, 12, 0.3)


def test_a_divider_whose_eye_closes_does_not_divide():
    wave = divider_wave(period=400.0, cycles=12)
    assert not edges.divides(wave, 300.0, 400.0, 12, 0.3 / edges.TOGGLE_KEEP * 1.05)


def test_a_divider_output_that_never_moves_fails_its_timing():
    wave = divider_wave(delay=10000.0)
    with pytest.raises(measure.MeasureError):
        edges.divider_timing(wave, 1100.0, 400.0, 2)


def characterised_delay(typical, load_pf: float) -> float:
    """The characteriser's single-ended delays of the buffer on a rising 15 ps ramp from the DC state, averaged
    over both outputs. The bench's falling edge comes 300 ps after its rising one, while the devices still
    carry the self-heating of the first state, so only the first edge of each run is compared."""
    from drecl import characterise
    from drecl.topologies import buffer

    cell = frame.Cell("drecl_buf_x1")
    corner = spice.corners()["tt"]
    point = characterise.measure_point("drecl_buf_x1", NETLIST, corner, buffer.PORTS, ("A", "A_N"), ["Y", "Y_N"],
                                       cell.drive(typical.vdd), 0.015, load_pf,
                                       typical.folder / f"characterised{load_pf}")
    return float(np.mean([figure["first_delay"] for figure in point["outputs"].values()]))


def liberty_input_pf() -> float:
    return float(re.search(r"pin \(A\) \{[^}]*capacitance : ([0-9.]+);", LIBERTY.read_text()).group(1))


def test_characterised_delay_against_the_bench_with_the_same_capacitor_load(typical):
    """The bench's own deck, its like cell swapped for the characteriser's capacitors, gives the second
    simulation of one delay."""
    cell = frame.Cell("drecl_buf_x1")
    edge = frame.Edge("ramp15", 15.0)
    load_pf = liberty_input_pf()
    rise_at = frame.SETTLE_PS
    fall_at = rise_at + edge.ramp_ps + frame.SETTLE_PS
    stop = fall_at + edge.ramp_ps + frame.SETTLE_PS
    deck = edges.chain_deck(cell, typical, frame.edge_points(edge.ramp_ps, rise_at, fall_at), stop, typical.vdd,
                            drivers=0)
    # the like cell goes, with the report of its thermal nodes
    lines = [line for line in deck.splitlines() if not line.startswith("XLOAD ") and "xload." not in line]
    assert sum(line.startswith("XLOAD ") for line in deck.splitlines()) == 1
    at = lines.index(next(line for line in lines if line.startswith(".tran")))
    lines[at:at] = [f"CLOAD_T q_t 0 {load_pf}p", f"CLOAD_C q_c 0 {load_pf}p"]
    folder = typical.folder / "capacitor_load"
    spice.run("\n".join(lines), folder)
    wave = measure.read_wrdata(folder / "wave.txt", frame.wave_names(cell))
    measured = edges.edge_timing(wave, rise_at, fall_at)["rise_delay"]
    assert characterised_delay(typical, load_pf) == pytest.approx(measured, rel=0.02)


def test_characterised_delay_against_the_bench_with_a_like_cell_load(typical):
    cell = frame.Cell("drecl_buf_x1")
    measured = edges.run_edges(cell, typical, typical.folder / "ramp15", typical.vdd, edge=frame.Edge("ramp15", 15.0))
    assert characterised_delay(typical, liberty_input_pf()) == pytest.approx(measured["rise_delay"], rel=0.02)


# ------------------------------------------------------------------------------
# thermal start
# ------------------------------------------------------------------------------
def write_netlist(folder: Path, text: str) -> Path:
    path = folder / "cell.spice"
    path.write_text(text)
    return path


def test_hbt_instances_are_read_from_the_named_subcircuit_only(tmp_path):
    path = write_netlist(tmp_path, "\n".join([
        ".subckt other A B", "XQ9 A B 0 0 npn13g2 nx=1", ".ends",
        ".subckt cell A B VEE", "X0 A B VEE rppd l=2u w=2u b=0", "XQ2 A B e VEE npn13g2 nx=1",
        "XQT t VB s VEE npn13G2 nx=2", ".ends", ""]))
    assert frame.hbt_instances(path, "cell") == ["xq2", "xqt"]
    assert frame.thermal_nodes([("DUT", path, "cell"), ("DRV1", path, "cell")]) == [
        "xdut.xq2.t", "xdut.xqt.t", "xdrv1.xq2.t", "xdrv1.xqt.t"]


@pytest.mark.parametrize("text", ["", ".subckt other A\nXQ1 A A 0 0 npn13g2\n.ends\n",
                                  ".subckt cell A\nX0 A 0 VEE rppd l=2u w=2u\n.ends\n"])
def test_a_netlist_without_the_cell_or_its_hbts_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        frame.hbt_instances(write_netlist(tmp_path, text), "cell")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        frame.hbt_instances(tmp_path / "none.spice", "cell")


def thermal_log(values: dict) -> str:
    return "\n".join(["Note: noise", *(f"{frame.THERMAL_TAG} {node} {value}" for node, value in values.items()),
                      "drecl_done = 1"])


def test_thermal_nodes_are_read_from_the_log():
    log = thermal_log({"xdut.xq1.t": 6.5, "xdut.xq2.t": 0.02})
    assert frame.read_thermal(log, ["xdut.xq1.t", "xdut.xq2.t"]) == {"xdut.xq1.t": 6.5, "xdut.xq2.t": 0.02}


@pytest.mark.parametrize("log", [
    thermal_log({"xdut.xq1.t": 6.5}),
    thermal_log({"xdut.xq1.t": 6.5, "xdut.xq2.t": "nan?"}),
    thermal_log({"xdut.xq1.t": 6.5}) + f"\n{frame.THERMAL_TAG} xdut.xq2.t",
    thermal_log({"xdut.xq1.t": 6.5, "xdut.xq2.t": 0.1}) + f"\n{frame.THERMAL_TAG} xdut.xq2.t 0.1",
    "",
])
def test_a_missing_garbled_or_repeated_thermal_node_fails(log):
    with pytest.raises(measure.MeasureError):
        frame.read_thermal(log, ["xdut.xq1.t", "xdut.xq2.t"])


def test_the_balanced_start_is_the_mean_of_the_held_states():
    held = [{"a": 6.5, "b": 0.0, "c": 10.0}, {"a": 0.0, "b": 6.5, "c": 10.0},
            {"a": 1.0, "b": 1.0, "c": 10.0}, {"a": 0.5, "b": 0.5, "c": 10.0}]
    assert frame.balanced_temperatures(held) == pytest.approx({"a": 2.0, "b": 2.0, "c": 10.0})


@pytest.mark.parametrize("held", [[], [{}], [{"a": 1.0}, {"b": 1.0}], [{"a": 1.0}, {"a": 1.0, "b": 2.0}]])
def test_held_states_that_do_not_match_fail(held):
    with pytest.raises(measure.MeasureError):
        frame.balanced_temperatures(held)


def test_the_thermal_start_holds_each_node_by_an_initial_condition():
    assert frame.thermal_start({"xdut.xq2.t": 3.25, "xdut.xq1.t": 3.5}) == [
        ".ic v(xdut.xq1.t)=3.500000", ".ic v(xdut.xq2.t)=3.250000"]


def test_a_shift_is_taken_against_the_same_output_edge():
    balanced = {"rise_delay": 4.0, "fall_delay": 5.0}
    assert frame.thermal_shift({"edge": "rise", "delay": 4.6}, balanced) == pytest.approx(0.6)
    assert frame.thermal_shift({"edge": "fall", "delay": 4.4}, balanced) == pytest.approx(-0.6)


@pytest.mark.parametrize("shifts", [[0.6, -0.9], [-0.9, 0.6], [0.9, -0.6], [-0.6, 0.9]])
def test_a_shift_that_changes_sign_with_the_held_value_gives_the_larger_magnitude(shifts):
    assert frame.worst_thermal(shifts) == pytest.approx(0.9)


def test_no_shift_is_no_figure():
    with pytest.raises(measure.MeasureError):
        frame.worst_thermal([])


def test_the_stored_value_and_its_complement_trade_voltages():
    start = {"QI": "vdd - 0.3", "QI_N": "vdd", "M": "vdd", "M_N": "vdd - 0.3"}
    assert edges.stored_voltages(start, 3.3, 0) == pytest.approx({"QI": 3.0, "QI_N": 3.3, "M": 3.3, "M_N": 3.0})
    assert edges.stored_voltages(start, 3.3, 1) == pytest.approx({"QI": 3.3, "QI_N": 3.0, "M": 3.0, "M_N": 3.3})


def test_a_stored_net_without_its_complement_fails():
    with pytest.raises(measure.MeasureError, match="complement"):
        edges.stored_voltages({"QI": "vdd - 0.3", "M": "vdd"}, 3.3, 1)


# ------------------------------------------------------------------------------
# first edge after a held start
# ------------------------------------------------------------------------------
def test_the_first_edge_after_a_held_start_is_named_by_the_output():
    wave = synthetic_wave(1.0, 1.0)
    assert edges.first_edge(wave, 100, True) == {"edge": "rise", "delay": pytest.approx(6.0, abs=0.05)}
    inverted = dict(wave, out_t=wave["out_c"], out_c=wave["out_t"])
    assert edges.first_edge(inverted, 100, True)["edge"] == "fall"


def test_a_held_start_with_no_output_edge_fails():
    wave = synthetic_wave(0.0, 0.0)
    wave["out_t"], wave["out_c"] = np.full_like(wave["out_t"], 3.0), np.full_like(wave["out_c"], 3.3)
    with pytest.raises(measure.MeasureError, match="no output edge"):
        edges.first_edge(wave, 100, True)


def test_the_first_loading_edge_of_a_held_clocked_cell():
    wave, times = clock_wave(1.0, 1.0)
    first = edges.first_clock_edge(wave, times, 1)
    assert first["edge"] == "rise"
    assert first["delay"] == pytest.approx(7.0, abs=0.05)


def test_a_held_clocked_cell_that_already_holds_its_first_value_fails():
    wave, times = clock_wave()
    with pytest.raises(measure.MeasureError, match="already holds"):
        edges.first_clock_edge(wave, times, 0)


def test_a_held_clocked_cell_whose_output_never_moves_fails():
    wave, times = clock_wave()
    wave["out_t"], wave["out_c"] = np.full_like(wave["out_t"], 3.0), np.full_like(wave["out_c"], 3.3)
    with pytest.raises(measure.MeasureError, match="no output edge"):
        edges.first_clock_edge(wave, times, 1)


def test_the_first_divider_edge_after_a_held_start():
    first = edges.first_divider_edge(divider_wave(delay=12.0), 400.0)
    assert first == {"edge": "rise", "delay": pytest.approx(12.0, abs=0.2)}


def test_a_divider_start_with_no_output_edge_within_one_period_fails():
    with pytest.raises(measure.MeasureError, match="within one clock period"):
        edges.first_divider_edge(divider_wave(delay=12.0, skip=0), 400.0)


# ------------------------------------------------------------------------------
# thermal shift against a hand value, on the extracted buffer at tt
# ------------------------------------------------------------------------------
# After a long run of one value the device that was on sits delta-T above its partner. Against the balanced
# start, where both sit at the mean, that is an input offset of delta-T x dVbe/dT, which the input's
# differential slope turns into a shift. The first edge turns the warm device off, and a warm device needs
# less Vbe for its current, so the edge comes late. dVbe/dT is taken at half the tail, where the pair
# crosses.
HAND_TOLERANCE = 0.20


def agrees_with_hand(simulated_ps: float, hand_ps: float) -> bool:
    return simulated_ps * hand_ps > 0 and abs(simulated_ps - hand_ps) <= HAND_TOLERANCE * abs(hand_ps)


@pytest.mark.parametrize("simulated, agrees", [(0.60, True), (0.719, True), (0.721, False), (0.481, True),
                                               (0.479, False), (1.20, False), (-0.60, False)])
def test_the_hand_case_refuses_twice_the_shift_and_the_other_edges_shift(simulated, agrees):
    assert agrees_with_hand(simulated, 0.60) is agrees


def vbe_slope_v_per_k(typical, current_a: float) -> float:
    """dVbe/dT of one npn13G2 at a fixed emitter current, from DC points at 27 C and 37 C."""
    corner = spice.corners()["tt"]
    vbe = {}
    for temperature in (27.0, 37.0):
        deck = "\n".join([
            "* npn13G2 Vbe against temperature",
            dataclasses.replace(corner, temp=temperature).header(),
            "VC c 0 0", "VB b 0 0", f"IE e 0 {current_a:.6e}",
            "XQ1 c b e 0 npn13G2 Nx=1",
            ".control", "op", "let vbe = -v(e)", "echo vbe = $&vbe", "echo drecl_done = 1", ".endc", ".end", ""])
        vbe[temperature] = spice.run(deck, typical.folder / f"vbe{temperature:g}")["vbe"]
    return (vbe[37.0] - vbe[27.0]) / 10.0


@pytest.fixture(scope="module")
def held_buffer(typical):
    """The buffer on a 40 ps ramp from both held starts and from the balanced start, with the pair's temperature
    difference and the hand slopes."""
    cell = frame.Cell("drecl_buf_x1")
    arc = cell.arcs[0]
    state = arc.states()[0]
    edge = frame.Edge("ramp40", 40.0)
    held = {value: edges.run_held(cell, typical, typical.folder / f"hand_held{value}", typical.vdd, arc, state,
                                  edge, value) for value in (0, 1)}
    temperatures = frame.balanced_temperatures([run["temperatures"] for run in held.values()])
    balanced = edges.run_edges(cell, typical, typical.folder / "hand_balanced", typical.vdd, arc, state, edge,
                               temperatures=temperatures)
    pair = [f"xdut.x{name.lower()}.t" for name, _, base, _ in cell.npn_terminals() if base in ("d_t", "d_c")]
    assert len(pair) == 2
    low, high = cell.drive(typical.vdd)
    return {"cell": cell, "edge": edge, "held": held, "balanced": balanced, "pair": pair,
            "input_slope": 2 * (high - low) / edge.ramp_ps,
            "vbe_slope": vbe_slope_v_per_k(typical, balanced["supply"] / 2)}


def test_thermal_shift_against_the_held_device_temperature_by_hand(held_buffer):
    assert held_buffer["vbe_slope"] < 0
    first, second = held_buffer["pair"]
    for value, run in held_buffer["held"].items():
        rise = abs(run["temperatures"][first] - run["temperatures"][second])
        assert 5.0 < rise < 8.0, rise
        hand = rise * -held_buffer["vbe_slope"] / held_buffer["input_slope"]
        simulated = frame.thermal_shift(run, held_buffer["balanced"])
        print(f"held {value}: rise {rise:.3f} K, dVbe/dT {held_buffer['vbe_slope'] * 1000:.3f} mV/K, "
              f"hand {hand:+.3f} ps, simulated {simulated:+.3f} ps")
        assert agrees_with_hand(simulated, hand), (value, simulated, hand)


# In ngspice-45 an npn13G2 with selft=0 placed beside self-heating ones can take another device's temperature,
# depending on netlist order, so self-heating is turned off in every device of the deck, the bias cell's too.
def without_self_heating(folder: Path) -> Path:
    path = folder / "cold.spice"
    lines = []
    for netlist in (NETLIST, ROOT / "build" / "extracted" / "drecl_bias.spice"):
        for line in netlist.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX" and frame.HBT_MODEL in (word.lower() for word in words):
                line += " selft=0"
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_thermal_shift_against_an_input_offset_with_self_heating_off(typical, held_buffer):
    """The held-low start warms the device on A_N, which acts as A_N raised, so as A lowered, by the pair's
    temperature difference times dVbe/dT."""
    first, second = held_buffer["pair"]
    run = held_buffer["held"][0]
    offset = -abs(run["temperatures"][first] - run["temperatures"][second]) * -held_buffer["vbe_slope"]
    cold = dataclasses.replace(typical, netlist=without_self_heating(typical.folder))
    cell, edge = held_buffer["cell"], held_buffer["edge"]
    delays = {}
    for label, offset_v in (("plain", 0.0), ("offset", offset)):
        timing = edges.run_edges(cell, cold, typical.folder / f"cold_{label}", typical.vdd, edge=edge,
                                 offset_v=offset_v)
        delays[label] = timing["rise_delay"]
    second_simulation = delays["offset"] - delays["plain"]
    simulated = frame.thermal_shift(run, held_buffer["balanced"])
    print(f"offset {offset * 1000:+.3f} mV: shift {second_simulation:+.3f} ps with self-heating off, "
          f"{simulated:+.3f} ps from the held start")
    assert agrees_with_hand(simulated, second_simulation), (simulated, second_simulation)


# ------------------------------------------------------------------------------
# resting clocks of a divider deck
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def divider_setting(tmp_path_factory):
    corner = spice.corners()["tt"]
    return frame.Setting(corner.header(), ROOT / "build" / "extracted" / "drecl_div2_x1.spice", corner.vdd,
                         tmp_path_factory.mktemp("divider"))


def forced_nets(lines: list) -> dict:
    """The nets that each instance's initial conditions hold, by instance."""
    found = {}
    for line in lines:
        instance, net = re.match(r"\.ic v\((x[a-z0-9]+)\.([a-z_]+)\)=", line).groups()
        found.setdefault(instance, set()).add(net)
    return found


@pytest.mark.parametrize("clock_high, stored, expected", [
    (False, 0, {"DRV1": 0, "DRV2": 0, "DUT": 0, "LOAD": 0}),
    (False, 1, {"DRV1": 0, "DRV2": 1, "DUT": 0, "LOAD": 1}),
    (True, 0, {"DRV1": 1, "DRV2": 1, "DUT": 1, "LOAD": 1}),
    (True, 1, {"DRV1": 1, "DRV2": 0, "DUT": 1, "LOAD": 0}),
])
def test_each_divider_rests_at_its_drivers_output(divider_setting, clock_high, stored, expected):
    cell = frame.Cell("drecl_div2_x1")
    assert edges.resting_clocks(cell, divider_setting, frame.CHAIN_EDGE, clock_high, stored) == expected


def test_only_the_nets_that_hold_at_the_resting_clock_are_set(divider_setting):
    cell = frame.Cell("drecl_div2_x1")
    clocks = edges.resting_clocks(cell, divider_setting, frame.CHAIN_EDGE, False, 1)
    lines = edges.stored_lines(cell, divider_setting, 1, ("DRV1", "DRV2", "DUT", "LOAD"), clocks)
    nets = forced_nets(lines)
    assert nets["xdrv1"] == nets["xdut"] == {"qi", "qi_n", "m", "m_n"}
    assert nets["xdrv2"] == nets["xload"] == {"m", "m_n"}
    # the complement of the stated start: QI high and M low
    values = {re.match(r"\.ic v\(xdut\.([a-z_]+)\)=([0-9.]+)", line).groups() for line in lines
              if line.startswith(".ic v(xdut.")}
    assert {net: float(value) for net, value in values} == pytest.approx({"qi": 3.3, "qi_n": 3.0, "m": 3.0, "m_n": 3.3})


# The latch states no power-up nets: its stored nets, inside the output stage, are set at the levels of its
# data input, the true one high for a stored 1, and never its outputs, which the stage drives.
@pytest.mark.parametrize("value, expected", [(1, {"qi": 3.3, "qi_n": 3.0}), (0, {"qi": 3.0, "qi_n": 3.3})])
def test_the_latch_is_set_on_its_stored_nets(divider_setting, value, expected):
    cell = frame.Cell("drecl_latch_x1")
    lines = edges.stored_lines(cell, divider_setting, value)
    assert forced_nets(lines) == {"xdut": {"qi", "qi_n"}}
    values = {re.match(r"\.ic v\(xdut\.([a-z_]+)\)=([0-9.]+)", line).groups() for line in lines}
    assert {net: float(voltage) for net, voltage in values} == pytest.approx(expected)


def test_a_latch_that_names_no_stored_nets_is_refused(divider_setting, monkeypatch):
    cell = frame.Cell("drecl_latch_x1")
    monkeypatch.delattr(cell.generator, "STORED")
    with pytest.raises(measure.MeasureError, match="stored nets"):
        edges.stored_lines(cell, divider_setting, 1)


def test_a_divider_without_resting_nets_is_refused(divider_setting, monkeypatch):
    cell = frame.Cell("drecl_div2_x1")
    monkeypatch.delattr(cell.generator, "RESTING")
    with pytest.raises(measure.MeasureError, match="rests"):
        edges.resting_clocks(cell, divider_setting, frame.CHAIN_EDGE, False, 0)


def test_a_held_run_without_its_log_has_no_temperatures(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        frame.run_temperatures(tmp_path, ["xdut.xq1.t"])


# ------------------------------------------------------------------------------
# tail currents of every stage
# ------------------------------------------------------------------------------
def tails_wave(currents: dict) -> dict:
    time = np.linspace(0, 400e-12, 401)
    return {"time": time, **{name: np.full_like(time, current) for name, current in currents.items()}}


def test_tail_currents_follow_the_column_index_past_nine():
    currents = {f"tail{index}": (index + 1) * 1e-4 for index in range(11)}
    found = frame.tail_currents(tails_wave(dict(reversed(currents.items()))), (100, 300))
    assert found == pytest.approx([(index + 1) * 1e-4 for index in range(11)])


def test_a_wave_without_tail_currents_fails():
    with pytest.raises(measure.MeasureError, match="tail"):
        frame.tail_currents(tails_wave({"i_vcc": -1e-3}), (100, 300))


# The stack's tail and the output stage's, unequal in both orders: the worse one is the figure.
@pytest.mark.parametrize("currents, expected", [([0.99, 0.84], -16.0), ([0.84, 0.99], -16.0), ([1.16, 0.99], 16.0)])
def test_the_worst_stage_sets_the_tail_error(currents, expected):
    assert frame.worst_tail_error(currents, [1.0] * len(currents)) == pytest.approx(expected)


@pytest.mark.parametrize("name, tails", [("drecl_buf_x1", ["QT"]), ("drecl_mux2_x1", ["QT", "QBT"]),
                                         ("drecl_latch_x1", ["QT", "QBT"])])
def test_every_stage_has_its_tail_on_vb(name, tails):
    assert frame.tail_devices(frame.Cell(name)) == tails


# Stages of their own drive: each tail against its own stage's current, in both orders.
@pytest.mark.parametrize("currents, specified, expected", [([1.44, 0.95], [1.5, 1.0], -5.0),
                                                           ([0.95, 1.44], [1.0, 1.5], -5.0),
                                                           ([1.62, 0.97], [1.5, 1.0], 8.0)])
def test_each_tail_is_judged_against_its_own_stage(currents, specified, expected):
    assert frame.worst_tail_error(currents, specified) == pytest.approx(expected)


def test_tails_and_stages_that_do_not_pair_up_fail():
    with pytest.raises(measure.MeasureError):
        frame.worst_tail_error([1.0, 1.5], [1.0])


def test_every_tail_of_a_hardened_cell_takes_its_stage_current():
    assert frame.tail_specified(frame.Cell("drecl_latch_x1")) == [1.5, 2.0]
    assert frame.tail_specified(frame.Cell("drecl_div2_x1")) == [2.0, 2.0, 2.0]
