# ============================================================================
# test_hold_error.py  tests of the held-current measurement
# ============================================================================

import pathlib

import pytest

from post_script import run_script

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "hold_error.py"

STEP = 10e-9


def table(path, held_after, vd_after=0.3, vdsat=lambda t: 0.2,
          columns=("held", "pin", "half", "vd", "vdsat", "sample", "rst", "vddd")):
    """SAMPLE high to 1.5 us, RST high in the first half of each 1 us cycle
    from 2 us. 998 nA enters at the pin and the half unit adds 2 nA while
    SAMPLE is high; the output then sinks 1 uA plus held_after(t), and the
    saturation voltage is vdsat(t)."""
    rows = [" ".join(["time"] + list(columns))]
    for index in range(int(13e-6 / STEP) + 1):
        t = index * STEP
        sampling = t < 1.5e-6
        sample = 1.2 if sampling else 0.0
        rst = 1.2 if t < 2e-6 or (t % 1e-6) < 0.5e-6 else 0.0
        held = 0.0 if sampling else 1e-6 + held_after(t)
        vd = 0.3 if sampling else vd_after
        values = {"held": held, "pin": 998e-9, "half": 2e-9 if sampling else 0.0, "vd": vd,
                  "vdsat": vdsat(t), "sample": sample, "rst": rst, "vddd": 1.2}
        rows.append(" ".join(f"{x:.9e}" for x in [t] + [values[c] for c in columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    return run_script(SCRIPT, path)[:2]


def test_known_step(tmp_path):
    code, figures = run(table(tmp_path / "a.txt", lambda t: 6e-9, vd_after=0.312))
    assert code == 0
    assert abs(figures["error_lsb"] - 1.5) < 1e-3
    assert abs(figures["drain_step_mv"] - 12) < 1e-3
    assert abs(figures["sampled_na"] - 1000) < 1e-3
    assert abs(figures["error_signed_na"] - 6) < 1e-3
    assert figures["hold_us"] > 9


def test_known_margin(tmp_path):
    code, figures = run(table(tmp_path / "a.txt", lambda t: 0.0, vd_after=0.312))
    assert code == 0
    assert abs(figures["drain_margin_mv"] - 100) < 1e-3


def test_margin_worst_in_both_orders(tmp_path):
    late = table(tmp_path / "a.txt", lambda t: 0.0, vdsat=lambda t: 0.2 if t < 6e-6 else 0.34)
    early = table(tmp_path / "b.txt", lambda t: 0.0, vdsat=lambda t: 0.34 if t < 6e-6 else 0.2)
    assert abs(run(late)[1]["drain_margin_mv"] + 40) < 1e-3
    assert abs(run(early)[1]["drain_margin_mv"] + 40) < 1e-3


def test_sign_is_kept_apart(tmp_path):
    code, figures = run(table(tmp_path / "a.txt", lambda t: -6e-9))
    assert code == 0
    assert abs(figures["error_lsb"] - 1.5) < 1e-3
    assert abs(figures["error_signed_na"] + 6) < 1e-3


def test_worst_in_both_orders(tmp_path):
    rising = table(tmp_path / "a.txt", lambda t: 2e-9 if t < 6e-6 else 8e-9)
    falling = table(tmp_path / "b.txt", lambda t: 8e-9 if t < 6e-6 else 2e-9)
    assert abs(run(rising)[1]["error_lsb"] - 2) < 1e-3
    assert abs(run(falling)[1]["error_lsb"] - 2) < 1e-3


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.txt")[0] != 0


@pytest.mark.parametrize("absent", ["held", "pin", "half", "vd", "vdsat"])
def test_missing_column_fails(tmp_path, absent):
    columns = tuple(c for c in ("held", "pin", "half", "vd", "vdsat", "sample", "rst", "vddd") if c != absent)
    path = table(tmp_path / "a.txt", lambda t: 0.0, columns=columns)
    assert run(path)[0] != 0


def test_garbled_value_fails(tmp_path):
    path = table(tmp_path / "a.txt", lambda t: 0.0)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run(path)[0] != 0


def test_too_few_resets_fails(tmp_path):
    path = table(tmp_path / "a.txt", lambda t: 0.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:500]) + "\n")
    assert run(path)[0] != 0
