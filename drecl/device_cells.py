# ------------------------------------------------------------------------------
# device_cells.py : labelled single-device cells for the device study
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from drecl import devices, kit

PIN_PURPOSE  = 2
TEXT_PURPOSE = 25
METAL1, METAL2 = 8, 10
TIE_UM       = 1.0
TIE_GAP_UM   = 0.5


@dataclass(frozen=True)
class Variant:
    name:   str
    pcell:  str
    params: tuple
    ports:  tuple
    lines:  tuple

    def parameters(self) -> dict:
        return dict(self.params)


def _npn(nx: int) -> Variant:
    params = devices.npn13g2_params(nx)
    line = f"Q1 C B E VEE npn13G2 le={kit.NPN_EMITTER_LENGTH_UM}u we={kit.NPN_EMITTER_WIDTH_UM}u Nx={nx}"
    return Variant(f"drecl_dev_npn13g2_nx{nx}", "npn13G2", tuple(params.items()), ("C", "B", "E", "VEE"), (line,))


def _resistor(model: str, segments: int) -> Variant:
    width, length = 1.0, 4.0
    params = {"w": devices.um(width), "l": devices.um(length), "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": devices.um(2.0)}
    if model == "rppd":
        params["b"] = 0
    nets = ["PLUS"] + [f"MID{index}" for index in range(1, segments)] + ["MINUS"]
    lines = tuple(f"XR{index + 1} {nets[index]} {nets[index + 1]} VEE {model} w={width:g}u l={length:g}u b=0"
                  for index in range(segments))
    suffix = "" if segments == 1 else f"_s{segments}"
    return Variant(f"drecl_dev_{model}{suffix}", model, tuple(params.items()), ("PLUS", "MINUS", "VEE"), lines)


def _tap(model: str, count: int) -> Variant:
    width = 1.0 * count
    params = {"w": devices.um(width), "l": devices.um(1.0)}
    net = "VEE" if model == "ptap1" else "VCC"
    suffix = "" if count == 1 else f"_w{count}"
    return Variant(f"drecl_dev_{model}{suffix}", model, tuple(params.items()), (net,), ())


VARIANTS = [
    _npn(1), _npn(2),
    _resistor("rppd", 1), _resistor("rppd", 2),
    _resistor("rsil", 1), _resistor("rsil", 2),
    _tap("ptap1", 1), _tap("ptap1", 2),
    _tap("ntap1", 1), _tap("ntap1", 2),
]


def by_name(name: str) -> Variant:
    for variant in VARIANTS:
        if variant.name == name:
            return variant
    raise KeyError(name)


# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------
def _label(layout, cell, layer, text, box):
    for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
        index = layout.layer(layer, purpose)
        cell.shapes(index).insert(kdb.DText(text, kdb.DTrans(box.center().x, box.center().y)))


def _resistor_ends(layout, cell, pins: list) -> list:
    """Head pins that share their Metal1 with no other head: the two ends of a series chain."""
    metal = kdb.Region(cell.begin_shapes_rec(layout.layer(METAL1, 0))).merged()
    ends = []
    for pin in pins:
        probe = kdb.Region(pin.to_itype(layout.dbu))
        piece = metal.interacting(probe)
        shared = [other for other in pins if other != pin and not piece.interacting(
            kdb.Region(other.to_itype(layout.dbu))).is_empty()]
        if not shared:
            ends.append(pin)
    if len(ends) != 2:
        raise RuntimeError(f"{cell.name}: found {len(ends)} resistor ends, expected 2")
    return sorted(ends, key=lambda box: (box.left, box.bottom))


def write_cell(variant: Variant, folder: Path) -> Path:
    """The kit PCell flattened into a top cell, with each terminal labelled on its metal."""
    source = devices.device_gds(variant.pcell, variant.parameters())
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.name = variant.name

    pins = sorted((shape.dbbox() for shape in cell.shapes(layout.layer(METAL1, PIN_PURPOSE)).each()),
                  key=lambda box: (box.bottom, box.left))
    if variant.pcell == "npn13G2":
        emitter = [shape.dbbox() for shape in cell.shapes(layout.layer(METAL2, 0)).each()]
        _label(layout, cell, METAL1, "B", pins[0])
        _label(layout, cell, METAL1, "C", pins[-1])
        _label(layout, cell, METAL2, "E", emitter[0])
    elif variant.pcell in ("rppd", "rsil"):
        ends = _resistor_ends(layout, cell, pins)
        _label(layout, cell, METAL1, "MINUS", ends[0])
        _label(layout, cell, METAL1, "PLUS", ends[-1])
    else:
        _label(layout, cell, METAL1, variant.ports[0], pins[0])

    # substrate tie beside a device that has a VEE terminal
    if "VEE" in variant.ports and variant.pcell != "ptap1":
        tie_gds = devices.device_gds("ptap1", devices.tap_params(TIE_UM, TIE_UM))
        tie_layout = kdb.Layout()
        tie_layout.read(str(tie_gds))
        tie = layout.create_cell(tie_layout.top_cell().name)
        tie.copy_tree(tie_layout.top_cell())
        outline = cell.dbbox()
        offset = kdb.DVector(outline.right + TIE_GAP_UM, outline.bottom)
        cell.insert(kdb.DCellInstArray(tie.cell_index(), kdb.DTrans(offset)))
        cell.flatten(True)
        tie_pin = kdb.DBox(0.14, 0.14, TIE_UM - 0.14, TIE_UM - 0.14).moved(offset)
        _label(layout, cell, METAL1, "VEE", tie_pin)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{variant.name}.gds"
    layout.write(str(path))
    return path


def write_schematic(variant: Variant, folder: Path) -> Path:
    path = Path(folder) / f"{variant.name}.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl(variant))
    return path


def cdl(variant: Variant) -> str:
    lines = [f"* {variant.name} : one {variant.pcell} as the wrapper places it",
             f".SUBCKT {variant.name} {' '.join(variant.ports)}", *variant.lines, f".ENDS {variant.name}", ""]
    return "\n".join(lines)
