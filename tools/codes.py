#!/usr/bin/env python3
# ============================================================================
# codes.py  code errors of a convert run
# ============================================================================
"""Reads the frame lines that a convert deck prints and gives the worst code
error of each group of frames, as "NAME = VALUE" lines for the sign-off.

A frame line looks like
    frame group=eight iin_na=147.3 code=37 drdy=1
The ideal code is round(Iin / 4 nA), clipped to 0 and 255. The group that
the deck must give is named on the command line (--group eight, step or
held);
a frame of any other group, or the wrong count, fails.
"""

import argparse
import math
import os
import re
import sys

LSB_NA   = 4.0
CODE_MAX = 255
FIGURES  = {"eight": "code_error_lsb", "step": "step_error_lsb", "held": "code_error_lsb"}
COUNTS   = {"eight": 8, "step": 2, "held": 3}

FRAME = re.compile(r"^frame group=(\w+) iin_na=(\S+) code=(\S+) drdy=(\S+)\s*$")


class CodeError(Exception):
    """A convert log that can't be judged."""


def ideal_code(iin_na):
    """round(Iin / LSB), halves rounded up, clipped to the code range."""
    code = math.floor(iin_na / LSB_NA + 0.5)
    return min(max(code, 0), CODE_MAX)


def parse(lines):
    frames = []
    for line in lines:
        if not line.startswith("frame "):
            continue
        match = FRAME.match(line.strip())
        if not match:
            raise CodeError(f"unparsed frame line: {line.strip()}")
        group, iin, code, drdy = match.groups()
        try:
            iin_na = float(iin)
            code_value = float(code)
            drdy_value = float(drdy)
        except ValueError as error:
            raise CodeError(f"garbled frame line: {line.strip()}") from error
        if code_value != int(code_value) or not 0 <= code_value <= CODE_MAX:
            raise CodeError(f"code out of range: {line.strip()}")
        if drdy_value != 1:
            raise CodeError(f"DRDY was not high when the code was read: {line.strip()}")
        frames.append((group, iin_na, int(code_value)))
    return frames


def worst_error(frames, group):
    if group not in FIGURES:
        raise CodeError(f"unknown frame group {group}")
    worst = 0
    for frame_group, iin_na, code in frames:
        if frame_group != group:
            raise CodeError(f"frame of group {frame_group} where only {group} is expected")
        worst = max(worst, abs(code - ideal_code(iin_na)))
    if len(frames) != COUNTS[group]:
        raise CodeError(f"{len(frames)} frames of group {group}, expected {COUNTS[group]}")
    return worst


def main(argv):
    parser = argparse.ArgumentParser(description="worst code error of a convert run")
    parser.add_argument("--group", required=True, choices=sorted(FIGURES))
    parser.add_argument("log", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    args = parser.parse_args(argv[1:])
    try:
        with open(args.log) as log:
            frames = parse(log)
        error = worst_error(frames, args.group)
    except (OSError, CodeError) as failure:
        print(f"codes.py: {failure}", file=sys.stderr)
        return 1
    print(f"{FIGURES[args.group]} = {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
