# ============================================================================
# test_phase_margin.py  tests of the loop-gain measurement in bias_loop
# ============================================================================
# The control block of tb/bias_loop.spice runs on a linear two-pole loop of
# known gain, built with the same node and source names as the bench.

import cmath
import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
DECK  = ROOT / "tb" / "bias_loop.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Reference node: gm1 from VBP into C1 and g1. Gate line: follower gm2
# from REF into C2 and g2.
LOOP = """loop model
.subckt model vbp g1=1n c1=10p gm1=2u gm2=4u g2=4u c2=40p
C1 ref 0 {c1}
R1 ref 0 {1 / g1}
G1 ref 0 vbp 0 {gm1}
G2 0 vbp ref 0 {gm2}
R2 vbp 0 {1 / g2}
C2 vbp 0 {c2}
.ends
XBIAS vbp model PARAMS
IREF 0 xbias.ref dc 0 ac 1
IVBP 0 vbp dc 0 ac 0
"""


def control():
    return re.search(r"(?ms)^\.control$.*?^\.endc$", DECK.read_text())[0]


def simulate(tmp_path, **parameters):
    words = " ".join(f"{name}={value}" for name, value in parameters.items())
    deck = tmp_path / "loop.spice"
    deck.write_text(LOOP.replace("PARAMS", words) + control() + "\n.end\n")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)


def figure(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)", text)
    return float(found[-1]) if found else None


def expected(g1=1e-9, c1=10e-12, gm1=2e-6, gm2=4e-6, g2=4e-6, c2=40e-12):
    """Unity-gain frequency and phase margin of gm1 gm2 / ((g1 + s c1) (g2 + s c2))."""
    def gain(omega):
        return gm1 * gm2 / ((g1 + 1j * omega * c1) * (g2 + 1j * omega * c2))
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low / (2 * math.pi), 180 + math.degrees(cmath.phase(gain(low)))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("g2", [4e-6, 16e-6])
def test_two_pole_loop(tmp_path, g2):
    result = simulate(tmp_path, g2=g2, gm2=g2)
    hertz, margin = expected(g2=g2, gm2=g2)
    assert figure(result.stdout, "unity_gain_hz") == pytest.approx(hertz, rel=0.01)
    assert figure(result.stdout, "phase_margin_deg") == pytest.approx(margin, abs=0.5)


def test_margins_in_order(tmp_path):
    slow = figure(simulate(tmp_path, c2="80p").stdout, "phase_margin_deg")
    fast = figure(simulate(tmp_path, c2="10p").stdout, "phase_margin_deg")
    assert slow < fast
    assert slow == pytest.approx(expected(c2=80e-12)[1], abs=0.5)
    assert fast == pytest.approx(expected(c2=10e-12)[1], abs=0.5)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_no_crossing_prints_no_margin(tmp_path):
    result = simulate(tmp_path, gm1="1p")
    assert figure(result.stdout, "phase_margin_deg") is None
    assert "Error" in result.stdout + result.stderr
