# ------------------------------------------------------------------------------
# datasheet.py : one-page datasheets from the sign-off figures
# ------------------------------------------------------------------------------
import argparse
import csv
import json
import subprocess
import textwrap
import tomllib
from pathlib import Path

from drecl import kit
from drecl.spec import STAGE_ROLES, load_spec
from drecl.topologies import topology

ROOT = Path(__file__).resolve().parent.parent
UPSET_DIR = ROOT / "build" / "upset"
JUDGED_FC = 50.0

# hand values of the stack budget at 3.3 V and 27 C, from the electrical design
STACK_BUDGET = {
    "buffer": [
        ("Upper pair, conducting", 0.58),
        ("Upper pair, off", 0.98),
        ("One-level diode", 0.88),
        ("Tail", 0.95),
    ],
    "mux2": [
        ("Upper pair, conducting", 0.58),
        ("Upper pair, off", 0.98),
        ("Lower pair, conducting", 0.78),
        ("Tail", 0.94),
        ("Output stage pair, conducting", 0.58),
        ("Output stage diode", 0.88),
        ("Output stage tail, emitters joined", 1.05),
    ],
    "latch": [
        ("Upper pair, conducting", 0.58),
        ("Upper pair, off", 0.98),
        ("Lower pair, conducting", 0.78),
        ("Tail", 0.94),
        ("Output stage pair, conducting", 0.58),
        ("Output stage diode", 0.88),
        ("Output stage tail, emitters joined", 1.05),
    ],
    "div2": [
        ("Upper pair, conducting", 0.58),
        ("Upper pair, off", 0.98),
        ("Lower pair, conducting", 0.78),
        ("Tail", 0.94),
        ("Buffer pair, conducting", 0.58),
        ("Buffer diode", 0.88),
        ("Buffer tail", 0.95),
        ("Emitter follower, low input", 1.18),
    ],
    "bias": [
        ("Lower multiplier, (1 + RA/RB) Vbe", 1.22),
        ("Upper multiplier, P less the lower", 0.97),
        ("VB follower, VCC - Vbe - VB", 1.11),
    ],
}

DESCRIPTIONS = {
    "buffer": "a one-level CML buffer: Y follows A and Y_N follows A_N. A diode-connected npn13G2 sits "
              "between the pair emitters and the tail, so the tail is under two Vbe of stack. Each pair "
              "device has a 100 ohm emitter resistor, which keeps the true and complement crossings together "
              "on slow input edges.",
    "mux2":   "a two-input CML multiplexer: Y = S ? A1 : A0. The data pairs share the loads in the upper level "
              "and the select pair, driven at level 2, steers the tail current between them. A one-level output "
              "stage with a tail of its own takes the stack's outputs, so the common-mode step of each select edge "
              "does not reach Y and Y_N. Every pair device of the stack has a 100 ohm emitter resistor; the output "
              "stage's pair has its emitters joined, for gain, and otherwise is drawn as drecl_buf_x1.",
    "latch":  "a CML D-latch: Q follows D while CLK is high and holds while CLK is low. The data pair and the "
              "cross-coupled storage pair share the loads in the upper level, and the clock pair, driven at level 2, "
              "steers the tail current between them. A one-level output stage with a tail of its own takes the "
              "stored nets, so the common-mode step of each clock edge does not reach Q and Q_N. The data and clock "
              "pairs have 100 ohm emitter resistors; the storage pair has none, which keeps its critical charge, "
              "and the output stage's pair has none, for the gain that restores the stored nets' swing at high "
              "rates, so the toggle rate is taken at Q through a limiting stage.",
    "div2":   "a master-slave CML divide-by-2: Q toggles on each rising CLK. The master latch is transparent while "
              "CLK is low and takes the slave's complement; the slave is transparent while CLK is high. A "
              "one-level buffer, drawn as drecl_buf_x1, takes the slave's outputs, so the common-mode step of "
              "each loading edge does not reach Q and Q_N. Emitter followers shift the buffer's outputs to "
              "level 2, so Q and Q_N can clock a next divide-by-2. The cell has no reset, so Q can power up high "
              "or low. The Verilog model and the sign-off start it with Q low.",
    "bias":   "the tail bias of a row. Two Vbe multipliers fed from VCC set VB to about 1.57 Vbe through "
              "an emitter follower, so every tail with 500 ohm of degeneration carries about 0.57 Vbe / 500 ohm. "
              "A resistor from VCC into the upper multiplier cancels most of the supply dependence.",
}


def drive_text(spec) -> str:
    """The specified tail current, or each stage's where the specification lists its stages."""
    if spec.stages is None:
        return f"a specified tail current of {spec.tail_ma:g} mA"
    parts = [f"{stage.tail_ma:g} mA in the {stage.role} stage (npn13G2 of Nx = {stage.nx})" for stage in spec.stages]
    return "specified tail currents of " + ", ".join(parts[:-1]) + (" and " if len(parts) > 1 else "") + parts[-1]


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
THERMAL_NOTE = ("Delay, skew, distortion and swing are taken from a thermally balanced start, in which every HBT "
                "starts at the mean of its temperatures in the held states, as in a running signal. The shift of "
                "the first edge after a long held run is its own figure, taken from a DC start with the input held "
                "at each value against the same edge from the balanced start. The bit that follows a long run of one "
                "value is shorter than the others by about twice that shift, and slow input edges make it larger.")


def read_values(path: Path) -> dict:
    """Figures by row and place ('tt', 'ss temp=85 vdd=3.135', ...)."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a sign-off values table")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: row {line['row']} has no number ({line['value']!r})") from error
            values.setdefault(line["row"], {})[line["where"]] = (value, line["unit"])
    return values


def read_charges(path: Path) -> dict:
    """The least critical charge of every struck net, with the sense and case that give it, from the upset
    bench's table. A charge is a number of fC, or an end of the search as '<2.5' or '>1000'."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run the upset bench first")
    least = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"net", "sense", "case", "charge_fc"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not an upset table")
        for line in reader:
            text = (line["charge_fc"] or "").strip()
            bound = text[:1] if text[:1] in "<>" else ""
            try:
                value = float(text[len(bound):])
            except ValueError as error:
                raise DatasheetError(f"{path}: net {line['net']} has no charge ({text!r})") from error
            key = (value, {"<": -1, "": 0, ">": 1}[bound])
            if line["net"] not in least or key < least[line["net"]][0]:
                least[line["net"]] = (key, text, line["sense"], line["case"])
    if not least:
        raise DatasheetError(f"{path}: no net was struck")
    return {net: entry[1:] for net, entry in least.items()}


def holds(charge: str) -> bool:
    """A net holds when its least charge lies above the judged one; the search never brackets a charge across it."""
    bound = charge[:1] if charge[:1] in "<>" else ""
    value = float(charge[len(bound):])
    return value > JUDGED_FC or (bound == ">" and value >= JUDGED_FC)


def read_rows(configs: list) -> dict:
    rows = {}
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def run_identity(report: Path) -> str:
    data = json.loads(Path(report).read_text())
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    commit = head.stdout.strip() or "unknown"
    if dirty.stdout.strip():
        commit += " with uncommitted changes"
    return (f"`signoff run signoff/drecl.toml` (signoff {data.get('version', '?')}, verdict "
            f"{data.get('verdict', '?')}) on commit {commit}")


def limit_text(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def worst(places: dict, row: dict) -> tuple:
    """The value nearest its limit over every place, and that place."""
    if not places:
        raise DatasheetError(f"row {row['name']} has no value")

    def margin(item):
        value = item[1][0]
        gaps = []
        if "min" in row:
            gaps.append(value - row["min"])
        if "max" in row:
            gaps.append(row["max"] - value)
        return min(gaps) if gaps else 0.0

    place, (value, unit) = min(places.items(), key=margin)
    return place, value, unit


# ------------------------------------------------------------------------------
# document
# ------------------------------------------------------------------------------
def markdown(cell: str, values: dict, rows: dict, identity: str, area: float, width: float, height: float,
             charges: dict = None) -> str:
    spec = load_spec(ROOT / "cells" / f"{cell}.yaml")
    generator = topology(spec.topology)
    prefix = cell.removeprefix("drecl_") + "_"
    mine = {name: row for name, row in rows.items() if name.startswith(prefix)}
    if not mine:
        raise DatasheetError(f"no specification row starts with {prefix}")

    lines = [
        f"# {cell}",
        "",
        f"This datasheet is generated by drecl.datasheet from {identity}. Every figure below comes from that run, "
        "on the netlist extracted from the layout. Edit the generator, not this file: `make datasheets` rewrites it.",
        "",
        "## 1. Description",
        "",
        f"{cell} is {DESCRIPTIONS[spec.topology]} It runs from VCC = {spec.supply_v:g} V with VEE at 0 V and "
        f"{drive_text(spec)}.",
        "",
        "## 2. Ports",
        "",
        "The ports are listed in the table below.",
        "",
        "| Port | Direction | Level |",
        "|---|---|---|",
    ]
    for port in generator.PORTS:
        if port in ("VCC", "VEE"):
            direction, level = "supply", "3.3 V" if port == "VCC" else "0 V"
        elif port in generator.FUNCTION or port in getattr(generator, "DRIVES", ()):
            direction, level = "output", f"level {generator.LEVELS[port]}" if port in generator.LEVELS else "bias"
        elif port == "VB":
            direction, level = "input", "bias"
        else:
            direction, level = "input", f"level {generator.LEVELS.get(port, '?')}"
        lines.append(f"| {port} | {direction} | {level} |")

    lines += ["", "## 3. Measured figures", "",
              "Each row gives the value nearest its limit over the corners and extremes at which it was judged.",
              "", "| Figure | Value | Unit | Limit | Where | Status |", "|---|---|---|---|---|---|"]
    for name, row in mine.items():
        if name not in values:
            lines.append(f"| {row['about']} | not measured | {row.get('unit', '')} | {limit_text(row)} | | open |")
            continue
        place, value, unit = worst(values[name], row)
        ok = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        status = ("met" if ok else "missed") + (" (goal)" if row.get("stretch") else "")
        lines.append(f"| {row['about']} | {value:.4g} | {unit} | {limit_text(row)} | {place} | {status} |")
    if f"{prefix}thermal" in mine:
        lines += ["", THERMAL_NOTE]

    budget = STACK_BUDGET.get(spec.topology, [])
    vce_row = f"{prefix}vce"
    if budget and vce_row in values:
        place, extreme, _ = worst(values[vce_row], rows[vce_row])
        lines += ["", "## 4. Stack budget", "",
                  f"The hand budget at 3.3 V and 27 C is set beside the largest simulated Vce of any device, "
                  f"{extreme:.3f} V ({place}).", "",
                  "| Device | Vce in the hand budget at 3.3 V, 27 C (V) |", "|---|---|"]
        lines += [f"| {device} | {value:.2f} |" for device, value in budget]

    if charges:
        lines += ["", "## 5. Critical charge", "",
                  "Every net of the extracted cell, the supplies, VB and the driven inputs aside, is struck with "
                  "a double-exponential current of 2 ps rise and 50 ps fall, leaving the net towards VEE (out) "
                  "and, on a base or emitter, also entering it (in). Each strike runs in every stored value and "
                  "input state, and the table gives the least charge over them with the sense and state that give "
                  f"it. A net holds when no strike of {JUDGED_FC:g} fC turns an output's sign for more than 5 ps. "
                  "The charge is found to about 5 % between 2.5 fC and 1000 fC.", ""]
        if "storage" in STAGE_ROLES.get(spec.topology, ()):
            lines += ["A held pair flips once the strike current passes its static flip current, which a DC sweep "
                      "of a current drawn from the high stored net finds; the charge that the pulse carries above "
                      "that current equals the stored net's extracted capacitance times its swing. A pulse whose "
                      "peak equals the tail current is a bound on the critical charge, not its flip point.", ""]
        lines += ["| Net | Least charge (fC) | Sense | State | Holds at 50 fC |", "|---|---|---|---|---|"]
        for net, (charge, sense, case) in sorted(charges.items(), key=lambda item: item[0].lower()):
            lines.append(f"| {net} | {charge} | {sense} | {case} | {'yes' if holds(charge) else 'no'} |")

    lines += ["", f"## {6 if charges else 5}. Area", "",
              f"The cell is {width:.2f} um wide and {height:.2f} um high ({area:.1f} um2), a row cell on "
              "drecl_site (0.48 um by 42.00 um).", ""]
    return "\n".join(lines)


def outline(gds: Path) -> tuple:
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox_per_layer(layout.find_layer(189, 4))
    return box.width(), box.height()


def pdf(cell: str, text: str, gds: Path, path: Path):
    """One A4 page: the datasheet text beside a picture of the layout."""
    import matplotlib
    matplotlib.use("Agg")
    import klayout.lay as lay
    import matplotlib.pyplot as plt

    picture = path.with_suffix(".png")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit.kit_dir() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), 600, 1200)

    figure = plt.figure(figsize=(8.27, 11.69))
    figure.text(0.04, 0.97, cell, fontsize=16, weight="bold", va="top")
    kept = [line for line in text.splitlines()[2:] if not line.startswith("|---")]
    body = "\n".join(textwrap.fill(line, 150) if not line.startswith("|") else line for line in kept)
    figure.text(0.04, 0.93, body, fontsize=5.2, va="top", family="monospace", wrap=True)
    axes = figure.add_axes([0.62, 0.05, 0.36, 0.6])
    axes.imshow(plt.imread(picture))
    axes.axis("off")
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# entry
# ------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="drecl.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--values", default="build/signoff/drecl/spec/values.csv")
    parser.add_argument("--report", default="build/signoff/drecl/report.json")
    parser.add_argument("--out", default="build/datasheets")
    arguments = parser.parse_args(argv)

    values = read_values(arguments.values)
    rows = read_rows([ROOT / "signoff" / "drecl.limits.toml", ROOT / "signoff" / "drecl.toml"])
    identity = run_identity(arguments.report)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in arguments.cells:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        width, height = outline(gds)
        charges = None
        if any(name.startswith(cell.removeprefix("drecl_") + "_") and "qcrit" in name for name in rows):
            charges = read_charges(UPSET_DIR / f"{cell}.csv")
        text = markdown(cell, values, rows, identity, width * height, width, height, charges)
        (out / f"{cell}.md").write_text(text)
        pdf(cell, text, gds, out / f"{cell}.pdf")
        print(out / f"{cell}.md")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
