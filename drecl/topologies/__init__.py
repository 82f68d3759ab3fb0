# ------------------------------------------------------------------------------
# __init__.py : cell topologies by name
# ------------------------------------------------------------------------------
from drecl.topologies import bias, buffer

TOPOLOGIES = {
    "bias":   bias,
    "buffer": buffer,
}


def topology(name: str):
    if name not in TOPOLOGIES:
        raise KeyError(f"topology {name} has no generator yet")
    return TOPOLOGIES[name]
