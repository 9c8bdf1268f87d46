import pytest

from brimdll import cputime


def write(folder, relative, text):
    path = folder / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def run(tmp_path):
    write(tmp_path, "spec/lock/tt/command.log", "residual_ps = 2.0\ncpu_minutes = 20.5\n")
    write(tmp_path, "spec/lock/ss/command.log", "cpu_minutes = 1.0\ncpu_minutes = 30.25\n")
    write(tmp_path, "spec/logic/command.log", "failures = 0\ncpu_minutes = 4\n")
    write(tmp_path, "faults/tspc23-modulus-stage/run/spec/divider/ss/command.log",
          "count_errors = 3\ncpu_minutes = 2.5\n")
    write(tmp_path, "faults/tspc23-modulus-stage/patch.log", "patching file\n")
    return tmp_path


def test_rows_and_group_totals(run):
    rows = cputime.collect(run)
    assert ("spec", "", "lock", "ss", 30.25) in rows
    assert ("spec", "", "logic", "-", 4.0) in rows
    assert ("faults", "tspc23-modulus-stage", "divider", "ss", 2.5) in rows
    assert cputime.totals(rows) == {"spec": 54.75, "faults": 2.5}
    assert "total spec: 54.8 CPU-minutes (budget 180)" in cputime.report(rows)


def test_missing_figure_fails(run):
    write(run, "spec/duty/ff/command.log", "duty_min_pct = 48\n")
    with pytest.raises(cputime.CpuTimeError, match="no cpu_minutes"):
        cputime.collect(run)


@pytest.mark.parametrize("value", ["lots", "-3"])
def test_garbled_figure_fails(run, value):
    write(run, "spec/duty/ff/command.log", f"cpu_minutes = {value}\n")
    with pytest.raises(cputime.CpuTimeError):
        cputime.collect(run)


def test_run_without_bench_logs_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1
