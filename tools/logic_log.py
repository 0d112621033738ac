#!/usr/bin/env python3
# ============================================================================
# logic_log.py  figures of the logic bench and reset test logs
# ============================================================================
"""Reads the log of tb/logic_bench.sv (--kind bench) or tb/logic_reset.sv
(--kind reset), checks that it is whole, and prints its failure or unknown
lines followed by its figures as "name = value" lines for the sign-off.

Every line of the log must be one that the bench writes, or the simulator's
own $finish line. A log without its end line, with a figure missing,
repeated or not an integer, or whose counts disagree, is an error, and so is
a run that checked nothing. A failing check is not an error: it is a
figure, for the sign-off to judge.
"""

import argparse
import os
import re
import sys

OUTPUTS = 28

KINDS = {
    "bench": {
        "file":    "logic_bench.log",
        "end":     "end of logic_bench",
        "figures": ("failures", "checks", "codes"),
        "count":   "checks",
        "event":   re.compile(r"^failure: -?\d+\.\d+ ns: \w+: .+$"),
        "missed":  re.compile(r"^failures not printed: (\d+)$"),
        "summary": re.compile(r"^summary (\w+) +checks +(\d+) failures +(\d+)$"),
        "total":   "failures",
    },
    "reset": {
        "file":    "logic_reset.log",
        "end":     "end of logic_reset",
        "figures": ("unknown_outputs", "samples"),
        "count":   "samples",
        "event":   re.compile(r"^unknown: \S+ is [xz] at -?\d+\.\d+ ns, .+$"),
        "missed":  re.compile(r"^unknown outputs not printed: (\d+)$"),
        "summary": None,
        "total":   "unknown_outputs",
    },
}

FIGURE = re.compile(r"^(\w+) = (.*)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class LogError(Exception):
    """A log that can't give the figures."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def parse(lines, kind):
    """Figures, event lines and summary rows of a whole log."""
    layout = KINDS[kind]
    figures = {}
    events = []
    missed = 0
    summary = []
    ended = False

    for number, raw in enumerate(lines, start=1):
        line = raw.rstrip("\n")
        if not line.strip():
            continue
        if ended and not FINISH.match(line):
            raise LogError(f"line {number} after the end line: {line}")
        if line == layout["end"]:
            ended = True
            continue
        if FINISH.match(line):
            continue
        if layout["event"].match(line):
            events.append(line)
            continue
        match = layout["missed"].match(line)
        if match:
            missed += int(match.group(1))
            continue
        if layout["summary"] and layout["summary"].match(line):
            name, checks, failures = layout["summary"].match(line).groups()
            summary.append((name, int(checks), int(failures)))
            continue
        match = FIGURE.match(line)
        if match and match.group(1) in layout["figures"]:
            name, value = match.groups()
            if name in figures:
                raise LogError(f"{name} given twice")
            if not re.fullmatch(r"\d+", value.strip()):
                raise LogError(f"{name} is not a count: {value}")
            figures[name] = int(value)
            continue
        raise LogError(f"unparsed line {number}: {line}")

    if not ended:
        raise LogError(f"no '{layout['end']}' line: the run did not finish")
    for name in layout["figures"]:
        if name not in figures:
            raise LogError(f"no {name} in the log")
    return figures, events, missed, summary


def check_counts(figures, events, missed, summary, kind):
    """The counts of a log must agree with each other."""
    layout = KINDS[kind]
    total = figures[layout["total"]]
    if figures[layout["count"]] < 1:
        raise LogError(f"{layout['count']} is 0: nothing was checked")
    if kind == "bench":
        if len(events) + missed != total:
            raise LogError(f"{len(events)} failure lines and {missed} not printed, "
                           f"but failures = {total}")
        if not summary:
            raise LogError("no summary lines")
        if sum(row[1] for row in summary) != figures["checks"]:
            raise LogError("summary checks do not add up to checks")
        if sum(row[2] for row in summary) != total:
            raise LogError("summary failures do not add up to failures")
        if figures["codes"] < 1:
            raise LogError("codes is 0: no code was read")
    else:
        if total > OUTPUTS:
            raise LogError(f"unknown_outputs = {total}, more than the {OUTPUTS} output bits")
        if (total > 0) != (len(events) + missed > 0):
            raise LogError(f"unknown_outputs = {total} with {len(events) + missed} unknown lines")


def main(argv):
    parser = argparse.ArgumentParser(description="figures of a logic bench or reset test log")
    parser.add_argument("--kind", required=True, choices=sorted(KINDS))
    parser.add_argument("log", nargs="?")
    args = parser.parse_args(argv[1:])
    path = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), KINDS[args.kind]["file"])
    try:
        with open(path) as log:
            figures, events, missed, summary = parse(log, args.kind)
        check_counts(figures, events, missed, summary, args.kind)
    except OSError as error:
        print(f"logic_log.py: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"logic_log.py: {path}: {error}", file=sys.stderr)
        return 1
    for line in events:
        print(line)
    if missed:
        print(f"{missed} more not printed")
    for name in KINDS[args.kind]["figures"]:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
