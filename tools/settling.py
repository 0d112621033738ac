#!/usr/bin/env python3
# ============================================================================
# settling.py  settling time of bias output currents after enable
# ============================================================================
# Reads the waveform that tb/bias_startup.spice writes, with time, EN and one
# column per output current, and prints settle_us, the time from the last
# rising edge of EN until every current stays within 0.2% of its final value.
# The final value is the last sample. A current that still drifts over the
# last tenth of the run has no final value, and that is an error.
#
#   python3 tools/settling.py [bias_startup.txt]
#
# Without an argument the file is taken from $SIGNOFF_DIR.

import math
import os
import sys

BAND        = 2e-3      # settling band, share of the final value
DRIFT_BAND  = 5e-4      # largest drift allowed over the tail of the run
TAIL        = 0.1       # share of the post-enable time that counts as tail
DEFAULT     = "bias_startup.txt"


class WaveformError(Exception):
    """The waveform cannot give a settling time."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_waveform(path):
    """Column names and columns of a wrdata file with one time scale."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0] if not _numeric(lines[0]) else [f"col{i}" for i in range(len(lines[0]))]
    rows = lines[1:] if names is lines[0] else lines
    if len(names) < 3:
        raise WaveformError(f"{path} needs time, EN and at least one current")
    columns = [[] for _ in names]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names) or not _numeric(row):
            raise WaveformError(f"{path}, line {number}: expected {len(names)} numbers")
        for column, word in zip(columns, row):
            column.append(float(word))
    if len(columns[0]) < 3:
        raise WaveformError(f"{path} holds fewer than three samples")
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return names, columns


def _numeric(words):
    try:
        return all(math.isfinite(float(word)) for word in words)
    except ValueError:
        return False


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def enable_time(time, enable):
    """Time of the last rising crossing of EN through half its swing."""
    low, high = min(enable), max(enable)
    if high - low < 0.1:
        raise WaveformError("EN never switches")
    half = (low + high) / 2
    edge = None
    for i in range(1, len(time)):
        if enable[i - 1] < half <= enable[i]:
            share = (half - enable[i - 1]) / (enable[i] - enable[i - 1])
            edge = time[i - 1] + share * (time[i] - time[i - 1])
    if edge is None:
        raise WaveformError("EN has no rising edge")
    return edge


def settle_time(time, signal, start):
    """Time after start from which signal stays within BAND of its last value."""
    final = signal[-1]
    if abs(final) < 1e-15:
        raise WaveformError("a current ends at zero")
    tail_start = time[-1] - TAIL * (time[-1] - start)
    tail = [value for moment, value in zip(time, signal) if moment >= tail_start]
    if max(abs(value - final) for value in tail) > DRIFT_BAND * abs(final):
        raise WaveformError("a current still drifts at the end of the run")
    limit = BAND * abs(final)
    settled = start
    for i in range(len(time)):
        if time[i] >= start and abs(signal[i] - final) > limit:
            settled = _leave_time(time, signal, i, final, limit)
    return settled - start


def _leave_time(time, signal, i, final, limit):
    """Where the signal enters the band between sample i and the next.

    The distance to the final value is taken as exponential between the two
    samples, which is exact for a first-order approach and never later than
    the next sample.
    """
    if i + 1 >= len(time):
        return time[i]
    now, later = abs(signal[i] - final), abs(signal[i + 1] - final)
    if later >= now:
        return time[i + 1]
    if later > 0:
        share = math.log(now / limit) / math.log(now / later)
    else:
        share = (now - limit) / now
    return time[i] + share * (time[i + 1] - time[i])


def settling(names, columns):
    """Worst settling time in seconds, and each current's own."""
    time, enable = columns[0], columns[1]
    start = enable_time(time, enable)
    each = {name: settle_time(time, column, start) for name, column in zip(names[2:], columns[2:])}
    return max(each.values()), each


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DEFAULT)
    try:
        worst, each = settling(*read_waveform(path))
    except WaveformError as error:
        print(f"settling.py: {error}", file=sys.stderr)
        return 1
    for name, seconds in each.items():
        print(f"settle_{name.lower()}_us = {seconds * 1e6:.2f}")
    print(f"settle_us = {worst * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
