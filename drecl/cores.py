# ------------------------------------------------------------------------------
# cores.py : worker counts and shared simulation slots
# ------------------------------------------------------------------------------
import contextlib
import fcntl
import itertools
import os
import threading
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
SLOT_DIR = ROOT / "build" / "cores"

# Sign-off starts several benches side by side, each a process with its own pool. Every ngspice run takes
# one slot, a lock file of SLOT_DIR, so all of them together hold no more runs than this process has cores.
# A lock goes with its file descriptor, so a killed run gives its slot back.
_TURN      = itertools.count()
_TURN_LOCK = threading.Lock()


def available() -> int:
    """Cores that this process may run on, from its affinity mask."""
    return max(1, len(os.sched_getaffinity(0)))


def workers(wanted: int = None) -> int:
    """A pool size: the cores this process may use, or fewer when fewer jobs are wanted."""
    count = available()
    return count if wanted is None else max(1, min(count, wanted))


@contextlib.contextmanager
def slot(folder: Path = None, count: int = None):
    """Hold one simulation slot for the duration of the block."""
    folder = Path(folder or SLOT_DIR)
    count = count or available()
    folder.mkdir(parents=True, exist_ok=True)
    handles = []
    try:
        held = None
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            handles.append(handle)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                continue
            held = handle
            break

        # every slot is busy: wait on one, in turn, so waiting threads spread over the slots
        if held is None:
            with _TURN_LOCK:
                index = next(_TURN) % count
            held = handles[index]
            fcntl.flock(held, fcntl.LOCK_EX)
        yield
    finally:
        for handle in handles:
            handle.close()
