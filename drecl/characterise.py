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
# Largest step tried whose delays and transitions stay within 0.05 ps of 0.1 ps runs at tt and ss.
STEP_PS       = 0.5


@dataclass
class Arc:
    related: str
    output:  str
    positive: bool
    when:    str = ""
    kind:    str = "combinational"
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
    constraints: list = field(default_factory=list)
    pulse_ns:    dict = field(default_factory=dict)
    drives:      list = field(default_factory=list)


@dataclass
class Constraint:
    """A setup or hold table of a data pin against a clock edge, indexed by clock and data transition."""
    pin:     str
    related: str
    kind:    str
    rise:    list
    fall:    list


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


def cell_start(name: str, config: Path = spice.CONFIG_FILE) -> dict:
    """Power-up voltages of inner nets, where sign-off states them."""
    data = tomllib.loads(Path(config).read_text())
    for entry in data.get("cell", []):
        if entry.get("name") == name:
            return dict(entry.get("start", {}))
    raise ValueError(f"{config}: no [[cell]] entry for {name}")


# ------------------------------------------------------------------------------
# one transient
# ------------------------------------------------------------------------------
def deck(cell: str, netlist: Path, corner: spice.Corner, ports: list, pair: tuple, outputs: list,
         drive: tuple, slew_ns: float, load_pf: float, held: dict = None, falling: bool = False) -> tuple:
    """One input edge from the DC state before it, so a node that floats while its pair is off starts where
    it would after any length of time."""
    true_pin, complement_pin = pair
    low, high = drive
    ramp_ps = slew_ns * 1000 / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)
    edge_at = START_PS
    stop = edge_at + ramp_ps + SETTLE_PS
    first, second = (high, low) if falling else (low, high)

    def pwl(start, end):
        points = [(0, start), (edge_at, start), (edge_at + ramp_ps, end)]
        return "pwl(" + " ".join(f"{time:.4f}p {value:.6f}" for time, value in points) + ")"

    lines = [
        f"* {cell} characterisation at {corner.name}, {slew_ns} ns, {load_pf} pF",
        corner.header(),
        f".include {Path(netlist).resolve()}",
        *spice.fixture_includes([netlist]),
        f"VCC VCC 0 {corner.vdd}",
        "VEE VEE 0 0",
        *spice.fixture_lines(),
        f"VDRIVE_T {true_pin} 0 {pwl(first, second)}",
        f"VDRIVE_C {complement_pin} 0 {pwl(second, first)}",
        *[f"VHOLD_{pin} {pin} 0 {voltage:.6f}" for pin, voltage in sorted((held or {}).items())],
        f"XDUT {' '.join(ports)} {cell}",
        *[f"CLOAD_{output} {output} 0 {load_pf}p" for output in outputs],
        f".tran {STEP_PS}p {stop:.1f}p",
        ".control",
        "run",
        "wrdata wave.txt " + " ".join(f"v({pin})" for pin in (true_pin, complement_pin, *outputs))
        + " i(VDRIVE_T) i(VCC)",
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), edge_at, stop, ramp_ps


def measure_edge(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf, folder: Path,
                 held: dict, falling: bool) -> dict:
    text, edge_at, stop, ramp_ps = deck(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf,
                                        held, falling)
    spice.run(text, folder)
    names = [pair[0], pair[1], *outputs, "i_drive", "i_vcc"]
    wave = measure.read_wrdata(Path(folder) / "wave.txt", names)
    time = wave["time"] * 1e12
    low, high = drive
    input_cross = measure.crossing(time, wave[pair[0]], (low + high) / 2, not falling, edge_at - 1)

    result = {"outputs": {}}
    for output in outputs:
        values = wave[output]
        before = measure.level(time, values, edge_at - 60, edge_at - 5)
        after = measure.level(time, values, stop - 60, stop - 5)
        rising = after > before
        middle, slew = measure.edge(time, values, min(before, after), max(before, after), rising, edge_at - 1,
                                    SLEW_LOW_PCT, SLEW_HIGH_PCT)
        result["outputs"][output] = {"rising": rising, "delay": middle - input_cross, "slew": slew,
                                     "swing": abs(after - before)}

    result["input_pf"] = input_capacitance(time, wave, input_cross, edge_at, stop, drive, falling)
    result["supply_ma"] = -measure.level(time, wave["i_vcc"], edge_at - 60, edge_at - 5) * 1e3
    return result


def input_capacitance(time, wave: dict, input_cross: float, edge_at: float, stop: float, drive: tuple,
                      falling: bool) -> float:
    """Input charge over the edge, less the base current that flows before and after it, over the swing."""
    low, high = drive
    current = -wave["i_drive"] * (-1 if falling else 1)
    start, end = edge_at - 5, stop - 10
    settled_before = measure.level(time, current, edge_at - 60, edge_at - 5)
    settled_after = measure.level(time, current, end - 50, end)
    baseline = np.where(time < input_cross, settled_before, settled_after)
    window = (time >= start) & (time <= end)
    return np.trapezoid((current - baseline)[window], time[window] * 1e-12) / (high - low) * 1e12


def measure_charge(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf, folder: Path,
                   held: dict, falling: bool) -> float:
    """Input capacitance of a pair from one edge, for a pin with no timing arc of its own (a latch's clock)."""
    text, edge_at, stop, _ = deck(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf, held,
                                  falling)
    spice.run(text, folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", [pair[0], pair[1], *outputs, "i_drive", "i_vcc"])
    time = wave["time"] * 1e12
    low, high = drive
    input_cross = measure.crossing(time, wave[pair[0]], (low + high) / 2, not falling, edge_at - 1)
    supply_ma = -measure.level(time, wave["i_vcc"], edge_at - 60, edge_at - 5) * 1e3
    return input_capacitance(time, wave, input_cross, edge_at, stop, drive, falling), supply_ma


def measure_point(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf, folder: Path,
                  held: dict = None) -> dict:
    """Both input edges, each from its own DC state, in the form the tables are built from."""
    edges = [measure_edge(cell, netlist, corner, ports, pair, outputs, drive, slew_ns, load_pf,
                          Path(folder) / name, held, falling) for name, falling in (("rise", False), ("fall", True))]
    result = {"outputs": {}, "input_pf": (edges[0]["input_pf"] + edges[1]["input_pf"]) / 2,
              "supply_ma": edges[0]["supply_ma"]}
    for output in outputs:
        first, second = edges[0]["outputs"][output], edges[1]["outputs"][output]
        if first["rising"] == second["rising"]:
            raise measure.MeasureError(f"{cell}: {output} moves the same way on both input edges")
        result["outputs"][output] = {
            "positive": first["rising"],
            "first_delay": first["delay"], "first_slew": first["slew"],
            "second_delay": second["delay"], "second_slew": second["slew"],
            "swing": min(first["swing"], second["swing"]),
        }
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
                tables.append(Arc(related, output, sense, arc.when(), rise_delay=list(table["rise_delay"]),
                                  fall_delay=list(table["fall_delay"]),
                                  rise_transition=list(table["rise_transition"]),
                                  fall_transition=list(table["fall_transition"])))

    capacitance = {}
    for arc_index, arc in enumerate(generator.ARCS):
        for pin in arc.pair:
            found = [point["input_pf"] for (index, _, _), point in points.items() if index == arc_index]
            capacitance.setdefault(pin, []).extend(found)
    # pins that time no output of their own, from both edges at the middle of the grid
    charge_supplies = []
    for pair, state in getattr(generator, "CHARGE_ONLY", ()):
        drive = tuple(evaluate(value, corner.vdd) for value in levels[pair[0]])
        held = held_levels(state, levels, evaluate, corner.vdd)
        slew, load = grid[len(grid) // 2]
        for falling in (False, True):
            folder = Path(work) / corner.name / cell / f"charge_{pair[0]}_{'fall' if falling else 'rise'}"
            charge, supply_ma = measure_charge(cell, netlist, corner, ports, pair, outputs, drive, slew, load,
                                               folder, held, falling)
            for pin in pair:
                capacitance.setdefault(pin, []).append(charge)
            charge_supplies.append(supply_ma)
    capacitance = {pin: sum(values) / len(values) for pin, values in capacitance.items()}

    # a cell with no combinational arc takes its supply current from the clock-edge runs
    supplies = [point["supply_ma"] for point in points.values()] or charge_supplies
    leakage_nw = corner.vdd * sum(supplies) / len(supplies) * 1e6
    result = CellTables(cell, corner.name, corner.vdd, corner.temp, tables, capacitance, leakage_nw)
    if hasattr(generator, "CLOCKED"):
        sequential_tables(result, generator, netlist, corner, levels, Path(work) / corner.name / cell, workers)
    return result


# ------------------------------------------------------------------------------
# clocked cells: clock arcs, setup, hold and pulse width
# ------------------------------------------------------------------------------
def sequential_tables(result: CellTables, generator, netlist: Path, corner: spice.Corner, levels: dict,
                      work: Path, workers: int):
    from drecl import sequential

    cell, ports, outputs = result.name, generator.PORTS, list(generator.FUNCTION)
    kind = "latch" if hasattr(generator, "LATCH") else "divider"
    clock_pair = generator.CLOCKED["clock"]
    pins = {"clock": clock_pair[0]}
    drive = {"clock": tuple(evaluate(value, corner.vdd) for value in levels[clock_pair[0]])}
    if "data" in generator.CLOCKED:
        pins["data"] = generator.CLOCKED["data"][0]
        drive["data"] = tuple(evaluate(value, corner.vdd) for value in levels[pins["data"]])
    bounds = {output: sequential.output_levels(levels, output, corner.vdd, evaluate) for output in outputs}
    middles = {output: bound[2] for output, bound in bounds.items()}
    grid = [(slew, load) for slew in SLEWS_NS for load in LOADS_PF]
    pairs = [(clock_slew, data_slew) for clock_slew in SLEWS_NS for data_slew in SLEWS_NS]
    judged = outputs[0]
    swing = bounds[judged][1] - bounds[judged][0]
    middle_load = LOADS_PF[len(LOADS_PF) // 2]

    initial = {net: evaluate(value, corner.vdd) for net, value in cell_start(cell).items()}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        arcs = [pool.submit(sequential.clock_point, cell, netlist, corner, ports, outputs, pins, kind, drive,
                            middles, slew, load, work / f"clock_point{index}", initial,
                            getattr(generator, "STORED", ()))
                for index, (slew, load) in enumerate(grid)]
        constraints = {}
        if kind == "latch":
            for index, (clock_slew, data_slew) in enumerate(pairs):
                for rising in (True, False):
                    sense = "rise" if rising else "fall"
                    constraints["setup", sense, index] = pool.submit(
                        sequential.setup_point, cell, netlist, corner, ports, judged, pins, drive, middles[judged],
                        clock_slew, data_slew, middle_load, rising, work / f"setup_{sense}{index}")
                    constraints["hold", sense, index] = pool.submit(
                        sequential.hold_point, cell, netlist, corner, ports, judged, pins, drive, middles[judged],
                        clock_slew, data_slew, middle_load, rising, work / f"hold_{sense}{index}")
        pulses = {high: pool.submit(sequential.pulse_point, cell, netlist, corner, ports, outputs, pins, kind,
                                    drive, middles, high, SLEWS_NS[0], middle_load, work / f"pulse_{int(high)}")
                  for high in sequential.PULSES[kind]}
        arcs = [job.result() for job in arcs]
        constraints = {key: job.result() for key, job in constraints.items()}
        pulses = {high: job.result() for high, job in pulses.items()}

    for output in outputs:
        table = {name: [point[output][edge][figure] / 1000 for point in arcs]
                 for name, edge, figure in (("rise_delay", "rise", "delay"), ("fall_delay", "fall", "delay"),
                                            ("rise_transition", "rise", "slew"),
                                            ("fall_transition", "fall", "slew"))}
        for related, kind_of_edge in ((clock_pair[0], "rising_edge"), (clock_pair[1], "falling_edge")):
            result.arcs.append(Arc(related, output, True, kind=kind_of_edge, rise_delay=list(table["rise_delay"]),
                                   fall_delay=list(table["fall_delay"]),
                                   rise_transition=list(table["rise_transition"]),
                                   fall_transition=list(table["fall_transition"])))

    # a latch that is transparent while its clock is high closes on the falling edge
    for name in ("setup", "hold"):
        if not any(key[0] == name for key in constraints):
            continue
        rise = [constraints[name, "rise", index] / 1000 for index in range(len(pairs))]
        fall = [constraints[name, "fall", index] / 1000 for index in range(len(pairs))]
        result.constraints.append(Constraint(pins["data"], clock_pair[0], f"{name}_falling", rise, fall))
    result.pulse_ns = {("high" if high else "low"): width / 1000 for high, width in pulses.items()}


# ------------------------------------------------------------------------------
# cells with no logic: supply current alone
# ------------------------------------------------------------------------------
def characterise_supply(cell: str, generator, netlist: Path, corner: spice.Corner, work: Path) -> CellTables:
    """A cell that drives a bias and has no timing: its leakage is the supply current at the DC point."""
    lines = [
        f"* {cell} supply at {corner.name}",
        corner.header(),
        f".include {Path(netlist).resolve()}",
        f"VCC VCC 0 {corner.vdd}",
        "VEE VEE 0 0",
        f"XDUT {' '.join(generator.PORTS)} {cell}",
        ".control",
        "op",
        "let supply_a = -i(VCC)",
        "print supply_a",
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ]
    figures = spice.run("\n".join(lines), Path(work) / corner.name / cell / "supply")
    supply_a = spice.need(figures, "supply_a")[0]
    if supply_a <= 0:
        raise measure.MeasureError(f"{cell}: no supply current at the DC point")
    return CellTables(cell, corner.name, corner.vdd, corner.temp, [], {}, corner.vdd * supply_a * 1e9)
