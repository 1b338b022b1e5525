#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("sky130hd") / "lofic_ctrl" / "base"

# The corner report keeps four decimals of the metrics' full value.
AGREEMENT_NS = 1e-3

# OpenSTA gives 1e30 s where a corner has no constrained path.
UNCONSTRAINED_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_corner_slack(path):
    """{(corner, check): slack in ns} from the flow's 6_corner_slack.rpt."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns"]:
        raise ReportError(f"{path}: no header line")
    slacks = {}
    for fields in lines[1:]:
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}: unreadable line {' '.join(fields)!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"{path}: {fields[0]} {fields[1]} given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}: slack {fields[2]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}: {fields[0]} {fields[1]} has no constrained path ({fields[2]})")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks):
    return min(slacks.values())


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: metric {name} missing or not a number ({value!r})")
    return value


def count_route_drc(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    return len(re.findall(r"(?m)^\s*violation type:", read_text(path)))


def figures(work):
    """slack_ns and violations of the flow run whose WORK_HOME is work."""
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    # SLACK
    slacks = read_corner_slack(reports / "6_corner_slack.rpt")
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    for check in CHECKS:
        reported = metric(final, f"finish__timing__{check}__ws", final_path)
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(reported - worst) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {worst} ns of the corner report disagrees with "
                              f"the flow's metric {reported} ns")

    # VIOLATIONS
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc = int(metric(route, "detailedroute__route__drc_errors", route_path))
    listed = count_route_drc(reports / "5_route_drc.rpt")
    if listed != drc:
        raise ReportError(f"the router's DRC report lists {listed} violations and its metric {drc}")
    antenna = int(metric(route, "detailedroute__antenna__violating__pins", route_path))

    return {"slack_ns": worst_slack(slacks), "violations": drc + antenna}


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {found['slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
