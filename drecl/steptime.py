# ------------------------------------------------------------------------------
# steptime.py : wall and CPU time of each build step
# ------------------------------------------------------------------------------
import argparse
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

# Only the standard library is used, because the first step builds the environment that holds the rest.

FIELDS = 5


class StepTimeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    name:   str
    wall:   float
    user:   float
    system: float
    status: int

    @property
    def cpu(self) -> float:
        return self.user + self.system


# ------------------------------------------------------------------------------
# one step
# ------------------------------------------------------------------------------
def cpu_usage() -> tuple:
    """User and system time of every child that has ended and been waited for, with its own children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime, usage.ru_stime


def run_step(name: str, command: list, log: Path) -> Step:
    """Run a command and append its wall time and the CPU time of its process tree to the log."""
    if "\t" in name or not name.strip():
        raise StepTimeError(f"a step name must be a word or words without tabs: {name!r}")
    user_before, system_before = cpu_usage()
    started = time.monotonic()
    status = subprocess.run(command).returncode
    wall = time.monotonic() - started
    user_after, system_after = cpu_usage()
    step = Step(name, wall, user_after - user_before, system_after - system_before, status)
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "a") as handle:
        handle.write(f"{step.name}\t{step.wall:.1f}\t{step.user:.1f}\t{step.system:.1f}\t{step.status}\n")
    return step


def own_cpu_line(what: str) -> str:
    """A log line, never of the 'name = number' form, with the CPU time of this process and its children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (f"# CPU time of the {what}: user {own.ru_utime + children.ru_utime:.1f} s, "
            f"system {own.ru_stime + children.ru_stime:.1f} s, its simulator runs included")


# ------------------------------------------------------------------------------
# the table
# ------------------------------------------------------------------------------
def read_steps(log: Path) -> list:
    if not Path(log).is_file():
        raise StepTimeError(f"{log}: no step was timed")
    steps = []
    for number, line in enumerate(Path(log).read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            if len(fields) != FIELDS:
                raise ValueError
            step = Step(fields[0], float(fields[1]), float(fields[2]), float(fields[3]), int(fields[4]))
            if min(step.wall, step.user, step.system) < 0:
                raise ValueError
        except ValueError:
            raise StepTimeError(f"{log}, line {number}: a garbled line: {line!r}") from None
        steps.append(step)
    if not steps:
        raise StepTimeError(f"{log}: no step was timed")
    return steps


def table(steps: list) -> list:
    """Aligned lines, one per step, and the total."""
    width = max(len("total"), *(len(step.name) for step in steps))
    lines = [f"{'step':<{width}}  {'wall s':>8}  {'user s':>8}  {'system s':>8}  {'CPU min':>8}  status",
             f"{'-' * width}  {'-' * 8}  {'-' * 8}  {'-' * 8}  {'-' * 8}  ------"]
    for step in steps:
        lines.append(f"{step.name:<{width}}  {step.wall:8.0f}  {step.user:8.0f}  {step.system:8.0f}  "
                     f"{step.cpu / 60:8.1f}  {step.status}")
    wall = sum(step.wall for step in steps)
    user = sum(step.user for step in steps)
    system = sum(step.system for step in steps)
    lines.append(f"{'total':<{width}}  {wall:8.0f}  {user:8.0f}  {system:8.0f}  {(user + system) / 60:8.1f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="drecl.steptime")
    commands = parser.add_subparsers(dest="command", required=True)
    timed = commands.add_parser("run", help="run one step and log its times")
    timed.add_argument("--log", required=True, type=Path)
    timed.add_argument("--name", required=True)
    timed.add_argument("step", nargs=argparse.REMAINDER)
    shown = commands.add_parser("table", help="print the logged steps")
    shown.add_argument("--log", required=True, type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "run":
            step = arguments.step[1:] if arguments.step[:1] == ["--"] else arguments.step
            if not step:
                raise StepTimeError("no command to run")
            return run_step(arguments.name, step, arguments.log).status
        print("\n".join(table(read_steps(arguments.log))))
    except StepTimeError as error:
        print(f"steptime: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
