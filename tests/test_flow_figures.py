# ============================================================================
# test_flow_figures.py  tests of the flow bench's figures
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def run(route="route.log", drc="drc_two.lyrdb", slow="timing_slow.txt", fast="timing_fast.txt"):
    command = [sys.executable, str(ROOT / "tools" / "flow_figures.py"),
               "--route-log", str(CASES / route), "--drc", str(CASES / drc),
               "--timing", f"slow={CASES / slow}", "--timing", f"fast={CASES / fast}"]
    return subprocess.run(command, capture_output=True, text=True)


def timing(path, corner, lines):
    path.write_text("\n".join([f"corner {corner}", *lines, "end"]) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_slow_ns = 98.8451",
        "hold_slack_slow_ns = 0.3988",
        "setup_slack_fast_ns = 99.5392",
        "hold_slack_fast_ns = -0.1742",
        "route_violations = 5",
    ]


def test_last_router_count():
    assert flow_figures.route_violations(CASES / "route.log") == 3


def test_drc_markers():
    assert flow_figures.drc_violations(CASES / "drc_two.lyrdb") == 2
    assert flow_figures.drc_violations(CASES / "drc_clean.lyrdb") == 0


def test_clean_block():
    result = run(drc="drc_clean.lyrdb")
    assert result.returncode == 0, result.stderr
    assert "route_violations = 3" in result.stdout


# ----------------------------------------------------------------------------
# Worst of several checks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(5.0, 3.0), (3.0, 5.0)])
def test_worst_setup_either_order(tmp_path, first, second):
    path = timing(tmp_path / "slow.txt", "slow",
                  [f"max setup {first}", f"max recovery {second}", "min hold 1.0"])
    setup, hold = flow_figures.worst_slacks(flow_figures.read_timing(path, "slow"))
    assert setup == pytest.approx(3.0)
    assert hold == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(0.4, -0.2), (-0.2, 0.4)])
def test_worst_hold_either_order(tmp_path, first, second):
    path = timing(tmp_path / "fast.txt", "fast",
                  ["max setup 9.0", f"min hold {first}", f"min removal {second}"])
    setup, hold = flow_figures.worst_slacks(flow_figures.read_timing(path, "fast"))
    assert setup == pytest.approx(9.0)
    assert hold == pytest.approx(-0.2)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_timing_report():
    result = run(slow="absent.txt")
    assert result.returncode != 0
    assert "slack" not in result.stdout


def test_missing_drc_report():
    result = run(drc="absent.lyrdb")
    assert result.returncode != 0
    assert "route_violations" not in result.stdout


def test_garbled_slack():
    result = run(slow="timing_garbled.txt")
    assert result.returncode != 0
    assert "garbled" in result.stderr
    assert result.stdout == ""


def test_report_ends_early():
    with pytest.raises(flow_figures.FigureError, match="ends early"):
        flow_figures.read_timing(CASES / "timing_short.txt", "slow")


def test_wrong_corner():
    with pytest.raises(flow_figures.FigureError, match="fast corner"):
        flow_figures.read_timing(CASES / "timing_slow.txt", "fast")


def test_no_hold_checks(tmp_path):
    path = timing(tmp_path / "slow.txt", "slow", ["max setup 9.0"])
    with pytest.raises(flow_figures.FigureError, match="no min checks"):
        flow_figures.read_timing(path, "slow")


def test_garbled_router_count():
    result = run(route="route_garbled.log")
    assert result.returncode != 0
    assert "garbled violation count" in result.stderr


def test_router_count_missing(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(flow_figures.FigureError, match="no violation count"):
        flow_figures.route_violations(path)


def test_garbled_drc_report():
    result = run(drc="drc_garbled.lyrdb")
    assert result.returncode != 0
    assert "not a report database" in result.stderr
