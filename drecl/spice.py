# ------------------------------------------------------------------------------
# spice.py : ngspice runs, corners and measured figures
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import threading
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from drecl import cores, kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "drecl.limits.toml"
CONFIG_FILE = ROOT / "signoff" / "drecl.toml"

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUMBER + r")\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=?\s*failed", re.IGNORECASE)

# Verilog-A models log through OSDI(warn), OSDI(err) and OSDI(fatal) on every evaluation, so on Newton
# iterates as well. These lines are tallied as warnings, and ngspice itself aborts a run that cannot go on.
WARNING = re.compile(r"warning|^\s*OSDI\((?:warn|err|fatal|unknown)\)|temperature limiting function received NaN",
                     re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    hbt:     str = "typ"
    res:     str = "typ"
    cap:     str = "typ"

    def header(self) -> str:
        return "\n".join([
            f".lib cornerHBT.lib hbt_{self.hbt}",
            f".lib cornerRES.lib res_{self.res}",
            f".lib cornerCAP.lib cap_{self.cap}",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
        ])


def corners(path: Path = LIMITS_FILE) -> dict:
    """The specification's corners, read from the locked limits file."""
    data = tomllib.loads(Path(path).read_text())
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(
            name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
            hbt=entry.get("hbt", "typ"), res=entry.get("res", "typ"), cap=entry.get("cap", "typ"),
        )
    if not found:
        raise SimulationError(f"{path}: no corner found")
    return found


def fixture_lines(path: Path = CONFIG_FILE) -> list:
    """The VB fixture that sign-off puts around every cell, so benches see the same bias."""
    data = tomllib.loads(Path(path).read_text())
    text = data.get("library", {}).get("fixture", "")
    return [line for line in text.splitlines() if line.strip()]


def fixture_includes(netlists: list, extracted: Path = ROOT / "build" / "extracted") -> list:
    """Include lines for every cell that the fixture instantiates and the given netlists lack."""
    defined = set()
    for netlist in netlists:
        defined |= {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(),
                                                          re.MULTILINE | re.IGNORECASE)}
    lines = []
    for line in fixture_lines():
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        cell = words[-1]
        if cell.lower() in defined:
            continue
        path = Path(extracted) / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"the fixture needs {cell}, and {path} is missing: run signoff extract first")
        lines.append(f".include {path.resolve()}")
        defined.add(cell.lower())
    return lines


# ------------------------------------------------------------------------------
# simulator warnings
# ------------------------------------------------------------------------------
# Benches and the characteriser run ngspice from thread pools, so one lock guards the tally.
WARNING_LOCK   = threading.Lock()
WARNING_COUNTS = Counter()
WARNING_RUNS   = Counter()


def warnings_in(log: str) -> Counter:
    """Every distinct warning line of one log with the number of times it was printed. A deck's own figure
    is never a warning, even when its name holds the word."""
    return Counter(line.strip() for line in log.splitlines() if WARNING.search(line) and not FIGURE.match(line))


def record_warnings(found: Counter):
    with WARNING_LOCK:
        WARNING_COUNTS.update(found)
        WARNING_RUNS.update(found.keys())


def warning_tally() -> dict:
    """Times printed and runs that printed it, for each distinct warning since the last reset."""
    with WARNING_LOCK:
        return {text: (count, WARNING_RUNS[text]) for text, count in WARNING_COUNTS.items()}


def reset_warnings():
    with WARNING_LOCK:
        WARNING_COUNTS.clear()
        WARNING_RUNS.clear()


def warning_lines() -> list:
    """One report line per distinct warning, most frequent first. The fixed prefix keeps every line clear of
    the 'name = number' form that sign-off reads as a figure."""
    lines = []
    for text, (count, runs) in sorted(warning_tally().items(), key=lambda item: (-item[1][0], item[0])):
        times = "once" if count == 1 else f"{count} times"
        across = "1 run" if runs == 1 else f"{runs} runs"
        lines.append(f"ngspice warning, {times} in {across}: {text}")
    return lines


# ------------------------------------------------------------------------------
# running
# ------------------------------------------------------------------------------
def run(deck: str, folder: Path, tolerated: tuple = ()) -> dict:
    """Run one deck in its own folder with one thread and one simulation slot; return every 'name = value' it
    printed. A run is bounded by the transient's own step and iteration limits, never by a clock. An aborted
    analysis voids the run unless its line matches a tolerated pattern, which a caller that accounts for every
    such line itself may pass."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.exists():
        raise SimulationError(f"the kit's ngspice set-up {spiceinit} is missing")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", str(kit.pdk_root()))
    with cores.slot():
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    return parse(log, folder, tolerated)


def parse(log: str, where="ngspice", tolerated: tuple = ()) -> dict:
    """Figures printed as 'name = value'; any error or failed measure voids the run. Warnings go to the
    process-wide tally first, so a voided run still reports them."""
    record_warnings(warnings_in(log))
    figures = {}
    for line in log.splitlines():
        if ERROR.match(line):
            raise SimulationError(f"{where}: {line.strip()}")
        if "simulation(s) aborted" in line.lower() and not any(pattern.match(line) for pattern in tolerated):
            raise SimulationError(f"{where}: {line.strip()}")
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise SimulationError(f"{where}: measure {failed.group(1)} failed")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    if "drecl_done" not in figures:
        raise SimulationError(f"{where}: the run ended before its last line")
    return figures


def need(figures: dict, *names) -> list:
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]
