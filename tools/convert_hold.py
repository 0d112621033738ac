#!/usr/bin/env python3
# ============================================================================
# convert_hold.py  held full-scale input against its sample and the sweep
# ============================================================================
"""The sign-off's command bench convert_hold, one run a corner.

1. DAC sweep (tb/dac_sweep.spice) on the extracted DAC: the DC current into
   COMP at every code.
2. Whole converter (tb/convert_hold.spice): IIN held at 1018.4 nA, 0.4 LSB
   below a code centre, through the first frame after reset release and
   three more, with the metered top level.

For each of the three later frames the current sampled into the memory is
the pin current plus the half unit into SNODE, 20 ns before SAMPLE falls.
At the end of each of the eight resets, 20 ns before RST falls, where COMP
sits near its trip voltage, the held current at the memory's output is read
against that sample and the DAC's current at its port against the sweep at
the trial code. The trial code comes from the frame's result: the bits
above the trial bit as decided, the trial bit set, the rest clear.

Figures: code_error_lsb, the worst |code - round(Iin / 4 nA)| of the three
frames; held_error_na and dac_error_na, the worst differences of either
sign; vbpc_climb_mv, VBPC at the last frame's sample less VBPC at the
first's; vbpc_step_mv, the largest move of VBPC at a reset end from its
value at that frame's sample. Every read is printed on a 'read' line.
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from codes import CodeError, parse as parse_frames, worst_error   # noqa: E402
from linearity import SweepError, read_sweep   # noqa: E402
from model_bench import BenchError, assemble, environment, run_spice   # noqa: E402
from waveform import WaveformError, crossings, read_table, value_at   # noqa: E402

BEFORE  = 20e-9     # read time before an edge
TRIALS  = 8
FRAMES  = 3
COLUMNS = ["held_a", "dac_a", "half_a", "pin_a", "sample", "rst", "vbpc", "vbpcd", "dump", "comp", "supply"]


# ----------------------------------------------------------------------------
# Reads
# ----------------------------------------------------------------------------
def trial_code(code, trial):
    """Code that the DAC holds in trial 0 (bit 7) to 7 (bit 0) of a frame
    whose result is code."""
    bit = 7 - trial
    return (code >> (bit + 1) << (bit + 1)) | 1 << bit


def hold_reads(data, codes, sweep):
    """Records of every reset read of the frames that follow the first
    SAMPLE rise, one list a frame, matched in order to codes."""
    times = data["time"]
    half = 0.5 * data["supply"][0]
    rises = crossings(times, data["sample"], half, rising=True)
    if not rises:
        raise WaveformError("SAMPLE never rises after reset release")
    falls = [t for t in crossings(times, data["sample"], half, rising=False) if t > rises[0]]
    if len(falls) != len(codes):
        raise WaveformError(f"{len(falls)} holds after the first frame edge, expected {len(codes)}")
    resets = crossings(times, data["rst"], half, rising=False)
    frames = []
    for index, (fall, code) in enumerate(zip(falls, codes)):
        end = rises[index + 1] if index + 1 < len(rises) else times[-1]
        ends = [t for t in resets if fall < t <= end]
        if len(ends) != TRIALS:
            raise WaveformError(f"frame {index + 1}: {len(ends)} resets in the hold, expected {TRIALS}")
        at = fall - BEFORE
        sampled = value_at(times, data["pin_a"], at) + value_at(times, data["half_a"], at)
        vbpc_sample = value_at(times, data["vbpc"], at)
        reads = []
        for trial, moment in enumerate(ends):
            at = moment - BEFORE
            trial_at = trial_code(code, trial)
            reads.append({"frame": index + 1, "trial": trial, "code": trial_at,
                          "held_na": value_at(times, data["held_a"], at) * 1e9,
                          "sampled_na": sampled * 1e9,
                          "dac_na": value_at(times, data["dac_a"], at) * 1e9,
                          "dc_na": sweep[trial_at],
                          "vbpc_mv": value_at(times, data["vbpc"], at) * 1e3,
                          "vbpc_sample_mv": vbpc_sample * 1e3,
                          "vbpcd_mv": value_at(times, data["vbpcd"], at) * 1e3,
                          "dump_mv": value_at(times, data["dump"], at) * 1e3,
                          "comp_mv": value_at(times, data["comp"], at) * 1e3})
        frames.append(reads)
    return frames


def worst_signed(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def figures(frames):
    reads = [read for frame in frames for read in frame]
    if not reads:
        raise WaveformError("no reads")
    return {"held_error_na": worst_signed([r["held_na"] - r["sampled_na"] for r in reads]),
            "dac_error_na": worst_signed([r["dac_na"] - r["dc_na"] for r in reads]),
            "vbpc_climb_mv": frames[-1][0]["vbpc_sample_mv"] - frames[0][0]["vbpc_sample_mv"],
            "vbpc_step_mv": worst_signed([r["vbpc_mv"] - r["vbpc_sample_mv"] for r in reads])}


def read_line(read):
    return ("read frame={frame} trial={trial} code={code} held_na={held_na:.3f} sampled_na={sampled_na:.3f} "
            "dac_na={dac_na:.3f} dc_na={dc_na:.3f} vbpc_mv={vbpc_mv:.2f} vbpcd_mv={vbpcd_mv:.2f} "
            "dump_mv={dump_mv:.1f} comp_mv={comp_mv:.1f}").format(**read)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    root = pathlib.Path.cwd().resolve()
    try:
        folder, header, netlist = environment()
        run_spice("dac", assemble(root / "tb/dac_sweep.spice", root, header, netlist), folder)
        sweep = read_sweep(folder / "dac_sweep.txt")
        log = run_spice("held", assemble(root / "tb/convert_hold.spice", root, header, netlist), folder)
        frames_logged = parse_frames(log.splitlines())
        code_error = worst_error(frames_logged, "held")
        codes = [code for _, _, code in frames_logged]
        frames = hold_reads(read_table(folder / "convert_hold.txt", COLUMNS), codes, sweep)
        values = figures(frames)
    except (BenchError, CodeError, SweepError, WaveformError, OSError) as error:
        print(f"convert_hold.py: {error}", file=sys.stderr)
        return 1

    for frame in frames:
        for read in frame:
            print(read_line(read))
    for _, iin_na, code in frames_logged:
        print(f"result iin_na={iin_na} code={code}")
    print(f"code_error_lsb = {code_error}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
