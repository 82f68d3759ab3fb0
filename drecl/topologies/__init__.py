# ------------------------------------------------------------------------------
# __init__.py : cell topologies by name
# ------------------------------------------------------------------------------
from drecl.topologies import bias, buffer, latch, mux2

TOPOLOGIES = {
    "bias":   bias,
    "buffer": buffer,
    "latch":  latch,
    "mux2":   mux2,
}


def topology(name: str):
    if name not in TOPOLOGIES:
        raise KeyError(f"topology {name} has no generator yet")
    return TOPOLOGIES[name]
