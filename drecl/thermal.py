# ------------------------------------------------------------------------------
# thermal.py : npn13G2 thermal time constant against its model card
# ------------------------------------------------------------------------------
import ast
import math
import operator
import re
from pathlib import Path

import numpy as np

from drecl import kit, measure, spice

# ------------------------------------------------------------------------------
# model card
# ------------------------------------------------------------------------------
MODEL_LIBRARY = kit.kit_dir() / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
SUBCIRCUIT    = "npn13G2"
MODEL_CARD    = "npn13G2_NX_vbic"
ASSIGNMENT    = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\S+)")

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
NX_STUDIED       = (1, 2)
CORNER           = "tt"
COLLECTOR_V      = 1.0
BASE_V           = 0.0
LOW_MA_PER_NX    = 0.1
HIGH_MA_PER_NX   = 1.0
STEP_AT_NS       = 10.0
EDGE_NS          = 0.01
RECORD_NS        = 100.0
STEP_PS          = 10.0

# fit limits
RISE_FRACTION    = 1 - math.exp(-1)
SETTLE_WINDOW    = 0.1
SETTLE_FRACTION  = 0.002
MIN_STEP_K       = 0.1
ELECTRICAL_NS    = 1.0
RTH_AGREEMENT    = 1e-4
RISE_TOLERANCE   = 0.05

WAVE_NAMES = ["t", "c", "b", "e", "i_vc", "i_vb"]


class ThermalError(RuntimeError):
    """A model card that could not be read, a run that failed or a wave that cannot be fitted."""


# ------------------------------------------------------------------------------
# model card reader
# ------------------------------------------------------------------------------
def logical_lines(text: str) -> list:
    """SPICE lines with continuations joined and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ThermalError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def assignments(line: str) -> dict:
    return {name.lower(): value.strip("'") for name, value in ASSIGNMENT.findall(line)}


def read_model_card(path: Path = None, subcircuit: str = SUBCIRCUIT, card: str = MODEL_CARD) -> dict:
    """The subcircuit's own parameters and the rth, cth expressions of its model card, as written."""
    path = Path(path or MODEL_LIBRARY)
    where = f"{path}: subcircuit {subcircuit}, model card {card}"
    if not path.is_file():
        raise ThermalError(f"{path}: the kit's HBT model library is missing")
    lines = logical_lines(path.read_text(encoding="utf-8", errors="replace"))

    inside, found, parameters, model = False, False, {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit.lower():
            inside, found = True, True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword == ".param":
            parameters.update(assignments(line))
        elif inside and keyword == ".model" and len(words) > 1 and words[1].lower() == card.lower():
            model = assignments(line)
    if not found:
        raise ThermalError(f"{path}: no subcircuit {subcircuit}")
    if model is None:
        raise ThermalError(f"{path}: subcircuit {subcircuit} holds no model card {card}")
    missing = [name for name in ("rth", "cth") if name not in model]
    if missing:
        raise ThermalError(f"{where}: no {' or '.join(missing)} found")
    return {"parameters": parameters, "rth": model["rth"], "cth": model["cth"], "source": str(path)}


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression: str, names: dict) -> float:
    """A SPICE parameter expression of numbers, names and + - * / ** only."""
    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError as error:
        raise ThermalError(f"'{expression}' is not an expression this reader takes") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ThermalError(f"'{expression}' uses {node.id}, which has no value")
            return float(names[node.id.lower()])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise ThermalError(f"'{expression}' holds {type(node).__name__}, which this reader does not take")

    return value(tree)


def card_figures(card: dict, nx: int) -> dict:
    """rth in K/W and cth in J/K of the card at one Nx, every other parameter at the subcircuit's default."""
    kit.check_nx(nx, "thermal study")
    names = {}
    # subcircuit defaults in their written order, since a later default may use an earlier one
    for name, expression in card["parameters"].items():
        try:
            names[name] = evaluate(expression, names)
        except ThermalError:
            continue
    names["nx"] = float(nx)
    rth, cth = evaluate(card["rth"], names), evaluate(card["cth"], names)
    if not (rth > 0 and cth > 0 and math.isfinite(rth) and math.isfinite(cth)):
        raise ThermalError(f"the model card gives rth = {rth} and cth = {cth} at Nx = {nx}")
    return {"rth": rth, "cth": cth, "selft": names.get("selft")}


# ------------------------------------------------------------------------------
# time constant fit
# ------------------------------------------------------------------------------
def last_window(time, step_at: float):
    """The samples of the last SETTLE_WINDOW of the record after the step."""
    return time >= time[-1] - SETTLE_WINDOW * (time[-1] - step_at)


def time_constant(time, temperature, step_at: float) -> dict:
    """Time from the step to 63.2 % of the temperature step, with the levels before and after it. The wave
    must be flat before the step, move by at least MIN_STEP_K and hold still over the last SETTLE_WINDOW of
    the record."""
    time = np.asarray(time, dtype=float)
    temperature = np.asarray(temperature, dtype=float)
    if time.shape != temperature.shape or time.size < 3:
        raise ThermalError(f"the thermal wave holds {time.size} times and {temperature.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(temperature))):
        raise ThermalError("the thermal wave holds a value that is not a number")

    before = temperature[time < step_at]
    after = time > step_at
    if before.size == 0 or np.count_nonzero(after) < 3:
        raise ThermalError(f"the thermal wave does not reach both sides of the step at {step_at:g}")
    tail = temperature[last_window(time, step_at)]
    start, final = float(before[-1]), float(np.mean(tail))
    step = final - start

    if abs(step) < MIN_STEP_K:
        raise ThermalError(f"the thermal node moves by {step:.4g} K, less than {MIN_STEP_K:g} K")
    drift = float(np.ptp(before))
    if drift > SETTLE_FRACTION * abs(step):
        raise ThermalError(f"the thermal node moves by {drift:.4g} K before the step")
    spread = float(np.ptp(tail))
    if spread > SETTLE_FRACTION * abs(step):
        raise ThermalError(f"the thermal node has not settled: it moves by {spread:.4g} K in the last "
                           f"{SETTLE_WINDOW:.0%} of the record, over {SETTLE_FRACTION:.1%} of its {step:.4g} K step")
    try:
        reached = measure.crossing(time, temperature, start + RISE_FRACTION * step, step > 0, step_at)
    except measure.MeasureError as error:
        raise ThermalError(f"the thermal node never reaches 63.2 % of its step: {error}") from error
    return {"tau": reached - step_at, "start": start, "final": final}


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def deck(nx: int) -> str:
    corner = spice.corners()[CORNER]
    low, high = LOW_MA_PER_NX * nx, HIGH_MA_PER_NX * nx
    stop = STEP_AT_NS + RECORD_NS
    return "\n".join([
        f"* npn13G2 thermal step at Nx={nx}, {CORNER}",
        corner.header(),
        f"VC c 0 {COLLECTOR_V:g}",
        f"VB b 0 {BASE_V:g}",
        f"IE e 0 pwl(0 {low:g}m {STEP_AT_NS:g}n {low:g}m {STEP_AT_NS + EDGE_NS:g}n {high:g}m)",
        f"XQ1 c b e 0 npn13G2 Nx={nx} le={kit.NPN_EMITTER_LENGTH_UM:g}u we={kit.NPN_EMITTER_WIDTH_UM:g}u",
        f".tran {STEP_PS:g}p {stop:g}n 0 {STEP_PS:g}p",
        ".control",
        "run",
        "wrdata wave.txt v(xq1.t) v(c) v(b) v(e) i(VC) i(VB)",
        # ngspice raises a cth below 1 pJ/K to 1 pJ/K in its VBIC set-up when rth is given, so the deck reads
        # back the values in use. echo cannot read a model parameter, hence the let lines.
        f"let rth_applied = @xq1:{MODEL_CARD.lower()}[rth]",
        f"let cth_applied = @xq1:{MODEL_CARD.lower()}[cth]",
        "echo rth_applied = $&rth_applied",
        "echo cth_applied = $&cth_applied",
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ])


def read_wave(path: Path) -> dict:
    try:
        wave = measure.read_wrdata(path, WAVE_NAMES)
    except measure.MeasureError as error:
        raise ThermalError(str(error)) from error
    for name, values in wave.items():
        if not np.all(np.isfinite(values)):
            raise ThermalError(f"{path}: {name} holds a value that is not a number")
    return wave


def power(wave: dict):
    """Power into the device from its terminals, Ic x Vce + Ib x Vbe; a source's current flows into its plus."""
    collector, base = -wave["i_vc"], -wave["i_vb"]
    return collector * (wave["c"] - wave["e"]) + base * (wave["b"] - wave["e"])


def loop_gain(wave: dict, rth: float, step_at: float) -> float:
    """rth x -dP/dT after the step, from a straight line through power against temperature."""
    settled = wave["time"] > step_at + ELECTRICAL_NS * 1e-9
    slope = np.polyfit(wave["t"][settled], power(wave)[settled], 1)[0]
    return float(-slope * rth)


def rth_agrees(card_rth: float, applied_rth: float, tolerance: float = RTH_AGREEMENT) -> bool:
    """Whether the rth read from the card is the one ngspice applies, which proves the reader."""
    return card_rth > 0 and abs(applied_rth / card_rth - 1) <= tolerance


def run_case(nx: int, card: dict, folder: Path) -> dict:
    figures = card_figures(card, nx)
    folder = Path(folder)
    try:
        printed = spice.run(deck(nx), folder)
        rth_applied, cth_applied = spice.need(printed, "rth_applied", "cth_applied")
    except (spice.SimulationError, OSError) as error:
        raise ThermalError(f"Nx={nx}: {error}") from error
    if not rth_agrees(figures["rth"], rth_applied):
        raise ThermalError(f"Nx={nx}: the model card gives rth = {figures['rth']:.6g} K/W, but ngspice "
                           f"uses {rth_applied:.6g} K/W")

    wave = read_wave(folder / "wave.txt")
    step_at = (STEP_AT_NS + EDGE_NS / 2) * 1e-9
    fit = time_constant(wave["time"], wave["t"], step_at)
    final_power = float(np.mean(power(wave)[last_window(wave["time"], step_at)]))
    gain = loop_gain(wave, figures["rth"], step_at)
    return {
        "nx":                nx,
        "deck":              str(folder / "deck.sp"),
        "emitter_ma":        [LOW_MA_PER_NX * nx, HIGH_MA_PER_NX * nx],
        "rth_k_per_w":       figures["rth"],
        "cth_j_per_k":       figures["cth"],
        "selft":             figures["selft"],
        "rth_ngspice":       rth_applied,
        "cth_ngspice":       cth_applied,
        "rth_cth_s":         figures["rth"] * figures["cth"],
        "rth_cth_ngspice_s": figures["rth"] * cth_applied,
        "tau_s":             fit["tau"],
        "rise_before_k":     fit["start"],
        "rise_after_k":      fit["final"],
        "power_after_w":     final_power,
        "power_rth_k":       final_power * figures["rth"],
        "loop_gain":         gain,
        "tau_predicted_s":   figures["rth"] * cth_applied / (1 + gain),
    }


def rise_error(rise_k: float, power_rth_k: float) -> float:
    """Relative difference of the simulated rise from P x rth; a rise that cannot be compared fails."""
    if not (math.isfinite(rise_k) and math.isfinite(power_rth_k)) or power_rth_k <= 0:
        raise ThermalError(f"a rise of {rise_k} K cannot be compared with P x rth = {power_rth_k} K")
    return rise_k / power_rth_k - 1


def rise_agrees(rise_k: float, power_rth_k: float, tolerance: float = RISE_TOLERANCE) -> bool:
    return abs(rise_error(rise_k, power_rth_k)) <= tolerance


def run_study(out: Path, library: Path = None) -> dict:
    """Both Nx cases. The time constant compares with rth x cth only when the simulated rise is P x rth, so a
    rise outside RISE_TOLERANCE fails the study."""
    card = read_model_card(library)
    cases = [run_case(nx, card, Path(out) / f"nx{nx}") for nx in NX_STUDIED]
    failures = []
    for case in cases:
        case["rise_error"] = rise_error(case["rise_after_k"], case["power_rth_k"])
        if not rise_agrees(case["rise_after_k"], case["power_rth_k"]):
            failures.append(f"Nx={case['nx']}: the rise of {case['rise_after_k']:.3f} K is not P x rth = "
                            f"{case['power_rth_k']:.3f} K within {RISE_TOLERANCE:.0%}")
    return {
        "library":   card["source"],
        "card":      {"subcircuit": SUBCIRCUIT, "model": MODEL_CARD, "rth": card["rth"], "cth": card["cth"],
                      "selft": card["parameters"].get("selft")},
        "bench":     {"corner": CORNER, "collector_v": COLLECTOR_V, "base_v": BASE_V, "step_at_ns": STEP_AT_NS,
                      "edge_ns": EDGE_NS, "record_ns": RECORD_NS, "step_ps": STEP_PS,
                      "fit": "time from the middle of the edge to 63.2 % of the step"},
        "cases":     cases,
        "failures":  failures,
    }
