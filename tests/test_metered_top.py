# ============================================================================
# test_metered_top.py  tests of the metered top level writer
# ============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from metered_top import METERS, MeterError, meter   # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

TOP = """.subckt top VDDA VSS
Xmemory  IIN SNODE COMP EN csar_memory
Xdac     VBP COMP
+        DUMP SNODE VDDA csar_dac
Xcmp     COMP DUMP csar_comparator
.ends
"""


def test_known_answer():
    text = meter(TOP)
    assert "Xmemory  IIN SNODE COMP_MEMORY EN csar_memory" in text
    assert "Xdac     VBP COMP_DAC" in text
    assert "+        DUMP SNODE_DAC VDDA csar_dac" in text
    assert "Xcmp     COMP DUMP csar_comparator" in text
    lines = text.split("\n")
    meters = [line.split() for line in lines if line.startswith("Vmeter")]
    assert meters == [["Vmeter_memory", "COMP", "COMP_MEMORY", "0"],
                      ["Vmeter_dac", "COMP", "COMP_DAC", "0"],
                      ["Vmeter_half", "SNODE", "SNODE_DAC", "0"]]
    last_meter = max(index for index, line in enumerate(lines) if line.startswith("Vmeter"))
    assert lines.index(".ends") == last_meter + 1


def test_product_top_level():
    text = meter((ROOT / "spice" / "csar_adc.spice").read_text())
    assert text.count("Vmeter_") == len(METERS)


def test_missing_instance_fails():
    with pytest.raises(MeterError):
        meter(TOP.replace("Xdac", "Xother"))


def test_net_twice_fails():
    with pytest.raises(MeterError):
        meter(TOP.replace("VBP COMP", "COMP COMP"))


def test_net_absent_fails():
    with pytest.raises(MeterError):
        meter(TOP.replace("IIN SNODE COMP EN", "IIN SNODE OUT EN"))
