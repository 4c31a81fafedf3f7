"""Known-answer tests of the flow figures."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import figures  # noqa: E402

VIOLATION = """violation type: Short
    srcs: net _0123_ net _0456_
    bbox = ( 10.0, 12.0 ) - ( 10.2, 12.1) on Layer met1
"""


def write_timing(path, slacks):
    path.write_text("".join(f"{check} {value}\n" for check, value in slacks.items()))
    return path


def write_json(path, values):
    path.write_text(json.dumps(values))
    return path


def test_worst_slack_picks_the_least_of_four(tmp_path):
    path = write_timing(tmp_path / "slow.txt", {"setup": 3.1, "hold": 0.6, "recovery": 33.0, "removal": 0.45})
    worst, slacks = figures.worst_slack(path)
    assert worst == pytest.approx(0.45)
    assert slacks["hold"] == pytest.approx(0.6)


def test_worst_slack_both_orders(tmp_path):
    first = write_timing(tmp_path / "a.txt", {"setup": 2.0, "hold": -0.2, "recovery": 5.0, "removal": 0.3})
    second = write_timing(tmp_path / "b.txt", {"setup": 2.0, "hold": 0.3, "recovery": 5.0, "removal": -0.2})
    assert figures.worst_slack(first)[0] == pytest.approx(-0.2)
    assert figures.worst_slack(second)[0] == pytest.approx(-0.2)


def test_worst_slack_keeps_the_sign(tmp_path):
    path = write_timing(tmp_path / "fast.txt", {"setup": -1.5, "hold": 0.1, "recovery": 1.0, "removal": 1.0})
    assert figures.worst_slack(path)[0] == pytest.approx(-1.5)


@pytest.mark.parametrize("text", [
    "setup 1.0\nhold 0.5\nrecovery 3.0\n",
    "setup 1.0\nhold 0.5\nrecovery 3.0\nremoval x\n",
    "setup 1.0\nhold 0.5\nrecovery 3.0\nremoval 0.2 ns\n",
    "setup 1.0\nsetup 1.1\nhold 0.5\nrecovery 3.0\nremoval 0.2\n",
    "setup 1.0\nhold 0.5\nrecovery 3.0\nremoval nan\n",
    "setup 1.0\nhold 0.5\nrecovery 3.0\nwidth 0.2\nremoval 0.2\n",
])
def test_worst_slack_rejects_a_garbled_file(tmp_path, text):
    path = tmp_path / "slow.txt"
    path.write_text(text)
    with pytest.raises(figures.FigureError):
        figures.worst_slack(path)


def test_worst_slack_rejects_a_missing_file(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.worst_slack(tmp_path / "none.txt")


def test_route_violations_agree_with_the_report(tmp_path):
    metrics = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 2})
    report = tmp_path / "drc.rpt"
    report.write_text(VIOLATION * 2)
    assert figures.route_violations(metrics, report) == 2


def test_route_violations_zero_needs_the_empty_report(tmp_path):
    metrics = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    report = tmp_path / "drc.rpt"
    report.write_text("")
    assert figures.route_violations(metrics, report) == 0
    report.unlink()
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics, report)


def test_route_violations_reject_a_disagreement(tmp_path):
    metrics = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    report = tmp_path / "drc.rpt"
    report.write_text(VIOLATION)
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics, report)


@pytest.mark.parametrize("values", [{}, {"detailedroute__route__drc_errors": "none"}, {"detailedroute__route__drc_errors": -1}])
def test_route_violations_reject_a_bad_metric(tmp_path, values):
    metrics = write_json(tmp_path / "route.json", values)
    report = tmp_path / "drc.rpt"
    report.write_text("")
    with pytest.raises(figures.FigureError):
        figures.route_violations(metrics, report)


def test_areas_read_cells_and_die(tmp_path):
    metrics = write_json(tmp_path / "final.json", {
        "finish__design__instance__area__stdcell": 9325.2,
        "finish__design__die__area": 20091.6,
    })
    assert figures.areas(metrics) == (pytest.approx(9325.2), pytest.approx(20091.6))


def test_areas_reject_a_missing_die(tmp_path):
    metrics = write_json(tmp_path / "final.json", {"finish__design__instance__area__stdcell": 9325.2})
    with pytest.raises(figures.FigureError):
        figures.areas(metrics)


def test_main_prints_the_figures(tmp_path, capsys):
    route = write_json(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    report = tmp_path / "drc.rpt"
    report.write_text("")
    final = write_json(tmp_path / "final.json", {
        "finish__design__instance__area__stdcell": 9000.0,
        "finish__design__die__area": 20000.0,
    })
    slow = write_timing(tmp_path / "slow.txt", {"setup": 3.0, "hold": 0.6, "recovery": 33.0, "removal": 0.5})
    fast = write_timing(tmp_path / "fast.txt", {"setup": 8.0, "hold": 0.1, "recovery": 34.0, "removal": 0.4})
    arguments = ["--route-metrics", str(route), "--drc-report", str(report), "--final-metrics", str(final),
                 "--slow", str(slow), "--fast", str(fast)]
    assert figures.main(arguments) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == [
        "route_violations = 0",
        "slack_slow_ns = 0.500",
        "slack_fast_ns = 0.100",
        "area_um2 = 9000.0",
        "die_area_um2 = 20000.0",
    ]
    slow.unlink()
    assert figures.main(arguments) == 1
