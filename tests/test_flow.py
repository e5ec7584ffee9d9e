import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "flow.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# detailed routing

def test_route_clean():
    assert flow.drt_violations(case("flow_route_clean.log")) == 0


def test_route_last_iteration_counts():
    # the first iteration left 56
    assert flow.drt_violations(case("flow_route_left.log")) == 3


def test_route_unfinished_fails():
    with pytest.raises(flow.FlowError):
        flow.drt_violations(case("flow_route_unfinished.log"))


def test_route_empty_fails():
    with pytest.raises(flow.FlowError):
        flow.drt_violations("")


def test_drc_report_clean():
    assert flow.drc_report_violations(case("flow_drc_clean.rpt")) == 0


def test_drc_report_two():
    assert flow.drc_report_violations(case("flow_drc_two.rpt")) == 2


def test_drc_report_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_report_violations(case("flow_drc_garbled.rpt"))


# antennas

def test_antennas_clean():
    assert flow.antenna_violations(case("flow_antennas_clean.log")) == 0


def test_antennas_three():
    assert flow.antenna_violations(case("flow_antennas_three.log")) == 3


def test_antennas_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("flow_antennas_garbled.log"))
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("")


# timing

def test_slacks_slow():
    assert flow.worst_slacks(case("flow_timing_slow.log")) == (13.3805, 0.3668)


def test_slacks_fast():
    assert flow.worst_slacks(case("flow_timing_fast.log")) == (14.2146, 0.1260)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks("worst slack max -0.0420\nworst slack min -1.5\n") == (-0.042, -1.5)


def test_worst_of_corners_both_orders():
    slow = flow.worst_slacks(case("flow_timing_slow.log"))
    fast = flow.worst_slacks(case("flow_timing_fast.log"))
    for first, second in ((slow, fast), (fast, slow)):
        assert flow.worst([first[0], second[0]]) == 13.3805
        assert flow.worst([first[1], second[1]]) == 0.1260
    assert flow.worst([0.2, -0.3]) == -0.3
    assert flow.worst([-0.3, 0.2]) == -0.3


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_unconstrained_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("flow_timing_unconstrained.log"))


def test_missing_hold_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("flow_timing_no_hold.log"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 13.38.05\nworst slack min 0.3668\n")


def test_annotation_dummy_loads_pass():
    assert flow.check_annotation(case("flow_timing_slow.log")) == 2


def test_annotation_missing_net_fails():
    with pytest.raises(flow.FlowError):
        flow.check_annotation(case("flow_timing_unannotated.log"))
    with pytest.raises(flow.FlowError):
        flow.check_annotation("worst slack max 13.3805\nworst slack min 0.3668\n")


def test_design_area():
    assert flow.design_area(case("flow_report.log")) == (2486.0, 35)
    with pytest.raises(flow.FlowError):
        flow.design_area("")


# runs

def test_failed_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.call(["false"], tmp_path / "false.log")


def test_missing_flow_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, SCRIPT, "run", str(tmp_path / "out")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

