#!/usr/bin/env python3
# ============================================================================
# memory_offset.py  held-current offset of the memory cell
# ============================================================================
"""Reads the memory_offset table and prints the held-current offset.

Each frame of the table has one CONV pulse. The held current is read 1 us
after CONV rises, once COMP is settled, and 0.5 us before CONV falls, at the
end of the hold. The ideal held current is the input current at that moment
plus the half unit of 2 nA. offset_lsb is the worst |held - ideal| over all
reads, in LSB of 4 nA; the worst difference itself and the number of frames
are printed too.
"""

import os
import sys

from waveform import WaveformError, crossings, read_table, value_at

LSB        = 4e-9
HALF_UNIT  = 2e-9
AFTER_RISE = 1e-6
END_BEFORE = 0.5e-6
MIN_FRAMES = 3


def hold_reads(times, conv, half):
    """(first, last) read times of each whole CONV pulse, in order."""
    rises = crossings(times, conv, half, rising=True)
    falls = crossings(times, conv, half, rising=False)
    reads = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            reads.append((rise + AFTER_RISE, later[0] - END_BEFORE))
    return reads


def memory_offset(data, half):
    times = data["time"]
    reads = [moment for pair in hold_reads(times, data["conv"], half) for moment in pair]
    frames = len(reads) // 2
    if frames < MIN_FRAMES:
        raise WaveformError(f"{frames} whole CONV pulses, expected {MIN_FRAMES} or more")
    worst = 0.0
    for moment in reads:
        held = value_at(times, data["held"], moment)
        ideal = value_at(times, data["iin"], moment) + HALF_UNIT
        if abs(held - ideal) > abs(worst):
            worst = held - ideal
    return {"offset_lsb": abs(worst) / LSB,
            "worst_na": worst * 1e9,
            "frames": frames}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "memory_offset.txt")
    try:
        data = read_table(path, ["held", "iin", "conv", "vddd"])
        half = 0.5 * data["vddd"][0]
        figures = memory_offset(data, half)
    except WaveformError as error:
        print(f"memory_offset.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
