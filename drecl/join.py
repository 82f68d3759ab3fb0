# ------------------------------------------------------------------------------
# join.py : level rule where one cell's output meets another's input
# ------------------------------------------------------------------------------
from pathlib import Path

from drecl.spec import load_spec
from drecl.topologies import topology
from drecl.topologies.stage import LevelError

ROOT = Path(__file__).resolve().parent.parent


def port_level(cell: str, port: str, cells: Path = ROOT / "cells") -> tuple:
    """The stated level of a port and whether the cell drives it."""
    generator = topology(load_spec(Path(cells) / f"{cell}.yaml").topology)
    if port not in generator.PORTS:
        raise LevelError(f"{cell} has no port {port}")
    if port not in generator.LEVELS:
        raise LevelError(f"{cell}.{port} has no stated level")
    return generator.LEVELS[port], port in generator.FUNCTION


def check_join(driver: str, output: str, receiver: str, pin: str, cells: Path = ROOT / "cells"):
    """Refuse an output joined to an input of the other level, or a join that is not output to input."""
    output_level, driven = port_level(driver, output, cells)
    input_level, received = port_level(receiver, pin, cells)
    if not driven:
        raise LevelError(f"{driver}.{output} is not an output")
    if received:
        raise LevelError(f"{receiver}.{pin} is not an input")
    if output_level != input_level:
        raise LevelError(f"{driver}.{output} drives level {output_level} and {receiver}.{pin} takes level "
                         f"{input_level}")
