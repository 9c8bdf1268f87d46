import pytest

from brimdll.firmware_log import FirmwareLogError, parse_run


def read(cases, name):
    return (cases / name).read_text()


def test_a_clean_run_of_the_ss_set(cases):
    run = parse_run(read(cases, "firmware_ss.txt"), "ss")
    assert [case.name for case in run.cases][:2] == ["reset", "search_n16_250mhz"]
    assert len(run.cases) == 9
    assert run.failures == []
    assert all(case.passed for case in run.cases)
    search = run.cases[1]
    assert (search.band, search.lock_us, search.sim_us) == (7, 1.670, 2.180)
    assert search.calls == [("brimdll_configure", "ok", "ok"), ("brimdll_lock", "ok", "ok")]
    relock = next(case for case in run.cases if case.name == "relock_reference_low")
    assert relock.status == 0x03
    assert ("brimdll_relock(absent)", "timeout", "timeout") in relock.calls
    uncovered = run.cases[-1]
    assert (uncovered.name, uncovered.band, uncovered.lock_us) == ("uncovered_low", 0, None)


def test_failed_checks_and_simulator_errors_are_counted(cases):
    run = parse_run(read(cases, "firmware_tt_uncovered.txt"), "tt")
    assert len(run.cases) == 9
    failed = [case.name for case in run.cases if not case.passed]
    assert failed == ["uncovered_high"]
    checks = [line for line in run.failures if not line.startswith("simulator: ")]
    assert len(checks) == 5
    assert checks[0] == "uncovered_high: brimdll_lock returned ok, expected no_band"
    assert checks[-1] == "model: 25 assertion failures"
    assert len(run.failures) - len(checks) == 25


@pytest.mark.parametrize("name", ["firmware_truncated.txt", "firmware_garbled.txt", "firmware_totals.txt",
                                  "firmware_verdict.txt", "empty.txt"])
def test_a_broken_run_is_refused(cases, name):
    with pytest.raises(FirmwareLogError):
        parse_run(read(cases, name), "ss")


def test_another_set_is_refused(cases):
    with pytest.raises(FirmwareLogError):
        parse_run(read(cases, "firmware_ss.txt"), "tt")


def test_a_stopped_harness_is_refused():
    text = "CASE ss reset\nERROR ss reset: run limit of 2000 us reached\n"
    with pytest.raises(FirmwareLogError, match="stopped"):
        parse_run(text, "ss")
