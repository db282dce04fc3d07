"""The pushing bench's settling gate and code search (blocks/dco/draft/benches.py push_control),
run by ngspice on a stand-in oscillator whose frequency and settling are known exactly.

The stand-in: vd = sin(2 pi phi(t)) from two B-sources, with
    f(t) = f0 + (V - V0) (K(rc) + A exp(-t / tau)),   K(rc) = S (rc - C0)
so K settles as A exp(-t / tau) towards K(rc).  The expected K of every third of the bench's
window is computed here from the same least-squares fit on the exact crossing times; A is
chosen so that the thirds spread just inside or just past the gate's tolerance
ksettle + krel |K| (dco.yaml's typical values), once with K small (the absolute part) and once
with K large (the relative part).  A window that fails must leave no figure (no .data values)
and an ngspice error line (the spec check's FAIL); one that passes must report its K.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from bospur.env import ROOT

sys.path.insert(0, str(ROOT / "blocks" / "dco" / "draft"))
import benches  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

F0, V0, DV, TAU = 4.6e9, 1.08, 0.025, 4e-9


def conditions(tmp: Path) -> dict[str, str]:
    """dco.yaml's typical conditions in SI (as CACE substitutes them), the run folder tmp."""
    from cace.common.spiceunits import spice_unit_convert
    ds = yaml.safe_load((ROOT / "blocks" / "dco" / "cace" / "dco.yaml").read_text())
    out = {}
    for name, c in ds["default_conditions"].items():
        v = str(c.get("typical"))
        out[name] = str(spice_unit_convert([c["unit"], v])) if c.get("unit") else v
    out.update({"vdd": f"{V0}", "dvdd": f"{DV}", "simpath": str(tmp), "filename": "tb", "N": "0"})
    return out


def deck(tmp: Path, slope: float, c0: float, amp: float, cpin: int | None, curv: float = 0.0) -> str:
    """The stand-in circuit with push_control(), CACE's substitutions done by hand."""
    cond = conditions(tmp)
    ctl = re.sub(r"CACE\[CACE\{seed=12345\} \+ CACE\{iterations=0\}\]", "12345", benches.push_control())
    ctl = re.sub(r"CACE\{(\w+)\}", lambda m: cond[m.group(1)], ctl)
    assert "CACE" not in ctl
    if cpin is not None:
        ctl = ctl.replace("let cpin = -1\n", f"let cpin = {cpin}\n", 1)
    ph = (f"({F0:g} * time + (vddp - {V0}) * (kc * time + {amp:g} * {TAU:g} * (1 - exp(-time / {TAU:g}))))")
    return f"""* stand-in oscillator for the pushing bench
.param vddp={V0} rc=0 kc={{{slope:g} * (rc - {c0:g}) + {curv:g} * (rc - {c0:g}) * (rc - {c0:g})}}
Vvdd vdd 0 {{vddp}}
Vidd vdd vddc 0
Rload vddc 0 1k
Viref iref 0 0
Bp outp 0 V = 0.5 * sin(2 * {math.pi!r} * {ph})
Bn outn 0 V = -0.5 * sin(2 * {math.pi!r} * {ph})
{ctl}
.end
"""


def run(tmp: Path, slope: float, c0: float, amp: float, cpin: int | None = None, curv: float = 0.0):
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "tb.spice").write_text(deck(tmp, slope, c0, amp, cpin, curv))
    r = subprocess.run(["ngspice", "--batch", "tb.spice"], cwd=tmp, capture_output=True, text=True,
                       env=dict(os.environ, OMP_THREAD_LIMIT="1"))
    data = tmp / "tb_0.data"
    vals = data.read_text().split() if data.is_file() else []
    return r, [float(x) for x in vals]


def clean(stderr: str) -> bool:
    """No error or warning from the control script (a '<' in a `let` is a file redirection to
    ngspice: it once turned the parabola step into 'chi: No such file or directory' silently)."""
    return not re.search(r"Error|Warning|No such file", stderr)


def expected(k: float, amp: float, tmp: Path) -> tuple[float, list[float]]:
    """K over the window and in its thirds, from the exact crossing times of both supplies."""
    cond = conditions(tmp)
    t0, t1 = float(cond["tmeas"]), float(cond["tstop"])

    def crossings(v: float) -> list[np.ndarray]:
        d = v - V0
        phi = lambda t: F0 * t + d * (k * t + amp * TAU * (1 - np.exp(-t / TAU)))
        freq = lambda t: F0 + d * (k + amp * np.exp(-t / TAU))
        out = []
        for half in (0.0, 0.5):          # rising at phase n, falling at n + 1/2
            n = np.arange(math.ceil(phi(t0) - half), math.floor(phi(t1) - half) + 1) + half
            t = n / F0
            for _ in range(30):
                t = t - (phi(t) - n) / freq(t)
            out.append(t)
        return out

    def f(cr: list[np.ndarray], a: float, b: float) -> float:
        fs = []
        for tc in cr:
            tc = tc[(tc >= a) & (tc <= b)]
            fs.append(1 / np.polyfit(np.arange(len(tc)), tc, 1)[0])
        return 0.5 * (fs[0] + fs[1])

    lo, hi = crossings(V0 - DV), crossings(V0 + DV)
    edges = np.linspace(t0, t1, 4)
    parts = [(f(hi, a, b) - f(lo, a, b)) / (2 * DV) for a, b in zip(edges[:-1], edges[1:])]
    return (f(hi, t0, t1) - f(lo, t0, t1)) / (2 * DV), parts


def amp_for(k: float, ratio: float, tmp: Path) -> float:
    """The settling amplitude A whose thirds spread by `ratio` times the gate's tolerance."""
    cond = conditions(tmp)
    tol = float(cond["ksettle"]) + float(cond["krel"]) * abs(k)
    _, p1 = expected(k, 1e6, tmp)
    spread_per_amp = (max(p1) - min(p1)) / 1e6    # linear in A
    return ratio * tol / spread_per_amp


@pytest.mark.parametrize("k", [0.2e6, 5e6], ids=["small-K-absolute-part", "large-K-relative-part"])
@pytest.mark.parametrize("ratio,settled", [(0.9, True), (1.1, False)], ids=["just-inside", "just-past"])
def test_the_gate_passes_a_window_just_inside_and_fails_one_just_past(tmp_path: Path, k, ratio, settled) -> None:
    slope, c0 = 0.1e6, 60.0                       # Hz/V per code; K(rc) = k at the pinned code
    code = int(round(c0 + k / slope))
    kk = slope * (code - c0)
    amp = amp_for(kk, ratio, tmp_path)
    kwin, parts = expected(kk, amp, tmp_path)
    r, vals = run(tmp_path / "run", slope, c0, amp, cpin=code)
    assert "calib: code" in r.stdout
    m = re.search(r"spread (\S+)", r.stdout)
    spread = float(m.group(1))
    assert spread == pytest.approx(max(parts) - min(parts), abs=1500)   # the bench's thirds: the exact ones within 0.0015 MHz/V
    if settled:
        assert "NOT SETTLED" not in r.stdout and clean(r.stderr)
        assert len(vals) == 10
        assert vals[0] == pytest.approx(abs(kwin), abs=1000)                     # kpush: the window's |K| (0.001 MHz/V)
        assert vals[2] == code and vals[9] == pytest.approx(spread, rel=1e-6)   # code_cal, k_spread
    else:
        assert "NOT SETTLED" in r.stdout
        assert vals == []                                                        # no figure
        assert re.search(r"^Error.*pushing_window_not_settled", r.stderr, re.M)  # the spec check's FAIL


def test_the_search_finds_the_null_of_a_settled_linear_pushing(tmp_path: Path) -> None:
    r, vals = run(tmp_path, 0.12e6, 70.4, 0.0)
    assert "NOT SETTLED" not in r.stdout and clean(r.stderr)
    codes = [int(float(c)) for c in re.findall(r"calib: code (\S+) K", r.stdout)]
    assert codes[:2] == [44, 84] and vals[2] == 70                             # cnom -/+ cstep, then the null
    assert vals[0] == pytest.approx(0.12e6 * 0.4, rel=1e-3) and vals[7] == len(codes)


def test_the_search_lands_on_the_null_of_a_convex_pushing_in_four_measurements(tmp_path: Path) -> None:
    """K(c) = S (c - 58.2) + Q (c - 58.2)^2, convex as the DCO's at the trough: the chord from
    44 and 84 falls short; the parabola through three points finds the null."""
    r, vals = run(tmp_path, 0.24e6, 58.2, 0.0, curv=0.004e6)
    codes = [int(float(c)) for c in re.findall(r"calib: code (\S+) K", r.stdout)]
    assert clean(r.stderr) and vals[2] == 58 and len(codes) == 4 and vals[7] == 4
    assert codes[:3] == [44, 84, 53] and vals[0] == pytest.approx(abs(0.24e6 * -0.2 + 0.004e6 * 0.04), rel=1e-3)


def test_a_search_measurement_that_has_not_settled_stops_the_calibration(tmp_path: Path) -> None:
    amp = amp_for(0.12e6 * (44 - 70.4), 2.0, tmp_path)
    r, vals = run(tmp_path, 0.12e6, 70.4, amp)
    assert len(re.findall(r"calib: code \S+ K", r.stdout)) == 1 and "NOT SETTLED" in r.stdout
    assert vals == [] and re.search(r"^Error.*pushing_window_not_settled", r.stderr, re.M)
    cal = (tmp_path / "tb_0.cal").read_text().splitlines()
    assert cal[0].split()[0] in ("1", "1.0", "1.00000E+00") or float(cal[0].split()[0]) == 1   # the trace kept


def test_the_committed_templates_are_the_draft_scripts_output(tmp_path: Path) -> None:
    """benches.py and draft_tb_dco.py are the source of the DCO's bench templates: a fresh
    draft must reproduce every committed template byte for byte."""
    r = subprocess.run([sys.executable, str(ROOT / "blocks" / "dco" / "draft" / "draft_tb_dco.py"), "--out", str(tmp_path)],
                       capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert r.returncode == 0, r.stderr
    committed = ROOT / "blocks" / "dco" / "cace" / "templates"
    drafted = sorted(p.name for p in tmp_path.iterdir())
    assert drafted and set(drafted) <= {p.name for p in committed.iterdir()}
    stale = [n for n in drafted if (tmp_path / n).read_bytes() != (committed / n).read_bytes()]
    assert not stale, f"templates not regenerated from draft_tb_dco.py: {stale}"
