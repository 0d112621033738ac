# ============================================================================
# test_logic_log.py  tests of the logic bench and reset test figures
# ============================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_log  # noqa: E402

CASES         = ROOT / "tests" / "cases" / "logic"
BENCH_PASS    = CASES / "bench_pass.log"
BENCH_FAIL    = CASES / "bench_fail.log"
RESET_PASS    = CASES / "reset_pass.log"
RESET_UNKNOWN = CASES / "reset_unknown.log"


def run(path, kind="bench"):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "logic_log.py"), "--kind", kind,
                           str(path)], capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            found[name] = int(value)
    return found


def edited(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_passing_bench_log():
    result = run(BENCH_PASS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "checks": 1494, "codes": 12}


def test_failing_bench_log_is_a_figure():
    result = run(BENCH_FAIL)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 5, "checks": 1494, "codes": 12}
    assert "code 36 for 147.300 nA, expected 37" in result.stdout
    assert "2 more not printed" in result.stdout


def test_reset_logs():
    result = run(RESET_PASS, "reset")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 0, "samples": 283}
    result = run(RESET_UNKNOWN, "reset")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unknown_outputs": 3, "samples": 283}
    assert "DRDY is z at 350.000 ns" in result.stdout


def test_log_from_signoff_dir(tmp_path):
    shutil.copy(RESET_PASS, tmp_path / "logic_reset.log")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "logic_log.py"), "--kind", "reset"],
                            capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["samples"] == 283


# ----------------------------------------------------------------------------
# Logs that must fail
# ----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    assert run(tmp_path / "absent.log").returncode != 0
    assert run(tmp_path / "absent.log", "reset").returncode != 0


def test_empty_log_fails(tmp_path):
    path = tmp_path / "empty.log"
    path.write_text("")
    assert run(path).returncode != 0
    assert run(path, "reset").returncode != 0


def test_unfinished_run_fails(tmp_path):
    assert run(edited(tmp_path, BENCH_PASS, "end of logic_bench\n", "")).returncode != 0
    assert run(edited(tmp_path, RESET_PASS, "end of logic_reset\n", ""), "reset").returncode != 0


def test_wrong_kind_fails():
    assert run(BENCH_PASS, "reset").returncode != 0
    assert run(RESET_PASS, "bench").returncode != 0


@pytest.mark.parametrize("old, new", [
    ("checks = 1494\n", ""),
    ("checks = 1494", "checks = 14x4"),
    ("checks = 1494", "checks = -1494"),
    ("codes = 12\n", "codes = 12\ncodes = 12\n"),
    ("failures = 0", "failures = 1"),
    ("summary dout      checks     120", "summary dout      checks     121"),
    ("end of logic_bench", "csar_adc_model: IUNIT of 0 A is below 4e-10 A, codes read 0\nend of logic_bench"),
    ("failures = 0", "failures = 0\nfailures not printed: 3"),
])
def test_garbled_bench_log_fails(tmp_path, old, new):
    assert run(edited(tmp_path, BENCH_PASS, old, new)).returncode != 0


def test_failure_lines_must_match_the_count(tmp_path):
    assert run(edited(tmp_path, BENCH_FAIL, "failures not printed: 2\n", "")).returncode != 0
    assert run(edited(tmp_path, BENCH_FAIL, "failures = 5", "failures = 4")).returncode != 0


def test_nothing_checked_fails(tmp_path):
    path = tmp_path / "bench.log"
    path.write_text("summary phases checks 0 failures 0\nfailures = 0\nchecks = 0\ncodes = 0\n"
                    "end of logic_bench\n")
    assert run(path).returncode != 0
    assert run(edited(tmp_path, RESET_PASS, "samples = 283", "samples = 0"), "reset").returncode != 0


def test_reset_counts_must_agree(tmp_path):
    assert run(edited(tmp_path, RESET_PASS, "unknown_outputs = 0", "unknown_outputs = 2"),
               "reset").returncode != 0
    assert run(edited(tmp_path, RESET_UNKNOWN, "unknown_outputs = 3", "unknown_outputs = 0"),
               "reset").returncode != 0
    assert run(edited(tmp_path, RESET_UNKNOWN, "unknown_outputs = 3", "unknown_outputs = 29"),
               "reset").returncode != 0


def test_parse_raises_on_unknown_line():
    with pytest.raises(logic_log.LogError):
        logic_log.parse(["VCD info: dumpfile logic.vcd opened for output.\n"], "bench")


# ----------------------------------------------------------------------------
# The commands on the controller
# ----------------------------------------------------------------------------
# The reset test runs in well under a second; the logic bench takes a few.

def copy_project(tmp_path):
    for folder in ("tb", "tools", "rtl", "model"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def command(tmp_path, script):
    return subprocess.run(["sh", f"tools/{script}"], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "out")})


def test_reset_command_on_the_controller(tmp_path):
    result = command(copy_project(tmp_path), "logic_reset.sh")
    assert result.returncode == 0, result.stdout + result.stderr
    found = figures(result.stdout)
    assert found["unknown_outputs"] == 0
    assert found["samples"] > 100


def test_reset_command_counts_an_output_without_reset(tmp_path):
    project = copy_project(tmp_path)
    source = project / "rtl" / "csar_sar.sv"
    text = source.read_text()
    assert "            DOUT <= '0;\n" in text
    source.write_text(text.replace("            DOUT <= '0;\n", ""))
    result = command(project, "logic_reset.sh")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["unknown_outputs"] == 8


@pytest.mark.parametrize("script", ["logic_reset.sh", "logic_bench.sh"])
def test_command_fails_when_the_rtl_does_not_compile(tmp_path, script):
    project = copy_project(tmp_path)
    source = project / "rtl" / "csar_sar.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    assert command(project, script).returncode != 0
