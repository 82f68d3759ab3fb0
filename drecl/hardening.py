# ------------------------------------------------------------------------------
# hardening.py : hardening deck bench of one drawn cell
# ------------------------------------------------------------------------------
import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from drecl.build import ROOT, build_dir
from drecl.netlist import Circuit, Device
from drecl.spec import SpecError, load_spec
from drecl.steptime import own_cpu_line
from drecl.topologies import topology

DECK      = ROOT / "rules" / "hardening.drc"

# figures that every run of the deck prints, and those printed only when something was measured
COUNTS    = ("hbts_found", "pairs_found", "storage_pairs_found", "ring_violations", "pair_spacing_violations",
             "orientation_violations", "storage_spacing_violations")
LEASTS    = ("pair_spacing_least_um", "storage_spacing_least_um")
FIGURE    = re.compile(r"^([a-z_]+) = (\d+(?:\.\d+)?)$")

HBT       = "npn13G2"
RESISTORS = ("rppd", "rsil", "rhigh")


class HardeningError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def deck_command(gds, report, rules: dict) -> list:
    """klayout in batch with every rule value as a -rd variable; a value of None is left out."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise HardeningError("klayout is not on PATH")
    command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}"]
    for name, value in rules.items():
        if value is None:
            continue
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        command += ["-rd", f"{name}={text}"]
    return command


def parse(text: str, where: str) -> tuple:
    """Figures and notes of the deck's output; a figure line that does not read fails."""
    figures, notes = {}, []
    for line in text.splitlines():
        if " = " not in line:
            if line.strip():
                notes.append(line)
            continue
        match = FIGURE.match(line.strip())
        if match is None:
            raise HardeningError(f"{where}: unparsed line from the hardening deck: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise HardeningError(f"{where}: the hardening deck printed {name} twice")
        figures[name] = float(value) if "." in value else int(value)
    missing = [name for name in COUNTS if name not in figures]
    if missing:
        raise HardeningError(f"{where}: the hardening deck printed no {', '.join(missing)}")
    return figures, notes


def run_deck(gds, report, pair_spacing_um, storage_spacing_um, ring="required", orientation="required") -> tuple:
    rules = {"pair_spacing_um": pair_spacing_um, "storage_spacing_um": storage_spacing_um, "ring": ring,
             "orientation": orientation}
    where = str(gds)
    result = subprocess.run(deck_command(gds, report, rules), capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        errors = [line for line in (result.stderr + result.stdout).splitlines() if line.startswith("ERROR")]
        raise HardeningError(f"{where}: the hardening deck failed: {errors[0] if errors else result.returncode}")
    return parse(result.stdout, where)


# ------------------------------------------------------------------------------
# pairs of the schematic
# ------------------------------------------------------------------------------
# The same rules as the deck, read from the schematic: a pair is two HBTs whose emitters share a net or
# each reach one net through one resistor, never on the substrate; a storage pair has each base on the
# other's collector net, straight or through an emitter follower.
def pairs_of(circuit: Circuit) -> tuple:
    hbts = [device for device in circuit.devices if device.model == HBT]
    substrate = {device.nets[3] for device in hbts}
    resistors = [device.nets[:2] for device in circuit.devices if device.model in RESISTORS]

    direct, through = {}, {}
    for device in hbts:
        emitter = device.nets[2]
        if emitter not in substrate:
            direct.setdefault(emitter, []).append(device.name)
    for first, second in resistors:
        for near, far in ((first, second), (second, first)):
            through.setdefault(far, []).extend(direct.get(near, []))

    pairs = set()
    for table in (direct, through):
        for net, members in table.items():
            if net not in substrate:
                pairs.update(itertools.combinations(sorted(set(members)), 2))
    paired = {name for pair in pairs for name in pair}

    # collector, base and emitter of every HBT
    terminals = {device.name: device.nets[:3] for device in hbts}
    followers = [terminals[name] for name in terminals if name not in paired]

    def feeds(collector: str, base: str) -> bool:
        return base == collector or any(
            follower_base == collector and follower_emitter == base for _, follower_base, follower_emitter in followers)

    storage = []
    for first, second in itertools.combinations(sorted(terminals), 2):
        (collector_a, base_a, _), (collector_b, base_b, _) = terminals[first], terminals[second]
        if collector_a != collector_b and feeds(collector_b, base_a) and feeds(collector_a, base_b):
            storage.append((first, second))
    return sorted(pairs), storage


# ------------------------------------------------------------------------------
# extracted netlist
# ------------------------------------------------------------------------------
def extracted(path, cell: str) -> Circuit:
    """The cell's subcircuit as signoff extracted it from the layout, devices by model and nets."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    circuit, inside = None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                circuit = Circuit(cell, words[2:])
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xq":
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) < 2:
                raise HardeningError(f"{path}: unparsed device line: {line!r}")
            model = HBT if terms[-1].lower() == HBT.lower() else terms[-1].lower()
            circuit.devices.append(Device(words[0], model, tuple(terms[:-1])))
    if circuit is None:
        raise HardeningError(f"{path}: no subcircuit {cell}")
    if not any(device.model == HBT for device in circuit.devices):
        raise HardeningError(f"{path}: subcircuit {cell} holds no {HBT}")
    return circuit


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------
def bench(name: str, spec_path=None, gds=None, report=None, netlist=None) -> tuple:
    spec = load_spec(spec_path or ROOT / "cells" / f"{name}.yaml")
    gds = Path(gds or build_dir() / "gds" / f"{name}.gds")
    report = Path(report or build_dir() / "hardening" / f"{name}.lyrdb")
    rules = spec.hardening

    started = time.monotonic()
    figures, notes = run_deck(gds, report, rules.pair_spacing_um, rules.storage_spacing_um, rules.ring,
                              rules.orientation)
    notes.append(f"hardening deck on {gds}: {time.monotonic() - started:.1f} s, markers in {report}")

    # Counts from the schematic, and from the extracted netlist when signoff gives one, so that the deck's
    # own connectivity is held against a second extractor.
    sources = {"expected": topology(spec.topology).schematic(spec)}
    if netlist:
        sources["extracted"] = extracted(netlist, name)
    for kind, circuit in sources.items():
        pairs, storage = pairs_of(circuit)
        figures[f"pairs_{kind}"] = len(pairs)
        figures[f"storage_pairs_{kind}"] = len(storage)
        notes.append(f"pairs {kind}: " + (", ".join("/".join(pair) for pair in pairs) or "none"))
        notes.append(f"storage pairs {kind}: " + (", ".join("/".join(pair) for pair in storage) or "none"))
    for found in ("pairs", "storage_pairs"):
        figures[f"{found}_unexpected"] = max(abs(figures[f"{found}_found"] - figures[f"{found}_{source}"])
                                             for source in sources)
    return figures, notes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="drecl.hardening")
    parser.add_argument("cell")
    parser.add_argument("--spec", default=None, help="specification in place of cells/CELL.yaml")
    parser.add_argument("--gds", default=None, help="layout in place of build/gds/CELL.gds")
    parser.add_argument("--report", default=None, help="marker database in place of build/hardening/CELL.lyrdb")
    arguments = parser.parse_args(argv)
    try:
        figures, notes = bench(arguments.cell, arguments.spec, arguments.gds, arguments.report,
                               os.environ.get("SIGNOFF_NETLIST"))
    except (SpecError, HardeningError, ValueError, KeyError, OSError) as error:
        print(f"hardening failed: {error}", file=sys.stderr)
        return 1
    print("\n".join([*notes, own_cpu_line("hardening deck")]))
    for key, value in figures.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
