#!/usr/bin/env python3
# ============================================================================
# resolve.py  comparator resolve time and COMP capacitance
# ============================================================================
"""Reads the trial lines of a comparator run and its table.

A trial line gives the difference that the trial aims at, the held minus
DAC current read at the end of its reset, and the time of that reading:
    trial kind=plain code=128 aim_na=2 diff_na=2.03 at=5.3249e-04
The trial's decision window runs from the next fall of RST to its next
rise. DEC must end the window high for a positive aim and low for a
negative one; the resolve time is the last crossing of half VDDD after RST
falls (zero where DEC starts right and stays so). The COMP capacitance is the
difference current over COMP's slope between 20 and 200 ns after RST falls.
"""

import os
import re
import sys

from waveform import WaveformError, crossings, read_table, value_at

TRIAL = re.compile(r"^trial kind=(plain|recovery|capacitance) code=(\d+) aim_na=(\S+) diff_na=(\S+) at=(\S+)\s*$")
SLOPE_FROM = 20e-9
SLOPE_TO   = 200e-9


def parse_trials(lines):
    trials = []
    for line in lines:
        if not line.startswith("trial "):
            continue
        match = TRIAL.match(line.strip())
        if not match:
            raise WaveformError(f"unparsed trial line: {line.strip()}")
        kind, code, aim, diff, at = match.groups()
        try:
            trials.append({"kind": kind, "code": int(code), "aim_na": float(aim),
                           "diff_na": float(diff), "at": float(at)})
        except ValueError as error:
            raise WaveformError(f"garbled trial line: {line.strip()}") from error
    return trials


def judge(trial, data, half):
    times = data["time"]
    falls = [t for t in crossings(times, data["rst"], half, rising=False) if t > trial["at"]]
    if not falls:
        raise WaveformError(f"RST never falls after {trial['at']:g}")
    start = falls[0]
    rises = [t for t in crossings(times, data["rst"], half, rising=True) if t > start]
    if not rises:
        raise WaveformError(f"RST never rises after {start:g}")
    end = rises[0]
    expect_high = trial["aim_na"] > 0
    final_high = value_at(times, data["dec"], end - 1e-9) > half
    steps = [t for t in crossings(times, data["dec"], half, rising=expect_high) if start < t < end]
    right = final_high == expect_high
    resolve = (steps[-1] - start) if steps else 0.0
    slope = (value_at(times, data["comp"], start + SLOPE_TO)
             - value_at(times, data["comp"], start + SLOPE_FROM)) / (SLOPE_TO - SLOPE_FROM)
    capacitance = abs(trial["diff_na"] * 1e-9 / slope) if slope else float("inf")
    return right, resolve, capacitance


def figures(trials, data, half):
    kinds = {kind: [t for t in trials if t["kind"] == kind] for kind in ("plain", "recovery", "capacitance")}
    for kind, count in (("plain", 2), ("recovery", 2), ("capacitance", 2)):
        if len(kinds[kind]) != count:
            raise WaveformError(f"{len(kinds[kind])} {kind} trials, expected {count}")
    for kind in ("plain", "recovery"):
        signs = sorted(t["aim_na"] > 0 for t in kinds[kind])
        if signs != [False, True]:
            raise WaveformError(f"the {kind} trials do not have one difference of each sign")
    result = {}
    wrong = 0
    resolve = 0.0
    capacitance = {}
    for trial in trials:
        right, time, cap = judge(trial, data, half)
        sign = "pos" if trial["aim_na"] > 0 else "neg"
        if trial["kind"] in ("plain", "recovery"):
            result[f"{trial['kind']}_{sign}_applied_na"] = trial["diff_na"]
            result[f"{trial['kind']}_{sign}_resolve_ns"] = time * 1e9
            wrong += not right
            resolve = max(resolve, time)
        if trial["kind"] in ("plain", "capacitance"):
            code = trial["code"]
            capacitance[code] = max(capacitance.get(code, 0.0), cap)
    result["wrong_decisions"] = wrong
    if wrong == 0:
        result["resolve_ns"] = resolve * 1e9
    for code in sorted(capacitance):
        result[f"comp_cap_code{code}_ff"] = capacitance[code] * 1e15
    return result


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = argv[1] if len(argv) > 1 else os.path.join(folder, "run.log")
    table = argv[2] if len(argv) > 2 else os.path.join(folder, "comparator.txt")
    try:
        with open(log) as stream:
            trials = parse_trials(stream)
        data = read_table(table, ["comp", "dec", "rst", "vddd"])
        result = figures(trials, data, 0.5 * data["vddd"][0])
    except (OSError, WaveformError) as error:
        print(f"resolve.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
