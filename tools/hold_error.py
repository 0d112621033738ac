#!/usr/bin/env python3
# ============================================================================
# hold_error.py  held-current error of the memory cell
# ============================================================================
"""Reads the sample_hold table and prints the held-current error.

The sampled current is the current that enters the memory 20 ns before
SAMPLE falls: the pin current plus the half unit into SNODE. The held
current is the current that the memory's output sinks from COMP, read 20 ns
before every RST fall (the end of each comparator reset, where COMP sits
near its trip voltage) until SAMPLE rises again. The error is the largest
|held - sampled|, in LSB of 4 nA; error_signed_na keeps its sign. The
memory drain's largest move and the length of the hold are printed too.
The drain margin is the least of VDS less VDSAT (the model's saturation
voltage) of the memory device at the sample and at every reset read, in mV;
below zero the device has left saturation.
"""

import os
import sys

from waveform import WaveformError, crossings, read_table, value_at

LSB        = 4e-9
BEFORE     = 20e-9
MIN_RESETS = 8
COLUMNS    = ["held", "pin", "half", "vd", "vdsat", "sample", "rst", "vddd"]


def hold_error(data, half):
    times = data["time"]
    sample_falls = crossings(times, data["sample"], half, rising=False)
    if not sample_falls:
        raise WaveformError("SAMPLE never falls")
    sample_fall = sample_falls[0]
    sample_rises = [t for t in crossings(times, data["sample"], half, rising=True) if t > sample_fall]
    frame_end = sample_rises[0] if sample_rises else times[-1]
    resets = [t for t in crossings(times, data["rst"], half, rising=False)
              if sample_fall < t <= frame_end]
    if len(resets) < MIN_RESETS:
        raise WaveformError(f"{len(resets)} resets in the hold, expected {MIN_RESETS} or more")
    at = sample_fall - BEFORE
    sampled = value_at(times, data["pin"], at) + value_at(times, data["half"], at)
    drain = value_at(times, data["vd"], at)
    errors = [value_at(times, data["held"], t - BEFORE) - sampled for t in resets]
    worst = max(errors, key=abs)
    step = max(abs(value_at(times, data["vd"], t - BEFORE) - drain) for t in resets)
    reads = [sample_fall] + resets
    margin = min(value_at(times, data["vd"], t - BEFORE) - value_at(times, data["vdsat"], t - BEFORE)
                 for t in reads)
    return {"error_lsb": abs(worst) / LSB,
            "error_signed_na": worst * 1e9,
            "sampled_na": sampled * 1e9,
            "drain_step_mv": step * 1e3,
            "drain_margin_mv": margin * 1e3,
            "hold_us": (resets[-1] - sample_fall) * 1e6}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sample_hold.txt")
    try:
        data = read_table(path, COLUMNS)
        half = 0.5 * data["vddd"][0]
        figures = hold_error(data, half)
    except WaveformError as error:
        print(f"hold_error.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
