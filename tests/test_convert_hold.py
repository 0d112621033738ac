# ============================================================================
# test_convert_hold.py  tests of the held-input reads
# ============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import convert_hold as bench   # noqa: E402
from waveform import WaveformError, read_table   # noqa: E402

STEP    = 10e-9
PERIOD  = 1e-6
FRAME   = 10e-6
PIN     = 1018.4e-9
HALF    = 2e-9
SWEEP   = [4.0 * code + 0.5 for code in range(256)]
CODES   = [254, 254, 253]


def rst_high(t):
    """High through cycles 0 and 1 of a frame, then in the first half of
    each later cycle."""
    into = t % FRAME
    return into < 2 * PERIOD or (into % PERIOD) < 0.5 * PERIOD


def table(path, held_error=lambda frame, trial: 0.0, dac_error=lambda frame, trial: 0.0,
          vbpc_step=lambda frame, trial: 0.0, skip_reset=None, columns=None):
    """A first frame from reset release with SAMPLE high from the start, then
    three frames; currents and VBPC set per read by the callables."""
    columns = columns or bench.COLUMNS
    rows = [" ".join(["time"] + columns)]
    end = 4 * FRAME + 0.6 * PERIOD
    for index in range(int(end / STEP) + 1):
        t = index * STEP
        frame = int(t // FRAME)
        into = t % FRAME
        sample = 1.2 if into < 1.5 * PERIOD else 0.0
        rst = 1.2 if rst_high(t) else 0.0
        if skip_reset is not None and frame == skip_reset[0] and int(into // PERIOD) == skip_reset[1]:
            rst = 1.2
        trial = min(max(int(into // PERIOD) - 2, 0), 7)
        code = CODES[frame - 1] if 1 <= frame <= 3 else 128
        held = PIN + HALF + held_error(frame, trial) * 1e-9 if sample == 0 else 0.0
        dac = (SWEEP[bench.trial_code(code, trial)] + dac_error(frame, trial)) * 1e-9
        values = {"held_a": held, "dac_a": dac, "half_a": HALF if sample else 0.0, "pin_a": PIN,
                  "sample": sample, "rst": rst,
                  "vbpc": 0.85 + 1e-3 * frame + (vbpc_step(frame, trial) * 1e-3 if sample == 0 else 0.0),
                  "vbpcd": 0.84, "dump": 0.97, "comp": 0.96, "supply": 1.2}
        rows.append(" ".join(f"{x:.9e}" for x in [t] + [values[c] for c in columns]))
    path.write_text("\n".join(rows) + "\n")
    return path


def analyse(path, codes=CODES):
    frames = bench.hold_reads(read_table(path, bench.COLUMNS), codes, SWEEP)
    return frames, bench.figures(frames)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_trial_codes():
    assert [bench.trial_code(254, trial) for trial in range(8)] == [128, 192, 224, 240, 248, 252, 254, 255]
    assert [bench.trial_code(5, trial) for trial in range(8)] == [128, 64, 32, 16, 8, 4, 6, 5]


def test_clean_run(tmp_path):
    frames, values = analyse(table(tmp_path / "a.txt"))
    assert [len(frame) for frame in frames] == [8, 8, 8]
    assert [read["code"] for read in frames[2]] == [128, 192, 224, 240, 248, 252, 254, 253]
    assert values["held_error_na"] == pytest.approx(0.0, abs=1e-3)
    assert values["dac_error_na"] == pytest.approx(0.0, abs=1e-3)
    assert values["vbpc_climb_mv"] == pytest.approx(2.0, abs=1e-3)
    assert frames[0][0]["sampled_na"] == pytest.approx(1020.4, abs=1e-3)


def test_known_errors(tmp_path):
    path = table(tmp_path / "a.txt",
                 held_error=lambda frame, trial: -1.5 if (frame, trial) == (2, 3) else 0.0,
                 dac_error=lambda frame, trial: 0.7 if (frame, trial) == (3, 6) else 0.0,
                 vbpc_step=lambda frame, trial: 4.0 if trial == 1 else 0.0)
    frames, values = analyse(path)
    assert values["held_error_na"] == pytest.approx(-1.5, abs=1e-3)
    assert values["dac_error_na"] == pytest.approx(0.7, abs=1e-3)
    assert values["vbpc_step_mv"] == pytest.approx(4.0, abs=1e-3)
    read = frames[1][3]
    assert (read["frame"], read["trial"], read["code"]) == (2, 3, 240)


@pytest.mark.parametrize("first, second", [(1.0, -1.5), (-1.5, 1.0), (1.5, -1.0)])
def test_worst_of_either_sign(tmp_path, first, second):
    path = table(tmp_path / "a.txt",
                 held_error=lambda frame, trial: first if (frame, trial) == (1, 2) else
                 second if (frame, trial) == (3, 5) else 0.0)
    _, values = analyse(path)
    assert values["held_error_na"] == pytest.approx(max((first, second), key=abs), abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------
def test_missing_reset_fails(tmp_path):
    with pytest.raises(WaveformError):
        analyse(table(tmp_path / "a.txt", skip_reset=(2, 5)))


def test_wrong_frame_count_fails(tmp_path):
    with pytest.raises(WaveformError):
        analyse(table(tmp_path / "a.txt"), codes=CODES[:2])


def test_missing_column_fails(tmp_path):
    path = table(tmp_path / "a.txt", columns=[c for c in bench.COLUMNS if c != "dac_a"])
    with pytest.raises(WaveformError):
        analyse(path)


def test_garbled_table_fails(tmp_path):
    path = table(tmp_path / "a.txt")
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace(lines[5].split()[3], "x")
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        analyse(path)
