"""Lumped pi model of the DCO tank spiral: the kit PCell `inductor3`
(symmetric octagonal spiral on TopMetal2, TopMetal1 under-/cross-passes,
centre tap LC) with the geometry in GEOM below.

No EM solver is installed: every element value is computed here from the
drawn geometry and the kit's process data, with the assumptions named.

    python blocks/dco/spiral/spiral_model.py            # print, write spiral_pi.spice
    python blocks/dco/spiral/spiral_model.py --scan     # Q versus width at 0.9 nH
    python blocks/dco/spiral/spiral_model.py --check    # + ngspice AC of the subckt

Kit data read at run time (PDK_ROOT/ihp-sg13g2):
  libs.tech/parasitics/itf/sg13g2_typ.itf : TopMetal1/2 thickness and sheet
      resistance (RPSQ), TopVia2 resistance, oxide thicknesses (-> heights of
      TopMetal1/2 above the substrate), oxide permittivity;
Stated assumptions (not in this kit copy):
  SUBSTRATE_SIGMA = 2 S/m, eps_r 11.9: the SG13G2 substrate in IHP's openEMS
      stack-up files (50 ohm cm);
  SUB_DEPTH = 30 um: depth of the substrate current path below the winding =
      the PCell's 30 um keep-out (IND marker edge, where the DCO's substrate
      tie ring goes);
  passivation sidewalls 0.3 um oxide (eps 4.1) + 0.3 um nitride (eps 6.6),
      the gap between the TopMetal2 turns otherwise air (kpex stack file).

Element values of the model (see README.md for the reasons):
  L_diff  = current-sheet formula (Mohan et al., JSSC 1999, octagon) for the
            two turns + the lead pair (two-wire formula); the halves P-CT and
            CT-M coupled with k from a filament (Neumann) calculation;
  R       = TopMetal2/TopMetal1 strips + TopVia2 arrays at the skin-effect
            resistance of Yue & Wong (single-sided skin depth) at f0;
  C to B  = oxide capacitance (Sakurai-Tamaru strip over ground, fringe of
            the shielded inner edges dropped) in series with the substrate
            (R_si || C_si), reduced at f0 to a parallel G, C; distributed to
            P, M, CT with the energy weights of a linear voltage profile;
  C_PM    = turn-to-turn sidewall C and the crossover overlap, weighted 1/4.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path


HERE = Path(__file__).resolve().parent
SPICE_OUT = HERE / "spiral_pi.spice"

# ---- the drawn geometry (the layout script and the symbol use the same) -----
GEOM = {"w": 11.6, "s": 2.1, "d": 105.0, "nr_r": 2}   # um, um, um, turns
PCELL = "inductor3"
F0 = 4.8e9                       # model frequency (band centre)
FREQS = (4.5e9, 4.8e9, 5.1e9)
L_TARGET = 0.9e-9

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
SUBSTRATE_SIGMA = 2.0            # S/m   (assumption, IHP openEMS stack-up)
SUBSTRATE_EPS = 11.9
SUB_DEPTH = 30e-6                # m     (assumption, PCell keep-out)
LEAD = 30.0                      # um, the PCell's lead length below the winding
TV2_SIZE, TV2_PITCH = 0.9, 1.96  # um, the PCell's TopVia2 array
SIDEWALL = ((0.3, 4.1), (0.3, 6.6))  # um, eps: pass1, pass2 on each TM2 sidewall


# ----------------------------------------------------------------------------
# kit process data
# ----------------------------------------------------------------------------
@dataclass
class Stack:
    tm2_t: float
    tm2_rs: float
    tm1_t: float
    tm1_rs: float
    tm2_z: float      # bottom of TopMetal2 above the silicon (um, geometric)
    tm1_z: float
    tm2_h: float      # oxide-equivalent height (eps_ox * sum t_i/eps_i), for C
    tm1_h: float
    tv2_r: float      # ohm per TopVia2 cut
    tv2_h: float      # TopMetal1 top to TopMetal2 bottom (um)
    eps_ox: float


def kit_itf() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = root / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    if not path.is_file():
        sys.exit(f"error: kit ITF file {path} not found (PDK_ROOT?)")
    return path


def read_stack(path: Path) -> Stack:
    """Parse the kit ITF (listed top to bottom).  A conductor sits at the
    bottom of the dielectric listed just above it, so its height above the
    substrate is the sum of the dielectrics listed below it."""
    entries = []
    for line in path.read_text().splitlines():
        m = re.match(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{(.*)\}", line)
        if m:
            kv = dict(re.findall(r"(\w+)=([^\s}]+)", m.group(3)))
            entries.append((m.group(1), m.group(2), kv))
    # the ITF repeats oxTopMetal2 (air/passivation above TM2): drop duplicates
    seen, clean = set(), []
    for e in entries:
        key = (e[0], e[1])
        if key in seen and e[0] == "DIELECTRIC":
            continue
        seen.add(key)
        clean.append(e)

    def below(name: str) -> list[tuple[float, float]]:
        idx = next(i for i, e in enumerate(clean) if e[0] == "CONDUCTOR" and e[1] == name)
        return [(float(e[2]["THICKNESS"]), float(e[2]["ER"])) for e in clean[idx + 1:] if e[0] == "DIELECTRIC"]

    def height(name: str) -> float:
        return sum(t for t, _ in below(name))

    def h_equiv(name: str) -> float:
        return eps_ox * sum(t / e for t, e in below(name))

    cond = {e[1]: e[2] for e in clean if e[0] == "CONDUCTOR"}
    vias = {e[1]: e[2] for e in clean if e[0] == "VIA"}
    ox = {e[1]: e[2] for e in clean if e[0] == "DIELECTRIC"}
    eps_ox = float(ox["oxTopMetal1"]["ER"])
    tm1_z, tm2_z = height("TopMetal1"), height("TopMetal2")
    tm1_t = float(cond["TopMetal1"]["THICKNESS"])
    return Stack(tm2_t=float(cond["TopMetal2"]["THICKNESS"]), tm2_rs=float(cond["TopMetal2"]["RPSQ"]),
                 tm1_t=tm1_t, tm1_rs=float(cond["TopMetal1"]["RPSQ"]),
                 tm2_z=tm2_z, tm1_z=tm1_z, tm2_h=h_equiv("TopMetal2"), tm1_h=h_equiv("TopMetal1"),
                 tv2_r=float(vias["TopVia2"]["RPV"]), tv2_h=tm2_z - tm1_z - tm1_t, eps_ox=eps_ox)


# ----------------------------------------------------------------------------
# geometry of the PCell (inductors_code.py, nr_r = 2)
# ----------------------------------------------------------------------------
def oct_perimeter(dc: float) -> float:
    """Perimeter of a regular octagon of flat-to-flat size dc."""
    return 8 * dc * (math.sqrt(2) - 1)


def dout(g: dict) -> float:
    return g["d"] + 2 * g["nr_r"] * g["w"] + 2 * (g["nr_r"] - 1) * g["s"]


def _gridfix(x: float, grid: float = 0.005) -> float:
    """The PCell library's GridFix: truncate to the 5 nm grid."""
    return math.floor(x / grid + 1e-9) * grid


def d_min(g: dict) -> float:
    """Smallest inner diameter the PCell draws (inductor_minD in the kit's
    utility_functions.py, grid 0.01 as inductors_code.py calls it); a
    smaller d is silently raised to this by the PCell."""
    w, s, n, sq2 = g["w"], g["s"], g["nr_r"], math.sqrt(2)
    if n == 1:
        return _gridfix((s + w + w) * (1 + sq2) / 2 + 0.02) * 2
    if n == 2:
        return _gridfix((_gridfix(w / sq2 + s / 2) + _gridfix(s * 0.4143) + 0.02 + w) * 2 * (1 + sq2) + 0.01)
    return _gridfix(((_gridfix(w / sq2 + s / 2) + _gridfix(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + sq2))


def n_vias(w: float) -> int:
    """TopVia2 cuts per row of the PCell's via arrays (inductors_code.py)."""
    return round((w + 0.06) / TV2_PITCH - 0.5)


@dataclass
class Lengths:
    tm2: float        # um of TopMetal2 in the P-M path
    tm1: float        # um of TopMetal1 in the P-M path
    n_arrays: int     # TopVia2 arrays in series in the P-M path
    lead: float       # length of one lead (TopMetal1)
    cross_tm1: float  # one TopMetal1 crossover


def path_lengths(g: dict) -> Lengths:
    w, s, n = g["w"], g["s"], g["nr_r"]
    perims = sum(oct_perimeter(g["d"] + w + 2 * i * (w + s)) for i in range(n))
    cross = (n - 1) * (math.sqrt(2) * (w + s) + w)     # TM1 bridges at the top
    lead = LEAD + (n - 1) * (w + s) + w / 2             # pin to the via at the inner turn
    return Lengths(tm2=perims - cross, tm1=cross + 2 * lead, n_arrays=2 + 2 * (n - 1),
                   lead=lead, cross_tm1=cross)


# ----------------------------------------------------------------------------
# inductance
# ----------------------------------------------------------------------------
def l_current_sheet(g: dict) -> float:
    """Mohan et al. 1999, current-sheet expression, octagon: c1..c4 = 1.07, 2.29, 0, 0.19."""
    din, do = g["d"] * 1e-6, dout(g) * 1e-6
    davg, rho = (din + do) / 2, (do - din) / (do + din)
    return MU0 * g["nr_r"] ** 2 * davg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2)


def l_wheeler(g: dict) -> float:
    """Mohan et al. 1999, modified Wheeler, octagon: K1 = 2.25, K2 = 3.55."""
    din, do = g["d"] * 1e-6, dout(g) * 1e-6
    davg, rho = (din + do) / 2, (do - din) / (do + din)
    return 2.25 * MU0 * g["nr_r"] ** 2 * davg / (1 + 3.55 * rho)


def l_lead_pair(g: dict, st: Stack) -> float:
    """Two parallel TopMetal1 leads (pitch 2(w+s)) carrying the differential
    current: 2 (L_self - M), Grover's straight-bar formulas."""
    l = path_lengths(g).lead * 1e-6
    w, t, p = g["w"] * 1e-6, st.tm1_t * 1e-6, 2 * (g["w"] + g["s"]) * 1e-6
    ls = MU0 * l / (2 * math.pi) * (math.log(2 * l / (w + t)) + 0.5 + 0.2235 * (w + t) / l)
    m = MU0 * l / (2 * math.pi) * (math.log(l / p + math.sqrt(1 + (l / p) ** 2))
                                   - math.sqrt(1 + (p / l) ** 2) + p / l)
    return 2 * (ls - m)


def _octagon(dc: float, seg: float) -> "np.ndarray":
    """Points of a closed octagon (flat-to-flat dc), starting at the bottom
    middle and running counter-clockwise, sampled every <= seg um."""
    import numpy as np
    a = dc / 2
    h = a * (math.sqrt(2) - 1)                  # half side
    corners = [(0, -a), (h, -a), (a, -h), (a, h), (h, a), (-h, a), (-a, h), (-a, -h), (-h, -a), (0, -a)]
    pts = []
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        k = max(1, math.ceil(math.hypot(x1 - x0, y1 - y0) / seg))
        for i in range(k):
            pts.append((x0 + (x1 - x0) * i / k, y0 + (y1 - y0) * i / k))
    pts.append(corners[-1])
    return np.array(pts)


def filament_check(g: dict, st: Stack, seg: float = 0.5, nfil: int = 4) -> tuple[float, float, float]:
    """Neumann double sum over filaments: each turn (a closed octagon) is
    split into nfil parallel filaments across its width carrying equal
    current; the self term of a filament is its mutual inductance with
    itself at distance GMD = 0.2235 (w/nfil + t).  The turn halves: half A =
    inner turn x<0 + outer turn x>0 (P to CT), half B the rest.
    Returns (L_total, L_half, M_AB) in henry."""
    import numpy as np
    w, s, n = g["w"], g["s"], g["nr_r"]
    wf = w / nfil
    gmd = 0.2235 * (wf + st.tm2_t) * 1e-6
    mids, dls, half, fil = [], [], [], []
    for i in range(n):
        for j in range(nfil):
            dc = g["d"] + 2 * i * (w + s) + (2 * j + 1) * wf
            p = _octagon(dc, seg)
            m = (p[1:] + p[:-1]) / 2
            mids.append(m)
            dls.append(p[1:] - p[:-1])
            inner = i % 2 == 0
            half.append(np.where((m[:, 0] < 0) == inner, 0, 1))
            fil.append(np.full(len(m), i * nfil + j))
    r, dl, hf, fl = (np.concatenate(x) for x in (mids, dls, half, fil))
    r, dl = r * 1e-6, dl * 1e-6
    total = np.zeros((2, 2))
    chunk = 256
    for k0 in range(0, len(r), chunk):
        sl = slice(k0, k0 + chunk)
        dist2 = ((r[sl, None, :] - r[None, :, :]) ** 2).sum(-1)
        same = fl[sl, None] == fl[None, :]
        kern = (dl[sl] @ dl.T) / np.sqrt(dist2 + np.where(same, gmd ** 2, 0.0))
        for a in (0, 1):
            rows = hf[sl] == a
            for b in (0, 1):
                total[a, b] += kern[rows][:, hf == b].sum()
    total *= MU0 / (4 * math.pi) / nfil ** 2
    return total.sum(), total[0, 0], total[0, 1]


# ----------------------------------------------------------------------------
# resistance
# ----------------------------------------------------------------------------
def skin_factor(rs: float, t_um: float, f: float) -> float:
    """R_ac / R_dc of a strip, Yue & Wong: current in one skin depth,
    R = rho l / (w delta (1 - exp(-t/delta)))."""
    rho, t = rs * t_um * 1e-6, t_um * 1e-6
    delta = math.sqrt(rho / (math.pi * f * MU0))
    return t / (delta * (1 - math.exp(-t / delta)))


def resistance(g: dict, st: Stack, f: float | None) -> float:
    """Series resistance P to M (dc when f is None)."""
    ln = path_lengths(g)
    k2 = 1.0 if f is None else skin_factor(st.tm2_rs, st.tm2_t, f)
    k1 = 1.0 if f is None else skin_factor(st.tm1_rs, st.tm1_t, f)
    r_tm2 = st.tm2_rs * ln.tm2 / g["w"] * k2
    r_tm1 = st.tm1_rs * ln.tm1 / g["w"] * k1
    r_via = ln.n_arrays * st.tv2_r / n_vias(g["w"]) ** 2
    return r_tm2 + r_tm1 + r_via


# ----------------------------------------------------------------------------
# capacitance
# ----------------------------------------------------------------------------
def c_strip(w: float, t: float, h: float, eps_r: float, edges: float) -> float:
    """F/m of a strip over a ground plane, Sakurai & Tamaru (1983):
    C/l = eps (1.15 w/h + 2.80 (t/h)^0.222); the fringe term is scaled by
    the share of exposed edges (1 = both, 0.5 = one shielded by a turn)."""
    return EPS0 * eps_r * (1.15 * w / h + edges * 2.80 * (t / h) ** 0.222)


def c_oxide(g: dict, st: Stack) -> float:
    """Winding + leads to the substrate surface (F).  Each turn of the two
    has one edge facing the other turn at 2.1 um: half the fringe."""
    ln = path_lengths(g)
    w = g["w"]
    c2 = c_strip(w, st.tm2_t, st.tm2_h, st.eps_ox, 0.5) * ln.tm2 * 1e-6
    c1 = c_strip(w, st.tm1_t, st.tm1_h, st.eps_ox, 0.5) * ln.tm1 * 1e-6
    return c2 + c1


def substrate_admittance(g: dict, st: Stack, f: float) -> complex:
    """Whole winding to the substrate ground: C_ox in series with R_si || C_si.
    The substrate slab is SUB_DEPTH deep under the electrical area of the
    winding (the area that gives C_ox as a plate at the TM2 height)."""
    cox = c_oxide(g, st)
    area = cox * st.tm2_h * 1e-6 / (EPS0 * st.eps_ox)
    rsi = SUB_DEPTH / (SUBSTRATE_SIGMA * area)
    csi = EPS0 * SUBSTRATE_EPS * area / SUB_DEPTH
    w = 2 * math.pi * f
    zsi = 1 / (1 / rsi + 1j * w * csi)
    return 1 / (1 / (1j * w * cox) + zsi)


def eps_gap(s: float) -> float:
    """Effective permittivity of the gap between two TopMetal2 turns: the
    conformal passivation on both sidewalls, air in the rest (series)."""
    layers = [(t, e) for t, e in SIDEWALL] * 2
    rest = s - sum(t for t, _ in layers)
    return s / (sum(t / e for t, e in layers) + max(rest, 0) / 1.0)


def c_interwinding(g: dict, st: Stack) -> tuple[float, float]:
    """(C_PM, C_PCT).  C_PM: the sidewall capacitance between the two turns
    along their shared run plus the crossover overlap (w x w, TopVia2 height);
    with CT at AC ground every adjacent pair of the symmetric two-turn spiral
    sees half the P-M voltage -> energy weight 1/4.  C_PCT: each lead crosses
    under the outer turn next to the centre tap (w x w overlap)."""
    w, s = g["w"], g["s"]
    run = oct_perimeter(g["d"] + 2 * w + s) - 2 * (math.sqrt(2) * (w + s) + w)  # minus crossover & lead zones
    c_side = EPS0 * eps_gap(s) * st.tm2_t / s * run * 1e-6
    c_cross = EPS0 * st.eps_ox * w * w * 1e-6 / st.tv2_h
    c_lead = c_cross
    return (c_side + c_cross) / 4, c_lead


# ----------------------------------------------------------------------------
# the model
# ----------------------------------------------------------------------------
@dataclass
class Model:
    l_diff: float
    l_half: float
    k: float
    r: float
    c_p: float
    r_p: float
    c_ct: float
    r_ct: float
    c_pm: float
    c_pct: float


def build(g: dict, st: Stack) -> tuple[Model, dict]:
    if g["d"] < d_min(g) - 1e-6:
        raise SystemExit(f"error: d={g['d']} is below the PCell's minimum {d_min(g):.3f} um: "
                         "the PCell would draw a larger spiral than the model assumes")
    l_cs = l_current_sheet(g)
    l_lead = l_lead_pair(g, st)
    l_fil, l_half_fil, m_fil = filament_check(g, st)
    k = m_fil / l_half_fil
    l_diff = l_cs + l_lead
    l_half = l_diff / (2 * (1 + k))
    ysub = substrate_admittance(g, st, F0)
    w0 = 2 * math.pi * F0
    # energy weights of a linear voltage profile P(+V) -> CT(0) -> M(-V):
    # each terminal carries 1/6 of the winding, the centre tap the rest
    c_p, g_p = ysub.imag / w0 / 6, ysub.real / 6
    c_ct, g_ct = ysub.imag / w0 * 2 / 3, ysub.real * 2 / 3
    c_pm, c_pct = c_interwinding(g, st)
    mdl = Model(l_diff=l_diff, l_half=l_half, k=k, r=resistance(g, st, F0), c_p=c_p, r_p=1 / g_p,
                c_ct=c_ct, r_ct=1 / g_ct, c_pm=c_pm, c_pct=c_pct)
    info = {"L_current_sheet": l_cs, "L_wheeler": l_wheeler(g), "L_filament_turns": l_fil,
            "L_leads": l_lead, "C_ox_total": c_oxide(g, st), "Y_sub": ysub,
            "R_dc": resistance(g, st, None), "dout": dout(g), "lengths": path_lengths(g)}
    return mdl, info


def z_diff(m: Model, f: float, r_series: float | None = None, lossless_sub: bool = False) -> complex:
    """Impedance P-M of the subcircuit with CT and B grounded (nodal solve)."""
    import numpy as np
    w = 2 * math.pi * f
    r = m.r if r_series is None else r_series
    # nodes: P, M, n1 (after L1), n2 (after L2); CT = B = ground
    # branches: L1 P-n1, R1 n1-CT, L2 CT-n2, R2 n2-M (coupled L1, L2)
    y = np.zeros((2, 2), complex)
    gp = 0 if lossless_sub else 1 / m.r_p
    shunt = gp + 1j * w * (m.c_p + m.c_pct)
    y[0, 0] += shunt + 1j * w * m.c_pm
    y[1, 1] += shunt + 1j * w * m.c_pm
    y[0, 1] -= 1j * w * m.c_pm
    y[1, 0] -= 1j * w * m.c_pm
    # the two coupled series branches P-CT and CT-M as a 2-port: branch
    # impedance matrix Zb = [[R/2 + jwL, jwM], [jwM, R/2 + jwL]], currents
    # i1 = P->CT, i2 = CT->M; v1 = V_P, v2 = -V_M
    mm = m.k * m.l_half
    zb = np.array([[r / 2 + 1j * w * m.l_half, 1j * w * mm], [1j * w * mm, r / 2 + 1j * w * m.l_half]])
    yb = np.linalg.inv(zb)
    a = np.array([[1, 0], [0, -1]])          # [v1, v2] = a @ [V_P, V_M]
    y += a.T @ yb @ a
    v = np.linalg.solve(y, np.array([1.0, -1.0]))
    return v[0] - v[1]


def figures(m: Model, f: float) -> dict:
    z = z_diff(m, f)
    zc = z_diff(m, f, lossless_sub=True)
    w = 2 * math.pi * f
    return {"f": f, "L_eff": z.imag / w, "R_eff": z.real, "Q": z.imag / z.real,
            "Q_cond": w * m.l_diff / resistance(GEOM, STACK, f), "Q_nosub": zc.imag / zc.real}


def srf(m: Model) -> float:
    """First zero crossing of Im(Z_PM) from above: the self-resonance."""
    import numpy as np
    fs = np.linspace(5e9, 80e9, 3000)
    im = np.array([z_diff(m, f).imag for f in fs])
    idx = np.where(np.diff(np.sign(im)) < 0)[0]
    return float(fs[idx[0]]) if len(idx) else float("nan")


def spice_text(g: dict, m: Model) -> str:
    return f"""* spiral_pi: lumped model of the DCO tank spiral (kit PCell {PCELL},
*   w={g['w']}u s={g['s']}u d={g['d']}u nr_r={g['nr_r']}, TopMetal2 winding, centre tap CT)
* Written by blocks/dco/spiral/spiral_model.py -- do not edit; the values and
* their reasons are in blocks/dco/spiral/README.md.  Stated-assumption model
* (no EM solver): ideal L, K, R, C; the substrate branch is its narrow-band
* equivalent at {F0 / 1e9:.1f} GHz (valid 4.5-5.1 GHz).
* Pins: P, M = spiral ends (kit LA, LB); CT = centre tap (kit LC);
*       B = substrate (kit sub terminal; tie to the substrate/VSS net).
* L_diff(P-M, CT grounded) = 2*Lh*(1+k) = {m.l_diff * 1e9:.4f} nH
.subckt spiral_pi P M CT B
L1 P n1 {m.l_half:.5e}
R1 n1 CT {m.r / 2:.5e}
L2 CT n2 {m.l_half:.5e}
R2 n2 M {m.r / 2:.5e}
K12 L1 L2 {m.k:.4f}
* inter-winding (turn-to-turn sidewall + crossover, energy weight 1/4)
CPM P M {m.c_pm:.5e}
* leads under the outer turn at the centre tap
CPCT P CT {m.c_pct:.5e}
CMCT M CT {m.c_pct:.5e}
* winding to substrate: oxide + substrate, energy-weighted (1/6, 1/6, 2/3)
CPB P B {m.c_p:.5e}
RPB P B {m.r_p:.5e}
CMB M B {m.c_p:.5e}
RMB M B {m.r_p:.5e}
CCTB CT B {m.c_ct:.5e}
RCTB CT B {m.r_ct:.5e}
.ends spiral_pi
"""


def ngspice_check(m: Model) -> list[tuple[float, float, float]]:
    """AC of the written subckt in ngspice: 1 A differential into P-M, CT and
    B grounded; returns (f, L_eff, Q) for FREQS."""
    if not shutil.which("ngspice"):
        sys.exit("error: ngspice not on PATH")
    with tempfile.TemporaryDirectory() as tmp:
        deck = Path(tmp) / "tb.spice"
        out = Path(tmp) / "z.txt"
        deck.write_text(f"""* spiral_pi differential impedance
.include {SPICE_OUT}
X1 p m 0 0 spiral_pi
I1 m p dc 0 ac 1
.control
set wr_singlescale
ac lin 3 4.5G 5.1G
let z = v(p)-v(m)
wrdata {out} real(z) imag(z)
.endc
.end
""")
        subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp, check=True)
        rows = [list(map(float, l.split())) for l in out.read_text().splitlines() if l.strip()]
    return [(f, x / (2 * math.pi * f), x / r) for f, r, x in rows]


STACK: Stack


def scan(st: Stack) -> None:
    """Q at F0 versus strip width, inner diameter re-solved for 0.9 nH."""
    print(" w[um]  d[um]  d_min   dout  L[nH]  R[ohm]  Q_cond  Q_total  Cp[fF]")
    for w in (6, 8, 9, 10, 11, 12, 14, 16, 20):
        lo, hi = 30.0, 400.0
        for _ in range(50):
            mid = (lo + hi) / 2
            g = dict(GEOM, w=w, d=mid)
            if l_current_sheet(g) + l_lead_pair(g, st) < L_TARGET:
                lo = mid
            else:
                hi = mid
        g = dict(GEOM, w=float(w), d=round(hi, 0))
        dm = d_min(g)
        g["d"] = max(g["d"], math.ceil(dm))
        m, info = build(g, st)
        f = figures_g(g, m, F0)
        print(f" {w:5.1f} {g['d']:6.1f} {dm:6.2f} {info['dout']:6.1f} {m.l_diff * 1e9:5.3f} {m.r:6.3f} "
              f"{f['Q_cond']:7.2f} {f['Q']:7.2f} {m.c_p * 1e15:7.2f}")


def figures_g(g: dict, m: Model, f: float) -> dict:
    global GEOM
    saved, GEOM = GEOM, g
    try:
        return figures(m, f)
    finally:
        GEOM = saved


def main() -> int:
    global STACK
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--scan", action="store_true", help="Q versus width at 0.9 nH")
    ap.add_argument("--check", action="store_true", help="AC of the written subckt in ngspice")
    a = ap.parse_args()
    STACK = st = read_stack(kit_itf())
    print(f"kit stack ({kit_itf().name}): TM2 t={st.tm2_t} um Rs={st.tm2_rs} ohm/sq z={st.tm2_z:.2f} um "
          f"(oxide-equivalent {st.tm2_h:.2f}); TM1 t={st.tm1_t} um Rs={st.tm1_rs} ohm/sq z={st.tm1_z:.2f} um "
          f"({st.tm1_h:.2f}); TopVia2 {st.tv2_r} ohm, "
          f"gap {st.tv2_h:.2f} um; eps_ox {st.eps_ox}")
    if a.scan:
        scan(st)
        return 0
    g = GEOM
    m, info = build(g, st)
    ln = info["lengths"]
    print(f"PCell {PCELL}: w={g['w']} s={g['s']} d={g['d']} (PCell minimum {d_min(g):.2f}) nr_r={g['nr_r']} "
          f"-> outer {info['dout']:.2f} um")
    print(f"path: TM2 {ln.tm2:.1f} um, TM1 {ln.tm1:.1f} um (leads 2x{ln.lead:.1f}, crossover {ln.cross_tm1:.1f}), "
          f"{ln.n_arrays} TopVia2 arrays of {n_vias(g['w'])}x{n_vias(g['w'])}")
    print(f"L: current sheet {info['L_current_sheet'] * 1e9:.4f} nH, modified Wheeler {info['L_wheeler'] * 1e9:.4f} nH, "
          f"filament (turns) {info['L_filament_turns'] * 1e9:.4f} nH; leads {info['L_leads'] * 1e9:.4f} nH")
    print(f"   -> L_diff {m.l_diff * 1e9:.4f} nH = 2 Lh (1+k): Lh {m.l_half * 1e9:.4f} nH, k {m.k:.3f}")
    print(f"R: dc {info['R_dc']:.3f} ohm; skin factor TM2 {skin_factor(st.tm2_rs, st.tm2_t, F0):.2f}, "
          f"TM1 {skin_factor(st.tm1_rs, st.tm1_t, F0):.2f} at {F0 / 1e9} GHz -> R {m.r:.3f} ohm")
    print(f"C: oxide total {info['C_ox_total'] * 1e15:.1f} fF; substrate branch at f0: "
          f"C {info['Y_sub'].imag / (2 * math.pi * F0) * 1e15:.1f} fF, G {info['Y_sub'].real * 1e6:.1f} uS")
    print(f"   per terminal Cs {m.c_p * 1e15:.2f} fF || Rs {m.r_p:.0f} ohm; CT {m.c_ct * 1e15:.2f} fF || {m.r_ct:.0f} ohm")
    print(f"   inter-winding C_PM {m.c_pm * 1e15:.2f} fF; lead-to-turn C_P,CT {m.c_pct * 1e15:.2f} fF")
    print(" f[GHz]  L_eff[nH]  R_ser[ohm]  R_eff[ohm]  Q_cond  Q(no sub loss)  Q")
    for f in FREQS:
        fg = figures(m, f)
        print(f"  {f / 1e9:4.2f}    {fg['L_eff'] * 1e9:6.4f}    {resistance(g, st, f):7.3f}    "
              f"{fg['R_eff']:7.3f}   {fg['Q_cond']:6.2f}   {fg['Q_nosub']:6.2f}        {fg['Q']:6.2f}")
    print(f"self-resonance (P-M, CT grounded): {srf(m) / 1e9:.1f} GHz")
    SPICE_OUT.write_text(spice_text(g, m))
    print(f"wrote {SPICE_OUT}")
    if a.check:
        print("ngspice AC of spiral_pi (CT, B grounded):")
        for f, l, q in ngspice_check(m):
            py = figures(m, f)
            print(f"  {f / 1e9:4.2f} GHz  L_eff {l * 1e9:.4f} nH  Q {q:.2f}   (python: {py['L_eff'] * 1e9:.4f} nH, "
                  f"Q {py['Q']:.2f})")
            if abs(l / py["L_eff"] - 1) > 1e-3 or abs(q / py["Q"] - 1) > 1e-3:
                print("error: ngspice and the python model disagree", file=sys.stderr)
                return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
