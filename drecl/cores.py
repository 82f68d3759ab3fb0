# ------------------------------------------------------------------------------
# cores.py : worker counts and shared simulation slots
# ------------------------------------------------------------------------------
import contextlib
import fcntl
import os
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
SLOT_DIR = ROOT / "build" / "cores"

# Sign-off starts several benches side by side, each a process with its own pool. Every ngspice run takes
# one slot, a lock file of SLOT_DIR, so all of them together hold no more runs than this process has cores.
# A lock goes with its file descriptor, so a killed run gives its slot back.
# A waiting run tries every slot in each round, since the holder of any one slot may run for many minutes
# (an upset search) while the others come free.
POLL_S = 0.05


def available() -> int:
    """Cores that this process may run on, from its affinity mask."""
    return max(1, len(os.sched_getaffinity(0)))


def workers(wanted: int = None) -> int:
    """A pool size: the cores this process may use, or fewer when fewer jobs are wanted."""
    count = available()
    return count if wanted is None else max(1, min(count, wanted))


def first_free(handles: list):
    """Lock and return the first handle whose slot is free, or None when every slot is held."""
    for handle in handles:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            continue
        return handle
    return None


@contextlib.contextmanager
def slot(folder: Path = None, count: int = None):
    """Hold one simulation slot for the duration of the block."""
    folder = Path(folder or SLOT_DIR)
    count = count or available()
    folder.mkdir(parents=True, exist_ok=True)
    handles = []
    try:
        handles = [open(folder / f"slot{index}", "a") for index in range(count)]
        while first_free(handles) is None:
            time.sleep(POLL_S)
        yield
    finally:
        for handle in handles:
            handle.close()
