# ------------------------------------------------------------------------------
# stage.py : pairs, loads, degeneration and input levels of a stage
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from drecl import devices

LOAD_WIDTH_UM  = 2.0
DEGEN_WIDTH_UM = 2.0
DEGEN_DROP_V   = 0.5
MODEL          = "rppd"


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
    return {
        "load_ohm":   load_ohm,
        "degen_ohm":  degen_ohm,
        "load_l_um":  devices.rppd_length(load_ohm, LOAD_WIDTH_UM),
        "degen_l_um": devices.rppd_length(degen_ohm, DEGEN_WIDTH_UM),
    }


def stage_devices(spec) -> dict:
    """Parameters and measured geometry of the pair, tail, load and degeneration devices."""
    size = sizes(spec)
    found = {
        "pair_params":  devices.npn13g2_params(spec.npn_nx.pair),
        "tail_params":  devices.npn13g2_params(spec.npn_nx.tail),
        "load_params":  devices.rppd_params(LOAD_WIDTH_UM, size["load_l_um"]),
        "degen_params": devices.rppd_params(DEGEN_WIDTH_UM, size["degen_l_um"]),
    }
    found["pair"] = devices.geometry("npn13G2", found["pair_params"])
    found["tail"] = devices.geometry("npn13G2", found["tail_params"])
    found["load"] = devices.geometry("rppd", found["load_params"])
    found["degen"] = devices.geometry("rppd", found["degen_params"])
    return found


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
