#!/usr/bin/env python3
"""Binas SAR logic flow figures."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("ss_cold", "tt", "ff_hot")
ROUTE_METRICS = "logs/sky130hd/binas_sar/base/5_2_route.json"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# Flow variant whose final report holds each corner (the flow itself runs at ss_cold)
VARIANTS = {"ss_cold": "base", "tt": "tt", "ff_hot": "ff_hot"}

# Largest gap between the flow's final slack and the re-timing
# Both sessions read the same layout, parasitics and corner, and the re-timing prints four
# decimals, so any gap beyond its rounding means that they timed different constraints.
TOLERANCE_NS = 0.001


class ReportError(Exception):
    pass


def read_corner(path):
    """Unrouted nets, ready-to-driver slack and worst setup and hold slack of one re-timing."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    figures = {}
    patterns = {
        "unrouted": r"^unrouted_nets (\d+)$",
        "ready": rf"^ready_slack {NUMBER}$",
        "setup": rf"^worst slack max {NUMBER}$",
        "hold": rf"^worst slack min {NUMBER}$",
    }
    for key, pattern in patterns.items():
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path}: expected one line matching {pattern!r}, found {len(found)}")
        figures[key] = int(found[0]) if key == "unrouted" else float(found[0])
    return figures


def read_metrics(path, keys):
    """Numbers of the flow's metrics file, each required."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{path}: {key} is missing or not a number")
        values[key] = value
    return values


def read_route(path):
    """Detailed-routing DRC errors and antenna nets from the flow's metrics."""
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    values = read_metrics(path, keys)
    for key, value in values.items():
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is not a count")
    return sum(values.values())


def read_final(work, corner):
    """Worst setup and hold slack of the stock flow's final report at one corner."""
    path = work / "logs/sky130hd/binas_sar" / VARIANTS[corner] / "6_report.json"
    values = read_metrics(path, ("finish__timing__setup__ws", "finish__timing__hold__ws"))
    return {"setup": values["finish__timing__setup__ws"], "hold": values["finish__timing__hold__ws"]}


def compare(corner, final, retimed):
    """Fail where the flow's final slack and the re-timing disagree."""
    for key in ("setup", "hold"):
        gap = abs(final[key] - retimed[key])
        if gap > TOLERANCE_NS:
            raise ReportError(f"{corner}: the flow's final {key} slack {final[key]:.4f} ns and the re-timing's "
                              f"{retimed[key]:.4f} ns differ by {gap:.4f} ns")


def figures(work):
    """Route violations, and setup, hold and ready-to-driver slack, worst and per corner."""
    corners = {name: read_corner(work / f"{name}.rpt") for name in CORNERS}
    for name in CORNERS:
        compare(name, read_final(work, name), corners[name])
    result = {
        "violations": read_route(work / ROUTE_METRICS) + max(c["unrouted"] for c in corners.values()),
        "setup_slack_ns": min(c["setup"] for c in corners.values()),
        "hold_slack_ns": min(c["hold"] for c in corners.values()),
        "ready_slack_ns": min(c["ready"] for c in corners.values()),
    }
    for name in CORNERS:
        result[f"ready_slack_{name}_ns"] = corners[name]["ready"]
    return result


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
