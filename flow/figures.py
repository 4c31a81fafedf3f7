"""Flow figures of the controller"""

import argparse
import json
import math
import sys
from pathlib import Path

CHECKS = ("setup", "hold", "recovery", "removal")


class FigureError(Exception):
    pass


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing metrics file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"unreadable metrics file {path}: {error}") from error


def metric(metrics, key, path):
    if key not in metrics:
        raise FigureError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is not a number ({value!r})")
    return value


def route_violations(metrics_path, drc_report_path):
    """Violations after detailed routing, from the route metrics, checked against the DRC report."""
    count = metric(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count < 0 or count != int(count):
        raise FigureError(f"{metrics_path}: violation count {count} is not a count")
    report = Path(drc_report_path)
    if not report.is_file():
        raise FigureError(f"missing route DRC report {report}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
    if listed != count:
        raise FigureError(f"{report} lists {listed} violations but the route metrics say {int(count)}")
    return int(count)


def worst_slack(path):
    """Worst of the setup, hold, recovery and removal slacks in one corner's timing file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing timing file {path}")
    slacks = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in CHECKS:
            raise FigureError(f"{path}:{number}: unreadable line {line!r}")
        if words[0] in slacks:
            raise FigureError(f"{path}:{number}: {words[0]} given twice")
        try:
            slack = float(words[1])
        except ValueError as error:
            raise FigureError(f"{path}:{number}: unreadable slack {words[1]!r}") from error
        if not math.isfinite(slack):
            raise FigureError(f"{path}:{number}: slack {words[1]} is not finite")
        slacks[words[0]] = slack
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise FigureError(f"{path} has no {', '.join(missing)} slack")
    return min(slacks.values()), slacks


def areas(metrics_path):
    """Standard-cell area (fill cells excluded) and die area of the final design."""
    metrics = read_metrics(metrics_path)
    cells = metric(metrics, "finish__design__instance__area__stdcell", metrics_path)
    die = metric(metrics, "finish__design__die__area", metrics_path)
    if cells <= 0 or die <= 0 or cells > die:
        raise FigureError(f"{metrics_path}: cell area {cells} and die area {die} do not fit")
    return cells, die


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--final-metrics", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route_metrics, args.drc_report)
        print(f"figures: {violations} violations after detailed routing")
        slow, slow_checks = worst_slack(args.slow)
        fast, fast_checks = worst_slack(args.fast)
        for corner, checks in (("slow", slow_checks), ("fast", fast_checks)):
            listed = ", ".join(f"{check} {checks[check]:.3f}" for check in CHECKS)
            print(f"figures: {corner} slacks in ns: {listed}")
        cells, die = areas(args.final_metrics)
    except FigureError as error:
        print(f"figures: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"area_um2 = {cells:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
