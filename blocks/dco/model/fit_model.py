"""Fit dco.va to the block's measured typical-corner figures, or check that it still fits.

    python blocks/dco/model/fit_model.py --sweep          the IREF sweep of the schematic (tt,
                                                          3 supplies x 3 codes x 5 references at
                                                          the pushing words, 3 references at the
                                                          band's two ends: 51 transients, ~3.3
                                                          CPU-minutes) into
                                                          build/dco/model/iref_sweep.json
    python blocks/dco/model/fit_model.py --grid [--update] [--jobs N]
                                                          the block's static K on the pushing grid
                                                          (tt, 6 supplies x 9-25 codes and 15
                                                          points off the grid: 218 transients of
                                                          50 ns at 2 ps, ~145 CPU-minutes, ~40
                                                          CPU-s each); the committed table
                                                          push_grid.yaml held to it (exit 1 if
                                                          stale), or rewritten with --update
    python blocks/dco/model/fit_model.py --write [--pushing-only]
                                                          refit the FIT block of dco.va (runs the
                                                          sweep first if it is missing; the
                                                          pushing table from push_grid.yaml);
                                                          --pushing-only: the table and the bank
                                                          only
    python blocks/dco/model/fit_model.py --check X.osdi   hold the compiled model to the block
                                                          (exit 1 if off; what it checks: check())
Measurements (schematic netlist, tt): the tuning staircase of dco_tuning (every coarse code at
fine words 31 and 0, at the ripple trough, replication code rcode), the calibration traces of
dco_push (K and f at each code the calibration tried, around 1.08, 1.2 and 1.32 V) with its
figures at the calibrated code (core current, swing, the IREF the bias block delivers), the
pushing grid (push_grid.yaml, committed: the block's K at every 8th code at 1.055, 1.08, 1.2 and
1.32 V, every 4th below 64 at 1.32 V, every 16th at 1.14 and 1.26 V; --grid), and
the IREF sweep: the schematic with an ideal reference current (a testbench source) in place of
the bias, the pushing bench's words and 5 ps step, frequency, core current, swing and the IREF
pin's voltage at each point.  The pushing and the bank are fitted with the bias block's own
reference (as the benches measure them); the sweep gives the mirror (core current against IREF,
supply and code), the core current's pull on the frequency, the swing and the IREF pin.
The check instances the bias model feeding the DCO model by position in the blocks' own port
order (block.yaml pins), as a netlist instances the blocks.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "dco" / "draft"))
from bospur import results, spec as specmod  # noqa: E402
from bospur.env import BUILD, CORNERS_LIB, FlowError, kit_path, run_main, tool  # noqa: E402
import benches  # noqa: E402

VA = Path(__file__).with_name("dco.va")
BIAS_VA = ROOT / "blocks" / "bias" / "model" / "bias.va"
SWEEP = BUILD / "dco" / "model" / "iref_sweep.json"
CHECK_OUT = BUILD / "dco" / "model" / "check.json"
VNOM = 1.2
WORDS = (7, 15)         # the pushing bench's coarse and fine words (cword, fword of dco_push)
TOL_F = 0.003       # model frequency within 0.3 % of every measured tt point (about 15 MHz,
                    # a quarter of a fine step): the loop model's gain comes from df/dcode
TOL_K_OF_LIMIT = 0.25  # K at the calibrated code within a quarter of the R02 limit
TOL_I = 0.03        # core current within 3 % of the bench (the mirror fit's residual over the
                    # sweep is under 2.5 %)
TOL_IREF = 0.02     # the bias model's current into the DCO model's IREF within 2 % of what the
                    # bias block delivers to the DCO block (the bias model's own tolerance)
TOL_DF = 3e6        # the frequency's move with IREF within 3 MHz of the block's (a twentieth of
                    # a fine step; the fit's residual over the sweep's +-20 % is under 2.7 MHz)
TOL_SWING = 0.10    # swing within 10 % of the bench's
TOL_TRAN = 2e-4     # the transient's oscillation at the operating point's frequency within 0.02 %
# The signed pushing away from the calibrated code (issue 35; the loop model's LMS search walks the
# code 0..127 through K): the model's K within 30 % of the block's and of its sign, or within
# 0.25 MHz/V where the block's |K| is under 1 MHz/V (c-model-pushing's tolerance).  Held at every
# point of the committed grid and every calibration measurement of the build, and the committed
# grid itself to those measurements (a stale table fails).
TOL_K_REL = 0.30
K_SMALL = 1e6
TOL_K_SMALL = 0.25e6
PUSH_KINDS = ("K (grid)", "K (off the grid)", "K (calibration)", "grid against the build")
# the sweeps: reference current as a fraction of the bench's at tt 1.2 V
FIT_SCALES = (0.8, 0.95, 1.0, 1.05, 1.2)   # at the pushing words; the band's ends at 0.8, 1, 1.2
CHECK_SCALES = (0.85, 1.0, 1.15)


def _vec(line: str) -> list[float]:
    return [float(x) for x in line.split()]


def push_traces(corner: str = "tt") -> list[tuple[float, float, float, float]]:
    """(V0, code, K Hz/V, f Hz) of every calibration measurement at `corner`."""
    pts = []
    for cond, rd in results.latest_runs("dco", "schematic", "dco_push"):
        if cond["corner"] != corner:
            continue
        cal = list(rd.glob("*.cal"))
        if not cal:
            continue
        lines = cal[0].read_text().splitlines()
        nm = int(_vec(lines[0])[0])
        cv, kv, fv = (_vec(x)[:nm] for x in lines[1:4])
        pts += [(float(cond["vdd"]), c, k, f) for c, k, f in zip(cv, kv, fv)]
    if not pts:
        raise FlowError(f"no dco_push calibration traces at {corner}: run the dco benches first")
    return pts


def staircase(corner: str = "tt") -> tuple[float, int, list[tuple[int, int, float]]]:
    """(vdd, rcode, [(coarse word, fine word, f)]) of the tuning bench at `corner`."""
    segs, _ = benches.tuning_schedule(False)
    for cond, rd in results.latest_runs("dco", "schematic", "dco_tuning"):
        if cond["corner"] != corner:
            continue
        st = list(rd.glob("*.steps"))
        if not st:
            break
        fs = _vec(st[0].read_text())
        cmax = 2 ** benches.NC - 1
        return float(cond["vdd"]), int(float(cond["rcode"])), [
            (cmax - n, fw, f) for (n, fw), f in zip(segs, fs)]
    raise FlowError(f"no dco_tuning staircase at {corner}: run the dco benches first")


def figure(parameter: str, quantity: str, where: str) -> float:
    for m in results.load(BUILD / "dco" / "results" / "schematic.json"):
        if m.parameter == parameter and m.quantity == quantity and m.where == where and m.value is not None:
            return m.value
    raise FlowError(f"no {parameter}/{quantity} at {where} in build/dco/results/schematic.json")


def push_points() -> list[float]:
    """The supplies of the tt pushing calibration."""
    return sorted({v for v, _, _, _ in push_traces()})


# ------------------------------------------------------------------ the model's functions
# The pushing (issue 35): a table of the block's K at each supply node and grid code (push_grid.yaml,
# parameters kp<mV>_<code>), linear in the code between grid codes and linear in the supply
# between nodes (flat beyond the end nodes, so a supply far off, a start-up ramp, moves the
# frequency by a bounded slope); the frequency shift is its integral from VNOM.  K is measured as
# a 25 mV central difference, the mean of K over V0 -/+ DVK: the node values of the piecewise-
# linear K are solved so that that mean is the table's K at each node (a polynomial in the supply
# through the nodes, tried first, swung between them: 13.3 against the block's 10.8 MHz/V at
# 1.26 V code 127, and +6.1 at 1.33 V after 5.3 at 1.32 V).
KP_NAME = re.compile(r"kp(\d{4})_(\d{3})$")


def kp_name(vdd: float, code: int) -> str:
    return f"kp{round(vdd * 1000):04d}_{code:03d}"


def scale_pushing(va_text: str, factor: float) -> str:
    """dco.va's text with every value of its pushing table times factor (x2, x0.5, x-1: the
    damage the signed-K checks must catch; tests/test_dco_model.py, tests/test_handed_cases.py)."""
    out, n = re.subn(r"(parameter real kp\d{4}_\d{3} = )(\S+);",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6e};", va_text)
    if not n:
        raise FlowError("dco.va has no pushing table to scale (parameters kp<mV>_<code>)")
    return out


def kp_table(p: dict) -> dict[float, list[tuple[int, str]]]:
    """{supply node (V): [(grid code, parameter name)]} of the model's pushing table."""
    out: dict[float, list[tuple[int, str]]] = {}
    for k in p:
        m = KP_NAME.match(k)
        if m:
            out.setdefault(int(m[1]) / 1000, []).append((int(m[2]), k))
    if not out:
        raise FlowError("the model has no pushing table (parameters kp<mV>_<code>)")
    return {v: sorted(x) for v, x in sorted(out.items())}


def hat(x: float, lo: float, mid: float, hi: float) -> float:
    """1 at mid, linear to 0 at lo and at hi; lo == mid: 1 all the way left, hi == mid: right."""
    if x <= mid:
        return 1.0 if lo == mid else max(0.0, (x - lo) / (mid - lo))
    return 1.0 if hi == mid else max(0.0, (hi - x) / (hi - mid))


def hat_int(x: float, lo: float, mid: float, hi: float) -> float:
    """An antiderivative of hat() in x (0 at mid)."""
    y = min(x, mid)
    left = y - mid if lo == mid else (0.0 if y <= lo else (y - lo) ** 2 / (2 * (mid - lo))) - (mid - lo) / 2
    y = max(x, mid)
    right = y - mid if hi == mid else ((hi - mid) / 2 if y >= hi else (y - mid) - (y - mid) ** 2 / (2 * (hi - mid)))
    return left + right


def supply_hats(nodes: list[float]) -> list[tuple[float, float, float]]:
    """(lo, mid, hi) of each node's hat in the supply; the end ones flat outwards."""
    return [(nodes[k - 1] if k else v, v, nodes[k + 1] if k + 1 < len(nodes) else v) for k, v in enumerate(nodes)]


def supply_solve(nodes: list[float]) -> np.ndarray:
    """S with u = S @ (K at the nodes): the piecewise-linear K's node values u whose mean over
    each node's V0 -/+ DVK is that node's K."""
    hats, h = supply_hats(nodes), DVK
    m = np.array([[(hat_int(v + h, *hk) - hat_int(v - h, *hk)) / (2 * h) for hk in hats] for v in nodes])
    return np.linalg.inv(m)


def pushing(p: dict, code: float, v: float) -> tuple[float, float]:
    """(K at v, f shift from VNOM to v) of the model at replication code `code`, with the
    reference the pushing was calibrated with (what dco.va's pushing table computes)."""
    tab = kp_table(p)
    nodes = list(tab)
    kt = np.array([np.interp(code, [c for c, _ in tab[v0]], [p[k] for _, k in tab[v0]]) for v0 in nodes])
    u = supply_solve(nodes) @ kt
    hats = supply_hats(nodes)
    k = sum(uk * hat(v, *hk) for uk, hk in zip(u, hats))
    df = sum(uk * (hat_int(v, *hk) - hat_int(VNOM, *hk)) for uk, hk in zip(u, hats))
    return float(k), float(df)


def pushing_va(p: dict) -> tuple[str, str]:
    """dco.va's pushing: (declarations for the FIT block, statements for the PUSHING block)."""
    tab = kp_table(p)
    nodes = list(tab)
    sv = supply_solve(nodes)
    hats = supply_hats(nodes)
    n = len(nodes)
    decl = (f"    real {', '.join(f'kt{i}' for i in range(n))};   // K at each supply node, at the code\n"
            f"    real {', '.join(f'ku{i}' for i in range(n))};   // the piecewise-linear K's node values\n")
    st = [f"        // K at the supply nodes {', '.join(f'{v:g}' for v in nodes)} V, linear in the code between grid codes"]
    for i, v0 in enumerate(nodes):
        codes = [cd for cd, _ in tab[v0]]
        terms = []
        for m, (cd, name) in enumerate(tab[v0]):
            a = codes[m - 1] if m else cd - 1
            b = codes[m + 1] if m + 1 < len(codes) else cd + 1
            terms.append(f"{name} * hat(rc, {a}, {cd}, {b})")
        st.append(f"        kt{i} = " + "\n              + ".join(terms) + ";")
    st.append(f"        // in the supply: linear between the nodes, flat beyond the end ones; the node values solved so")
    st.append(f"        // that K's mean over each node's -/+{DVK * 1e3:g} mV (the block's central difference) is its K")
    for i in range(n):
        st.append(f"        ku{i} = " + " + ".join(f"({sv[i, j]:.9e}) * kt{j}" for j in range(n)) + ";")
    fmt = lambda hk: ", ".join(f"{x:g}" for x in hk)
    st.append("        kpush = " + "\n              + ".join(f"ku{i} * hat(v, {fmt(hk)})" for i, hk in enumerate(hats)) + ";")
    st.append("        fpush = " + "\n              + ".join(f"ku{i} * (hat_int(v, {fmt(hk)}) - hat_int(vnom, {fmt(hk)}))"
                                                        for i, hk in enumerate(hats)) + ";")
    return decl, "\n".join(st) + "\n"


def _terms(v, code):
    dv, c = np.asarray(v) - VNOM, np.asarray(code) / benches.CMAX
    return [np.ones_like(dv), dv, c, dv * c]


def core_current(p: dict, iref, v, code):
    """The model's core current (before its soft floor at 0): the mirror g(v, code) iref plus
    the offset h(v, code) the replication network takes from the diode."""
    t = _terms(v, code)
    return sum(tk * (p[f"g{k}"] * np.asarray(iref) + p[f"h{k}"]) for k, tk in enumerate(t))


def phi(p: dict, icore, fb):
    i, fn = np.asarray(icore) / 1e-3, np.asarray(fb) / 5e9
    return sum((p[f"p{k}"] + p[f"q{k}"] * fn) * i ** k for k in (1, 2, 3))


def bank(p: dict, cw, fw):
    cw, fw = np.asarray(cw, float), np.asarray(fw, float)
    return 1 / np.sqrt(p["kc0"] + p["kcc"] * cw + p["kcf"] * fw + p["kcc2"] * cw * cw)


def iref_of_pin(p: dict, v_iref: float) -> float:
    vov = v_iref - p["vir0"]
    return (vov / p["kvir"]) ** 2 if vov > 0 else 0.0


def soft(a: float, lo: float, width: float) -> float:
    z = (a - lo) / width
    return a if z > 40 else lo + width * np.log1p(np.exp(z))


def model_point(p: dict, cw: int, fw: int, code: int, v: float, iref: float) -> dict[str, float]:
    """What dco.va computes at an operating point (frequency, core current, swing), in Python:
    the fit's own functions, held to the compiled model by tests/test_dco_model.py."""
    dv = v - VNOM
    irb = p["irb0"] + p["irb1"] * dv + p["irb2"] * dv * dv
    ic = soft(float(core_current(p, iref, v, code)), 0.0, 1e-5)
    icb = soft(float(core_current(p, irb, v, code)), 0.0, 1e-5)
    fb = float(bank(p, cw, fw))
    f = fb + pushing(p, code, v)[1] + float(phi(p, ic, fb) - phi(p, icb, fb))
    i, fn = ic / 1e-3, fb / 5e9
    sw = soft(p["s0"] + p["s1"] * fn + (p["s2"] + p["s3"] * fn) * i + (p["s4"] + p["s5"] * fn) * i * i, 0.0, 1e-3)
    return {"f": f, "icore": ic, "swing": sw}


# ------------------------------------------------------------------ the IREF sweep (schematic)
def _netlist() -> Path:
    p = BUILD / "dco" / "netlist" / "schematic" / "dco.spice"
    if not p.is_file():
        raise FlowError("no build/dco/netlist/schematic/dco.spice: python -m bospur.flow netlist --block dco")
    return p


def _pins(block: str) -> list[str]:
    return list(yaml.safe_load((ROOT / "blocks" / block / "block.yaml").read_text())["pins"])


def dco_nodes(vdd: str = "vddc") -> str:
    """The DCO's nodes in the block's own port order (block.yaml pins): its bench's names."""
    fixed = {"VDD": vdd, "VSS": "0", "IREF": "iref", "OUTP": "outp", "OUTN": "outn"}
    out = []
    for pin in _pins("dco"):
        m = re.fullmatch(r"([CFR])(\d+)", pin)
        if pin in fixed:
            out.append(fixed[pin])
        elif m:
            out.append({"C": "vc", "F": "vf", "R": "vr"}[m[1]] + m[2])
        else:
            raise FlowError(f"dco pin {pin} has no bench node")
    return " ".join(out)


def _dut_at_tt() -> str:
    """The schematic DCO on the bench supply (its ammeter Vidd), the benches' 25 fF loads, the tt
    corner, the spiral and the netlist: the part the model's own decks share."""
    return f"""xdut {dco_nodes()} dco
Vvdd vdd 0 {{vddp}}
Vidd vdd vddc 0
CLP outp 0 {benches.CPRE}
CLN outn 0 {benches.CPRE}
.lib {CORNERS_LIB} tt
.include {ROOT / 'blocks' / 'dco' / 'spiral' / 'spiral_pi.spice'}
.include {_netlist()}"""


def sweep_deck(vdd: float, code: int, cw: int, fw: int, iref: float) -> str:
    """The schematic at tt with an ideal reference current into IREF (from the bench supply, so
    the DCO's ammeter reads the core alone), the benches' word drivers, load and kick."""
    return f"""* dco IREF sweep point: vdd {vdd} code {code} words {cw} {fw} iref {iref:.6g}
{_dut_at_tt()}
.temp 27
.option rshunt=1e12
.param vddp={vdd} rc={code} cw={cw} fw={fw}
Iref vdd iref {iref:.6g}
{benches.drivers()}
{benches.KICK}
.control
option reltol=1e-3
tran 5p 14n 0 5p
let vd = v(outp) - v(outn)
{benches.freq("8n")}
meas tran vir avg v(iref) from=8n
set numdgt=12
echo SWEEP
print fq iav sw vir
.endc
.end
"""


def run_sweep(points: list[tuple[float, int, int, int, float]]) -> list[dict]:
    """Each point one ngspice run, as many at once as this process has cores."""
    spiceinit = kit_path("libs.tech", "ngspice", ".spiceinit")
    ngspice = tool("ngspice")

    def one(k_pt):
        k, (vdd, code, cw, fw, iref) = k_pt
        with tempfile.TemporaryDirectory() as td:
            shutil.copy(spiceinit, Path(td) / ".spiceinit")
            (Path(td) / "s.sp").write_text(sweep_deck(vdd, code, cw, fw, iref))
            res = subprocess.run([ngspice, "-b", "s.sp"], capture_output=True, text=True, cwd=td)
        m = re.search(r"^SWEEP\n(.*)", res.stdout, re.M | re.S)
        got = dict(re.findall(r"^(\w+) = (\S+)", m.group(1), re.M)) if m else {}
        if not all(k in got for k in ("fq", "iav", "sw", "vir")):
            raise FlowError(f"IREF sweep point {vdd} V code {code} words {cw}/{fw} iref {iref:.4g}: "
                            f"no result: {(res.stdout + res.stderr)[-300:]}")
        f, i, sw, vir = (float(got[k]) for k in ("fq", "iav", "sw", "vir"))
        return {"vdd": vdd, "code": code, "cw": cw, "fw": fw, "iref": iref,
                "f": f, "i_core": i, "swing": sw, "v_iref": vir}

    jobs = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(one, enumerate(points)))


def fit_sweep_points(iref_nom: float) -> list[tuple[float, int, int, int, float]]:
    # 0.95 and 1.05: the slope at the reference itself, which sets the reference's share of the
    # pushing (the curve bends: flat below the reference, steep above it)
    pts = [(v, code, *WORDS, s * iref_nom) for v in (1.08, 1.2, 1.32) for code in (0, 64, 127)
           for s in FIT_SCALES]
    # the band's two ends (every coarse capacitor out at fine 31, in at fine 0): the core
    # current's pull on the frequency grows with the swing, which the band's top carries most
    pts += [(VNOM, 64, cw, fw, s * iref_nom) for cw, fw in ((0, 31), (15, 0)) for s in (0.8, 1.0, 1.2)]
    return pts


def check_sweep_points(code: int, iref_nom: float) -> list[tuple[float, int, int, int, float]]:
    return [(VNOM, code, *WORDS, s * iref_nom) for s in CHECK_SCALES]


def sweep(write: bool = True) -> list[dict]:
    iref_nom = figure("dco_push", "iref", f"tt {VNOM:g}V")
    rows = run_sweep(fit_sweep_points(iref_nom))
    if write:
        SWEEP.parent.mkdir(parents=True, exist_ok=True)
        SWEEP.write_text(json.dumps({"iref_nom": iref_nom, "points": rows}, indent=1))
    return rows


# ------------------------------------------------------------------ the pushing grid (schematic)
# The block's static K on a grid of replication codes at each supply R02 names (and the ripple
# trough), the table the model's pushing interpolates (issue 35: a polynomial fitted to the
# calibration traces alone, which sit near the calibrated codes, made a false null near code 115
# at 1.32 V).  Measured as c-model-pushing's points: two transients per point at V0 -/+ DVK, each
# from its own operating point with the kick, a fixed 2 ps step, reltol 1e-4, K from the least-
# squares frequency over every rising and falling crossing in 25-50 ns (benches.freq), the
# window's thirds as the settling gate.  ~40 CPU-s a transient: CPU-minutes, so make signoff
# (block.yaml signoff_scripts), never make test.
GRID = Path(__file__).with_name("push_grid.yaml")
GRID_BUILD = BUILD / "dco" / "model" / "push_grid.json"
# R02's supplies and the ripple trough, and two between (K at the top codes falls from 24 to
# 5.3 MHz/V between 1.2 and 1.32 V: linear between those two alone it was 33 % off at 1.26 V)
GRID_SUPPLIES = (1.055, 1.08, 1.14, 1.2, 1.26, 1.32)
GRID_STEP, GRID_TMEAS, GRID_TSTOP, GRID_RELTOL = 2e-12, 25e-9, 50e-9, 1e-4
DVK = 0.025
GRID_SETTLE = (0.03e6, 0.02)   # the thirds' K spread must be under 0.03 MHz/V + 2 % of |K|


# The block's K between the grid's codes and supplies, measured with the grid and not in the
# model's table: what the model's interpolation is held to (the check's "K (off the grid)")
OFF_GRID = [(1.055, 60), (1.08, 100), (1.08, 116), (1.08, 124), (1.2, 20), (1.2, 45), (1.23, 48),
            (1.23, 96), (1.23, 127), (1.29, 48), (1.29, 96), (1.29, 127), (1.32, 2), (1.32, 38), (1.32, 100)]


def grid_codes(vdd: float) -> list[int]:
    """Every 8th code and the top one at R02's supplies and the trough, every 16th between them;
    every 4th below 64 at 1.32 V, where K crosses zero fastest (-18 MHz/V at code 0 to +6 at 64)."""
    step = 8 if any(abs(vdd - v) < 1e-9 for v in (1.055, 1.08, 1.2, 1.32)) else 16
    codes = set(range(0, benches.CMAX, step)) | {benches.CMAX}
    if abs(vdd - 1.32) < 1e-9:
        codes |= set(range(0, 65, 4))
    return sorted(codes)


def grid_deck(vdd: float, code: int) -> str:
    """One static transient of the schematic at supply vdd: tt, the pushing words, IREF from the
    bias block's schematic on the same supply (IOUT_AUX into 0.65 V), 25 fF per output, the kick."""
    bias = BUILD / "bias" / "netlist" / "schematic" / "bias.spice"
    if not bias.is_file():
        raise FlowError("no build/bias/netlist/schematic/bias.spice: python -m bospur.flow netlist --block bias")
    tmeas, tstop = f"{GRID_TMEAS:.6g}", f"{GRID_TSTOP:.6g}"
    return f"""* dco static pushing point: vdd {vdd} code {code} words {WORDS[0]} {WORDS[1]}
{_dut_at_tt()}
.include {bias}
.temp 27
.option rshunt=1e12 klu
.param vddp={vdd:.6g} rc={code} cw={WORDS[0]} fw={WORDS[1]}
Xbias vdd 0 irefb iaux bias
Viref irefb iref 0
Vaux iaux 0 0.65
{benches.drivers()}
{benches.KICK}
.control
option reltol={GRID_RELTOL:g}
tran {GRID_STEP:.6g} {tstop} 0 {GRID_STEP:.6g}
let vd = v(outp) - v(outn)
{benches.freq(tmeas, tstop, parts=True)}
set numdgt=12
let fp0 = fpart[0]
let fp1 = fpart[1]
let fp2 = fpart[2]
echo GRID
print fq fp0 fp1 fp2 iav
.endc
.end
"""


def measure_grid(points: list[tuple[float, int]], jobs: int) -> list[dict]:
    """K (Hz/V), f and core current at each (V0, code): two transients, as many at once as jobs."""
    spiceinit = kit_path("libs.tech", "ngspice", ".spiceinit")
    ngspice = tool("ngspice")

    def one(run):
        vdd, code = run
        with tempfile.TemporaryDirectory() as td:
            shutil.copy(spiceinit, Path(td) / ".spiceinit")
            (Path(td) / "g.sp").write_text(grid_deck(vdd, code))
            res = subprocess.run([ngspice, "-b", "g.sp"], capture_output=True, text=True, cwd=td,
                                 env=dict(os.environ, OMP_THREAD_LIMIT="1"))
        m = re.search(r"^GRID\n(.*)", res.stdout, re.M | re.S)
        got = dict(re.findall(r"^(\w+) = (\S+)", m.group(1), re.M)) if m else {}
        try:
            return [float(got[k]) for k in ("fq", "fp0", "fp1", "fp2", "iav")]
        except (KeyError, ValueError):
            raise FlowError(f"pushing grid point {vdd:g} V code {code}: no result: "
                            f"{(res.stdout + res.stderr)[-300:]}") from None

    runs = [(round(v + s * DVK, 6), c) for v, c in points for s in (-1, 1)]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        got = dict(zip(runs, ex.map(one, runs)))
    rows = []
    for v, c in points:
        lo, hi = got[(round(v - DVK, 6), c)], got[(round(v + DVK, 6), c)]
        kp = [(hi[1 + k] - lo[1 + k]) / (2 * DVK) for k in range(3)]
        rows.append({"vdd": v, "code": c, "k": (hi[0] - lo[0]) / (2 * DVK), "f": 0.5 * (hi[0] + lo[0]),
                     "k_spread": max(kp) - min(kp), "i_core": 0.5 * (hi[4] + lo[4])})
    return rows


def grid_settled(row: dict) -> bool:
    return row["k_spread"] <= GRID_SETTLE[0] + GRID_SETTLE[1] * abs(row["k"])


def write_grid(rows: list[dict], off: list[dict], when: str) -> None:
    """The committed table: a short report of the measurement, with its method and command."""
    head = f"""# The DCO block's static pushing K on a grid of replication codes (the table dco.va's pushing
# interpolates; issue 35).  Measured {when} by
#     python blocks/dco/model/fit_model.py --grid --update
# on the block's schematic netlist (not the model): tt, words C={WORDS[0]} F={WORDS[1]}, IREF from the
# bias block's schematic on the same supply (IOUT_AUX into 0.65 V), 25 fF from each output to VSS, a
# 200 uA 50 ps kick into OUTP at t=0, each run from its own operating point, a fixed
# {GRID_STEP * 1e12:g} ps step, reltol {GRID_RELTOL:g}; K = (f(V0 + {DVK * 1e3:g} mV) - f(V0 - {DVK * 1e3:g} mV)) / {2 * DVK * 1e3:g} mV, each f a
# least-squares period over every rising and falling zero crossing of V(OUTP) - V(OUTN) in
# {GRID_TMEAS * 1e9:g}-{GRID_TSTOP * 1e9:g} ns (benches.freq).  k_spread: K in the window's three thirds, max - min (every
# point settled: under {GRID_SETTLE[0] / 1e6:g} MHz/V + {100 * GRID_SETTLE[1]:g} % of |K|).  f_ghz: the two runs' mean.
# points: the grid (the model's table); off_grid: codes and supplies between the grid's, measured
# alike and not in the table (the check holds the model's interpolation to them).
# make signoff remeasures both (fit_model.py --grid) and fails when this table is stale; make test
# holds the model to both and the grid to the build's own calibration traces (fit_model.py --check).
"""
    lines = [head, "corner: tt", f"words: {{coarse: {WORDS[0]}, fine: {WORDS[1]}}}"]
    for key, rs in (("points", rows), ("off_grid", off)):
        lines.append(f"{key}:")
        for r in sorted(rs, key=lambda r: (r["vdd"], r["code"])):
            lines.append(f"  - {{vdd: {r['vdd']:g}, code: {r['code']}, k_mhz_per_v: {r['k'] / 1e6:.3f}, "
                         f"k_spread: {r['k_spread'] / 1e6:.3f}, f_ghz: {r['f'] / 1e9:.6f}, "
                         f"i_core_ma: {r['i_core'] * 1e3:.4f}}}")
    GRID.write_text("\n".join(lines) + "\n")


def read_grid(key: str = "points") -> dict[float, list[tuple[int, float]]]:
    """{supply: [(code, K Hz/V)]} of the committed table (key points), or of its points off the
    grid (key off_grid)."""
    if not GRID.is_file():
        raise FlowError(f"no {GRID.relative_to(ROOT)}: python blocks/dco/model/fit_model.py --grid --update")
    out: dict[float, list[tuple[int, float]]] = {}
    for pt in yaml.safe_load(GRID.read_text())[key]:
        out.setdefault(float(pt["vdd"]), []).append((int(pt["code"]), float(pt["k_mhz_per_v"]) * 1e6))
    return {v: sorted(x) for v, x in sorted(out.items())}


# ------------------------------------------------------------------ fit
def fit_pushing_and_bank() -> dict[str, float]:
    """The pushing table: the committed grid's K (push_grid.yaml) as it stands (a fit to the
    calibration traces alone, which cluster near the calibrated codes, left the rest of the code
    range to the fit's shape: issue 35); the bank from the staircase less the pushing's shift."""
    p = {kp_name(v, c): k for v, pts in read_grid().items() for c, k in pts}
    vdd, rc, stair = staircase()
    _, shift = pushing(p, rc, vdd)
    cw = np.array([s[0] for s in stair], float)
    fw = np.array([s[1] for s in stair], float)
    fb = np.array([s[2] for s in stair]) - shift          # bank frequency at VNOM
    kc0, kcc, kcf, kcc2 = np.linalg.lstsq(np.column_stack([np.ones_like(cw), cw, fw, cw ** 2]),
                                          fb ** -2, rcond=None)[0]
    p.update(kc0=kc0, kcc=kcc, kcf=kcf, kcc2=kcc2)
    return p


def fit_reference_line() -> dict[str, float]:
    """irb(VDD) = irb0 + irb1 dv + irb2 dv^2: the reference the pushing was calibrated with, the
    bias block's IOUT_DCO, as the bias model states it (blocks/bias/model/bias.va: i0 (1 + sens
    dv + sens2 dv^2), fitted to the bias block's own benches).  Its local slope is in every K
    the calibration measured (about -0.5 MHz/V per uA/V at the pushing words): with the same
    line here, the pair of models gives the calibrated K whatever the slope, and the DCO model
    fed a fixed IREF loses the reference's share, as the block does."""
    body = re.search(r"// FIT BEGIN\n(.*?)    // FIT END", BIAS_VA.read_text(), re.S).group(1)
    b = {m.group(1): float(m.group(2)) for m in re.finditer(r"parameter real (\w+) = (\S+);", body)}
    return {"irb0": b["i0"], "irb1": b["i0"] * b["sens"], "irb2": b["i0"] * b.get("sens2", 0.0)}


def fit_from_sweep(rows: list[dict], p: dict) -> dict[str, float]:
    """Mirror, IREF pin, swing and the core current's pull on f, from the IREF sweep."""
    col = {k: np.array([r[k] for r in rows], float) for k in rows[0]}
    t = _terms(col["vdd"], col["code"])
    g = np.linalg.lstsq(np.column_stack([tk * col["iref"] for tk in t] + t), col["i_core"], rcond=None)[0]
    out = {**{f"g{k}": g[k] for k in range(4)}, **{f"h{k}": g[4 + k] for k in range(4)}}
    kvir, vir0 = np.polyfit(np.sqrt(col["iref"]), col["v_iref"], 1)
    out.update(vir0=vir0, kvir=kvir)
    # the swing against the core current and the band (fb at the point's words)
    fn = bank(p, col["cw"], col["fw"]) / 5e9
    i = col["i_core"] / 1e-3
    s = np.linalg.lstsq(np.column_stack([np.ones_like(i), fn, i, i * fn, i * i, i * i * fn]), col["swing"], rcond=None)[0]
    out.update({f"s{k}": s[k] for k in range(6)})
    # Phi: within each (vdd, code, words) group the frequency moves with the core current only
    # (the supply and the code are fixed): differences against the group's middle reference
    groups: dict[tuple, list[dict]] = {}
    for r in rows:
        groups.setdefault((r["vdd"], r["code"], r["cw"], r["fw"]), []).append(r)
    a, y = [], []
    for key, g_rows in groups.items():
        g_rows = sorted(g_rows, key=lambda r: r["iref"])
        mid = g_rows[len(g_rows) // 2]
        fnb = float(bank(p, key[2], key[3])) / 5e9
        for r in g_rows:
            if r is mid:
                continue
            i1, i0 = r["i_core"] / 1e-3, mid["i_core"] / 1e-3
            a.append([i1 ** k - i0 ** k for k in (1, 2, 3)] + [fnb * (i1 ** k - i0 ** k) for k in (1, 2, 3)])
            y.append(r["f"] - mid["f"])
    pq = np.linalg.lstsq(np.array(a), np.array(y), rcond=None)[0]
    out.update({f"p{k}": pq[k - 1] for k in (1, 2, 3)})
    out.update({f"q{k}": pq[2 + k] for k in (1, 2, 3)})
    return out


def fit(pushing_only: bool = False) -> dict[str, float]:
    """Every FIT parameter; with pushing_only the pushing table and the bank (the bank is the
    staircase less the pushing's shift, so the two go together) and the rest as dco.va has them
    (the grid remeasured, the IREF sweep not)."""
    if pushing_only:
        p = {k: v for k, v in read_params().items() if k in ORDER}
        p.update(fit_pushing_and_bank())
        return {k: float(v) for k, v in p.items()}
    if not SWEEP.is_file():
        print("dco model: no IREF sweep in build/dco/model: running it (tt, ~3.3 CPU-minutes)")
        sweep()
    rows = json.loads(SWEEP.read_text())["points"]
    p = fit_pushing_and_bank()
    p.update(fit_reference_line())
    p.update(fit_from_sweep(rows, p))
    return {k: float(v) for k, v in p.items()}


ORDER = ["kc0", "kcc", "kcf", "kcc2",
         "irb0", "irb1", "irb2", "vir0", "kvir", "g0", "g1", "g2", "g3", "h0", "h1", "h2", "h3",
         "p1", "p2", "p3", "q1", "q2", "q3", "s0", "s1", "s2", "s3", "s4", "s5"]


def read_params() -> dict[str, float]:
    body = re.search(r"// FIT BEGIN\n(.*?)    // FIT END", VA.read_text(), re.S).group(1)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"parameter real (\w+) = (\S+);", body)}


def fit_order(p: dict[str, float]) -> list[str]:
    """The FIT block's parameters: the pushing table (by supply, then code), then the rest."""
    return [k for v in kp_table(p).values() for _, k in v] + ORDER


def write(p: dict[str, float]) -> None:
    decl, stmts = pushing_va(p)
    body = "".join(f"    parameter real {k} = {p[k]:.6e};\n" for k in fit_order(p)) + decl
    text = re.sub(r"(// FIT BEGIN\n).*?(    // FIT END)", lambda m: m.group(1) + body + m.group(2),
                  VA.read_text(), flags=re.S)
    text = re.sub(r"(// PUSHING BEGIN[^\n]*\n).*?(        // PUSHING END)", lambda m: m.group(1) + stmts + m.group(2),
                  text, flags=re.S)
    VA.write_text(text)


# ------------------------------------------------------------------ the compiled model
def model_deck(points: list[tuple], bias_osdi: Path | None, dco_osdi: Path, tran: tuple | None = None) -> str:
    """The DCO model where the block goes: instanced by position in the block's port order,
    its IREF fed by the bias model (instanced likewise, IOUT_AUX into 0.65 V as in the
    benches) or, with bias_osdi None, by an ideal current (parameter ir).  `points`:
    (tag, vdd, cw, fw, code, ir) each an operating point; `tran`: one (vdd, cw, fw, code)
    transient whose oscillation is timed."""
    bias_nodes = {"VDD": "vdd", "VSS": "0", "IOUT_DCO": "irefb", "IOUT_AUX": "iaux"}
    if bias_osdi is not None:
        feed = [f"Nbias {' '.join(bias_nodes[p] for p in _pins('bias'))} biasm", ".model biasm bias",
                "Viref irefb iref 0", "Vaux iaux 0 0.65"]
    else:
        feed = ["Iref vdd irefb {ir}", "Viref irefb iref 0"]
    # `print` with numdgt: echo gives 6 digits, 5 kHz at 5 GHz, a quarter of K's tolerance
    ctl = ["option reltol=1e-6 abstol=1e-15", "set numdgt=12"]
    for tag, vdd, cw, fw, code, ir in points:
        ctl += [f"alterparam vddp = {vdd}", f"alterparam cw = {cw}", f"alterparam fw = {fw}",
                f"alterparam rc = {code}", f"alterparam ir = {ir}", "reset", "op",
                "let mf = @ndut[freq]", "let mi = @ndut[icore]", "let mr = @ndut[iref]",
                "let ms = @ndut[swing]", "let ma = i(Vidd)", "let mb = i(Viref)",
                f"echo OP {tag}", "print mf mi mr ms ma mb", "destroy all"]
    if tran:
        # timed after the start-up (the kick and the amplitude's growth: the first nanoseconds'
        # crossings are off by 0.1 %): 20 periods from 5 ns
        vdd, cw, fw, code, ir = tran
        ctl += [f"alterparam vddp = {vdd}", f"alterparam cw = {cw}", f"alterparam fw = {fw}",
                f"alterparam rc = {code}", f"alterparam ir = {ir}", "reset",
                "tran 0.5p 10n 0 0.5p", "let vd = v(outp) - v(outn)",
                "meas tran t1 when vd=0 rise=1 from=5n", "meas tran t2 when vd=0 rise=21 from=5n",
                "meas tran vmx max vd from=5n", "meas tran vmn min vd from=5n",
                "let tt1 = t1", "let tt2 = t2", "let vx = vmx", "let vn = vmn",
                "echo TRAN", "print tt1 tt2 vx vn"]
    loads = ([f"pre_osdi {bias_osdi}"] if bias_osdi is not None else []) + [f"pre_osdi {dco_osdi}"]
    return "\n".join([
        "* the DCO model fed by " + ("the bias model" if bias_osdi is not None else "an ideal reference current"),
        ".model dcom dco",
        ".param vddp=1.2 cw=7 fw=15 rc=64 ir=96.6u",
        "Vvdd vdd 0 {vddp}", "Vidd vdd vddc 0",
        *feed,
        f"Ndut {dco_nodes()} dcom",
        benches.drivers(),
        ".control", *loads, *ctl, ".endc", ".end", ""])


def simulate(deck: str) -> tuple[dict[str, dict[str, float]], tuple | None]:
    with tempfile.TemporaryDirectory() as td:
        (Path(td) / "m.sp").write_text(deck)
        res = subprocess.run([tool("ngspice"), "-b", "m.sp"], capture_output=True, text=True, cwd=td)
    def values(block: str, names: list[str]) -> list[float] | None:
        got = dict(re.findall(r"^(\w+) = (\S+)", block, re.M))
        try:
            return [float(got[n]) for n in names]
        except (KeyError, ValueError):
            return None

    ops, tran = {}, None
    for m in re.finditer(r"^OP (\S+)\n(.*?)(?=^OP |^TRAN|\Z)", res.stdout, re.M | re.S):
        v = values(m.group(2), ["mf", "mi", "mr", "ms", "ma", "mb"])
        if v:
            ops[m.group(1)] = dict(zip(("f", "icore", "iref", "swing", "i_vdd", "i_iref"), v))
    t = re.search(r"^TRAN\n(.*)", res.stdout, re.M | re.S)
    if t:
        tran = values(t.group(1), ["tt1", "tt2", "vx", "vn"])
    if not ops:
        raise FlowError(f"the model deck gave no operating point: {(res.stdout + res.stderr)[-400:]}")
    return ops, (tuple(tran) if tran else None)


def compile_bias(td: Path) -> Path:
    out = td / "bias.osdi"
    res = subprocess.run([tool("openvaf"), str(BIAS_VA), "-o", str(out)], capture_output=True, text=True)
    if res.returncode != 0 or not out.is_file():
        raise FlowError(f"OpenVAF failed on {BIAS_VA.name}: {(res.stdout + res.stderr)[-300:]}")
    return out


# ------------------------------------------------------------------ judging
# each kind of comparison: (relative or absolute, tolerance); K's is a share of R02's limit
TOLERANCES = {"frequency": ("rel", TOL_F), "K": ("abs", None), "core current": ("rel", TOL_I),
              "IREF from the bias": ("rel", TOL_IREF), "oscillation": ("rel", TOL_TRAN),
              "swing": ("rel", TOL_SWING), "IREF pull on f": ("abs", TOL_DF),
              **{k: ("push", TOL_K_REL) for k in PUSH_KINDS}}


def k_tolerance() -> float:
    return TOL_K_OF_LIMIT * specmod.load().check("R02", "kpush").max * 1e6


def judge(kind: str, model: float, bench: float, k_tol: float) -> tuple[bool, float]:
    """(within tolerance, error): relative kinds |model / bench - 1| (a bench figure of 0
    matches only 0), absolute kinds |model - bench|, each against TOLERANCES[kind]; the signed
    pushing kinds relative (TOL_K_REL: the sign with it) where |bench| >= K_SMALL, else absolute
    (TOL_K_SMALL)."""
    how, tol = TOLERANCES[kind]
    if kind == "K":
        tol = k_tol
    if how == "push":
        if abs(bench) < K_SMALL:
            return abs(model - bench) <= TOL_K_SMALL, model - bench
        err = model / bench - 1
        return abs(err) <= tol, err
    if how == "rel":
        err = (0.0 if model == 0 else float("inf")) if bench == 0 else model / bench - 1
    else:
        err = model - bench
    return abs(err) <= tol, err


def push_text(model: float, bench: float, names: tuple[str, str] = ("model", "block")) -> str:
    """One signed-K comparison in words: the two K and the error against its allowance."""
    ok, err = judge(PUSH_KINDS[0], model, bench, 0.0)
    e = (f"{err / 1e6:+.3f} MHz/V, limit {TOL_K_SMALL / 1e6:g} where |K| < {K_SMALL / 1e6:g}"
         if abs(bench) < K_SMALL else f"{100 * err:+.1f} %, limit {100 * TOL_K_REL:g} %")
    return f"{names[0]} {model / 1e6:+.3f}, {names[1]} {bench / 1e6:+.3f} MHz/V ({e})"


def push_share(model: float, bench: float) -> float:
    """The error as a share of its allowance (1 at the limit): the worst of a set."""
    _, err = judge(PUSH_KINDS[0], model, bench, 0.0)
    return abs(err) / (TOL_K_SMALL if abs(bench) < K_SMALL else TOL_K_REL)


def verdicts(rows: list[tuple[str, str, float, float]], k_tol: float) -> list[tuple[bool, str]]:
    """One line per comparison (kind, where, model, bench); the frequency points summed up in
    one line with their worst error, each signed-pushing kind in one line with its worst point
    and one line more for every point past its limit."""
    out = []
    freq = [(judge(k, m, b, k_tol), w) for k, w, m, b in rows if k == "frequency"]
    if freq:
        worst = max(freq, key=lambda x: abs(x[0][1]))
        out.append((all(ok for (ok, _), _ in freq),
                    f"frequency: worst error {100 * worst[0][1]:+.3f} % ({worst[1]}) over {len(freq)} tt points "
                    f"(limit {100 * TOL_F:.1f} %)"))
    for kind in PUSH_KINDS:
        pts = [(w, m, b) for k, w, m, b in rows if k == kind]
        if not pts:
            continue
        bad = [(w, m, b) for w, m, b in pts if not judge(kind, m, b, k_tol)[0]]
        w, m, b = max(pts, key=lambda x: push_share(x[1], x[2]))
        names = ("grid", "build") if kind == "grid against the build" else ("model", "block")
        out.append((not bad, f"{kind}, signed K at {len(pts)} points: worst {w}: {push_text(m, b, names)}"))
        out += [(False, f"{kind}: {w}: {push_text(m, b, names)}") for w, m, b in bad]
    units = {"K": (1e-6, "MHz/V"), "core current": (1e3, "mA"), "IREF from the bias": (1e6, "uA"),
             "oscillation": (1e-9, "GHz"), "swing": (1, "Vpp"), "IREF pull on f": (1e-6, "MHz")}
    for kind, where, m, b in rows:
        if kind == "frequency" or kind in PUSH_KINDS:
            continue
        ok, err = judge(kind, m, b, k_tol)
        s, unit = units[kind]
        how, tol = TOLERANCES[kind]
        lim = f"{100 * tol:g} %" if how == "rel" else f"{(k_tol if kind == 'K' else tol) * s:g} {unit}"
        e = f"{100 * err:+.2f} %" if how == "rel" else f"{err * s:+.3g} {unit}"
        a, other = ("transient", "operating point") if kind == "oscillation" else ("model", "block")
        out.append((ok, f"{'|K|' if kind == 'K' else kind} {where}: {a} {m * s:.5g}, {other} {b * s:.5g} {unit} "
                        f"({e}, limit {lim})"))
    return out


def table_k(p: dict, code: float, v: float) -> float:
    """The table's K at (code, v) as the block's is measured: the central difference of its
    shift over v -/+ DVK (at a node, exactly the node's K)."""
    return (pushing(p, code, v + DVK)[1] - pushing(p, code, v - DVK)[1]) / (2 * DVK)


def model_k(points: list[tuple[float, int]], dco_osdi: Path, bias_osdi: Path) -> list[float]:
    """The compiled model's K (Hz/V) at each (V0, code), fed by the bias model: operating points
    at V0 -/+ DVK, K from the frequency's operating-point value (@<instance>[freq])."""
    # the deck runs in a temporary folder: the libraries by absolute path
    ops, _ = simulate(model_deck([(f"g{k}{side}", v + sgn * DVK, *WORDS, c, 0) for k, (v, c) in enumerate(points)
                                  for side, sgn in (("lo", -1), ("hi", 1))], Path(bias_osdi).resolve(),
                                 Path(dco_osdi).resolve()))
    try:
        return [(ops[f"g{k}hi"]["f"] - ops[f"g{k}lo"]["f"]) / (2 * DVK) for k in range(len(points))]
    except KeyError as exc:
        raise FlowError(f"the model deck gave no operating point {exc}") from None


def push_rows(dco_osdi: Path, bias_osdi: Path, traces: list[tuple[float, float, float, float]]) -> list[tuple]:
    """The signed pushing rows: the compiled model against every point of the committed grid, its
    points off the grid and every calibration measurement of this build, and the grid
    (interpolated to the measured codes) against those measurements."""
    gk = {(kind, v, c): k for kind, key in (("K (grid)", "points"), ("K (off the grid)", "off_grid"))
          for v, pts in read_grid(key).items() for c, k in pts}
    tp = [(v, int(c)) for v, c, _, _ in traces]
    km = model_k([(v, c) for _, v, c in gk] + tp, dco_osdi, bias_osdi)
    rows = [(kind, f"{v:g} V code {c}", m, k) for ((kind, v, c), k), m in zip(gk.items(), km)]
    rows += [("K (calibration)", f"{v:g} V code {c}", m, k)
             for (v, c), m, (_, _, k, _) in zip(tp, km[len(gk):], traces)]
    return rows + grid_rows(traces)


def grid_rows(traces: list[tuple[float, float, float, float]]) -> list[tuple]:
    """The committed grid, interpolated as the model interpolates it, against the build's
    calibration measurements (V0, code, K, f)."""
    tab = {kp_name(v, c): k for v, pts in read_grid().items() for c, k in pts}
    return [("grid against the build", f"{v:g} V code {c:.0f}", table_k(tab, c, v), k) for v, c, k, _ in traces]


def check(osdi: Path) -> int:
    """The compiled model against the block at tt:
    - with the bias model feeding its IREF (both instanced by position in their blocks' port
      order): the frequency at every third staircase point and every calibration measurement
      (TOL_F), |K| at each calibrated code from the operating points 25 mV either side
      (TOL_K_OF_LIMIT of R02), the core current and the IREF at each calibrated point (TOL_I,
      TOL_IREF), and one transient at 1.2 V: it oscillates at the operating point's frequency
      (TOL_TRAN) with the bench's swing (TOL_SWING);
    - the signed K (TOL_K_REL, TOL_K_SMALL; issue 35) at every point of the committed grid
      (push_grid.yaml, every supply node and grid code) and at every calibration measurement of
      this build (the codes the search tried, not only the calibrated one), and the grid itself
      against those measurements, so that a grid the block has moved away from fails;
    - with an ideal IREF at 0.85, 1 and 1.15 times the bench's: the frequency's move and the
      core current against the same three points of the schematic (the IREF sweep's short
      form, run here: TOL_DF, TOL_I)."""
    vdd_t, rc_t, stair = staircase()
    traces = push_traces()
    vs = push_points()
    cal = {v: int(figure("dco_push", "code_cal", f"tt {v:g}V")) for v in vs}
    dvk = 0.025
    pts = [(f"s{k}", vdd_t, cw, fw, rc_t, 0) for k, (cw, fw, _) in enumerate(stair[::3])]
    pts += [(f"t{k}", v, *WORDS, int(c), 0) for k, (v, c, _, _) in enumerate(traces)]
    for v in vs:
        pts += [(f"k{v:g}{side}", v + sgn * dvk, *WORDS, cal[v], 0) for side, sgn in (("lo", -1), ("hi", 1))]
        pts += [(f"c{v:g}", v, *WORDS, cal[v], 0)]
    with tempfile.TemporaryDirectory() as td:
        bias_osdi = compile_bias(Path(td))
        ops, tr = simulate(model_deck(pts, bias_osdi, osdi, tran=(VNOM, *WORDS, cal[VNOM], 0)))
        signed = push_rows(osdi, bias_osdi, traces)
    missing = [p[0] for p in pts if p[0] not in ops]
    if missing:
        print(f"dco model: no operating point at {', '.join(missing[:5])}")
        return 1
    rows: list[tuple[str, str, float, float]] = []
    rows += [("frequency", f"staircase words {cw}/{fw}", ops[f"s{k}"]["f"], f)
             for k, (cw, fw, f) in enumerate(stair[::3])]
    rows += [("frequency", f"{v:g} V code {c:.0f}", ops[f"t{k}"]["f"], f) for k, (v, c, _, f) in enumerate(traces)]
    rows += signed
    for v in vs:
        k = (ops[f"k{v:g}hi"]["f"] - ops[f"k{v:g}lo"]["f"]) / (2 * dvk)
        rows.append(("K", f"at {v:g} V, code {cal[v]}", abs(k), figure("dco_push", "kpush", f"tt {v:g}V")))
        o = ops[f"c{v:g}"]
        rows.append(("core current", f"at {v:g} V", o["i_vdd"], figure("dco_push", "i_core", f"tt {v:g}V")))
        rows.append(("IREF from the bias", f"at {v:g} V", o["i_iref"], figure("dco_push", "iref", f"tt {v:g}V")))
    fop = ops[f"c{VNOM:g}"]["f"]
    if tr is None:
        rows.append(("oscillation", f"at {VNOM:g} V (no oscillation measured)", 0.0, fop))
    else:
        t1, t2, vmx, vmn = tr
        rows.append(("oscillation", f"at {VNOM:g} V", 20 / (t2 - t1), fop))
        rows.append(("swing", f"at {VNOM:g} V", vmx - vmn, figure("dco_push", "swing_diff", f"tt {VNOM:g}V")))
    # the reference's pull: the schematic's short sweep against the model fed the same currents
    iref_nom = figure("dco_push", "iref", f"tt {VNOM:g}V")
    spts = check_sweep_points(cal[VNOM], iref_nom)
    block = run_sweep(spts)
    ops2, _ = simulate(model_deck([(f"r{k}", v, cw, fw, code, ir) for k, (v, code, cw, fw, ir) in enumerate(spts)],
                                  None, osdi))
    mid = CHECK_SCALES.index(1.0)
    for k, s in enumerate(CHECK_SCALES):
        b, m = block[k], ops2[f"r{k}"]
        if k != mid:
            rows.append(("IREF pull on f", f"IREF x{s:g} ({b['iref'] * 1e6:.1f} uA), move from x1",
                         m["f"] - ops2[f"r{mid}"]["f"], b["f"] - block[mid]["f"]))
        rows.append(("core current", f"IREF x{s:g} ({b['iref'] * 1e6:.1f} uA), ideal reference", m["i_vdd"], b["i_core"]))
    lines = verdicts(rows, k_tolerance())
    for ok, text in lines:
        print(f"dco model: {text} {'OK' if ok else 'OFF'}")
    CHECK_OUT.parent.mkdir(parents=True, exist_ok=True)
    CHECK_OUT.write_text(json.dumps({"rows": [{"kind": k, "where": w, "model": m, "block": b} for k, w, m, b in rows],
                                     "lines": [{"ok": ok, "text": x} for ok, x in lines],
                                     "sweep": block}, indent=1))
    return 0 if all(ok for ok, _ in lines) else 1


def grid(jobs: int, update: bool) -> int:
    """Measure the pushing grid on this build's schematic; hold the committed table to it (or,
    with update, rewrite the table).  Exit 1 if a point has not settled or the table is stale."""
    import datetime
    pts = [(v, c) for v in GRID_SUPPLIES for c in grid_codes(v)]
    n = len(pts) + len(OFF_GRID)
    print(f"dco pushing grid: {len(pts)} points and {len(OFF_GRID)} off the grid, {2 * n} transients of "
          f"{GRID_TSTOP * 1e9:g} ns at {GRID_STEP * 1e12:g} ps, {jobs} at once")
    rows = measure_grid(pts + OFF_GRID, jobs)
    rows, off = rows[:len(pts)], rows[len(pts):]
    GRID_BUILD.parent.mkdir(parents=True, exist_ok=True)
    GRID_BUILD.write_text(json.dumps({"points": rows, "off_grid": off}, indent=1))
    bad = [f"{r['vdd']:g} V code {r['code']}: K's thirds spread {r['k_spread'] / 1e6:.3f} MHz/V (not settled)"
           for r in rows + off if not grid_settled(r)]
    if update and not bad:
        sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
        write_grid(rows, off, datetime.date.today().isoformat() + (f" on the sources of commit {sha}" if sha else ""))
        print(f"dco pushing grid: {GRID.relative_to(ROOT)} rewritten; refit with --write")
        return 0
    old = {(v, c): k for key in ("points", "off_grid") for v, x in read_grid(key).items() for c, k in x}
    for r in rows + off:
        k = old.get((r["vdd"], r["code"]))
        if k is None:
            bad.append(f"{r['vdd']:g} V code {r['code']}: not in {GRID.name}")
        elif not judge("grid against the build", k, r["k"], 0.0)[0]:
            bad.append(f"{r['vdd']:g} V code {r['code']}: {push_text(k, r['k'], ('table', 'measured'))}")
    for b in bad:
        print(f"dco pushing grid: {b}")
    print(f"dco pushing grid: {'the committed table holds' if not bad else 'FAILS'} ({n} points; "
          f"{GRID_BUILD})")
    return 0 if not bad else 1


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--sweep", action="store_true")
    g.add_argument("--grid", action="store_true")
    g.add_argument("--write", action="store_true")
    g.add_argument("--check", type=Path, metavar="OSDI")
    ap.add_argument("--update", action="store_true", help="with --grid: rewrite push_grid.yaml")
    ap.add_argument("--pushing-only", action="store_true",
                    help="with --write: refit the pushing table and the bank, keep the rest")
    ap.add_argument("--jobs", type=int, default=max(1, len(os.sched_getaffinity(0))))
    a = ap.parse_args()
    if a.update and not a.grid:
        ap.error("--update goes with --grid")
    if a.pushing_only and not a.write:
        ap.error("--pushing-only goes with --write")
    if a.grid:
        return grid(a.jobs, a.update)
    if a.sweep:
        rows = sweep()
        print(f"dco IREF sweep: {len(rows)} points into {SWEEP.relative_to(ROOT)}")
        return 0
    if a.write:
        p = fit(a.pushing_only)
        write(p)
        print("dco.va FIT block:", ", ".join(f"{k}={p[k]:.4g}" for k in fit_order(p)))
        return 0
    return check(a.check.resolve())   # the decks run in a temporary folder


if __name__ == "__main__":
    run_main(main)
