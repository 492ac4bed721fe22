import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))

import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, route, slow, fast):
    code = flow_report.main(["flow_report.py", case(route), case(slow), case(fast)])
    out = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in out.splitlines())


def test_known_answer(capsys):
    code, found = run(capsys, "route.json", "slow.log", "fast.log")
    assert code == 0
    assert found == {
        "slack_slow_ns": "0.1846",
        "slack_fast_ns": "0.7500",
        "route_violations": "3",
    }


def test_corners_not_swapped(capsys):
    code, found = run(capsys, "route.json", "fast.log", "slow.log")
    assert code == 0
    assert found["slack_slow_ns"] == "0.7500"
    assert found["slack_fast_ns"] == "0.1846"


# WORST OF SETUP AND HOLD
def test_hold_worse_than_setup():
    assert flow_report.corner_slack(case("slow.log")) == pytest.approx(0.1846, abs=1e-6)


def test_setup_worse_than_hold_printed_first():
    assert flow_report.corner_slack(case("fast.log")) == pytest.approx(0.75, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    assert flow_report.corner_slack(case("negative.log")) == pytest.approx(-0.25, abs=1e-6)


# BROKEN INPUTS
@pytest.mark.parametrize("log", ["no_hold.log", "garbled.log", "twice.log", "route.json"])
def test_bad_timing_log_fails(log):
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slack(case(log))


@pytest.mark.parametrize("route", ["route_no_count.json", "route_not_count.json", "route_cut.json"])
def test_bad_route_metrics_fail(route):
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(case(route))


def test_missing_file_fails(capsys):
    code, found = run(capsys, "route.json", "slow.log", "absent.log")
    assert code == 1
    assert found == {}
