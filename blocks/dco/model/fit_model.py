"""Fit dco.va to the block's measured typical-corner figures, or check that it still fits.

    python blocks/dco/model/fit_model.py --sweep          the IREF sweep of the schematic (tt,
                                                          3 supplies x 3 codes x 5 references at
                                                          the pushing words, 3 references at the
                                                          band's two ends: 51 transients, ~3.3
                                                          CPU-minutes) into
                                                          build/dco/model/iref_sweep.json
    python blocks/dco/model/fit_model.py --write          refit the FIT block of dco.va (runs the
                                                          sweep first if it is missing)
    python blocks/dco/model/fit_model.py --check X.osdi   hold the compiled model to the block
                                                          (exit 1 if off; what it checks: check())
Measurements (schematic netlist, tt): the tuning staircase of dco_tuning (every coarse code at
fine words 31 and 0, at the ripple trough, replication code rcode), the calibration traces of
dco_push (K and f at each code the calibration tried, around 1.08, 1.2 and 1.32 V) with its
figures at the calibrated code (core current, swing, the IREF the bias block delivers), and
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
NI, NJ = 2, 2     # K(code, VDD): polynomial degree in the code and in VDD - VNOM


def pushing(p: dict, code: float, v: float) -> tuple[float, float]:
    """(K at v, f shift from VNOM to v) of the model at replication code `code`, with the
    reference the pushing was calibrated with: K = sum a_ij code^i dv^j, shift = its integral."""
    dv = v - VNOM
    k = sum(p[f"a{i}{j}"] * code ** i * dv ** j for i in range(NI + 1) for j in range(NJ + 1))
    df = sum(p[f"a{i}{j}"] * code ** i * dv ** (j + 1) / (j + 1) for i in range(NI + 1) for j in range(NJ + 1))
    return k, df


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


def sweep_deck(vdd: float, code: int, cw: int, fw: int, iref: float) -> str:
    """The schematic at tt with an ideal reference current into IREF (from the bench supply, so
    the DCO's ammeter reads the core alone), the benches' word drivers, load and kick."""
    return f"""* dco IREF sweep point: vdd {vdd} code {code} words {cw} {fw} iref {iref:.6g}
xdut {dco_nodes()} dco
Vvdd vdd 0 {{vddp}}
Vidd vdd vddc 0
CLP outp 0 {benches.CPRE}
CLN outn 0 {benches.CPRE}
.lib {CORNERS_LIB} tt
.include {ROOT / 'blocks' / 'dco' / 'spiral' / 'spiral_pi.spice'}
.include {_netlist()}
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


# ------------------------------------------------------------------ fit
def fit_pushing_and_bank() -> dict[str, float]:
    tr = np.array(push_traces())
    v0, c, k = tr[:, 0], tr[:, 1], tr[:, 2]
    dv = v0 - VNOM
    a = np.column_stack([c ** i * dv ** j for i in range(NI + 1) for j in range(NJ + 1)])
    # weighted towards small |K|: the model must be right near the calibrated code, where
    # the loop works; far codes (tens of MHz/V) only need the right sign and size
    w = 1 / (np.abs(k) + 1e6)
    coef = np.linalg.lstsq(a * w[:, None], k * w, rcond=None)[0]
    p = {f"a{i}{j}": coef[i * (NJ + 1) + j] for i in range(NI + 1) for j in range(NJ + 1)}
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


def fit() -> dict[str, float]:
    if not SWEEP.is_file():
        print("dco model: no IREF sweep in build/dco/model: running it (tt, ~3.3 CPU-minutes)")
        sweep()
    rows = json.loads(SWEEP.read_text())["points"]
    p = fit_pushing_and_bank()
    p.update(fit_reference_line())
    p.update(fit_from_sweep(rows, p))
    return {k: float(v) for k, v in p.items()}


ORDER = ["a00", "a01", "a02", "a10", "a11", "a12", "a20", "a21", "a22", "kc0", "kcc", "kcf", "kcc2",
         "irb0", "irb1", "irb2", "vir0", "kvir", "g0", "g1", "g2", "g3", "h0", "h1", "h2", "h3",
         "p1", "p2", "p3", "q1", "q2", "q3", "s0", "s1", "s2", "s3", "s4", "s5"]


def read_params() -> dict[str, float]:
    body = re.search(r"// FIT BEGIN\n(.*?)    // FIT END", VA.read_text(), re.S).group(1)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"parameter real (\w+) = (\S+);", body)}


def write(p: dict[str, float]) -> None:
    body = "".join(f"    parameter real {k} = {p[k]:.6e};\n" for k in ORDER)
    VA.write_text(re.sub(r"(// FIT BEGIN\n).*?(    // FIT END)", lambda m: m.group(1) + body + m.group(2),
                         VA.read_text(), flags=re.S))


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
              "swing": ("rel", TOL_SWING), "IREF pull on f": ("abs", TOL_DF)}


def k_tolerance() -> float:
    return TOL_K_OF_LIMIT * specmod.load().check("R02", "kpush").max * 1e6


def judge(kind: str, model: float, bench: float, k_tol: float) -> tuple[bool, float]:
    """(within tolerance, error): relative kinds |model / bench - 1| (a bench figure of 0
    matches only 0), absolute kinds |model - bench|, each against TOLERANCES[kind]."""
    how, tol = TOLERANCES[kind]
    if kind == "K":
        tol = k_tol
    if how == "rel":
        err = (0.0 if model == 0 else float("inf")) if bench == 0 else model / bench - 1
    else:
        err = model - bench
    return abs(err) <= tol, err


def verdicts(rows: list[tuple[str, str, float, float]], k_tol: float) -> list[tuple[bool, str]]:
    """One line per comparison (kind, where, model, bench); the frequency points summed up in
    one line with their worst error."""
    out = []
    freq = [(judge(k, m, b, k_tol), w) for k, w, m, b in rows if k == "frequency"]
    if freq:
        worst = max(freq, key=lambda x: abs(x[0][1]))
        out.append((all(ok for (ok, _), _ in freq),
                    f"frequency: worst error {100 * worst[0][1]:+.3f} % ({worst[1]}) over {len(freq)} tt points "
                    f"(limit {100 * TOL_F:.1f} %)"))
    units = {"K": (1e-6, "MHz/V"), "core current": (1e3, "mA"), "IREF from the bias": (1e6, "uA"),
             "oscillation": (1e-9, "GHz"), "swing": (1, "Vpp"), "IREF pull on f": (1e-6, "MHz")}
    for kind, where, m, b in rows:
        if kind == "frequency":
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


def check(osdi: Path) -> int:
    """The compiled model against the block at tt:
    - with the bias model feeding its IREF (both instanced by position in their blocks' port
      order): the frequency at every third staircase point and every calibration measurement
      (TOL_F), |K| at each calibrated code from the operating points 25 mV either side
      (TOL_K_OF_LIMIT of R02), the core current and the IREF at each calibrated point (TOL_I,
      TOL_IREF), and one transient at 1.2 V: it oscillates at the operating point's frequency
      (TOL_TRAN) with the bench's swing (TOL_SWING);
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
    missing = [p[0] for p in pts if p[0] not in ops]
    if missing:
        print(f"dco model: no operating point at {', '.join(missing[:5])}")
        return 1
    rows: list[tuple[str, str, float, float]] = []
    rows += [("frequency", f"staircase words {cw}/{fw}", ops[f"s{k}"]["f"], f)
             for k, (cw, fw, f) in enumerate(stair[::3])]
    rows += [("frequency", f"{v:g} V code {c:.0f}", ops[f"t{k}"]["f"], f) for k, (v, c, _, f) in enumerate(traces)]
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


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--sweep", action="store_true")
    g.add_argument("--write", action="store_true")
    g.add_argument("--check", type=Path, metavar="OSDI")
    a = ap.parse_args()
    if a.sweep:
        rows = sweep()
        print(f"dco IREF sweep: {len(rows)} points into {SWEEP.relative_to(ROOT)}")
        return 0
    if a.write:
        p = fit()
        write(p)
        print("dco.va FIT block:", ", ".join(f"{k}={p[k]:.4g}" for k in ORDER))
        return 0
    return check(a.check.resolve())   # the decks run in a temporary folder


if __name__ == "__main__":
    run_main(main)
