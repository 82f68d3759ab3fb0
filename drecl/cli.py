# ------------------------------------------------------------------------------
# cli.py : drecl command line
# ------------------------------------------------------------------------------
import argparse
import sys

from drecl.spec import SpecError, load_spec


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="drecl")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="load and validate specifications")
    check.add_argument("specs", nargs="+")
    build = commands.add_parser("build", help="write every view of each cell")
    build.add_argument("specs", nargs="+")
    build.add_argument("--out", default=None)
    build.add_argument("--no-lef", action="store_true")
    arguments = parser.parse_args(argv)

    # refuse every bad specification before anything is written
    try:
        for path in arguments.specs:
            load_spec(path)
    except SpecError as error:
        print(error, file=sys.stderr)
        return 2
    if arguments.command == "check":
        return 0

    from drecl.build import build_cell

    for path in arguments.specs:
        written = build_cell(path, arguments.out, lef=not arguments.no_lef)
        print(f"{path}: " + " ".join(str(value) for value in written.values()))
    return 0
