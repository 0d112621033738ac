#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  the datasheet's curves from a sign-off run
# ============================================================================
"""Usage: datasheet_plots.py RUN_FOLDER OUT_FOLDER LABEL

RUN_FOLDER is the build/signoff folder of a whole sign-off run (it holds
csar/ and csar_dac/). The PNGs written to OUT_FOLDER are

  transfer.png     DAC current against code and DNL/INL per code, extracted
                   DAC, every mismatch sample of csar_dac's dac_sweep
  codes.png        code error of the eight-point set at each corner
  bias_startup.png DAC and J currents after EN rises, slow corner
  decision.png     COMP and DEC over the comparator bench's trials, slow
  power.png        power by block from the power_blocks run (--power)

LABEL names the run in each title. It needs matplotlib, which nothing in
CI imports.
"""

import argparse
import math
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot   # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from codes import ideal_code, parse as parse_frames   # noqa: E402
from linearity import dnl, inl, read_sweep   # noqa: E402
from waveform import read_table   # noqa: E402

SIZE   = (6.4, 3.6)
DPI    = 100
COLOUR = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plot.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# DAC
# ----------------------------------------------------------------------------
def transfer(run, out, label):
    folders = sorted((run / "csar_dac/spec/dac_sweep").glob("tt_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    if not folders:
        raise FileNotFoundError("no dac_sweep samples in csar_dac")
    figure, (left, middle, right) = plot.subplots(1, 3, figsize=(9.6, 3.2))
    for folder in folders:
        currents = read_sweep(folder / "dac_sweep.txt")
        left.plot(range(256), currents, linewidth=0.6)
        middle.plot(range(1, 256), dnl(currents), linewidth=0.5)
        right.plot(range(256), inl(currents), linewidth=0.5)
    left.set(xlabel="code", ylabel="current into COMP (nA)", title="transfer")
    middle.set(xlabel="code", ylabel="DNL (LSB)", title="DNL")
    right.set(xlabel="code", ylabel="INL (LSB)", title="INL, endpoint")
    for axis in (middle, right):
        axis.axhline(0, color="black", linewidth=0.4)
    figure.suptitle(f"extracted DAC, tt, {len(folders)} mismatch samples, {label}", fontsize=9)
    save(figure, out / "transfer.png")


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def codes(run, out, label):
    figure, axis = plot.subplots(figsize=SIZE)
    for offset, corner in zip((-6, 0, 6), ("tt", "slow", "fast")):
        log = run / f"csar/spec/convert/{corner}/transistors.log"
        frames = parse_frames(log.read_text().splitlines())
        axis.plot([iin + offset for _, iin, _ in frames], [code - ideal_code(iin) for _, iin, code in frames],
                  "o", color=COLOUR[corner], label=corner)
    axis.axhline(1, color="grey", linestyle="--", linewidth=0.6)
    axis.axhline(-1, color="grey", linestyle="--", linewidth=0.6)
    axis.set(xlabel="input current (nA)", ylabel="code - round(IIN / 4 nA)", ylim=(-2, 2),
             title=f"eight-point set, extracted DAC and comparator, {label}")
    axis.title.set_fontsize(9)
    axis.legend(fontsize=8)
    save(figure, out / "codes.png")


# ----------------------------------------------------------------------------
# Bias start-up
# ----------------------------------------------------------------------------
def bias_startup(run, out, label):
    data = read_table(run / "csar/spec/bias_startup/slow/bias_startup.txt", ["dac", "ja"])
    time = [t * 1e6 for t in data["time"]]
    figure, axis = plot.subplots(figsize=SIZE)
    for name, scale, text in (("dac", 1e9 / 255, "DAC full scale / 255"), ("ja", 1e9 / 64, "J / 64")):
        axis.plot(time, [value * scale for value in data[name]], label=text, linewidth=0.8)
    axis.set(xlabel="time (us)", ylabel="current (nA)",
             title=f"bias start-up after EN, slow corner, extracted DAC, {label}")
    axis.title.set_fontsize(9)
    axis.legend(fontsize=8)
    save(figure, out / "bias_startup.png")


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
def decision(run, out, label):
    folder = run / "csar/spec/comparator/slow"
    data = read_table(folder / "comparator.txt", ["comp", "dec", "rst"])
    trials = [line for line in (folder / "run.log").read_text().splitlines() if line.startswith("trial kind=plain")]
    first = float(re.search(r"at=(\S+)", trials[0]).group(1))
    start, stop = first - 1.2e-6, first + 1.4e-6
    keep = [i for i, t in enumerate(data["time"]) if start <= t <= stop]
    time = [(data["time"][i] - first) * 1e9 for i in keep]
    figure, axis = plot.subplots(figsize=SIZE)
    axis.plot(time, [data["comp"][i] for i in keep], label="COMP", linewidth=0.8)
    axis.plot(time, [data["dec"][i] for i in keep], label="DEC", linewidth=0.8)
    axis.plot(time, [data["rst"][i] for i in keep], label="RST", linewidth=0.6, linestyle=":")
    axis.set(xlabel="time from the end of reset (ns)", ylabel="voltage (V)",
             title=f"decisions at +2 nA then -2 nA, code 128, slow corner, {label}")
    axis.title.set_fontsize(9)
    axis.legend(fontsize=8)
    save(figure, out / "decision.png")


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
def power(path, logic_uw, out, label):
    """path is the printed output of the power_blocks run at 1.2 V."""
    text = pathlib.Path(path).read_text()
    names = [("bias", "bias_na"), ("memory", "memory_na"), ("DAC", "dac_na"),
             ("comparator, VDDA", "comparator_na"), ("comparator, VDDD", "comparator_vddd_na")]
    blocks, microwatts = [], []
    for name, key in names:
        found = re.search(rf"\b{key}=([-0-9.e+]+)", text)
        if not found:
            raise ValueError(f"no {key} in {path}")
        blocks.append(name)
        microwatts.append(float(found.group(1)) * 1e-3 * 1.2)
    blocks.append("all of VDDD, run B")
    microwatts.append(logic_uw)
    figure, axis = plot.subplots(figsize=SIZE)
    axis.barh(blocks, microwatts, color="tab:blue")
    for index, value in enumerate(microwatts):
        axis.text(value, index, f" {value:.2f}", va="center", fontsize=8)
    axis.invert_yaxis()
    axis.set(xlabel="power at 1.2 V (uW)",
             title="power by block over a full-scale frame, tt, make power_blocks and run B")
    axis.title.set_fontsize(9)
    save(figure, out / "power.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("label")
    parser.add_argument("--power", help="printed output of the power_blocks run")
    parser.add_argument("--logic-uw", type=float, help="the logic's power in uW, from another run")
    args = parser.parse_args(argv[1:])
    args.out.mkdir(parents=True, exist_ok=True)
    transfer(args.run, args.out, args.label)
    codes(args.run, args.out, args.label)
    bias_startup(args.run, args.out, args.label)
    decision(args.run, args.out, args.label)
    if args.power:
        power(args.power, args.logic_uw, args.out, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
