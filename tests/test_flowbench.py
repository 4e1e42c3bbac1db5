import pytest

from retrim import flowbench
from retrim.flowbench import FlowError

DRC = """  violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
  violation type: Metal Spacing
    srcs: net3 PIN/VPWR
    bbox = ( 3.0, 4.0 ) - ( 3.1, 4.1 ) on Layer met2
"""

REPORT = """OpenROAD 26Q2
[INFO ANT-0002] Found 0 net violations.
setup_slack_ns 5.1342
hold_slack_ns -0.0210
antenna_violations 3
"""


def test_route_violations_are_counted():
    assert flowbench.route_violations(DRC) == 2
    assert flowbench.route_violations("") == 0


def test_report_figures_keep_their_sign():
    found = flowbench.read_report(REPORT)
    assert found == {"setup_slack_ns": 5.1342, "hold_slack_ns": -0.021, "antenna_violations": 3}


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(FlowError):
        flowbench.read_report(REPORT.replace("hold_slack_ns -0.0210\n", ""))
    with pytest.raises(FlowError):
        flowbench.read_report(REPORT.replace("5.1342", "INF?"))
    with pytest.raises(FlowError):
        flowbench.read_report(REPORT + "setup_slack_ns 1.0\n")
