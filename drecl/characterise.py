# ------------------------------------------------------------------------------
# characterise.py : NLDM tables from the extracted netlist
# ------------------------------------------------------------------------------
import ast
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from drecl import measure, spice
from drecl.arcs import held_levels

# table grid: input transition (ns, 20-80 %) and output load (pF)
SLEWS_NS = (0.005, 0.015, 0.040)
LOADS_PF = (0.002, 0.006, 0.015)

SLEW_LOW_PCT  = 20.0
SLEW_HIGH_PCT = 80.0
SETTLE_PS     = 250.0
START_PS      = 150.0


@dataclass
class Arc:
    related: str
    output:  str
    positive: bool
    when:    str = ""
    rise_delay:      list = field(default_factory=list)
    fall_delay:      list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)


@dataclass
class CellTables:
    name:        str
    corner:      str
    vdd:         float
    temp:        float
    arcs:        list
    capacitance: dict
    leakage_nw:  float
    area_um2:    float = 0.0


# ------------------------------------------------------------------------------
# drive levels as sign-off states them
# ------------------------------------------------------------------------------
ARITHMETIC = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd,
              ast.Constant, ast.Name, ast.Load)


def evaluate(expression, vdd: float) -> float:
    """A level as sign-off writes it: a number, or arithmetic on vdd."""
    if isinstance(expression, bool):
        raise ValueError(f"level {expression!r} is not a voltage")
    if isinstance(expression, (int, float)):
        return float(expression)
    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError as error:
        raise ValueError(f"level expression {expression!r} does not parse") from error
    for node in ast.walk(tree):
        if not isinstance(node, ARITHMETIC):
            raise ValueError(f"level expression {expression!r} holds more than arithmetic on vdd")
        if isinstance(node, ast.Name) and node.id != "vdd":
            raise ValueError(f"level expression {expression!r} names {node.id}, and only vdd is known")
        if isinstance(node, ast.Constant) and not isinstance(node.value, (int, float)):
            raise ValueError(f"level expression {expression!r} holds a non-number")
    return float(eval(compile(tree, "level", "eval"), {"__builtins__": {}}, {"vdd": vdd}))


def cell_levels(name: str, config: Path = spice.CONFIG_FILE) -> dict:
    data = tomllib.loads(Path(config).read_text())
    for entry in data.get("cell", []):
        if entry.get("name") == name:
            if "levels" not in entry:
                raise ValueError(f"{config}: {name} states no levels")
            return entry["levels"]
    raise ValueError(f"{config}: no [[cell]] entry for {name}")


# ------------------------------------------------------------------------------
# one transient
# ------------------------------------------------------------------------------
def deck(cell: str, netlist: Path, corner: spice.Corner, ports: list, pair: tuple, outputs: list,
         drive: tuple, slew_ns: float, load_pf: float, held: dict = None) -> tuple:
    true_pin, complement_pin = pair
    low, high = drive
    ramp_ps = slew_ns * 1000 / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)
    rise_at = START_PS
    fall_at = rise_at + ramp_ps + SETTLE_PS
    stop = fall_at + ramp_ps + SETTLE_PS

    def pwl(first, second):
        points = [(0, first), (rise_at, first), (rise_at + ramp_ps, second),
                  (fall_at, second), (fall_at + ramp_ps, first)]
        return "pwl(" + " ".join(f"{time:.4f}p {value:.6f}" for time, value in points) + ")"

    lines = [
        f"* {cell} characterisation at {corner.name}, {slew_ns} ns, {load_pf} pF",
        corner.header(),
        f".include {Path(netlist).resolve()}",
        *spice.fixture_includes([netlist]),
        f"VCC VCC 0 {corner.vdd}",
        "VEE VEE 0 0",
        *spice.fixture_lines(),
        f"VDRIVE_T {true_pin} 0 {pwl(low, high)}",
        f"VDRIVE_C {complement_pin} 0 {pwl(high, low)}",
        *[f"VHOLD_{pin} {pin} 0 {voltage:.6f}" for pin, voltage in sorted((held or {}).items())],
        f"XDUT {' '.join(ports)} {cell}",
        *[f"CLOAD_{output} {output} 0 {load_pf}p" for output in outputs],
        f".tran 0.1p {stop:.1f}p",
        ".control",
        "run",
        "wrdata wave.txt " + " ".join(f"v({pin})" for pin in (true_pin, complement_pin, *outputs))
        + " i(VDRIVE_T) i(VCC)",
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), rise_at, fall_at, ramp_ps


def measure_point(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf, folder: Path,
                  held: dict = None) -> dict:
    text, rise_at, fall_at, ramp_ps = deck(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf,
                                           held)
    spice.run(text, folder)
    names = [pair[0], pair[1], *outputs, "i_drive", "i_vcc"]
    wave = measure.read_wrdata(folder / "wave.txt", names)
    time = wave["time"] * 1e12
    low, high = drive
    middle = (low + high) / 2
    input_rise = measure.crossing(time, wave[pair[0]], middle, True, rise_at - 1)
    input_fall = measure.crossing(time, wave[pair[0]], middle, False, fall_at - 1)

    result = {"outputs": {}}
    for output in outputs:
        values = wave[output]
        before = measure.level(time, values, rise_at - 60, rise_at - 5)
        after = measure.level(time, values, fall_at - 60, fall_at - 5)
        rising_first = after > before
        low_level, high_level = min(before, after), max(before, after)
        first_mid, first_slew = measure.edge(time, values, low_level, high_level, rising_first, rise_at - 1,
                                             SLEW_LOW_PCT, SLEW_HIGH_PCT)
        second_mid, second_slew = measure.edge(time, values, low_level, high_level, not rising_first, fall_at - 1,
                                               SLEW_LOW_PCT, SLEW_HIGH_PCT)
        result["outputs"][output] = {
            "positive": rising_first,
            "first_delay": first_mid - input_rise, "first_slew": first_slew,
            "second_delay": second_mid - input_fall, "second_slew": second_slew,
            "swing": high_level - low_level,
        }

    # input charge over the rising edge, less the base current that flows before and after it
    current = -wave["i_drive"]
    start, stop = rise_at - 5, rise_at + ramp_ps + SETTLE_PS - 10
    settled_before = measure.level(time, current, rise_at - 60, rise_at - 5)
    settled_after = measure.level(time, current, stop - 50, stop)
    baseline = np.where(time < input_rise, settled_before, settled_after)
    window = (time >= start) & (time <= stop)
    charge = np.trapezoid((current - baseline)[window], time[window] * 1e-12)
    result["input_pf"] = charge / (high - low) * 1e12
    result["supply_ma"] = -measure.level(time, wave["i_vcc"], rise_at - 60, rise_at - 5) * 1e3
    return result


# ------------------------------------------------------------------------------
# one cell at one corner
# ------------------------------------------------------------------------------
def characterise(cell: str, generator, netlist: Path, corner: spice.Corner, work: Path, workers: int = 1) -> CellTables:
    levels = cell_levels(cell)
    outputs = list(generator.FUNCTION)
    ports = generator.PORTS
    grid = [(slew, load) for slew in SLEWS_NS for load in LOADS_PF]

    jobs = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        for arc_index, arc in enumerate(generator.ARCS):
            drive = tuple(evaluate(value, corner.vdd) for value in levels[arc.pair[0]])
            for state_index, state in enumerate(arc.states()):
                held = held_levels(state, levels, evaluate, corner.vdd)
                for point_index, (slew, load) in enumerate(grid):
                    folder = Path(work) / corner.name / cell / f"arc{arc_index}_state{state_index}_point{point_index}"
                    jobs[arc_index, state_index, point_index] = pool.submit(
                        measure_point, cell, netlist, corner, ports, arc.pair, outputs, drive, slew, load, folder,
                        held)
        points = {key: job.result() for key, job in jobs.items()}

    tables = []
    for arc_index, arc in enumerate(generator.ARCS):
        states = range(len(arc.states()))
        for output in outputs:
            positive = points[arc_index, 0, 0]["outputs"][output]["positive"]
            rise_key, fall_key = ("first", "second") if positive else ("second", "first")
            table = {"rise_delay": [], "fall_delay": [], "rise_transition": [], "fall_transition": []}
            for point_index in range(len(grid)):
                figures = [points[arc_index, state, point_index]["outputs"][output] for state in states]
                if any(figure["positive"] != positive for figure in figures):
                    raise measure.MeasureError(f"{cell}: {output} changes sense across states or the grid")

                # the slowest held state sets each entry
                table["rise_delay"].append(max(figure[f"{rise_key}_delay"] for figure in figures) / 1000)
                table["fall_delay"].append(max(figure[f"{fall_key}_delay"] for figure in figures) / 1000)
                table["rise_transition"].append(max(figure[f"{rise_key}_slew"] for figure in figures) / 1000)
                table["fall_transition"].append(max(figure[f"{fall_key}_slew"] for figure in figures) / 1000)
            for related, sense in ((arc.pair[0], positive), (arc.pair[1], not positive)):
                tables.append(Arc(related, output, sense, arc.when(), list(table["rise_delay"]),
                                  list(table["fall_delay"]), list(table["rise_transition"]),
                                  list(table["fall_transition"])))

    capacitance = {}
    for arc_index, arc in enumerate(generator.ARCS):
        for pin in arc.pair:
            found = [point["input_pf"] for (index, _, _), point in points.items() if index == arc_index]
            capacitance.setdefault(pin, []).extend(found)
    capacitance = {pin: sum(values) / len(values) for pin, values in capacitance.items()}
    supplies = [point["supply_ma"] for point in points.values()]
    leakage_nw = corner.vdd * sum(supplies) / len(supplies) * 1e6
    return CellTables(cell, corner.name, corner.vdd, corner.temp, tables, capacitance, leakage_nw)
