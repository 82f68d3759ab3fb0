# ------------------------------------------------------------------------------
# __init__.py : sign-off command benches of the CML cells
# ------------------------------------------------------------------------------
import argparse
import sys

from drecl import measure, spice
from drecl.bench import bias, edges, headroom, upset
from drecl.bench.frame import from_environment
from drecl.steptime import own_cpu_line

# ------------------------------------------------------------------------------
# bench kinds
# ------------------------------------------------------------------------------
KINDS = {
    "cell":          edges.cell_bench,
    "divider":       edges.divider_bench,
    "headroom":      headroom.headroom_bench,
    "bias":          bias.bias_bench,
    "bias-headroom": bias.bias_headroom,
    "upset":         upset.upset_bench,
    "upset-row":     upset.row_bench,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="drecl.bench")
    parser.add_argument("kind", choices=list(KINDS))
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        setting = from_environment()
        figures = KINDS[arguments.kind](arguments.cell, setting)
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print("\n".join([*spice.warning_lines(), own_cpu_line("bench")]))
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join([*spice.warning_lines(), own_cpu_line("bench")]))
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
