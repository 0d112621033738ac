# ============================================================================
# test_compare_netlists.py  tests of the netlist comparison
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import compare_netlists  # noqa: E402

CASES = ROOT / "tests" / "cases" / "netlists"
BASE = CASES / "base.spice"


def run(before, after):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "compare_netlists.py"),
                           str(before), str(after)], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Equal netlists
# ----------------------------------------------------------------------------

def test_same_file():
    result = run(BASE, BASE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "base.spice: same, 6 devices" in result.stdout


def test_other_order_and_line_breaks():
    for before, after in ((BASE, CASES / "reordered.spice"), (CASES / "reordered.spice", BASE)):
        result = run(before, after)
        assert result.returncode == 0, result.stdout + result.stderr
        assert "1 same, 0 different" in result.stdout


def test_parsed_devices():
    circuit = compare_netlists.read_netlist(CASES / "reordered.spice")["mirror"]
    assert circuit["ports"] == ("IN", "OUT", "EN", "VDDA", "VSS")
    assert circuit["pininfo"][-1] == "VSS:B"
    assert circuit["devices"]["XMF"] == ("VDDA", "IN", "NG", "VSS", "sg13_lv_nmos",
                                         "w=0.15u", "l=4u", "ng=1", "m=1")


# ----------------------------------------------------------------------------
# Differences, found in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected", [
    ("node_changed.spice", "NM IN VSS VSS"),
    ("parameter_changed.spice", "l=2u"),
    ("device_missing.spice", "XCC[0]"),
    ("ports_swapped.spice", "OUT IN EN VDDA VSS"),
    ("direction_changed.spice", "VSS:I"),
])
def test_difference_fails(case, expected):
    for before, after in ((BASE, CASES / case), (CASES / case, BASE)):
        result = run(before, after)
        assert result.returncode == 1, result.stdout + result.stderr
        assert expected in result.stdout
        assert "DIFFERENT, 1 difference\n" in result.stdout


def test_dropped_bus_suffix():
    result = run(BASE, CASES / "bus_dropped.spice")
    assert result.returncode == 1
    assert "XCC new after" in result.stdout
    assert "XCC[0] missing after" in result.stdout
    assert "XCC[1] missing after" in result.stdout


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

def test_folders(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    before.mkdir()
    after.mkdir()
    for name in ("a.spice", "b.spice"):
        shutil.copy(BASE, before / name)
    shutil.copy(CASES / "reordered.spice", after / "a.spice")
    shutil.copy(CASES / "node_changed.spice", after / "b.spice")
    result = run(before, after)
    assert result.returncode == 1
    assert "a.spice: same" in result.stdout
    assert "b.spice: DIFFERENT" in result.stdout
    assert "1 same, 1 different" in result.stdout


def test_folder_missing_netlist(tmp_path):
    before, after = tmp_path / "before", tmp_path / "after"
    before.mkdir()
    after.mkdir()
    shutil.copy(BASE, before / "a.spice")
    shutil.copy(BASE, before / "b.spice")
    shutil.copy(BASE, after / "a.spice")
    result = run(before, after)
    assert result.returncode == 2
    assert "b.spice" in result.stderr


def test_empty_folders(tmp_path):
    (tmp_path / "before").mkdir()
    (tmp_path / "after").mkdir()
    result = run(tmp_path / "before", tmp_path / "after")
    assert result.returncode == 2
    assert "no netlist" in result.stderr


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_file():
    for before, after in ((BASE, CASES / "absent.spice"), (CASES / "absent.spice", BASE)):
        result = run(before, after)
        assert result.returncode == 2
        assert "cannot read" in result.stderr


def test_unparsed_line():
    result = run(BASE, CASES / "garbled.spice")
    assert result.returncode == 2
    assert "unparsed line" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (".subckt a X\nM1 X X X X n w=1u\n", "has no .ends"),
    (".subckt a X\nM1 X\n.ends\n", "device without nodes"),
    (".subckt a X\nM1 X X X X n\nM1 X X X X n\n.ends\n", "device M1 twice"),
    ("M1 X X X X n\n", "outside a subcircuit"),
    ("+ X\n", "continuation without a line"),
])
def test_malformed(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(compare_netlists.NetlistError, match=message):
        compare_netlists.read_netlist(path)


def test_file_and_folder(tmp_path):
    result = run(BASE, tmp_path)
    assert result.returncode == 2
    assert "both be files or both folders" in result.stderr
