# ============================================================================
# test_flow_cells.py  tests of the gate and routed cell counts
# ============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_cells  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def run(netlist, routed):
    command = [sys.executable, str(ROOT / "tools" / "flow_cells.py"),
               str(CASES / netlist), str(CASES / routed)]
    return subprocess.run(command, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_netlist_counts():
    counts = flow_cells.verilog_cells(CASES / "cells_synthesized.v")
    assert counts == {"sg13g2_inv_1": 1, "sg13g2_nand2_1": 1, "sg13g2_dfrbpq_1": 2}


def test_routed_counts():
    counts = flow_cells.def_cells(CASES / "cells_routed.def")
    assert counts["sg13g2_fill_2"] == 2
    assert counts["sg13g2_dfrbpq_1"] == 2
    assert sum(counts.values()) == 9


def test_table():
    result = run("cells_synthesized.v", "cells_routed.def")
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()
    assert "| sg13g2_buf_4 | 0 | 1 | +1 |" in rows
    assert "| sg13g2_dfrbpq_1 | 2 | 2 | 0 |" in rows
    assert rows[-1] == "| total | 4 | 9 | +5 |"


def test_removed_cell_counts_down(tmp_path):
    routed = tmp_path / "routed.def"
    text = (CASES / "cells_routed.def").read_text()
    text = text.replace("COMPONENTS 9 ;", "COMPONENTS 8 ;")
    text = text.replace("    - _1_ sg13g2_inv_1 + PLACED ( 20160 15120 ) N ;\n", "")
    routed.write_text(text)
    rows = flow_cells.table(flow_cells.verilog_cells(CASES / "cells_synthesized.v"),
                            flow_cells.def_cells(routed))
    assert "| sg13g2_inv_1 | 1 | 0 | -1 |" in rows


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_def():
    result = run("cells_synthesized.v", "absent.def")
    assert result.returncode != 0
    assert result.stdout == ""


def test_miscounted_def():
    with pytest.raises(flow_cells.CellError, match="10 declared"):
        flow_cells.def_cells(CASES / "cells_routed_miscount.def")


def test_def_ends_early():
    result = run("cells_synthesized.v", "cells_routed_short.def")
    assert result.returncode != 0
    assert "ends early" in result.stderr


def test_netlist_ends_early(tmp_path):
    netlist = tmp_path / "cut.v"
    lines = (CASES / "cells_synthesized.v").read_text().splitlines()
    netlist.write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(flow_cells.CellError, match="endmodule"):
        flow_cells.verilog_cells(netlist)
