# ============================================================================
# test_codes.py  tests of the convert code-error measurement
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import codes  # noqa: E402

CASE      = ROOT / "tests" / "cases" / "convert_run.log"
STEP_CASE = ROOT / "tests" / "cases" / "convert_step_run.log"


def run(path, group="eight"):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "codes.py"), "--group", group,
                           str(path)], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_codes():
    assert codes.ideal_code(10.9) == 3
    assert codes.ideal_code(147.3) == 37
    assert codes.ideal_code(1013.3) == 253
    assert codes.ideal_code(1100.0) == 255
    assert codes.ideal_code(-3.0) == 0


def test_case_file():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "code_error_lsb = 1"


def test_step_case_file():
    result = run(STEP_CASE, "step")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "step_error_lsb = 2"


def test_error_sign_is_ignored():
    low = [("eight", 147.3, 35)] + [("eight", 0.0, 0)] * 7
    high = [("eight", 147.3, 39)] + [("eight", 0.0, 0)] * 7
    assert codes.worst_error(low, "eight") == 2
    assert codes.worst_error(high, "eight") == 2


def test_worst_in_both_orders():
    rest = [("eight", 0.0, 0)] * 6
    first = [("eight", 400.0, 101), ("eight", 800.0, 203)] + rest
    second = [("eight", 800.0, 203), ("eight", 400.0, 101)] + rest
    assert codes.worst_error(first, "eight") == 3
    assert codes.worst_error(second, "eight") == 3


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.log").returncode != 0


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CASE.read_text().replace("code=37", "code=3x7"))
    assert run(path).returncode != 0


def test_missing_frame_fails(tmp_path):
    path = tmp_path / "run.log"
    lines = CASE.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    assert run(path).returncode != 0


def test_low_drdy_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(CASE.read_text().replace("code=37 drdy=1", "code=37 drdy=0"))
    assert run(path).returncode != 0


def test_empty_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    with pytest.raises(codes.CodeError):
        codes.worst_error(codes.parse(path.read_text().splitlines()), "eight")


def test_other_group_fails():
    assert run(STEP_CASE, "eight").returncode != 0
    assert run(CASE, "step").returncode != 0
