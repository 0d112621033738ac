# ============================================================================
# test_memory_offset.py  tests of the held-current offset measurement
# ============================================================================

import pathlib

from post_script import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "memory_offset.py"

STEP   = 10e-9
FRAME  = 10e-6
INPUTS = (0.0, 1020e-9, 0.0)


def table(path, error, frames=3, columns=("held", "iin", "conv", "vddd")):
    """Frames of 10 us with CONV high from 2 us to 10 us; the input of each
    frame from INPUTS, and the held current IIN + 2 nA + error(t)."""
    rows = [" ".join(["time"] + list(columns))]
    for index in range(int(frames * FRAME / STEP) + 1):
        t = index * STEP
        frame = min(int(t / FRAME), frames - 1)
        iin = INPUTS[frame % len(INPUTS)]
        conv = 1.2 if 2e-6 <= t - frame * FRAME < 9.99e-6 else 0.0
        values = {"held": iin + 2e-9 + error(t), "iin": iin, "conv": conv, "vddd": 1.2}
        rows.append(" ".join(f"{x:.9e}" for x in [t] + [values[c] for c in columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    return run_script(SCRIPT, path)[:2]


def test_known_offset(tmp_path):
    code, figures = run(table(tmp_path / "a.txt", lambda t: 1.2e-9))
    assert code == 0
    assert abs(figures["offset_lsb"] - 0.3) < 1e-6
    assert abs(figures["worst_na"] - 1.2) < 1e-6
    assert figures["frames"] == 3


def test_sign_is_kept_in_worst(tmp_path):
    code, figures = run(table(tmp_path / "a.txt", lambda t: -2e-9))
    assert code == 0
    assert abs(figures["offset_lsb"] - 0.5) < 1e-6
    assert abs(figures["worst_na"] + 2) < 1e-6


def test_worst_in_both_orders(tmp_path):
    early = table(tmp_path / "a.txt", lambda t: 3e-9 if t < 10e-6 else 1e-9)
    late = table(tmp_path / "b.txt", lambda t: 1e-9 if t < 20e-6 else -3e-9)
    assert abs(run(early)[1]["offset_lsb"] - 0.75) < 1e-6
    assert abs(run(late)[1]["offset_lsb"] - 0.75) < 1e-6


def test_full_scale_frame_is_read(tmp_path):
    code, figures = run(table(tmp_path / "a.txt", lambda t: 4e-9 if 10e-6 < t < 20e-6 else 0.0))
    assert code == 0
    assert abs(figures["offset_lsb"] - 1) < 1e-6


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.txt")[0] != 0


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "a.txt", lambda t: 0.0, columns=("held", "conv", "vddd"))
    assert run(path)[0] != 0


def test_garbled_value_fails(tmp_path):
    path = table(tmp_path / "a.txt", lambda t: 0.0)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(path)[0] != 0


def test_too_few_frames_fails(tmp_path):
    assert run(table(tmp_path / "a.txt", lambda t: 0.0, frames=2))[0] != 0
