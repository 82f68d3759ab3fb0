# ------------------------------------------------------------------------------
# study.py : device study through the kit's DRC and LVS
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
import inspect
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from drecl import cores, device_cells, devices, kit, thermal

# ------------------------------------------------------------------------------
# kit decks and run settings
# ------------------------------------------------------------------------------
KLAYOUT_TECH = kit.kit_dir() / "libs.tech" / "klayout" / "tech"
KIT_DRC      = KLAYOUT_TECH / "drc" / "run_drc.py"
KIT_LVS      = KLAYOUT_TECH / "lvs" / "run_lvs.py"

# The kit's DRC runs in one KLayout process. Split into parts, run_drc.py starts a process for each of its
# 38 rule tables, and on a device cell each start costs more than the checks: the 21 DRC runs of the study
# took about 4,400 CPU-s in two parts and 516 CPU-s in one, with the same markers in every report.

DRC_PARTS    = 1

PITCH_TOLERANCE_UM = 0.001
PITCH_RANGE        = range(2, kit.NX_MAX + 1)
OFF_GRID_UM        = kit.KIT_GRID_UM

DENSITY_NOTE = ("density not run (--no_density): a bare device cell fires only the density rules "
                "(M1.j, M2.j, ..., AFil.g, GFil.g, TM1.c, TM2.c), which judge a whole chip's fill, not a device")

GENERATORS = {"kit": "kit PCell", "ihp": "ihp-gdsfactory 2.0.1"}

TEXT_LAYER      = (63, 0)
HEATTRANS_LAYER = (51, 0)
SUBSTRATE_LAYER = (40, 0)
METAL1_PIN      = (device_cells.METAL1, device_cells.PIN_PURPOSE)
METAL2_PIN      = (device_cells.METAL2, device_cells.PIN_PURPOSE)
METAL1_DRAWING  = (device_cells.METAL1, 0)
SEGMENT_GAP_UM  = 2.0


class StudyError(RuntimeError):
    """A deck that could not run or a report that could not be read."""


# ------------------------------------------------------------------------------
# LVS log reader
# ------------------------------------------------------------------------------
LOG_HEADER = "# Logfile created on"
LOG_LINE   = re.compile(r"^\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : (?P<message>.*)$")
LOG_END    = "LVS Total Run time"
MATCH      = "INFO : Congratulations! Netlists match."
MISMATCH   = "ERROR : Netlists don't match"


@dataclass(frozen=True)
class LvsVerdict:
    status:  str
    reason:  str
    devices: tuple = ()

    @property
    def readable(self) -> bool:
        return self.status != "unreadable"

    @property
    def matched(self) -> bool:
        return self.status == "match"


def extracted_devices(netlist_path: Path) -> tuple:
    """Device lines inside the subcircuits of an extracted netlist; subcircuit calls are not devices."""
    found = []
    inside = False
    for line in Path(netlist_path).read_text(encoding="utf-8").splitlines():
        word = line.strip().split(" ", 1)[0].upper()
        if word == ".SUBCKT":
            inside = True
        elif word == ".ENDS":
            inside = False
        elif inside and word[:1].isalpha() and word[0] != "X":
            found.append(line.strip())
    return tuple(found)


def read_lvs(log_path: Path, netlist_path: Path, expected_devices: int = None) -> LvsVerdict:
    """The verdict written in the kit LVS log, checked against the extracted netlist."""
    log_path, netlist_path = Path(log_path), Path(netlist_path)
    if not log_path.is_file():
        return LvsVerdict("unreadable", f"no LVS log at {log_path}")
    try:
        lines = log_path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        return LvsVerdict("unreadable", f"{log_path} is not text: {error}")

    if not lines or not lines[0].startswith(LOG_HEADER):
        return LvsVerdict("unreadable", f"{log_path} does not start with the kit logger header")
    messages = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        parsed = LOG_LINE.match(line)
        if parsed is None:
            return LvsVerdict("unreadable", f"{log_path}:{number} is not a kit logger line: {line[:80]!r}")
        messages.append(parsed.group("message").strip())
    if not messages or not messages[-1].startswith(LOG_END):
        return LvsVerdict("unreadable", f"{log_path} stops before '{LOG_END}': the run was cut short")

    matches = sum(message == MATCH for message in messages)
    mismatches = sum(message == MISMATCH for message in messages)
    if matches + mismatches != 1:
        return LvsVerdict("unreadable", f"{log_path} holds {matches} match and {mismatches} mismatch verdicts")

    found = ()
    if netlist_path.is_file():
        found = extracted_devices(netlist_path)
    elif matches:
        return LvsVerdict("unreadable", f"no extracted netlist at {netlist_path}")

    if mismatches:
        return LvsVerdict("mismatch", "the kit LVS reports that the netlists don't match", found)

    # With --ignore_top_ports_mismatch the kit deck reports a match for a layout with no device at all.
    if not found:
        return LvsVerdict("empty", "the kit LVS reports a match but extracted no device", found)
    if expected_devices is not None and len(found) != expected_devices:
        return LvsVerdict("mismatch", f"the kit LVS reports a match but extracted {len(found)} devices, "
                                      f"expected {expected_devices}", found)
    return LvsVerdict("match", "the kit LVS reports that the netlists match", found)


# ------------------------------------------------------------------------------
# DRC report reader
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class DrcResult:
    rules:      dict
    categories: int
    report:     str

    @property
    def clean(self) -> bool:
        return not self.rules


def read_drc(run_dir: Path) -> DrcResult:
    """Rules that fired, with their marker counts, from the one lyrdb of a DRC run."""
    reports = sorted(Path(run_dir).glob("*.lyrdb"))
    if len(reports) != 1:
        raise StudyError(f"{run_dir}: expected one DRC report (.lyrdb), found {len(reports)}")

    database = rdb.ReportDatabase("drc")
    try:
        database.load(str(reports[0]))
    except RuntimeError as error:
        raise StudyError(f"{reports[0]}: the DRC report could not be read: {error}") from error
    categories = list(database.each_category())
    if not categories:
        raise StudyError(f"{reports[0]}: the DRC report holds no rule at all")

    rules = {}
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        if category is None:
            raise StudyError(f"{reports[0]}: a marker names no rule")
        # path() quotes a name holding a dot, such as 'M1.d', so the names are joined here
        names = []
        while category is not None:
            names.append(category.name())
            category = category.parent()
        rule = "/".join(reversed(names))
        rules[rule] = rules.get(rule, 0) + 1
    return DrcResult(dict(sorted(rules.items())), len(categories), reports[0].name)


def drc_console_problems(console: str, exit_status: int, result: DrcResult) -> list:
    """Reasons to distrust a DRC run whose report was read."""
    problems = []
    if "Total DRC Run time" not in console:
        problems.append("the DRC run did not reach its end")
    # run_drc.py logs a crashed rule table and goes on to merge the others, so its report looks complete.
    for line in console.splitlines():
        if "generated an exception" in line or line.startswith("Traceback"):
            problems.append(f"the DRC run crashed: {line.strip()[:120]}")
    if exit_status not in (0, 1):
        problems.append(f"run_drc.py exited with status {exit_status}")
    elif (exit_status == 1) == result.clean:
        problems.append(f"run_drc.py exited with status {exit_status} but its report holds {len(result.rules)} rules")
    return problems


# ------------------------------------------------------------------------------
# finger pitch
# ------------------------------------------------------------------------------
def pitch_check(gds: Path, expected_um: float = kit.FINGER_PITCH_UM, tolerance_um: float = PITCH_TOLERANCE_UM) -> dict:
    """The emitter pitch measured from EmWind and whether it lies within the tolerance of the expected pitch."""
    measured = devices.finger_pitch(gds)
    on_pitch = abs(measured - expected_um) <= tolerance_um + 1e-9
    return {"measured_um": measured, "expected_um": expected_um, "tolerance_um": tolerance_um, "on_pitch": on_pitch}


# ------------------------------------------------------------------------------
# geometry read from GDS
# ------------------------------------------------------------------------------
def read_gds(gds: Path):
    layout = kdb.Layout()
    layout.read(str(gds))
    if len(layout.top_cells()) != 1:
        raise StudyError(f"{gds}: expected one top cell, found {len(layout.top_cells())}")
    return layout, layout.top_cell()


def layer_name(info) -> str:
    return f"{info.layer}/{info.datatype}"


def texts(gds: Path, layer: tuple = TEXT_LAYER) -> list:
    layout, top = read_gds(gds)
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            found.append(shapes.shape().text_string)
        shapes.next()
    return sorted(found)


def drawn_layers(gds: Path) -> list:
    layout, top = read_gds(gds)
    drawn = [layout.get_info(index) for index in layout.layer_indexes()
             if not kdb.Region(top.begin_shapes_rec(index)).is_empty()]
    return sorted(layer_name(info) for info in drawn)


def window_sizes(gds: Path) -> list:
    return [[round(box.width(), 4), round(box.height(), 4)] for box in devices.emitter_windows(gds)]


def _polygons(layout, top, index) -> list:
    found = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            found.append(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return found


def drawing_faults(gds: Path) -> dict:
    """Per layer: vertices off the kit's 5 nm grid and shapes drawn twice."""
    layout, top = read_gds(gds)
    grid = round(OFF_GRID_UM / layout.dbu)
    faults = {}
    for index in layout.layer_indexes():
        polygons = _polygons(layout, top, index)
        off_grid = sum(1 for polygon in polygons for point in polygon.each_point_hull()
                       if point.x % grid or point.y % grid)
        keys = [str(polygon) for polygon in polygons]
        repeated = len(keys) - len(set(keys))
        if off_grid or repeated:
            faults[layer_name(layout.get_info(index))] = {"off_grid_vertices": off_grid, "repeated_shapes": repeated}
    return dict(sorted(faults.items()))


def compare_layers(reference_gds: Path, other_gds: Path) -> dict:
    """Layer-by-layer XOR of two devices, the other moved so that both first emitter windows share a centre."""
    reference_layout, reference_top = read_gds(reference_gds)
    other_layout, other_top = read_gds(other_gds)
    shift = devices.emitter_windows(reference_gds)[0].center() - devices.emitter_windows(other_gds)[0].center()
    move = kdb.ICplxTrans(kdb.DCplxTrans(shift).to_itrans(reference_layout.dbu))

    def regions(layout, top, moved):
        found = {}
        for index in layout.layer_indexes():
            region = kdb.Region(top.begin_shapes_rec(index))
            if not region.is_empty():
                found[layer_name(layout.get_info(index))] = region.transformed(move) if moved else region
        return found

    reference = regions(reference_layout, reference_top, False)
    other = regions(other_layout, other_top, True)
    dbu = reference_layout.dbu
    layers = {}
    for name in sorted(set(reference) | set(other)):
        difference = (reference.get(name, kdb.Region()) ^ other.get(name, kdb.Region())).merged()
        if difference.is_empty():
            continue
        pieces = sorted((polygon.bbox().to_dtype(dbu) for polygon in difference.each()),
                        key=lambda box: (box.left, box.bottom))
        widths = [round(min(box.width(), box.height()), 4) for box in pieces]
        layers[name] = {
            "only_in":      "reference" if name not in other else "other" if name not in reference else "both",
            "xor_area_um2": round(difference.area() * dbu * dbu, 6),
            "pieces":       len(pieces),
            "narrowest_um": min(widths),
            "widest_um":    max(widths),
            "first_pieces": [[round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)]
                             for box in pieces[:8]],
        }
    return {"shift_um": [round(shift.x, 4), round(shift.y, 4)], "layers": layers}


# ------------------------------------------------------------------------------
# study cases
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    device:           str
    variant:          str
    cell:             str
    ihp_function:     str
    ihp_params:       tuple
    segments:         int
    expected_devices: int
    kit:              bool = True
    slug:             str = ""

    @property
    def folder(self) -> str:
        return self.slug or self.cell


NPN_KIT_EMITTER = (("emitter_width", kit.NPN_EMITTER_WIDTH_UM), ("emitter_length", kit.NPN_EMITTER_LENGTH_UM))
RESISTOR_SIZE   = (("dx", 1.0), ("dy", 4.0))
TAP_SIZE        = (("width", 1.0), ("length", 1.0))
TAP_WIDE        = (("width", 2.0), ("length", 1.0))

# device, variant, kit cell, ihp-gdsfactory function and parameters, copies in series, extracted devices
CASES = [
    Case("npn13G2", "Nx=1",                "drecl_dev_npn13g2_nx1", "npn13G2", NPN_KIT_EMITTER + (("Nx", 1),), 1, 2),
    Case("npn13G2", "Nx=2",                "drecl_dev_npn13g2_nx2", "npn13G2", NPN_KIT_EMITTER + (("Nx", 2),), 1, 2),
    Case("npn13G2", "Nx=1, default width", "drecl_dev_npn13g2_nx1", "npn13G2", (("Nx", 1),),                   1, 2,
         kit=False, slug="drecl_dev_npn13g2_nx1_default"),
    Case("rppd",    "1 segment",           "drecl_dev_rppd",        "rppd",    RESISTOR_SIZE,                  1, 2),
    Case("rppd",    "2 segments",          "drecl_dev_rppd_s2",     "rppd",    RESISTOR_SIZE,                  2, 2),
    Case("rsil",    "1 segment",           "drecl_dev_rsil",        "rsil",    RESISTOR_SIZE,                  1, 2),
    Case("rsil",    "2 segments",          "drecl_dev_rsil_s2",     "rsil",    RESISTOR_SIZE,                  2, 2),
    Case("ptap1",   "1 um",                "drecl_dev_ptap1",       "ptap1",   TAP_SIZE,                       1, 1),
    Case("ptap1",   "2 um wide",           "drecl_dev_ptap1_w2",    "ptap1",   TAP_WIDE,                       1, 1),
    Case("ntap1",   "1 um",                "drecl_dev_ntap1",       "ntap1",   TAP_SIZE,                       1, 1),
    Case("ntap1",   "2 um wide",           "drecl_dev_ntap1_w2",    "ntap1",   TAP_WIDE,                       1, 1),
]


def microns(text: str) -> float:
    """A kit PCell length such as '4u' in um."""
    if not str(text).endswith("u"):
        raise StudyError(f"{text!r} is not a length in um")
    return float(str(text)[:-1])


# ------------------------------------------------------------------------------
# schematics in the form that the kit LVS reads
# ------------------------------------------------------------------------------
SUBSTRATE = "SUB"


def tie_line(form: str = "area") -> str:
    size = device_cells.TIE_UM
    if form == "area":
        return f"RT1 VEE {SUBSTRATE} ptap1 A={size * size:g}p P={4 * size:g}u"
    return f"RT1 VEE {SUBSTRATE} ptap1 w={size:g}u l={size:g}u"


def npn_forms(variant) -> dict:
    nx = variant.parameters()["Nx"]
    size = f"le={kit.NPN_EMITTER_LENGTH_UM:g}u we={kit.NPN_EMITTER_WIDTH_UM:g}u"
    forms = {
        "Q element, substrate net, ptap1 tie": [f"Q1 C B E {SUBSTRATE} npn13G2 {size} Nx={nx}", tie_line()],
        "X element":                          [f"XQ1 C B E {SUBSTRATE} npn13G2 {size} Nx={nx}", tie_line()],
        "tie given as w and l":               [f"Q1 C B E {SUBSTRATE} npn13G2 {size} Nx={nx}", tie_line("size")],
    }
    if nx > 1:
        forms["Nx=1 with m"] = [f"Q1 C B E {SUBSTRATE} npn13G2 {size} Nx=1 m={nx}", tie_line()]
    return forms


def resistor_forms(variant) -> dict:
    params = variant.parameters()
    model, width, length = variant.pcell, microns(params["w"]), microns(params["l"])
    segments = params["NumberOfSegments"]
    nets = ["PLUS"] + [f"MID{index}" for index in range(1, segments)] + ["MINUS"]
    size = f"w={width:g}u l={length:g}u b=0"

    def per_segment(pattern):
        return [pattern.format(index=index + 1, first=nets[index], second=nets[index + 1])
                for index in range(segments)]

    # xschem writes the resistance before the model; the kit reader replaces it with 0, so any value serves.
    forms = {
        "R element per segment":             per_segment(f"R{{index}} {{first}} {{second}} {SUBSTRATE} {model} {size}")
                                             + [tie_line()],
        "xschem $SUB= $[model] form":        per_segment(f"R{{index}} {{first}} {{second}} 1k $SUB={SUBSTRATE} "
                                                         f"$[{model}] {size} m=1") + [tie_line()],
        "X element per segment":             per_segment(f"XR{{index}} {{first}} {{second}} {SUBSTRATE} {model} {size}")
                                             + [tie_line()],
        "R element, body on VEE, no tie":    per_segment(f"R{{index}} {{first}} {{second}} VEE {model} {size}"),
    }
    if segments > 1:
        forms["R element, segments merged"] = [f"R1 PLUS MINUS {SUBSTRATE} {model} w={width:g}u "
                                               f"l={length * segments:g}u b=0", tie_line()]
    return forms


def tap_forms(variant) -> dict:
    params = variant.parameters()
    width, length = microns(params["w"]), microns(params["l"])
    net = variant.ports[0]
    body = SUBSTRATE if variant.pcell == "ptap1" else "WELL"
    area, perimeter = width * length, 2 * (width + length)
    return {
        "R element with A and P": [f"R1 {net} {body} {variant.pcell} A={area:g}p P={perimeter:g}u"],
        "R element with w and l": [f"R1 {net} {body} {variant.pcell} w={width:g}u l={length:g}u"],
    }


PROJECT_FORM = "project sign-off form"


def schematic_forms(variant) -> dict:
    """Every schematic form tried, the first being the one that the study uses."""
    if variant.pcell == "npn13G2":
        forms = npn_forms(variant)
    elif variant.pcell in ("rppd", "rsil"):
        forms = resistor_forms(variant)
    else:
        forms = tap_forms(variant)
    written = {name: "\n".join([f"* {variant.name} : {name}", f".SUBCKT {variant.name} {' '.join(variant.ports)}",
                                *lines, f".ENDS {variant.name}", ""])
               for name, lines in forms.items()}
    written[PROJECT_FORM] = device_cells.cdl(variant)
    return written


def study_schematic(variant) -> str:
    return next(iter(schematic_forms(variant).values()))


def slug(text: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


# ------------------------------------------------------------------------------
# ihp-gdsfactory cells
# ------------------------------------------------------------------------------
_ihp_cells = None


def ihp_cells():
    global _ihp_cells
    if _ihp_cells is None:
        import ihp

        ihp.PDK.activate()
        _ihp_cells = ihp.cells
    return _ihp_cells


def ihp_raw_gds(function: str, params: tuple, folder: Path) -> Path:
    """One ihp-gdsfactory device exactly as the generator draws it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = "_".join([function] + [f"{key}{value:g}" for key, value in params])
    path = folder / f"ihp_{slug(name)}.gds"
    getattr(ihp_cells(), function)(**dict(params)).write_gds(path)
    return path


def _boxes(layout, cell, layer) -> list:
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()),
                  key=lambda box: (box.bottom, box.left))


def _add_tie(layout, cell):
    """A kit ptap1 tie to the right of the device, labelled VEE, as the kit variants have."""
    tie_layout, tie_top = read_gds(devices.device_gds("ptap1", devices.tap_params(device_cells.TIE_UM,
                                                                                  device_cells.TIE_UM)))
    tie = layout.create_cell(tie_top.name)
    tie.copy_tree(tie_top)
    pin = _boxes(tie_layout, tie_top, METAL1_PIN)[0]
    offset = kdb.DVector(cell.dbbox().right + device_cells.TIE_GAP_UM, cell.dbbox().bottom)
    cell.insert(kdb.DCellInstArray(tie.cell_index(), kdb.DTrans(offset)))
    cell.flatten(True)
    device_cells._label(layout, cell, device_cells.METAL1, "VEE", pin.moved(offset))


def ihp_cell(case: Case, raw: Path, folder: Path) -> Path:
    """The ihp-gdsfactory device flattened into a top cell named as the kit variant, labelled the same way."""
    source_layout, source_top = read_gds(raw)
    layout = kdb.Layout()
    layout.dbu = source_layout.dbu
    top = layout.create_cell(case.cell)
    device = layout.create_cell(source_top.name)
    device.copy_tree(source_top)
    pitch = source_top.dbbox().width() + SEGMENT_GAP_UM
    for index in range(case.segments):
        top.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(kdb.DVector(index * pitch, 0))))
    top.flatten(True)

    metal1 = device_cells.METAL1
    if case.device == "npn13G2":
        pins = _boxes(layout, top, METAL1_PIN)
        emitter = _boxes(layout, top, METAL2_PIN)
        if len(pins) != 2 or len(emitter) != 1:
            raise StudyError(f"{raw}: expected two Metal1 pins and one Metal2 pin")
        device_cells._label(layout, top, metal1, "B", pins[0])
        device_cells._label(layout, top, metal1, "C", pins[-1])
        device_cells._label(layout, top, device_cells.METAL2, "E", emitter[0])
    elif case.device in ("rppd", "rsil"):
        pads = _boxes(layout, top, METAL1_PIN)
        if len(pads) != 2 * case.segments:
            raise StudyError(f"{raw}: expected {2 * case.segments} Metal1 pads, found {len(pads)}")
        bottom = sorted(pads[:case.segments], key=lambda box: box.left)
        upper = sorted(pads[case.segments:], key=lambda box: box.left)
        # series strap across the upper pads
        if case.segments > 1:
            strap = kdb.DBox(upper[0].left, upper[0].bottom, upper[-1].right, upper[0].top)
            top.shapes(layout.layer(*METAL1_DRAWING)).insert(strap)
            ends = [bottom[0], bottom[-1]]
        else:
            ends = [bottom[0], upper[0]]
        device_cells._label(layout, top, metal1, "MINUS", ends[0])
        device_cells._label(layout, top, metal1, "PLUS", ends[-1])
    else:
        # ihp-gdsfactory taps draw no pin shape, so the label sits on the Metal1 itself
        metal = _boxes(layout, top, METAL1_DRAWING)
        if len(metal) != 1:
            raise StudyError(f"{raw}: expected one Metal1 shape on the tap, found {len(metal)}")
        device_cells._label(layout, top, metal1, device_cells.by_name(case.cell).ports[0], metal[0])

    if "VEE" in device_cells.by_name(case.cell).ports and case.device != "ptap1":
        _add_tie(layout, top)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{case.cell}.gds"
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# deck runs
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Job:
    kind:     str
    key:      tuple
    command:  tuple
    run_dir:  Path
    console:  Path
    cell:     str = ""
    expected: int = None


def deck_python() -> str:
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not Path(python).is_file():
        raise StudyError("PYTHON_EXE does not name the interpreter that the kit's decks were written for")
    return python


def check_tools() -> str:
    """The version of the klayout executable that the kit's decks call."""
    for deck in (KIT_DRC, KIT_LVS):
        if not deck.is_file():
            raise StudyError(f"the kit deck {deck} is missing")
    deck_python()
    if shutil.which("klayout") is None:
        raise StudyError("the klayout executable that the kit's decks call is not on PATH")
    version = subprocess.run(["klayout", "-b", "-v"], capture_output=True, text=True).stdout.strip()
    if not version.startswith("KLayout"):
        raise StudyError(f"klayout -b -v answered {version!r}")
    return version


def drc_job(key: tuple, gds: Path, folder: Path) -> Job:
    run_dir = folder / "drc"
    command = (deck_python(), str(KIT_DRC), f"--path={gds}", f"--run_dir={run_dir}", f"--mp={DRC_PARTS}",
               "--no_density")
    return Job("drc", key, command, run_dir, folder / "drc_console.txt")


def lvs_job(key: tuple, gds: Path, schematic: Path, folder: Path, expected: int, options: tuple = ()) -> Job:
    run_dir = folder / "lvs"
    command = (deck_python(), str(KIT_LVS), f"--layout={gds}", f"--netlist={schematic}", f"--run_dir={run_dir}",
               "--run_mode=deep") + tuple(options)
    return Job("lvs", key, command, run_dir, folder / "lvs_console.txt", Path(gds).stem, expected)


def run_job(job: Job) -> dict:
    """One deck run in a fresh folder; the outcome is read from its reports, never from its exit status alone."""
    # A report left from an earlier run would stand in for one that this run failed to write.
    if job.run_dir.exists():
        shutil.rmtree(job.run_dir)
    job.run_dir.parent.mkdir(parents=True, exist_ok=True)
    outcome = {"command": list(job.command)}
    try:
        completed = subprocess.run(job.command, capture_output=True, text=True)
    except OSError as error:
        return {**outcome, "failure": f"{job.kind} could not start: {error}"}
    console = completed.stdout + completed.stderr
    job.console.write_text(console, encoding="utf-8")
    outcome["exit_status"] = completed.returncode

    if job.kind == "drc":
        try:
            result = read_drc(job.run_dir)
        except StudyError as error:
            return {**outcome, "failure": str(error)}
        problems = drc_console_problems(console, completed.returncode, result)
        outcome.update({"rules": result.rules, "categories": result.categories, "report": result.report})
        if problems:
            outcome["failure"] = "; ".join(problems)
        return outcome

    verdict = read_lvs(job.run_dir / f"{job.cell}.log", job.run_dir / f"{job.cell}_extracted.cir", job.expected)
    outcome.update({"verdict": verdict.status, "reason": verdict.reason, "extracted": list(verdict.devices)})
    if not verdict.readable:
        outcome["failure"] = verdict.reason
    elif completed.returncode != 0:
        outcome["failure"] = f"run_lvs.py exited with status {completed.returncode}"
    return outcome


def run_jobs(jobs: list) -> dict:
    # a DRC run splits into DRC_PARTS processes, so the pool holds that many fewer runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, cores.workers(len(jobs)) // DRC_PARTS)) as pool:
        futures = {job.key: pool.submit(run_job, job) for job in jobs}
        return {key: future.result() for key, future in futures.items()}


# ------------------------------------------------------------------------------
# claims about ihp-gdsfactory 2.0.1
# ------------------------------------------------------------------------------
def _claim(text: str, reproduced: bool, seen: str) -> dict:
    return {"claim": text, "outcome": "reproduced" if reproduced else "refuted", "seen": seen}


def judge_claims(records: dict, comparisons: dict) -> list:
    def record(cell, generator, default=False):
        case = next(case for case in CASES if case.cell == cell and (case.slug != "") == default)
        return records[(case.folder, generator)]

    claims = []
    default_width = inspect.signature(ihp_cells().npn13G2).parameters["emitter_width"].default
    claims.append(_claim("npn13G2 defaults to emitter_width=0.7", default_width == 0.7,
                         f"emitter_width defaults to {default_width}"))

    default = record("drecl_dev_npn13g2_nx1", "ihp", default=True)
    claims.append(_claim("at its defaults npn13G2 draws a 0.70 um by 0.90 um emitter",
                         default["emitter_windows"] == [[0.7, 0.9]],
                         f"EmWind width by height: {default['emitter_windows']}"))
    claims.append(_claim("at its defaults npn13G2 writes Ae=1*1*0.70*0.90", "Ae=1*1*0.70*0.90" in default["texts"],
                         f"TEXT 63/0: {default['texts']}"))

    heat = layer_name(kdb.LayerInfo(*HEATTRANS_LAYER))
    missing = {nx: comparisons[nx]["layers"].get(heat, {}).get("only_in") == "reference" for nx in comparisons}
    claims.append(_claim("at emitter_width=0.07 the HeatTrans layer is missing", all(missing.values()),
                         ", ".join(f"Nx={nx}: {heat} only in the kit PCell: {missing[nx]}" for nx in sorted(missing))))

    strips = {nx: sorted(name for name, layer in comparisons[nx]["layers"].items() if layer["narrowest_um"] <= 0.001)
              for nx in comparisons}
    claims.append(_claim("at emitter_width=0.07 a 1 nm strip differs from the kit PCell", any(strips.values()),
                         ", ".join(f"Nx={nx}: 1 nm XOR on {strips[nx] or 'no layer'}" for nx in sorted(strips))))

    off_grid = {}
    for nx in comparisons:
        faults = record(f"drecl_dev_npn13g2_nx{nx}", "ihp")["drawing_faults"]
        off_grid[nx] = sorted(name for name, fault in faults.items() if fault["off_grid_vertices"])
    metals = {"8/0", "10/0"}
    claims.append(_claim("at emitter_width=0.07 Metal1 and Metal2 are off the 5 nm grid",
                         all(metals <= set(layers) for layers in off_grid.values()),
                         ", ".join(f"Nx={nx}: off-grid vertices on {off_grid[nx] or 'no layer'}"
                                   for nx in sorted(off_grid))))

    explained = {heat} | {name for comparison in comparisons.values()
                          for name, layer in comparison["layers"].items() if layer["widest_um"] <= 0.001}
    others = {nx: sorted(set(comparisons[nx]["layers"]) - explained) for nx in comparisons}
    claims.append(_claim("otherwise npn13G2 at emitter_width=0.07 matches the kit PCell",
                         not any(others.values()),
                         ", ".join(f"Nx={nx}: other differing layers {others[nx] or 'none'}" for nx in sorted(others))))

    twice = record("drecl_dev_npn13g2_nx2", "ihp")["texts"].count("npn13G2")
    kit_twice = record("drecl_dev_npn13g2_nx2", "kit")["texts"].count("npn13G2")
    claims.append(_claim("npn13G2 writes the device text twice at Nx=2", twice == 2,
                         f"'npn13G2' on TEXT 63/0 at Nx=2: ihp-gdsfactory {twice}, kit PCell {kit_twice}"))

    taps = [case for case in CASES if case.device in ("ptap1", "ntap1")]
    tap_texts = {case.cell: record(case.cell, "ihp")["texts"] for case in taps}
    claims.append(_claim("ntap1 and ptap1 carry no well or sub! text", not any(tap_texts.values()),
                         ", ".join(f"{cell}: {found or 'no text'}" for cell, found in tap_texts.items())))

    substrate = layer_name(kdb.LayerInfo(*SUBSTRATE_LAYER))
    tap_layers = {(case.cell, generator): substrate in record(case.cell, generator)["layers"]
                  for case in taps for generator in GENERATORS}
    claims.append(_claim("ntap1 and ptap1 draw no Substrate layer",
                         not any(tap_layers[(case.cell, "ihp")] for case in taps),
                         ", ".join(f"{cell} {GENERATORS[generator]}: Substrate {'drawn' if drawn else 'absent'}"
                                   for (cell, generator), drawn in tap_layers.items())))

    fired = {case.cell: record(case.cell, "ihp")["drc"].get("rules", {}).get("M1.d", 0) for case in taps}
    claims.append(_claim("ntap1 and ptap1 fire M1.d", all(fired.values()),
                         ", ".join(f"{cell}: M1.d x{count}" for cell, count in fired.items())))
    return claims


# ------------------------------------------------------------------------------
# study
# ------------------------------------------------------------------------------
def build_records(out: Path) -> tuple:
    """Every cell of the study with its schematic, and the deck jobs that check them."""
    records, jobs = {}, []
    for case in CASES:
        variant = device_cells.by_name(case.cell)
        for generator in GENERATORS:
            if generator == "kit" and not case.kit:
                continue
            folder = out / generator / case.folder
            folder.mkdir(parents=True, exist_ok=True)
            if generator == "kit":
                raw = devices.device_gds(variant.pcell, variant.parameters(), out / "raw" / "kit")
                gds = device_cells.write_cell(variant, folder)
                parameters = {key: value for key, value in variant.params}
            else:
                raw = ihp_raw_gds(case.ihp_function, case.ihp_params, out / "raw" / "ihp")
                gds = ihp_cell(case, raw, folder)
                parameters = {key: value for key, value in case.ihp_params}
                if case.segments > 1:
                    parameters["series_copies"] = case.segments
            schematic = folder / f"{case.cell}.cdl"
            schematic.write_text(study_schematic(variant), encoding="utf-8")

            key = (case.folder, generator)
            joined = generator == "ihp" and case.segments > 1
            records[key] = {
                "device":          case.device,
                "generator":       GENERATORS[generator],
                "variant":         case.variant + (" (two cells joined on Metal1)" if joined else ""),
                "cell":            case.cell,
                "parameters":      parameters,
                "gds":             str(gds),
                "raw_gds":         str(raw),
                "texts":           texts(raw),
                "layers":          drawn_layers(raw),
                "drawing_faults":  drawing_faults(raw),
                "emitter_windows": window_sizes(raw) if case.device == "npn13G2" else [],
                "schematic":       study_schematic(variant).splitlines(),
            }
            jobs.append(drc_job(key + ("drc",), gds, folder))
            jobs.append(lvs_job(key + ("lvs",), gds, schematic, folder, case.expected_devices))
    return records, jobs


def build_forms(out: Path, records: dict) -> tuple:
    """LVS of the kit-PCell cells against every other schematic form."""
    forms, jobs = [], []
    for case in CASES:
        if not case.kit:
            continue
        variant = device_cells.by_name(case.cell)
        gds = Path(records[(case.folder, "kit")]["gds"])
        for index, (name, text) in enumerate(schematic_forms(variant).items()):
            entry = {"device": case.device, "variant": case.variant, "cell": case.cell, "form": name,
                     "schematic": text.splitlines(), "used_by_study": index == 0}
            if index:
                folder = out / "forms" / case.cell / slug(name)
                folder.mkdir(parents=True, exist_ok=True)
                schematic = folder / f"{case.cell}.cdl"
                schematic.write_text(text, encoding="utf-8")
                jobs.append(lvs_job((case.cell, name, "lvs"), gds, schematic, folder, case.expected_devices))
            forms.append(entry)
    return forms, jobs


def empty_layout(out: Path) -> tuple:
    """An empty top cell named as the Nx=2 npn cell, compared with its schematic in both port modes."""
    variant = device_cells.by_name("drecl_dev_npn13g2_nx2")
    folder = out / "empty"
    folder.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell(variant.name)
    gds = folder / f"{variant.name}.gds"
    layout.write(str(gds))
    schematic = folder / f"{variant.name}.cdl"
    schematic.write_text(study_schematic(variant), encoding="utf-8")

    modes = {"strict ports": (), "top ports ignored": ("--ignore_top_ports_mismatch",)}
    checks = [{"mode": mode, "cell": variant.name} for mode in modes]
    jobs = [lvs_job(("empty layout", mode, "lvs"), gds, schematic, folder / slug(mode), 2, options)
            for mode, options in modes.items()]
    return checks, jobs


def pitch_table(out: Path) -> dict:
    columns = {
        "kit PCell":                                lambda nx: devices.device_gds(
            "npn13G2", devices.npn13g2_params(nx), out / "pitch" / "kit"),
        "ihp-gdsfactory emitter_width=0.07":        lambda nx: ihp_raw_gds(
            "npn13G2", NPN_KIT_EMITTER + (("Nx", nx),), out / "pitch" / "ihp"),
        "ihp-gdsfactory default emitter_width":     lambda nx: ihp_raw_gds(
            "npn13G2", (("Nx", nx),), out / "pitch" / "ihp"),
    }
    rows = []
    for nx in PITCH_RANGE:
        row = {"Nx": nx}
        for column, build in columns.items():
            gds = build(nx)
            try:
                row[column] = pitch_check(gds)
            except ValueError as error:
                row[column] = {"measured_um": None, "on_pitch": False, "error": str(error)}
            row[column]["windows"] = len(devices.emitter_windows(gds))
        rows.append(row)
    return {"expected_um": kit.FINGER_PITCH_UM, "tolerance_um": PITCH_TOLERANCE_UM, "columns": list(columns),
            "rows": rows}


def thermal_study(out: Path) -> dict:
    """The npn13G2 thermal step; a card that cannot be read or a wave that cannot be fitted is a failure."""
    try:
        return thermal.run_study(out)
    except thermal.ThermalError as error:
        return {"failure": str(error), "failures": [str(error)]}


def run_study(out: Path) -> dict:
    klayout_version = check_tools()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    heating = thermal_study(out / "thermal")

    records, record_jobs = build_records(out)
    forms, form_jobs = build_forms(out, records)
    empty_checks, empty_jobs = empty_layout(out)

    comparisons = {}
    for nx in (1, 2):
        cell = f"drecl_dev_npn13g2_nx{nx}"
        comparisons[nx] = compare_layers(Path(records[(cell, "kit")]["raw_gds"]),
                                         Path(records[(cell, "ihp")]["raw_gds"]))
    pitches = pitch_table(out)

    # DRC first: it is the long run, and the short LVS runs fill the pool behind it.
    outcomes = run_jobs(sorted(record_jobs, key=lambda job: job.kind) + form_jobs + empty_jobs)

    failures = [f"npn13G2 thermal step: {failure}" for failure in heating["failures"]]
    for key, record in records.items():
        for kind in ("drc", "lvs"):
            record[kind] = outcomes[key + (kind,)]
            if "failure" in record[kind]:
                failures.append(f"{record['generator']} {record['cell']} {kind}: {record[kind]['failure']}")
    for entry in forms:
        key = (entry["cell"], entry["form"], "lvs")
        if entry["used_by_study"]:
            lvs = records[(entry["cell"], "kit")]["lvs"]
            entry["lvs"] = {"verdict": lvs.get("verdict", "not run"), "see": "the study's own kit PCell run"}
            continue
        entry["lvs"] = outcomes[key]
        if "failure" in entry["lvs"]:
            failures.append(f"form '{entry['form']}' of {entry['cell']}: {entry['lvs']['failure']}")

    for check in empty_checks:
        check["lvs"] = outcomes[("empty layout", check["mode"], "lvs")]
        if "failure" in check["lvs"]:
            failures.append(f"empty layout, {check['mode']}: {check['lvs']['failure']}")
        elif check["lvs"]["verdict"] == "match":
            failures.append(f"empty layout, {check['mode']}: the study read a match from a layout with no device")

    order = {case.folder: index for index, case in enumerate(CASES)}
    devices_first = {device: index for index, device in enumerate(dict.fromkeys(case.device for case in CASES))}
    ordered = [records[key] for key in sorted(records, key=lambda key: (
        devices_first[records[key]["device"]], list(GENERATORS).index(key[1]), order[key[0]]))]
    result = {
        "kit":                  str(kit.kit_dir()),
        "klayout":              klayout_version,
        "drc":                  {"deck": str(KIT_DRC), "parts": DRC_PARTS, "density": DENSITY_NOTE},
        "lvs":                  {"deck": str(KIT_LVS), "run_mode": "deep",
                                 "verdict_source": "the run's CELL.log and CELL_extracted.cir, never the exit status"},
        "records":              ordered,
        "schematic_forms":      forms,
        "empty_layout":         empty_checks,
        "npn_layer_comparison": {f"Nx={nx}": comparison for nx, comparison in comparisons.items()},
        "pitch":                pitches,
        "thermal":              heating,
        "failures":             failures,
    }
    if not failures:
        result["claims"] = judge_claims(records, comparisons)
    return result


# ------------------------------------------------------------------------------
# reports
# ------------------------------------------------------------------------------
LVS_WORDS = {"match": "match", "mismatch": "mismatch", "empty": "empty layout passed, not a match",
             "unreadable": "could not read"}


def drc_cell(record: dict) -> str:
    drc = record.get("drc", {})
    if "failure" in drc:
        return f"could not run: {drc['failure']}"
    if not drc.get("rules"):
        return "clean, density not run"
    return ", ".join(f"{rule} ({count})" for rule, count in drc["rules"].items())


def device_model(line: str) -> str:
    """The model of an extracted device line: its last word before the parameters."""
    return [word for word in line.split() if "=" not in word][-1]


def lvs_cell(record: dict) -> str:
    lvs = record.get("lvs", {})
    if "failure" in lvs:
        return f"could not read: {lvs['failure']}"
    verdict = LVS_WORDS.get(lvs.get("verdict"), "not run")
    if lvs.get("verdict") == "match":
        return verdict
    models = [device_model(line) for line in lvs.get("extracted", [])]
    return f"{verdict}; extracted {' + '.join(models) if models else 'no device'}"


def literal(text: str) -> str:
    return f"``{text}``"


def list_table(title: str, header: list, rows: list) -> list:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def rst_table(result: dict) -> str:
    rows = []
    for record in result["records"]:
        shown = ", ".join(literal(text) for text in record["texts"]) or "none"
        rows.append([record["device"], record["generator"], record["variant"], drc_cell(record), lvs_cell(record),
                     shown])
    lines = [".. Generated by drecl.study (python -m drecl.study). Edit the generator, not this file.", ""]
    lines += list_table("Devices through the kit's DRC (density not run) and LVS",
                        ["Device", "Generator", "Variant", "DRC", "LVS", "Device text (TEXT 63/0)"], rows)

    pitch = result["pitch"]
    pitch_rows = []
    for row in pitch["rows"]:
        cells = [str(row["Nx"])]
        for column in pitch["columns"]:
            check = row[column]
            if check["measured_um"] is None:
                cells.append(f"not measured: {check['error']}")
            else:
                cells.append(f"{check['measured_um']:.3f}" + ("" if check["on_pitch"] else " (off)"))
        pitch_rows.append(cells)
    title = (f"npn13G2 finger pitch from EmWind 33/0 in um, against {pitch['expected_um']:.3f} "
             f"within {pitch['tolerance_um']:.3f}")
    lines += list_table(title, ["Nx"] + pitch["columns"], pitch_rows)
    lines += thermal_tables(result["thermal"])
    return "\n".join(lines)


def thermal_tables(heating: dict) -> list:
    if "failure" in heating:
        return [f"npn13G2 thermal step not measured: {heating['failure']}", ""]
    cases = heating["cases"]
    card_rows = [[str(case["nx"]), f"{case['rth_k_per_w']:.0f}", f"{case['cth_j_per_k'] * 1e12:.3f}",
                  f"{case['cth_ngspice'] * 1e12:.3f}", f"{case['rth_cth_s'] * 1e9:.2f}",
                  f"{case['rth_cth_ngspice_s'] * 1e9:.2f}"] for case in cases]
    lines = list_table(f"npn13G2 thermal figures of the model card {heating['card']['model']} and as ngspice "
                       f"applies them",
                       ["Nx", "rth (K/W)", "cth of the card (pJ/K)", "cth in ngspice (pJ/K)", "rth x cth (ns)",
                        "rth x cth in ngspice (ns)"], card_rows)

    bench = heating["bench"]
    step_rows = []
    for case in cases:
        low, high = case["emitter_ma"]
        step_rows.append([str(case["nx"]), f"{low:g} to {high:g}",
                          f"{case['rise_before_k']:.2f} to {case['rise_after_k']:.2f}",
                          f"{case['power_rth_k']:.2f}", f"{1 + case['rise_error']:.4f}",
                          f"{case['tau_s'] * 1e9:.2f}", f"{case['tau_s'] / case['rth_cth_s']:.2f}",
                          f"{case['tau_s'] / case['rth_cth_ngspice_s']:.3f}", f"{case['loop_gain']:.4f}"])
    title = (f"npn13G2 thermal step at {bench['corner']}, collector {bench['collector_v']:g} V, base "
             f"{bench['base_v']:g} V, tau from the middle of the edge to 63.2 % of the step")
    lines += list_table(title, ["Nx", "Emitter current (mA)", "Temperature rise (K)", "P x rth after the step (K)",
                                "Rise / (P x rth)", "tau (ns)", "tau / (rth x cth)",
                                "tau / (rth x cth in ngspice)", "Electrothermal loop gain"], step_rows)
    return lines


def write_reports(result: dict, out: Path):
    out = Path(out)
    (out / "results.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n", encoding="utf-8")
    (out / "device_study_table.rst").write_text(rst_table(result), encoding="utf-8")


def main(argv: list = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m drecl.study",
                                     description="device study through the kit's DRC and LVS")
    parser.add_argument("--out", type=Path, default=Path("build") / "study", help="folder for the runs and reports")
    args = parser.parse_args(argv)

    try:
        result = run_study(args.out)
    except StudyError as error:
        print(f"drecl.study: {error}", file=sys.stderr)
        return 2
    write_reports(result, args.out)

    print(rst_table(result))
    for failure in result["failures"]:
        print(f"drecl.study: FAILED {failure}", file=sys.stderr)
    return 1 if result["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
