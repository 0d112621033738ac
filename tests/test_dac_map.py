# ============================================================================
# test_dac_map.py  tests of the DAC bit map and its netlist script
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MAP = ROOT / "layout" / "csar_dac_map.txt"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mapper = load("gen_csar_dac_map", ROOT / "layout" / "gen_csar_dac_map.py")
netlister = load("gen_csar_dac", ROOT / "spice" / "gen_csar_dac.py")


def write(path, rows):
    path.write_text("# a test map\n\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def committed_rows():
    return [line.split() for line in MAP.read_text().splitlines() if line.strip() and not line.startswith("#")]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_counts_of_the_committed_map():
    units, dummies = netlister.read_map(MAP)
    counts = [list(units.values()).count(bit) for bit in range(8)]
    assert counts == [1, 2, 4, 8, 16, 32, 64, 128]
    assert len(dummies) == 18 * 18 - 255


def test_centroids_cancel_a_gradient():
    units, _ = netlister.read_map(MAP)
    for bit in range(1, 8):
        places = [place for place, value in units.items() if value == bit]
        row = sum(r for r, _ in places) / len(places)
        column = sum(c for _, c in places) / len(places)
        assert (row, column) == pytest.approx((8.5, 8.5)), bit
    (place,) = [place for place, value in units.items() if value == 0]
    assert abs(place[0] - 8.5) == abs(place[1] - 8.5) == 0.5


def test_committed_map_is_the_generators():
    assert MAP.read_text() == mapper.text()


def test_committed_netlist_is_the_scripts():
    units, dummies = netlister.read_map(MAP)
    assert (ROOT / "spice" / "csar_dac.spice").read_text() == netlister.netlist(units, dummies)


def test_netlist_follows_the_map(tmp_path):
    rows = committed_rows()
    rows[1][2] = "6"  # one unit of bit 7 to bit 6
    path = tmp_path / "map.txt"
    write(path, rows)
    units, dummies = netlister.read_map(path)
    text = netlister.netlist(units, dummies)
    lines = [line for line in text.splitlines() if line.startswith("XU")]
    assert sum(" BL7 " in line for line in lines) == 127
    assert sum(" BL6 " in line for line in lines) == 65
    assert len(lines) == 255
    assert "XU6_R16C02 BL6 VBP VDDA csar_dac_unit" in lines


def test_rows_count_from_the_bottom(tmp_path):
    rows = [["D", "D", "D", "D"], ["D", "7", "D", "D"], ["4", "5", "6", "D"], ["0", "1", "2", "3"]]
    path = tmp_path / "map.txt"
    write(path, rows)
    units, dummies = netlister.read_map(path)
    assert units[2, 1] == 7
    assert units[1, 0] == 4
    assert units[0, 3] == 3
    assert (3, 0) in dummies and (2, 0) in dummies


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(netlister.MapError, match="cannot read"):
        netlister.read_map(tmp_path / "absent.txt")


def test_garbled_word(tmp_path):
    rows = committed_rows()
    rows[5][5] = "x"
    path = tmp_path / "map.txt"
    write(path, rows)
    with pytest.raises(netlister.MapError, match="neither a bit"):
        netlister.read_map(path)


def test_bit_out_of_range(tmp_path):
    rows = committed_rows()
    rows[5][5] = "8"
    path = tmp_path / "map.txt"
    write(path, rows)
    with pytest.raises(netlister.MapError, match="neither a bit"):
        netlister.read_map(path)


def test_ragged_rows(tmp_path):
    rows = committed_rows()
    rows[3] = rows[3][:-1]
    path = tmp_path / "map.txt"
    write(path, rows)
    with pytest.raises(netlister.MapError, match="unequal"):
        netlister.read_map(path)


def test_missing_bit(tmp_path):
    rows = [["D" if word == "0" else word for word in row] for row in committed_rows()]
    path = tmp_path / "map.txt"
    write(path, rows)
    with pytest.raises(netlister.MapError, match="bit 0 has no unit"):
        netlister.read_map(path)


def test_script_fails_with_no_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(netlister.read_map, "__defaults__", (tmp_path / "absent.txt",))
    assert netlister.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_script_runs():
    result = subprocess.run([sys.executable, str(ROOT / "spice" / "gen_csar_dac.py")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("csar_dac_unit") == 18 * 18
