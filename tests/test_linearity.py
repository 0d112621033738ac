# ============================================================================
# test_linearity.py  tests of the DAC DNL and INL measurement
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import linearity  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "linearity.py"), str(path)],
                          capture_output=True, text=True)


def sweep(errors, lsb=4.0, offset=0.0):
    """Ideal currents with errors in LSB at given codes."""
    return [offset + lsb * (code + errors.get(code, 0.0)) for code in range(256)]


def write(path, currents):
    lines = []
    for step in range(256):
        code = step ^ (step >> 1)
        lines.append(f"{step:.8e} {code:.8e} {currents[code]:.8e}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_half_lsb_step():
    result = run(CASES / "dac_sweep_step128.txt")
    assert result.returncode == 0, result.stderr
    assert "dnl_lsb = 0.5000" in result.stdout
    assert "inl_lsb = 0.5000" in result.stdout
    assert "lsb_na = 4.00000" in result.stdout


def test_signs():
    currents = linearity.read_sweep(CASES / "dac_sweep_step128.txt")
    assert linearity.inl(currents)[128] == pytest.approx(0.5)
    assert linearity.dnl(currents)[127] == pytest.approx(0.5)
    assert linearity.dnl(currents)[128] == pytest.approx(-0.5)


def test_gain_and_offset_removed():
    currents = sweep({}, lsb=4.4, offset=10.0)
    assert linearity.worst(linearity.dnl(currents)) == pytest.approx(0, abs=1e-12)
    assert linearity.worst(linearity.inl(currents)) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("errors", [{50: 0.3, 150: -0.6}, {50: -0.6, 150: 0.3}])
def test_worst_in_either_order(errors):
    currents = sweep(errors)
    assert linearity.worst(linearity.inl(currents)) == pytest.approx(0.6)
    assert linearity.worst(linearity.dnl(currents)) == pytest.approx(0.6)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_garbled_current():
    result = run(CASES / "dac_sweep_garbled.txt")
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def test_missing_code():
    with pytest.raises(linearity.SweepError, match="missing"):
        linearity.read_sweep(CASES / "dac_sweep_short.txt")


def test_repeated_code(tmp_path):
    path = tmp_path / "twice.txt"
    write(path, sweep({}))
    lines = path.read_text().splitlines()
    lines[5] = lines[4]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(linearity.SweepError, match="twice"):
        linearity.read_sweep(path)


def test_swapped_sign(tmp_path):
    path = tmp_path / "negative.txt"
    write(path, [-current for current in sweep({})])
    result = run(path)
    assert result.returncode != 0
    assert "inl_lsb" not in result.stdout
