# ============================================================================
# test_resolve.py  tests of the comparator resolve measurement
# ============================================================================

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "resolve.py"
STEP = 5e-9
VDD = 1.2

# kind, code, difference in nA, capacitance in fF, resolve time in ns
TRIALS = [("plain", 128, 2.0, 25.0, 100.0),
          ("plain", 128, -2.0, 25.0, 150.0),
          ("recovery", 128, 2.0, 25.0, 200.0),
          ("recovery", 128, -2.0, 25.0, 120.0),
          ("capacitance", 0, 2.0, 40.0, 90.0),
          ("capacitance", 255, -2.0, 30.0, 90.0)]


def write_case(folder, trials=TRIALS, wrong=None):
    """One trial every 2 us: RST falls at 0.5 us into it and rises at 1 us."""
    log = ["Circuit: comparator, a test case for tools/resolve.py"]
    rows = ["time comp dec rst vddd"]
    for index, (kind, code, diff, cap, _) in enumerate(trials):
        log.append(f"trial kind={kind} code={code} aim_na={2 if diff > 0 else -2} diff_na={diff} at={index * 2e-6 + 0.49e-6:.6e}")
    for step in range(int(len(trials) * 2e-6 / STEP)):
        t = step * STEP
        index, local = int(t // 2e-6), t % 2e-6
        kind, code, diff, cap, resolve = trials[index]
        decide = 0.5e-6 <= local < 1e-6
        comp = 0.77 + (diff * 1e-9 / (cap * 1e-15)) * (local - 0.5e-6 if decide else 0.0)
        high = diff > 0 if index != wrong else diff < 0
        late = decide and local - 0.5e-6 >= resolve * 1e-9
        dec = VDD if (late and high) or (not decide and not high) else 0.0
        if decide and not late:
            dec = 0.0 if high else VDD
        rst = 0.0 if decide else VDD
        rows.append(f"{t:.9e} {comp:.9e} {dec:.9e} {rst:.9e} {VDD:.9e}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "comparator.txt").write_text("\n".join(rows) + "\n")
    return folder


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder / "run.log"), str(folder / "comparator.txt")],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_answers(tmp_path):
    code, figures = run(write_case(tmp_path))
    assert code == 0
    assert abs(figures["resolve_ns"] - 200) < 10
    assert abs(figures["plain_neg_resolve_ns"] - 150) < 10
    assert abs(figures["comp_cap_code0_ff"] - 40) < 1
    assert abs(figures["comp_cap_code128_ff"] - 25) < 1
    assert abs(figures["comp_cap_code255_ff"] - 30) < 1
    assert figures["wrong_decisions"] == 0


def test_worst_in_both_orders(tmp_path):
    swapped = [TRIALS[2], TRIALS[3], TRIALS[0], TRIALS[1]] + TRIALS[4:]
    first = tmp_path / "a"
    second = tmp_path / "b"
    first.mkdir()
    second.mkdir()
    assert abs(run(write_case(first))[1]["resolve_ns"] - 200) < 10
    assert abs(run(write_case(second, swapped))[1]["resolve_ns"] - 200) < 10


def test_wrong_sign_is_a_wrong_decision(tmp_path):
    code, figures = run(write_case(tmp_path, wrong=1))
    assert code == 0
    assert figures["wrong_decisions"] == 1
    assert "resolve_ns" not in figures


def test_missing_table_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "comparator.txt").unlink()
    assert run(tmp_path)[0] != 0


def test_garbled_trial_fails(tmp_path):
    write_case(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("diff_na=2.0", "diff_na=2..0", 1))
    assert run(tmp_path)[0] != 0


def test_missing_trial_fails(tmp_path):
    write_case(tmp_path)
    log = tmp_path / "run.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    assert run(tmp_path)[0] != 0
