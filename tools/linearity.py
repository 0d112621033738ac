#!/usr/bin/env python3
# ============================================================================
# linearity.py  DNL and INL of the DAC code sweep
# ============================================================================
# Reads the sweep that tb/dac_sweep.spice writes, one line per code with the
# sweep step, the code and the current into COMP in nA. Prints dnl_lsb and
# inl_lsb, the worst |DNL| and worst |INL| in LSB after endpoint gain
# correction, the straight line through code 0 and code 255.
#
#   python3 tools/linearity.py [dac_sweep.txt]
#
# Without an argument the file is taken from $SIGNOFF_DIR.

import math
import os
import sys

BITS    = 8
CODES   = 2 ** BITS
DEFAULT = "dac_sweep.txt"


class SweepError(Exception):
    """The sweep cannot give a linearity figure."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Currents in nA indexed by code; every code exactly once."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    currents = {}
    for number, words in enumerate(lines, start=1):
        if len(words) != 3:
            raise SweepError(f"{path}, line {number}: expected a step, a code and a current")
        try:
            code, current = float(words[1]), float(words[2])
        except ValueError:
            raise SweepError(f"{path}, line {number}: not a number") from None
        if not (math.isfinite(code) and math.isfinite(current)):
            raise SweepError(f"{path}, line {number}: not finite")
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) < CODES:
            raise SweepError(f"{path}, line {number}: {words[1]} is no code")
        code = round(code)
        if code in currents:
            raise SweepError(f"{path}: code {code} appears twice")
        currents[code] = current
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise SweepError(f"{path}: {len(missing)} codes missing, first {missing[0]}")
    return [currents[code] for code in range(CODES)]


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def endpoint_lsb(currents):
    """Step of the straight line through the first and last code."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise SweepError("full scale is not above code 0: no output or a swapped sign")
    return lsb


def inl(currents):
    """Signed INL per code in LSB after endpoint gain correction."""
    lsb = endpoint_lsb(currents)
    return [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]


def dnl(currents):
    """Signed DNL per code transition in LSB; entry k is code k+1 against k."""
    lsb = endpoint_lsb(currents)
    return [(upper - lower) / lsb - 1 for lower, upper in zip(currents, currents[1:])]


def worst(values):
    return max(abs(value) for value in values)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DEFAULT)
    try:
        currents = read_sweep(path)
        lsb = endpoint_lsb(currents)
        print(f"lsb_na = {lsb:.5f}")
        print(f"dnl_lsb = {worst(dnl(currents)):.4f}")
        print(f"inl_lsb = {worst(inl(currents)):.4f}")
    except SweepError as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
