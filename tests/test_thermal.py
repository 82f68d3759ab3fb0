# ------------------------------------------------------------------------------
# test_thermal.py : npn13G2 model card reader and thermal step fit
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from drecl import thermal
from drecl.thermal import ThermalError

STEP_AT = 10e-9
TAU     = 5e-9
RISE_K  = 19.0

CARD = """\
* a four terminal regular npn13G2 device
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+El=le*1e6
+selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ cth = '1.60E-12*(Nx*0.25)**0.95'
+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'
.ends npn13G2
"""



def card_file(tmp_path, text: str = CARD):
    path = tmp_path / "hbt.lib"
    path.write_text(text)
    return path


def step_wave(tau: float = TAU, rise: float = RISE_K, stop: float = 110e-9, start: float = 2.0):
    time = np.arange(0.0, stop + 1e-15, 10e-12)
    moved = np.clip(time - STEP_AT, 0.0, None)
    return time, start + rise * (1 - np.exp(-moved / tau))


# ------------------------------------------------------------------------------
# model card reader
# ------------------------------------------------------------------------------
def test_card_figures_follow_the_expressions_at_both_nx(tmp_path):
    card = thermal.read_model_card(card_file(tmp_path))
    assert card["rth"] == "1*selft*3.26E+03*(4/Nx)**0.9"
    for nx in (1, 2):
        figures = thermal.card_figures(card, nx)
        assert figures["rth"] == pytest.approx(3.26e3 * (4 / nx) ** 0.9, rel=1e-12)
        assert figures["cth"] == pytest.approx(1.60e-12 * (nx * 0.25) ** 0.95, rel=1e-12)
        assert figures["selft"] == 1.0


def test_kit_card_gives_the_hand_figures_at_nx1():
    figures = thermal.card_figures(thermal.read_model_card(), 1)
    assert figures["rth"] == pytest.approx(11.35e3, rel=1e-3)
    assert figures["cth"] == pytest.approx(0.4287e-12, rel=1e-3)
    assert figures["rth"] * figures["cth"] == pytest.approx(4.87e-9, rel=1e-3)


def test_selft_zero_turns_rth_off(tmp_path):
    card = thermal.read_model_card(card_file(tmp_path, CARD.replace("+selft=1", "+selft=0")))
    with pytest.raises(ThermalError, match="rth = 0"):
        thermal.card_figures(card, 1)


def test_missing_library_fails_in_one_line(tmp_path):
    with pytest.raises(ThermalError) as error:
        thermal.read_model_card(tmp_path / "hbt.lib")
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("text, reason", [
    (CARD.replace("+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'\n", ""), "no rth"),
    (CARD.replace("+ cth = '1.60E-12*(Nx*0.25)**0.95'\n", ""), "no cth"),
    (CARD.replace("npn13G2_NX_vbic npn", "npn13G2_other npn"), "no model card"),
    (CARD.replace(".subckt npn13G2 ", ".subckt npn13G2l "), "no subcircuit"),
    ("\x1b[31m#@!& lost\n", "no subcircuit"),
])
def test_card_without_its_figures_fails_in_one_line(tmp_path, text, reason):
    with pytest.raises(ThermalError, match=reason) as error:
        thermal.read_model_card(card_file(tmp_path, text))
    assert "\n" not in str(error.value)


def test_card_of_another_subcircuit_is_not_read(tmp_path):
    other = CARD.replace("npn13G2 c b e bn", "npn13G2l c b e bn").replace(".ends npn13G2", ".ends npn13G2l")
    text = other.replace("3.26E+03", "1.63E+03") + CARD
    card = thermal.read_model_card(card_file(tmp_path, text))
    assert "3.26E+03" in card["rth"]


@pytest.mark.parametrize("expression", ["__import__('os').getcwd()", "1.6p*Nx", "abs(Nx)", "Ny*2"])
def test_expression_outside_the_reader_fails(expression):
    with pytest.raises(ThermalError):
        thermal.evaluate(expression, {"nx": 1.0})


# ------------------------------------------------------------------------------
# time constant fit
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [2e-9, 5e-9, 11.35e-9])
def test_synthetic_exponential_returns_its_tau(tau):
    fit = thermal.time_constant(*step_wave(tau), STEP_AT)
    assert fit["tau"] == pytest.approx(tau, rel=0.01)
    assert fit["start"] == pytest.approx(2.0)
    assert fit["final"] == pytest.approx(2.0 + RISE_K, rel=1e-3)


def test_falling_step_returns_the_same_tau():
    time, temperature = step_wave()
    fit = thermal.time_constant(time, 2 * temperature[0] - temperature, STEP_AT)
    assert fit["tau"] == pytest.approx(TAU, rel=0.01)


def test_step_that_never_settles_fails():
    with pytest.raises(ThermalError, match="not settled"):
        thermal.time_constant(*step_wave(tau=50e-9), STEP_AT)


def test_ramp_that_never_settles_fails():
    time = np.arange(0.0, 110e-9, 10e-12)
    temperature = 2.0 + np.clip(time - STEP_AT, 0.0, None) * 1e8
    with pytest.raises(ThermalError, match="not settled"):
        thermal.time_constant(time, temperature, STEP_AT)


def test_flat_wave_fails():
    time, _ = step_wave()
    with pytest.raises(ThermalError, match="moves by 0 K"):
        thermal.time_constant(time, np.full_like(time, 2.0), STEP_AT)


@pytest.mark.parametrize("rise, fits", [(0.99 * thermal.MIN_STEP_K, False), (1.01 * thermal.MIN_STEP_K, True)])
def test_smallest_step_is_the_limit(rise, fits):
    wave = step_wave(rise=rise)
    if fits:
        assert thermal.time_constant(*wave, STEP_AT)["tau"] == pytest.approx(TAU, rel=0.01)
    else:
        with pytest.raises(ThermalError, match="less than"):
            thermal.time_constant(*wave, STEP_AT)


@pytest.mark.parametrize("share, fits", [(0.99, True), (1.01, False)])
def test_settling_limit_on_the_last_tenth(share, fits):
    time, temperature = step_wave()
    tail = time >= time[-1] - thermal.SETTLE_WINDOW * (time[-1] - STEP_AT)
    ramp = (time[tail] - time[tail][0]) / (time[-1] - time[tail][0])
    temperature[tail] = 2.0 + RISE_K + share * thermal.SETTLE_FRACTION * RISE_K * (ramp - 0.5)
    if fits:
        thermal.time_constant(time, temperature, STEP_AT)
    else:
        with pytest.raises(ThermalError, match="not settled"):
            thermal.time_constant(time, temperature, STEP_AT)


def test_wave_that_moves_before_the_step_fails():
    time, temperature = step_wave()
    temperature[time < STEP_AT] += np.linspace(0.0, 0.5, np.count_nonzero(time < STEP_AT))
    with pytest.raises(ThermalError, match="before the step"):
        thermal.time_constant(time, temperature, STEP_AT)


def test_wave_with_no_number_fails():
    time, temperature = step_wave()
    temperature[500] = math.nan
    with pytest.raises(ThermalError, match="not a number"):
        thermal.time_constant(time, temperature, STEP_AT)


def test_wave_that_stops_at_the_step_fails():
    time, temperature = step_wave()
    early = time < STEP_AT
    with pytest.raises(ThermalError, match="both sides"):
        thermal.time_constant(time[early], temperature[early], STEP_AT)


# ------------------------------------------------------------------------------
# wave file
# ------------------------------------------------------------------------------
def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(ThermalError, match="missing"):
        thermal.read_wave(tmp_path / "wave.txt")


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 2.0 0.0 1.0\n\x1b[31m#@!& lost\n 1e-9 2.1 1e-9 1.0\n")
    with pytest.raises(ThermalError, match="garbled"):
        thermal.read_wave(path)


def test_wave_file_with_too_few_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(f"{index}e-9 2.0 {index}e-9 1.0" for index in range(5)) + "\n")
    with pytest.raises(ThermalError, match="columns"):
        thermal.read_wave(path)


def test_wave_file_holding_nan_fails(tmp_path):
    path = tmp_path / "wave.txt"
    columns = len(thermal.WAVE_NAMES)
    rows = [" ".join([f"{index}e-9", "nan" if index == 2 else "2.0"] * columns) for index in range(5)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ThermalError, match="not a number"):
        thermal.read_wave(path)


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("share, agrees", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_rise_against_p_rth_within_five_percent(share, agrees):
    assert thermal.rise_agrees(share * 20.0, 20.0) is agrees


@pytest.mark.parametrize("power_rth", [0.0, -1.0, math.nan])
def test_rise_that_cannot_be_compared_fails(power_rth):
    with pytest.raises(ThermalError):
        thermal.rise_agrees(20.0, power_rth)


@pytest.mark.parametrize("share, agrees", [(1 + 0.9e-4, True), (1 + 1.1e-4, False), (1 - 0.9e-4, True),
                                           (1 - 1.1e-4, False)])
def test_rth_in_ngspice_must_be_the_card_rth(share, agrees):
    assert thermal.rth_agrees(11352.0, share * 11352.0) is agrees


# ------------------------------------------------------------------------------
# simulation
# ------------------------------------------------------------------------------
def test_simulated_rise_is_power_times_rth_by_hand(ngspice, tmp_path):
    case = thermal.run_case(1, thermal.read_model_card(), tmp_path)
    table = np.loadtxt(tmp_path / "wave.txt")
    rise, collector, base, emitter = table[-1, 1], table[-1, 3], table[-1, 5], table[-1, 7]
    collector_current, base_current = -table[-1, 9], -table[-1, 11]
    power = collector_current * (collector - emitter) + base_current * (base - emitter)

    # rth of npn13G2_NX_vbic at Nx = 1, worked by hand: 3.26 kK/W x 4 ** 0.9
    assert rise == pytest.approx(power * 11.352e3, rel=0.05)
    assert case["power_rth_k"] == pytest.approx(power * 11.352e3, rel=0.05)
    assert case["rise_after_k"] - case["rise_before_k"] > 10.0
    assert case["tau_s"] > 0
