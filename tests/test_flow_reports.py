from pathlib import Path

import pytest

from krivco.flow import ReportError, corner_slacks, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"


def test_corner_report_gives_its_slacks():
    slacks = corner_slacks((CASES / "flow_timing_fast.rpt").read_text())
    assert slacks == {"setup_slack_ns": 18.017, "hold_slack_ns": 0.098}


def test_negative_slack_keeps_its_sign():
    slacks = corner_slacks("setup_slack_ns -0.3500\nhold_slack_ns -0.0120\n")
    assert slacks == {"setup_slack_ns": -0.35, "hold_slack_ns": -0.012}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_is_the_least_of_both_corners(order):
    slacks = {
        "slow": {"setup_slack_ns": 13.47, "hold_slack_ns": 0.83},
        "fast": {"setup_slack_ns": 18.02, "hold_slack_ns": 0.10},
    }
    worst = worst_slacks({corner: slacks[corner] for corner in order})
    assert worst["setup_slack_ns"] == (13.47, "slow")
    assert worst["hold_slack_ns"] == (0.10, "fast")


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_ns 12.0\n",
    "setup_slack_ns 12.0\nhold_slack_ns\n",
    "setup_slack_ns 12.0\nhold_slack_ns nan\n",
    "setup_slack_ns 12.0\nhold_slack_ns 0.1ns\n",
    "setup_slack_ns 1e+30\nhold_slack_ns 0.1\n",
    "setup_slack_ns 12.0\nhold_slack_ns 0.1\nhold_slack_ns 0.2\n",
], ids=["empty", "no hold", "hold blank", "hold nan", "hold with unit", "untimed", "two holds"])
def test_garbled_corner_report_fails(text):
    with pytest.raises(ReportError):
        corner_slacks(text)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst_slacks({})


def test_route_log_gives_the_last_count():
    assert route_violations((CASES / "flow_route.log").read_text()) == 3


def test_unfinished_route_fails():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(ReportError):
        route_violations(log[:log.index("[INFO DRT-0198]")])


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        route_violations("[INFO DRT-0194] Start detail routing.\n[INFO DRT-0198] Complete detail routing.\n")
