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
- The signed pushing (issue 35): its gate (30 % with the sign, 0.25 MHz/V where |K| < 1 MHz/V)
  just inside and just past on each side; the model's table reproduces the committed grid at its
  points and does not swing between them; the compiled model, fed by the bias model, holds the
  grid and the points off it, and its table doubled, halved or reversed fails; the grid against
  a build's calibration measurements, and the sign-off's remeasurement of the grid, fail a stale
  table (a stand-in measurement: the real one is CPU-hours).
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


@pytest.mark.parametrize("kind", [k for k in fm.TOLERANCES if k not in fm.PUSH_KINDS])
@pytest.mark.parametrize("side", [1, -1])
def test_each_gate_just_inside_passes_just_past_fails(kind: str, side: int) -> None:
    how, tol = fm.TOLERANCES[kind]
    tol = K_TOL if kind == "K" else tol
    bench = 4.8e9 if kind in ("frequency", "oscillation") else 3.1e-3
    for frac, ok in ((0.999, True), (1.001, False)):
        model = bench * (1 + side * frac * tol) if how == "rel" else bench + side * frac * tol
        assert fm.judge(kind, model, bench, K_TOL)[0] is ok, (kind, side, frac)


@pytest.mark.parametrize("kind", fm.PUSH_KINDS)
@pytest.mark.parametrize("bench", [5.31e6, -18.3e6, 1.0e6, -1.0e6])
@pytest.mark.parametrize("side", [1, -1])
def test_the_signed_pushing_gate_is_relative_where_k_is_large(kind: str, bench: float, side: int) -> None:
    """|K| >= 1 MHz/V: within 30 % passes, just past fails, either way; half, double and the
    wrong sense fail."""
    for frac, ok in ((0.999, True), (1.001, False)):
        assert fm.judge(kind, bench * (1 + side * frac * fm.TOL_K_REL), bench, K_TOL)[0] is ok, (bench, side, frac)
    for factor in (0.5, 2.0, -1.0):
        assert not fm.judge(kind, factor * bench, bench, K_TOL)[0], factor


@pytest.mark.parametrize("kind", fm.PUSH_KINDS)
@pytest.mark.parametrize("bench", [0.0, -0.074e6, 0.999e6, -0.999e6])
@pytest.mark.parametrize("side", [1, -1])
def test_the_signed_pushing_gate_is_absolute_where_k_is_small(kind: str, bench: float, side: int) -> None:
    """|K| < 1 MHz/V: within 0.25 MHz/V passes, just past fails, either way."""
    for frac, ok in ((0.999, True), (1.001, False)):
        assert fm.judge(kind, bench + side * frac * fm.TOL_K_SMALL, bench, K_TOL)[0] is ok, (bench, side, frac)
    assert fm.TOL_K_REL == 0.30 and fm.K_SMALL == 1e6 and fm.TOL_K_SMALL == 0.25e6   # c-model-pushing's


def test_a_signed_pushing_point_off_fails_its_line_and_is_named() -> None:
    rows = [("K (grid)", f"1.32 V code {c}", 5.3e6, 5.31e6) for c in (64, 96)]
    rows.append(("K (grid)", "1.32 V code 127", -4.39e6, 5.31e6))
    lines = fm.verdicts(rows, K_TOL)
    assert not lines[0][0] and "worst 1.32 V code 127" in lines[0][1]
    assert [ok for ok, _ in lines[1:]] == [False] and "1.32 V code 127: model -4.390, block +5.310" in lines[1][1]
    assert all(ok for ok, _ in fm.verdicts(rows[:2], K_TOL))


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


def test_the_pushing_table_is_interpolated_as_measured() -> None:
    """The model's table (Python, held to the compiled model above): at every grid point its
    central difference is the committed grid's K; between grid codes it lies between its
    neighbours (linear in the code, no wiggle), and far beyond the supply nodes K is held."""
    p = fm.read_params()
    grid = fm.read_grid()
    assert set(grid) == set(fm.kp_table(p)), "the model's supply nodes are not the grid's"
    for v, pts in grid.items():
        for c, k in pts:
            assert fm.table_k(p, c, v) == pytest.approx(k, rel=1e-5, abs=1e3), (v, c)
        for (c0, k0), (c1, k1) in zip(pts, pts[1:]):
            km = fm.table_k(p, (c0 + c1) / 2, v)
            assert min(k0, k1) - 1e3 <= km <= max(k0, k1) + 1e3, (v, c0, c1)
    k_far = fm.pushing(p, 64, 0.6)[0]
    assert k_far == pytest.approx(fm.pushing(p, 64, min(grid) - fm.DVK)[0])


def _model_rows(va_text: str, osdi: dict, tmp: Path) -> list[tuple[bool, str]]:
    (tmp / "dco.va").write_text(va_text)
    out = tmp / "dco.osdi"
    res = subprocess.run(["openvaf", str(tmp / "dco.va"), "-o", str(out)], capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    return fm.verdicts(fm.push_rows(out, osdi["bias"], []), K_TOL)


def test_the_model_holds_the_grid_and_damage_fails(osdi, tmp_path) -> None:
    """fit_model.py --check's signed K against the committed grid (every supply node, every grid
    code), with the bias model feeding IREF: the landed model within c-model-pushing's tolerance
    at every point; the pushing table x2, x0.5 and of the wrong sense fail it."""
    va = (ROOT / "blocks" / "dco" / "model" / "dco.va").read_text()
    lines = _model_rows(va, osdi, tmp_path)
    assert lines and all(ok for ok, _ in lines), [t for ok, t in lines if not ok]
    for factor in (2.0, 0.5, -1.0):
        lines = _model_rows(fm.scale_pushing(va, factor), osdi, tmp_path)
        assert not lines[0][0] and "K (grid)" in lines[0][1], factor
        assert len([ok for ok, _ in lines if not ok]) > 10, factor


def test_a_stale_grid_fails_against_the_builds_traces() -> None:
    """The grid against the build's calibration measurements: traces that are the grid's own K
    (at grid codes and between them) pass; the block's K doubled, halved or reversed at one code
    (a grid the block moved away from) fails, naming that point."""
    grid = fm.read_grid()
    v = 1.2
    pts = [(c, k) for c, k in grid[v] if abs(k) >= fm.K_SMALL]
    same = [(v, c, k, 4.85e9) for c, k in pts[:2]]
    (c0, k0), (c1, k1) = pts[2], pts[3]
    same.append((v, (c0 + c1) / 2, (k0 + k1) / 2, 4.85e9))        # between two grid codes
    lines = fm.verdicts(fm.grid_rows(same), K_TOL)
    assert len(lines) == 1 and lines[0][0] and "grid against the build" in lines[0][1], lines
    for factor in (2.0, 0.5, -1.0):
        moved = same[:2] + [(same[2][0], same[2][1], factor * same[2][2], same[2][3])]
        lines = fm.verdicts(fm.grid_rows(moved), K_TOL)
        assert not lines[0][0] and any(not ok and f"code {same[2][1]:.0f}" in t for ok, t in lines[1:]), (factor, lines)


def _measured_as_committed(factor_at: tuple | None = None, spread: float = 0.0):
    """A stand-in for the schematic's grid measurement: the committed table's own K (one point
    times a factor), so that the sign-off's staleness check runs without its CPU-hours."""
    k = {(v, c): kk for key in ("points", "off_grid") for v, x in fm.read_grid(key).items() for c, kk in x}

    def measure(points, jobs):
        out = []
        for v, c in points:
            kk = k[(v, c)] * (factor_at[1] if factor_at and (v, c) == factor_at[0] else 1.0)
            out.append({"vdd": v, "code": c, "k": kk, "f": 4.86e9, "k_spread": spread, "i_core": 3.1e-3})
        return out
    return measure


def test_the_signoff_grid_check_fails_on_a_stale_table(monkeypatch, tmp_path) -> None:
    """fit_model.py --grid (make signoff): a fresh measurement equal to the committed table
    passes; one point of the block doubled, halved or reversed (on the grid or off it), or a
    point not settled, fails naming it."""
    monkeypatch.setattr(fm, "GRID_BUILD", tmp_path / "push_grid.json")
    monkeypatch.setattr(fm, "measure_grid", _measured_as_committed())
    assert fm.grid(1, update=False) == 0
    for where in ((1.32, 112), fm.OFF_GRID[0]):
        for factor in (2.0, 0.5, -1.0):
            monkeypatch.setattr(fm, "measure_grid", _measured_as_committed((where, factor)))
            assert fm.grid(1, update=False) == 1, (where, factor)
    monkeypatch.setattr(fm, "measure_grid", _measured_as_committed(spread=1e6))
    assert fm.grid(1, update=False) == 1
