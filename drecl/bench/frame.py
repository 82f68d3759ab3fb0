# ------------------------------------------------------------------------------
# frame.py : settings, cells and decks that every bench shares
# ------------------------------------------------------------------------------
import math
import os
from dataclasses import dataclass
from pathlib import Path

from drecl import characterise, measure, spice
from drecl.arcs import Arc, held_levels
from drecl.spec import load_spec
from drecl.topologies import topology

ROOT = Path(__file__).resolve().parent.parent.parent

# ------------------------------------------------------------------------------
# bench settings
# ------------------------------------------------------------------------------
INPUT_SLEW_PS   = 10.0
CHAIN_DRIVERS   = 2
SETTLE_PS       = 300.0
# A 0.2 ps step already moves the ripple figure by more than 1 % of 0.1 ps runs (drecl transient step,
# section 3.1).
STEP_PS         = 0.1
RIPPLE_STEP_V   = 0.010


@dataclass(frozen=True)
class Setting:
    """Where and how a bench runs: sign-off's header and netlist, or the project's own corner."""
    header:  str
    netlist: Path
    vdd:     float
    folder:  Path


def from_environment() -> Setting:
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"sign-off variables missing: {', '.join(missing)}")
    return Setting(f".include {os.environ['SIGNOFF_HEADER']}", Path(os.environ["SIGNOFF_NETLIST"]),
                   float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]))


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
DRIVER_CELL = "drecl_buf_x1"


class Cell:
    """A cell's ports, arcs, outputs and drive levels, from its specification."""

    def __init__(self, name: str):
        self.spec = load_spec(ROOT / "cells" / f"{name}.yaml")
        self.name = name
        self.generator = topology(self.spec.topology)
        self.circuit = self.generator.schematic(self.spec)
        self.arcs = list(getattr(self.generator, "ARCS", ()))
        self.pair = self.arcs[0].pair if self.arcs else ()
        self.outputs = list(self.generator.FUNCTION)
        self.levels = characterise.cell_levels(name) if self.outputs else {}

    def drive(self, vdd: float, pin: str = None) -> tuple:
        return tuple(characterise.evaluate(value, vdd) for value in self.levels[pin or self.pair[0]])

    def device_nets(self, arc: Arc = None, state: dict = None) -> dict:
        arc = arc or self.arcs[0]
        state = arc.states()[0] if state is None else state
        nets = {arc.pair[0]: "d_t", arc.pair[1]: "d_c", self.outputs[0]: "q_t", self.outputs[1]: "q_c",
                "VCC": "vcc_dut"}
        nets.update({pin: f"h_{pin.lower()}" for pin in held_levels(state, self.levels, characterise.evaluate, 0)})
        return nets

    def instance(self, label: str, nets: dict) -> str:
        return f"X{label} " + " ".join(nets.get(port, port) for port in self.generator.PORTS) + f" {self.name}"

    def npn_terminals(self, outside: dict = None) -> list:
        """(name, collector, base, emitter) of every HBT, with inner nets as ngspice names them."""
        outside = self.device_nets() if outside is None else outside

        def probe(net):
            if net in self.generator.PORTS:
                return outside.get(net, net).lower()
            return f"xdut.{net.lower()}"

        found = []
        for device in self.circuit.devices:
            if device.model == "npn13G2":
                collector, base, emitter = device.nets[:3]
                found.append((device.name, probe(collector), probe(base), probe(emitter)))
        return found


def held_sources(prefix: str, cell: Cell, state: dict, vdd: float) -> list:
    voltages = held_levels(state, cell.levels, characterise.evaluate, vdd)
    return [f"VHOLD_{prefix}_{pin} {prefix}_{pin.lower()} 0 {voltage:.6f}" for pin, voltage in sorted(voltages.items())]


def load_nets(cell: Cell) -> dict:
    """A like cell on the outputs, its first arc's pair taking them and its other inputs held."""
    arc = cell.arcs[0]
    load = {arc.pair[0]: "q_t", arc.pair[1]: "q_c", cell.outputs[0]: "l_t", cell.outputs[1]: "l_c"}
    load.update({pin: f"lh_{pin.lower()}" for pin in held_levels(arc.states()[0], cell.levels,
                                                                characterise.evaluate, 0)})
    return load


def bench_deck(cell: Cell, setting: Setting, title: str, netlists: list, vdd: float, stimulus: list,
               device: dict, stop_ps: float, recorded: tuple, probes: list, drivers: list = (),
               start: list = (), thermal: list = ()) -> str:
    """The frame every timing deck shares: supplies and bias, the device between stimulus and a like load,
    and the waveforms of the recorded input pair, the outputs and the device's supply current. Start lines
    (.ic, .nodeset) go ahead of the analysis, and the named thermal nodes are reported at the first point."""
    lines = [
        f"* {cell.name} {title}",
        setting.header,
        *[f".include {path}" for path in netlists],
        *spice.fixture_includes(netlists),
        f"VCC VCC 0 {vdd}",
        "VDUT vcc_dut VCC 0",
        "VEE VEE 0 0",
        *spice.fixture_lines(),
        *stimulus,
        *held_sources("lh", cell, cell.arcs[0].states()[0], setting.vdd),
        *drivers,
        cell.instance("DUT", device),
        cell.instance("LOAD", load_nets(cell)),
        *start,
        f".tran {STEP_PS}p {stop_ps:.1f}p",
        ".control",
        "run",
        *thermal_report(thermal),
        f"wrdata wave.txt v({recorded[0]}) v({recorded[1]}) v(q_t) v(q_c) i(VDUT) " + tail_vectors(cell),
        *(["wrdata nodes.txt " + " ".join(f"v({node})" for node in probes)] if probes else []),
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


WAVE_NAMES = ["in_t", "in_c", "out_t", "out_c", "i_vcc"]


def tail_devices(cell: Cell) -> list:
    """The tail devices of every stage, each on VB, in schematic order."""
    tails = [device.name for device in cell.circuit.devices if device.model == "npn13G2" and device.nets[1] == "VB"]
    if not tails:
        raise measure.MeasureError(f"{cell.name}: no tail device on VB")
    return tails


def tail_specified(cell: Cell) -> list:
    """Each tail's specified current in mA, from the stage it serves, in the order of tail_devices."""
    roles = getattr(cell.generator, "TAIL_ROLES", None)
    if roles is None:
        raise measure.MeasureError(f"{cell.name} names no stage for its tails")
    missing = [tail for tail in tail_devices(cell) if tail not in roles]
    if missing:
        raise measure.MeasureError(f"{cell.name}: tail {', '.join(missing)} serves no stated stage")
    return [cell.spec.stage(roles[tail]).tail_ma for tail in tail_devices(cell)]


def tail_vectors(cell: Cell) -> str:
    """Collector currents of the device's tails, as ngspice names them inside the kit's npn13G2."""
    return " ".join(f"@q.xdut.x{tail.lower()}.qnpn13g2[ic]" for tail in tail_devices(cell))


def wave_names(cell: Cell) -> list:
    """Columns of a timing deck's wave file: input pair, outputs, supply current and each tail's current."""
    return [*WAVE_NAMES, *(f"tail{index}" for index in range(len(tail_devices(cell))))]


def tail_currents(wave: dict, window: tuple) -> list:
    """Settled current of each tail in a window, in A, in the order of the wave's columns."""
    time = wave["time"] * 1e12
    names = sorted((name for name in wave if name.startswith("tail")), key=lambda name: int(name[4:]))
    if not names:
        raise measure.MeasureError("the wave holds no tail current")
    return [measure.level(time, wave[name], *window) for name in names]


# ------------------------------------------------------------------------------
# thermal start
# ------------------------------------------------------------------------------
# The kit's npn13G2 subcircuit carries its VBIC device's thermal node as 't', whose voltage is the
# device's temperature rise in kelvin.
THERMAL_NODE = "t"
THERMAL_TAG  = "drecl_thermal"
HBT_MODEL    = "npn13g2"


def hbt_instances(netlist: Path, cell_name: str) -> list:
    """The npn13G2 instances of one cell in an extracted netlist, lower case, in netlist order."""
    path = Path(netlist)
    if not path.exists():
        raise measure.MeasureError(f"{path}: the extracted netlist is missing")
    found, inside, seen = [], False, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell_name.lower()
            seen = seen or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.lower() == HBT_MODEL:
                found.append(words[0].lower())
    if not seen:
        raise measure.MeasureError(f"{path}: no subcircuit {cell_name}")
    if not found:
        raise measure.MeasureError(f"{path}: {cell_name} holds no npn13G2")
    return found


def thermal_nodes(instances: list) -> list:
    """Thermal nodes of every HBT of the given (instance label, netlist, cell) triples, as ngspice names them."""
    return [f"x{label.lower()}.{device}.{THERMAL_NODE}" for label, netlist, cell_name in instances
            for device in hbt_instances(netlist, cell_name)]


def thermal_report(nodes: list) -> list:
    """Control lines that print each thermal node at the run's first point."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"let thermal{index} = v({node})[0]", f"echo {THERMAL_TAG} {node} $&thermal{index}"]
    return lines


def read_thermal(log: str, nodes: list) -> dict:
    """Temperature rise of every named thermal node at the first point, from a run's log. A node that is
    missing, repeated or unreadable voids the reading."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != THERMAL_TAG:
            continue
        if len(words) != 3:
            raise measure.MeasureError(f"a garbled thermal line: {line.strip()}")
        try:
            value = float(words[2])
        except ValueError as error:
            raise measure.MeasureError(f"a garbled thermal line: {line.strip()}") from error
        if words[1] in found:
            raise measure.MeasureError(f"thermal node {words[1]} printed twice")
        found[words[1]] = value
    missing = [node for node in nodes if node not in found]
    if missing:
        raise measure.MeasureError(f"no temperature for {len(missing)} thermal nodes, first {missing[0]}")
    return {node: found[node] for node in nodes}


def run_temperatures(folder: Path, nodes: list) -> dict:
    """The thermal nodes that a run in the folder printed at its first point."""
    log = Path(folder) / "run.out"
    if not log.exists():
        raise measure.MeasureError(f"{log}: the run's log is missing")
    return read_thermal(log.read_text(), nodes)


def balanced_temperatures(held: list) -> dict:
    """Each thermal node at the mean of its temperatures over the held states that a running pattern visits
    equally often."""
    if not held:
        raise measure.MeasureError("no held state to balance")
    nodes = set(held[0])
    if not nodes or any(set(state) != nodes for state in held):
        raise measure.MeasureError("the held states do not report the same thermal nodes")
    return {node: sum(state[node] for state in held) / len(held) for node in sorted(nodes)}


def thermal_start(temperatures: dict) -> list:
    """.ic lines that hold every thermal node at its temperature while the operating point is found; the
    transient then starts from it."""
    return [f".ic v({node})={value:.6f}" for node, value in sorted(temperatures.items())]


def thermal_shift(first_edge: dict, balanced: dict) -> float:
    """Signed shift of the first edge after a DC start against the same output edge from the balanced start:
    positive when the DC start's edge is late."""
    return first_edge["delay"] - balanced[f"{first_edge['edge']}_delay"]


def worst_thermal(shifts: list) -> float:
    """The largest shift magnitude over every held value, edge and arc."""
    if not shifts:
        raise measure.MeasureError("no thermal shift was measured")
    return max(abs(shift) for shift in shifts)


def edge_points(ramp_ps: float, rise_at: float, fall_at: float) -> list:
    return [(0, 0), (rise_at, 0), (rise_at + ramp_ps, 1), (fall_at, 1), (fall_at + ramp_ps, 0)]


# ------------------------------------------------------------------------------
# input edges
# ------------------------------------------------------------------------------
# Slews are 20-80 % as in Liberty, so a straight ramp takes slew / 0.6 from end to end.
SLEW_SPAN = (characterise.SLEW_HIGH_PCT - characterise.SLEW_LOW_PCT) / 100


@dataclass(frozen=True)
class Edge:
    name:    str
    slew_ps: float
    drivers: int = 0

    @property
    def ramp_ps(self) -> float:
        return self.slew_ps / SLEW_SPAN


CHAIN_EDGE    = Edge("chain", INPUT_SLEW_PS, CHAIN_DRIVERS)
STRAIGHT_EDGE = Edge("straight", INPUT_SLEW_PS)
RAMP_EDGES    = tuple(Edge(f"ramp{slew * 1000:g}", slew * 1000) for slew in characterise.SLEWS_NS)


def nominal_edge(cell: Cell, arc: Arc) -> Edge:
    """Two like drivers ahead of a level-1 pair; an ideal edge on a level-2 pair, which no cell drives yet."""
    return CHAIN_EDGE if cell.generator.LEVELS[arc.pair[0]] == 1 else STRAIGHT_EDGE


def timing_edges(cell: Cell, arc: Arc) -> list:
    """Every edge over which skew and duty-cycle distortion are judged: the nominal one and the Liberty range."""
    return [nominal_edge(cell, arc), *RAMP_EDGES]


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def delay_figures(rise_delay: float, fall_delay: float) -> dict:
    return {"delay_ps": (rise_delay + fall_delay) / 2, "dcd_ps": abs(rise_delay - fall_delay)}


def signed_distortion(run: dict) -> float:
    """Fall delay less rise delay: positive when the output's high phase is widened."""
    return run["fall_delay"] - run["rise_delay"]


def ripple_figure(nominal_ps: float, raised_ps: float, lowered_ps: float, step_v: float) -> float:
    """Larger delay change per mV of either supply step, in fs/mV."""
    step_mv = step_v * 1000
    return max(abs(raised_ps - nominal_ps), abs(lowered_ps - nominal_ps)) / step_mv * 1000


def tail_error(supply_ma: float, stages: int, specified_ma: float) -> float:
    return (supply_ma / stages - specified_ma) / specified_ma * 100


def bisect_rate(keeps, low: float, high: float, steps: int) -> float:
    """Highest rate that keeps its swing, bisected in log space; ends are reported as the range limits."""
    if not keeps(low):
        raise measure.MeasureError(f"the output does not keep its swing even at {low} GHz")
    if keeps(high):
        return high
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if keeps(middle):
            low = middle
        else:
            high = middle
    return low


def mean_delay(run: dict) -> float:
    return (run["rise_delay"] + run["fall_delay"]) / 2


def worst_skew(run: dict) -> float:
    return max(abs(run["rise_skew"]), abs(run["fall_skew"]))

def worst_tail_error(currents_ma: list, specified_ma: list) -> float:
    """The tail error of largest magnitude, signed, each tail against its own stage's current."""
    if not currents_ma:
        raise measure.MeasureError("no tail current was measured")
    if len(specified_ma) != len(currents_ma):
        raise measure.MeasureError(f"{len(currents_ma)} tail currents against {len(specified_ma)} specified ones")
    return max((tail_error(current, 1, specified) for current, specified in zip(currents_ma, specified_ma)), key=abs)


