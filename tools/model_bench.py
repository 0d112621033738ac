#!/usr/bin/env python3
# ============================================================================
# model_bench.py  fits the csar model and checks it on transistors
# ============================================================================
"""The sign-off's command bench convert, one run a corner.

1. DAC sweep (tb/dac_sweep.spice) on the extracted DAC: each bit's weight,
   the current at code 0 and the half unit, by a least-squares fit over the
   256 codes.
2. Memory (tb/memory_offset.spice): offset, gain and the drift of the held
   current over the hold, at zero and full-scale input.
3. Noise (tb/model_noise.spice): the memory's input-referred current noise
   as a decision sees it, with the part that the memory samples and holds
   cancelled, and the comparator's input voltage noise over its window.
4. The model (model/csar_adc_model.sv in Icarus) converts the input currents
   of the transistor run, and a seeded sine record for ENOB.
5. The eight-point set on transistors (tb/convert.spice), or the input
   currents in nA given by --inputs or by the environment variable
   CSAR_MODEL_INPUTS, which the make target model_inputs sets.

Every deck is read with its project includes, less the views that the
sign-off's netlist holds, after the sign-off's header and netlist. The
figures are printed as "name = number": code_error_lsb is the transistors'
worst |code - round(Iin / 4 nA)|, bias_on_mv and frame_edges_missed are
the transistor deck's own, code_diff_lsb is the worst |model code -
transistor code| and enob_bits comes from a three-parameter sine fit. A
failed simulation, a missing table or an unreadable line stops the run
with a non-zero exit.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from codes import CodeError, ideal_code, parse as parse_frames, worst_error   # noqa: E402
from linearity import SweepError, read_sweep   # noqa: E402
from memory_offset import hold_reads   # noqa: E402
from waveform import WaveformError, read_table, value_at   # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
UNIT_NA          = 4.0          # IUNIT of every bench
FULL_SCALE_NA    = 1020.0
HALF_UNIT_NA     = 2.0          # ideal half unit of the memory bench
PERIOD           = 1.0e-6
WINDOW           = 0.5e-6       # comparator decides in the low half
SAMPLE_FALL      = 1.5e-6       # SAMPLE falls 1.5 clocks into a frame
FIRST_DECISION   = 2.5e-6       # decision k integrates from k + 2.5 clocks
DECISIONS        = 8
COMP_FARAD       = 47e-15       # COMP of the comparator bench, run F
BAND_EDGE        = 0.9          # loop gain that ends the sampling band
SINE_POINTS      = 4096
SINE_CYCLES      = 127
SINE_MID_NA      = 510.0
SINE_AMPLITUDE   = 505.0
MODEL_SEED       = 11
SPICE_ERROR      = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|Timestep too small|"
                              r"simulation\(s\) aborted|interrupted due to error|no such vector", re.M)


class BenchError(Exception):
    """A step of the bench that failed or can't be read."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def inline(path, root, defined, top=True):
    """A project deck's lines with its project includes read in. An include
    outside the project (the kit's) or whose subcircuits the netlist already
    holds is dropped, as are the title and .end."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    text = text.replace("$ROOT", str(root))
    lines = text.split("\n")
    if top:
        lines = lines[1:]
    kept = []
    for line in lines:
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match:
            name = match.group(1).strip("\"'")
            target = pathlib.Path(name) if os.path.isabs(name) else root / name
            if root not in target.resolve().parents:
                continue
            own = subcircuits(target.read_text()) if target.exists() else set()
            if own and own <= defined:
                continue
            kept += inline(target, root, defined, top=False)
            continue
        if re.match(r"(?i)^\s*\.end\s*$", line):
            continue
        kept.append(line)
    return kept


def corner_parameters(header):
    """The header's .param lines. ngspice takes the last value of a
    parameter, so they are repeated after the deck, whose own defaults
    would otherwise hold the deck at 1.2 V at every corner."""
    try:
        lines = header.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the header {header}: {error}") from error
    return [line for line in lines if re.match(r"(?i)^\s*\.param\s", line)]


def assemble(deck, root, header, netlist, replace=None):
    """Text of a runnable deck: title, header, netlist, the deck, then the
    corner's parameters again."""
    try:
        defined = subcircuits(netlist.read_text())
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from error
    body = "\n".join(inline(deck, root, defined))
    for old, new in (replace or {}).items():
        if old not in body:
            raise BenchError(f"{deck.name} has no line '{old}' to replace")
        body = body.replace(old, new)
    corner = "\n".join(corner_parameters(header))
    return (f"* model bench: {deck.name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"
            f"{corner}\n.end\n")


def run_spice(name, text, folder):
    """Runs a deck in the folder and returns its log; any error fails."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    found = SPICE_ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {reason}; see {folder / name}.log")
    return output


def printed(log, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"no {name} in the log")
    try:
        return float(found[-1])
    except ValueError as error:
        raise BenchError(f"garbled {name}: {found[-1]}") from error


# ----------------------------------------------------------------------------
# DAC weights
# ----------------------------------------------------------------------------
def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise BenchError("the DAC fit is singular: some bit never changes in the sweep")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                share = rows[row][column] / rows[column][column]
                rows[row] = [a - share * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit_dac(path):
    """{zero, bit0..bit7 in nA, worst residual} from the sweep table that
    tools/linearity.py reads."""
    try:
        points = list(enumerate(read_sweep(path)))
    except SweepError as error:
        raise BenchError(str(error)) from error
    design = [[1.0] + [float(code >> bit & 1) for bit in range(8)] for code, _ in points]
    normal = [[sum(row[i] * row[j] for row in design) for j in range(9)] for i in range(9)]
    right = [sum(row[i] * current for row, (_, current) in zip(design, points)) for i in range(9)]
    solution = solve(normal, right)
    residual = max(abs(current - sum(a * b for a, b in zip(row, solution)))
                   for row, (_, current) in zip(design, points))
    return {"zero": solution[0], "bits": solution[1:], "residual": residual}


# ----------------------------------------------------------------------------
# Memory
# ----------------------------------------------------------------------------
def memory_parameters(path):
    """Offset, gain and drifts in A from the memory bench's table, whose first
    frame holds zero input and second full scale."""
    try:
        data = read_table(path, ["held", "iin", "conv", "vddd"])
    except WaveformError as error:
        raise BenchError(str(error)) from error
    times = data["time"]
    frames = []
    for first, last in hold_reads(times, data["conv"], 0.5 * data["vddd"][0]):
        try:
            frames.append((value_at(times, data["iin"], first),
                           value_at(times, data["held"], first),
                           value_at(times, data["held"], last), last - first))
        except WaveformError as error:
            raise BenchError(str(error)) from error
    if len(frames) < 2:
        raise BenchError(f"{path}: {len(frames)} whole CONV pulses, expected 2 or more")
    (zero_in, zero_first, zero_last, span), (full_in, full_first, full_last, _) = frames[:2]
    if abs(zero_in) > 1e-12 or abs(full_in - FULL_SCALE_NA * 1e-9) > 1e-12:
        raise BenchError(f"{path}: the first two frames hold {zero_in:g} A and {full_in:g} A, not 0 and full scale")
    return {"offset": zero_first - HALF_UNIT_NA * 1e-9,
            "gain": (full_first - zero_first) / (full_in - zero_in),
            "drift_zero": zero_last - zero_first,
            "drift_full": full_last - full_first,
            "hold_span_ns": span * 1e9}


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def read_spectrum(path):
    """Rows of frequency, output and input-referred density from a noise
    table written by wrdata."""
    try:
        data = read_table(path, ["onoise_spectrum", "inoise_spectrum"])
        with open(path) as table:
            scale = table.readline().split()[0].lower()
    except (WaveformError, OSError) as error:
        raise BenchError(str(error)) from error
    if scale != "frequency":
        raise BenchError(f"{path}: not a noise table")
    spectrum = [list(row) for row in zip(data["time"], data["onoise_spectrum"], data["inoise_spectrum"])]
    if any(value < 0 for row in spectrum for value in row):
        raise BenchError(f"{path}: a negative frequency or density")
    return spectrum


def integrate(frequencies, densities):
    """Trapezoid of a density over frequency."""
    return sum(0.5 * (densities[i] + densities[i + 1]) * (frequencies[i + 1] - frequencies[i])
               for i in range(len(frequencies) - 1))


def window(frequency):
    """Magnitude of the comparator's average over WINDOW."""
    x = math.pi * frequency * WINDOW
    return 1.0 if x == 0 else abs(math.sin(x) / x)


def memory_noise(spectrum):
    """Worst rms current error, in A, between the current that the memory
    sampled and the current that a decision averages, over the eight
    decisions. Within the sampling loop's band the input-referred density is
    the devices' own current noise; above it the density is held at the
    band's edge, where the referred figure would grow only because the loop
    no longer follows. Noise slower than the delay between sample and
    decision cancels."""
    frequencies = [row[0] for row in spectrum]
    gain_low = spectrum[0][1] / spectrum[0][2]
    loops = [(output / referred) / gain_low if referred > 0 else 0.0 for _, output, referred in spectrum]
    inside = [index for index, loop in enumerate(loops) if loop >= BAND_EDGE]
    if inside[-1] == len(spectrum) - 1:
        raise BenchError("the memory's sampling loop has no band edge within the noise sweep")
    edge = inside[-1]
    devices = [spectrum[min(index, edge)][2] ** 2 for index in range(len(spectrum))]
    worst = 0.0
    for decision in range(DECISIONS):
        delay = FIRST_DECISION + decision * PERIOD + WINDOW / 2 - SAMPLE_FALL
        densities = []
        for frequency, loop, density in zip(frequencies, loops, devices):
            average = window(frequency)
            weight = loop ** 2 + average ** 2 - 2 * loop * average * math.cos(2 * math.pi * frequency * delay)
            densities.append(density * max(weight, 0.0))
        worst = max(worst, integrate(frequencies, densities))
    return math.sqrt(worst)


def comparator_noise(spectrum):
    """Equivalent input current, in A rms: the first stage's input voltage
    noise, read at COMP in reset, averaged over the window and charged onto
    COMP_FARAD in WINDOW."""
    frequencies = [row[0] for row in spectrum]
    densities = [(row[1] * window(row[0])) ** 2 for row in spectrum]
    return COMP_FARAD * math.sqrt(integrate(frequencies, densities)) / WINDOW


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def model_parameters(dac, memory, noise):
    values = {f"BIT{bit}": dac["bits"][bit] / UNIT_NA for bit in range(8)}
    values.update({"ZERO": dac["zero"] / UNIT_NA, "HALF": dac["half"] / UNIT_NA,
                   "GAIN": memory["gain"], "OFFSET": memory["offset"],
                   "DRIFT_ZERO": memory["drift_zero"], "DRIFT_FULL": memory["drift_full"],
                   "HOLD_SPAN_NS": memory["hold_span_ns"],
                   "NOISE_ZERO": noise[0], "NOISE_FULL": noise[1], "SEED": MODEL_SEED})
    return values


def run_model(root, folder, parameters, inputs, name):
    """Codes of the model for a list of input currents in nA."""
    (folder / f"{name}.txt").write_text("".join(f"{value:.6f}\n" for value in inputs))
    command = ["iverilog", "-g2012", "-o", str(folder / f"{name}.vvp")]
    command += [f"-Pmodel_run.{key}={value:.9g}" if isinstance(value, float) else f"-Pmodel_run.{key}={value}"
                for key, value in parameters.items()]
    command += [str(root / "tb/model_run.sv"), str(root / "model/csar_adc_model.sv"), str(root / "rtl/csar_sar.sv")]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(folder / f"{name}.vvp"), f"+inputs={folder / name}.txt"],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return parse_results(done.stdout, len(inputs))


def parse_results(text, count):
    codes = {}
    for line in text.splitlines():
        if line.startswith("error"):
            raise BenchError(f"model run: {line}")
        if line.startswith("result "):
            fields = line.split()
            try:
                index, code = int(fields[1]), int(fields[3])
            except (IndexError, ValueError) as error:
                raise BenchError(f"unreadable model line: {line}") from error
            if not 0 <= code <= 255:
                raise BenchError(f"model code out of range: {line}")
            codes[index] = code
    if sorted(codes) != list(range(count)):
        raise BenchError(f"the model gave {len(codes)} codes for {count} inputs")
    return [codes[index] for index in range(count)]


def code_difference(model, transistors):
    if len(model) != len(transistors) or not model:
        raise BenchError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    return max(abs(a - b) for a, b in zip(model, transistors))


def sine_inputs():
    return [SINE_MID_NA + SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_CYCLES * n / SINE_POINTS)
            for n in range(SINE_POINTS)]


def enob(codes, cycles=SINE_CYCLES):
    """ENOB and SINAD in dB of a coherent sine record, by a least-squares fit
    of a sine at the known frequency, an offset and nothing else."""
    count = len(codes)
    if count < 64:
        raise BenchError(f"{count} codes are too few for ENOB")
    phases = [2 * math.pi * cycles * n / count for n in range(count)]
    cosine = [math.cos(phase) for phase in phases]
    sine = [math.sin(phase) for phase in phases]
    mean = sum(codes) / count
    a = 2 * sum(c * (x - mean) for c, x in zip(cosine, codes)) / count
    b = 2 * sum(s * (x - mean) for s, x in zip(sine, codes)) / count
    residual = [x - mean - a * c - b * s for x, c, s in zip(codes, cosine, sine)]
    noise = math.sqrt(sum(r * r for r in residual) / count)
    amplitude = math.hypot(a, b)
    if noise == 0 or amplitude == 0:
        raise BenchError("the sine record has no signal or no error to measure")
    sinad = 20 * math.log10(amplitude / math.sqrt(2) / noise)
    return (sinad - 1.76) / 6.02, sinad


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set: run through signoff") from error


def main(argv):
    parser = argparse.ArgumentParser(description="fits the csar model and compares it with the transistors")
    parser.add_argument("--inputs", help="input currents in nA for the transistor and model runs, "
                                         "in place of the eight-point set")
    args = parser.parse_args(argv[1:])
    args.inputs = args.inputs or os.environ.get("CSAR_MODEL_INPUTS")
    root = pathlib.Path.cwd().resolve()
    try:
        folder, header, netlist = environment()

        # DAC
        log = run_spice("dac", assemble(root / "tb/dac_sweep.spice", root, header, netlist), folder)
        dac = fit_dac(folder / "dac_sweep.txt")
        dac["half"] = printed(log, "half_unit_na")

        # memory
        run_spice("memory", assemble(root / "tb/memory_offset.spice", root, header, netlist), folder)
        memory = memory_parameters(folder / "memory_offset.txt")

        # noise
        run_spice("noise", assemble(root / "tb/model_noise.spice", root, header, netlist), folder)
        noise_zero = memory_noise(read_spectrum(folder / "memory_zero.txt"))
        noise_full = memory_noise(read_spectrum(folder / "memory_full.txt"))
        noise_comparator = comparator_noise(read_spectrum(folder / "comparator_noise.txt"))
        noise = (math.hypot(noise_zero, noise_comparator), math.hypot(noise_full, noise_comparator))

        # ENOB on the model with noise
        parameters = model_parameters(dac, memory, noise)
        enob_bits, sinad_db = enob(run_model(root, folder, parameters, sine_inputs(), "sine"))

        # the transistors' transient has no noise, so neither has the model
        # that they are compared with
        quiet = model_parameters(dac, memory, (0.0, 0.0))

        # eight-point set on transistors
        replace = None
        if args.inputs:
            values = " ".join(args.inputs.split())
            replace = {"compose inputs values 10.9 1013.3 147.3 858.2 289.7 712.9 433.1 571.4":
                       f"compose inputs values {values}",
                       "compose groups values 1 1 1 1 1 1 1 1":
                       "compose groups values " + " ".join("1" for _ in values.split())}
        log = run_spice("transistors", assemble(root / "tb/convert.spice", root, header, netlist, replace), folder)
        frames = parse_frames(log.splitlines())
        if not frames:
            raise BenchError("the transistor run printed no frames")
        # the eight-point set is also checked for its group and count
        code_error = (worst_error(frames, "eight") if not args.inputs
                      else max(abs(code - ideal_code(iin)) for _, iin, code in frames))
        bias_on_mv = printed(log, "bias_on_mv")
        frame_edges_missed = printed(log, "frame_edges_missed")
        currents = [iin for _, iin, _ in frames]
        transistors = [code for _, _, code in frames]
        model = run_model(root, folder, quiet, currents, "codes")
    except (BenchError, CodeError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    for bit in range(7, -1, -1):
        print(f"bit{bit}_units = {parameters[f'BIT{bit}']:.6f}")
    print(f"zero_units = {parameters['ZERO']:.6f}")
    print(f"half_units = {parameters['HALF']:.6f}")
    print(f"dac_fit_residual_na = {dac['residual']:.4f}")
    print(f"gain = {memory['gain']:.6f}")
    print(f"offset_na = {memory['offset'] * 1e9:.4f}")
    print(f"drift_zero_na = {memory['drift_zero'] * 1e9:.4f}")
    print(f"drift_full_na = {memory['drift_full'] * 1e9:.4f}")
    print(f"noise_memory_zero_na = {noise_zero * 1e9:.4f}")
    print(f"noise_memory_full_na = {noise_full * 1e9:.4f}")
    print(f"noise_comparator_na = {noise_comparator * 1e9:.4f}")
    print(f"noise_zero_na = {noise[0] * 1e9:.4f}")
    print(f"noise_full_na = {noise[1] * 1e9:.4f}")
    for index, (current, a, b) in enumerate(zip(currents, model, transistors)):
        print(f"point {index} iin_na={current} model={a} transistors={b}")
    print(f"bias_on_mv = {bias_on_mv:.4g}")
    print(f"frame_edges_missed = {frame_edges_missed:g}")
    print(f"code_error_lsb = {code_error}")
    print(f"code_diff_lsb = {code_difference(model, transistors)}")
    print(f"sinad_db = {sinad_db:.3f}")
    print(f"enob_bits = {enob_bits:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
