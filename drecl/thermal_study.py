# ------------------------------------------------------------------------------
# thermal_study.py : balanced thermal start against a long clock run
# ------------------------------------------------------------------------------
import argparse
import json
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from drecl import cores, measure, spice
from drecl.bench import edges, frame

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# study settings
# ------------------------------------------------------------------------------
CORNER          = "tt"
BUFFER_CELL     = "drecl_buf_x1"
DIVIDER_CELL    = "drecl_div2_x1"
BUFFER_EDGES    = (frame.Edge("ramp40", 40.0), frame.CHAIN_EDGE)
DIVIDER_EDGES   = (frame.RAMP_EDGES[0], frame.Edge("ramp40", 40.0), frame.CHAIN_EDGE)
LIMIT_PS        = 0.06
RUN_PS          = 70000.0
SELF_HEATING_NS = 11.3
BUFFER_SAVED    = 4
DIVIDER_SAVED   = 6
FIGURES         = ("rise_skew", "fall_skew", "dcd", "delay")


class StudyError(RuntimeError):
    """A figure that could not be measured or compared."""


@dataclass(frozen=True)
class Case:
    cell:    str
    edge:    frame.Edge
    divider: bool

    @property
    def name(self) -> str:
        return f"{self.cell}_{self.edge.name}"


def cases() -> list:
    return ([Case(BUFFER_CELL, edge, False) for edge in BUFFER_EDGES]
            + [Case(DIVIDER_CELL, edge, True) for edge in DIVIDER_EDGES])


def setting(cell: str, folder: Path) -> frame.Setting:
    corner = spice.corners()[CORNER]
    return frame.Setting(corner.header(), ROOT / "build" / "extracted" / f"{cell}.spice", corner.vdd, folder)


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------
def figures(run: dict) -> dict:
    """Signed skews, signed distortion and mean delay of one run, in ps."""
    missing = [name for name in ("rise_delay", "fall_delay", "rise_skew", "fall_skew") if name not in run]
    if missing:
        raise StudyError(f"the run gave no {', '.join(missing)}")
    found = {"rise_skew": run["rise_skew"], "fall_skew": run["fall_skew"], "dcd": frame.signed_distortion(run),
             "delay": frame.mean_delay(run)}
    for name, value in found.items():
        if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise StudyError(f"{name} is not a finite number ({value!r})")
    return {name: float(value) for name, value in found.items()}


def compare(balanced: dict, long_run: dict, limit: float = LIMIT_PS) -> list:
    """One row per figure: the long run less the balanced start, and whether it is within the limit."""
    first, second = figures(balanced), figures(long_run)
    rows = []
    for name in FIGURES:
        difference = second[name] - first[name]
        rows.append({"figure": name, "balanced": first[name], "long": second[name], "difference": difference,
                     "within": abs(difference) <= limit})
    return rows


def worst(rows: list) -> dict:
    """The row of largest difference magnitude."""
    if not rows:
        raise StudyError("no figure was compared")
    return max(rows, key=lambda row: abs(row["difference"]))


# ------------------------------------------------------------------------------
# long clock runs
# ------------------------------------------------------------------------------
def clock_cycles(period_ps: float, measured: int, run_ps: float = None) -> int:
    """Clock periods of a long run whose first measured period starts at least run_ps after the clock does;
    the measured periods close the run."""
    run_ps = RUN_PS if run_ps is None else run_ps
    if period_ps <= 0 or measured < 1:
        raise StudyError(f"no clock of period {period_ps} ps with {measured} measured periods")
    return math.ceil(run_ps / period_ps - 1e-9) + measured


def saved_deck(deck: str, saved_from_ps: float, thermal: dict) -> str:
    """The deck with its transient saved only from a late time, and the thermal nodes written per instance.
    Only the saved points are kept in memory, which a run of tens of ns at a 0.1 ps step needs."""
    lines = deck.split("\n")
    analyses = [index for index, line in enumerate(lines) if line.lower().startswith(".tran ")]
    if len(analyses) != 1 or len(lines[analyses[0]].split()) != 3:
        raise StudyError("the deck has no single two-value .tran line")
    lines[analyses[0]] += f" {saved_from_ps:.1f}p"
    if "echo drecl_done = 1" not in lines:
        raise StudyError("the deck has no closing line")
    done = lines.index("echo drecl_done = 1")
    lines[done:done] = [f"wrdata thermal_{label}.txt " + " ".join(f"v({node})" for node in nodes)
                        for label, nodes in sorted(thermal.items())]
    return "\n".join(lines)


def by_instance(nodes: list) -> dict:
    grouped = {}
    for node in nodes:
        grouped.setdefault(node.split(".")[0], []).append(node)
    return grouped


def time_mean(time_ps, values, start: float, stop: float) -> float:
    """Time-weighted mean over [start, stop], which must lie inside the wave; the step is not uniform."""
    time_ps = np.asarray(time_ps, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time_ps) < 2 or stop <= start or start < time_ps[0] - 1e-6 or stop > time_ps[-1] + 1e-6:
        raise StudyError(f"no wave over {start:.1f} to {stop:.1f} ps")
    inside = (time_ps > start) & (time_ps < stop)
    moments = np.concatenate(([start], time_ps[inside], [stop]))
    samples = np.interp(moments, time_ps, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(moments)) / (stop - start))


def thermal_means(folder: Path, nodes: list, period_ps: float, saved_periods: int) -> tuple:
    """Each node's mean over the last thermal period and over the first whole one saved, in K."""
    last, first = {}, {}
    for label, group in by_instance(nodes).items():
        wave = measure.read_wrdata(Path(folder) / f"thermal_{label}.txt", group)
        time_ps = wave["time"] * 1e12
        stop = time_ps[-1]
        begin = stop - saved_periods * period_ps
        for node in group:
            last[node] = time_mean(time_ps, wave[node], stop - period_ps, stop)
            first[node] = time_mean(time_ps, wave[node], begin, begin + period_ps)
    return last, first


def thermal_rows(balanced: dict, start: dict, last: dict, first: dict) -> list:
    """Per node: the balanced .ic value, the DC start's, and the long run's mean over its last thermal period
    and over its first saved one."""
    rows = []
    for node, value in sorted(balanced.items()):
        missing = [name for name, found in (("start", start), ("last", last), ("first", first)) if node not in found]
        if missing:
            raise StudyError(f"thermal node {node} has no {missing[0]} value")
        rows.append({"node": node, "balanced": value, "start": start[node], "end": last[node],
                     "offset_start": start[node] - value, "offset_end": last[node] - value,
                     "drift": last[node] - first[node]})
    if not rows:
        raise StudyError("no thermal node to compare")
    return rows


def pair_nodes(cell: frame.Cell, pins: tuple) -> list:
    """Thermal nodes of the device's HBTs whose base is on one of the pins."""
    nodes = [f"xdut.x{device.name.lower()}.{frame.THERMAL_NODE}" for device in cell.circuit.devices
             if device.model == "npn13G2" and device.nets[1] in pins]
    if not nodes:
        raise StudyError(f"{cell.name}: no HBT on {', '.join(pins)}")
    return nodes


def long_buffer(cell: frame.Cell, place: frame.Setting, folder: Path, edge: frame.Edge) -> dict:
    """A 50 % clock with the bench's edge spacing from the DC point with the input low; the last cycle is
    timed as the bench times its rise and fall."""
    period = 2 * (edge.ramp_ps + frame.SETTLE_PS)
    cycles = clock_cycles(period, 1)
    rise_at = frame.SETTLE_PS + (cycles - 1) * period
    fall_at = rise_at + period / 2
    stop = rise_at + period
    nodes = edges.chain_thermal_nodes(cell, place, drivers=edge.drivers)
    deck = edges.chain_deck(cell, place, edges.square_points(False, period, cycles, edge.ramp_ps), stop, place.vdd,
                            drivers=edge.drivers)
    spice.run(saved_deck(deck, stop - BUFFER_SAVED * period - 10, by_instance(nodes)), folder)
    wave = measure.read_wrdata(Path(folder) / "wave.txt", frame.wave_names(cell))
    last, first = thermal_means(folder, nodes, period, BUFFER_SAVED)
    return {"timing": edges.edge_timing(wave, rise_at, fall_at), "period_ps": period, "cycles": cycles,
            "stop_ps": stop, "measured_at_ps": rise_at, "thermal_period_ps": period, "last": last, "first": first}


def long_divider(cell: frame.Cell, place: frame.Setting, folder: Path, edge: frame.Edge) -> dict:
    """The divider bench's clock from the DC point with the clock low and the stated stored value, timed on
    its last rising clock edges as the bench times them."""
    period = edges.DIVIDER_PERIOD_PS
    cycles = clock_cycles(period, 3)
    deck, _, stop = edges.divider_deck(cell, place, period, cycles, edge, place.vdd)
    nodes = edges.divider_thermal_nodes(cell, place, edge)
    saved_from = stop - DIVIDER_SAVED * period - 10
    spice.run(saved_deck(deck, saved_from, by_instance(nodes)), folder)
    tails = len(frame.tail_devices(cell))
    wave = measure.read_wrdata(Path(folder) / "wave.txt", frame.wave_names(cell))
    after = saved_from + 50
    clock_edges = edges.rising_clock_edges(wave, after)
    if len(clock_edges) < 3:
        raise StudyError(f"{cell.name} {edge.name}: fewer than three rising clock edges in the saved run")
    last, first = thermal_means(folder, nodes, 2 * period, DIVIDER_SAVED // 2)
    return {"timing": edges.divider_timing(wave, after, period, tails), "period_ps": period, "cycles": cycles,
            "stop_ps": stop, "measured_at_ps": clock_edges[-3], "thermal_period_ps": 2 * period, "last": last,
            "first": first}


# ------------------------------------------------------------------------------
# balanced starts, as the benches take them
# ------------------------------------------------------------------------------
def held_variants(case: Case) -> list:
    """Held starts whose temperatures make the balance, and the DC start of the long run, first."""
    return list(edges.DIVIDER_STARTS) if case.divider else list(edges.HELD_VALUES)


def run_held(cell: frame.Cell, place: frame.Setting, case: Case, variant, folder: Path) -> dict:
    if case.divider:
        return edges.run_divider_held(cell, place, folder, place.vdd, case.edge, *variant)
    arc = cell.arcs[0]
    return edges.run_held(cell, place, folder, place.vdd, arc, arc.states()[0], case.edge, variant)


def balance(case: Case, held: dict) -> dict:
    """Balanced temperatures as edges.cell_bench and edges.divider_bench compute them."""
    return frame.balanced_temperatures([held[case.name, variant]["temperatures"] for variant in held_variants(case)])


def run_balanced(cell: frame.Cell, place: frame.Setting, case: Case, temperatures: dict, folder: Path) -> dict:
    if case.divider:
        return edges.run_divider(cell, place, folder, place.vdd, case.edge, temperatures)
    return edges.run_edges(cell, place, folder, place.vdd, edge=case.edge, temperatures=temperatures)


def timed(work, *arguments) -> tuple:
    started = time.monotonic()
    return work(*arguments), time.monotonic() - started


# ------------------------------------------------------------------------------
# the study
# ------------------------------------------------------------------------------
def run_study(out: Path, workers: int) -> dict:
    studied = cases()
    cells = {name: frame.Cell(name) for name in {case.cell for case in studied}}
    places = {name: setting(name, out / name) for name in cells}
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # long runs first, since they set the wall time; the held starts fill the other cores
    with ThreadPoolExecutor(max_workers=workers) as pool:
        long_jobs = {}
        for case in sorted(studied, key=lambda case: (not case.edge.drivers, not case.divider)):
            work = long_divider if case.divider else long_buffer
            long_jobs[case.name] = pool.submit(timed, work, cells[case.cell], places[case.cell],
                                               out / case.cell / f"{case.edge.name}_long", case.edge)
        held_jobs = {(case.name, variant): pool.submit(run_held, cells[case.cell], places[case.cell], case, variant,
                                                       out / case.cell / f"{case.edge.name}_{label(case, variant)}")
                     for case in studied for variant in held_variants(case)}
        held = {key: job.result() for key, job in held_jobs.items()}
        balanced = {case.name: balance(case, held) for case in studied}
        balanced_jobs = {case.name: pool.submit(timed, run_balanced, cells[case.cell], places[case.cell], case,
                                                balanced[case.name], out / case.cell / f"{case.edge.name}_balanced")
                         for case in studied}
        balanced_runs = {name: job.result() for name, job in balanced_jobs.items()}
        long_runs = {name: job.result() for name, job in long_jobs.items()}

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = []
    for case in studied:
        cell = cells[case.cell]
        long_run, long_wall = long_runs[case.name]
        balanced_run, balanced_wall = balanced_runs[case.name]
        start = held[case.name, held_variants(case)[0]]["temperatures"]
        pins = cell.generator.CLOCKED["clock"] if case.divider else cell.arcs[0].pair
        thermal = thermal_rows(balanced[case.name], start, long_run["last"], long_run["first"])
        unknown = set(pair_nodes(cell, pins)) - {row["node"] for row in thermal}
        if unknown:
            raise StudyError(f"{case.name}: pair node {sorted(unknown)[0]} is not a thermal node of the run")
        results.append({
            "cell": case.cell, "edge": case.edge.name, "slew_ps": case.edge.slew_ps, "drivers": case.edge.drivers,
            "clock_period_ps": long_run["period_ps"], "cycles": long_run["cycles"], "stop_ps": long_run["stop_ps"],
            "measured_at_ps": float(long_run["measured_at_ps"]),
            "run_time_constants": float(long_run["measured_at_ps"] - frame.SETTLE_PS) / 1000 / SELF_HEATING_NS,
            "rows": compare(balanced_run, long_run["timing"]),
            "balanced_timing": plain(balanced_run), "long_timing": plain(long_run["timing"]),
            "pair_nodes": pair_nodes(cell, pins), "thermal_period_ps": long_run["thermal_period_ps"],
            "thermal": thermal, "long_wall_s": long_wall, "balanced_wall_s": balanced_wall,
        })
    return {"corner": CORNER, "limit_ps": LIMIT_PS, "run_ps": RUN_PS, "self_heating_ns": SELF_HEATING_NS,
            "cases": results, "wall_s": time.monotonic() - started,
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, "workers": workers}


def label(case: Case, variant) -> str:
    return edges.divider_label(variant) if case.divider else edges.held_label(variant)


def plain(run: dict) -> dict:
    return {name: [float(item) for item in value] if isinstance(value, list) else float(value)
            for name, value in run.items()}


# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------
def report_lines(result: dict) -> list:
    lines = [f"Balanced thermal start against a long clock run, {result['corner']}, limit {result['limit_ps']} ps",
             "",
             f"{'cell':<15} {'edge':<7} {'figure':<10} {'balanced ps':>12} {'long ps':>12} {'difference ps':>14}  "
             "within"]
    for case in result["cases"]:
        for row in case["rows"]:
            lines.append(f"{case['cell']:<15} {case['edge']:<7} {row['figure']:<10} {row['balanced']:>+12.4f} "
                         f"{row['long']:>+12.4f} {row['difference']:>+14.4f}  {'yes' if row['within'] else 'NO'}")
    lines += ["", f"{'cell':<15} {'edge':<7} {'period ps':>10} {'cycles':>7} {'measured at ns':>15} "
                  f"{'time constants':>15} {'long run wall s':>16}"]
    for case in result["cases"]:
        lines.append(f"{case['cell']:<15} {case['edge']:<7} {case['clock_period_ps']:>10.2f} {case['cycles']:>7} "
                     f"{case['measured_at_ps'] / 1000:>15.3f} {case['run_time_constants']:>15.2f} "
                     f"{case['long_wall_s']:>16.0f}")
    lines += ["", "Thermal nodes of the input pair, K: balanced .ic, DC start, long run's mean over its last period, "
                  "and its drift since the first saved period",
              f"{'cell':<15} {'edge':<7} {'node':<16} {'balanced':>9} {'start':>9} {'end':>9} {'end-bal':>9} "
              f"{'drift':>9}"]
    for case in result["cases"]:
        for row in case["thermal"]:
            if row["node"] in case["pair_nodes"]:
                lines.append(f"{case['cell']:<15} {case['edge']:<7} {row['node']:<16} {row['balanced']:>9.4f} "
                             f"{row['start']:>9.4f} {row['end']:>9.4f} {row['offset_end']:>+9.4f} "
                             f"{row['drift']:>+9.4f}")
    lines += ["", "Every thermal node by instance, K: the largest end-bal, start-bal and drift in magnitude",
              f"{'cell':<15} {'edge':<7} {'instance':<9} {'nodes':>5} {'end-bal':>9} {'at':<16} {'start-bal':>9} "
              f"{'drift':>9}"]
    for case in result["cases"]:
        for instance, rows in by_instance_rows(case["thermal"]).items():
            largest = max(rows, key=lambda row: abs(row["offset_end"]))
            lines.append(f"{case['cell']:<15} {case['edge']:<7} {instance:<9} {len(rows):>5} "
                         f"{largest['offset_end']:>+9.4f} {largest['node']:<16} "
                         f"{max(abs(row['offset_start']) for row in rows):>9.4f} "
                         f"{max(abs(row['drift']) for row in rows):>9.4f}")
    every = [row for case in result["cases"] for row in case["rows"]]
    largest = worst(every)
    lines += ["", f"largest difference {largest['difference']:+.4f} ps ({largest['figure']}); "
                  f"{sum(row['within'] for row in every)} of {len(every)} within {result['limit_ps']} ps",
              f"wall {result['wall_s']:.0f} s, ngspice CPU {result['cpu_s']:.0f} s on {result['workers']} workers"]
    return lines


def by_instance_rows(rows: list) -> dict:
    grouped = {}
    for row in rows:
        grouped.setdefault(row["node"].split(".")[0], []).append(row)
    return grouped


def main(argv: list = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m drecl.thermal_study",
                                     description="balanced thermal start against a long clock run")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "thermal_study")
    parser.add_argument("--workers", type=int, default=cores.workers())
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()

    try:
        result = run_study(out, max(1, arguments.workers))
        lines = report_lines(result)
    except (StudyError, measure.MeasureError, spice.SimulationError) as error:
        print(f"drecl.thermal_study: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text("\n".join(lines) + "\n")
    (out / "results.json").write_text(json.dumps(result, indent=1) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
