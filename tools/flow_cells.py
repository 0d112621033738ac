#!/usr/bin/env python3
# ============================================================================
# flow_cells.py  cell counts of the gate netlist and the routed block
# ============================================================================
"""Counts the cells of each type in a flat gate netlist and in a routed
DEF, and prints a Markdown table of both with their difference.

    python3 tools/flow_cells.py build/csar_sar.v 6_final.def

The DEF holds every placed cell, fill included, and its COMPONENTS count
must agree with the cells listed.
"""

import collections
import re
import sys

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign"}

INSTANCE   = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(")
COMPONENTS = re.compile(r"^COMPONENTS\s+(\d+)\s*;\s*$")
COMPONENT  = re.compile(r"^-\s+(\S+)\s+(\S+)")


class CellError(Exception):
    """A netlist or DEF that can't be counted."""


def read_lines(path):
    try:
        with open(path) as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise CellError(f"cannot read {path}: {error.strerror}") from None


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

def verilog_cells(path):
    """Cells by type in a flat netlist of one module."""
    lines = read_lines(path)
    if not any(line.strip().startswith("module ") for line in lines):
        raise CellError(f"{path}: no module")
    if not any(line.strip() == "endmodule" for line in lines):
        raise CellError(f"{path}: no endmodule, the netlist ends early")
    counts = collections.Counter()
    for line in lines:
        match = INSTANCE.match(line)
        if match and match.group(1) not in KEYWORDS:
            counts[match.group(1)] += 1
    if not counts:
        raise CellError(f"{path}: no cells")
    return counts


def def_cells(path):
    """Cells by type in a DEF's COMPONENTS section."""
    counts = collections.Counter()
    declared = None
    inside = False
    for line in read_lines(path):
        text = line.strip()
        if declared is None:
            match = COMPONENTS.match(text)
            if match:
                declared = int(match.group(1))
                inside = True
            continue
        if not inside:
            continue
        if text == "END COMPONENTS":
            inside = False
            break
        if text.startswith("-"):
            match = COMPONENT.match(text)
            if not match:
                raise CellError(f"{path}: unparsed component: {text}")
            counts[match.group(2)] += 1
    if declared is None:
        raise CellError(f"{path}: no COMPONENTS section")
    if inside:
        raise CellError(f"{path}: COMPONENTS section ends early")
    if sum(counts.values()) != declared:
        raise CellError(f"{path}: {sum(counts.values())} components listed, {declared} declared")
    return counts


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(synthesized, routed):
    """Markdown rows: cell, synthesized, routed, change."""
    rows = ["| cell | synthesized | routed | change |", "|---|---:|---:|---:|"]
    for cell in sorted(set(synthesized) | set(routed)):
        before, after = synthesized.get(cell, 0), routed.get(cell, 0)
        change = f"{after - before:+d}" if after != before else "0"
        rows.append(f"| {cell} | {before} | {after} | {change} |")
    before, after = sum(synthesized.values()), sum(routed.values())
    rows.append(f"| total | {before} | {after} | {after - before:+d} |")
    return rows


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        synthesized = verilog_cells(argv[1])
        routed = def_cells(argv[2])
    except CellError as error:
        print(f"flow_cells.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(synthesized, routed)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
