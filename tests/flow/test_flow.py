import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "tests"), str(ROOT / "benches")]

import flow  # noqa: E402
from harness import case, raises, report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


@case
def known_figures():
    slacks = flow.corner_slacks(text("corner_slack_known.rpt"))
    assert slacks[("slow", "setup")] == 0.318, slacks
    assert slacks[("fast", "setup")] == 0.842, slacks
    assert slacks[("slow", "hold")] == 0.283, slacks
    assert slacks[("fast", "hold")] == 0.061, slacks
    assert flow.worst(slacks, "setup") == 0.318
    assert flow.worst(slacks, "hold") == 0.061


@case
def worst_at_slow():
    slacks = flow.corner_slacks(text("corner_slack_slow_setup_worse.rpt"))
    assert flow.worst(slacks, "setup") == -0.25
    assert flow.worst(slacks, "hold") == 0.04


@case
def worst_at_fast():
    slacks = flow.corner_slacks(text("corner_slack_fast_setup_worse.rpt"))
    assert flow.worst(slacks, "setup") == -0.25
    assert flow.worst(slacks, "hold") == 0.04


@case
def missing_corner():
    raises(flow.corner_slacks, text("corner_slack_no_fast_hold.rpt"))


@case
def garbled_slack():
    raises(flow.corner_slacks, text("corner_slack_garbled.rpt"))


@case
def empty_report():
    raises(flow.corner_slacks, "")


@case
def final_metrics():
    assert flow.final_worst(text("report_known.json")) == (0.318, 0.061)
    raises(flow.final_worst, text("report_no_hold.json"))


@case
def route_metrics():
    assert flow.route_violations(text("route_clean.json")) == 0
    assert flow.route_violations(text("route_left.json")) == 3
    raises(flow.route_violations, text("route_garbled.json"))
    raises(flow.route_violations, text("report_known.json"))


@case
def missing_report():
    try:
        flow.read(CASES / "no_such_report.rpt")
    except SystemExit as stop:
        assert stop.code and "missing" in str(stop.code), stop.code
        return
    raise AssertionError("a missing report was read")


report()
