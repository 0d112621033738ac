# ============================================================================
# test_error_budget.py  tests of the error budget by source
# ============================================================================

import math
import pathlib

import pytest

from post_script import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "error_budget.py"

LSB     = 4e-9
STEP    = 10e-9
START   = 1e-6
FRAME   = 10e-6
FULL    = 1020e-9
COLUMNS = ("held", "iin", "loss", "dac", "dump", "reach", "conv", "sample", "vddd")

# Frame inputs of the bench and a known answer. The first frame's error
# of 0.9 LSB must be ignored, and the last frame carries a residue of
# 0.15 LSB over the second.
INPUTS = (0.0, 0.0, FULL, 0.0)
KNOWN = {"reach_lsb": -0.2, "full_scale": (0.3,) * 4, "half_unit": -0.05, "loss": 40e-12,
         "errors": ((0.9, 0.9), (0.1, 0.1), (-0.2, -0.2), (0.25, 0.25))}


def table(path, case=None, inputs=INPUTS, columns=COLUMNS):
    """Frames of 10 us from 1 us, SAMPLE high for 1.5 us and CONV from 2 us
    to 9.998 us, after the end of a hold as in the bench. The held error of
    a frame is its first value up to 6 us into the frame and its second
    after that. DUMP carries 80% of the half unit for the first 2 us of
    CONV, as it settles in the bench."""
    case = dict(KNOWN, **(case or {}))
    reach = LSB * (1 + case["reach_lsb"] / 255)
    rows = [" ".join(("time",) + tuple(columns))]
    for index in range(int((START + len(inputs) * FRAME) / STEP) + 1):
        t = index * STEP
        frame = min(max(int((t - START) / FRAME), 0), len(inputs) - 1)
        into = t - START - frame * FRAME
        conv = 2e-6 <= into < 9.998e-6 or t < START
        half_unit = reach * (0.5 + case["half_unit"])
        settling = 0.8 if 0 <= into < 4e-6 else 1.0
        error = case["errors"][frame][0 if into < 6e-6 else 1]
        values = {"iin": inputs[frame],
                  "loss": case["loss"],
                  "dac": reach * (255 + case["full_scale"][frame]),
                  "dump": half_unit * settling if conv else 0.0,
                  "reach": reach,
                  "held": inputs[frame] - case["loss"] + half_unit + error * LSB,
                  "conv": 1.2 if conv else 0.0,
                  "sample": 1.2 if 0 <= into < 1.5e-6 else 0.0,
                  "vddd": 1.2}
        rows.append(" ".join(f"{x:.12e}" for x in [t] + [values[c] for c in columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    return run_script(SCRIPT, path)


def figures_of(path):
    code, figures, stderr = run(path)
    assert code == 0, stderr
    return figures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    figures = figures_of(table(tmp_path / "a.txt"))
    expected = {"dac_full_scale_lsb": 0.3, "half_unit_lsb": -0.05, "dac_gain_lsb": 0.35,
                "iunit_loss_lsb": 0.2, "held_zero_lsb": 0.1, "held_full_lsb": -0.2,
                "residue_lsb": 0.15, "input_loss_lsb": 0.01,
                "total_lsb": 0.91, "margin_lsb": -0.01, "frames": 4}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-4), name


def test_current_gained_on_iunit_is_negative(tmp_path):
    figures = figures_of(table(tmp_path / "a.txt", {"reach_lsb": 0.1}))
    assert figures["iunit_loss_lsb"] == pytest.approx(-0.1, abs=2e-4)
    assert figures["total_lsb"] == pytest.approx(0.81, abs=2e-4)


def test_half_unit_high_lowers_dac_gain(tmp_path):
    figures = figures_of(table(tmp_path / "a.txt", {"half_unit": 0.05}))
    assert figures["dac_gain_lsb"] == pytest.approx(0.25, abs=2e-4)


def test_residue_of_either_sign(tmp_path):
    errors = ((0.0, 0.0), (0.1, 0.1), (0.0, 0.0), (-0.1, -0.1))
    figures = figures_of(table(tmp_path / "a.txt", {"errors": errors}))
    assert figures["residue_lsb"] == pytest.approx(-0.2, abs=2e-4)
    assert figures["held_zero_lsb"] == pytest.approx(0.1, abs=2e-4)


# ----------------------------------------------------------------------------
# Worst of several reads, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("full", [(-0.3, 0.1), (0.1, -0.3)])
def test_worst_read_in_hold(tmp_path, full):
    errors = ((0.0, 0.0), (0.0, 0.0), full, (0.0, 0.0))
    figures = figures_of(table(tmp_path / "a.txt", {"errors": errors}))
    assert figures["held_full_lsb"] == pytest.approx(-0.3, abs=2e-4)


@pytest.mark.parametrize("zero, full", [(0.1, -0.3), (0.3, -0.1)])
def test_total_takes_worse_held_row(tmp_path, zero, full):
    errors = ((0.0, 0.0), (zero, zero), (full, full), (zero, zero))
    figures = figures_of(table(tmp_path / "a.txt", {"errors": errors}))
    assert figures["held_zero_lsb"] == pytest.approx(zero, abs=2e-4)
    assert figures["held_full_lsb"] == pytest.approx(full, abs=2e-4)
    assert figures["total_lsb"] == pytest.approx(0.35 + 0.2 + 0.3 + 0.01, abs=2e-4)


@pytest.mark.parametrize("full_scale", [(0.9, 0.3, 0.5, 0.3), (0.3, 0.5, 0.3, 0.1)])
def test_worst_dac_frame(tmp_path, full_scale):
    figures = figures_of(table(tmp_path / "a.txt", {"full_scale": full_scale}))
    assert figures["dac_full_scale_lsb"] == pytest.approx(0.5, abs=2e-4)
    assert figures["dac_gain_lsb"] == pytest.approx(0.55, abs=2e-4)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    code, figures, stderr = run(tmp_path / "absent.txt")
    assert code != 0
    assert not figures
    assert "error_budget.py" in stderr


def test_garbled_value_fails(tmp_path):
    path = table(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    lines[1500] = lines[1500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, _ = run(path)
    assert code != 0
    assert "total_lsb" not in figures


def test_nan_fails(tmp_path):
    path = table(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[1] = "nan"
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run(path)[0] != 0


def test_short_row_fails(tmp_path):
    path = table(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    lines[3000] = " ".join(lines[3000].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert run(path)[0] != 0


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "a.txt", columns=tuple(c for c in COLUMNS if c != "reach"))
    code, _, stderr = run(path)
    assert code != 0
    assert "reach" in stderr


def test_no_frame_after_full_scale_fails(tmp_path):
    code, _, stderr = run(table(tmp_path / "a.txt", inputs=(0.0, 0.0, FULL)))
    assert code != 0
    assert "after a full-scale frame" in stderr


def test_input_neither_zero_nor_full_fails(tmp_path):
    code, _, stderr = run(table(tmp_path / "a.txt", inputs=(0.0, 0.0, 510e-9, 0.0)))
    assert code != 0
    assert "neither" in stderr


def test_swapped_sign_of_bias_current_fails(tmp_path):
    code, _, stderr = run(table(tmp_path / "a.txt", {"reach_lsb": -2 * 255}))
    assert code != 0
    assert "swapped sign" in stderr


def test_results_are_finite(tmp_path):
    figures = figures_of(table(tmp_path / "a.txt"))
    assert all(math.isfinite(value) for value in figures.values())
