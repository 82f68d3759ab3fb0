# ------------------------------------------------------------------------------
# test_steptime.py : wall and CPU time of build steps
# ------------------------------------------------------------------------------
import sys

import pytest

from drecl import steptime
from drecl.steptime import Step, StepTimeError

# A grandchild burns a fixed amount of work and prints its own CPU time, so the step's figure has a second
# measurement to agree with.
BURN = ("import resource\n"
        "total = 0\n"
        "for number in range(6_000_000):\n"
        "    total += number * number\n"
        "usage = resource.getrusage(resource.RUSAGE_SELF)\n"
        "print(usage.ru_utime + usage.ru_stime)\n")


def test_a_step_counts_the_cpu_time_of_its_grandchildren(tmp_path, capfd):
    log = tmp_path / "steps.tsv"
    child = f"import subprocess, sys; subprocess.run([sys.executable, '-c', {BURN!r}])"
    step = steptime.run_step("burn", [sys.executable, "-c", child], log)
    own = float(capfd.readouterr().out.strip().splitlines()[-1])
    assert step.status == 0
    assert own > 0.05
    assert own <= step.cpu <= own + 1.0
    assert step.cpu >= 0.8 * own


def test_a_failed_step_is_logged_with_its_status(tmp_path):
    log = tmp_path / "steps.tsv"
    step = steptime.run_step("fails", [sys.executable, "-c", "raise SystemExit(3)"], log)
    assert step.status == 3
    assert steptime.read_steps(log)[0].status == 3


def test_the_total_adds_every_step():
    steps = [Step("first", 10.0, 100.0, 20.0, 0), Step("second", 5.0, 40.0, 0.0, 0)]
    lines = steptime.table(steps)
    total = lines[-1].split()
    assert total[:5] == ["total", "15", "140", "20", "2.7"]


def test_a_step_name_with_a_tab_is_refused(tmp_path):
    with pytest.raises(StepTimeError, match="without tabs"):
        steptime.run_step("a\tb", [sys.executable, "-c", "pass"], tmp_path / "steps.tsv")


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(StepTimeError, match="no step was timed"):
        steptime.read_steps(tmp_path / "none.tsv")


def test_an_empty_log_fails(tmp_path):
    log = tmp_path / "steps.tsv"
    log.write_text("")
    with pytest.raises(StepTimeError, match="no step was timed"):
        steptime.read_steps(log)


@pytest.mark.parametrize("line", ["pytest\t12.0\t30.0\t1.0", "pytest\t12.0\tmany\t1.0\t0",
                                  "pytest\t12.0\t-3.0\t1.0\t0"])
def test_a_garbled_line_fails(tmp_path, line):
    log = tmp_path / "steps.tsv"
    log.write_text(f"views\t1.0\t2.0\t0.5\t0\n{line}\n")
    with pytest.raises(StepTimeError, match="line 2"):
        steptime.read_steps(log)


def test_the_command_line_fails_on_a_garbled_log(tmp_path, capsys):
    log = tmp_path / "steps.tsv"
    log.write_text("views 1.0 2.0\n")
    assert steptime.main(["table", "--log", str(log)]) == 2
    assert "garbled" in capsys.readouterr().err


def test_the_bench_line_is_never_a_figure():
    line = steptime.own_cpu_line("bench")
    assert line.startswith("# CPU time of the bench: user ")
    assert "=" not in line
