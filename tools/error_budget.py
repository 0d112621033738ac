#!/usr/bin/env python3
# ============================================================================
# error_budget.py  systematic error sources of the converter in LSB
# ============================================================================
"""Reads the error_budget table and prints each error source in LSB.

The table holds one CONV pulse a frame, with inputs of zero or full scale.
Each frame is read 1 us after CONV rises and 0.5 us before it falls, at
the end of the hold. The first frame has no frame before it and is not
read. All rows are in LSB of 4 nA, signed as follows.

  dac_full_scale_lsb  DAC current at code 255 over the current that reaches
                      the bias's input, less 255
  half_unit_lsb       DUMP current at the end of the hold over that current,
                      less 0.5
  dac_gain_lsb        full scale less half unit, as both move the top
                      transition
  iunit_loss_lsb      255 times the share of the 4 nA source lost before the
                      bias's input, positive for a loss
  held_zero_lsb       held current less (input + half unit), at zero input
  held_full_lsb       and at full scale
  residue_lsb         held error at zero input right after a full-scale
                      frame, less that right after a zero frame
  input_loss_lsb      current lost in the 10 GOhm as SAMPLE falls

The input of the held rows is the source less the current lost in its
10 GOhm as SAMPLE falls. Their half unit is read at the end of the hold,
since DUMP settles slowly after starving while CONV was low. Where a row
has several reads, the one of largest magnitude is printed.

total_lsb adds the magnitudes of the DAC, IUNIT, held (the worse of zero
and full scale), residue and input rows. margin_lsb is what the 1 LSB row
leaves after total_lsb and the comparator's budget of 0.10 LSB, which this
bench does not measure.
"""

import os
import sys

from waveform import WaveformError, crossings, read_table, value_at

LSB               = 4e-9
UNITS             = 255
HALF              = 0.5
FULL_SCALE        = 1020e-9
INPUT_SLACK       = 4e-9
AFTER_RISE        = 1e-6
END_BEFORE        = 0.5e-6
ROW_LSB           = 1.0
COMPARATOR_BUDGET = 0.10
COLUMNS           = ["held", "iin", "loss", "dac", "dump", "reach", "conv", "sample", "vddd"]
DEFAULT           = "error_budget.txt"


# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, sign kept; the first of equals."""
    found = values[0]
    for value in values[1:]:
        if abs(value) > abs(found):
            found = value
    return found


def kind_of(current):
    if abs(current) <= INPUT_SLACK:
        return "zero"
    if abs(current - FULL_SCALE) <= INPUT_SLACK:
        return "full"
    raise WaveformError(f"input of {current * 1e9:.1f} nA is neither zero nor full scale")


def frames(data, half):
    """One entry per whole CONV pulse that follows a SAMPLE fall."""
    times = data["time"]
    rises = crossings(times, data["conv"], half, rising=True)
    falls = crossings(times, data["conv"], half, rising=False)
    sample_falls = crossings(times, data["sample"], half, rising=False)
    found = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        earlier = [fall for fall in sample_falls if fall < rise]
        if not later or not earlier:
            continue
        reads = [rise + AFTER_RISE, later[0] - END_BEFORE]
        end = reads[-1]
        loss = value_at(times, data["loss"], earlier[-1])
        half_unit = value_at(times, data["dump"], end)
        frame = {"kind": kind_of(value_at(times, data["iin"], end)),
                 "loss": loss / LSB,
                 "errors": [], "full_scale": [], "half_unit": [], "iunit_loss": []}
        for moment in reads:
            reach = value_at(times, data["reach"], moment)
            if reach <= 0:
                raise WaveformError(f"no current reaches the bias's input at {moment:g} s: "
                                    "a swapped sign or the bias off")
            dac = value_at(times, data["dac"], moment)
            if dac <= 0:
                raise WaveformError(f"no DAC current into COMP at {moment:g} s: "
                                    "a swapped sign or the DAC off")
            ideal = value_at(times, data["iin"], moment) - loss + half_unit
            frame["errors"].append((value_at(times, data["held"], moment) - ideal) / LSB)
            frame["full_scale"].append(dac / reach - UNITS)
            frame["half_unit"].append(half_unit / reach - HALF)
            frame["iunit_loss"].append(UNITS * (LSB - reach) / LSB)
        found.append(frame)
    return found


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def error_budget(data, half):
    table = frames(data, half)
    counted = table[1:]
    after_zero, full, residues = [], [], []
    reference = None
    for before, frame in zip(table, counted):
        if frame["kind"] == "full":
            full += frame["errors"]
        elif before["kind"] == "zero":
            after_zero += frame["errors"]
            reference = frame
        elif reference is not None:
            residues += [later - earlier for later, earlier in zip(frame["errors"], reference["errors"])]
    if not after_zero:
        raise WaveformError(f"{len(table)} whole frames and no zero frame right after a zero frame")
    if not full:
        raise WaveformError("no full-scale frame after the first")
    if not residues:
        raise WaveformError("no zero frame right after a full-scale frame and a zero reference")

    full_scale = [value for frame in counted for value in frame["full_scale"]]
    half_unit = [value for frame in counted for value in frame["half_unit"]]
    gains = [scale - unit for scale, unit in zip(full_scale, half_unit)]
    at = gains.index(worst(gains))
    figures = {"dac_full_scale_lsb": full_scale[at],
               "half_unit_lsb":      half_unit[at],
               "dac_gain_lsb":       gains[at],
               "iunit_loss_lsb":     worst([value for frame in counted for value in frame["iunit_loss"]]),
               "held_zero_lsb":      worst(after_zero),
               "held_full_lsb":      worst(full),
               "residue_lsb":        worst(residues),
               "input_loss_lsb":     worst([frame["loss"] for frame in counted])}
    held = max(abs(figures["held_zero_lsb"]), abs(figures["held_full_lsb"]))
    total = (abs(figures["dac_gain_lsb"]) + abs(figures["iunit_loss_lsb"]) + held
             + abs(figures["residue_lsb"]) + abs(figures["input_loss_lsb"]))
    figures["total_lsb"] = total
    figures["margin_lsb"] = ROW_LSB - COMPARATOR_BUDGET - total
    figures["frames"] = len(table)
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DEFAULT)
    try:
        data = read_table(path, COLUMNS)
        half = 0.5 * data["vddd"][0]
        figures = error_budget(data, half)
    except WaveformError as error:
        print(f"error_budget.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "frames" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
