"""The bias's AC line-response bench (blocks/bias/line_response.py) against an independent
DC figure, and its issue-11 targets on the schematic at tt 1.08 V.

* H(0), the AC bench's 1 Hz point with IOUT_DCO into 0.65 V, must equal the DC line
  sensitivity that the CACE bench computes for D02 (a +-25 mV DC sweep of VDD, relative)
  within 3 % at tt 1.2 V: the AC figure and its deck (stimulus, ammeter, sign) are sound.
  (At 1.08 V the two differ by 4.4 %: the +-25 mV difference quotient sees the curvature of
  I(VDD) where the output cascode runs out of headroom into 0.65 V; 1.4 % at 1.2 V, 0.9 % at
  1.32 V.)
* With the DCO's own IREF-port load, |H(f) - H(0)| at the ripple frequencies must hold the
  issue-11 targets (1.5, 1.5, 3 uA/V at 4.17, 8.33, 16.7 MHz)."""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "blocks" / "bias"))
os.environ["PDK"] = "ihp-sg13g2"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("xschem") is None,
                                reason="needs ngspice and xschem")


@pytest.fixture(scope="module")
def lr():
    import line_response
    line_response.OUT.mkdir(parents=True, exist_ok=True)
    return line_response


@pytest.fixture(scope="module")
def net(lr):
    return lr.schematic_netlist()


def test_h0_matches_dc_line_sensitivity(lr, net):
    p = lr.run_point(net, "tt", 1.2, "vsrc", None)
    i0_dc, ls_dc = lr.dc_line_sens(net, "tt", 1.2)
    assert p["i0"] == pytest.approx(i0_dc, rel=1e-3)
    h0_rel = p["h0"][0] / p["i0"]
    assert ls_dc > 0.01, "the DC sweep found no line sensitivity: the check would be empty"
    assert h0_rel == pytest.approx(ls_dc, rel=0.03), (h0_rel, ls_dc)


def test_flat_to_the_ripple_frequencies(lr, net):
    p = lr.run_point(net, "tt", 1.08, "dco", None)
    for f in lr.F_RIP:
        assert abs(lr.dev(p, f)) <= lr.LIMITS[f], (f, abs(lr.dev(p, f)))


def test_the_dco_load_is_todays_dco(lr):
    """The bench's neutralizer cap is the DCO schematic's CN (the load follows the DCO)."""
    import re
    sch = (ROOT / "blocks" / "dco" / "xschem" / "dco.sch").read_text()
    m = re.search(r"\{name=CN model=cap_cmim w=([\d.]+)u l=([\d.]+)u", sch)
    assert m, "no CN cmim in the DCO schematic"
    assert float(m.group(1)) == pytest.approx(lr.CN_SIDE) and float(m.group(2)) == pytest.approx(lr.CN_SIDE)
    assert f"w={lr.CN_SIDE}u" in lr.load_lines("dco")
