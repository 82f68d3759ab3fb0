# ------------------------------------------------------------------------------
# test_flip.py : static flip current and the critical charge by hand
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from drecl import flip

CASES = Path(__file__).parent / "cases" / "flip"


# ------------------------------------------------------------------------------
# the pulse
# ------------------------------------------------------------------------------
def test_the_whole_pulse_carries_its_charge():
    assert flip.charge_above(50.0, 0.0) == pytest.approx(50.0, rel=1e-3)


def peak_ma(charge_fc: float) -> float:
    return float(np.max(flip.pulse_ma(charge_fc, np.arange(0.0, 100.0, 0.001))))


# The pulse peaks at t = ln(tf / tr) tf tr / (tf - tr) = 6.706 ps, where exp(-t/tf) - exp(-t/tr) = 0.8395, so
# 50 fC peaks at 50 / 48 x 0.8395 = 0.8745 mA. A flip current just under the peak lets a sliver through, one
# just over lets nothing through.
def test_a_flip_current_just_past_the_peak_takes_the_whole_pulse():
    peak = peak_ma(50.0)
    assert peak == pytest.approx(50.0 / 48.0 * 0.8395, rel=1e-3)
    assert flip.charge_above(50.0, peak * 1.001) == 0.0
    assert 0.0 < flip.charge_above(50.0, peak * 0.99) < 0.1


@pytest.mark.parametrize("flip_ma, capacitance_ff, swing_v", [(0.536, 9.59, 0.295), (0.874, 12.54, 0.304)])
def test_the_hand_charge_leaves_c_times_v_above_the_flip_current(flip_ma, capacitance_ff, swing_v):
    charge = flip.hand_charge(flip_ma, capacitance_ff, swing_v)
    assert flip.charge_above(charge, flip_ma) == pytest.approx(capacitance_ff * swing_v, rel=1e-6)
    # more capacitance or a larger flip current needs more charge, in either order
    assert flip.hand_charge(flip_ma * 1.1, capacitance_ff, swing_v) > charge
    assert flip.hand_charge(flip_ma, capacitance_ff * 1.1, swing_v) > charge


@pytest.mark.parametrize("flip_ma, capacitance_ff, swing_v", [(0.0, 10.0, 0.3), (0.5, 0.0, 0.3), (0.5, 10.0, -0.3)])
def test_a_hand_charge_without_a_flip_current_or_stored_charge_is_refused(flip_ma, capacitance_ff, swing_v):
    with pytest.raises(flip.FlipError):
        flip.hand_charge(flip_ma, capacitance_ff, swing_v)


# ------------------------------------------------------------------------------
# the extracted capacitance
# ------------------------------------------------------------------------------
def test_every_capacitor_on_the_net_counts_whichever_end_it_names():
    assert flip.node_capacitance(CASES / "caps.spice", "qi") == pytest.approx(1.5 + 2.0 + 0.25)


@pytest.mark.parametrize("name, net", [("missing.spice", "qi"), ("garbled.spice", "qi"), ("caps.spice", "nowhere")])
def test_a_missing_garbled_or_absent_capacitance_fails(name, net):
    with pytest.raises(flip.FlipError):
        flip.node_capacitance(CASES / name, net)


# ------------------------------------------------------------------------------
# the sweep
# ------------------------------------------------------------------------------
def sweep_file(tmp_path: Path, difference: list) -> Path:
    currents = np.arange(len(difference)) * 1e-4
    rows = [f"{i:.6e} {3.3:.6f} {i:.6e} {3.3 - d:.6f}" for i, d in zip(currents, difference)]
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_the_first_current_at_which_the_net_falls_is_the_flip_current(tmp_path):
    found = flip.read_flip(sweep_file(tmp_path, [0.3, 0.25, 0.1, 0.01, -0.2, -0.3, 0.1]), "qi")
    assert found == pytest.approx({"flip_ma": 0.4, "swing_v": 0.3})


@pytest.mark.parametrize("difference", [[0.3, 0.2, 0.1, 0.05], [-0.3, -0.2, 0.1, 0.3]])
def test_a_net_that_never_flips_or_starts_low_fails(tmp_path, difference):
    with pytest.raises(flip.FlipError):
        flip.read_flip(sweep_file(tmp_path, difference), "qi")


def test_a_garbled_sweep_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("0 3.3 0\nnot a number\n")
    with pytest.raises(flip.measure.MeasureError):
        flip.read_flip(tmp_path / "sweep.txt", "qi")
