# ------------------------------------------------------------------------------
# headroom.py : largest Vce and forward Vbc of every HBT
# ------------------------------------------------------------------------------
import math

import numpy as np

from drecl import measure, spice
from drecl.bench.edges import (DIVIDER_CYCLES, DIVIDER_PERIOD_PS, chain_deck, clock_deck, clock_nets, clock_timing,
                               clock_times, divider_deck, divider_timing, edge_timing)
from drecl.bench.frame import (CHAIN_DRIVERS, INPUT_SLEW_PS, SETTLE_PS, STRAIGHT_EDGE, Cell, Edge, Setting,
                               edge_points, nominal_edge, tail_devices, tail_specified, wave_names, worst_tail_error)


# ------------------------------------------------------------------------------
# headroom
# ------------------------------------------------------------------------------
def headroom_bench(name: str, setting: Setting) -> dict:
    cell = Cell(name)
    if hasattr(cell.generator, "FLIPFLOP"):
        return divider_headroom(cell, setting)
    if hasattr(cell.generator, "CLOCKED"):
        return clocked_headroom(cell, setting)
    edge = nominal_edge(cell, cell.arcs[0])
    rise_at = SETTLE_PS
    fall_at = rise_at + edge.ramp_ps + SETTLE_PS
    stop = fall_at + edge.ramp_ps + SETTLE_PS
    terminals = cell.npn_terminals()
    nodes = sorted({node for _, *nets in terminals for node in nets})
    deck = chain_deck(cell, setting, edge_points(edge.ramp_ps, rise_at, fall_at), stop, setting.vdd, nodes,
                      drivers=edge.drivers)
    spice.run(deck, setting.folder)
    wave = measure.read_wrdata(setting.folder / "wave.txt", wave_names(cell))
    voltages = measure.read_wrdata(setting.folder / "nodes.txt", nodes)
    timing = edge_timing(wave, rise_at, fall_at)
    vce, vbc = stress(terminals, voltages)
    return {"vce_max_v": vce, "vbc_max_v": vbc, "swing_mv": timing["swing"] * 1000,
            "tail_error_pct": worst_tail_error([current * 1000 for current in timing["tails"]], tail_specified(cell))}


def clocked_headroom(cell: Cell, setting: Setting) -> dict:
    """Stress over the clock sequence, which passes through the transparent and the holding state."""
    terminals = cell.npn_terminals(clock_nets(cell))
    nodes = sorted({node for _, *nets in terminals for node in nets})
    spice.run(clock_deck(cell, setting, STRAIGHT_EDGE, setting.vdd, nodes), setting.folder)
    wave = measure.read_wrdata(setting.folder / "wave.txt", wave_names(cell))
    voltages = measure.read_wrdata(setting.folder / "nodes.txt", nodes)
    timing = clock_timing(wave, clock_times(STRAIGHT_EDGE.ramp_ps))
    vce, vbc = stress(terminals, voltages)
    return {"vce_max_v": vce, "vbc_max_v": vbc, "swing_mv": timing["swing"] * 1000,
            "tail_error_pct": worst_tail_error([current * 1000 for current in timing["tails"]], tail_specified(cell))}


def stress(terminals: list, voltages: dict) -> tuple:
    """Largest Vce and largest forward Vbc of any HBT over the whole run."""
    vce = -math.inf
    vbc = -math.inf
    for _, collector, base, emitter in terminals:
        vce = max(vce, float(np.max(voltages[collector] - voltages[emitter])))
        vbc = max(vbc, float(np.max(voltages[base] - voltages[collector])))
    if not terminals:
        raise measure.MeasureError("the cell has no HBT to judge")
    return vce, vbc



def divider_headroom(cell: Cell, setting: Setting) -> dict:
    """Stress over a run of the divider from two like dividers, so both latches load and hold both values."""
    clock = cell.generator.CLOCKED["clock"]
    device = {clock[0]: "d_t", clock[1]: "d_c", cell.outputs[0]: "q_t", cell.outputs[1]: "q_c", "VCC": "vcc_dut"}
    terminals = cell.npn_terminals(device)
    nodes = sorted({node for _, *nets in terminals for node in nets})
    edge = Edge("chain", INPUT_SLEW_PS, CHAIN_DRIVERS)
    deck, after, _ = divider_deck(cell, setting, DIVIDER_PERIOD_PS, DIVIDER_CYCLES, edge, setting.vdd, nodes)
    spice.run(deck, setting.folder)
    tails = len(tail_devices(cell))
    wave = measure.read_wrdata(setting.folder / "wave.txt", wave_names(cell))
    voltages = measure.read_wrdata(setting.folder / "nodes.txt", nodes)
    timing = divider_timing(wave, after, DIVIDER_PERIOD_PS, tails)
    vce, vbc = stress(terminals, voltages)
    return {"vce_max_v": vce, "vbc_max_v": vbc, "swing_mv": timing["swing"] * 1000,
            "tail_error_pct": worst_tail_error([current * 1000 for current in timing["tails"]], tail_specified(cell))}

