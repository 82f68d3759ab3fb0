# ------------------------------------------------------------------------------
# edges.py : delay, skew, distortion, ripple and toggle benches
# ------------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drecl import characterise, cores, measure, spice
from drecl.arcs import Arc
from drecl.bench.frame import (CHAIN_DRIVERS, DRIVER_CELL, INPUT_SLEW_PS, RAMP_EDGES, RIPPLE_STEP_V, ROOT,
                               SETTLE_PS, SLEW_SPAN, STRAIGHT_EDGE, Cell, Edge, Setting, balanced_temperatures,
                               bench_deck, bisect_rate, edge_points, held_sources, mean_delay, nominal_edge,
                               ripple_figure, run_temperatures, signed_distortion, tail_currents, tail_devices,
                               tail_specified, thermal_nodes, thermal_report, thermal_shift, thermal_start,
                               timing_edges, wave_names, worst_skew, worst_tail_error, worst_thermal)

# ------------------------------------------------------------------------------
# toggle settings
# ------------------------------------------------------------------------------
TOGGLE_DRIVERS  = 1
TOGGLE_LOW_GHZ  = 5.0
TOGGLE_HIGH_GHZ = 160.0
TOGGLE_STEPS    = 7
TOGGLE_KEEP     = 0.80
TOGGLE_CYCLES   = 12


# ------------------------------------------------------------------------------
# ideal edges and like drivers
# ------------------------------------------------------------------------------
def chain_drivers(cell: Cell, arc: Arc, drivers: int) -> int:
    """A level-2 pair is always driven straight, because no cell drives level 2 yet."""
    return drivers if cell.generator.LEVELS[arc.pair[0]] == 1 else 0


def chain_thermal_nodes(cell: Cell, setting: Setting, arc: Arc = None, drivers: int = CHAIN_DRIVERS) -> list:
    arc = arc or cell.arcs[0]
    instances = [("DUT", setting.netlist, cell.name), ("LOAD", setting.netlist, cell.name)]
    driver_netlist = setting.netlist if cell.name == DRIVER_CELL else ROOT / "build" / "extracted" / f"{DRIVER_CELL}.spice"
    instances += [(f"DRV{index + 1}", driver_netlist, DRIVER_CELL) for index in range(chain_drivers(cell, arc, drivers))]
    return thermal_nodes(instances)


def chain_deck(cell: Cell, setting: Setting, drive_points: list, stop_ps: float, vdd: float,
               probes: list = (), arc: Arc = None, state: dict = None, drivers: int = CHAIN_DRIVERS,
               offset_v: float = 0.0, temperatures: dict = None) -> str:
    """An ideal edge, through like drivers or straight onto the device's pins, and a like cell as load.
    An offset sits in series with the true input, and the input waveform is taken ahead of it. Every HBT's
    thermal node starts at the given temperature, or at the DC point's own without one."""
    arc = arc or cell.arcs[0]
    state = arc.states()[0] if state is None else state
    true_pin, complement_pin = arc.pair
    drivers = chain_drivers(cell, arc, drivers)
    if drivers and offset_v:
        raise ValueError("an input offset is applied only to an edge straight on the pins")

    netlists = [setting.netlist]
    driver_lines = []
    drive_levels = cell.drive(setting.vdd, true_pin)
    if drivers:
        driver = Cell(DRIVER_CELL)
        drive_levels = driver.drive(setting.vdd)
        if cell.name != DRIVER_CELL:
            netlists.append(ROOT / "build" / "extracted" / f"{DRIVER_CELL}.spice")
        previous = ("e_t", "e_c")
        for index in range(drivers):
            following = ("d_t", "d_c") if index == drivers - 1 else (f"k{index}_t", f"k{index}_c")
            nets = {driver.pair[0]: previous[0], driver.pair[1]: previous[1], driver.outputs[0]: following[0],
                    driver.outputs[1]: following[1]}
            driver_lines.append(driver.instance(f"DRV{index + 1}", nets))
            previous = following
        recorded = ("d_t", "d_c")
    else:
        driver_lines = [f"VOFFSET d_t e_t {offset_v:.6f}", "VSERIES d_c e_c 0"]
        recorded = ("e_t", "e_c")

    low, high = drive_levels
    wave_true = " ".join(f"{time:.4f}p {low + share * (high - low):.6f}" for time, share in drive_points)
    wave_complement = " ".join(f"{time:.4f}p {high - share * (high - low):.6f}" for time, share in drive_points)
    sources = [f"VIN_T e_t 0 pwl({wave_true})", f"VIN_C e_c 0 pwl({wave_complement})"]

    for path in netlists[1:]:
        if not Path(path).exists():
            raise spice.SimulationError(f"{path} is missing: run signoff extract first")
    stimulus = [*sources, *held_sources("h", cell, state, setting.vdd)]
    start = thermal_start(temperatures) if temperatures else []
    return bench_deck(cell, setting, "bench", netlists, vdd, stimulus, cell.device_nets(arc, state), stop_ps,
                      recorded, probes, driver_lines, start, chain_thermal_nodes(cell, setting, arc, drivers))



# ------------------------------------------------------------------------------
# timing of one rising and one falling edge
# ------------------------------------------------------------------------------
def edge_timing(wave: dict, rise_at: float, fall_at: float) -> dict:
    """Delays between differential crossings, single-ended skew and settled levels, in ps and V. Delays and
    skews are named by the output's edge, so a negative-unate arc's input rise gives its fall delay. A skew is
    signed, the true output's mid-swing crossing less the complement's."""
    time = wave["time"] * 1e12
    differential_in = wave["in_t"] - wave["in_c"]
    differential_out = wave["out_t"] - wave["out_c"]
    window = (rise_at - 80, rise_at - 5)
    positive = measure.level(time, differential_out, *window) < 0

    result = {}
    for input_rising, start in ((True, rise_at), (False, fall_at)):
        output_rising = input_rising == positive
        edge = "rise" if output_rising else "fall"
        input_cross = measure.crossing(time, differential_in, 0.0, input_rising, start - 1)
        output_cross = measure.crossing(time, differential_out, 0.0, output_rising, input_cross - 5)
        result[f"{edge}_delay"] = output_cross - input_cross

        # single-ended mid-swing crossings of true and complement
        crossings = []
        for name, sense in (("out_t", output_rising), ("out_c", not output_rising)):
            first = measure.level(time, wave[name], *window)
            second = measure.level(time, wave[name], fall_at - 80, fall_at - 5)
            crossings.append(measure.crossing(time, wave[name], (first + second) / 2, sense, input_cross - 5))
        result[f"{edge}_skew"] = crossings[0] - crossings[1]

    swings = []
    for name in ("out_t", "out_c"):
        before = measure.level(time, wave[name], *window)
        after = measure.level(time, wave[name], fall_at - 80, fall_at - 5)
        swings.append(abs(after - before))
    result["swing"] = min(swings)
    result["supply"] = -measure.level(time, wave["i_vcc"], *window)
    result["tails"] = tail_currents(wave, window)
    return result


def run_edges(cell: Cell, setting: Setting, folder: Path, vdd: float, arc: Arc = None, state: dict = None,
              edge: Edge = None, offset_v: float = 0.0, temperatures: dict = None) -> dict:
    """A rising then a falling input edge, from the DC point with the input low, or from the same electrical
    point with every thermal node at the given temperature."""
    arc = arc or cell.arcs[0]
    edge = edge or nominal_edge(cell, arc)
    rise_at = SETTLE_PS
    fall_at = rise_at + edge.ramp_ps + SETTLE_PS
    stop = fall_at + edge.ramp_ps + SETTLE_PS
    deck = chain_deck(cell, setting, edge_points(edge.ramp_ps, rise_at, fall_at), stop, vdd, (), arc, state,
                      edge.drivers, offset_v, temperatures)
    spice.run(deck, folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    return edge_timing(wave, rise_at, fall_at)


# A held start's run ends this long after its first input edge, which leaves the slowest arc's output
# crossing well inside it.
FIRST_EDGE_PS = 150.0


def first_edge(wave: dict, at: float, input_rising: bool, before: float = None) -> dict:
    """The output edge that follows the first input edge after a DC start, named by the output's sense,
    with its delay between differential crossings in ps."""
    time = wave["time"] * 1e12
    differential_in = wave["in_t"] - wave["in_c"]
    differential_out = wave["out_t"] - wave["out_c"]
    output_rising = measure.level(time, differential_out, at - 80, at - 5) < 0
    input_cross = measure.crossing(time, differential_in, 0.0, input_rising, at - 1)
    try:
        output_cross = measure.crossing(time, differential_out, 0.0, output_rising, input_cross - 5, before)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"the held start gave no output edge after its first input edge ({error})")
    return {"edge": "rise" if output_rising else "fall", "delay": output_cross - input_cross}


def run_held(cell: Cell, setting: Setting, folder: Path, vdd: float, arc: Arc, state: dict, edge: Edge,
             value: int) -> dict:
    """The DC point with the input held at a value, as after an unbounded run of it, then one input edge.
    Returns the first edge and every HBT's temperature at the start."""
    at = SETTLE_PS
    points = [(time, 1 - share if value else share) for time, share in edge_points(edge.ramp_ps, at, at + 1e6)][:3]
    deck = chain_deck(cell, setting, points, at + edge.ramp_ps + FIRST_EDGE_PS, vdd, (), arc, state, edge.drivers)
    spice.run(deck, folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    result = first_edge(wave, at, not value)
    result["temperatures"] = run_temperatures(folder, chain_thermal_nodes(cell, setting, arc, edge.drivers))
    return result


# ------------------------------------------------------------------------------
# clocked cells: the clock edge that loads new data
# ------------------------------------------------------------------------------
DATA_SLEW_PS = 10.0
DATA_LEAD_PS = 150.0


def clock_times(ramp_ps: float) -> dict:
    """The clock falls to hold the first value, data changes, the clock rises to load it; then again with the
    data back. Every time is in ps, each at the start of its ramp."""
    data_ramp = DATA_SLEW_PS / SLEW_SPAN
    times = {"hold_first": SETTLE_PS}
    times["data_up"] = times["hold_first"] + ramp_ps + 100
    times["load_up"] = times["data_up"] + data_ramp + DATA_LEAD_PS
    times["hold_second"] = times["load_up"] + ramp_ps + SETTLE_PS
    times["data_down"] = times["hold_second"] + ramp_ps + 100
    times["load_down"] = times["data_down"] + data_ramp + DATA_LEAD_PS
    times["stop"] = times["load_down"] + ramp_ps + SETTLE_PS
    return times


def clock_deck(cell: Cell, setting: Setting, edge: Edge, vdd: float, probes: list = (), loaded: int = 1,
               clock_high: bool = True, temperatures: dict = None, stop_ps: float = None) -> str:
    """A clocked cell loading a value and then its complement on its clock's rising edges, a like cell as
    load. With the clock high at the start the first value is loaded while the cell is transparent; with it
    low the cell starts holding the complement, which its stored nets are set to."""
    clock, data = cell.generator.CLOCKED["clock"], cell.generator.CLOCKED["data"]
    times = clock_times(edge.ramp_ps)
    data_ramp = DATA_SLEW_PS / SLEW_SPAN

    def pwl(pin: str, points: list, inverted: bool) -> str:
        low, high = cell.drive(setting.vdd, pin)
        shares = [(time, 1 - share if inverted else share) for time, share in points]
        text = " ".join(f"{time:.4f}p {low + share * (high - low):.6f}" for time, share in shares)
        return f"pwl({text})"

    clock_points = [(0, 1), (times["hold_first"], 1), (times["hold_first"] + edge.ramp_ps, 0)] if clock_high else [(0, 0)]
    clock_points += [(times["load_up"], 0), (times["load_up"] + edge.ramp_ps, 1),
                     (times["hold_second"], 1), (times["hold_second"] + edge.ramp_ps, 0),
                     (times["load_down"], 0), (times["load_down"] + edge.ramp_ps, 1)]
    data_points = [(0, 0), (times["data_up"], 0), (times["data_up"] + data_ramp, 1),
                   (times["data_down"], 1), (times["data_down"] + data_ramp, 0)]
    stimulus = [
        f"VCLK_T c_t 0 {pwl(clock[0], clock_points, False)}",
        f"VCLK_C c_c 0 {pwl(clock[0], clock_points, True)}",
        f"VDATA_T d_t 0 {pwl(data[0], data_points, not loaded)}",
        f"VDATA_C d_c 0 {pwl(data[0], data_points, bool(loaded))}",
    ]
    start = [] if clock_high else stored_lines(cell, setting, 1 - loaded)
    start += thermal_start(temperatures) if temperatures else []
    stop = times["stop"] if stop_ps is None else stop_ps
    return bench_deck(cell, setting, "clock bench", [setting.netlist], vdd, stimulus, clock_nets(cell), stop,
                      ("c_t", "c_c"), probes, (), start, clock_thermal_nodes(cell, setting))


def clock_thermal_nodes(cell: Cell, setting: Setting) -> list:
    return thermal_nodes([("DUT", setting.netlist, cell.name), ("LOAD", setting.netlist, cell.name)])


def stored_lines(cell: Cell, setting: Setting, value: int, labels: tuple = ("DUT",), clocks: dict = None) -> list:
    """Initial conditions that pick a stored value. A cell that states its power-up nets is set from them (their
    complements for the other value), each instance only on the nets that hold at its clock's resting level;
    a latch, which states none, holds its value on the stored nets that its topology names, at the levels
    of its data input.
    The nets are held during the operating point and released at time zero. A .nodeset is lost whenever
    ngspice falls back to gmin stepping, which left the latch at ss on its metastable point, and a net held
    against a transparent latch would heat its data pair as no running clock does."""
    start = characterise.cell_start(cell.name)
    if start:
        voltages = stored_voltages(start, setting.vdd, value)
        lines = []
        for label in labels:
            held = resting_nets(cell, (clocks or {}).get(label, 0))
            lines += [f".ic v(x{label.lower()}.{net.lower()})={voltage:.6f}" for net, voltage in sorted(voltages.items())
                      if net in held]
        return lines
    stored = getattr(cell.generator, "STORED", None)
    if not stored:
        raise measure.MeasureError(f"{cell.name} states no power-up nets and names no stored nets")
    # stored nets swing as a level-1 input does, from VCC down
    low, high = cell.drive(setting.vdd, cell.generator.CLOCKED["data"][0])
    true, complement = stored
    voltages = {true: high if value else low, complement: low if value else high}
    return [f".ic v(x{label.lower()}.{net.lower()})={voltage:.6f}" for label in labels for net, voltage in voltages.items()]


def resting_nets(cell: Cell, clock_level: int) -> tuple:
    """The stored nets that hold while the clock rests at a level; all stated nets where the cell names none."""
    resting = getattr(cell.generator, "RESTING", None)
    if resting is None:
        return tuple(characterise.cell_start(cell.name))
    return resting[clock_level][0]


def resting_output(cell: Cell, setting: Setting, value: int, clock_level: int) -> int:
    """The level of a divider's output while its clock rests, from the net it then follows."""
    resting = getattr(cell.generator, "RESTING", None)
    if resting is None:
        raise measure.MeasureError(f"{cell.name} names no nets that hold while its clock rests")
    follows = resting[clock_level][1]
    voltages = stored_voltages(characterise.cell_start(cell.name), setting.vdd, value)
    return int(voltages[follows] > voltages[f"{follows}_N"])


def resting_clocks(cell: Cell, setting: Setting, edge: Edge, clock_high: bool, stored: int) -> dict:
    """The resting clock level of every divider of a divider deck, from the source through each like driver
    to the device and its load, each taking the output of the one before."""
    level = int(clock_high)
    clocks = {}
    for label in divider_labels(edge):
        clocks[label] = level
        level = resting_output(cell, setting, stored, level)
    return clocks


def stored_voltages(start: dict, vdd: float, value: int) -> dict:
    """The power-up nets for the stated value (0) or its complement (1), in which every net and its
    complement trade voltages."""
    voltages = {net: characterise.evaluate(level, vdd) for net, level in start.items()}
    if not value:
        return voltages
    swapped = {}
    for net in voltages:
        partner = net[:-2] if net.endswith("_N") else f"{net}_N"
        if partner not in voltages:
            raise measure.MeasureError(f"power-up net {net} has no complement {partner} to set the other value")
        swapped[net] = voltages[partner]
    return swapped


def clock_nets(cell: Cell) -> dict:
    clock, data = cell.generator.CLOCKED["clock"], cell.generator.CLOCKED["data"]
    return {clock[0]: "c_t", clock[1]: "c_c", data[0]: "d_t", data[1]: "d_c", cell.outputs[0]: "q_t",
            cell.outputs[1]: "q_c", "VCC": "vcc_dut"}


def clock_timing(wave: dict, times: dict) -> dict:
    """Delays from the clock's rising crossing to the output's, for the loaded one (rise) and zero (fall), with
    signed single-ended skews and the settled levels, as edge_timing gives them."""
    time = wave["time"] * 1e12
    differential_clock = wave["in_t"] - wave["in_c"]
    differential_out = wave["out_t"] - wave["out_c"]
    before_up = (times["load_up"] - 80, times["load_up"] - 5)
    before_down = (times["load_down"] - 80, times["load_down"] - 5)
    if measure.level(time, differential_out, *before_up) >= 0 or measure.level(time, differential_out,
                                                                                  *before_down) <= 0:
        raise measure.MeasureError("the cell did not hold the value loaded before the clock edge")

    result = {}
    for edge, start, rising in (("rise", times["load_up"], True), ("fall", times["load_down"], False)):
        clock_cross = measure.crossing(time, differential_clock, 0.0, True, start - 1)
        output_cross = measure.crossing(time, differential_out, 0.0, rising, clock_cross - 5)
        result[f"{edge}_delay"] = output_cross - clock_cross
        crossings = []
        for name, sense in (("out_t", rising), ("out_c", not rising)):
            middle = (measure.level(time, wave[name], *before_up) + measure.level(time, wave[name], *before_down)) / 2
            crossings.append(measure.crossing(time, wave[name], middle, sense, clock_cross - 5))
        result[f"{edge}_skew"] = crossings[0] - crossings[1]
    result["swing"] = min(abs(measure.level(time, wave[name], *before_down) -
                              measure.level(time, wave[name], *before_up)) for name in ("out_t", "out_c"))
    result["supply"] = -measure.level(time, wave["i_vcc"], *before_up)
    result["tails"] = tail_currents(wave, before_up)
    return result


def run_clock(cell: Cell, setting: Setting, folder: Path, vdd: float, edge: Edge, temperatures: dict = None) -> dict:
    spice.run(clock_deck(cell, setting, edge, vdd, temperatures=temperatures), folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    return clock_timing(wave, clock_times(edge.ramp_ps))


def first_clock_edge(wave: dict, times: dict, loaded: int) -> dict:
    """The output edge of the first loading clock edge after a DC start, named by the output's sense, with
    its delay from the clock's differential crossing in ps. The output must move before the clock's next
    edge."""
    time = wave["time"] * 1e12
    differential_clock = wave["in_t"] - wave["in_c"]
    differential_out = wave["out_t"] - wave["out_c"]
    before = measure.level(time, differential_out, times["load_up"] - 80, times["load_up"] - 5)
    if (before > 0) == bool(loaded):
        raise measure.MeasureError("the held start already holds the value that its first clock edge loads")
    clock_cross = measure.crossing(time, differential_clock, 0.0, True, times["load_up"] - 1)
    try:
        output_cross = measure.crossing(time, differential_out, 0.0, bool(loaded), clock_cross - 5,
                                        times["hold_second"])
    except measure.MeasureError as error:
        raise measure.MeasureError(f"the held start gave no output edge on its first loading clock edge ({error})")
    return {"edge": "rise" if loaded else "fall", "delay": output_cross - clock_cross}


def run_clock_held(cell: Cell, setting: Setting, folder: Path, vdd: float, edge: Edge, loaded: int,
                   clock_high: bool) -> dict:
    """The DC point with the clock held high (transparent) or low (holding the complement of the value to
    load), then the first loading edge. Returns the first edge and every HBT's temperature at the start."""
    times = clock_times(edge.ramp_ps)
    stop = times["load_up"] + edge.ramp_ps + FIRST_EDGE_PS
    spice.run(clock_deck(cell, setting, edge, vdd, loaded=loaded, clock_high=clock_high, stop_ps=stop), folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    result = first_clock_edge(wave, times, loaded)
    result["temperatures"] = run_temperatures(folder, clock_thermal_nodes(cell, setting))
    return result


# ------------------------------------------------------------------------------
# toggle rate
# ------------------------------------------------------------------------------
def toggle_points(rate_ghz: float) -> tuple:
    """A square wave of TOGGLE_CYCLES periods with 20 % ramps, after a settled start; points, start, stop in ps."""
    period_ps = 1000.0 / rate_ghz
    ramp_ps = period_ps * 0.2
    start = SETTLE_PS
    points = [(0, 0), (start, 0)]
    for cycle in range(TOGGLE_CYCLES):
        base = start + cycle * period_ps
        points += [(base + ramp_ps, 1), (base + period_ps / 2, 1), (base + period_ps / 2 + ramp_ps, 0),
                   (base + period_ps, 0)]
    return points, start, start + TOGGLE_CYCLES * period_ps


def settled_opening(wave: dict, start: float, settled_from: float) -> float:
    """Least high level less greatest low level of either output over the settled cycles, in V. Each output bit
    is read at its centre between two differential output crossings and clipped to the levels resting before
    the start, so overshoot opens nothing. An eye with too few crossings to frame two bits is shut."""
    time = wave["time"] * 1e12
    differential = wave["out_t"] - wave["out_c"]
    crossings = measure.crossings(time, differential, 0.0, settled_from)
    if len(crossings) < 3:
        return 0.0
    centres = (crossings[:-1] + crossings[1:]) / 2
    true_high = np.interp(centres, time, differential) > 0
    resting = [measure.level(time, wave[name], start - 80, start - 5) for name in ("out_t", "out_c")]
    low, high = min(resting), max(resting)

    openings = []
    for name, high_bits in (("out_t", true_high), ("out_c", ~true_high)):
        samples = np.clip(np.interp(centres, time, wave[name]), low, high)
        if not np.any(high_bits) or np.all(high_bits):
            return 0.0
        openings.append(float(np.min(samples[high_bits]) - np.max(samples[~high_bits])))
    return max(0.0, min(openings))


def toggle_keeps(cell: Cell, setting: Setting, folder: Path, rate_ghz: float, static_swing: float) -> bool:
    points, start, stop = toggle_points(rate_ghz)
    period_ps = 1000.0 / rate_ghz
    spice.run(chain_deck(cell, setting, points, stop, setting.vdd, drivers=TOGGLE_DRIVERS), folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    opening = settled_opening(wave, start, start + (TOGGLE_CYCLES // 2) * period_ps)
    return opening >= TOGGLE_KEEP * static_swing


# ------------------------------------------------------------------------------
# every arc, state and edge
# ------------------------------------------------------------------------------
def combine_arcs(runs: dict, nominal: set = None) -> tuple:
    """Delay of the slowest arc at its nominal edge, and the largest skew and duty-cycle distortion, as
    magnitudes, over every arc, held state and edge. Returns the figures and the key of the slowest run."""
    if not runs:
        raise measure.MeasureError("no arc was measured")
    nominal = set(runs) if nominal is None else set(nominal)
    if not nominal <= set(runs) or not nominal:
        raise measure.MeasureError("the nominal edges were not all measured")
    slowest = max((key for key in runs if key in nominal), key=lambda key: mean_delay(runs[key]))
    figures = {
        "delay_ps": mean_delay(runs[slowest]),
        "dcd_ps": max(abs(signed_distortion(run)) for run in runs.values()),
        "skew_ps": max(worst_skew(run) for run in runs.values()),
        "swing_mv": min(run["swing"] for run in runs.values()) * 1000,
    }
    return figures, slowest


CLOCK_ARC = -1


def case_table(cell: Cell, runs: dict, shifts: dict) -> list:
    """One line per measured case, for the bench's log; no line has the form of a figure."""
    lines = ["# arc, held state, edge, delay ps, skew rise and fall ps, distortion ps, thermal shifts ps"]
    for key, run in runs.items():
        arc_index, state_index, edge_name = key
        if arc_index == CLOCK_ARC:
            pin, held = cell.generator.CLOCKED["clock"][0], "rising edge"
        else:
            arc = cell.arcs[arc_index]
            pin = arc.pair[0]
            held = " ".join(f"{name}:{value}" for name, value in sorted(arc.states()[state_index].items())) or "none"
        thermal = " ".join(f"{label}:{shift:+.3f}" for label, shift in shifts[key].items())
        lines.append(f"# {pin}  {held}  {edge_name}  {mean_delay(run):.3f}  {run['rise_skew']:+.3f} "
                     f"{run['fall_skew']:+.3f}  {signed_distortion(run):+.3f}  {thermal}")
    return lines


START_NOTE = ("# start: delay, skew, distortion, swing, tail and ripple from the thermally balanced start, every HBT's "
              "thermal node at the mean of its held-state temperatures on a held electrical state; thermal shifts from "
              "DC starts held at each value, against the same output edge from the balanced start; toggle from the DC "
              "start with the input held low")

# held starts of a combinational arc, and of a clock edge (value loaded, clock high at the start)
HELD_VALUES = (0, 1)
CLOCK_STARTS = ((1, True), (0, True), (1, False), (0, False))


def held_label(variant) -> str:
    if isinstance(variant, tuple):
        loaded, clock_high = variant
        return f"{'high' if clock_high else 'low'}{loaded}"
    return f"held{variant}"


def cell_bench(name: str, setting: Setting) -> dict:
    cell = Cell(name)
    folder = setting.folder
    cases = {}
    nominal = set()
    for arc_index, arc in enumerate(cell.arcs):
        for state_index, state in enumerate(arc.states()):
            for edge in timing_edges(cell, arc):
                cases[arc_index, state_index, edge.name] = (arc, state, edge)
            nominal.add((arc_index, state_index, nominal_edge(cell, arc).name))

    # a clocked cell's clock edge is its own arc, judged over the same edges
    if hasattr(cell.generator, "CLOCKED"):
        clock = cell.generator.CLOCKED["clock"]
        for edge in [STRAIGHT_EDGE, *RAMP_EDGES]:
            cases[CLOCK_ARC, 0, edge.name] = edge
        nominal.add((CLOCK_ARC, 0, STRAIGHT_EDGE.name))
        if cell.generator.LEVELS[clock[0]] != 2:
            raise ValueError(f"{name}: a clock at level 1 would be driven through drivers, which no clock bench has")

    def variants(key) -> tuple:
        return CLOCK_STARTS if key[0] == CLOCK_ARC else HELD_VALUES

    def run_held_case(key, variant, where: Path) -> dict:
        if key[0] == CLOCK_ARC:
            return run_clock_held(cell, setting, where, setting.vdd, cases[key], *variant)
        return run_held(cell, setting, where, setting.vdd, *cases[key], variant)

    def run_case(key, where: Path, vdd: float, temperatures: dict) -> dict:
        if key[0] == CLOCK_ARC:
            return run_clock(cell, setting, where, vdd, cases[key], temperatures)
        return run_edges(cell, setting, where, vdd, *cases[key], temperatures=temperatures)

    def case_folder(key, label: str) -> Path:
        return folder / f"arc{key[0]}_state{key[1]}_{key[2]}_{label}"

    # held starts first, since the balanced start is taken from them
    with ThreadPoolExecutor(max_workers=cores.workers()) as pool:
        jobs = {(key, variant): pool.submit(run_held_case, key, variant, case_folder(key, held_label(variant)))
                for key in cases for variant in variants(key)}
        held = {job_key: job.result() for job_key, job in jobs.items()}
    balanced = {key: balanced_temperatures([held[key, variant]["temperatures"] for variant in variants(key)])
                for key in cases}
    with ThreadPoolExecutor(max_workers=cores.workers()) as pool:
        jobs = {key: pool.submit(run_case, key, case_folder(key, "balanced"), setting.vdd, balanced[key])
                for key in cases}
        runs = {key: job.result() for key, job in jobs.items()}
    shifts = {key: {held_label(variant): thermal_shift(held[key, variant], runs[key]) for variant in variants(key)}
              for key in cases}
    print("\n".join([START_NOTE, *case_table(cell, runs, shifts)]))

    figures, slowest = combine_arcs(runs, nominal)
    figures["thermal_ps"] = worst_thermal([shift for found in shifts.values() for shift in found.values()])
    first = runs[min(nominal)]
    figures["tail_error_pct"] = worst_tail_error([current * 1000 for current in first["tails"]], tail_specified(cell))

    # supply steps on the slowest arc, faster than any thermal change, so the temperatures stay
    with ThreadPoolExecutor(max_workers=cores.workers(2)) as pool:
        jobs = [pool.submit(run_case, slowest, folder / label, setting.vdd + offset, balanced[slowest])
                for label, offset in (("raised", RIPPLE_STEP_V), ("lowered", -RIPPLE_STEP_V))]
        raised, lowered = [job.result() for job in jobs]
    figures["ripple_fs_per_mv"] = ripple_figure(mean_delay(runs[slowest]), mean_delay(raised), mean_delay(lowered),
                                                RIPPLE_STEP_V)
    counter = iter(range(100))
    figures["toggle_ghz"] = bisect_rate(
        lambda rate: toggle_keeps(cell, setting, folder / f"toggle{next(counter)}", rate, first["swing"]),
        TOGGLE_LOW_GHZ, TOGGLE_HIGH_GHZ, TOGGLE_STEPS)
    return figures


# ------------------------------------------------------------------------------
# dividers: a clock in, its half rate out
# ------------------------------------------------------------------------------
DIVIDER_PERIOD_PS = 400.0
DIVIDER_CYCLES    = 8
# Largest step tried whose figures stay within 0.05 ps and 1 % of 0.1 ps runs at tt and ss (drecl transient
# step, section 3.2).
DIVIDER_STEP_PS   = 0.5


def square_points(high_first: bool, period_ps: float, cycles: int, ramp_ps: float) -> list:
    """(time, share) of a square wave resting until SETTLE_PS, then running: low then high, or the reverse."""
    first, second = (1.0, 0.0) if high_first else (0.0, 1.0)
    points = [(0.0, first), (SETTLE_PS, first)]
    for cycle in range(cycles):
        base = SETTLE_PS + cycle * period_ps
        points += [(base + ramp_ps, second), (base + period_ps / 2, second), (base + period_ps / 2 + ramp_ps, first),
                   (base + period_ps, first)]
    return points


def divider_labels(edge: Edge) -> list:
    """Every divider of a divider deck in the order the clock passes them: like drivers, device, load."""
    return [*(f"DRV{index + 1}" for index in range(edge.drivers)), "DUT", "LOAD"]


def divider_thermal_nodes(cell: Cell, setting: Setting, edge: Edge) -> list:
    return thermal_nodes([(label, setting.netlist, cell.name) for label in divider_labels(edge)])


def divider_deck(cell: Cell, setting: Setting, period_ps: float, cycles: int, edge: Edge, vdd: float,
                 probes: list = (), clock_high: bool = False, stored: int = 0, temperatures: dict = None,
                 stop_ps: float = None) -> tuple:
    """A square clock onto the divider, straight or through like dividers that halve a faster ideal clock,
    with a like divider as load. Every divider starts from its stated power-up nets (stored 0) or their
    complements (stored 1), since its DC point is otherwise the balanced one. Returns the deck and the time
    after which the device's clock runs."""
    clock = cell.generator.CLOCKED["clock"]
    low, high = cell.drive(setting.vdd, clock[0])
    source_period = period_ps / 2 ** edge.drivers
    source_cycles = cycles * 2 ** edge.drivers
    ramp = edge.ramp_ps if not edge.drivers else min(source_period * 0.2, Edge("", INPUT_SLEW_PS).ramp_ps)
    points = square_points(clock_high, source_period, source_cycles, ramp)
    true = " ".join(f"{time:.4f}p {low + share * (high - low):.6f}" for time, share in points)
    complement = " ".join(f"{time:.4f}p {high - share * (high - low):.6f}" for time, share in points)

    netlists = [setting.netlist]
    lines = [f"VIN_T e_t 0 pwl({true})", f"VIN_C e_c 0 pwl({complement})"]
    previous = ("e_t", "e_c")
    for index in range(edge.drivers):
        following = ("d_t", "d_c") if index == edge.drivers - 1 else (f"k{index}_t", f"k{index}_c")
        nets = {clock[0]: previous[0], clock[1]: previous[1], cell.outputs[0]: following[0],
                cell.outputs[1]: following[1]}
        lines.append(cell.instance(f"DRV{index + 1}", nets))
        previous = following
    if not edge.drivers:
        lines += ["VSERIES_T d_t e_t 0", "VSERIES_C d_c e_c 0"]
    device = {clock[0]: "d_t", clock[1]: "d_c", cell.outputs[0]: "q_t", cell.outputs[1]: "q_c", "VCC": "vcc_dut"}
    load = {clock[0]: "q_t", clock[1]: "q_c", cell.outputs[0]: "l_t", cell.outputs[1]: "l_c"}
    tails = [device_name.lower() for device_name in tail_devices(cell)]
    stop = SETTLE_PS + source_cycles * source_period if stop_ps is None else stop_ps

    labels = divider_labels(edge)
    if not characterise.cell_start(cell.name):
        raise measure.MeasureError(f"{cell.name}: a divider needs its power-up nets (start) stated")
    initial = stored_lines(cell, setting, stored, tuple(labels), resting_clocks(cell, setting, edge, clock_high, stored))
    initial += thermal_start(temperatures) if temperatures else []
    deck = [
        f"* {cell.name} divider bench",
        setting.header,
        f".include {setting.netlist}",
        *spice.fixture_includes(netlists),
        f"VCC VCC 0 {vdd}",
        "VDUT vcc_dut VCC 0",
        "VEE VEE 0 0",
        *spice.fixture_lines(),
        *lines,
        cell.instance("DUT", device),
        cell.instance("LOAD", load),
        *initial,
        f".tran {DIVIDER_STEP_PS}p {stop:.1f}p",
        ".control",
        "run",
        *thermal_report(divider_thermal_nodes(cell, setting, edge)),
        "wrdata wave.txt v(d_t) v(d_c) v(q_t) v(q_c) i(VDUT) "
        + " ".join(f"@q.xdut.x{tail}.qnpn13g2[ic]" for tail in tails),
        *(["wrdata nodes.txt " + " ".join(f"v({node})" for node in probes)] if probes else []),
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ]
    # the drivers' own states settle in the first two of the device's clock periods
    return "\n".join(deck), SETTLE_PS + (2 if edge.drivers else 1) * period_ps, stop


def rising_clock_edges(wave: dict, after: float) -> list:
    """Rising differential clock crossings after a time, in ps."""
    time = wave["time"] * 1e12
    clock = wave["in_t"] - wave["in_c"]
    return [moment for moment in measure.crossings(time, clock, 0.0, after) if np.interp(moment + 1, time, clock) > 0]


def divider_timing(wave: dict, after: float, period_ps: float, tails: int) -> dict:
    """Clock-to-output delays of the last rising output edge and the last falling one, the signed single-ended
    skews, the settled swing and the worst tail current."""
    time = wave["time"] * 1e12
    output = wave["out_t"] - wave["out_c"]
    rising_clock = rising_clock_edges(wave, after)
    if len(rising_clock) < 3:
        raise measure.MeasureError("fewer than three rising clock edges after the start")

    levels = {}
    for name in ("out_t", "out_c"):
        samples = [measure.level(time, wave[name], moment - 40, moment - 5) for moment in rising_clock[-3:]]
        levels[name] = (min(samples), max(samples))
    result = {}
    for moment in rising_clock[-3:-1]:
        before = measure.level(time, output, moment - 40, moment - 5)
        rising = before < 0
        edge = "rise" if rising else "fall"
        result[f"{edge}_delay"] = measure.crossing(time, output, 0.0, rising, moment - 5) - moment
        crossings = []
        for name, sense in (("out_t", rising), ("out_c", not rising)):
            low, high = levels[name]
            crossings.append(measure.crossing(time, wave[name], (low + high) / 2, sense, moment - 5))
        result[f"{edge}_skew"] = crossings[0] - crossings[1]
    if set(result) != {"rise_delay", "fall_delay", "rise_skew", "fall_skew"}:
        raise measure.MeasureError("the output did not change both ways on two rising clock edges")
    result["swing"] = min(high - low for low, high in levels.values())
    result["supply"] = -measure.level(time, wave["i_vcc"], after, time[-1])
    result["tails"] = [measure.level(time, wave[f"tail{index}"], after, time[-1]) for index in range(tails)]
    return result


def run_divider(cell: Cell, setting: Setting, folder: Path, vdd: float, edge: Edge, temperatures: dict = None) -> dict:
    deck, after, _ = divider_deck(cell, setting, DIVIDER_PERIOD_PS, DIVIDER_CYCLES, edge, vdd,
                                  temperatures=temperatures)
    spice.run(deck, folder)
    tails = len(tail_devices(cell))
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    return divider_timing(wave, after, DIVIDER_PERIOD_PS, tails)


def first_divider_edge(wave: dict, period_ps: float) -> dict:
    """The output edge of the first rising clock edge after a DC start, named by its sense, with its delay
    from the clock's differential crossing in ps. The output must move within one clock period."""
    time = wave["time"] * 1e12
    output = wave["out_t"] - wave["out_c"]
    rising = rising_clock_edges(wave, SETTLE_PS - 1)
    if not rising:
        raise measure.MeasureError("the held start saw no rising clock edge")
    output_rising = measure.level(time, output, rising[0] - 40, rising[0] - 5) < 0
    try:
        output_cross = measure.crossing(time, output, 0.0, output_rising, rising[0] - 5, rising[0] + period_ps)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"the held start gave no output edge within one clock period ({error})")
    return {"edge": "rise" if output_rising else "fall", "delay": output_cross - rising[0]}


def run_divider_held(cell: Cell, setting: Setting, folder: Path, vdd: float, edge: Edge, clock_high: bool,
                     stored: int) -> dict:
    """The DC point with the clock held at a value and the stated or complementary stored value, then the
    clock runs until the first output edge. Returns the first edge and every HBT's temperature at the start."""
    stop = SETTLE_PS + 2 * DIVIDER_PERIOD_PS
    deck, _, _ = divider_deck(cell, setting, DIVIDER_PERIOD_PS, 2, edge, vdd, clock_high=clock_high, stored=stored,
                              stop_ps=stop)
    spice.run(deck, folder)
    tails = len(tail_devices(cell))
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    result = first_divider_edge(wave, DIVIDER_PERIOD_PS)
    result["temperatures"] = run_temperatures(folder, divider_thermal_nodes(cell, setting, edge))
    return result


def divides(wave: dict, start: float, period_ps: float, cycles: int, static_swing: float) -> bool:
    """Exactly one output crossing in every clock period over the settled half of the run, and an eye that
    keeps its share of the static swing."""
    time = wave["time"] * 1e12
    settled_from = start + (cycles // 2) * period_ps
    edges = rising_clock_edges(wave, settled_from)
    outputs = measure.crossings(time, wave["out_t"] - wave["out_c"], 0.0, settled_from)
    if len(edges) < 3:
        return False
    for first, second in zip(edges, edges[1:]):
        if np.count_nonzero((outputs >= first) & (outputs < second)) != 1:
            return False
    return settled_opening(wave, start, settled_from) >= TOGGLE_KEEP * static_swing


def divider_keeps(cell: Cell, setting: Setting, folder: Path, rate_ghz: float, static_swing: float) -> bool:
    period_ps = 1000.0 / rate_ghz
    edge = Edge("toggle", period_ps * 0.2 * SLEW_SPAN)
    deck, _, _ = divider_deck(cell, setting, period_ps, TOGGLE_CYCLES, edge, setting.vdd)
    spice.run(deck, folder)
    tails = len(tail_devices(cell))
    wave = measure.read_wrdata(Path(folder) / "wave.txt", wave_names(cell))
    return divides(wave, SETTLE_PS, period_ps, TOGGLE_CYCLES, static_swing)


# held starts of a divider: the clock low or high, with either stored value. Through like dividers the source
# rests at that level and each divider's clock rests at its driver's output, so every divider of the deck
# visits all four resting states over the four starts.
DIVIDER_STARTS = ((False, 0), (False, 1), (True, 0), (True, 1))


def divider_label(variant: tuple) -> str:
    clock_high, stored = variant
    return f"{'high' if clock_high else 'low'}{'_complement' if stored else ''}"


def divider_bench(name: str, setting: Setting) -> dict:
    cell = Cell(name)
    folder = setting.folder
    edges = [Edge("chain", INPUT_SLEW_PS, CHAIN_DRIVERS), *RAMP_EDGES]

    # held starts first, since the balanced start is taken from them
    with ThreadPoolExecutor(max_workers=cores.workers()) as pool:
        jobs = {(edge.name, variant): pool.submit(run_divider_held, cell, setting,
                                                  folder / f"{edge.name}_{divider_label(variant)}", setting.vdd,
                                                  edge, *variant)
                for edge in edges for variant in DIVIDER_STARTS}
        held = {key: job.result() for key, job in jobs.items()}
    balanced = {edge.name: balanced_temperatures([held[edge.name, variant]["temperatures"]
                                                  for variant in DIVIDER_STARTS]) for edge in edges}

    with ThreadPoolExecutor(max_workers=cores.workers()) as pool:
        jobs = {edge.name: pool.submit(run_divider, cell, setting, folder / f"{edge.name}_balanced", setting.vdd, edge,
                                       balanced[edge.name])
                for edge in edges}
        runs = {key: job.result() for key, job in jobs.items()}
    shifts = {edge.name: {divider_label(variant): thermal_shift(held[edge.name, variant], runs[edge.name])
                          for variant in DIVIDER_STARTS} for edge in edges}
    lines = [DIVIDER_START_NOTE, "# clock edge, delay ps, skew rise and fall ps, distortion ps, thermal shifts ps"]
    for key, run in runs.items():
        thermal = " ".join(f"{label}:{shift:+.3f}" for label, shift in shifts[key].items())
        lines.append(f"# {key}  {mean_delay(run):.3f}  {run['rise_skew']:+.3f} {run['fall_skew']:+.3f}  "
                     f"{signed_distortion(run):+.3f}  {thermal}")
    print("\n".join(lines))

    figures, slowest = combine_arcs(runs, {"chain"})
    figures["thermal_ps"] = worst_thermal([shift for found in shifts.values() for shift in found.values()])
    nominal = runs["chain"]
    figures["tail_error_pct"] = worst_tail_error([current * 1000 for current in nominal["tails"]], tail_specified(cell))

    # supply steps on the nominal edge, faster than any thermal change, so the temperatures stay
    with ThreadPoolExecutor(max_workers=cores.workers(2)) as pool:
        jobs = [pool.submit(run_divider, cell, setting, folder / label, setting.vdd + offset, edges[0],
                            balanced[edges[0].name])
                for label, offset in (("raised", RIPPLE_STEP_V), ("lowered", -RIPPLE_STEP_V))]
        raised, lowered = [job.result() for job in jobs]
    figures["ripple_fs_per_mv"] = ripple_figure(mean_delay(nominal), mean_delay(raised), mean_delay(lowered),
                                                RIPPLE_STEP_V)
    counter = iter(range(100))
    figures["toggle_ghz"] = bisect_rate(
        lambda rate: divider_keeps(cell, setting, folder / f"toggle{next(counter)}", rate, nominal["swing"]),
        TOGGLE_LOW_GHZ, TOGGLE_HIGH_GHZ, TOGGLE_STEPS)
    return figures


DIVIDER_START_NOTE = ("# start: delay, skew, distortion, swing, tail and ripple from the thermally balanced start, every "
                      "HBT's thermal node at the mean of its temperatures with the clock held at each value and either "
                      "stored value, the nets that hold at each divider's resting clock set from the stated power-up "
                      "nets; thermal shifts from those DC starts, against the same output edge from the balanced "
                      "start; toggle from the DC start with the clock low")
