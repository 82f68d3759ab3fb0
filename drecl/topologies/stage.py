# ------------------------------------------------------------------------------
# stage.py : pairs, loads, degeneration and input levels of a stage
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from drecl import devices
from drecl.canvas import Canvas
from drecl.netlist import Circuit, npn, resistor
from drecl.slice import via

LOAD_WIDTH_UM       = 2.0
DEGEN_WIDTH_UM      = 2.0
DEGEN_DROP_V        = 0.5
MODEL               = "rppd"

# Every pair device has its own emitter resistor, so the pair's common emitter node dips less as the
# inputs cross. Without it the node's capacitance moves the output common mode by up to 17 mV, which
# skews the single-ended true and complement crossings by more than 1 ps on slow input edges.
# The emitter resistor widens with the tail current, so its 0.1 V stays drawable at the kit's least length
# (about 100 ohm at 2 um and 1 mA, 67 ohm at 3 um and 1.5 mA).
PAIR_DEGEN_WIDTH_UM = 2.0
PAIR_DEGEN_DROP_V   = 0.10
PAIR_DEGEN_TOLERANCE = 0.05


@dataclass(frozen=True)
class Pair:
    """Two devices by translation: the first takes bases[0] and drives collectors[0]."""
    devices:    tuple
    bases:      tuple
    collectors: tuple
    emitter:    str


def check_resistor(spec):
    """Sizing and layout are written for rppd, so a cell asking for rsil is refused rather than drawn wrong."""
    if spec.load.resistor != MODEL:
        raise ValueError(f"{spec.name}: load.resistor {spec.load.resistor} has no generator yet, only {MODEL}")


def sizes(spec) -> dict:
    check_resistor(spec)
    load_ohm = spec.load.swing_mv / spec.tail_ma
    degen_ohm = DEGEN_DROP_V / (spec.tail_ma * 1e-3)
    pair_degen_ohm = PAIR_DEGEN_DROP_V / (spec.tail_ma * 1e-3)
    pair_degen_w_um = round(PAIR_DEGEN_WIDTH_UM * max(1.0, spec.tail_ma), 2)
    pair_degen_l_um = devices.rppd_length(pair_degen_ohm, pair_degen_w_um)

    # rppd_length keeps the kit's least body length, so a small target can come out too large
    drawn = devices.rppd_resistance(pair_degen_w_um, pair_degen_l_um)
    if abs(drawn - pair_degen_ohm) > PAIR_DEGEN_TOLERANCE * pair_degen_ohm:
        raise ValueError(f"{spec.name}: a {pair_degen_ohm:.0f} ohm emitter resistor comes out at {drawn:.0f} ohm "
                         f"at w = {pair_degen_w_um} um")
    return {
        "load_ohm":        load_ohm,
        "degen_ohm":       degen_ohm,
        "pair_degen_ohm":  pair_degen_ohm,
        "load_l_um":       devices.rppd_length(load_ohm, LOAD_WIDTH_UM),
        "degen_l_um":      devices.rppd_length(degen_ohm, DEGEN_WIDTH_UM),
        "pair_degen_l_um": pair_degen_l_um,
        "pair_degen_w_um": pair_degen_w_um,
    }


def stage_devices(spec) -> dict:
    """Parameters and measured geometry of the pair, tail, load and degeneration devices."""
    size = sizes(spec)
    found = {
        "pair_params":  devices.npn13g2_params(spec.npn_nx.pair),
        "tail_params":  devices.npn13g2_params(spec.npn_nx.tail),
        "load_params":  devices.rppd_params(LOAD_WIDTH_UM, size["load_l_um"]),
        "degen_params": devices.rppd_params(DEGEN_WIDTH_UM, size["degen_l_um"]),
        "pair_degen_params": devices.rppd_params(size["pair_degen_w_um"], size["pair_degen_l_um"]),
    }
    found["pair"] = devices.geometry("npn13G2", found["pair_params"])
    found["tail"] = devices.geometry("npn13G2", found["tail_params"])
    found["load"] = devices.geometry("rppd", found["load_params"])
    found["degen"] = devices.geometry("rppd", found["degen_params"])
    found["pair_degen"] = devices.geometry("rppd", found["pair_degen_params"])
    return found


# ------------------------------------------------------------------------------
# degenerated pair
# ------------------------------------------------------------------------------
RESISTOR_GAP_UM   = 0.50
RESISTOR_SPACE_UM = 0.60
STRIP_UM          = 0.30


def pair_schematic(circuit: Circuit, pair: Pair, nx: int, size: dict, degenerated: bool = True):
    """Both devices of a pair, each through its own emitter resistor to the common emitter node."""
    for device, base, collector in zip(pair.devices, pair.bases, pair.collectors):
        if not degenerated:
            npn(circuit, device, collector, base, pair.emitter, nx)
            continue
        inner = f"{pair.emitter}_{device}"
        npn(circuit, device, collector, base, inner, nx)
        resistor(circuit, f"XRD_{device}", MODEL, inner, pair.emitter, size["pair_degen_w_um"], size["pair_degen_l_um"])


def degenerated_pitch(found: dict) -> float:
    """Least device pitch that leaves room for both emitter resistors between the devices."""
    return 2 * (found["pair"]["outline"].x1 + RESISTOR_GAP_UM + found["pair_degen"]["outline"].width) \
        + RESISTOR_SPACE_UM


def pair_resistors(canvas: Canvas, found: dict, pair: Pair, xs: tuple, y: float) -> tuple:
    """Emitter resistors mirrored between the two devices, each head level with its device's emitter.
    The far heads are joined on Metal1 as the common emitter node; returns its centre."""
    shape, params, device = found["pair_degen"], found["pair_degen_params"], found["pair"]
    centre = (xs[0] + xs[1]) / 2
    if xs[1] - xs[0] < degenerated_pitch(found) - 1e-6:
        raise ValueError(f"{canvas.name}: pair {'/'.join(pair.devices)} is too close for its emitter resistors")
    head, foot = shape["pins"]["2"], shape["pins"]["1"]
    resistor_y = y - head.cy
    placed = (centre - RESISTOR_SPACE_UM / 2 - shape["outline"].x1,
              centre + RESISTOR_SPACE_UM / 2 - shape["outline"].x0)

    half = STRIP_UM / 2
    for name, x, resistor_x in zip(pair.devices, xs, placed):
        canvas.place("rppd", params, resistor_x, resistor_y, f"rd_{name.lower()}")
        top = head.moved(resistor_x, resistor_y)
        emitter = device["pins"]["E"].moved(x, y)
        if resistor_x > x:
            canvas.rect("Metal2", emitter.x1 - 0.1, y - half, top.cx + half, y + half)
        else:
            canvas.rect("Metal2", top.cx - half, y - half, emitter.x0 + 0.1, y + half)
        via(canvas, 1, top.cx, top.cy)

    left, right = (foot.moved(resistor_x, resistor_y) for resistor_x in placed)
    canvas.rect("Metal1", left.x0, left.y0, right.x1, left.y1)
    return centre, left.cy


# ------------------------------------------------------------------------------
# input levels
# ------------------------------------------------------------------------------
class LevelError(ValueError):
    pass


def check_levels(cell: str, ports, levels: dict, stack) -> None:
    """Refuse a pair whose base takes a port of another level; stack holds (label, pair, needed level)."""
    for label, pair, needed in stack:
        for base in pair.bases:
            if base not in ports:
                continue
            stated = levels.get(base)
            if stated == needed:
                continue
            # a port with no stated level cannot drive a switching pair, so it is refused too
            found = f"of level {stated}" if stated is not None else "of no stated level"
            raise LevelError(f"{cell}: {label} {'/'.join(pair.devices)} takes port {base} {found} "
                             f"on a base that needs level {needed}")


# ------------------------------------------------------------------------------
# emitter followers
# ------------------------------------------------------------------------------
FOLLOWER_WIDTH_UM = 1.0
FOLLOWER_VBE_V    = 0.88


def follower_ohm(spec) -> float:
    """Pull-down that sinks the stated follower current at the middle of the level-2 swing."""
    middle = spec.supply_v - FOLLOWER_VBE_V - spec.load.swing_mv / 2000
    return middle / (spec.emitter_follower.current_ma * 1e-3)


def follower_length(spec) -> float:
    return devices.rppd_length(follower_ohm(spec), FOLLOWER_WIDTH_UM)


def follower_schematic(circuit: Circuit, spec, device: str, base: str, emitter: str):
    """An emitter follower from VCC with its rppd pull-down to VEE."""
    if not spec.emitter_follower.enabled:
        raise ValueError(f"{spec.name}: the topology drives level 2, so emitter_follower.enabled must be true")
    npn(circuit, device, "VCC", base, emitter, spec.npn_nx.follower)
    resistor(circuit, f"XR{device[1:]}", MODEL, emitter, "VEE", FOLLOWER_WIDTH_UM, follower_length(spec))
