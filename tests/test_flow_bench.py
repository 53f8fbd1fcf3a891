import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_bench

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as text:
        return text.read()


def test_worst_setup_is_slow_and_worst_hold_is_fast():
    slacks = flow_bench.corner_slacks(case("corner_slack.rpt"))
    assert slacks == {"setup_slack_ns": 9.7956, "hold_slack_ns": -0.0846}


def test_worst_setup_is_fast_and_worst_hold_is_slow():
    slacks = flow_bench.corner_slacks(case("corner_slack_swapped.rpt"))
    assert slacks == {"setup_slack_ns": 4.3310, "hold_slack_ns": -0.1250}


@pytest.mark.parametrize("name", ["corner_slack_missing.rpt", "corner_slack_none.rpt", "corner_slack_garbled.rpt"])
def test_incomplete_slack_report_fails(name):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks("")


def test_slack_reported_twice_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(case("corner_slack.rpt") + "slow hold_slack_ns = 1.0\n")


def test_violations_agree_with_the_report():
    assert flow_bench.route_violations(case("route_metrics.json"), case("route_drc.rpt")) == 2


def test_clean_route_has_an_empty_report():
    assert flow_bench.route_violations(case("route_metrics_clean.json"), "") == 0


def test_clean_metric_with_markers_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(case("route_metrics_clean.json"), case("route_drc.rpt"))


@pytest.mark.parametrize("metrics", [case("route_metrics_missing.json"), '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors": 0', "[]"])
def test_missing_or_garbled_metric_fails(metrics):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(metrics, "")


def test_constraint_warning_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.constraint_warnings(case("check_setup.rpt"))
    flow_bench.constraint_warnings("\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read(str(tmp_path / "6_corner_slack.rpt"))
