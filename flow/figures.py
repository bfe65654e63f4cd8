#!/usr/bin/env python3
"""Binas SAR logic flow figures."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("ss_cold", "ff_hot")
ROUTE_METRICS = "logs/sky130hd/binas_sar/base/5_2_route.json"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read_corner(path):
    """Unrouted nets and worst setup and hold slack of one corner's report."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    figures = {}
    patterns = {
        "unrouted": rf"^unrouted_nets (\d+)$",
        "setup": rf"^worst slack max {NUMBER}$",
        "hold": rf"^worst slack min {NUMBER}$",
    }
    for key, pattern in patterns.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: expected one line matching {pattern!r}, found {len(found)}")
        figures[key] = int(found[0]) if key == "unrouted" else float(found[0])
    return figures


def read_route(path):
    """Detailed-routing DRC errors and antenna nets from the flow's metrics."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    count = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is missing or not a count")
        count += value
    return count


def figures(work):
    """violations, setup_slack_ns and hold_slack_ns over both corners."""
    corners = {name: read_corner(work / f"{name}.rpt") for name in CORNERS}
    violations = read_route(work / ROUTE_METRICS) + max(c["unrouted"] for c in corners.values())
    return {
        "violations": violations,
        "setup_slack_ns": min(c["setup"] for c in corners.values()),
        "hold_slack_ns": min(c["hold"] for c in corners.values()),
    }


def main():
    work = Path(sys.argv[1])
    print(f"figures: reading {work}")
    try:
        result = figures(work)
    except ReportError as error:
        sys.exit(f"figures: {error}")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
