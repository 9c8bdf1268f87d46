import math

import pytest

from brimdll import runner

LOG_DONE = "settled = 7.0e-01\nRUN_DONE\n"


def test_result_read_as_number():
    assert runner.check(LOG_DONE, "rc", ["settled"]) == {"settled": pytest.approx(0.7)}


def test_run_that_ends_early_fails():
    with pytest.raises(runner.RunError, match="did not reach its end"):
        runner.check("settled = 7.0e-01\n", "rc", ["settled"])


def test_error_line_fails():
    log = "Error: measure  crossing  (WHEN) : out of interval\n" + LOG_DONE
    with pytest.raises(runner.RunError, match="reported"):
        runner.check(log, "rc", ["settled"])


def test_expected_error_line_can_be_allowed():
    log = "Error: measure  crossing  (WHEN) : out of interval\n" + LOG_DONE
    assert runner.check(log, "rc", ["settled"], allow=["crossing"]) == {"settled": 0.7}


def test_missing_result_fails():
    with pytest.raises(runner.RunError, match="missing"):
        runner.check(LOG_DONE, "rc", ["settled", "crossing"])


def test_garbled_result_fails():
    with pytest.raises(runner.RunError, match="not a number"):
        runner.check("settled = nan\nRUN_DONE\n", "rc", ["settled"])


def test_fill_puts_parameters_after_the_title(cases):
    deck = runner.fill(cases / "rc_step.sp", includes=["models.inc"], params={"level": 0.7},
                       csparams={"stop": 5e-9})
    lines = deck.splitlines()
    assert lines[0] == "* RC step for the runner tests"
    assert lines[1:5] == [".include models.inc", ".param level=0.7", ".param stop=5e-09",
                          ".csparam stop=5e-09"]


def test_missing_environment_fails(tmp_path):
    with pytest.raises(runner.RunError, match="SIGNOFF_DIR"):
        runner.bench_from_environment({"SIGNOFF_HEADER": "h"})


def test_ngspice_run(cases, tmp_path):
    deck = runner.fill(cases / "rc_step.sp", params={"level": 0.7}, csparams={"stop": 5e-9})
    values = runner.run(tmp_path, "rc", deck, ["settled", "crossing"])
    # an RC step at tau = 1 ns: 1 - exp(-5) at 5 ns, and half its level at ln 2 ns
    assert values["settled"] == pytest.approx(0.7 * (1 - math.exp(-5)), rel=1e-3)
    assert values["crossing"] == pytest.approx(0.693e-9, rel=0.02)


def test_ngspice_failed_measure_fails(cases, tmp_path):
    # stopped at 0.3 ns the RC step never reaches half its level
    deck = runner.fill(cases / "rc_step.sp", params={"level": 0.7}, csparams={"stop": 0.3e-9})
    with pytest.raises(runner.RunError):
        runner.run(tmp_path, "rc", deck, ["settled", "crossing"])


def test_processes_follow_the_cores_given():
    assert runner.processes({"OMP_NUM_THREADS": "3"}) == 3
    assert runner.processes({}) == 1


@pytest.mark.parametrize("text", ["two", "0", ""])
def test_garbled_core_count_fails(text):
    with pytest.raises(runner.RunError):
        runner.processes({"OMP_NUM_THREADS": text})


def test_cpu_minutes_count_an_ended_child():
    import subprocess
    import sys

    before = runner.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                    "while time.process_time() < end: pass"], check=True)
    assert runner.cpu_minutes() - before > 0.5 / 60
