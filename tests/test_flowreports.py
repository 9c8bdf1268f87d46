import pytest

from brimdll.flowreports import (FlowReportError, final_metrics, router_violations,
                                 time_unit_ns, worst_slacks_ns)
from conftest import CASES


def text(name):
    return (CASES / name).read_text()


def test_slacks_in_ps_come_back_in_ns():
    setup, hold = worst_slacks_ns(text("flow_sta_slow.log"))
    assert setup == pytest.approx(1.143657, abs=1e-9)
    assert hold == pytest.approx(-0.024136, abs=1e-9)


def test_slacks_in_ns_stay_in_ns():
    assert time_unit_ns(text("flow_sta_ns.log")) == 1.0
    assert worst_slacks_ns(text("flow_sta_ns.log")) == pytest.approx((0.250, 0.012))


@pytest.mark.parametrize("name", ["flow_sta_unconstrained.log", "flow_sta_cut.log", "empty.txt"])
def test_slack_report_without_two_numbers_fails(name):
    with pytest.raises(FlowReportError):
        worst_slacks_ns(text(name))


def test_slacks_without_units_fail():
    body = "\n".join(line for line in text("flow_sta_slow.log").splitlines()
                     if "time 1ps" not in line)
    with pytest.raises(FlowReportError):
        worst_slacks_ns(body)


def test_router_violations_of_the_last_iteration():
    assert router_violations(text("flow_route.log"), text("flow_route_drc.rpt")) == 2


def test_router_clean_with_an_empty_report():
    log = text("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert router_violations(log, "") == 0


def test_router_log_and_report_must_agree():
    with pytest.raises(FlowReportError):
        router_violations(text("flow_route.log"), "")


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "empty.txt"])
def test_router_log_unfinished_or_empty_fails(name):
    with pytest.raises(FlowReportError):
        router_violations(text(name), "")


def test_final_metrics():
    metrics = final_metrics(text("flow_metrics.json"))
    assert metrics["cells"] == 1654
    assert metrics["core_area_um2"] == pytest.approx(425.503)
    assert metrics["utilization_pct"] == pytest.approx(45.8847)


@pytest.mark.parametrize("name", ["flow_metrics_no_area.json", "flow_metrics_cut.json",
                                  "empty.txt"])
def test_final_metrics_missing_or_garbled_fail(name):
    with pytest.raises(FlowReportError):
        final_metrics(text(name))
