# ------------------------------------------------------------------------------
# step_study.py : writes the transient step comparison
# ------------------------------------------------------------------------------
import argparse
import contextlib
import csv
import itertools
import json
import multiprocessing
import resource
import shutil
import sys
import time
import tomllib
import types
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from drecl import characterise, cores, measure, sequential, spice
from drecl.bench import edges, frame, headroom
from drecl.topologies import topology
from drecl.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
OUT  = ROOT / "build" / "step_study"

# ------------------------------------------------------------------------------
# study settings
# ------------------------------------------------------------------------------
REFERENCE_PS   = 0.1
CANDIDATES_PS  = (0.2, 0.25, 0.5, 1.0)
TIME_LIMIT_PS  = 0.05
SHARE_LIMIT    = 0.01
CORNERS        = ("tt", "ss")
TIMED_CELLS    = ("drecl_buf_x1", "drecl_mux2_x1", "drecl_latch_x1")
DIVIDER_CELL   = "drecl_div2_x1"
CLOCKED_CELLS  = ("drecl_latch_x1", "drecl_div2_x1")
SIGNOFF_HEADER = ROOT / "build" / "signoff" / "drecl.sim.bias" / "spec" / "bias"

# each kind of run and the constant that holds its step
STEP_CONSTANTS = {
    "bench":      (frame, "STEP_PS"),
    "divider":    (edges, "DIVIDER_STEP_PS"),
    "liberty":    (characterise, "STEP_PS"),
    "sequential": (sequential, "STEP_PS"),
}

BISECTED       = ("setup", "hold", "pulse")
TIMES          = ("delay", "transition", *BISECTED)

# The sequence decks' step is a ceiling under a 0.1 ps output step. Their setup, hold and pulse searches are run
# whole at the reference, at the committed Liberty's ceiling and at the largest ceiling that keeps the clock arcs,
# because hold runs can stop on a time step too small and the searches have no other reference.
LIBERTY_STEP_PS = 0.5


@dataclass(frozen=True)
class Task:
    kind:  str
    job:   str
    cell:  str
    place: str

    def folder(self, step: float) -> Path:
        return OUT / f"{step:g}ps" / self.kind / f"{self.job}_{self.cell}_{self.place}"


# ------------------------------------------------------------------------------
# corners and their sign-off headers
# ------------------------------------------------------------------------------
def extremes() -> list:
    """Temperature and supply pairs of the headroom rows' at tables."""
    data = tomllib.loads(spice.LIMITS_FILE.read_text())
    found = set()
    for row in data.get("spec", []):
        if row.get("figure", "").startswith("headroom_") and "at" in row:
            at = row["at"]
            found |= set(itertools.product(at.get("temp", []), at.get("vdd", [])))
    return sorted(found)


def place_name(corner: str, extreme: tuple = None) -> str:
    return corner if extreme is None else f"{corner}_temp_{extreme[0]:g}_vdd_{extreme[1]:g}"


def header(place: str) -> Path:
    """Sign-off's own header for a corner or an extreme, kept from its bias run."""
    kept = OUT / "headers" / f"{place}.spice"
    if not kept.exists():
        written = SIGNOFF_HEADER / place / "header.spice"
        if not written.exists():
            corner = place.split("_")[0]
            raise SystemExit(f"{written} is missing: run signoff sim signoff/drecl.toml bias --corner {corner}")
        kept.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(written, kept)
    return kept


def setting(task: Task, folder: Path) -> frame.Setting:
    corner = spice.corners()[task.place.split("_")[0]]
    vdd = float(task.place.split("_vdd_")[1]) if "_vdd_" in task.place else corner.vdd
    return frame.Setting(f".include {header(task.place)}", ROOT / "build" / "extracted" / f"{task.cell}.spice",
                         vdd, folder)


# ------------------------------------------------------------------------------
# jobs
# ------------------------------------------------------------------------------
def bench_job(task: Task, folder: Path) -> dict:
    run = {"cell": edges.cell_bench, "divider": edges.divider_bench, "headroom": headroom.headroom_bench}[task.job]
    return run(task.cell, setting(task, folder))


def table_figures(arcs: list) -> dict:
    figures = {}
    for arc in arcs:
        label = f"{arc.related}>{arc.output}" + (f" when {arc.when}" if arc.when else "") + f" {arc.kind}"
        for table in ("rise_delay", "fall_delay", "rise_transition", "fall_transition"):
            sense, family = table.split("_")
            for index, value in enumerate(getattr(arc, table)):
                figures[f"{family} {label} {sense}[{index}]"] = value * 1000
    return figures


def liberty_job(task: Task, folder: Path) -> dict:
    """Combinational arcs alone: the clock attributes are left out, so no sequence runs."""
    generator = topology(load_spec(ROOT / "cells" / f"{task.cell}.yaml").topology)
    view = types.SimpleNamespace(FUNCTION=generator.FUNCTION, PORTS=generator.PORTS, ARCS=generator.ARCS)
    corner = spice.corners()[task.place]
    netlist = ROOT / "build" / "extracted" / f"{task.cell}.spice"
    tables = characterise.characterise(task.cell, view, netlist, corner, folder, cores.workers())
    return table_figures(tables.arcs)


def sequential_job(task: Task, folder: Path) -> dict:
    """Clock arcs alone, from the characteriser's own clock sequences over the table grid."""
    generator = topology(load_spec(ROOT / "cells" / f"{task.cell}.yaml").topology)
    corner = spice.corners()[task.place]
    netlist = ROOT / "build" / "extracted" / f"{task.cell}.spice"
    levels = characterise.cell_levels(task.cell)
    outputs = list(generator.FUNCTION)
    kind = "latch" if hasattr(generator, "LATCH") else "divider"
    pins = {role: pair[0] for role, pair in generator.CLOCKED.items()}
    drive = {role: tuple(characterise.evaluate(value, corner.vdd) for value in levels[pin])
             for role, pin in pins.items()}
    middles = {output: sequential.output_levels(levels, output, corner.vdd, characterise.evaluate)[2]
               for output in outputs}
    start = characterise.cell_start(task.cell)
    initial = {net: characterise.evaluate(value, corner.vdd) for net, value in start.items()}
    grid = [(slew, load) for slew in characterise.SLEWS_NS for load in characterise.LOADS_PF]

    with ThreadPoolExecutor(max_workers=cores.workers()) as pool:
        jobs = [pool.submit(sequential.clock_point, task.cell, netlist, corner, generator.PORTS, outputs, pins, kind,
                            drive, middles, slew, load, folder / f"clock_point{index}", initial,
                            getattr(generator, "STORED", ()))
                for index, (slew, load) in enumerate(grid)]
        points = [job.result() for job in jobs]
    figures = {}
    for output in outputs:
        for index, point in enumerate(points):
            for edge in ("rise", "fall"):
                figures[f"delay {pins['clock']}>{output} {edge}[{index}]"] = point[output][edge]["delay"]
                figures[f"transition {pins['clock']}>{output} {edge}[{index}]"] = point[output][edge]["slew"]
    return figures


def tables_job(task: Task, folder: Path) -> dict:
    """Every sequence table of a clocked cell: clock arcs, setup, hold and pulse width."""
    generator = topology(load_spec(ROOT / "cells" / f"{task.cell}.yaml").topology)
    corner = spice.corners()[task.place]
    netlist = ROOT / "build" / "extracted" / f"{task.cell}.spice"
    tables = characterise.CellTables(task.cell, corner.name, corner.vdd, corner.temp, [], {}, 0.0)
    characterise.sequential_tables(tables, generator, netlist, corner, characterise.cell_levels(task.cell), folder,
                                   cores.workers())
    figures = table_figures(tables.arcs)
    for constraint in tables.constraints:
        family = constraint.kind.split("_")[0]
        for sense in ("rise", "fall"):
            for index, value in enumerate(getattr(constraint, sense)):
                figures[f"{family} {constraint.pin}>{constraint.related} {sense}[{index}]"] = value * 1000
    for level, width in tables.pulse_ns.items():
        figures[f"pulse {level}"] = width * 1000
    return figures


JOBS = {"cell": bench_job, "divider": bench_job, "headroom": bench_job, "liberty": liberty_job,
        "sequential": sequential_job, "tables": tables_job}


def tasks() -> list:
    """Longest first, so the pool does not end on one long job."""
    found = []
    for corner in CORNERS:
        found += [Task("sequential", "sequential", cell, corner) for cell in CLOCKED_CELLS]
        found += [Task("bench", "cell", cell, corner) for cell in TIMED_CELLS]
        found.append(Task("divider", "divider", DIVIDER_CELL, corner))
        found += [Task("liberty", "liberty", cell, corner) for cell in TIMED_CELLS]
    for corner in CORNERS:
        for place in [place_name(corner), *(place_name(corner, extreme) for extreme in extremes())]:
            found += [Task("bench", "headroom", cell, place) for cell in TIMED_CELLS]
            found.append(Task("divider", "headroom", DIVIDER_CELL, place))
    return found


# ------------------------------------------------------------------------------
# one task at one step
# ------------------------------------------------------------------------------
def run_task(task: Task, step: float) -> dict:
    """Figures, any failure, and the CPU time of the task's ngspice runs. A finished task is read back."""
    folder = task.folder(step)
    kept = folder / "result.json"
    if kept.exists():
        return json.loads(kept.read_text())
    module, name = STEP_CONSTANTS[task.kind]
    setattr(module, name, step)
    folder.mkdir(parents=True, exist_ok=True)

    # A pool process runs one task at a time, so the change in its children's usage is this task's alone.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    error = ""
    figures = {}
    with open(folder / "task.log", "w") as log, contextlib.redirect_stdout(log):
        try:
            figures = JOBS[task.job](task, folder)
        except (spice.SimulationError, measure.MeasureError) as failure:
            error = str(failure)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {"task": asdict(task), "step_ps": step, "figures": figures, "error": error,
              "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
              "wall_s": time.monotonic() - started}
    kept.write_text(json.dumps(result, indent=1))
    return result


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------
def family(figure: str) -> str:
    return figure.split(" ")[0]


def is_time(figure: str) -> bool:
    return figure.endswith("_ps") or family(figure) in TIMES


def deviation(figure: str, reference: float, value: float) -> tuple:
    """Deviation in its own measure, and whether it is within the limit."""
    if is_time(figure):
        found = abs(value - reference)
        return found, found <= TIME_LIMIT_PS
    if reference == 0:
        return (0.0, True) if value == 0 else (float("inf"), False)
    found = abs(value - reference) / abs(reference)
    return found, found <= SHARE_LIMIT


def compare(reference: dict, candidate: dict) -> list:
    """One row for every figure of one task against its reference run."""
    task = candidate["task"]
    rows = []
    if candidate["error"] or reference["error"]:
        return [{**task, "step_ps": candidate["step_ps"], "figure": "run", "reference": reference["error"] or "ok",
                 "value": candidate["error"] or "ok", "deviation": "", "passed": False}]
    for figure, expected in reference["figures"].items():
        value = candidate["figures"].get(figure, float("nan"))
        found, within = deviation(figure, expected, value)
        rows.append({**task, "step_ps": candidate["step_ps"], "figure": figure, "reference": expected, "value": value,
                     "deviation": found, "passed": within})
    return rows


def worst_rows(rows: list) -> list:
    """The largest deviation of every figure family."""
    worst = {}
    for row in rows:
        if row["figure"] == "run":
            continue
        key = family(row["figure"])
        if key not in worst or row["deviation"] > worst[key]["deviation"]:
            worst[key] = row
    return [worst[key] for key in sorted(worst)]


def describe(row: dict) -> str:
    if row["figure"] == "run":
        return f"  {row['job']} {row['cell']} {row['place']}: run failed ({row['value']})"
    measure_text = f"{row['deviation']:.4f} ps" if is_time(row["figure"]) else f"{row['deviation'] * 100:.3f} %"
    return (f"  {family(row['figure']):<16} {measure_text:>11}  {row['job']} {row['cell']} {row['place']}: "
            f"{row['figure']} {row['reference']:.6g} -> {row['value']:.6g}")


# ------------------------------------------------------------------------------
# the study
# ------------------------------------------------------------------------------
def run_round(pool, work: list) -> dict:
    jobs = {(task, step): pool.submit(run_task, task, step) for task, step in work}
    return {key: job.result() for key, job in jobs.items()}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="drecl.step_study")
    parser.add_argument("--workers", type=int, default=cores.workers())
    arguments = parser.parse_args(argv)

    everything = tasks()
    for place in sorted({task.place for task in everything if task.kind in ("bench", "divider")}):
        header(place)
    kinds = list(STEP_CONSTANTS)
    results = {}
    rows = []
    passed = {kind: [REFERENCE_PS] for kind in kinds}
    failed = {}
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=max(1, arguments.workers), mp_context=context) as pool:
        # the reference and the first candidate together, then each candidate while its kind holds
        results.update(run_round(pool, [(task, step) for step in (REFERENCE_PS, CANDIDATES_PS[0])
                                        for task in everything]))
        for index, step in enumerate(CANDIDATES_PS):
            if index:
                alive = [kind for kind in kinds if kind not in failed]
                if not alive:
                    break
                results.update(run_round(pool, [(task, step) for task in everything if task.kind in alive]))
            for kind in kinds:
                if kind in failed:
                    continue
                found = [row for task in everything if task.kind == kind
                         for row in compare(results[task, REFERENCE_PS], results[task, step])]
                rows += found
                if all(row["passed"] for row in found):
                    passed[kind].append(step)
                else:
                    failed[kind] = step

        arcs_step = passed["sequential"][-1]
        tables_steps = sorted({REFERENCE_PS, LIBERTY_STEP_PS, arcs_step})
        checks = [Task("sequential", "tables", cell, corner) for corner in CORNERS for cell in CLOCKED_CELLS]
        results.update(run_round(pool, [(task, step) for task in checks for step in tables_steps]))

    # a ceiling above the committed one must leave the searched tables where the committed ceiling put them
    if arcs_step > LIBERTY_STEP_PS:
        found = [row for task in checks for row in compare(results[task, LIBERTY_STEP_PS], results[task, arcs_step])
                 if row["figure"] == "run" or family(row["figure"]) in BISECTED]
        rows += found
        if not all(row["passed"] for row in found):
            passed["sequential"] = [step for step in passed["sequential"] if step <= LIBERTY_STEP_PS]
            failed["sequential"] = arcs_step

    # comparison table
    OUT.mkdir(parents=True, exist_ok=True)
    names = ["kind", "job", "cell", "place", "step_ps", "figure", "reference", "value", "deviation", "passed"]
    with open(OUT / "comparison.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)

    # summary
    lines = []
    for kind in kinds:
        chosen = passed[kind][-1]
        lines.append(f"{kind}: chosen step {chosen:g} ps"
                     + (f", {failed[kind]:g} ps fails" if kind in failed else ", every candidate holds"))
        for step in sorted({chosen, failed.get(kind, chosen)} - {REFERENCE_PS}):
            lines.append(f" at {step:g} ps")
            kind_rows = [row for row in rows if row["kind"] == kind and row["step_ps"] == step]
            lines += [describe(row) for row in kind_rows if row["figure"] == "run"]
            lines += [describe(row) for row in worst_rows(kind_rows)]
            lines += [f"  failing: {describe(row).strip()}" for row in kind_rows
                      if not row["passed"] and row["figure"] != "run"][:12]
        lines.append(" ngspice CPU time, user and system, s")
        for task in [task for task in everything if task.kind == kind]:
            times = [f"{step:g} ps {results[task, step]['cpu_s']:8.1f}" for step in (REFERENCE_PS, *CANDIDATES_PS)
                     if (task, step) in results]
            lines.append(f"  {task.job:<10} {task.cell:<15} {task.place:<22} " + "  ".join(times))

    # sequence tables
    lines.append(f"sequence tables at {', '.join(f'{step:g} ps' for step in tables_steps)}")
    for task in checks:
        for step in tables_steps:
            found = results[task, step]
            state = f"failed: {found['error']}" if found["error"] else f"complete, {len(found['figures'])} values"
            lines.append(f"  {task.cell:<15} {task.place:<3} {step:g} ps {state}, CPU {found['cpu_s']:.1f} s")
        finished = [step for step in tables_steps if not results[task, step]["error"]]
        for step in finished[1:]:
            lines.append(f"  {step:g} ps against {finished[0]:g} ps")
            lines += [describe(row) for row in worst_rows(compare(results[task, finished[0]], results[task, step]))]
    text = "\n".join(lines) + "\n"
    (OUT / "summary.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
