import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report  # noqa: E402

ROUTE = """[INFO DRT-0199]   Number of violations = 24.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""
SLOW = "[INFO RCX-0443] 130 nets finished\ncorner slow setup 77.5137\ncorner slow hold 0.5163\n"
FAST = "corner fast setup 79.0468\ncorner fast hold -0.1057\n"


def test_known_answer():
    result = report.figures(ROUTE, [SLOW, FAST])
    assert result == {"violations": 5, "slack_slow_ns": 0.5163, "slack_fast_ns": -0.1057}


def test_worst_of_setup_and_hold_in_either_order():
    setup_worse = "corner slow hold 3.0\ncorner slow setup -1.5\n"
    hold_worse = "corner slow setup 3.0\ncorner slow hold -1.5\n"
    assert report.corner_slack(setup_worse) == ("slow", -1.5)
    assert report.corner_slack(hold_worse) == ("slow", -1.5)
    assert report.corner_slack("corner fast setup 2.0\ncorner fast hold 7.0\n") == ("fast", 2.0)


def test_corners_in_either_order():
    result = report.figures(ROUTE, [FAST, SLOW])
    assert result["slack_slow_ns"] == 0.5163
    assert result["slack_fast_ns"] == -0.1057


def test_last_router_count_is_taken():
    assert report.violations(ROUTE) == 3 + 2


@pytest.mark.parametrize("route", ["", ROUTE.replace("Number of violations", "Number of shapes"),
                                   ROUTE.replace("ANT-0002", "ANT-0009")])
def test_route_log_without_counts_fails(route):
    with pytest.raises(report.ReportError):
        report.violations(route)


@pytest.mark.parametrize("slack", ["", "corner slow setup 1.0\n", "corner slow setup 1.0\ncorner slow hold nan\n",
                                   "corner slow setup 1.0\ncorner slow hold 2.0\ncorner fast hold 1.0\n"])
def test_garbled_slack_log_fails(slack):
    with pytest.raises(report.ReportError):
        report.corner_slack(slack)


def test_missing_corner_fails():
    with pytest.raises(report.ReportError, match="slack_fast_ns"):
        report.figures(ROUTE, [SLOW, SLOW])


def test_missing_file_fails(tmp_path, capsys):
    route = tmp_path / "route.log"
    route.write_text(ROUTE)
    slow = tmp_path / "slow.log"
    slow.write_text(SLOW)
    assert report.main([str(route), str(slow), str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().out == ""


def test_printed_figures(tmp_path, capsys):
    paths = []
    for name, text in (("route", ROUTE), ("slow", SLOW), ("fast", FAST)):
        paths.append(tmp_path / f"{name}.log")
        paths[-1].write_text(text)
    assert report.main([str(path) for path in paths]) == 0
    assert capsys.readouterr().out.splitlines() == ["violations = 5", "slack_slow_ns = 0.5163", "slack_fast_ns = -0.1057"]
