# ------------------------------------------------------------------------------
# flip.py : static flip current of a held pair and the critical charge by hand
# ------------------------------------------------------------------------------
# A held pair flips once the strike current passes its static flip current, found by a DC sweep of a current
# drawn from the high storage node; the charge that the pulse carries above that current equals the node's
# extracted capacitance times its swing (drecl architecture, section 7.3).
import math
import re
from pathlib import Path

import numpy as np

from drecl import measure, spice
from drecl.bench import upset
from drecl.bench.frame import Cell, Setting

SWEEP_STEP_MA = 0.002
SWEEP_TOP_MA  = 4.0
GRID_PS       = 0.01
PULSE_END_PS  = 1000.0


class FlipError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# the pulse
# ------------------------------------------------------------------------------
def pulse_ma(charge_fc: float, time_ps: np.ndarray) -> np.ndarray:
    """The strike current Q / (tf - tr) x (exp(-t/tf) - exp(-t/tr)) in mA, fC over ps being mA."""
    tr, tf = upset.RISE_PS, upset.FALL_PS
    return charge_fc / (tf - tr) * (np.exp(-time_ps / tf) - np.exp(-time_ps / tr))


def charge_above(charge_fc: float, flip_ma: float) -> float:
    """The charge in fC that a pulse carries while its current exceeds the flip current."""
    if flip_ma < 0:
        raise FlipError(f"a flip current of {flip_ma} mA is below zero")
    time = np.arange(0.0, PULSE_END_PS, GRID_PS)
    excess = np.clip(pulse_ma(charge_fc, time) - flip_ma, 0.0, None)
    return float(np.trapezoid(excess, time))


def hand_charge(flip_ma: float, capacitance_ff: float, swing_v: float) -> float:
    """The pulse charge whose excess over the flip current equals C x V, bisected in log space."""
    target = capacitance_ff * swing_v
    if target <= 0 or flip_ma <= 0:
        raise FlipError(f"no hand charge for C x V = {target:.3g} fC and a flip current of {flip_ma} mA")
    low, high = 1e-3, 1e5
    for _ in range(80):
        middle = math.sqrt(low * high)
        if charge_above(middle, flip_ma) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# the held pair
# ------------------------------------------------------------------------------
def node_capacitance(netlist: Path, net: str) -> float:
    """The extracted capacitance of one net in fF: every capacitor of the netlist that touches it."""
    path = Path(netlist)
    if not path.exists():
        raise FlipError(f"{path} is missing")
    total, found = 0.0, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise FlipError(f"{path}: a capacitor line has no value: {line.strip()}")
        if net.lower() not in (words[1].lower(), words[2].lower()):
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)F?", words[3], re.IGNORECASE)
        if not match:
            raise FlipError(f"{path}: capacitor value {words[3]} cannot be read")
        scale = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}[match.group(2).lower()]
        total += float(match.group(1)) * scale
        found = True
    if not found:
        raise FlipError(f"{path}: no capacitor touches net {net}")
    return total


def flip_deck(cell: Cell, setting: Setting, net: str, complement: str, inputs: dict, stored_v: tuple) -> str:
    """A DC sweep of a current drawn from the high stored net to VEE, with the cell's inputs held and its stored
    nets set high and low as a first guess."""
    lines = upset.subcircuit(setting.netlist, cell.name)
    name, body, extra = upset.struck_subcircuit(lines, net)
    if extra is None:
        raise FlipError(f"{cell.name}: {net} is a port, not a stored net")
    high, low = stored_v
    sources = [f"V{port} {port.lower()}_in 0 {voltage:.6f}" for port, voltage in sorted(inputs.items())]
    ports = [f"{port.lower()}_in" if port in inputs else port for port in cell.generator.PORTS] + ["strike"]
    return "\n".join([
        f"* {cell.name} static flip current of {net}",
        setting.header,
        *body,
        *spice.fixture_includes([setting.netlist]),
        f"VCC VCC 0 {setting.vdd}",
        "VEE VEE 0 0",
        *spice.fixture_lines(),
        *sources,
        f"XDUT {' '.join(ports)} {name}",
        "ISWEEP strike VEE DC 0",
        f".nodeset v(strike)={high:.6f} v(xdut.{complement.lower()})={low:.6f}",
        f".dc ISWEEP 0 {SWEEP_TOP_MA}m {SWEEP_STEP_MA}m",
        ".control",
        "run",
        f"wrdata sweep.txt v(strike) v(xdut.{complement.lower()})",
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ])


def flip_current(cell: Cell, setting: Setting, net: str, complement: str, inputs: dict,
                 stored_v: tuple) -> dict:
    """The least swept current in mA at which the held high net falls below its complement, with the net's
    resting swing in V. A net that never flips, or starts low, fails."""
    spice.run(flip_deck(cell, setting, net, complement, inputs, stored_v), setting.folder)
    return read_flip(Path(setting.folder) / "sweep.txt", f"{cell.name}: {net}")


def read_flip(path: Path, what: str) -> dict:
    """The first swept current in mA at which the net falls to its complement or below, and the difference
    before any current is drawn, in V, from a sweep file of the swept current, the net and its complement."""
    sweep = measure.read_wrdata(path, ["net", "complement"])
    current_ma = sweep["time"] * 1e3
    difference = sweep["net"] - sweep["complement"]
    if difference[0] <= 0:
        raise FlipError(f"{what} does not start above its complement")
    flipped = np.nonzero(difference <= 0)[0]
    if not len(flipped):
        raise FlipError(f"{what} holds up to {current_ma[-1]:.3f} mA")
    return {"flip_ma": float(current_ma[flipped[0]]), "swing_v": float(difference[0])}
