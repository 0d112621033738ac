# ============================================================================
# test_verilog_to_spice.py  checks the gate netlist to SPICE script
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "verilog_to_spice.py"
CASES  = ROOT / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))
import verilog_to_spice as converter  # noqa: E402


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def run(tmp_path, source, *options):
    output = tmp_path / "out.spice"
    command = [sys.executable, str(SCRIPT), str(source),
               "--cells", str(CASES / "tiny_cells.spice"),
               "--output", str(output), *options]
    done = subprocess.run(command, capture_output=True, text=True)
    return done, output


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_tiny_counter_matches_known_answer(tmp_path):
    done, output = run(tmp_path, CASES / "tiny_counter.v",
                       "--top", "tiny_counter", "--power", "VDDL", "--ground", "VSS",
                       "--output-suffix", "_L",
                       "--ports", "CLK RSTN Q_L1 Q_L0 QN_L1 QN_L0 VDDL VSS")
    assert done.returncode == 0, done.stderr
    expected = (CASES / "tiny_counter.spice").read_text()
    assert output.read_text() == expected


def test_include_is_absolute(tmp_path):
    done, output = run(tmp_path, CASES / "tiny_counter.v", "--include")
    assert done.returncode == 0, done.stderr
    include = [line for line in output.read_text().splitlines() if line.startswith(".include")]
    assert include == [f".include {(CASES / 'tiny_cells.spice').resolve()}"]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_garbled_input_fails(tmp_path):
    done, output = run(tmp_path, CASES / "garbled.v")
    assert done.returncode != 0
    assert "unparsed" in done.stderr
    assert not output.exists()


def test_unknown_cell_fails():
    text = (CASES / "tiny_counter.v").read_text().replace("sg13g2_tiehi", "sg13g2_tiehi_9")
    module = converter.parse_verilog(text)
    cells = converter.read_cells(CASES / "tiny_cells.spice")
    with pytest.raises(converter.NetlistError, match="not in the SPICE library"):
        converter.to_spice(module, cells, "VDD", "VSS")


def test_port_order_must_cover_every_port():
    module = converter.parse_verilog((CASES / "tiny_counter.v").read_text())
    cells = converter.read_cells(CASES / "tiny_cells.spice")
    with pytest.raises(converter.NetlistError, match="port order"):
        converter.to_spice(module, cells, "VDD", "VSS", order=["CLK", "RSTN", "VDD", "VSS"])


def test_unconnected_input_fails():
    text = (CASES / "tiny_counter.v").read_text().replace(".RESET_B(RSTN)\n  );\n  sg13g2_dfrbp_1",
                                                          ".RESET_B()\n  );\n  sg13g2_dfrbp_1")
    module = converter.parse_verilog(text)
    cells = converter.read_cells(CASES / "tiny_cells.spice")
    with pytest.raises(converter.NetlistError, match="input RESET_B"):
        converter.to_spice(module, cells, "VDD", "VSS")
