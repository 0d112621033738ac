#!/usr/bin/env python3
# ============================================================================
# flow_figures.py  slack and violation figures of the routed controller
# ============================================================================
"""Reads what flow/run.sh leaves and prints the flow bench's figures as
"name = number" lines.

    python3 tools/flow_figures.py --route-log 5_2_route.log --drc FILE.lyrdb \\
        --timing slow=timing_slow.txt --timing fast=timing_fast.txt

The route log is the stock flow's detailed-route log; its last violation
count is the router's final one. The DRC result is a KLayout report
database, every item of which is a violation. A timing report, written by
flow/timing.tcl, names its corner and then gives one line a check type:

    corner slow
    max setup 139.5744
    min hold 0.1700
    end

Setup slack is the worst of the max lines (setup, recovery, output setup)
and hold slack the worst of the min lines.
"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?$")
TIMING_LINE = re.compile(r"^(max|min) (\S+) (\S+)$")


class FigureError(Exception):
    """A report that can't give a figure."""


def read_lines(path):
    try:
        with open(path) as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Routing and DRC
# ----------------------------------------------------------------------------

def route_violations(path):
    """Violations left after the detailed router's last iteration."""
    counts = []
    for line in read_lines(path):
        if "Number of violations" not in line:
            continue
        match = ROUTE_COUNT.search(line.strip())
        if not match:
            raise FigureError(f"{path}: garbled violation count: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FigureError(f"{path}: no violation count from the detailed router")
    return counts[-1]


def drc_violations(path):
    """Markers in a KLayout report database, each one a violation."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise FigureError(f"{path}: not a report database: {error}") from None
    if root.tag != "report-database":
        raise FigureError(f"{path}: not a report database")
    items = root.find("items")
    if items is None:
        raise FigureError(f"{path}: no items section")
    count = 0
    for item in items.findall("item"):
        text = item.findtext("multiplicity", default="1").strip()
        if not text.isdigit() or int(text) < 1:
            raise FigureError(f"{path}: garbled multiplicity: {text}")
        count += int(text)
    return count


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def read_timing(path, corner):
    """Slacks in ns by delay type (max, min) and check type."""
    lines = [line.strip() for line in read_lines(path) if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FigureError(f"{path}: not a timing report of the {corner} corner")
    if lines[-1] != "end":
        raise FigureError(f"{path}: report ends early")
    slacks = {"max": {}, "min": {}}
    for line in lines[1:-1]:
        match = TIMING_LINE.match(line)
        if not match:
            raise FigureError(f"{path}: unparsed line: {line}")
        delay, check, text = match.groups()
        try:
            slack = float(text)
        except ValueError:
            raise FigureError(f"{path}: garbled slack: {line}") from None
        if not math.isfinite(slack):
            raise FigureError(f"{path}: slack not finite: {line}")
        if check in slacks[delay]:
            raise FigureError(f"{path}: {delay} {check} appears twice")
        slacks[delay][check] = slack
    for delay in ("max", "min"):
        if not slacks[delay]:
            raise FigureError(f"{path}: no {delay} checks")
    return slacks


def worst_slacks(slacks):
    """Setup and hold slack, each the least of its checks."""
    return min(slacks["max"].values()), min(slacks["min"].values())


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text}")
    return corner, path


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--timing", type=corner_path, action="append", required=True)
    arguments = parser.parse_args(argv[1:])

    try:
        figures = []
        for corner, path in arguments.timing:
            setup, hold = worst_slacks(read_timing(path, corner))
            figures.append((f"setup_slack_{corner}_ns", f"{setup:.4f}"))
            figures.append((f"hold_slack_{corner}_ns", f"{hold:.4f}"))
        violations = route_violations(arguments.route_log) + drc_violations(arguments.drc)
        figures.append(("route_violations", str(violations)))
    except FigureError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
