# ------------------------------------------------------------------------------
# test_sequential.py : clock arcs, setup, hold and pulse width
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from drecl import measure, sequential
from drecl.sequential import CLOSE_PS, ConstraintError, Wave

DRIVE  = {"clock": (2.12, 2.42), "data": (3.0, 3.3)}
MIDDLE = 3.15


def step_wave(time, moments_levels, start):
    """A waveform that holds 'start' and moves with 1 ps ramps to each (moment, level)."""
    values = np.full_like(time, start, dtype=float)
    level = start
    for moment, target in moments_levels:
        ramp = np.clip((time - moment) / 1.0, 0, 1)
        values = np.where(time >= moment, level + (target - level) * ramp, values)
        level = target
    return values


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------
def test_a_wave_crosses_its_middle_at_each_edge():
    wave = Wave(0.0, 1.0, 0, [(100.0, 0.006)])
    points = wave.points()
    assert points[1] == (95.0, 0.0) and points[2] == (105.0, 1.0)


def test_overlapping_edges_are_refused():
    with pytest.raises(ConstraintError):
        Wave(0.0, 1.0, 0, [(100.0, 0.015), (110.0, 0.015)]).points()


def test_the_complement_wave_mirrors_the_true_one():
    wave = Wave(2.12, 2.42, 1, [(50.0, 0.006)])
    assert wave.pwl(inverted=True).startswith("pwl(0.0000p 2.120000")


# ------------------------------------------------------------------------------
# bisection
# ------------------------------------------------------------------------------
def test_bisection_lands_within_its_resolution():
    found = sequential.bisect(lambda value: value >= 7.3, -40.0, 60.0)
    assert 7.3 <= found <= 7.3 + 100.0 / 2 ** sequential.BISECTION_STEPS


def test_bisection_reports_the_low_end_when_it_already_works():
    assert sequential.bisect(lambda value: True, -40.0, 60.0) == -40.0


def test_bisection_fails_when_even_the_high_end_fails():
    with pytest.raises(ConstraintError):
        sequential.bisect(lambda value: False, -40.0, 60.0)


# ------------------------------------------------------------------------------
# setup: the data must load within the pushout
# ------------------------------------------------------------------------------
def setup_run(offset, output_delay, loads=True, rising=True):
    time = np.arange(0.0, CLOSE_PS + 300.0, 0.1)
    data_at = CLOSE_PS - offset
    low, high = DRIVE["data"]
    data = step_wave(time, [(data_at - 0.5, high if rising else low)], low if rising else high)
    final = (3.3 if rising else 3.0) if loads else (3.0 if rising else 3.3)
    output = step_wave(time, [(data_at + output_delay - 0.5, final)], 3.0 if rising else 3.3)
    return {"time": time, "D": data, "Q": output}


@pytest.mark.parametrize("rising", [True, False])
def test_setup_delay_from_data_to_output(rising):
    wave = setup_run(20.0, 8.0, rising=rising)
    assert sequential.setup_delay(wave, "Q", "D", DRIVE, MIDDLE, rising, 20.0) == pytest.approx(8.0, abs=0.05)


def test_a_latch_that_closed_on_the_old_value_has_no_setup_delay():
    wave = setup_run(2.0, 8.0, loads=False)
    assert sequential.setup_delay(wave, "Q", "D", DRIVE, MIDDLE, True, 2.0) is None


def test_setup_just_past_its_pushout_fails(monkeypatch):
    reference = 8.0
    delays = {60.0: reference, 10.0: reference * (1 + sequential.PUSHOUT) + 0.01}

    def fake_run(*arguments):
        offset = arguments[11]
        return setup_run(offset, delays.get(offset, reference))

    monkeypatch.setattr(sequential, "constraint_run", fake_run)
    monkeypatch.setattr(sequential, "bisect", lambda works, low, high: works(10.0))
    assert sequential.setup_point("cell", None, None, [], "Q", {"data": "D", "clock": "CLK"}, DRIVE, MIDDLE,
                                  0.015, 0.015, 0.006, True, "unused") is False


def test_setup_at_its_pushout_passes(monkeypatch):
    reference = 8.0
    delays = {60.0: reference, 10.0: reference * (1 + sequential.PUSHOUT) - 0.01}

    def fake_run(*arguments):
        offset = arguments[11]
        return setup_run(offset, delays.get(offset, reference))

    monkeypatch.setattr(sequential, "constraint_run", fake_run)
    monkeypatch.setattr(sequential, "bisect", lambda works, low, high: works(10.0))
    assert sequential.setup_point("cell", None, None, [], "Q", {"data": "D", "clock": "CLK"}, DRIVE, MIDDLE,
                                  0.015, 0.015, 0.006, True, "unused") is True


# ------------------------------------------------------------------------------
# hold: the loaded output may not move by more than its glitch share
# ------------------------------------------------------------------------------
# The held output swings 0.3 V against its complement, wider than the logic check's 0.2 V band, and the
# glitch is a share of that swing.
HELD_SWING = 0.3


def hold_run(excursion, rising=True):
    time = np.arange(0.0, CLOSE_PS + 300.0, 0.1)
    held = 3.3 if rising else 3.0
    toward = held - excursion if rising else held + excursion
    output = step_wave(time, [(CLOSE_PS + 10.0, toward), (CLOSE_PS + 20.0, held)], held)
    other = 3.0 if rising else 3.3
    return {"time": time, "Q": output, "Q_N": np.full_like(time, other)}


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, works", [(0.19, True), (0.21, False)])
def test_hold_glitch_either_side_of_its_limit(rising, share, works):
    glitch = sequential.hold_glitch(hold_run(share * HELD_SWING, rising), "Q", MIDDLE, rising)
    assert glitch == pytest.approx(share, rel=1e-3)
    assert bool(glitch <= sequential.GLITCH) is works


def test_a_latch_that_never_loaded_fails_the_hold_run():
    with pytest.raises(ConstraintError):
        sequential.hold_glitch(hold_run(0.0, rising=False), "Q", MIDDLE, True)


def test_a_hold_run_without_the_complement_fails():
    run = hold_run(0.05)
    del run["Q_N"]
    with pytest.raises(ConstraintError):
        sequential.hold_glitch(run, "Q", MIDDLE, True)


# ------------------------------------------------------------------------------
# clock arcs and pulses
# ------------------------------------------------------------------------------
def test_an_output_edge_gives_its_sense_delay_and_transition():
    time = np.arange(0.0, 600.0, 0.1)
    output = 3.0 + 0.3 * np.clip((time - 200.0) / 10.0, 0, 1)
    rising, cross, slew, swing = sequential.transition({"time": time, "Q": output}, "Q", 150.0, MIDDLE)
    assert rising and cross == pytest.approx(205.0, abs=0.05)
    assert slew == pytest.approx(6.0, abs=0.05) and swing == pytest.approx(0.3)


@pytest.mark.parametrize("changes", [True, False])
def test_a_pulse_that_leaves_the_output_unchanged_has_no_delay(changes):
    time = np.arange(0.0, 700.0, 0.1)
    clock = step_wave(time, [(300.0, 2.42), (320.0, 2.12)], 2.12)
    output = step_wave(time, [(310.0, 3.3)], 3.0) if changes else np.full_like(time, 3.0)
    delay = sequential.pulse_delay({"time": time, "CLK": clock, "Q": output}, "Q", "CLK", DRIVE, MIDDLE,
                                   300.0, 650.0)
    assert (delay is not None) is changes
    if changes:
        assert delay == pytest.approx(10.0, abs=0.1)


def test_a_garbled_sequence_waveform_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("0 3.0 0 3.1\nnot a number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "wave.txt", ["D", "Q"])


def test_no_clock_sequence_for_an_unknown_kind():
    with pytest.raises(ConstraintError):
        sequential.clock_sequence("counter", DRIVE, 0.015, 0.015)


# ------------------------------------------------------------------------------
# a latch's clock arc from held starts
# ------------------------------------------------------------------------------
def test_each_latch_run_holds_the_complement_of_the_data_it_loads():
    runs = sequential.latch_runs(DRIVE, 0.015, ("QI", "QI_N"))
    assert len(runs) == 2
    for (waves, initial), loaded in zip(runs, (1, 0)):
        assert waves["clock"].start == 0 and len(waves["clock"].edges) == 1
        assert waves["data"].start == loaded and waves["data"].edges == []
        assert (initial["qi"] > initial["qi_n"]) == (not loaded)
        assert sorted(initial.values()) == list(DRIVE["data"])


def test_a_latch_without_its_stored_nets_has_no_clock_arc():
    with pytest.raises(ConstraintError):
        sequential.latch_runs(DRIVE, 0.015, ())
