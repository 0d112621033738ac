# ============================================================================
# test_settling.py  tests of the bias start-up settling measurement
# ============================================================================

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import settling  # noqa: E402

CASES = ROOT / "tests" / "cases"
TAU   = CASES / "bias_startup_tau.txt"    # EN at 100 us, tau 20, 40 and 10 us


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "settling.py"), str(path)],
                          capture_output=True, text=True)


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def write(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_first_order_rise():
    result = run(TAU)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "settle_us") == pytest.approx(40 * math.log(500), rel=0.002)
    assert figure(result.stdout, "settle_dac_us") == pytest.approx(20 * math.log(500), rel=0.002)
    assert figure(result.stdout, "settle_jb_us") == pytest.approx(10 * math.log(500), rel=0.002)


def test_enable_edge():
    names, columns = settling.read_waveform(TAU)
    assert settling.enable_time(columns[0], columns[1]) == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("order", [(2, 3, 4), (4, 3, 2), (3, 2, 4)])
def test_worst_in_any_order(order):
    names, columns = settling.read_waveform(TAU)
    names = names[:2] + [names[i] for i in order]
    columns = columns[:2] + [columns[i] for i in order]
    worst, each = settling.settling(names, columns)
    assert worst == pytest.approx(40e-6 * math.log(500), rel=0.002)
    assert each["ja"] == worst


def test_negative_currents():
    names, columns = settling.read_waveform(TAU)
    columns = columns[:2] + [[-value for value in column] for column in columns[2:]]
    worst, _ = settling.settling(names, columns)
    assert worst == pytest.approx(40e-6 * math.log(500), rel=0.002)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_no_enable_edge():
    result = run(CASES / "bias_startup_no_enable.txt")
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_current_ends_at_zero(tmp_path):
    names, columns = settling.read_waveform(TAU)
    columns[3] = [0.0] * len(columns[3])
    path = tmp_path / "dead.txt"
    write(path, names, columns)
    result = run(path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_still_drifting(tmp_path):
    names, columns = settling.read_waveform(TAU)
    columns[2] = [value * (1 + 0.01 * moment / columns[0][-1]) for value, moment in zip(columns[2], columns[0])]
    path = tmp_path / "drift.txt"
    write(path, names, columns)
    result = run(path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_garbled_line(tmp_path):
    lines = TAU.read_text().splitlines()
    words = lines[300].split()
    words[2] = "1.2.3"
    lines[300] = " ".join(words)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settling.WaveformError, match="line 301"):
        settling.read_waveform(path)
