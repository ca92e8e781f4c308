import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import flow_report as fr  # noqa: E402

STA_OUTPUT = """[INFO RCX-0443] 640 nets finished
FLOW_STA setup_slack_ns = 0.4901
FLOW_STA hold_slack_ns = 0.1123
FLOW_STA capture_setup_slack_ns = 6.2150
FLOW_STA capture_hold_slack_ns = 0.2031
"""


def test_capture_slacks_known_answer():
    assert fr.capture_slacks(STA_OUTPUT) == {"setup": pytest.approx(6.215), "hold": pytest.approx(0.2031)}


def test_capture_lines_leave_the_design_slacks_alone():
    assert fr.sta_slacks(STA_OUTPUT) == {"setup": pytest.approx(0.4901), "hold": pytest.approx(0.1123)}


@pytest.mark.parametrize("text", [
    "",
    "FLOW_STA setup_slack_ns = 0.49\nFLOW_STA hold_slack_ns = 0.11\n",
    "FLOW_STA capture_setup_slack_ns = 6.2\n",
    "FLOW_STA capture_setup_slack_ns = \nFLOW_STA capture_hold_slack_ns = 0.2\n",
    "FLOW_STA capture_setup_slack_ns = 6.2.1\nFLOW_STA capture_hold_slack_ns = 0.2\n",
    "FLOW_STA capture_setup_slack_ns = inf\nFLOW_STA capture_hold_slack_ns = 0.2\n",
    "FLOW_STA capture_setup_slack_ns = 1e30\nFLOW_STA capture_hold_slack_ns = 0.2\n",
    STA_OUTPUT + "FLOW_STA capture_hold_slack_ns = 0.3\n",
    "FLOW_STA error: no capture path from the Gray count\n",
])
def test_missing_or_garbled_capture_slack_fails(text):
    with pytest.raises(fr.FlowReportError):
        fr.capture_slacks(text)
