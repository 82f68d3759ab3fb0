# ------------------------------------------------------------------------------
# kit.py : SG13G2 facts shared by the generators
# ------------------------------------------------------------------------------
import os
from pathlib import Path

# npn13G2 emitter and multiplier range
NPN_EMITTER_WIDTH_UM  = 0.07
NPN_EMITTER_LENGTH_UM = 0.90
NX_MIN                = 1
NX_MAX                = 10
FINGER_PITCH_UM       = 1.85

# grids
KIT_GRID_UM  = 0.005
PORT_GRID_UM = 0.002
PIN_GRID_UM  = 0.01

# library rules of the hardening section
PAIR_SPACING_MIN_UM    = 2.5
STORAGE_SPACING_MIN_UM = 4.0


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    return pdk_root() / "ihp-sg13g2"


def check_nx(nx, where: str) -> int:
    """Refuse an Nx outside the range that the kit's npn13G2 model accepts."""
    if isinstance(nx, bool) or not isinstance(nx, int):
        raise ValueError(f"{where}: Nx must be a whole number from {NX_MIN} to {NX_MAX}, got {nx!r}")
    if nx < NX_MIN or nx > NX_MAX:
        raise ValueError(f"{where}: Nx = {nx} is outside the kit's range {NX_MIN} to {NX_MAX}")
    return nx
