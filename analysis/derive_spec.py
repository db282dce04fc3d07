#!/usr/bin/env python3
"""Hand analysis behind spec/spec.yaml: derive every row, cross-check the rows.

Run:  python analysis/derive_spec.py [--spec PATH] [--report PATH] [--no-report]

Every limit is read from the spec table (by row id and quantity); the numbers
typed here are design assumptions (spiral L and Q, Vbe, switch Ron*W, ...) or
kit data read from $PDK_ROOT, each named where it is used.  The script writes
analysis/REPORT.md and exits non-zero when a cross-check fails, when a row's
verdict disagrees with its `status`, or when the table is malformed.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import sympy as sp
import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "spec.yaml"
REPORT = ROOT / "analysis" / "REPORT.md"

K_B, Q_E = 1.380649e-23, 1.602176634e-19

# ------------------------------------------------------------------ assumptions
# Stated design assumptions (not limits): the brief asks for them to be stated.
L_SPIRAL = 0.9e-9        # differential (centre-tapped) spiral inductance, H
Q_SPIRAL = 10.0          # spiral Q over the band
CORNER_MARGIN = 0.08     # tank-C spread per band edge (kit cmim +-10 %, HBT caps)
C_PAR_DIFF = 0.45e-12    # fixed differential C: HBT pair, spiral, buffer, wiring
RON_W = 720.0            # sg13_lv_nmos switch Ron*W at Vgs-Vt ~ 0.6 V, ohm*um
COFF_W = 0.5e-15         # switch drain junction + overlap per um of width, F/um
Q_SWITCH = 40.0          # target Q of the MSB switched branch
VBE = 0.85               # npn13G2 Vbe at mA currents, V
V_TAIL = 0.20            # sg13_lv_nmos tail Vds at saturation edge, V
V_BC_FWD = 0.40          # base-collector forward bias tolerated before saturation, V
MIRROR = 30.0            # bias-to-tail mirror ratio (D01)
MIRROR_ERR = 0.05        # systematic mirror error incl. corners
LOOP_GAIN_MIN = 3.0      # start-up small-signal loop gain wanted at the slow corner
SLOW_CORNER = 1.5        # current factor covering SS HBT gm, Q and mirror spread
V_FS = 0.30              # ADC input range (slope output span), V
C_SG = 100e-15           # slope capacitor, F
MC_SAMPLES_Z = 2.0       # 40-sample sigma estimate: keep 2 standard errors margin
CMIM_UNIT_SIDE = 2.5     # SAR DAC unit cmim side, um (kit minimum is 1.14)
VA_PMOS = 10.0           # Early voltage of an L = 1 um sg13_lv_pmos, V
GM_ID = 10.0             # gm/Id of the slope source devices, 1/V
TD_STEP = 10e-12         # t_d calibration step, s
FF_APERTURE = 20e-12     # resampling flip-flop aperture (setup + hold), s
TD_SUPPLY = 0.2e-12      # t_d line delay change per mV of supply, s/mV
DUTY_ERR = 0.015         # DCO duty-cycle error seen by the two resampling edges
JITTER_3S = 1.3e-12      # 3 sigma reference + DCO jitter at the sampling instant
# Non-DCO current shares, mA (R11); the bias share is D04, read from the table.
SHARES_MA = {"prescaler + resampler": 0.6, "slope generator + current DAC": 0.3,
             "SAR ADC": 0.3}
# Area estimates, mm^2 (R12).
AREA_MM2 = {"spiral with keep-out (250 um square)": 0.0625, "DCO core + coarse bank": 0.010,
            "SAR ADC (DAC, comparator, logic, guard rings)": 0.020,
            "slope generator + current DAC": 0.010, "prescaler + resampler": 0.010,
            "bias": 0.005}
# Hand estimates behind each share, mA: CML /2 is two latches of 0.2 mA; the CMOS
# resampler and t_d line switch ~20 fF at 5.1 GHz and 1.32 V; the SAR is
# evaluated in budgets() from its DAC and comparator.
PRESCALER_MA = 0.4 + 20e-15 * 1.32 * 5.1e9 * 1e3
SLOPE_BIAS_MA = 0.06     # current-DAC sources and mirror references, mA
SAR_COMP_C = 200e-15     # comparator + SAR logic switched C per decision, F
BIAS_MA = 0.225          # IOUT_DCO 125 uA + reference branches + slope reference
D05_MARGIN_MIN = 1.8     # D05 over the CML switching level: amplitude spread
AREA_ROUTING = 1.5       # routing / fill / supply decoupling factor


# The table is validated once, by the flow's own loader (bospur.spec); the
# analysis then reads the raw rows.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bospur import spec as _specmod  # noqa: E402
from bospur.env import FlowError as SpecError  # noqa: E402


# ------------------------------------------------------------------ spec table
def load_spec(path: Path = SPEC) -> dict:
    """Load the table after bospur.spec has validated it (names the faulty row)."""
    _specmod.load(Path(path))
    return yaml.safe_load(Path(path).read_text())


def row(spec: dict, rid: str) -> dict:
    return next(r for r in spec["rows"] if r["id"] == rid)


def lim(spec: dict, rid: str, quantity: str, bound: str) -> float:
    for c in row(spec, rid)["checks"]:
        if c["quantity"] == quantity:
            if c.get(bound) is None:
                raise SpecError(f"row {rid}: check '{quantity}' has no {bound}")
            return float(c[bound])
    raise SpecError(f"row {rid}: no check '{quantity}'")


def brief_fig(spec: dict, rid: str, quantity: str) -> float | None:
    c = next(c for c in row(spec, rid)["checks"] if c["quantity"] == quantity)
    return None if c.get("brief_figure") is None else float(c["brief_figure"])


# ------------------------------------------------------------------ kit data
@dataclass
class Kit:
    cap_carea: float = 1.5e-15       # F/um^2, cornerCAP.lib cap_typ
    cap_cjsw: float = 40e-18         # F/um, capacitors_mod.lib cmim_core
    cap_corner: float = 0.10         # cornerCAP.lib cap_bcs/wcs factor 0.9/1.1
    cap_mm: float = 0.01             # cap_cmim agauss sigma, scaled 1/sqrt(w*l um^2)
    avt_nmos: float = 0.0039         # sg13g2_lv_nmos_delvto_mm, V*um
    avt_pmos: float = 0.0022         # sg13g2_lv_pmos_delvto_mm, V*um
    source: list[str] = field(default_factory=list)


def _grab(path: Path, pattern: str) -> float | None:
    try:
        m = re.search(pattern, path.read_text(errors="replace"))
    except OSError:
        return None
    return float(m.group(1)) if m else None


def read_kit() -> Kit:
    """Read the kit's figures; fall back to the documented values if absent."""
    kit = Kit()
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    probes = [
        ("cap_carea", "cornerCAP.lib", r"\.LIB cap_typ\s+\.param cap_carea\s*=\s*([\d.eE+-]+)"),
        ("cap_cjsw", "capacitors_mod.lib", r"model cmim_core.*CJSW=([\d.eE+-]+)"),
        ("cap_mm", "capacitors_mod_mismatch.lib", r"cap_carea_mm='agauss\(1,\s*([\d.eE+-]+)"),
        ("avt_nmos", "sg13g2_moslv_mismatch.lib", r"sg13g2_lv_nmos_delvto_mm\s*=\s*([\d.eE+-]+)"),
        ("avt_pmos", "sg13g2_moslv_mismatch.lib", r"sg13g2_lv_pmos_delvto_mm\s*=\s*([\d.eE+-]+)"),
    ]
    for name, lib, pat in probes:
        val = _grab(models / lib, pat)
        if val is None:
            kit.source.append(f"{name} = {getattr(kit, name):g} (documented value; {lib} not read)")
        else:
            setattr(kit, name, val)
            kit.source.append(f"{name} = {val:g} (read from {lib})")
    bcs = _grab(models / "cornerCAP.lib", r"\.LIB cap_bcs\s+\.param cap_carea\s*=\s*([\d.]+)\*")
    if bcs is not None:
        kit.cap_corner = 1.0 - bcs
        kit.source.append(f"cmim corner spread = +-{kit.cap_corner:.0%} (cap_bcs/cap_wcs in cornerCAP.lib)")
    return kit


# ------------------------------------------------------------------ results
@dataclass
class Result:
    rid: str
    figure: str          # hand-analysis figure, one line
    verdict: str         # confirmed / revised / derived
    derivation: list[str]
    numbers: dict[str, float] = field(default_factory=dict)


@dataclass
class Check:
    name: str
    ok: bool
    detail: str


def verdict_for(spec: dict, rid: str, brief_ok: bool) -> str:
    """Derived rows are derived; brief rows are confirmed unless analysis refutes the brief."""
    if rid.startswith("D"):
        return "derived"
    return "confirmed" if brief_ok else "revised"


# ------------------------------------------------------------------ derivations
def vt(spec: dict) -> float:
    return K_B * (273.15 + float(spec["conditions"]["temperature"])) / Q_E


def spur_dbc(kpush: float, amp: float, f_rip: float) -> float:
    """Narrow-band FM sideband of a supply tone (brief's R03 formula)."""
    return 20 * math.log10(kpush * amp / (2 * f_rip))


def ripple_freqs(spec: dict) -> dict[str, float]:
    f_ref = float(spec["conditions"]["f_ref"])
    freqs = {f"f_ref/{d}": f_ref / d for d in spec["conditions"]["ripple_divisors"]}
    freqs["5 MHz (R03)"] = 5e6
    return freqs


def tank(spec: dict) -> dict[str, float]:
    """L/C, bank ratio, bank sizing, start-up and swing of the npn13G2 core."""
    kit = read_kit()
    f_lo, f_hi = lim(spec, "R01", "f_low", "max"), lim(spec, "R01", "f_high", "min")
    L, C, f = sp.symbols("L C f", positive=True)
    c_of_f = sp.solve(sp.Eq(f, 1 / (2 * sp.pi * sp.sqrt(L * C))), C)[0]
    c_at = lambda fg: float(c_of_f.subs({L: L_SPIRAL, f: fg * 1e9}))
    c_lo_band, c_hi_band = c_at(f_hi), c_at(f_lo)       # C at 5.1 and at 4.5 GHz
    ratio_band = c_hi_band / c_lo_band
    c_max = c_hi_band * (1 + CORNER_MARGIN)              # reach 4.5 GHz at fast C
    c_min = c_lo_band / (1 + CORNER_MARGIN)              # reach 5.1 GHz at slow C
    ratio_need = c_max / c_min
    # Coarse bank: per bit, two cmim (one per side) around a differential switch.
    # On: C_side/2 differential.  Off: each side C_side in series with the switch
    # junction Coff to ground, halved.  MSB sized for Q_SWITCH, Coff scales with W.
    w = 2 * math.pi * f_lo * 1e9
    def bank(delta_on: float) -> tuple[float, float, float]:
        c_side = 2 * delta_on                             # sum of side caps
        w_sw = RON_W * w * delta_on * Q_SWITCH            # Ron <= 1/(w C Q): W in um
        coff = COFF_W * w_sw
        off = (c_side * coff / (c_side + coff)) / 2
        return off, w_sw, c_side
    # Solve for the on-state bank size that spans c_min..c_max with C_par fixed.
    delta = c_max - c_min
    for _ in range(50):
        off, w_sw, c_side = bank(delta)
        delta = (c_max - c_min) + off
    fixed_trim = c_min - C_PAR_DIFF - off                 # fixed cmim added to reach c_min
    cmim_area_um2 = (c_side + 2 * max(fixed_trim, 0)) / kit.cap_carea
    # Tank Q with the switched bank at 4.5 GHz (bank fully on).
    q_eff = 1 / (1 / Q_SPIRAL + (delta / c_max) / Q_SWITCH)
    rp = {fg: q_eff * 2 * math.pi * fg * 1e9 * L_SPIRAL for fg in (f_lo, f_hi)}
    rp_min = min(rp.values())
    vt_ = vt(spec)
    I = sp.symbols("I", positive=True)
    loop_gain = (I / 2 / vt_) * rp_min / 2                # gm * R_diff / 2
    amp_diff_pk = 2 / sp.pi * I * rp_min                  # current-limited fundamental
    vdd_min = min(spec["conditions"]["vdd"])
    amp_head_pk = 2 * (vdd_min - V_TAIL - VBE + V_BC_FWD) / 2  # 2x single-ended max
    i_start = float(sp.solve(sp.Eq(loop_gain, LOOP_GAIN_MIN), I)[0])
    swing_min = lim(spec, "D05", "swing_diff", "min")
    i_swing = float(sp.solve(sp.Eq(2 * amp_diff_pk, swing_min), I)[0])
    i_head = float(sp.solve(sp.Eq(amp_diff_pk, amp_head_pk), I)[0])
    i_core_max = lim(spec, "R04", "i_core", "max") * 1e-3
    d01_lo, d01_hi = lim(spec, "D01", "iout_dco", "min") * 1e-6, lim(spec, "D01", "iout_dco", "max") * 1e-6
    swing_pp = lambda i: min(2 * float(amp_diff_pk.subs(I, i)), 2 * amp_head_pk)
    return dict(c_lo_band=c_lo_band, c_hi_band=c_hi_band, ratio_band=ratio_band,
                c_max=c_max, c_min=c_min, ratio_need=ratio_need, delta_on=delta, off=off,
                w_sw=w_sw, c_side=c_side, fixed_trim=fixed_trim, cmim_area_um2=cmim_area_um2,
                ratio_reached=(C_PAR_DIFF + max(fixed_trim, 0) + delta) / c_min,
                q_eff=q_eff, rp_lo=rp[f_lo], rp_hi=rp[f_hi], rp_min=rp_min, vt=vt_,
                i_start=i_start, i_swing=i_swing, i_head=i_head,
                i_need=max(i_start, i_swing) * SLOW_CORNER,
                gain_at_d01lo=float(loop_gain.subs(I, d01_lo * MIRROR)),
                gain_at_rpeak=float(loop_gain.subs(I, i_core_max)),
                swing_head_pp=2 * amp_head_pk, swing_at_d01lo=swing_pp(d01_lo * MIRROR),
                swing_at_4ma=swing_pp(i_core_max), i_d01_hi=d01_hi * MIRROR * (1 + MIRROR_ERR),
                i_d01_lo=d01_lo * MIRROR * (1 - MIRROR_ERR),
                f_top_fast=f_hi * (1 + CORNER_MARGIN), f_code_fast=f_hi * math.sqrt(1 + CORNER_MARGIN))


def spur(spec: dict) -> dict[str, float]:
    amp = float(spec["conditions"]["ripple_vpp"]) / 2      # sinusoid peak
    spur_max = lim(spec, "R03", "spur_5mhz", "max")
    k_lim = lim(spec, "R02", "kpush", "max") * 1e6
    k_brief = brief_fig(spec, "R02", "kpush") * 1e6
    freqs = ripple_freqs(spec)
    K, A, F = sp.symbols("K A F", positive=True)
    k_allowed = sp.solve(sp.Eq(20 * sp.log(K * A / (2 * F), 10), spur_max), K)[0]
    f_min = min(freqs.values())
    out: dict[str, float] = {"k_allowed": float(k_allowed.subs({A: amp, F: f_min})),
                             "k_allowed_5m": float(k_allowed.subs({A: amp, F: 5e6})),
                             "f_min": f_min, "k_lim": k_lim, "k_brief": k_brief,
                             "saw_fund": float(spec["conditions"]["ripple_vpp"]) / math.pi,
                             "amp": amp, "spur_max": spur_max}
    for name, fr in freqs.items():
        out[f"brief@{name}"] = spur_dbc(k_brief, amp, fr)
        out[f"limit@{name}"] = spur_dbc(k_lim, amp, fr)
        out[f"limit_saw@{name}"] = spur_dbc(k_lim, out["saw_fund"], fr)
    return out


def phase(spec: dict) -> dict[str, float]:
    f_lo = lim(spec, "R01", "f_low", "max") * 1e9
    f_hi = lim(spec, "R01", "f_high", "min") * 1e9
    t_max, t_min = 1 / f_lo, 1 / f_hi
    # Both-edge resampling: error within +-T/2; the current DAC cancels the
    # second-order delta-sigma quantisation, so the slope sees one T_CKV.
    lsb_t = lim(spec, "R06", "phase_range", "min") * 1e-12 / 128
    extras = {"DCO duty-cycle error between the two edges": DUTY_ERR * t_max,
              "current-DAC residual (1 LSB)": lsb_t, "3-sigma jitter": JITTER_3S}
    need = t_max + sum(extras.values())
    return dict(t_max=t_max, t_min=t_min, extras=extras, need=need,
                range=lim(spec, "R06", "phase_range", "min") * 1e-12)


def adc(spec: dict) -> dict[str, float]:
    kit = read_kit()
    rng = lim(spec, "R06", "phase_range", "min") * 1e-12
    lsb_t = rng / 128
    slope = V_FS / rng                                   # V/s = I_SG/C_SG
    i_sg = slope * C_SG
    lsb_v = V_FS / 128
    ktc = math.sqrt(K_B * (273.15 + float(spec["conditions"]["temperature"])) / C_SG)
    sig_lim = lim(spec, "R08", "offset_sigma", "max") * lsb_v
    WL = sp.symbols("WL", positive=True)
    area_pair = float(sp.solve(sp.Eq(sp.sqrt(2) * kit.avt_nmos / sp.sqrt(WL) * 1e-3 * 1e3, sig_lim), WL)[0])
    area_mc = area_pair * (1 + MC_SAMPLES_Z / math.sqrt(2 * (40 - 1))) ** 2
    # Planted fault: one device narrowed 10x must fail the sigma limit.
    sig_fault = kit.avt_nmos * math.sqrt(1 / area_mc + 10 / area_mc)
    # SAR DAC: 128 unit cmim caps (64..1 + termination); kit mismatch 1 %*um / sqrt(area).
    a_u = CMIM_UNIT_SIDE ** 2
    c_u = kit.cap_carea * a_u + kit.cap_cjsw * 4 * CMIM_UNIT_SIDE
    s_u = kit.cap_mm / math.sqrt(a_u)
    dnl_3s = 3 * math.sqrt(127) * s_u                    # MSB transition: 64 vs 63 units
    inl_3s = 3 * 0.5 * math.sqrt(128) * s_u               # mid-scale: MSB vs half the array
    # Monte Carlo check of the formula on the same binary array.
    rng_np = np.random.default_rng(int(spec["conditions"]["monte_carlo"]["seed"]))
    units = 1 + s_u * rng_np.standard_normal((4000, 128))
    bits = [units[:, 2 ** k - 1: 2 ** (k + 1) - 1].sum(1) for k in range(7)]
    w = np.stack(bits, 1) / units.sum(1, keepdims=True) * 128
    codes = np.arange(128)
    levels = (((codes[:, None] >> np.arange(7)) & 1) @ w.T).T  # (trials, codes)
    steps = np.diff(levels, axis=1)
    dnl_mc = np.abs(steps - 1).max(1)
    inl_mc = np.abs(levels - codes - (levels[:, -1:] - 127) * codes / 127).max(1)
    area_min_dnl = (3 * math.sqrt(127) * kit.cap_mm / lim(spec, "R07", "dnl", "max")) ** 2
    return dict(lsb_t=lsb_t, slope=slope, i_sg=i_sg, lsb_v=lsb_v, ktc=ktc, sig_lim=sig_lim,
                area_pair=area_pair, area_mc=area_mc, sig_fault=sig_fault, a_u=a_u, c_u=c_u,
                c_dac=128 * c_u, s_u=s_u, dnl_3s=dnl_3s, inl_3s=inl_3s,
                dnl_mc_p99=float(np.percentile(dnl_mc, 99.87)), inl_mc_p99=float(np.percentile(inl_mc, 99.87)),
                area_min_dnl=area_min_dnl, area_pmos=area_pair * (kit.avt_pmos / kit.avt_nmos) ** 2)


def slope_supply(spec: dict) -> dict[str, float]:
    span = float(spec["conditions"]["ripple_vpp"])         # +-25 mV is a 50 mV span
    dV, VA, gmid = sp.symbols("dV V_A g_m/I_D", positive=True)
    # Single device: dI/I = dV/(I ro) = dV/VA.  Cascode: divided by gm2*ro2 = gmid*VA.
    single = float((dV / VA).subs({dV: span, VA: VA_PMOS}))
    casc = float((dV / (VA * gmid * VA)).subs({dV: span, VA: VA_PMOS, gmid: GM_ID}))
    line = max(abs(lim(spec, "D02", "line_sens", "min")), lim(spec, "D02", "line_sens", "max")) / 100 * span
    return dict(span=span, single=single, casc=casc, line=line, total=casc + line)


def resample(spec: dict) -> dict[str, float]:
    f = lim(spec, "R05", "f_toggle_max", "min") * 1e9
    half = 1 / f / 2
    ripple_mv = float(spec["conditions"]["ripple_vpp"]) * 1e3 / 2
    wobble = TD_SUPPLY * ripple_mv
    margin = half - TD_STEP / 2 - FF_APERTURE / 2 - wobble
    return dict(half=half, margin=margin, wobble=wobble)


def budgets(spec: dict) -> dict[str, float]:
    shares = dict(SHARES_MA)
    shares["bias (D04)"] = lim(spec, "D04", "idd_ua", "max") / 1e3
    area = sum(AREA_MM2.values()) * AREA_ROUTING
    a = adc(spec)
    f_ref, vdd = float(spec["conditions"]["f_ref"]), max(spec["conditions"]["vdd"])
    sar = (a["c_dac"] * V_FS * f_ref + 7 * f_ref * SAR_COMP_C * vdd) * 1e3
    est = {"prescaler + resampler": PRESCALER_MA, "slope generator + current DAC": a["i_sg"] * 1e3 + SLOPE_BIAS_MA,
           "SAR ADC": sar, "bias (D04)": BIAS_MA}
    return dict(shares=shares, est=est, total=sum(shares.values()), area=area,
                shares_ok=all(est[k] <= shares[k] for k in shares))


# ------------------------------------------------------------------ rows
def derive(spec: dict) -> tuple[list[Result], list[Check]]:
    t, s, ph, a, ss, rs, b = tank(spec), spur(spec), phase(spec), adc(spec), slope_supply(spec), resample(spec), budgets(spec)
    kit = read_kit()
    res: list[Result] = []
    ps = lambda x: f"{x * 1e12:.1f} ps"
    freqs = ripple_freqs(spec)

    res.append(Result("R01", f"bank ratio {t['ratio_need']:.2f} needed; {t['fixed_trim'] * 1e12:.2f} pF left above parasitics",
        verdict_for(spec, "R01", t["fixed_trim"] >= 0), [
        f"L = {L_SPIRAL * 1e9:.2f} nH (differential), C = {t['c_hi_band'] * 1e12:.3f} pF at the low edge, "
        f"{t['c_lo_band'] * 1e12:.3f} pF at the high edge: ratio {t['ratio_band']:.3f}.",
        f"With {CORNER_MARGIN:.0%} tank-C spread per edge (kit cmim corners +-{kit.cap_corner:.0%}): "
        f"C_max {t['c_max'] * 1e12:.3f} pF, C_min {t['c_min'] * 1e12:.3f} pF, ratio {t['ratio_need']:.3f}.",
        f"Coarse bank: {t['delta_on'] * 1e12:.3f} pF switched (differential), {t['c_side'] * 1e12:.2f} pF of cmim "
        f"in the side caps; MSB switch W = {t['w_sw'] / 2:.0f} um for Q_sw = {Q_SWITCH:.0f} "
        f"(Ron*W {RON_W:.0f} ohm*um); bank off-state residue {t['off'] * 1e15:.0f} fF.",
        f"Fixed C: {C_PAR_DIFF * 1e12:.2f} pF parasitic + {t['fixed_trim'] * 1e12:.2f} pF fixed cmim; "
        f"cmim area {t['cmim_area_um2']:.0f} um^2 at {kit.cap_carea * 1e15:.2f} fF/um^2."]))

    res.append(Result("R02", f"Kpush <= {s['k_allowed'] / 1e6:.3f} MHz/V (lowest ripple {s['f_min'] / 1e6:.2f} MHz)",
        verdict_for(spec, "R02", s["k_brief"] <= s["k_allowed"]), [
        f"R03's formula solved for Kpush at A = {s['amp'] * 1e3:.0f} mV peak: "
        f"Kpush <= 2 f_rip 10^({s['spur_max']:g}/20) / A = {s['k_allowed'] / 1e6:.3f} MHz/V at {s['f_min'] / 1e6:.2f} MHz "
        f"({s['k_allowed_5m'] / 1e6:.3f} MHz/V at 5 MHz).",
        "Brief's 2 MHz/V: " + ", ".join(f"{s['brief@' + n]:.1f} dBc at {n}" for n in freqs) + ".",
        "Limit in force: " + ", ".join(f"{s['limit@' + n]:.1f} dBc at {n}" for n in freqs) + ".",
        f"Sawtooth: fundamental Vpp/pi = {s['saw_fund'] * 1e3:.1f} mV peak < {s['amp'] * 1e3:.0f} mV, "
        f"so the sinusoid sets the limit (sawtooth {s['limit_saw@' + 'f_ref/12']:.1f} dBc at f_ref/12)."]))

    res.append(Result("R03", f"{s['limit@5 MHz (R03)']:.1f} dBc at 5 MHz with R02's limit",
        verdict_for(spec, "R03", s["limit@5 MHz (R03)"] <= s["spur_max"]), [
        "Narrow-band FM: a supply tone of peak A at f_rip gives sidebands Kpush*A/(2 f_rip).",
        f"At the R02 limit {s['k_lim'] / 1e6:g} MHz/V: {s['limit@5 MHz (R03)']:.1f} dBc at 5 MHz, "
        f"{s['limit@f_ref/12']:.1f} dBc at f_ref/12; the row stays as written."]))

    res.append(Result("R04", f"core needs {t['i_need'] * 1e3:.2f} mA at the slow corner; swing saturates at {t['i_head'] * 1e3:.2f} mA",
        verdict_for(spec, "R04", t["i_need"] <= lim(spec, "R04", "i_core", "max") * 1e-3), [
        f"Tank Q with the bank on {t['q_eff']:.2f}; Rp(diff) = Q w L = {t['rp_lo']:.0f} ohm at the low edge, "
        f"{t['rp_hi']:.0f} ohm at the high edge.",
        f"Start-up: loop gain gm*Rp/2 with gm = (I/2)/VT: gain {LOOP_GAIN_MIN:g} at {t['i_start'] * 1e3:.2f} mA; "
        f"{t['gain_at_d01lo']:.1f} at D01's minimum x {MIRROR:g}.",
        f"Swing (2/pi) I Rp reaches D05 at {t['i_swing'] * 1e3:.2f} mA; headroom at {min(spec['conditions']['vdd'])} V "
        f"(Vbe {VBE}, tail {V_TAIL}, Vbc {V_BC_FWD} V) caps it at {t['swing_head_pp']:.2f} Vpp diff, reached at "
        f"{t['i_head'] * 1e3:.2f} mA.",
        f"Need max(start-up, swing) x {SLOW_CORNER} (SS corner) = {t['i_need'] * 1e3:.2f} mA; "
        f"D01's maximum through the mirror is {t['i_d01_hi'] * 1e3:.2f} mA."]))

    res.append(Result("R05", f"band edge {lim(spec, 'R01', 'f_high', 'min'):g} GHz, fast-corner code {t['f_code_fast']:.2f} GHz",
        verdict_for(spec, "R05", t["f_code_fast"] <= lim(spec, "R05", "f_toggle_max", "min")), [
        f"The code giving {lim(spec, 'R01', 'f_high', 'min'):g} GHz at the slow tank corner gives "
        f"{t['f_code_fast']:.2f} GHz at the fast one; 5.5 GHz is the band edge plus the {CORNER_MARGIN:.0%} corner margin.",
        f"The very top coarse code at the fast corner reaches {t['f_top_fast']:.3f} GHz: the coarse-code search "
        "must not count frequencies there (watch item, not a row conflict)."]))

    res.append(Result("R06", f"one T_CKV {ps(ph['t_max'])} + {ps(sum(ph['extras'].values()))} = {ps(ph['need'])}",
        verdict_for(spec, "R06", ph["need"] <= ph["range"]), [
        f"T_CKV = {ps(ph['t_max'])} at 4.5 GHz, {ps(ph['t_min'])} at 5.1 GHz.  Both-edge resampling bounds the error "
        "to +-T/2; the current DAC cancels the second-order delta-sigma quantisation, so the slope sees one T_CKV.",
        "Additions: " + ", ".join(f"{k} {ps(v)}" for k, v in ph["extras"].items()) + ".",
        f"Halving C_SG (planted fault) halves the range to {ps(ph['range'] / 2)}."]))

    dnl_max, inl_max = lim(spec, "R07", "dnl", "max"), lim(spec, "R07", "inl", "max")
    res.append(Result("R07", f"3-sigma DNL {a['dnl_3s']:.3f}, INL {a['inl_3s']:.3f} LSB",
        verdict_for(spec, "R07", a["dnl_3s"] <= dnl_max and a["inl_3s"] <= inl_max), [
        f"Kit cmim mismatch: cap_cmim scale agauss(1, {kit.cap_mm:g})/sqrt(w l / um^2), i.e. sigma(dC/C) = "
        f"{kit.cap_mm * 100:g} % um / sqrt(area); global spread (capacitors_stat.lib) cancels in ratios.",
        f"Unit {CMIM_UNIT_SIDE} x {CMIM_UNIT_SIDE} um = {a['c_u'] * 1e15:.2f} fF (area + {kit.cap_cjsw * 1e18:.0f} aF/um edge), "
        f"sigma_u {a['s_u'] * 100:.2f} %, DAC {a['c_dac'] * 1e12:.2f} pF.",
        f"DNL at the MSB carry: 3 sqrt(127) sigma_u = {a['dnl_3s']:.3f} LSB; INL mid-scale 1.5 sqrt(128) sigma_u = "
        f"{a['inl_3s']:.3f} LSB.  Numpy MC (4000 arrays) 3-sigma worst code: DNL {a['dnl_mc_p99']:.3f}, INL {a['inl_mc_p99']:.3f} LSB.",
        f"Matching alone allows units down to {a['area_min_dnl']:.2f} um^2; the kit minimum (1.30 um^2) is above it, "
        "so layout (top-plate routing, common centroid) sets the real DNL."]))

    res.append(Result("R08", f"sigma <= {a['sig_lim'] * 1e3:.3f} mV: {a['area_pair']:.0f} um^2 per device ({a['area_mc']:.0f} with MC margin)",
        # Feasible if the pair stays a small fraction of the SAR's area share.
        verdict_for(spec, "R08", a["area_mc"] < 1000), [
        f"LSB: {V_FS} V / 128 = {a['lsb_v'] * 1e3:.3f} mV; 0.25 LSB = {a['sig_lim'] * 1e3:.3f} mV.",
        f"Pelgrom, A_VT = {kit.avt_nmos * 1e3:.1f} mV um (sg13g2_lv_nmos_delvto_mm): pair sigma sqrt(2) A_VT/sqrt(WL) "
        f"needs WL >= {a['area_pair']:.1f} um^2 per device; x(1 + 2 sqrt(1/78))^2 so 40 MC samples pass: {a['area_mc']:.0f} um^2.",
        f"A PMOS pair (A_VT {kit.avt_pmos * 1e3:.1f} mV um) would need {a['area_pmos']:.0f} um^2.",
        f"Planted fault, one device 10x narrower: sigma {a['sig_fault'] * 1e3:.2f} mV = {a['sig_fault'] / a['lsb_v']:.2f} LSB, fails."]))

    res.append(Result("R09", f"slope change {ss['total'] * 100:.3f} % over {ss['span'] * 1e3:.0f} mV",
        verdict_for(spec, "R09", ss["total"] * 100 <= lim(spec, "R09", "slope_change", "max")), [
        f"dI/I = dV/(I ro) = dV/V_A: {ss['single'] * 100:.2f} % for one L = 1 um device (V_A {VA_PMOS:g} V).",
        f"Cascode: divided by gm2 ro2 = (gm/Id) V_A = {GM_ID * VA_PMOS:.0f}: {ss['casc'] * 100:.4f} %.",
        f"The reference current itself moves by D02's limit x span = {ss['line'] * 100:.2f} %; this dominates.",
        "C_SG (cmim) has no supply dependence; switch charge injection moves the offset, not the slope."]))

    res.append(Result("R10", f"margin {ps(rs['margin'])} at 5.5 GHz",
        verdict_for(spec, "R10", rs["margin"] * 1e12 >= lim(spec, "R10", "resample_margin", "min")), [
        f"T/2 = {ps(rs['half'])}; minus half the t_d step ({ps(TD_STEP / 2)}), half the flip-flop aperture "
        f"({ps(FF_APERTURE / 2)}) and the t_d ripple wobble ({ps(rs['wobble'])}) leaves {ps(rs['margin'])}."]))

    res.append(Result("R11", f"shares sum to {b['total']:.2f} mA",
        verdict_for(spec, "R11", b["total"] <= lim(spec, "R11", "i_non_dco", "max") + 1e-9), [
        "Share (estimate): " + ", ".join(f"{k} {v:.2f} ({b['est'][k]:.2f}) mA" for k, v in b["shares"].items()) + ".",
        f"Slope generator: I_SG = C_SG x slope = {C_SG * 1e15:.0f} fF x {a['slope'] / 1e9:.2f} V/ns = "
        f"{a['i_sg'] * 1e6:.0f} uA if left on (steered), inside its 0.3 mA share."]))

    res.append(Result("R12", f"estimate {b['area']:.3f} mm^2",
        verdict_for(spec, "R12", b["area"] <= lim(spec, "R12", "area", "max")), [
        "Blocks: " + ", ".join(f"{k} {v:.4f}" for k, v in AREA_MM2.items()) +
        f" mm^2; x {AREA_ROUTING} for routing and decoupling = {b['area']:.3f} mm^2."]))

    res.append(Result("D01", f"{t['i_need'] / MIRROR / (1 - MIRROR_ERR) * 1e6:.0f}-{lim(spec, 'R04', 'i_core', 'max') * 1e3 / MIRROR / (1 + MIRROR_ERR):.0f} uA feasible",
        "derived", [
        f"Upper: R04 / {MIRROR:g} / (1 + {MIRROR_ERR}) = {lim(spec, 'R04', 'i_core', 'max') * 1e3 / MIRROR / (1 + MIRROR_ERR):.1f} uA.",
        f"Lower: {t['i_need'] * 1e3:.2f} mA needed at the slow corner / {MIRROR:g} / (1 - {MIRROR_ERR}) = "
        f"{t['i_need'] / MIRROR / (1 - MIRROR_ERR) * 1e6:.1f} uA.",
        f"At the D01 minimum: loop gain {t['gain_at_d01lo']:.1f}, swing {t['swing_at_d01lo']:.2f} Vpp diff."]))
    res.append(Result("D02", f"bias share of slope drift {ss['line'] * 100:.2f} %", "derived", [
        "The replication code nulls the tail's supply sensitivity; the bias may use a quarter of its range.",
        f"The slope's reference, at this limit, drifts {ss['line'] * 100:.2f} % over {ss['span'] * 1e3:.0f} mV, "
        "inside R09 with the cascode's share."]))
    res.append(Result("D03", "settles before calibration (tens of us)", "derived", [
        "The replication calibration (~64 us in the reference design) starts after power-on; 5 us leaves >10x."]))
    res.append(Result("D04", f"{lim(spec, 'D04', 'idd_ua', 'max'):g} uA share of R11", "derived", [
        f"IOUT_DCO up to {lim(spec, 'D01', 'iout_dco', 'max'):g} uA plus the slope reference and the bias core."]))
    res.append(Result("D05", f"8 VT = {8 * t['vt']:.3f} Vpp; core gives {t['swing_at_d01lo']:.2f}-{t['swing_head_pp']:.2f} Vpp", "derived", [
        f"A CML pair switches fully at +-4 VT (tanh 2 = 0.96): 8 VT = {8 * t['vt'] * 1e3:.0f} mVpp at "
        f"{spec['conditions']['temperature']} C; D05 is {lim(spec, 'D05', 'swing_diff', 'min') / (8 * t['vt']):.2f}x that.",
        f"The core gives {t['swing_at_d01lo']:.2f} Vpp at D01's minimum and at most {t['swing_head_pp']:.2f} Vpp (headroom)."]))

    # ---------------------------------------------------------- cross-checks
    f_lo_band = min(freqs.values())
    checks = [
        Check("R02 vs R03: limit Kpush meets the spur at every named ripple frequency",
              all(s[f"limit@{n}"] <= s["spur_max"] for n in freqs),
              f"worst {max(s[f'limit@{n}'] for n in freqs):.2f} dBc (at {f_lo_band / 1e6:.2f} MHz) <= {s['spur_max']:g}"),
        Check("R02 brief figure violates R03 (revision justified)",
              s["brief@5 MHz (R03)"] > s["spur_max"],
              f"2 MHz/V gives {s['brief@5 MHz (R03)']:.2f} dBc at 5 MHz"),
        Check("R04 vs D01 x mirror", t["i_d01_hi"] <= lim(spec, "R04", "i_core", "max") * 1e-3,
              f"{t['i_d01_hi'] * 1e3:.2f} mA <= {lim(spec, 'R04', 'i_core', 'max'):g} mA"),
        Check("D01 minimum starts the core with swing at SS", t["i_d01_lo"] >= t["i_need"],
              f"{t['i_d01_lo'] * 1e3:.2f} mA >= {t['i_need'] * 1e3:.2f} mA"),
        Check("D05 vs R05: swing reaches the prescaler's switching level",
              8 * t["vt"] * D05_MARGIN_MIN <= lim(spec, "D05", "swing_diff", "min") <= t["swing_at_d01lo"],
              f"8 VT x {D05_MARGIN_MIN} = {8 * t['vt'] * D05_MARGIN_MIN:.3f} <= {lim(spec, 'D05', 'swing_diff', 'min'):g} "
              f"<= {t['swing_at_d01lo']:.2f} Vpp (core at D01 minimum)"),
        Check("R05 vs band edge at the fast corner", t["f_code_fast"] <= lim(spec, "R05", "f_toggle_max", "min"),
              f"{t['f_code_fast']:.3f} GHz <= {lim(spec, 'R05', 'f_toggle_max', 'min'):g} GHz"),
        Check("R06 vs band edge: range covers one T_CKV plus additions", ph["need"] <= ph["range"],
              f"{ps(ph['need'])} <= {ps(ph['range'])}"),
        Check("R07/R08 share one LSB", abs(a["lsb_v"] * 128 - V_FS) < 1e-12 and abs(a["lsb_t"] * 128 - ph["range"]) < 1e-18,
              f"LSB {a['lsb_t'] * 1e12:.3f} ps = {a['lsb_v'] * 1e3:.3f} mV at {a['slope'] / 1e9:.3f} V/ns"),
        Check("kTC noise of C_SG well below the comparator offset limit", a["ktc"] < a["sig_lim"],
              f"{a['ktc'] * 1e3:.3f} mV < {a['sig_lim'] * 1e3:.3f} mV"),
        Check("R09 vs D02: reference drift + cascode within slope limit",
              ss["total"] * 100 <= lim(spec, "R09", "slope_change", "max"),
              f"{ss['total'] * 100:.3f} % <= {lim(spec, 'R09', 'slope_change', 'max'):g} %"),
        Check("R10: resample margin", rs["margin"] * 1e12 >= lim(spec, "R10", "resample_margin", "min"),
              f"{ps(rs['margin'])} >= {lim(spec, 'R10', 'resample_margin', 'min'):g} ps"),
        Check("R11 = sum of shares (D04 included)", b["total"] <= lim(spec, "R11", "i_non_dco", "max") + 1e-9,
              f"{b['total']:.3f} mA <= {lim(spec, 'R11', 'i_non_dco', 'max'):g} mA"),
        Check("each R11 share covers its block's estimate", b["shares_ok"],
              ", ".join(f"{b['est'][k]:.2f}<={v:.2f}" for k, v in b["shares"].items())),
        Check("R12 area", b["area"] <= lim(spec, "R12", "area", "max"),
              f"{b['area']:.3f} <= {lim(spec, 'R12', 'area', 'max'):g} mm^2"),
        # The bank is sized to span C_min..C_max; it fits if the parasitics plus the
        # bank's off-state residue stay below C_min (room left for a fixed trim).
        Check("R01 parasitics + bank off-state fit below C_min", t["fixed_trim"] >= 0,
              f"{C_PAR_DIFF * 1e12:.2f} + {t['off'] * 1e12:.3f} <= {t['c_min'] * 1e12:.3f} pF; "
              f"ratio {t['ratio_reached']:.3f} >= {t['ratio_need']:.3f}"),
    ]
    for r in res:
        status = row(spec, r.rid)["status"]
        checks.append(Check(f"{r.rid} verdict matches status", r.verdict == status, f"{r.verdict} vs {status}"))
    return res, checks


# ------------------------------------------------------------------ report
def limit_text(spec: dict, rid: str) -> str:
    out = []
    for c in row(spec, rid)["checks"]:
        lo, hi = c.get("min"), c.get("max")
        rng = f"{lo:g}..{hi:g}" if lo is not None and hi is not None else (f">= {lo:g}" if lo is not None else f"<= {hi:g}")
        out.append(f"{c['quantity']} {rng} {c['unit']}")
    return "; ".join(out)


def brief_text(spec: dict, rid: str) -> str:
    figs = [f"{c['brief_figure']:g} {c['unit']}" for c in row(spec, rid)["checks"] if c.get("brief_figure") is not None]
    return ", ".join(figs) if figs else "-"


def write_report(spec: dict, res: list[Result], checks: list[Check], path: Path) -> None:
    kit = read_kit()
    lines = ["# Bospur spec derivation (hand analysis)", "",
             "Generated by `analysis/derive_spec.py` from `spec/spec.yaml`; do not edit by hand.  "
             "Limits are read from the table; the assumptions are constants at the top of the script.", "",
             "| row | name | brief | limit in force | hand analysis | verdict |", "|---|---|---|---|---|---|"]
    for r in res:
        lines.append(f"| {r.rid} | {row(spec, r.rid)['name']} | {brief_text(spec, r.rid)} | "
                     f"{limit_text(spec, r.rid)} | {r.figure} | **{r.verdict}** |")
    lines += ["", "Kit data: " + "; ".join(kit.source) + ".", "",
              "Assumptions: spiral L 0.9 nH differential, Q 10; tank-C corner spread 8 % per edge; "
              f"Vbe {VBE} V; tail {V_TAIL} V; ADC range {V_FS} V; C_SG {C_SG * 1e15:.0f} fF; "
              f"t_d step {TD_STEP * 1e12:.0f} ps; flip-flop aperture {FF_APERTURE * 1e12:.0f} ps.", ""]
    for r in res:
        rw = row(spec, r.rid)
        lines += [f"## {r.rid} {rw['name']}: {r.verdict}", "",
                  f"Brief: {rw['brief'] or '(derived row)'} Brief figure: {brief_text(spec, r.rid)}.  "
                  f"Limit: {limit_text(spec, r.rid)}.", ""]
        lines += [f"- {d}" for d in r.derivation]
        lines += ["", f"Reason (table): {' '.join(str(rw['reason']).split())}", ""]
    lines += ["## Cross-checks", "", "| check | result | numbers |", "|---|---|---|"]
    lines += [f"| {c.name} | {'pass' if c.ok else '**FAIL**'} | {c.detail} |" for c in checks]
    path.write_text("\n".join(lines) + "\n")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--report", type=Path, default=REPORT)
    ap.add_argument("--no-report", action="store_true")
    args = ap.parse_args(argv)
    try:
        spec = load_spec(args.spec)
        res, checks = derive(spec)
    except SpecError as exc:
        print(f"derive_spec: {exc}", file=sys.stderr)
        return 2
    for r in res:
        print(f"{r.rid} {r.verdict:9s} {r.figure}")
    failed = [c for c in checks if not c.ok]
    for c in checks:
        print(f"  [{'ok' if c.ok else 'FAIL'}] {c.name}: {c.detail}")
    if not args.no_report:
        write_report(spec, res, checks, args.report)
    if failed:
        print(f"derive_spec: {len(failed)} cross-check(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
