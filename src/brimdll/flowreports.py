"""Figures read from the reports of the logic's OpenROAD flow and of its OpenSTA runs."""

import json
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class FlowReportError(ValueError):
    pass


def time_unit_ns(text):
    """Nanoseconds in one time unit of an OpenSTA session, from the output of report_units."""
    units = re.findall(rf"^\s*time\s+({NUMBER})\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if len(units) != 1:
        raise FlowReportError(f"{len(units)} time unit lines from report_units, expected 1")
    scale, prefix = units[0]
    return float(scale) * TIME_UNITS_NS[prefix]


def worst_slacks_ns(text):
    """Worst setup and hold slack in ns of one OpenSTA run (report_units, report_worst_slack).

    Each of "worst slack max" and "worst slack min" must appear exactly once with a finite
    number, since a run with no constrained path prints INF and that is not a pass.
    """
    unit = time_unit_ns(text)
    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowReportError(f"{len(found)} 'worst slack {kind}' lines, expected 1")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowReportError(f"worst slack {kind} is '{found[0]}', not a number")
        slacks[name] = float(found[0]) * unit
    return slacks["setup"], slacks["hold"]


def router_violations(log_text, drc_text):
    """DRC violations that the detailed router left, from its log and its DRC report.

    The log's last "Number of violations" follows the router's last iteration, and the report
    holds one "violation type" entry for each violation left. The two must agree, and the log
    must show that detailed routing completed.
    """
    if "Complete detail routing" not in log_text:
        raise FlowReportError("the detailed router's log does not show a completed routing")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowReportError("no 'Number of violations' line in the detailed router's log")
    left = int(counts[-1])
    entries = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if entries != left:
        raise FlowReportError(f"the DRC report holds {entries} violations, the log {left}")
    return left


def final_metrics(text):
    """Standard cells, core area in um2 and utilisation in % of the routed design.

    They come from the flow's final metrics JSON. The cell count holds every placed standard
    cell (taps, ties and buffers included) but no filler.
    """
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError("metrics are not a JSON object")
    values = {}
    for key in ("finish__design__instance__count__stdcell", "finish__design__core__area",
                "finish__design__instance__utilization"):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise FlowReportError(f"metric {key} is {value!r}, not a positive number")
        values[key] = value
    cells = values["finish__design__instance__count__stdcell"]
    if cells != int(cells):
        raise FlowReportError(f"cell count {cells} is not a whole number")
    utilization = values["finish__design__instance__utilization"]
    if utilization > 1:
        raise FlowReportError(f"utilisation {utilization} is over 1")
    return {"cells": int(cells), "core_area_um2": float(values["finish__design__core__area"]),
            "utilization_pct": 100.0 * utilization}
