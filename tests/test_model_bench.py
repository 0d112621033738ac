# ============================================================================
# test_model_bench.py  tests of the model bench's fits and figures
# ============================================================================

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as bench   # noqa: E402

WEIGHTS = [4.1, 7.9, 16.2, 31.7, 64.3, 127.6, 256.4, 511.0]
ZERO    = 0.05


# ----------------------------------------------------------------------------
# DAC fit
# ----------------------------------------------------------------------------
def sweep(path, codes=range(256), garble=None):
    rows = []
    for step, code in enumerate(codes):
        current = ZERO + sum(w for bit, w in enumerate(WEIGHTS) if code >> bit & 1)
        rows.append(f"{step} {code} {current:.9f}")
    if garble is not None:
        rows[garble] = "12 twelve 1.0"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_dac_fit_known_weights(tmp_path):
    fit = bench.fit_dac(sweep(tmp_path / "a.txt", codes=[c ^ (c >> 1) for c in range(256)]))
    assert fit["zero"] == pytest.approx(ZERO, abs=1e-6)
    assert fit["bits"] == pytest.approx(WEIGHTS, abs=1e-6)
    assert fit["residual"] < 1e-6


def test_dac_fit_missing_code_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.fit_dac(sweep(tmp_path / "a.txt", codes=range(255)))


def test_dac_fit_garbled_row_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.fit_dac(sweep(tmp_path / "a.txt", garble=12))


def test_dac_fit_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.fit_dac(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Memory
# ----------------------------------------------------------------------------
STEP  = 10e-9
FRAME = 10e-6


def memory_table(path, inputs=(0.0, 1020e-9, 0.0), offset=0.5e-9, gain=1.01, drift=(-0.2e-9, 0.6e-9)):
    """CONV high from 2 us to 10 us of each frame; the held current grows
    linearly by drift over the hold, from its value 1 us after CONV rises."""
    rows = ["time held iin conv vddd"]
    for index in range(int(len(inputs) * FRAME / STEP) + 1):
        t = index * STEP
        frame = min(int(t / FRAME), len(inputs) - 1)
        iin = inputs[frame]
        local = t - frame * FRAME
        conv = 1.2 if 2e-6 <= local < 9.99e-6 else 0.0
        share = iin / 1020e-9
        slope = (drift[0] + (drift[1] - drift[0]) * share) / 6.49e-6
        held = gain * iin + offset + 2e-9 + slope * (local - 3e-6)
        rows.append(" ".join(f"{x:.12e}" for x in (t, held, iin, conv, 1.2)))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_memory_known_parameters(tmp_path):
    found = bench.memory_parameters(memory_table(tmp_path / "m.txt"))
    assert found["offset"] == pytest.approx(0.5e-9, abs=2e-12)
    assert found["gain"] == pytest.approx(1.01, abs=1e-5)
    assert found["drift_zero"] == pytest.approx(-0.2e-9, abs=5e-12)
    assert found["drift_full"] == pytest.approx(0.6e-9, abs=5e-12)
    assert found["hold_span_ns"] == pytest.approx(6490, abs=15)


def test_memory_frames_in_other_order_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.memory_parameters(memory_table(tmp_path / "m.txt", inputs=(1020e-9, 0.0, 0.0)))


def test_memory_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.memory_parameters(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def spectrum(path, density, band=3e6, low_only=None):
    """A sampling loop of first order with its band at band; the referred
    density is density, or zero above low_only."""
    rows = ["frequency onoise_spectrum inoise_spectrum"]
    for index in range(71):
        f = 100 * 10 ** (index / 10)
        referred = density if low_only is None or f <= low_only else 1e-30
        loop = 1 / math.sqrt(1 + (f / band) ** 2)
        rows.append(f"{f:.8e} {referred * 7e4 * loop:.8e} {referred:.8e}")
    path.write_text("\n".join(rows) + "\n")
    return bench.read_spectrum(path)


def test_memory_noise_scales_with_density(tmp_path):
    one = bench.memory_noise(spectrum(tmp_path / "a.txt", 1e-12))
    two = bench.memory_noise(spectrum(tmp_path / "b.txt", 2e-12))
    assert two == pytest.approx(2 * one, rel=1e-6)
    # white noise in a 3 MHz loop and a 1 MHz window: about a nanoampere
    assert 0.5e-9 < one < 5e-9


def test_memory_noise_slow_noise_cancels(tmp_path):
    slow = bench.memory_noise(spectrum(tmp_path / "a.txt", 1e-10, low_only=300))
    white = bench.memory_noise(spectrum(tmp_path / "b.txt", 1e-10))
    assert slow < 0.01 * white


def test_memory_noise_without_band_edge_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.memory_noise(spectrum(tmp_path / "a.txt", 1e-12, band=1e12))


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text("frequency onoise_spectrum inoise_spectrum\n100 1e-6 1e-11\n200 x 1e-11\n300 1e-6 1e-11\n")
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)


def test_comparator_noise_known_answer(tmp_path):
    # flat 1 uV/sqrt(Hz) averaged over 0.5 us is 1 mV rms; 47 fF * 1 mV / 0.5 us
    path = tmp_path / "c.txt"
    rows = ["frequency onoise_spectrum inoise_spectrum"]
    rows += [f"{f:.8e} 1e-6 1e-12" for f in [1e3 * (index + 1) for index in range(100000)]]
    path.write_text("\n".join(rows) + "\n")
    assert bench.comparator_noise(bench.read_spectrum(path)) == pytest.approx(94e-12, rel=0.02)


# ----------------------------------------------------------------------------
# Codes and ENOB
# ----------------------------------------------------------------------------
def quantised(step):
    return [step * round(value / bench.UNIT_NA / step) for value in bench.sine_inputs()]


def test_enob_of_ideal_quantiser():
    bits, _ = bench.enob(quantised(1))
    assert bits == pytest.approx(7.98, abs=0.05)


def test_enob_of_coarser_quantiser_is_one_bit_less():
    bits, _ = bench.enob(quantised(2))
    assert bits == pytest.approx(6.98, abs=0.08)


def test_enob_of_constant_record_fails():
    with pytest.raises(bench.BenchError):
        bench.enob([100] * 4096)


def test_code_difference_worst_in_both_orders():
    assert bench.code_difference([3, 253, 36], [3, 251, 37]) == 2
    assert bench.code_difference([3, 251, 37], [3, 253, 36]) == 2


def test_code_difference_unequal_lengths_fail():
    with pytest.raises(bench.BenchError):
        bench.code_difference([1, 2], [1])


def test_model_results_missing_one_fail():
    with pytest.raises(bench.BenchError):
        bench.parse_results("result 0 10.9 3\nresult 2 147.3 37\n", 3)


def test_model_results_error_line_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_results("error: no +inputs=FILE\n", 1)


def test_model_results_in_order():
    assert bench.parse_results("result 1 1013.3 253\nresult 0 10.9 3\n", 2) == [3, 253]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_assemble_drops_views_of_the_netlist(tmp_path):
    root = tmp_path / "project"
    (root / "tb").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "spice/drawn.spice").write_text(".subckt drawn a b\nR1 a b 1k\n.ends\n")
    (root / "spice/top.spice").write_text(".subckt top a\nX1 a 0 drawn\n.ends\n")
    (root / "tb/deck.spice").write_text(
        "deck title\n.include spice/drawn.spice\n.include spice/top.spice\n"
        f".include {tmp_path}/kit.lib\n.model m d_cosim simulation=\"$ROOT/build/x.so\"\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt drawn a b\nR1 a b 2k\n.ends\n")
    (tmp_path / "header.spice").write_text(".temp 0\n.param vdd=1.08\n")
    text = bench.assemble(root / "tb/deck.spice", root.resolve(), tmp_path / "header.spice", netlist)
    assert "R1 a b 1k" not in text
    assert ".subckt top a" in text
    assert "kit.lib" not in text
    assert f"{root.resolve()}/build/x.so" in text
    assert "deck title" not in text
    assert text.count(".end\n") == 1


def test_assemble_corner_parameters_last(tmp_path):
    (tmp_path / "deck.spice").write_text("title\n.param vdd=1.2 vddd=1.2\nR1 a 0 {vdd}\n")
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "header.spice").write_text(".lib kit.lib tt\n.param vdd=1.08\n.param vddd=1.08\n.temp 0\n")
    text = bench.assemble(tmp_path / "deck.spice", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines.index(".param vdd=1.08") > lines.index(".param vdd=1.2 vddd=1.2")
    assert lines.index(".param vddd=1.08") > lines.index(".param vdd=1.2 vddd=1.2")
    assert ".temp 0" not in lines and lines[-1] == ".end"


def test_assemble_missing_header_fails(tmp_path):
    (tmp_path / "deck.spice").write_text("title\nR1 a 0 1k\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(bench.BenchError):
        bench.assemble(tmp_path / "deck.spice", tmp_path, tmp_path / "absent.spice", tmp_path / "cells.spice")


def test_assemble_missing_replacement_fails(tmp_path):
    root = tmp_path
    (root / "deck.spice").write_text("title\nR1 a 0 1k\n")
    (root / "cells.spice").write_text("")
    with pytest.raises(bench.BenchError):
        bench.assemble(root / "deck.spice", root, root / "h", root / "cells.spice", {"compose x": "compose y"})


def test_printed_missing_value_fails():
    with pytest.raises(bench.BenchError):
        bench.printed("half = 2\n", "half_unit_na")
    assert bench.printed("half_unit_na = 1.9956\n", "half_unit_na") == pytest.approx(1.9956)
