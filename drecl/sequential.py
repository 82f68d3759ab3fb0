# ------------------------------------------------------------------------------
# sequential.py : clock arcs, setup, hold and pulse width
# ------------------------------------------------------------------------------
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from drecl import measure, spice
from drecl.arcs import complement

SLEW_LOW_PCT  = 20.0
SLEW_HIGH_PCT = 80.0

# A constraint is the least separation at which the cell's delay grows by no more than PUSHOUT over its
# delay with ample separation; a held output may move by no more than GLITCH of its swing.
PUSHOUT          = 0.10
GLITCH           = 0.20
BISECTION_STEPS  = 10
SEARCH_PS        = (-40.0, 60.0)
PULSE_LONGEST_PS = 80.0
SETTLE_PS        = 200.0
QUIET_PS         = 150.0
DIVIDER_PHASE_PS = 2000.0
# Step ceiling: 1 ps keeps the clock arcs within 0.05 ps of 0.1 ps runs but moves setup by up to 0.78 ps
# against 0.5 ps at tt and ss (drecl transient step, section 3.4).
STEP_PS          = 0.5


class ConstraintError(measure.MeasureError):
    pass


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------
def ramp_ps(slew_ns: float) -> float:
    """Full ramp of a straight edge whose 20-80 % transition is slew_ns."""
    return slew_ns * 1000 / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100)


@dataclass
class Wave:
    """A piecewise-linear drive: its level at time zero and its edges as (mid-crossing ps, slew ns)."""
    low:   float
    high:  float
    start: int
    edges: list

    def points(self) -> list:
        value = self.high if self.start else self.low
        points = [(0.0, value)]
        for middle, slew_ns in sorted(self.edges):
            half = ramp_ps(slew_ns) / 2
            if middle - half <= points[-1][0]:
                raise ConstraintError(f"edges at {points[-1][0]:.2f} ps and {middle:.2f} ps overlap")
            target = self.low if value == self.high else self.high
            points += [(middle - half, value), (middle + half, target)]
            value = target
        return points

    def pwl(self, inverted: bool = False) -> str:
        text = []
        for time, value in self.points():
            if inverted:
                value = self.low + self.high - value
            text.append(f"{time:.4f}p {value:.6f}")
        return "pwl(" + " ".join(text) + ")"


def deck(cell: str, netlist: Path, corner: spice.Corner, ports: list, outputs: list, waves: dict, load_pf: float,
         stop_ps: float, initial: dict = None) -> str:
    """Each wave drives a true pin and its complement; outputs are loaded alike. Initial voltages of inner
    nets pick one state of a cell that holds at power-up."""
    lines = [
        f"* {cell} sequence at {corner.name}, {load_pf} pF",
        corner.header(),
        f".include {Path(netlist).resolve()}",
        *spice.fixture_includes([netlist]),
        f"VCC VCC 0 {corner.vdd}",
        "VEE VEE 0 0",
        *spice.fixture_lines(),
    ]
    for pin, wave in waves.items():
        lines += [f"VDRIVE_{pin} {pin} 0 {wave.pwl()}",
                  f"VDRIVE_{complement(pin)} {complement(pin)} 0 {wave.pwl(inverted=True)}"]
    lines += [
        f"XDUT {' '.join(ports)} {cell}",
        *[f"CLOAD_{output} {output} 0 {load_pf}p" for output in outputs],
        *[f".ic v(xdut.{net})={voltage:.6f}" for net, voltage in sorted((initial or {}).items())],
        # Data and clock edges close together can drive the HBT model's time step to nothing at a corner
        # of the drive; a 0.5 ps ceiling on the step keeps it clear of that, where 0.1 ps does not.
        f".tran 0.1p {stop_ps:.1f}p 0 {STEP_PS}p",
        ".control",
        "run",
        "wrdata wave.txt " + " ".join(f"v({name})" for name in (*waves, *outputs)),
        "echo drecl_done = 1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(cell, netlist, corner, ports, outputs, waves: dict, load_pf: float, stop_ps: float,
             folder: Path, initial: dict = None) -> dict:
    spice.run(deck(cell, netlist, corner, ports, outputs, waves, load_pf, stop_ps, initial), folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", [*waves, *outputs])
    wave["time"] = wave["time"] * 1e12
    return wave


# ------------------------------------------------------------------------------
# reading an output
# ------------------------------------------------------------------------------
def output_levels(levels: dict, output: str, vdd: float, evaluate) -> tuple:
    """The output's stated highest low and lowest high, and the middle between them."""
    low, high = (evaluate(value, vdd) for value in levels[output])
    return low, high, (low + high) / 2


def settled(wave: dict, output: str, at: float) -> float:
    return measure.level(wave["time"], wave[output], at - 20, at)


def transition(wave: dict, output: str, after: float, middle: float) -> tuple:
    """Sense, mid-crossing and 20-80 transition of the first edge of an output after a time."""
    time, values = wave["time"], wave[output]
    before = measure.level(time, values, after - 20, after)
    rising = before < middle
    cross = measure.crossing(time, values, middle, rising, after)
    end = measure.level(time, values, cross + QUIET_PS - 20, cross + QUIET_PS)
    low, high = (before, end) if rising else (end, before)
    moment, slew = measure.edge(time, values, low, high, rising, after, SLEW_LOW_PCT, SLEW_HIGH_PCT)
    return rising, moment, slew, abs(end - before)


# ------------------------------------------------------------------------------
# clock to output
# ------------------------------------------------------------------------------
def clock_sequence(kind: str, drive: dict, clock_slew_ns: float, data_slew_ns: float) -> tuple:
    """Waves that give one rising output and one falling output, each on a rising clock edge, and the
    clock crossings to measure from. A latch is loaded through a closed, then reopened, clock; a divider
    toggles on every rising edge."""
    clock_low, clock_high = drive["clock"]
    if kind == "latch":
        data_low, data_high = drive["data"]
        clock = Wave(clock_low, clock_high, 1, [(100.0, clock_slew_ns), (350.0, clock_slew_ns),
                                                (550.0, clock_slew_ns), (800.0, clock_slew_ns)])
        data = Wave(data_low, data_high, 0, [(200.0, data_slew_ns), (650.0, data_slew_ns)])
        return {"clock": clock, "data": data}, (350.0, 800.0), 1000.0
    if kind == "divider":
        # from its power-up state, with the long phases of a slow clock so that each device's self-heating
        # follows its state as it does after a start from rest
        clock = Wave(clock_low, clock_high, 0, [(DIVIDER_PHASE_PS * index, clock_slew_ns) for index in (1, 2, 3)])
        return {"clock": clock}, (DIVIDER_PHASE_PS, 3 * DIVIDER_PHASE_PS), 3 * DIVIDER_PHASE_PS + 300.0
    raise ConstraintError(f"no clock sequence for a {kind}")


# A latch's clock arc starts from a DC point with its clock low, holding the complement of the data that the
# rising edge then loads, as the sign-off's arcs check starts it: the clock device that was on through the
# hold is warm, and the edge carries that offset (0.5 ps to 0.8 ps on 15 ps ramps).
LATCH_EDGE_PS = 300.0


def latch_runs(drive: dict, clock_slew_ns: float, stored: tuple) -> list:
    """The waves and stored-net starts of a latch loading 1 and then 0, each on one rising clock edge."""
    if len(stored) != 2:
        raise ConstraintError("a latch's clock arc needs its two stored nets")
    clock_low, clock_high = drive["clock"]
    data_low, data_high = drive["data"]
    runs = []
    for loaded in (1, 0):
        waves = {"clock": Wave(clock_low, clock_high, 0, [(LATCH_EDGE_PS, clock_slew_ns)]),
                 "data": Wave(data_low, data_high, loaded, [])}
        old_high = data_low if loaded else data_high
        old_low = data_high if loaded else data_low
        runs.append((waves, {stored[0].lower(): old_high, stored[1].lower(): old_low}))
    return runs


def clock_point(cell, netlist, corner, ports, outputs, pins: dict, kind: str, drive: dict, middles: dict,
                slew_ns: float, load_pf: float, folder: Path, initial: dict = None, stored: tuple = ()) -> dict:
    """Rise and fall delay and transition of each output from the rising clock edge."""
    if kind == "latch":
        return latch_clock_point(cell, netlist, corner, ports, outputs, pins, drive, middles, slew_ns, load_pf,
                                 folder, stored)
    waves, moments, stop = clock_sequence(kind, drive, slew_ns, 0.015)
    named = {pins[role]: wave for role, wave in waves.items()}
    wave = simulate(cell, netlist, corner, ports, outputs, named, load_pf, stop, folder, initial)
    clock = pins["clock"]
    low, high = drive["clock"]
    result = {}
    for output in outputs:
        found = {}
        for moment in moments:
            start = measure.crossing(wave["time"], wave[clock], (low + high) / 2, True, moment - 50)
            rising, cross, transition_ps, swing = transition(wave, output, moment - 30, middles[output])
            found["rise" if rising else "fall"] = {"delay": cross - start, "slew": transition_ps, "swing": swing}
        if set(found) != {"rise", "fall"}:
            raise ConstraintError(f"{cell}: {output} moved the same way on both clock edges")
        result[output] = found
    return result


def latch_clock_point(cell, netlist, corner, ports, outputs, pins: dict, drive: dict, middles: dict, slew_ns: float,
                      load_pf: float, folder: Path, stored: tuple) -> dict:
    """A latch's clock arcs from two held starts, one for each loaded value."""
    clock = pins["clock"]
    low, high = drive["clock"]
    result = {output: {} for output in outputs}
    for index, (waves, initial) in enumerate(latch_runs(drive, slew_ns, stored)):
        named = {pins[role]: wave for role, wave in waves.items()}
        wave = simulate(cell, netlist, corner, ports, outputs, named, load_pf, LATCH_EDGE_PS + 250.0,
                        Path(folder) / f"edge{index}", initial)
        start = measure.crossing(wave["time"], wave[clock], (low + high) / 2, True, LATCH_EDGE_PS - 50)
        for output in outputs:
            rising, cross, transition_ps, swing = transition(wave, output, LATCH_EDGE_PS - 30, middles[output])
            result[output]["rise" if rising else "fall"] = {"delay": cross - start, "slew": transition_ps,
                                                            "swing": swing}
    for output, found in result.items():
        if set(found) != {"rise", "fall"}:
            raise ConstraintError(f"{cell}: {output} moved the same way on both clock edges")
    return result


# ------------------------------------------------------------------------------
# setup and hold of a latch's data against the closing clock edge
# ------------------------------------------------------------------------------
CLOSE_PS = 400.0


def constraint_run(cell, netlist, corner, ports, output, pins, drive, clock_slew_ns, data_slew_ns, load_pf,
                   rising_data: bool, offset_ps: float, hold: bool, folder: Path) -> dict:
    """Data moves offset_ps before (setup) or after (hold) the clock closes the latch at CLOSE_PS."""
    data_low, data_high = drive["data"]
    clock_low, clock_high = drive["clock"]
    start = 0 if rising_data else 1
    if hold:
        # the new value arrives well ahead, and the edge after the clock is the one that must not pass
        edges = [(CLOSE_PS - 200.0, data_slew_ns), (CLOSE_PS + offset_ps, data_slew_ns)]
    else:
        edges = [(CLOSE_PS - offset_ps, data_slew_ns)]
    waves = {pins["data"]: Wave(data_low, data_high, start, edges),
             pins["clock"]: Wave(clock_low, clock_high, 1, [(CLOSE_PS, clock_slew_ns)])}
    return simulate(cell, netlist, corner, ports, [output, complement(output)], waves, load_pf,
                    CLOSE_PS + SETTLE_PS + max(0.0, offset_ps), folder)


def setup_delay(wave, output, data_pin, drive, middle, rising_data: bool, offset_ps: float):
    """D to Q delay of a setup run, or None when the latch closed on the old value."""
    data_low, data_high = drive["data"]
    final = settled(wave, output, CLOSE_PS + SETTLE_PS)
    if (final > middle) != rising_data:
        return None
    start = measure.crossing(wave["time"], wave[data_pin], (data_low + data_high) / 2, rising_data,
                             CLOSE_PS - offset_ps - 60)
    cross = measure.crossing(wave["time"], wave[output], middle, rising_data, start - 5)
    return cross - start


def hold_glitch(wave, output, middle, rising_data: bool) -> float:
    """Largest excursion of the loaded output towards the other value once the data leaves, over the output's
    own swing: the settled difference of the output and its complement while the value is held. The logic
    check's output band (200 mV wide) is not the swing; over it, a 55 mV excursion read as a failing 27 %."""
    time, values = wave["time"], wave[output]
    loaded_at = CLOSE_PS - 100.0
    held = settled(wave, output, loaded_at)
    if (held > middle) != rising_data:
        raise ConstraintError(f"the latch did not load {'1' if rising_data else '0'} while open")
    if complement(output) not in wave:
        raise ConstraintError(f"the hold run did not record {complement(output)}")
    swing = abs(held - settled(wave, complement(output), loaded_at))
    tail = values[time >= loaded_at]
    excursion = (held - tail.min()) if rising_data else (tail.max() - held)
    return max(0.0, excursion) / swing


def bisect(works, low: float, high: float, steps: int = BISECTION_STEPS) -> float:
    """Least value in [low, high] at which works() holds, given that it holds at high and fails at low."""
    if not works(high):
        raise ConstraintError(f"the cell fails even at {high:.2f} ps")
    if works(low):
        return low
    for _ in range(steps):
        middle = (low + high) / 2
        if works(middle):
            high = middle
        else:
            low = middle
    return high


def setup_point(cell, netlist, corner, ports, output, pins, drive, middle, clock_slew_ns, data_slew_ns, load_pf,
                rising_data: bool, folder: Path) -> float:
    runs = iter(range(100))

    def delay(offset):
        wave = constraint_run(cell, netlist, corner, ports, output, pins, drive, clock_slew_ns, data_slew_ns,
                              load_pf, rising_data, offset, False, Path(folder) / f"run{next(runs)}")
        return setup_delay(wave, output, pins["data"], drive, middle, rising_data, offset)

    reference = delay(SEARCH_PS[1])
    if reference is None:
        raise ConstraintError(f"{cell}: {output} does not load with data {SEARCH_PS[1]:.0f} ps ahead of the clock")

    def works(offset):
        found = delay(offset)
        return found is not None and found <= reference * (1 + PUSHOUT)

    return bisect(works, SEARCH_PS[0], SEARCH_PS[1])


def hold_point(cell, netlist, corner, ports, output, pins, drive, middle, clock_slew_ns, data_slew_ns,
               load_pf, rising_data: bool, folder: Path) -> float:
    """The least time after the closing edge at which the data may leave the value it set up."""
    runs = iter(range(100))

    def works(offset):
        wave = constraint_run(cell, netlist, corner, ports, output, pins, drive, clock_slew_ns, data_slew_ns,
                              load_pf, rising_data, offset, True, Path(folder) / f"run{next(runs)}")
        return hold_glitch(wave, output, middle, rising_data) <= GLITCH

    return bisect(works, SEARCH_PS[0], SEARCH_PS[1])


# ------------------------------------------------------------------------------
# pulse width
# ------------------------------------------------------------------------------
# A latch is loaded by a high pulse; a divider needs a high pulse for its slave and a low one for its master.
PULSES = {"latch": (True,), "divider": (True, False)}
LONG_PULSE_PS = 150.0


def pulse_waves(kind: str, drive: dict, high_pulse: bool, width_ps: float, slew_ns: float) -> tuple:
    """Waves with one clock pulse of the given width, the rising clock edge whose output edge is judged, and
    the end of the run."""
    clock_low, clock_high = drive["clock"]
    if kind == "latch":
        clock = Wave(clock_low, clock_high, 1, [(100.0, slew_ns), (300.0, slew_ns), (300.0 + width_ps, slew_ns)])
        data = Wave(*drive["data"], 0, [(200.0, 0.015)])
        return {"clock": clock, "data": data}, 300.0, 300.0 + width_ps + 250.0
    if kind == "divider":
        # a high pulse starts at the judged edge; a low pulse ends there
        judged = 450.0 if high_pulse else 450.0 + width_ps
        edges = [150.0, 300.0, 450.0, 450.0 + width_ps, 600.0 + width_ps, 750.0 + width_ps]
        clock = Wave(clock_low, clock_high, 0 if high_pulse else 1, [(edge, slew_ns) for edge in edges])
        return {"clock": clock}, judged, 750.0 + width_ps + 150.0
    raise ConstraintError(f"no pulse sequence for a {kind}")


def pulse_delay(wave: dict, output: str, clock: str, drive: dict, middle: float, judged: float, read_at: float):
    """Delay from the judged rising clock edge to the output's change, or None when the output has not kept
    its new value by read_at."""
    clock_low, clock_high = drive["clock"]
    time = wave["time"]
    before = settled(wave, output, judged - 10)
    after = settled(wave, output, read_at)
    if (before > middle) == (after > middle):
        return None
    start = measure.crossing(time, wave[clock], (clock_low + clock_high) / 2, True, judged - 30)
    cross = measure.crossing(time, wave[output], middle, before < middle, judged - 10)
    return cross - start


def pulse_point(cell, netlist, corner, ports, outputs, pins, kind, drive, middles, high_pulse: bool,
                slew_ns: float, load_pf: float, folder: Path) -> float:
    """Least clock pulse that still loads the cell within the pushout of a long pulse's delay."""
    output = outputs[0]
    runs = iter(range(100))

    def delay(width):
        waves, judged, stop = pulse_waves(kind, drive, high_pulse, width, slew_ns)
        named = {pins[role]: wave for role, wave in waves.items()}
        wave = simulate(cell, netlist, corner, ports, outputs, named, load_pf, stop, Path(folder) / f"run{next(runs)}")
        # the divider's next rising edge comes 150 ps after the pulse, so its output is read before that edge
        read_at = judged + 140.0 if kind == "divider" else stop - 5
        return pulse_delay(wave, output, pins["clock"], drive, middles[output], judged, read_at)

    reference = delay(LONG_PULSE_PS)
    if reference is None:
        raise ConstraintError(f"{cell}: {output} does not change on a {LONG_PULSE_PS:.0f} ps clock pulse")

    def works(width):
        found = delay(width)
        return found is not None and found <= reference * (1 + PUSHOUT)

    return bisect(works, ramp_ps(slew_ns) + 0.5, PULSE_LONGEST_PS)
