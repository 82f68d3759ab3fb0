# ------------------------------------------------------------------------------
# build.py : every view of one cell from its specification
# ------------------------------------------------------------------------------
import os
import subprocess
import tempfile
from pathlib import Path

from drecl import verilog
from drecl.spec import load_spec
from drecl.topologies import topology

ROOT = Path(__file__).resolve().parent.parent


def build_dir() -> Path:
    return Path(os.environ.get("DRECL_BUILD", "build"))


def write_atomic(path: Path, text: str):
    """Write through a temporary file so that a failed step leaves no half-written view."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, suffix=".part") as handle:
        handle.write(text)
    Path(handle.name).replace(path)


# ------------------------------------------------------------------------------
# GDS from the gdsfactory source
# ------------------------------------------------------------------------------
def gds_from_source(source: str, name: str, path: Path):
    import gdsfactory as gf

    namespace = {}
    exec(compile(source, f"{name}.py", "exec"), namespace)
    component = namespace[name]()
    partial = path.with_name(path.stem + ".part.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    component.write_gds(partial)
    partial.replace(path)


# ------------------------------------------------------------------------------
# LEF through Magic
# ------------------------------------------------------------------------------
def lef_from_gds(name: str, gds: Path, lef: Path, power: dict, signal: dict):
    magicrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    with tempfile.TemporaryDirectory(prefix="drecl_lef_") as folder:
        env = dict(os.environ, DRECL_CELL=name, DRECL_GDS=str(gds.resolve()),
                   DRECL_LEF=str(Path(folder) / f"{name}.lef"),
                   DRECL_POWER=" ".join(f"{net}:{use}" for net, use in power.items()),
                   DRECL_SIGNAL=" ".join(f"{net}:{direction}" for net, direction in signal.items()))
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(ROOT / "magic" / "lef.tcl")],
            cwd=folder, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
        )
        written = Path(folder) / f"{name}.lef"
        if result.returncode != 0 or not written.exists():
            raise RuntimeError(f"{name}: Magic wrote no LEF\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        lef.parent.mkdir(parents=True, exist_ok=True)
        lef.with_suffix(".part").write_text(obstruction_widths(written.read_text(), gds))
        lef.with_suffix(".part").replace(lef)


# ------------------------------------------------------------------------------
# site and obstruction rule widths
# ------------------------------------------------------------------------------
SITE_NAME   = "drecl_site"
OBS_METALS  = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def site_lef() -> str:
    from drecl.slice import HEIGHT_UM, PITCH_UM

    return "\n".join([
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {PITCH_UM:.3f} BY {HEIGHT_UM:.3f} ;",
        f"END {SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


def write_site(out: Path = None) -> Path:
    path = Path(out or build_dir()) / "lef" / f"{SITE_NAME}.lef"
    write_atomic(path, site_lef())
    return path


def widest_metal(gds: Path, layer: tuple) -> float:
    """Width of the widest part of a metal, in um: the largest width whose half still leaves some of the merged
    shapes when they are shrunk by it."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*layer)
    if index is None:
        return 0.0
    region = kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    if region.is_empty():
        return 0.0
    low, high = 0, max(region.bbox().width(), region.bbox().height())
    while high - low > 1:
        middle = (low + high) // 2
        if region.sized(-(middle // 2)).is_empty():
            high = middle
        else:
            low = middle
    # widths are drawn on the 5 nm grid, so the search lands on it
    return round(round(low * layout.dbu / 0.005) * 0.005, 3)


def obstruction_widths(text: str, gds: Path) -> str:
    """Each OBS metal of a Magic abstract with DESIGNRULEWIDTH of the widest metal under it, so that a router
    keeps the spacing that wide metal needs."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "OBS")
    except StopIteration:
        return text
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if words[:1] == ["END"]:
            break
        if len(words) == 3 and words[0] == "LAYER" and words[1] in OBS_METALS and words[2] == ";":
            width = widest_metal(gds, OBS_METALS[words[1]])
            indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
            lines[index] = f"{indent}LAYER {words[1]} DESIGNRULEWIDTH {width:.3f} ;"
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def port_directions(generator) -> dict:
    """Signal ports and their LEF direction; VB is an input of every cell but the bias cell."""
    directions = {}
    for port in generator.PORTS:
        if port in ("VCC", "VEE"):
            continue
        directions[port] = "output" if port in generator.FUNCTION or port in getattr(generator, "DRIVES", ()) else "input"
    return directions


# ------------------------------------------------------------------------------
# one cell
# ------------------------------------------------------------------------------
def build_cell(spec_path: Path, out: Path = None, lef: bool = True) -> dict:
    spec = load_spec(spec_path)
    out = Path(out or build_dir())
    generator = topology(spec.topology)
    relative = Path(spec_path).as_posix()

    circuit = generator.schematic(spec)
    canvas = generator.layout(spec)
    source = canvas.source(relative)

    paths = {
        "cdl":        out / "cdl" / f"{spec.name}.cdl",
        "gdsfactory": out / "gdsfactory" / f"{spec.name}.py",
        "gds":        out / "gds" / f"{spec.name}.gds",
        "lef":        out / "lef" / f"{spec.name}.lef",
    }
    write_atomic(paths["cdl"], circuit.cdl(relative))
    write_atomic(paths["gdsfactory"], source)
    gds_from_source(source, spec.name, paths["gds"])
    if lef:
        lef_from_gds(spec.name, paths["gds"], paths["lef"], {"VCC": "POWER", "VEE": "GROUND"},
                     port_directions(generator))
    return paths


# ------------------------------------------------------------------------------
# Liberty and Verilog
# ------------------------------------------------------------------------------
def outline_area(gds: Path) -> float:
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    boundary = layout.find_layer(189, 4)
    if boundary is None:
        raise RuntimeError(f"{gds}: no prBoundary outline")
    box = layout.top_cell().dbbox_per_layer(boundary)
    return round(box.width() * box.height(), 4)


def characterise_corner(spec_paths: list, corner_name: str, out: Path = None, workers: int = 1) -> Path:
    from drecl import characterise, liberty, spice

    out = Path(out or build_dir())
    corner = spice.corners()[corner_name]
    tables, functions, latches, flipflops = [], {}, {}, {}
    for spec_path in spec_paths:
        spec = load_spec(spec_path)
        generator = topology(spec.topology)
        drives = getattr(generator, "DRIVES", ())
        if not generator.FUNCTION and not drives:
            continue
        netlist = out / "extracted" / f"{spec.name}.spice"
        if not netlist.exists():
            raise RuntimeError(f"{netlist} is missing: run signoff extract first")
        if generator.FUNCTION:
            cell = characterise.characterise(spec.name, generator, netlist, corner, out / "characterise", workers)
        else:
            cell = characterise.characterise_supply(spec.name, generator, netlist, corner, out / "characterise")
        cell.drives = list(drives)
        cell.area_um2 = outline_area(out / "gds" / f"{spec.name}.gds")
        tables.append(cell)
        functions[spec.name] = generator.FUNCTION
        if hasattr(generator, "LATCH"):
            latches[spec.name] = generator.LATCH
        if hasattr(generator, "FLIPFLOP"):
            flipflops[spec.name] = generator.FLIPFLOP
    name = f"drecl_{corner_name}"
    path = out / "lib" / corner_name / f"{name}.lib"
    write_atomic(path, liberty.library(name, corner_name, corner.vdd, corner.temp, tables, functions, latches,
                                             flipflops))

    # simulator warnings of every run
    for line in spice.warning_lines():
        print(line)
    return path


def verilog_model(spec_path: Path, liberty_path: Path, out: Path = None) -> Path:
    spec = load_spec(spec_path)
    out = Path(out or build_dir())
    path = out / "verilog" / f"{spec.name}.v"
    write_atomic(path, verilog.model(spec.name, topology(spec.topology), liberty_path))
    return path
