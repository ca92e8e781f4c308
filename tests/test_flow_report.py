import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import flow_report as fr  # noqa: E402


# Route violations: the route step's metrics and the final DRC report

def write_metrics(path, value):
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 267,
                                "detailedroute__route__drc_errors": value}))
    return path


DRC_TWO = """violation type: Short
    srcs: net:_123_ net:_456_
    bbox = ( 10.1, 20.2 ) - ( 10.5, 20.4 ) on Layer met1
violation type: Metal Spacing
    srcs: net:_7_ obs:PIN
    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met2
"""


def test_clean_route_is_zero(tmp_path):
    metrics = write_metrics(tmp_path / "5_2_route.json", 0)
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert fr.route_violations(metrics, report) == 0


def test_violations_are_counted(tmp_path):
    metrics = write_metrics(tmp_path / "5_2_route.json", 2)
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC_TWO)
    assert fr.route_drc_report(report) == 2
    assert fr.route_violations(metrics, report) == 2


def test_metric_and_report_must_agree(tmp_path):
    metrics = write_metrics(tmp_path / "5_2_route.json", 0)
    report = tmp_path / "5_route_drc.rpt"
    report.write_text(DRC_TWO)
    with pytest.raises(fr.FlowReportError, match="disagree"):
        fr.route_violations(metrics, report)


def test_missing_drc_report_fails(tmp_path):
    metrics = write_metrics(tmp_path / "5_2_route.json", 0)
    with pytest.raises(fr.FlowReportError, match="missing"):
        fr.route_violations(metrics, tmp_path / "5_route_drc.rpt")


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("Segmentation fault (core dumped)\n")
    with pytest.raises(fr.FlowReportError, match="garbled"):
        fr.route_drc_report(report)


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(fr.FlowReportError, match="missing"):
        fr.route_drc_metric(tmp_path / "5_2_route.json")


def test_metrics_without_the_count_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__wirelength": 1234}))
    with pytest.raises(fr.FlowReportError, match="no detailedroute__route__drc_errors"):
        fr.route_drc_metric(path)


@pytest.mark.parametrize("text", ["{\"detailedroute__route__drc_errors\": ", "not json at all"])
def test_truncated_metrics_fail(tmp_path, text):
    path = tmp_path / "5_2_route.json"
    path.write_text(text)
    with pytest.raises(fr.FlowReportError, match="not JSON"):
        fr.route_drc_metric(path)


@pytest.mark.parametrize("value", [-1, 1.5, "0", None, True])
def test_metric_that_is_no_count_fails(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": value}))
    with pytest.raises(fr.FlowReportError, match="not a count"):
        fr.route_drc_metric(path)


# Slacks from benches/flow_sta.tcl

STA_OUTPUT = """[INFO RCX-0443] 607 nets finished
FLOW_STA setup_slack_ns = 0.4901
FLOW_STA hold_slack_ns = -0.0123
"""


def test_slacks_known_answer():
    assert fr.sta_slacks(STA_OUTPUT) == {"setup": pytest.approx(0.4901), "hold": pytest.approx(-0.0123)}


def test_missing_hold_slack_fails():
    with pytest.raises(fr.FlowReportError, match="no hold slack"):
        fr.sta_slacks("FLOW_STA setup_slack_ns = 0.49\n")


def test_empty_output_fails():
    with pytest.raises(fr.FlowReportError, match="no setup slack"):
        fr.sta_slacks("")


def test_error_output_fails():
    with pytest.raises(fr.FlowReportError):
        fr.sta_slacks("FLOW_STA error: no constrained path\n")


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "1e30", "0.4.9"])
def test_unparsed_slack_fails(value):
    with pytest.raises(fr.FlowReportError):
        fr.sta_slacks(f"FLOW_STA setup_slack_ns = {value}\nFLOW_STA hold_slack_ns = 0.1\n")


def test_slack_printed_twice_fails():
    with pytest.raises(fr.FlowReportError, match="twice"):
        fr.sta_slacks(STA_OUTPUT + "FLOW_STA setup_slack_ns = 0.3\n")


# The bench itself stops before the flow when its setting is missing

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "flow.py")
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


@pytest.mark.parametrize("signoff_dir", [None, "/nonexistent/flow"])
def test_bench_without_signoff_dir_fails(signoff_dir):
    import subprocess
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir:
        env["SIGNOFF_DIR"] = signoff_dir
    result = subprocess.run([sys.executable, BENCH], cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert " = " not in result.stdout
