"""Figures of the sequencer's flow run: worst slack over the corners and the router's violations.

    python3 -m addqfe.flowreport --drc 5_route_drc.rpt --route-log 5_2_route.log STA_LOG...

Each STA log comes from flow/sta.tcl with one corner loaded. A missing, empty or garbled input
stops the script with exit status 1.
"""
import argparse
import math
import re
import sys
from pathlib import Path

from . import MeasurementError

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
REPORT_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\s+srcs:.*$"),
    re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$"),
)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error


def worst_slacks(text, source="STA log"):
    """Worst setup (max) and hold (min) slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise MeasurementError(f"{source}: more than one worst {kind} slack")
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{source}: worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{source}: worst {kind} slack is {value}, so no path was timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasurementError(f"{source}: no worst {kind} slack")
    return {"setup": found["max"], "hold": found["min"]}


def worst_over_corners(corners):
    """The smallest setup and hold slack over a list of worst_slacks results."""
    if not corners:
        raise MeasurementError("no corner timed")
    return {kind: min(corner[kind] for corner in corners) for kind in ("setup", "hold")}


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with the router's own last count."""
    lines = [line for line in report.splitlines() if line.strip()]
    for line in lines:
        if not any(pattern.match(line) for pattern in REPORT_LINES):
            raise MeasurementError(f"route report: unexpected line '{line}'")
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if 3 * count != len(lines):
        raise MeasurementError(f"route report: {len(lines)} lines for {count} violations")

    totals = ROUTER_COUNT.findall(log)
    if not totals:
        raise MeasurementError("route log: no final count of violations from the detailed router")
    if int(totals[-1]) != count:
        raise MeasurementError(f"route report lists {count} violations, the router's log {totals[-1]}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m addqfe.flowreport")
    parser.add_argument("--drc", required=True, help="the detailed router's report")
    parser.add_argument("--route-log", required=True, help="the detailed routing step's log")
    parser.add_argument("sta", nargs="+", help="one STA log for each corner")
    args = parser.parse_args(argv)
    try:
        corners = [worst_slacks(read_text(path), path) for path in args.sta]
        worst = worst_over_corners(corners)
        violations = route_violations(read_text(args.drc), read_text(args.route_log))
    except MeasurementError as error:
        print(f"addqfe.flowreport: {error}", file=sys.stderr)
        return 1
    for path, corner in zip(args.sta, corners):
        print(f"{path}: setup {corner['setup']:.4f} ns, hold {corner['hold']:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
