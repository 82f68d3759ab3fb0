# ------------------------------------------------------------------------------
# test_cores.py : pool sizes, simulation slots and runs on one core
# ------------------------------------------------------------------------------
import fcntl
import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from drecl import cores, spice
from drecl.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
ONE_CORE = min(os.sched_getaffinity(0))

SHORT_DECK = """* one resistor divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
let half = v(b)
echo half = $&half
echo drecl_done = 1
.endc
.end
"""

# ngspice quits before the deck's last line, as a run cut short would
CUT_DECK = """* a run that ends early
V1 a 0 1
R1 a 0 1k
.control
op
quit
echo drecl_done = 1
.endc
.end
"""



def on_one_core(code: str) -> subprocess.CompletedProcess:
    """Python code in a child process whose affinity mask holds one core."""
    prologue = f"import os; os.sched_setaffinity(0, {{{ONE_CORE}}}); import sys; sys.path.insert(0, {str(ROOT)!r}); "
    return subprocess.run([sys.executable, "-c", prologue + code], capture_output=True, text=True, cwd=ROOT)


# ------------------------------------------------------------------------------
# pool sizes
# ------------------------------------------------------------------------------
def test_pool_size_follows_an_affinity_mask_of_one_core():
    result = on_one_core("from drecl import cores; print(cores.available(), cores.workers(), cores.workers(4))")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "1", "1"]


def test_pool_size_is_the_mask_or_the_jobs_whichever_is_fewer():
    count = len(os.sched_getaffinity(0))
    assert cores.available() == count
    assert cores.workers(1) == 1
    assert cores.workers(count + 5) == count
    assert cores.workers(0) == 1


# ------------------------------------------------------------------------------
# slots
# ------------------------------------------------------------------------------
def test_a_second_run_waits_for_the_only_slot(tmp_path):
    held = threading.Event()
    release = threading.Event()
    order = []

    def first():
        with cores.slot(tmp_path, 1):
            order.append("first in")
            held.set()
            release.wait()
            order.append("first out")

    def second():
        held.wait()
        with cores.slot(tmp_path, 1):
            order.append("second in")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    held.wait()

    # the second thread is blocked on the lock until the first lets go
    assert order == ["first in"]
    release.set()
    for thread in threads:
        thread.join()
    assert order == ["first in", "first out", "second in"]


def test_two_slots_hold_two_runs_at_once(tmp_path):
    inside = threading.Barrier(2)

    def run():
        with cores.slot(tmp_path, 2):
            inside.wait()

    threads = [threading.Thread(target=run) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not inside.broken


def test_a_slot_is_given_back_after_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        with cores.slot(tmp_path, 1):
            raise RuntimeError("a failed run")
    with cores.slot(tmp_path, 1):
        pass


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
def test_a_run_that_ngspice_ends_early_still_fails(ngspice, tmp_path):
    with pytest.raises(SimulationError, match="ended before its last line"):
        spice.run(CUT_DECK, tmp_path / "cut")


def test_a_bench_given_one_core_finishes(ngspice, tmp_path):
    code = (f"from pathlib import Path; from drecl import spice; "
            f"print(spice.run({SHORT_DECK!r}, Path({str(tmp_path / 'one')!r}))['half'])")
    result = on_one_core(code)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.strip()) == pytest.approx(0.5, rel=1e-6)



def test_a_waiting_run_takes_whichever_slot_comes_free(tmp_path):
    """A long run on one slot must not hold back a run that can take another."""
    handles = [open(tmp_path / f"slot{index}", "a") for index in range(2)]
    others = [open(tmp_path / f"slot{index}", "a") for index in range(2)]
    try:
        for other in others:
            fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
        assert cores.first_free(handles) is None
        others[1].close()
        assert cores.first_free(handles) is handles[1]
    finally:
        for handle in handles + others:
            handle.close()
