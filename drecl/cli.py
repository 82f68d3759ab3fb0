# ------------------------------------------------------------------------------
# cli.py : drecl command line
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from drecl import cores
from drecl.spec import SpecError, load_spec
from drecl.topologies import topology


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="drecl")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="load and validate specifications")
    check.add_argument("specs", nargs="+")
    build = commands.add_parser("build", help="write every view of each cell")
    build.add_argument("specs", nargs="+")
    build.add_argument("--out", default=None)
    build.add_argument("--no-lef", action="store_true")
    characterise = commands.add_parser("characterise", help="Liberty of every cell at one corner")
    characterise.add_argument("specs", nargs="+")
    characterise.add_argument("--corner", required=True)
    characterise.add_argument("--out", default=None)
    characterise.add_argument("--workers", type=int, default=cores.available())
    model = commands.add_parser("verilog", help="Verilog models with delays from a Liberty file")
    model.add_argument("specs", nargs="+")
    model.add_argument("--liberty", required=True)
    model.add_argument("--out", default=None)
    netlist = commands.add_parser("block", help="structural Verilog of a block")
    netlist.add_argument("block")
    netlist.add_argument("--out", default=None)
    cells = commands.add_parser("device-cells", help="labelled single-device cells of the device study")
    cells.add_argument("--out", default="build/device_cells")
    rails = commands.add_parser("rails", help="rail current and drop of a placed DEF, or (pitch BLOCK) the strap pitch")
    rails.add_argument("targets", nargs="+", metavar="DEF | pitch BLOCK")
    rails.add_argument("--cells", default=None, help="folder of cell specifications")
    rails.add_argument("--lef", default=None, help="folder of cell LEFs")
    rails.add_argument("--technology", default=None, help="technology LEF")
    arguments = parser.parse_args(argv)

    if arguments.command == "rails":
        from drecl import rails as check

        return check.command(arguments.targets, Path(arguments.cells or check.CELLS),
                             Path(arguments.lef or check.CELL_LEFS), Path(arguments.technology or check.TECHNOLOGY))

    if arguments.command == "device-cells":
        from drecl import device_cells

        for variant in device_cells.VARIANTS:
            print(device_cells.write_cell(variant, arguments.out))
            device_cells.write_schematic(variant, arguments.out)
        return 0

    if arguments.command == "block":
        return write_block(arguments.block, arguments.out)

    # refuse bad specifications and misplaced input levels before anything is written
    try:
        for path in arguments.specs:
            spec = load_spec(path)
            topology(spec.topology).schematic(spec)
    except (SpecError, ValueError) as error:
        print(error, file=sys.stderr)
        return 2
    if arguments.command == "check":
        return 0

    from drecl import build

    if arguments.command == "characterise":
        print(build.characterise_corner(arguments.specs, arguments.corner, arguments.out, arguments.workers))
        return 0
    if arguments.command == "verilog":
        for path in arguments.specs:
            print(build.verilog_model(path, arguments.liberty, arguments.out))
        return 0

    build_cell = build.build_cell
    for path in arguments.specs:
        written = build_cell(path, arguments.out, lef=not arguments.no_lef)
        print(f"{path}: " + " ".join(str(value) for value in written.values()))
    if not arguments.no_lef:
        print(build.write_site(arguments.out))
    return 0


def write_block(path: str, out: str | None) -> int:
    from drecl import block
    from drecl.build import build_dir

    out = Path(out) if out else build_dir() / "block" / f"{Path(path).stem}.v"
    try:
        print(block.write_block(path, out))
    except (SpecError, ValueError) as error:
        print(error, file=sys.stderr)
        return 2
    return 0
