import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import logic_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic_flow"


def figures(timing, route):
    return dict(logic_flow.figures(CASES / timing, CASES / route))


def test_routed_block_gives_its_worst_slacks_and_no_violation(capsys):
    assert logic_flow.report(CASES / "timing_routed.rpt", CASES / "route_clean.log") == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 5.9897",
        "hold_slack_ns = 0.0947",
        "drc_violations = 0",
    ]


@pytest.mark.parametrize("timing, setup, hold", [
    ("timing_slow_setup_fast_hold.rpt", -0.21, -0.03),
    ("timing_fast_setup_slow_hold.rpt", -0.12, -0.04),
])
def test_worst_corner_is_taken_in_both_orders(timing, setup, hold):
    result = figures(timing, "route_clean.log")
    assert result["setup_slack_ns"] == pytest.approx(setup)
    assert result["hold_slack_ns"] == pytest.approx(hold)


@pytest.mark.parametrize("route, count", [
    ("route_clean.log", 0),
    ("route_shorts.log", 3),
    ("route_antenna.log", 2),
])
def test_last_routing_pass_and_antennas_are_counted(route, count):
    assert figures("timing_routed.rpt", route)["drc_violations"] == count


@pytest.mark.parametrize("timing", ["timing_no_fast.rpt", "timing_untimed_corner.rpt", "timing_garbled.rpt", "absent.rpt"])
def test_bad_timing_report_fails_without_slack(capsys, timing):
    assert logic_flow.report(CASES / timing, CASES / "route_clean.log") == 1
    out = capsys.readouterr().out
    assert "setup_slack_ns" not in out
    assert "drc_violations = 0" in out


@pytest.mark.parametrize("route", ["route_unfinished.log", "route_garbled.log", "absent.log"])
def test_bad_routing_log_fails_without_count(capsys, route):
    assert logic_flow.report(CASES / "timing_routed.rpt", CASES / route) == 1
    out = capsys.readouterr().out
    assert "drc_violations" not in out
    assert "setup_slack_ns = 5.9897" in out
