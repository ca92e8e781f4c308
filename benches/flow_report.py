"""Readers of the flow's reports and of the timing script's output; a missing or garbled report raises."""

import json
import math
import pathlib
import re


class FlowReportError(Exception):
    """A report is missing, garbled or inconsistent."""


DRC_METRIC = "detailedroute__route__drc_errors"
STA_LINE = re.compile(r"^FLOW_STA (setup|hold)_slack_ns = (\S+)\s*$", re.MULTILINE)
CAPTURE_LINE = re.compile(r"^FLOW_STA capture_(setup|hold)_slack_ns = (\S+)\s*$", re.MULTILINE)


def _read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_drc_metric(metrics_json):
    """Violations after the last detailed-route iteration, from the route step's metrics (5_2_route.json)."""
    text = _read(metrics_json)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{metrics_json} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowReportError(f"{metrics_json} has no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{metrics_json}: {DRC_METRIC} is {value!r}, not a count")
    return value


def route_drc_report(report):
    """Violations listed in detailed route's final DRC report (5_route_drc.rpt; empty when clean)."""
    text = _read(report)
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowReportError(f"{report} is not empty but lists no violation: garbled")
    return count


def route_violations(metrics_json, report):
    """The final route's DRC count, where the metrics and the report agree."""
    from_metric = route_drc_metric(metrics_json)
    from_report = route_drc_report(report)
    if from_metric != from_report:
        raise FlowReportError(f"route violations disagree: {from_metric} in {metrics_json}, "
                              f"{from_report} in {report}")
    return from_metric


def _slacks(output, pattern, what):
    """{'setup': ns, 'hold': ns} from the lines that pattern picks out, each given exactly once."""
    found = {}
    for kind, value in pattern.findall(output):
        if kind in found:
            raise FlowReportError(f"{what}{kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowReportError(f"{what}{kind} slack {value!r} is not a number") from None
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowReportError(f"{what}{kind} slack {value!r} is not a slack")
        found[kind] = number
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowReportError(f"no {what}{kind} slack in the STA output")
    return found


def sta_slacks(output):
    """{'setup': ns, 'hold': ns} from the output of benches/flow_sta.tcl, each given exactly once."""
    return _slacks(output, STA_LINE, "")


def capture_slacks(output):
    """Worst setup and hold slack of the paths from the Gray count's flip-flops to the column's capture
    registers, from the output of benches/flow_sta.tcl."""
    return _slacks(output, CAPTURE_LINE, "capture ")
