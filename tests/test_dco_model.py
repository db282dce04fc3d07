"""The DCO's Verilog-A model (blocks/dco/model): its check's gates, and the compiled model
against the fit's own functions, instanced where the block goes.

- judge(): every kind of comparison the model check makes passes just inside its tolerance and
  fails just past it, on both sides (a relative kind against a bench figure of 0 passes only 0);
  one frequency point past its limit fails the frequency line.
- The deck instances the model by position in the block's port order (block.yaml pins).
- OpenVAF compiles dco.va and bias.va; ngspice runs the DCO model with its IREF fed by the bias
  model (both instanced by position) and by ideal currents: the operating point's frequency, core
  current and swing are what the fit's Python functions give for the same words, code, supply
  and IREF (so the model follows IREF as fitted), and the IREF the DCO model sinks is the bias
  model's IOUT_DCO.  The fit itself is held to the block's measurements by fit_model.py --check
  in the sign-off (signoff.json 'model').
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bospur.env import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "dco" / "model"))
import fit_model as fm  # noqa: E402

K_TOL = 0.5e6


@pytest.mark.parametrize("kind", list(fm.TOLERANCES))
@pytest.mark.parametrize("side", [1, -1])
def test_each_gate_just_inside_passes_just_past_fails(kind: str, side: int) -> None:
    how, tol = fm.TOLERANCES[kind]
    tol = K_TOL if kind == "K" else tol
    bench = 4.8e9 if kind in ("frequency", "oscillation") else 3.1e-3
    for frac, ok in ((0.999, True), (1.001, False)):
        model = bench * (1 + side * frac * tol) if how == "rel" else bench + side * frac * tol
        assert fm.judge(kind, model, bench, K_TOL)[0] is ok, (kind, side, frac)


def test_a_relative_gate_on_a_zero_figure() -> None:
    assert fm.judge("core current", 0.0, 0.0, K_TOL)[0]
    assert not fm.judge("core current", 1e-9, 0.0, K_TOL)[0]


def test_one_frequency_point_past_fails_the_line() -> None:
    rows = [("frequency", f"p{k}", 5e9 * (1 + 0.001), 5e9) for k in range(20)]
    assert fm.verdicts(rows, K_TOL)[0][0]
    rows.append(("frequency", "bad", 5e9 * (1 - 0.00301), 5e9))
    ok, text = fm.verdicts(rows, K_TOL)[0]
    assert not ok and "(bad)" in text and "-0.301 %" in text


def test_the_deck_instances_the_model_by_the_blocks_port_order() -> None:
    pins = yaml.safe_load((ROOT / "blocks" / "dco" / "block.yaml").read_text())["pins"]
    nodes = fm.dco_nodes().split()
    assert len(nodes) == len(pins)
    expect = {"VDD": "vddc", "VSS": "0", "IREF": "iref", "OUTP": "outp", "OUTN": "outn",
              "C0": "vc0", "C3": "vc3", "F0": "vf0", "F4": "vf4", "R0": "vr0", "R1": "vr1", "R6": "vr6"}
    for pin, node in expect.items():
        assert nodes[pins.index(pin)] == node, pin


@pytest.fixture(scope="module")
def osdi(tmp_path_factory) -> dict[str, Path]:
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed (make test installs and checks them)")
    d = tmp_path_factory.mktemp("osdi")
    out = {}
    for block in ("dco", "bias"):
        out[block] = d / f"{block}.osdi"
        res = subprocess.run(["openvaf", str(ROOT / "blocks" / block / "model" / f"{block}.va"), "-o", str(out[block])],
                             capture_output=True, text=True)
        assert res.returncode == 0 and out[block].is_file(), res.stdout + res.stderr
    return out


POINTS = [("a", 1.2, 7, 15, 45, 96.7e-6), ("b", 1.2, 7, 15, 45, 82.2e-6), ("c", 1.2, 7, 15, 45, 111.2e-6),
          ("d", 1.08, 0, 31, 100, 90e-6), ("e", 1.32, 15, 0, 10, 105e-6), ("f", 1.2, 3, 8, 64, 60e-6)]


def test_the_compiled_model_is_the_fit(osdi) -> None:
    """Ideal IREF at each point: frequency, core current and swing as the fit's functions say."""
    p = fm.read_params()
    ops, _ = fm.simulate(fm.model_deck(POINTS, None, osdi["dco"]))
    for tag, v, cw, fw, code, ir in POINTS:
        want = fm.model_point(p, cw, fw, code, v, ops[tag]["iref"])
        assert ops[tag]["iref"] == pytest.approx(ir, rel=1e-4), tag          # the pin sinks what it is fed
        assert ops[tag]["f"] == pytest.approx(want["f"], rel=1e-7), tag
        assert ops[tag]["icore"] == pytest.approx(want["icore"], rel=1e-6), tag
        assert ops[tag]["i_vdd"] == pytest.approx(want["icore"], rel=1e-6), tag   # the supply pin draws it
        assert ops[tag]["swing"] == pytest.approx(want["swing"], rel=1e-6), tag
    # the core current and the frequency move with IREF (the tail mirrors it)
    assert ops["b"]["icore"] < ops["a"]["icore"] < ops["c"]["icore"]
    assert ops["c"]["f"] != ops["a"]["f"]


def test_the_bias_model_feeds_the_dco_models_iref(osdi) -> None:
    """Both models by position in their blocks' port order: the DCO model sinks the bias model's
    IOUT_DCO (its i0 (1 + sens dv + sens2 dv^2)), and at the reference the pushing was calibrated
    with the frequency is the pushing's alone."""
    body = (ROOT / "blocks" / "bias" / "model" / "bias.va").read_text()
    b = {k: float(v) for k, v in __import__("re").findall(r"parameter real (\w+) = (\S+);", body)}
    p = fm.read_params()
    pts = [("x", v, 7, 15, 45, 0) for v in (1.08, 1.2, 1.32)]
    ops, _ = fm.simulate(fm.model_deck([(f"x{k}", *pt[1:]) for k, pt in enumerate(pts)], osdi["bias"], osdi["dco"]))
    for k, (_, v, cw, fw, code, _) in enumerate(pts):
        o = ops[f"x{k}"]
        dv = v - b["vdd_nom"]
        i_bias = b["i0"] * (1 + b["sens"] * dv + b["sens2"] * dv * dv)
        assert o["i_iref"] == pytest.approx(i_bias, rel=1e-3)
        assert o["iref"] == pytest.approx(o["i_iref"], rel=1e-4)
        fb = float(fm.bank(p, cw, fw))
        assert o["f"] == pytest.approx(fb + fm.pushing(p, code, v)[1], abs=5e3)   # D ~ 0 on the bias's line
