# ------------------------------------------------------------------------------
# test_flow.py : failed block steps stop the flow and leave no results
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from drecl import block

ROOT    = Path(__file__).resolve().parent.parent
CELLS   = sorted(path.stem for path in (ROOT / "cells").glob("*.yaml"))
NETLIST = "drecl_block.v"
RESULTS = [f"drecl_block.{suffix}" for suffix in ("odb", "def", "spef", "lef", "gds")]


@pytest.fixture
def inputs(tmp_path):
    """A copy of the block's abstracts and its netlist, for a case to break."""
    shutil.copytree(ROOT / "lef", tmp_path / "lef")
    block.write_block(ROOT / "blocks" / "drecl_block.yaml", tmp_path / NETLIST)
    return tmp_path


def flow(inputs: Path, **settings) -> subprocess.CompletedProcess:
    """make block on the copied inputs, with the views taken as built."""
    lefs = " ".join(str(inputs / "lef" / f"{cell}.lef") for cell in CELLS)
    command = ["make", "--no-print-directory", "-o", "views", "block",
               f"BLOCK={inputs / 'block'}", f"BLOCK_NETLIST={inputs / NETLIST}",
               f"SITE_LEF={inputs / 'lef' / 'drecl_site.lef'}", f"BLOCK_LEFS={lefs}"]
    environment = os.environ | {name: str(value) for name, value in settings.items()}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def assert_stopped(result: subprocess.CompletedProcess, inputs: Path, *messages: str):
    output = result.stdout + result.stderr
    assert result.returncode != 0, output[-2000:]
    for message in messages:
        assert re.search(message, output), f"{message!r} not in\n{output[-2000:]}"
    block = inputs / "block"
    assert not [name for name in RESULTS if (block / name).exists()]
    assert not list(block.glob("run.*"))


# ------------------------------------------------------------------------------
# failed steps
# ------------------------------------------------------------------------------
def test_placement_over_full_core_stops(inputs):
    # two rows of 213.12 um (two strap pitches) hold 426.24 um of the block's 512.16 um of cells, the divider
    # (154.08 um) included
    result = flow(inputs, BLOCK_CORE_WIDTH=213.12)
    assert_stopped(result, inputs, r"\[ERROR GPL-0301\] Utilization [0-9.]+ % exceeds 100%")


def test_route_with_violations_left_stops(inputs):
    # A single pass of the detailed router leaves violations for later passes on a core narrower than the
    # block's own (355.2 um against 374.4 um), where the wide cells leave the router less room.
    result = flow(inputs, BLOCK_ROUTE_PASSES=1, BLOCK_CORE_WIDTH=355.2)
    assert_stopped(result, inputs, r"Number of violations = [1-9][0-9]*\.",
                   r"detailed_route left [1-9][0-9]* violations")


def test_missing_lef_stops(inputs):
    (inputs / "lef" / "drecl_mux2_x1.lef").unlink()
    result = flow(inputs)
    assert_stopped(result, inputs, r"\[ERROR ORD-0001\] \S*drecl_mux2_x1\.lef does not exist")
