# ------------------------------------------------------------------------------
# upset.py : critical charge of every struck net
# ------------------------------------------------------------------------------
import csv
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from drecl import characterise, cores, measure, spice
from drecl.arcs import held_levels
from drecl.bench import edges
from drecl.bench.frame import ROOT, SLEW_SPAN, Cell, Setting, held_sources, load_nets

# ------------------------------------------------------------------------------
# pulse, search and criterion
# ------------------------------------------------------------------------------
RISE_PS      = 2.0
FALL_PS      = 50.0
JUDGED_FC    = 50.0
LOW_END_FC   = 2.5
HIGH_END_FC  = 1000.0
SEARCH_STEPS = 6
WRONG_PS     = 5.0
SETTLED_V    = 0.1

# Outputs are read on a 0.5 ps grid. A 2 ps largest step gave the same charges as 1 ps in the latch and
# the divide-by-2, in two thirds of the time.
GRID_PS     = 0.5
MAX_STEP_PS = 2.0

# A stretch of n wrong samples counts as n grid steps, so more than WRONG_PS needs this many.
WRONG_SAMPLES = int(WRONG_PS / GRID_PS) + 1

# A transient ends on its stop time exactly; one that ends earlier was aborted, even by a hair.
SHORT_PS = 1e-4

CLAMP_SATURATION_A = 1e-16
CLAMP_SERIES_OHM   = 0.0

# The judged run must be the first step of the bisection, so it has to sit at the log midpoint of the range.
if not math.isclose(JUDGED_FC, math.sqrt(LOW_END_FC * HIGH_END_FC), rel_tol=1e-12):
    raise ValueError(f"the judged {JUDGED_FC:g} fC is not the log midpoint of {LOW_END_FC:g} fC to {HIGH_END_FC:g} fC")

# ------------------------------------------------------------------------------
# timeline, in ps
# ------------------------------------------------------------------------------
# Each run ends four fall times after the strike, when under 2 % of the pulse is left to come.
STRIKE_PS     = 20.0
OBSERVE_PS    = 200.0
EDGE_PS       = 30.0
EDGE_SLEW_PS  = 10.0
AFTER_EDGE_PS = 5.0
DATA_PS       = 80.0
HOLD_PS       = 150.0

ROW_LATCH   = "drecl_latch_x1"
ROW_PATTERN = (0, 0, 1, 1, 0, 0, 1, 1)
SUPPLIES    = {"VCC", "VEE"}
SENSES      = ("out", "in")
UPSET_DIR   = ROOT / "build" / "upset"

RUN_LINE = re.compile(r"^upset_run slot (\d+) case (\d+) step (\d+) charge (\S+) upset (\S+) wrong_ps (\S+) "
                      r"short_ps (\S+) marker (\S+)\s*$")
ABORTED  = re.compile(r"^\s*tran simulation\(s\) aborted\s*$", re.IGNORECASE)


# ------------------------------------------------------------------------------
# the charge search
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Outcome:
    """A critical charge in fC; bound '<' or '>' marks a search that stopped at an end of its range."""
    value: float
    bound: str = ""

    @property
    def text(self) -> str:
        return f"{self.bound}{float(f'{self.value:.3g}'):g}"

    @property
    def key(self) -> tuple:
        return self.value, {"<": -1, "": 0, ">": 1}[self.bound]


@dataclass
class Search:
    """A bisection in log space between the ends of the range, whose first step is the judged run. A net that
    upsets at JUDGED_FC is therefore searched below it and never reads as holding, whatever larger charges do.
    No run is spent on an end, so a search that upset or held at every step prints that end as a bound."""
    steps:  int = SEARCH_STEPS
    low:    float = LOW_END_FC
    high:   float = HIGH_END_FC
    trials: list = field(default_factory=list)

    def next_charge(self):
        if not self.trials:
            return JUDGED_FC
        if self.settled():
            return None
        return math.sqrt(self.low * self.high)

    def settled(self) -> bool:
        return len(self.trials) > self.steps

    def record(self, charge: float, upset: bool):
        self.trials.append((charge, upset))
        if upset:
            self.high = charge
        else:
            self.low = charge

    @property
    def judged_upset(self) -> bool:
        if not self.trials or self.trials[0][0] != JUDGED_FC:
            raise measure.MeasureError(f"the search has no run at {JUDGED_FC:g} fC")
        return self.trials[0][1]

    def outcome(self) -> Outcome:
        if not self.settled():
            raise measure.MeasureError(f"the search stopped after {len(self.trials)} runs, before it settled")
        if len(self.trials) == 1:
            return Outcome(JUDGED_FC, "<" if self.judged_upset else ">")
        if all(upset for _, upset in self.trials):
            return Outcome(LOW_END_FC, "<")
        if not any(upset for _, upset in self.trials):
            return Outcome(HIGH_END_FC, ">")
        return Outcome(math.sqrt(self.low * self.high))


def search(upsets, steps: int = SEARCH_STEPS) -> Search:
    """Run the search against a response, charge in fC to upset or not."""
    found = Search(steps)
    while (charge := found.next_charge()) is not None:
        found.record(charge, upsets(charge))
    return found


def peak_current(charge_fc: float) -> float:
    """Peak of the double exponential, in A."""
    rise, fall = RISE_PS * 1e-12, FALL_PS * 1e-12
    moment = math.log(fall / rise) * rise * fall / (fall - rise)
    return charge_fc * 1e-15 / (fall - rise) * (math.exp(-moment / fall) - math.exp(-moment / rise))


# ------------------------------------------------------------------------------
# extracted netlist
# ------------------------------------------------------------------------------
def subcircuit(netlist: Path, name: str) -> list:
    """The lines of one subcircuit, .subckt to .ends."""
    path = Path(netlist)
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing: run signoff extract first")
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise spice.SimulationError(f"{path}: no subcircuit {name}")
    for index in range(start + 1, len(lines)):
        if re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE):
            return lines[start:index + 1]
    raise spice.SimulationError(f"{path}: subcircuit {name} has no .ends")


def device_nets(lines: list) -> dict:
    """Every net on a device terminal, each with True where an HBT has its base or emitter on it. Nets that
    touch only wiring capacitors and float resistors carry no junction, so they collect no charge."""
    found = {}
    for line in lines[1:-1]:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        terminals = [word for word in words[1:] if "=" not in word][:-1]
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model == "npn13g2":
            if len(terminals) != 4:
                raise spice.SimulationError(f"an HBT line does not have four terminals: {line.strip()}")
            collector, base, emitter, _ = terminals
            found[collector] = found.get(collector, False)
            found[base] = True
            found[emitter] = True
        elif model in ("rppd", "rsil"):
            for net in terminals[:2]:
                found.setdefault(net, False)
        else:
            raise spice.SimulationError(f"a device of unknown kind {model}: {line.strip()}")
    return found


def floating_nets(lines: list) -> list:
    nets = set()
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0].upper().startswith("C"):
            nets.update(words[1:3])
    return sorted(nets - set(device_nets(lines)) - set(lines[0].split()[2:]) - {"0"})


@dataclass(frozen=True)
class Strike:
    net:   str
    sense: str

    @property
    def label(self) -> str:
        return f"{self.net}_{self.sense}"


def strikes(lines: list, excluded: set) -> list:
    """Every net of the cell but the excluded ones, leaving towards VEE, and for a base or emitter also the
    other way."""
    found = []
    for net, junction in device_nets(lines).items():
        if net.upper() in {name.upper() for name in excluded}:
            continue
        found.append(Strike(net, "out"))
        if junction:
            found.append(Strike(net, "in"))
    if not found:
        raise measure.MeasureError("the cell has no net to strike")
    return sorted(found, key=lambda strike: (strike.net.lower(), SENSES.index(strike.sense)))


def struck_subcircuit(lines: list, net: str) -> tuple:
    """The cell with an inner net brought out as a last port; a port net is struck from outside."""
    header = lines[0].split()
    name, ports = header[1], header[2:]
    if net.upper() in {port.upper() for port in ports}:
        return name, [], None
    struck = f"{name}_struck"
    body = [f".subckt {struck} {' '.join(ports)} {net}", *lines[1:-1], f".ends {struck}"]
    return struck, body, net


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------
@dataclass
class Case:
    """One state of the bench: its sources, loads and initial state, where the DUT's ports go, when the strike
    comes and which differential outputs are judged, each with its expected sign at the end."""
    name:     str
    lines:    list
    nets:     dict
    strike:   float
    stop:     float
    outputs:  list
    expected: list
    steady:   bool = True


@dataclass
class Setup:
    cell:     str
    ports:    list
    includes: list
    common:   list
    cases:    list
    excluded: set


def pwl(points: list) -> str:
    return "pwl(" + " ".join(f"{time:.4f}p {value:.6f}" for time, value in points) + ")"


def ramp_ps() -> float:
    return EDGE_SLEW_PS / SLEW_SPAN


def logic_value(expression: str, state: dict) -> bool:
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    if set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text)) - set(state) - {"not", "and", "or"}:
        raise ValueError(f"the function {expression!r} names a pin that the state does not hold")
    return bool(eval(text, {"__builtins__": {}}, {pin: bool(value) for pin, value in state.items()}))


def input_pins(cell: Cell) -> list:
    return [pin for pin in cell.generator.LEVELS
            if pin not in cell.generator.FUNCTION and not pin.endswith("_N")]


def combinational_cases(cell: Cell, vdd: float) -> list:
    """Every state of every input pair, the strike once the DC state has settled."""
    pins = input_pins(cell)
    cases = []
    for index in range(2 ** len(pins)):
        state = {pin: (index >> bit) & 1 for bit, pin in enumerate(pins)}
        voltages = held_levels(state, cell.levels, characterise.evaluate, vdd)
        nets = {pin: f"h_{pin.lower()}" for pin in voltages}
        nets.update({cell.outputs[0]: "q_t", cell.outputs[1]: "q_c"})
        lines = [f"VHOLD_{pin} {nets[pin]} 0 {voltage:.6f}" for pin, voltage in sorted(voltages.items())]
        lines += held_sources("lh", cell, cell.arcs[0].states()[0], vdd)
        lines.append(cell.instance("LOAD", load_nets(cell)))
        expected = logic_value(cell.generator.FUNCTION[cell.outputs[0]], state)
        name = " ".join(f"{pin}={value}" for pin, value in state.items())
        cases.append(Case(name, lines, nets, STRIKE_PS, STRIKE_PS + OBSERVE_PS, [("q_t", "q_c")], [expected]))
    return cases


def latch_cases(cell: Cell, vdd: float) -> list:
    """The latch loads a value while transparent and closes; it is struck just after the closing edge, and
    in hold after the data has moved to its second value."""
    clock, data = cell.generator.CLOCKED["clock"], cell.generator.CLOCKED["data"]
    clock_low, clock_high = cell.drive(vdd, clock[0])
    data_low, data_high = cell.drive(vdd, data[0])
    ramp = ramp_ps()
    crossing = EDGE_PS + ramp / 2
    cases = []
    for point in ("edge", "hold"):
        for stored in (0, 1):
            for held in (0, 1):
                strike = crossing + AFTER_EDGE_PS if point == "edge" else HOLD_PS
                moves = strike if point == "edge" else DATA_PS
                clock_true = [(0, clock_high), (EDGE_PS, clock_high), (EDGE_PS + ramp, clock_low)]
                clock_complement = [(time, clock_high + clock_low - value) for time, value in clock_true]
                first = data_high if stored else data_low
                second = data_high if held else data_low
                data_true = [(0, first), (moves, first), (moves + ramp, second)]
                data_complement = [(time, data_high + data_low - value) for time, value in data_true]
                nets = {clock[0]: "c_t", clock[1]: "c_c", data[0]: "d_t", data[1]: "d_c",
                        cell.outputs[0]: "q_t", cell.outputs[1]: "q_c"}
                lines = [f"VCLK_T c_t 0 {pwl(clock_true)}", f"VCLK_C c_c 0 {pwl(clock_complement)}",
                         f"VDATA_T d_t 0 {pwl(data_true)}", f"VDATA_C d_c 0 {pwl(data_complement)}",
                         *held_sources("lh", cell, cell.arcs[0].states()[0], vdd),
                         cell.instance("LOAD", load_nets(cell))]
                name = f"Q={stored} D={held} {point}"
                cases.append(Case(name, lines, nets, strike, strike + OBSERVE_PS, [("q_t", "q_c")], [bool(stored)]))
    return cases


def divider_cases(cell: Cell, vdd: float) -> list:
    """Both stored values with the clock held low and held high, each from a consistent initial state, and
    just after a rising edge that loads the value. A like divider is the load."""
    clock = cell.generator.CLOCKED["clock"]
    clock_low, clock_high = cell.drive(vdd, clock[0])
    start = {net: characterise.evaluate(value, vdd) for net, value in characterise.cell_start(cell.name).items()}
    if not start:
        raise ValueError(f"{cell.name}: no start state in the sign-off configuration")
    low, high = min(start.values()), max(start.values())
    slave, master = cell.generator.SLAVE.stored, cell.generator.MASTER.stored
    ramp = ramp_ps()
    crossing = EDGE_PS + ramp / 2

    def initial(label: str, slave_value: int, master_value: int) -> list:
        values = {slave[0]: slave_value, slave[1]: 1 - slave_value, master[0]: master_value,
                  master[1]: 1 - master_value}
        return [f".ic v(x{label}.{net.lower()})={high if value else low:.6f}" for net, value in sorted(values.items())]

    load = {clock[0]: "q_t", clock[1]: "q_c", cell.outputs[0]: "l_t", cell.outputs[1]: "l_c"}
    load_start = [f".ic v(xload.{net.lower()})={voltage:.6f}" for net, voltage in sorted(start.items())]
    cases = []
    for point in ("low", "high", "edge"):
        for stored in (0, 1):
            if point == "low":
                clock_true = [(0, clock_low)]
                state = initial("dut", stored, 1 - stored)
                strike = STRIKE_PS
            elif point == "high":
                clock_true = [(0, clock_high)]
                state = initial("dut", stored, stored)
                strike = STRIKE_PS
            else:
                clock_true = [(0, clock_low), (EDGE_PS, clock_low), (EDGE_PS + ramp, clock_high)]
                state = initial("dut", 1 - stored, stored)
                strike = crossing + AFTER_EDGE_PS
            clock_complement = [(time, clock_high + clock_low - value) for time, value in clock_true]
            nets = {clock[0]: "c_t", clock[1]: "c_c", cell.outputs[0]: "q_t", cell.outputs[1]: "q_c"}
            lines = [f"VCLK_T c_t 0 {pwl(clock_true)}", f"VCLK_C c_c 0 {pwl(clock_complement)}",
                     cell.instance("LOAD", load), *state, *load_start]
            name = f"Q={stored} CLK {point}"
            cases.append(Case(name, lines, nets, strike, strike + OBSERVE_PS, [("q_t", "q_c")], [bool(stored)],
                              steady=point != "edge"))
    return cases


def cell_setup(name: str, setting: Setting) -> Setup:
    cell = Cell(name)
    generator = cell.generator
    if hasattr(generator, "FLIPFLOP"):
        cases = divider_cases(cell, setting.vdd)
    elif hasattr(generator, "CLOCKED"):
        cases = latch_cases(cell, setting.vdd)
    elif generator.FUNCTION:
        cases = combinational_cases(cell, setting.vdd)
    else:
        raise ValueError(f"{name}: no upset cases for a cell without outputs")
    driven = {pin for pin in generator.LEVELS if pin not in generator.FUNCTION}
    common = ["VCC VCC 0 {vdd}", "VEE VEE 0 0", *spice.fixture_lines()]
    includes = [setting.netlist]
    return Setup(name, list(generator.PORTS), includes, common, cases, SUPPLIES | {"VB"} | driven)


def row_setup(name: str, setting: Setting) -> Setup:
    """The bias cell feeding a ring of latches that hold, each latch's D on the one before, so the latches
    hold both values against both values of D. The bias cell is struck and every latch output is judged."""
    latch = Cell(ROW_LATCH)
    path = ROOT / "build" / "extracted" / f"{ROW_LATCH}.spice"
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing: run signoff extract first")
    clock, data = latch.generator.CLOCKED["clock"], latch.generator.CLOCKED["data"]
    clock_low, clock_high = latch.drive(setting.vdd, clock[0])
    lines = [f"VCLK_T c_t 0 {clock_low:.6f}", f"VCLK_C c_c 0 {clock_high:.6f}"]
    outputs = []
    count = len(ROW_PATTERN)
    for index, stored in enumerate(ROW_PATTERN):
        before = (index - 1) % count
        nets = {clock[0]: "c_t", clock[1]: "c_c", data[0]: f"q{before}", data[1]: f"qn{before}",
                latch.outputs[0]: f"q{index}", latch.outputs[1]: f"qn{index}", "VB": "VB"}
        lines.append(latch.instance(f"LATCH{index}", nets))
        # the stored value is set on the nets that hold it, behind the latch's output stage
        lines += edges.stored_lines(latch, setting, stored, (f"LATCH{index}",))
        outputs.append((f"q{index}", f"qn{index}"))
    case = Case("hold", lines, {"VB": "VB", "VCC": "VCC", "VEE": "VEE"}, STRIKE_PS, STRIKE_PS + OBSERVE_PS, outputs,
                [bool(stored) for stored in ROW_PATTERN])
    common = ["VCC VCC 0 {vdd}", "VEE VEE 0 0"]
    return Setup(name, list(Cell(name).generator.PORTS), [setting.netlist, path], common, [case], set(SUPPLIES))


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def case_deck(setup: Setup, setting: Setting, case: Case, index: int, net: str = None, lines: list = None,
              clamp: bool = False, state: dict = None) -> str:
    """One case as a circuit of its own. A strike source of zero charge from the struck net to VEE stands in
    the deck, and the control loop sets its charge, negative for a current into the net. The unstruck run's
    starting state, where given, is the operating point's first guess."""
    name, body, extra = struck_subcircuit(lines, net) if net else (setup.cell, [], None)
    ports = [case.nets.get(port, port) for port in setup.ports]
    if extra:
        ports.append("strike")
    deck = [
        f"* {setup.cell} upset, case {case.name}" + (f", {net} struck" if net else ""),
        setting.header,
        *[f".include {path}" for path in setup.includes],
        *spice.fixture_includes(setup.includes),
        *body,
        *[line.replace("{vdd}", f"{setting.vdd:g}") for line in setup.common],
        *[brought_out(line, extra) for line in case.lines],
        f"XDUT {' '.join(ports)} {name}",
        f"VCASE marker 0 {index}",
    ]
    struck_at = "strike" if extra else case.nets.get(net, net)
    if net:
        deck.append(f"ISTRIKE {struck_at} VEE EXP(0 0 {case.strike:.4f}p {RISE_PS}p {case.strike:.4f}p {FALL_PS}p)")

    # A current driven into a net that only emitters and an off collector share has no junction to take it
    # short of breakdown, which the kit's HBT model lacks: such a net rose to tens of volts, stayed there and
    # stopped the transient. A diode to VCC takes the current from about VCC + 0.7 V instead.
    if clamp:
        deck += [f".model upset_clamp d(is={CLAMP_SATURATION_A:g} n=1 rs={CLAMP_SERIES_OHM:g})",
                 f"DCLAMP {struck_at} VCC upset_clamp"]
    deck += nodeset_lines(state or {}, case.lines, extra)
    deck += [".end", ""]
    return "\n".join(deck)


def nodeset_lines(state: dict, case_lines: list, extra: str) -> list:
    """A .nodeset for every node of the unstruck run's starting state but those that the case's own .ic sets.
    The kit's HBT needs over a thousand Newton iterations to find a cell's operating point from zero (gmin
    stepping fails, source stepping then succeeds), about four fifths of a struck run; from the unstruck
    state it takes a handful, and ngspice releases every nodeset before it solves the final point."""
    fixed = {name.lower() for line in case_lines if line.lower().startswith(".ic")
             for name in re.findall(r"v\(([^)]+)\)", brought_out(line, extra), re.IGNORECASE)}
    lines = []
    for node, voltage in sorted(state.items()):
        line = brought_out(f".nodeset v({node})={voltage:.10g}", extra)
        if re.search(r"v\(([^)]+)\)", line).group(1).lower() not in fixed:
            lines.append(line)
    return lines


def brought_out(line: str, net: str) -> str:
    """A line that names the struck inner net by its place in the DUT, named instead by the port that brings
    it out (an initial condition on it would otherwise fall on no node)."""
    if not net:
        return line
    return re.sub(rf"\bv\(xdut\.{re.escape(net.lower())}\)", "v(strike)", line, flags=re.IGNORECASE)


def tran_line(case: Case) -> str:
    return f"tran {GRID_PS}p {case.stop:.4f}p 0 {MAX_STEP_PS}p"


@dataclass(frozen=True)
class Reference:
    """An unstruck output's sign at the strike and the times in ps at which it changes after it."""
    sign:      float
    crossings: tuple = ()

    def expression(self, strike_ps: float) -> str:
        """The sign as a control-language vector on the run's time grid, zero before the strike. A source in
        the circuit would put breakpoints at the crossings, and a strike there stopped the transient."""
        terms = [f"{self.sign:g} * (time ge {strike_ps * 1e-12:.6e})"]
        terms += [f"(1 - 2 * (time ge {moment * 1e-12:.6e}))" for moment in self.crossings]
        return " * ".join(terms)


@dataclass(frozen=True)
class Slot:
    """One sense of the strike in one case: a search of its own in the net's control loop."""
    sense: str
    case:  int


def verdict_lines(case: Case, slot: int, sense: str, index: int, charge: str, step: str, references: list) -> list:
    """Run one case at the charge held in a control vector, and print its verdict. An output is wrong where
    its sign differs from the reference's; the case upsets when WRONG_SAMPLES grid points in a row are wrong.
    A transient that stops short of its end counts as an upset, so a failed run can only lower the share."""
    scale = 1e-15 / ((FALL_PS - RISE_PS) * 1e-12) * (1 if sense == "out" else -1)
    probes = " ".join(f"v({true}) v({complement})" for true, complement in case.outputs)
    lines = [
        f"let amplitude = {charge} * {scale:.9e}",
        f"alter @istrike[exp] = [ 0 $&amplitude {case.strike:.4f}p {RISE_PS}p {case.strike:.4f}p {FALL_PS}p ]",
        tran_line(case),
        f"let short = {case.stop:.4f} - time[length(time) - 1] * 1e12",
        f"linearize {probes} v(marker)",
        "let upset = 0",
        "let wrong_ps = 0",
    ]
    for (true, complement), reference in zip(case.outputs, references, strict=True):
        shifted = " * ".join(f"wrong[{shift},length(wrong)-{WRONG_SAMPLES - shift}]" for shift in range(WRONG_SAMPLES))
        lines += [
            f"let wrong = ((v({true}) - v({complement})) * {reference.expression(case.strike)}) lt 0",
            f"let upset = upset + vecmax({shifted})",
            f"let total = mean(wrong) * length(wrong) * {GRID_PS}",
            "if total gt wrong_ps",
            "let wrong_ps = total",
            "end",
        ]
    lines += [
        "let upset = upset gt 0",
        f"if short gt {SHORT_PS:g}",
        "let upset = 1",
        "end",
        "let mark = vecmax(v(marker))",
        f"echo upset_run slot {slot} case {index} step $&{step} charge $&{charge} upset $&upset "
        "wrong_ps $&wrong_ps short_ps $&short marker $&mark",
    ]
    return lines


def search_control(slots: list, cases: list, references: list, steps: int = SEARCH_STEPS,
                   fixed: dict = None) -> list:
    """The control loop of one struck net: every case is its own circuit, sourced once, and each slot is run
    in its case's circuit. With fixed charges by slot it runs those; otherwise each slot follows Search, which
    the replay of its printed runs checks."""
    # Vectors made before the first run live in the constant plot and outlive 'destroy all' and 'linearize',
    # which each leave the plot of the run; every other vector belongs to a run's plot and goes with it.
    count = len(cases)
    lines = [".control", *[f"source case{index}.sp" for index in range(count)], "let short = 0",
             "let verdict = 0"]

    # setcirc numbers the circuits from the last one sourced; each case's marker source shows which ran
    circuit = {index: count - index for index in range(count)}

    def verdict(number: int, charge: str) -> list:
        slot = slots[number]
        return [f"setcirc {circuit[slot.case]}",
                *verdict_lines(cases[slot.case], number, slot.sense, slot.case, charge, "step",
                               references[slot.case])]

    # Batch ngspice runs the current circuit once more after the control section unless it quits.
    if fixed is not None:
        for number, charges in fixed.items():
            for step, charge in enumerate(charges):
                lines += [f"let step = {step}", f"let charge = {charge:.9g}", *verdict(number, "charge"),
                          "destroy all"]
        return [*lines, "echo drecl_done = 1", "quit", ".endc"]

    for number in range(len(slots)):
        lines += [f"let charge{number} = {JUDGED_FC}", f"let low{number} = {LOW_END_FC}",
                  f"let high{number} = {HIGH_END_FC}"]
    lines += ["let step = 0", f"while step lt {steps + 1}"]
    for number in range(len(slots)):
        lines += [
            *verdict(number, f"charge{number}"),
            "let verdict = upset",
            "destroy all",
            "if verdict gt 0",
            f"let high{number} = charge{number}",
            "else",
            f"let low{number} = charge{number}",
            "end",
            f"let charge{number} = sqrt(low{number} * high{number})",
        ]
    lines += ["let step = step + 1", "end", "echo drecl_done = 1", "quit", ".endc"]
    return lines


def reference_deck(setup: Setup, setting: Setting, case: Case, index: int) -> str:
    """The unstruck run, which also writes every vector at every point, so its first point gives the state."""
    probes = " ".join(f"v({true}) v({complement})" for true, complement in case.outputs)
    deck = case_deck(setup, setting, case, index).removesuffix(".end\n")
    return deck + "\n".join([".control", tran_line(case), f"wrdata reference.txt {probes}",
                             "set wr_vecnames", "set wr_singlescale", f"wrdata {STATE_FILE} all",
                             "echo drecl_done = 1", ".endc", ".end", ""])


STATE_FILE = "state.txt"
NODE_NAME  = re.compile(r"^[a-z_][a-z0-9_.]*$")


def read_state(path: Path) -> dict:
    """Node voltages at the first point of a run written with names, branch currents and the inner nodes of
    devices (named with '#') left out."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: the unstruck state is missing")
    rows = path.read_text().splitlines()
    if len(rows) < 2:
        raise spice.SimulationError(f"{path}: the unstruck state has no point")
    names, first = rows[0].split(), rows[1].split()
    if not names or names[0] != "time" or len(first) != len(names):
        raise spice.SimulationError(f"{path}: a garbled state, {len(names)} names against {len(first)} values")
    try:
        values = [float(value) for value in first]
    except ValueError:
        raise spice.SimulationError(f"{path}: a garbled state value in {rows[1][:80]!r}") from None
    if values[0] != 0.0 or not all(map(math.isfinite, values)):
        raise spice.SimulationError(f"{path}: the state's first point is not a finite point at time zero")
    state = {name.lower(): value for name, value in zip(names[1:], values[1:]) if NODE_NAME.match(name.lower())}
    if not state:
        raise spice.SimulationError(f"{path}: the state names no node")
    return state


# ------------------------------------------------------------------------------
# runs and their printed verdicts
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    step:     int
    charge:   float
    upset:    bool
    wrong_ps: float
    complete: bool


def read_runs(log: str, slots: list) -> dict:
    """Runs of each slot in order. A line that names a run but does not parse, a slot out of range, a case or
    marker that is not the slot's own, or a run cut short that is not an upset voids the search, and so does
    an aborted analysis that no printed run accounts for."""
    runs = {number: [] for number in range(len(slots))}
    for line in log.splitlines():
        if not line.startswith("upset_run"):
            continue
        match = RUN_LINE.match(line)
        try:
            if not match:
                raise ValueError
            number, index, step = (int(match.group(group)) for group in range(1, 4))
            charge, upset, wrong, short, marker = (float(match.group(group)) for group in range(4, 9))
        except ValueError:
            raise spice.SimulationError(f"a garbled run line: {line.strip()!r}") from None
        if (number not in runs or index != slots[number].case or round(marker) != index or upset not in (0.0, 1.0)
                or not all(map(math.isfinite, (charge, wrong, short)))):
            raise spice.SimulationError(f"a run line that does not fit its slot: {line.strip()!r}")
        if step != len(runs[number]):
            raise spice.SimulationError(f"slot {number}: run {step} printed out of order")
        complete = short <= SHORT_PS
        if not complete and not upset:
            raise spice.SimulationError(f"slot {number}: run {step} stopped {short:g} ps short and reads as held")
        runs[number].append(Run(step, charge, bool(upset), wrong, complete))

    aborted = sum(bool(ABORTED.match(line)) for line in log.splitlines())
    stopped = sum(not run.complete for found in runs.values() for run in found)
    if aborted != stopped:
        raise spice.SimulationError(f"{aborted} aborted analyses against {stopped} runs cut short")
    return runs


def replay(runs: list, steps: int = SEARCH_STEPS) -> Search:
    """The search that the printed runs must have followed, checked charge by charge."""
    found = Search(steps)
    for run in runs:
        wanted = found.next_charge()
        if wanted is None:
            raise spice.SimulationError(f"run {run.step} came after the search had settled")
        if not math.isclose(run.charge, wanted, rel_tol=2e-5):
            raise spice.SimulationError(f"run {run.step} took {run.charge:g} fC where the search wants {wanted:g} fC")
        found.record(wanted, run.upset)
    if not found.settled():
        raise spice.SimulationError(f"the search ended after {len(runs)} runs, before it settled")
    return found


def reference_signs(case: Case, wave: dict) -> list:
    """The sign of each judged output from the strike on, and where it changes. The unstruck run must end in
    the expected state and, in a steady case, never change after the strike time."""
    time = wave["time"] * 1e12
    references = []
    for number, expected in enumerate(case.expected):
        difference = wave[f"t{number}"] - wave[f"c{number}"]
        after = time >= case.strike
        crossings = measure.crossings(time, difference, 0.0, case.strike)
        if (difference[-1] > 0) != expected or abs(difference[-1]) < SETTLED_V:
            raise measure.MeasureError(f"case {case.name}: the unstruck output {number} does not end "
                                       f"{'high' if expected else 'low'}")
        if case.steady and (len(crossings) or np.any((difference[after] > 0) != expected)):
            raise measure.MeasureError(f"case {case.name}: the unstruck output {number} moves after the strike time")
        sign = 1.0 if np.interp(case.strike, time, difference) > 0 else -1.0
        references.append(Reference(sign, tuple(float(moment) for moment in crossings)))
    return references


def run_reference(setup: Setup, setting: Setting, index: int) -> tuple:
    """The judged outputs' signs of the unstruck run, and its starting state."""
    case = setup.cases[index]
    folder = setting.folder / "reference" / f"case{index}"
    spice.run(reference_deck(setup, setting, case, index), folder)
    names = [name for number in range(len(case.outputs)) for name in (f"t{number}", f"c{number}")]
    return (reference_signs(case, measure.read_wrdata(folder / "reference.txt", names)),
            read_state(folder / STATE_FILE))


def run_net(setup: Setup, setting: Setting, net: str, senses: list, lines: list, references: list,
            steps: int = SEARCH_STEPS, fixed: dict = None, states: list = None) -> dict:
    """One ngspice process for one net, over every sense and case. Returns, by strike, the search of each
    case (none with fixed charges, which are given by case) and its printed runs."""
    folder = setting.folder / net
    folder.mkdir(parents=True, exist_ok=True)
    clamp = "in" in senses
    states = states or [None] * len(setup.cases)
    for index, case in enumerate(setup.cases):
        (folder / f"case{index}.sp").write_text(case_deck(setup, setting, case, index, net, lines, clamp,
                                                          states[index]))
    slots = [Slot(sense, index) for sense in senses for index in range(len(setup.cases))]
    by_slot = None
    if fixed is not None:
        by_slot = {number: fixed[slot.case] for number, slot in enumerate(slots) if slot.case in fixed}
    deck = [f"* {setup.cell} upset search, {net}", "RIDLE idle 0 1",
            *search_control(slots, setup.cases, references, steps, by_slot), ".end", ""]
    spice.run("\n".join(deck), folder, tolerated=(ABORTED,))
    runs = read_runs((folder / "run.out").read_text(), slots)

    if by_slot is not None:
        for number, charges in by_slot.items():
            printed = [run.charge for run in runs[number]]
            if len(printed) != len(charges) or not all(math.isclose(first, second, rel_tol=2e-5)
                                                       for first, second in zip(printed, charges)):
                raise spice.SimulationError(f"slot {number}: the fixed runs did not all print")
    results = {}
    for sense in senses:
        numbers = {slot.case: number for number, slot in enumerate(slots) if slot.sense == sense}
        found = {index: runs[number] for index, number in numbers.items() if runs[number] or fixed is None}
        searches = None if fixed is not None else {index: replay(runs[number], steps)
                                                   for index, number in numbers.items()}
        results[Strike(net, sense)] = (searches, found)
    return results


# ------------------------------------------------------------------------------
# nets, share and table
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class NetResult:
    net:   str
    holds: bool
    least: Outcome
    sense: str
    case:  str


@dataclass
class Searched:
    """Every strike's searches by case (none with fixed charges), its printed runs, the nets left unstruck,
    the number of transients, the unstruck references included, and of ngspice processes."""
    searches:   dict
    runs:       dict
    floating:   list
    transients: int
    processes:  int = 0

    def short(self, cases: list) -> list:
        return [(strike, cases[index].name, run.charge) for strike, found in self.runs.items()
                for index, runs in found.items() for run in runs if not run.complete]


def judge(results: dict, cases: list) -> list:
    """A net holds only if every sense and case held at the judged charge; its charge is the least of them."""
    nets = {}
    for strike, searches in results.items():
        if set(searches) != set(range(len(cases))):
            raise measure.MeasureError(f"{strike.label}: not every case was run")
        for index, found in searches.items():
            nets.setdefault(strike.net, []).append((found.judged_upset, found.outcome(), strike.sense,
                                                   cases[index].name))
    judged = []
    for net, entries in nets.items():
        _, least, sense, case = min(entries, key=lambda entry: entry[1].key)
        judged.append(NetResult(net, not any(entry[0] for entry in entries), least, sense, case))
    if not judged:
        raise measure.MeasureError("no net was struck")
    return sorted(judged, key=lambda result: result.net.lower())


def share(judged: list) -> float:
    if not judged:
        raise measure.MeasureError("no net was struck")
    return 100.0 * sum(result.holds for result in judged) / len(judged)


def report_lines(cell: str, judged: list, searched: Searched, cases: list) -> list:
    """Log lines, none of the 'name = number' form; a miss line for every net that does not hold."""
    lines = [f"# upset search of {cell}: {len(judged)} nets, {len(searched.runs)} strikes, {len(cases)} cases, "
             f"{searched.transients} transients in {searched.processes} ngspice processes",
             f"# pulse Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)), tr {RISE_PS:g} ps, tf {FALL_PS:g} ps; judged at "
             f"{JUDGED_FC:g} fC; wrong sign for over {WRONG_PS:g} ps is an upset"]
    lines.append("# a diode to VCC takes a current driven into a net above about VCC + 0.7 V")
    if searched.floating:
        lines.append(f"# not struck, on no device terminal: {' '.join(searched.floating)}")
    for strike, case, charge in searched.short(cases):
        lines.append(f"# stopped short, taken as an upset: {strike.net} {strike.sense}, {case}, "
                     f"{Outcome(charge).text} fC")
    lines.append("# net, least charge fC, sense, case, holds at the judged charge")
    for result in judged:
        lines.append(f"# {result.net}  {result.least.text}  {result.sense}  {result.case}  "
                     f"{'yes' if result.holds else 'no'}")
    for result in judged:
        if not result.holds:
            lines.append(f"miss: {result.net} at {result.least.text} fC ({result.sense}, {result.case})")
    return lines


def write_table(path: Path, results: dict, cases: list):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "sense", "case", "charge_fc"])
        for strike, searches in sorted(results.items(), key=lambda item: (item[0].net.lower(), item[0].sense)):
            for index, found in sorted(searches.items()):
                writer.writerow([strike.net, strike.sense, cases[index].name, found.outcome().text])


def table_path(cell: str) -> Path:
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    return UPSET_DIR / f"{cell}.csv" if corner == "tt" else UPSET_DIR / corner / f"{cell}.csv"


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------
def strike_search(setup: Setup, setting: Setting, chosen: list = None, steps: int = SEARCH_STEPS,
                  fixed: dict = None) -> Searched:
    """Unstruck references of every case, then one job per struck net in a pool of one worker per core."""
    lines = subcircuit(setup.includes[0], setup.cell)
    targets = strikes(lines, setup.excluded) if chosen is None else chosen
    nets = {}
    for strike in targets:
        nets.setdefault(strike.net, []).append(strike.sense)
    with ThreadPoolExecutor(max_workers=cores.workers()) as pool:
        unstruck = list(pool.map(lambda index: run_reference(setup, setting, index), range(len(setup.cases))))
        references = [signs for signs, _ in unstruck]
        states = [state for _, state in unstruck]
        jobs = [pool.submit(run_net, setup, setting, net, senses, lines, references, steps, fixed, states)
                for net, senses in nets.items()]
        done = {strike: result for job in jobs for strike, result in job.result().items()}
    runs = {strike: found for strike, (_, found) in done.items()}
    searches = {strike: found for strike, (found, _) in done.items() if found is not None}
    transients = sum(len(found) for per_case in runs.values() for found in per_case.values()) + len(setup.cases)
    return Searched(searches, runs, floating_nets(lines), transients, len(nets) + len(setup.cases))


def judged_bench(setup: Setup, setting: Setting) -> dict:
    """The charge search at the typical corner; elsewhere only the judged run of each case, because the
    specification states its target at tt."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    steps = SEARCH_STEPS if corner == "tt" else 0
    started = time.monotonic()
    searched = strike_search(setup, setting, steps=steps)
    print(f"# upset wall time at {corner}: {time.monotonic() - started:.1f} s")
    judged = judge(searched.searches, setup.cases)
    print("\n".join(report_lines(setup.cell, judged, searched, setup.cases)))
    if not steps:
        print(f"# at {corner} each case runs at {JUDGED_FC:g} fC alone; the charge search runs at tt")
    write_table(table_path(setup.cell), searched.searches, setup.cases)
    return {"qcrit_share_pct": share(judged)}


def upset_bench(name: str, setting: Setting) -> dict:
    return judged_bench(cell_setup(name, setting), setting)


def row_bench(name: str, setting: Setting) -> dict:
    return judged_bench(row_setup(name, setting), setting)
