"""swing_knee: the replication's lever on pushing against the tank swing (issue 19, item 2).

    PDK=ihp-sg13g2 taskset -c 4,5 .venv/bin/python blocks/dco/swing_knee.py
        [--corners tt ss ff] [--losses inf 4000 ...] [--jobs 2] [--no-datasheet]
    ... swing_knee.py --calibrate ss:600 tt:450     (the bench's own calibration at those points)

The replication cancels pushing through the oscillating core's df/dI: it changes how the tail
current follows VDD (S = dI/dVDD), and that moves the frequency by df/dI times the current
step.  The sign of df/dI follows the tank swing, so at some swing the replication loses its
lever.  This script measures that knee on the DCO's schematic netlist (build it with
`python -m bospur.flow netlist --block dco` and `--block bias`: IREF comes from the bias
block's schematic netlist, as in every DCO bench).  The swing is set by a testbench loss
resistor from OUTP to OUTN (never in the DCO's schematic); at each loss, corner (tt, ss, ff)
and VDD = 1.08 V:

  method 1 (the pushing bench's own measurement): K = df/dVDD from two static transients at
    V0 -/+ 25 mV at codes CODES; the K slope K(127) - K(44) (MHz/V over the calibration's
    sweep span), and df/dI = [K(127) - K(44)] / [S(127) - S(44)], S = dI/dVDD of the DCO
    supply current at that code (the code changes nothing else that draws from VDD);
  method 2 (a diagnostic bench): at V0 and code 84, IREF stepped by -/+ DIREF (an ideal
    current source into the tail gate beside the bias block's output), df/dI the frequency
    change over the supply-current change at fixed VDD; and swept over SWEEP_DIREF at one loss
    each side of every corner's knee (sweep_losses), the sign of df/dI must flip between them
    and agree with method 1's.

The frequency is benches.freq's least-squares period over NPER rising and NPER falling zero
crossings from TMEAS on, fitted here from the waveform written at full precision (ngspice's
meas keeps 7 digits), at a 2 ps step (a 5 ps step biases static pushing, FLOW_NOTES).  The
knee is found per corner twice: where the K slope changes sign (the lever's knee), and the
swing below which no code in 0..127 nulls the pushing (K keeps one sign over the measured
codes; below it a null can come back, reported too); each with the bracket of the two sweep
points around it as its uncertainty.  Counts, not times: points, crossings, sweep steps.

Writes build/dco/swing_knee/ (one deck per corner and loss, its points and log; a rerun
reuses a deck whose text and points are already there), results.json, blocks/dco/swing_knee.png
and the DATASHEET section SWING-KNEE.  Never more than --jobs (at most 2) ngspice runs at once,
each one OpenMP thread.  The full run: 36 decks of 17 transients and 6 sweeps of 9, about 3.2
core-hours (1.6 h with 2 at once).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE / "draft"))
import benches  # noqa: E402
from bospur import datasheet  # noqa: E402
from bospur.env import BUILD, CORNERS_LIB, FlowError, require_pdk, run_main  # noqa: E402

OUT = BUILD / "dco" / "swing_knee"
DCO_NETLIST = BUILD / "dco" / "netlist" / "schematic" / "dco.spice"
BIAS_NETLIST = BUILD / "bias" / "netlist" / "schematic" / "bias.spice"
PLOT = HERE / "swing_knee.png"
SECTION = "SWING-KNEE"

CORNERS = ("tt", "ss", "ff")
V0 = 1.08                      # the lowest DC point of the pushing bench, its worst on the schematic
DV = 0.025                     # the pushing bench's static step each side of V0 (the ripple's peak)
# the code range's ends, the calibration's first sweep pair (44, 84) and between, ~21 codes apart:
# at 1.08 V the code also moves the DC tail current (vt = VDD/3 sits 40 mV below voff), so the
# swing changes along the code range and K(code) bends where the swing crosses the knee
CODES = (0, 22, 44, 64, 84, 106, 127)
SPAN = (44, 127)               # K slope and method 1's df/dI over this span
DIAG_CODE = 84                 # method 2 and the reference swing: mid of SPAN
# method 2 swept (item 3 of the issue): IREF from -8 to +8 uA, ~-/+ 12 % of the tail current, at one
# loss above and one below each corner's knee (sweep_losses)
SWEEP_DIREF = tuple(k * 2e-6 for k in range(-4, 5))
DIREF = 1e-6                   # IREF step of method 2: ~45 uA of DCO current (50x mirror), ~1.5 %,
                               # the current step the +-25 mV pushing steps make at the larger codes
# differential loss across the tank (ohm; None = the tank alone): the swing from ~1 Vpp down to
# ~0.5 Vpp at every corner, denser where the knee was seen (0.63..0.84 Vpp at ss)
LOSSES = (None, 4000, 2000, 1400, 1000, 850, 700, 600, 520, 450, 390, 340)
TSTEP = 2e-12
# start-up: the swing overshoots and settles within 0.1 % of its final value by 12 ns with a loss
# resistor (ss 1 kohm, 450 ohm) but only by 18-20 ns with the tank alone (ss 0.9831 at 12 ns,
# 0.9865 at 38 ns; ff 1.0466 -> 1.0529 Vpp): the window starts at 20 ns
TMEAS = 20e-9
NPER = 48                      # zero crossings of each sense in the least-squares period
F_FLOOR = 4.0e9                # the transient is long enough for NPER + 2 periods above this
TSTOP = TMEAS + (NPER + 2) / F_FLOOR
SETTLE_TOL = 0.005             # swing of the window's first and last 2 ns must agree to this


# ------------------------------------------------------------------ the bench
def dut_line(netlist: Path) -> str:
    """The DCO instance, pins in the netlist's own .subckt order (bench nets as the CACE benches)."""
    m = re.search(r"^\.subckt dco (.+)$", netlist.read_text(), flags=re.M | re.I)
    if not m:
        raise FlowError(f"no .subckt dco in {netlist}")
    net = {"VDD": "vddc", "VSS": "0", "IREF": "iref", "OUTP": "outp", "OUTN": "outn"}
    nets = []
    for pin in m.group(1).split():
        if pin in net:
            nets.append(net[pin])
        elif re.fullmatch(r"[CFR]\d", pin):
            nets.append(f"v{pin[0].lower()}{pin[1]}")
        else:
            raise FlowError(f"dco pin {pin} has no bench net")
    return f"xdut {' '.join(nets)} dco"


def points(stage: str = "main") -> list[tuple[str, int, float, float]]:
    """The transients of one deck, in order: (kind, code, vdd, IREF step).  Stage "main": K at
    every code and method 2's three points; stage "sweep": method 2's IREF sweep."""
    if stage == "sweep":
        return [("sweep", DIAG_CODE, V0, d) for d in SWEEP_DIREF]
    pts = [("push", c, round(V0 + s * DV, 6), 0.0) for c in CODES for s in (-1, 1)]
    pts += [("iref", DIAG_CODE, V0, d) for d in (-DIREF, 0.0, DIREF)]
    return pts


def deck(corner: str, loss: float | None, stage: str = "main") -> str:
    """One ngspice deck: the pushing bench's circuit (DUT first, bias block on the bench supply,
    word drivers, the prescaler load benches.CPRE, start-up kick) plus the loss resistor and the IREF
    step source, and every transient of points(stage) in one session."""
    iref = benches.iref_feed().replace("CACE{iref_netlist}", str(BIAS_NETLIST))
    rloss = "* no loss resistor: the tank alone" if loss is None else \
        f"* testbench loss across the tank (sets the swing; not part of the DCO)\nRloss outp outn {loss:g}"
    head = f"""* swing_knee: {corner}, VDD {V0} V, loss {'none' if loss is None else f'{loss:g} ohm'}
{dut_line(DCO_NETLIST)}
Vvdd vdd 0 {{vddp}}
Vidd vdd vddc 0
CLP outp 0 {benches.CPRE * 1e15:g}f
CLN outn 0 {benches.CPRE * 1e15:g}f
{rloss}
* method 2: an IREF step into the tail gate beside the bias block's output
Idiag 0 iref {{diref}}
.lib {CORNERS_LIB} {corner}
.include {HERE / 'spiral' / 'spiral_pi.spice'}
.include {DCO_NETLIST}
.temp 27
.option rshunt=1e12
.param vddp={V0} rc=0 cw=7 fw=15 diref=0
{iref}
{benches.drivers()}
{benches.KICK}
"""
    # The frequency: benches.freq's least-squares period, but fitted here from the waveform.
    # ngspice's meas rounds its results to 7 significant digits, so a crossing time after
    # 10 ns is known to 10 fs (after 20 ns, where this window starts): ~0.7 kHz of rms error in
    # a 48-crossing fit, ~0.015 MHz/V in K.  wrdata writes numdgt digits; print honours numdgt,
    # echo does not.  benches.freq's own figure is kept beside it (fq) for comparison.
    body = [".control", "option reltol=1e-3", "set numdgt=15", "save outp outn i(Vidd) xdut.e"]
    for j, (kind, code, vdd, d) in enumerate(points(stage)):
        # reset before every run: a second tran in one session otherwise starts from another
        # operating point (benches.run_at)
        body.append(f"""alterparam vddp = {vdd}
alterparam rc = {code}
alterparam diref = {d:g}
reset
tran {TSTEP:g} {TSTOP:.4g} 0 {TSTEP:g}
let vd = v(outp) - v(outn)
wrdata wave{j}.txt vd
{benches.freq(f'{TMEAS:g}', n=NPER)}
meas tran swa pp vd from={TMEAS:g} to={TMEAS + 2e-9:g}
meas tran swb pp vd from={TSTOP - 2e-9:.4g} to={TSTOP:.4g}
meas tran vea avg v(xdut.e) from={TMEAS:g}
meas tran vem min v(xdut.e) from={TMEAS:g}
echo pt {kind} {code} {vdd} {d:g} {j} >> points.txt
print fq sw iav swa swb vea vem >> points.txt
destroy all""")
    body += [".endc", ".end", ""]
    return head + "\n".join(body)


def ls_frequency(t: np.ndarray, v: np.ndarray, tstart: float, n: int) -> float:
    """benches.freq in full precision: the first n rising and n falling zero crossings of v after
    tstart (linear interpolation between samples, as ngspice's meas), each set fitted with a
    straight line against its index (least-squares period), the two frequencies averaged."""
    f = []
    for up in (True, False):
        k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0] if up else np.where((v[:-1] > 0) & (v[1:] <= 0))[0]
        tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        tc = tc[tc >= tstart][:n]
        if len(tc) < n:
            raise FlowError(f"{len(tc)} of {n} {'rising' if up else 'falling'} crossings after {tstart:g} s")
        f.append(1 / np.polyfit(np.arange(n), tc, 1)[0])
    return 0.5 * (f[0] + f[1])


@dataclass
class Point:
    kind: str
    code: int
    vdd: float
    diref: float
    f: float       # Hz, least-squares period from the full-precision waveform
    swing: float   # Vpp differential
    i: float       # A, DCO supply current
    settled: bool
    f_meas: float | None = None   # Hz, benches.freq's figure from ngspice's 7-digit crossing times
    ve: float | None = None       # V, the emitter/tail node e (the tail's drain): mean over the window
    ve_min: float | None = None   # V, its lowest value (the tail's Vds at the swing's peaks)


def read_points(rd: Path) -> list[Point]:
    """The points a deck printed (points.txt: a line `pt kind code vdd diref j`, then `name =
    value` lines) with the frequencies fitted from its waveforms (freqs.txt: `j f`)."""
    fls = {}
    if (rd / "freqs.txt").is_file():
        fls = {int(a): float(b) for a, b in (ln.split() for ln in (rd / "freqs.txt").read_text().splitlines())}
    out, head, val = [], None, {}

    def close():
        if head is not None and all(k in val for k in ("fq", "sw", "iav", "swa", "swb")) and int(head[4]) in fls:
            out.append(Point(head[0], int(head[1]), float(head[2]), float(head[3]), fls[int(head[4])], val["sw"],
                             val["iav"], abs(val["swa"] - val["swb"]) <= SETTLE_TOL * val["sw"], val["fq"],
                             val.get("vea"), val.get("vem")))
    if (rd / "points.txt").is_file():
        for ln in (rd / "points.txt").read_text().splitlines():
            t = ln.split()
            if len(t) == 6 and t[0] == "pt":
                close()
                head, val = t[1:], {}
            elif len(t) == 3 and t[1] == "=":
                val[t[0]] = float(t[2])
    close()
    return out


def tag(corner: str, loss: float | None, stage: str = "main") -> str:
    return f"{corner}_{'noloss' if loss is None else f'r{loss:g}'}{'' if stage == 'main' else '_' + stage}"


def run_one(job: tuple) -> dict:
    """Run (or reuse) one deck (corner, loss[, stage]); its points and wall time."""
    corner, loss, stage = (*job, "main")[:3]
    rd = OUT / tag(corner, loss, stage)
    rd.mkdir(parents=True, exist_ok=True)
    text = deck(corner, loss, stage)
    reused = (rd / "tb.spice").is_file() and (rd / "tb.spice").read_text() == text \
        and len(read_points(rd)) == len(points(stage))
    t0 = time.time()
    if not reused:
        for f in ("points.txt", "freqs.txt", *(w.name for w in rd.glob("wave*.txt"))):
            (rd / f).unlink(missing_ok=True)
        (rd / ".spiceinit").write_text((require_pdk() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
        (rd / "tb.spice").write_text(text)
        r = subprocess.run(["ngspice", "--batch", "tb.spice"], capture_output=True, text=True, cwd=rd,
                           env=dict(os.environ, OMP_THREAD_LIMIT="1"))
        (rd / "ngspice.log").write_text(r.stdout + r.stderr)
        fq = []
        for j in range(len(points(stage))):
            w = rd / f"wave{j}.txt"
            if w.is_file():
                a = np.loadtxt(w)
                fq.append(f"{j} {float(ls_frequency(a[:, 0], a[:, 1], TMEAS, NPER))!r}")
                w.unlink()      # waveforms stay out of the build folder once read (~1 MB each)
        (rd / "freqs.txt").write_text("\n".join(fq) + "\n")
        (rd / "wall_s.txt").write_text(f"{time.time() - t0:.1f}\n")
    pts = read_points(rd)
    if len(pts) != len(points(stage)):
        raise FlowError(f"{tag(corner, loss, stage)}: {len(pts)} of {len(points(stage))} transients returned a point "
                        f"(see {rd / 'ngspice.log'})")
    wall = float((rd / "wall_s.txt").read_text()) if (rd / "wall_s.txt").is_file() else float("nan")
    print(f"  {tag(corner, loss, stage)}: {'reused' if reused else 'ran'} ({wall:.0f} s)", flush=True)
    return {"corner": corner, "loss": loss, "stage": stage, "points": [p.__dict__ for p in pts], "wall_s": wall,
            "reused": reused}


# ------------------------------------------------------------------ the bench's own calibration
CAL_LINE = re.compile(r"calib: code (\S+) K (\S+) Hz/V")


def cal_conditions() -> dict[str, str]:
    """The CACE conditions of dco_push as the bench runs them on the schematic: cace/dco.yaml's
    typical values in SI (CACE's own unit conversion), at this script's V0 and DV."""
    import yaml
    from cace.common.spiceunits import spice_unit_convert
    ds = yaml.safe_load((HERE / "cace" / "dco.yaml").read_text())
    out = {}
    for name, c in ds["default_conditions"].items():
        v = str(c.get("typical"))
        out[name] = str(spice_unit_convert([c["unit"], v])) if c.get("unit") else v
    out.update({"vdd": f"{V0}", "dvdd": f"{DV}", "simpath": ".", "filename": "cal", "N": "0"})
    return out


def calibration_deck(corner: str, loss: float | None) -> str:
    """The pushing bench's calibration (benches.push_control, its CACE conditions filled in as
    dco.yaml's typical values) on this script's circuit with the loss resistor: what the chip's
    foreground loop would find at that swing."""
    head = deck(corner, loss, "sweep").split(".control", 1)[0]
    ctl = re.sub(r"CACE\[CACE\{seed=12345\} \+ CACE\{iterations=0\}\]", "12345", benches.push_control())
    cond = cal_conditions()
    ctl = re.sub(r"CACE\{(\w+)\}", lambda m: cond.get(m.group(1), m.group(0)), ctl)
    if "CACE" in ctl:
        raise FlowError("benches.push_control has a CACE condition calibration_deck does not fill")
    return head + ctl + ".end\n"


def run_calibration(corner: str, loss: float | None) -> list[tuple[int, float]]:
    """Run the bench's calibration at one corner and loss; its trace (code, K in Hz/V)."""
    rd = OUT / (tag(corner, loss) + "_calibration")
    rd.mkdir(parents=True, exist_ok=True)
    (rd / ".spiceinit").write_text((require_pdk() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    (rd / "tb.spice").write_text(calibration_deck(corner, loss))
    r = subprocess.run(["ngspice", "--batch", "tb.spice"], capture_output=True, text=True, cwd=rd,
                       env=dict(os.environ, OMP_THREAD_LIMIT="1"))
    (rd / "ngspice.log").write_text(r.stdout + r.stderr)
    trace = [(int(round(float(m.group(1)))), float(m.group(2))) for m in CAL_LINE.finditer(r.stdout)]
    if not trace:
        raise FlowError(f"the calibration at {tag(corner, loss)} returned nothing ({rd / 'ngspice.log'})")
    return trace


# ------------------------------------------------------------------ analysis (pure Python)
class KneeError(ValueError):
    """The sampled curve does not cross zero exactly once."""


@dataclass
class Knee:
    x: float          # interpolated crossing
    lo: float         # bracket: the sweep points on either side
    hi: float

    @property
    def minus(self) -> float:
        return self.x - self.lo

    @property
    def plus(self) -> float:
        return self.hi - self.x


def crossings(xs: list[float], ys: list[float]) -> list[Knee]:
    """Every sign change of y(x) (samples in any order), each linearly interpolated between the
    two samples around it, which are its bracket; a sample exactly at zero is a crossing with its
    neighbours as the bracket.  Ordered by x; empty when y keeps one sign."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise KneeError(f"need two or more (x, y) samples, got {len(xs)} x and {len(ys)} y")
    if any(not (math.isfinite(x) and math.isfinite(y)) for x, y in zip(xs, ys)):
        raise KneeError("a sample is not a finite number")
    pts = sorted(zip(xs, ys))
    if any(b[0] == a[0] for a, b in zip(pts, pts[1:])):
        raise KneeError("two samples at the same x")
    found = []
    for k, (x, y) in enumerate(pts):
        if y == 0:
            found.append(Knee(x, pts[max(k - 1, 0)][0], pts[min(k + 1, len(pts) - 1)][0]))
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if ya * yb < 0:
            found.append(Knee(xa - ya * (xb - xa) / (yb - ya), xa, xb))
    return sorted(found, key=lambda k: k.x)


def _one_sign(xs: list[float], ys: list[float]) -> str:
    pts = sorted(zip(xs, ys))
    return f"no sign change: y is {'positive' if pts[0][1] > 0 else 'negative'} over x = {pts[0][0]:.4g}..{pts[-1][0]:.4g}"


def knee(xs: list[float], ys: list[float]) -> Knee:
    """The one sign change of y(x) (crossings()).  No sign change, or more than one, is a
    KneeError: the sweep does not reach the knee, or it is too coarse or noisy to place one."""
    found = crossings(xs, ys)
    if not found:
        raise KneeError(_one_sign(xs, ys))
    if len(found) > 1:
        raise KneeError(f"{len(found)} sign changes (at x = {', '.join(f'{k.x:.4g}' for k in found)}): "
                        "the sweep is too coarse or noisy to place one knee")
    return found[0]


def top_edge(xs: list[float], margins: list[float]) -> tuple[Knee, list[Knee]]:
    """Where a property held at the largest x (margin > 0 there) is lost going down in x: the
    crossing of the margin at the highest x, and every crossing below it (where it comes back
    and is lost again).  A KneeError when the margin keeps one sign, or is not positive at the
    largest x (the property is not held at the top of the sweep)."""
    found = crossings(xs, margins)
    if not found:
        raise KneeError(_one_sign(xs, margins))
    top = max(zip(xs, margins))
    if top[1] <= 0:
        raise KneeError(f"not held at the largest x ({top[0]:.4g}: margin {top[1]:.4g})")
    return found[-1], found[:-1]


def null_margin(ks: list[float]) -> float:
    """How far a set of K over the codes is from having no null: min(max K, -min K).  Positive
    when K takes both signs (some code between nulls the pushing), negative when it keeps one
    sign (its distance from zero at the code nearest to it)."""
    return min(max(ks), -min(ks))


def summarize(run: dict) -> dict:
    """One loss at one corner: K, S = dI/dVDD and the swing per code; the K slope over SPAN and
    method 1's df/dI; method 2's df/dI; whether a code nulls the pushing."""
    pts = [Point(**p) for p in run["points"]]
    push = {(p.code, p.vdd): p for p in pts if p.kind == "push"}
    per_code = {}
    for c in CODES:
        lo, hi = push[(c, round(V0 - DV, 6))], push[(c, round(V0 + DV, 6))]
        per_code[c] = {"k": (hi.f - lo.f) / (2 * DV), "s": (hi.i - lo.i) / (2 * DV),
                       "i": 0.5 * (hi.i + lo.i), "swing": 0.5 * (hi.swing + lo.swing), "f": 0.5 * (hi.f + lo.f),
                       "ve": None if lo.ve is None else 0.5 * (hi.ve + lo.ve)}
    a, b = per_code[SPAN[0]], per_code[SPAN[1]]
    ir = sorted((p for p in pts if p.kind == "iref"), key=lambda p: p.diref)
    m, c0, p_ = ir
    ks = [per_code[c]["k"] for c in CODES]
    dfdi = (b["k"] - a["k"]) / (b["s"] - a["s"])
    # df/dI between neighbouring codes, at their mean swing: the lever where the swing is
    segments = [{"codes": [c1, c2], "swing": 0.5 * (per_code[c1]["swing"] + per_code[c2]["swing"]),
                 "dfdi": (per_code[c2]["k"] - per_code[c1]["k"]) / (per_code[c2]["s"] - per_code[c1]["s"])}
                for c1, c2 in zip(CODES, CODES[1:])]
    return {"corner": run["corner"], "loss": run["loss"], "per_code": per_code, "segments": segments,
            "k_min": min(ks), "k_max": max(ks),
            # where df/dI between neighbouring codes changes sign inside this loss's code range
            "seg_knees": [k.x for k in crossings([s["swing"] for s in segments], [s["dfdi"] for s in segments])],
            "swing": c0.swing, "i_core": c0.i, "f": c0.f, "ve": c0.ve, "ve_min": c0.ve_min,
            "k_slope": b["k"] - a["k"], "dfdi_push": dfdi,
            # the replication's reach: the tail current's supply slope at the code range's ends
            "s_range": [per_code[CODES[-1]]["s"], per_code[CODES[0]]["s"]],
            "dfdi_iref": (p_.f - m.f) / (p_.i - m.i),
            # curvature check of method 2: the two one-sided slopes
            "dfdi_iref_lo": (c0.f - m.f) / (c0.i - m.i), "dfdi_iref_hi": (p_.f - c0.f) / (p_.i - c0.i),
            "di_iref": p_.i - m.i,
            "null_margin": null_margin(ks), "null": null_margin(ks) >= 0,
            "k_monotonic": all(x <= y for x, y in zip(ks, ks[1:])) or all(x >= y for x, y in zip(ks, ks[1:])),
            "settled": all(p.settled for p in pts), "wall_s": run["wall_s"]}


def summarize_sweep(run: dict, row: dict) -> dict:
    """Method 2 swept at one loss: f against the DCO supply current at fixed VDD; df/dI from a
    straight-line fit over the sweep and at its centre (the -/+ 2 uA points), beside method 1's
    df/dI at the same loss (`row`, its summarize()); the two must agree in sign."""
    pts = sorted((Point(**p) for p in run["points"]), key=lambda p: p.diref)
    i = np.array([p.i for p in pts])
    f = np.array([p.f for p in pts])
    k0 = [p.diref for p in pts].index(0.0)
    fit = float(np.polyfit(i, f, 1)[0])
    centre = float((f[k0 + 1] - f[k0 - 1]) / (i[k0 + 1] - i[k0 - 1]))
    return {"corner": run["corner"], "loss": run["loss"], "i": i.tolist(), "f": f.tolist(),
            "swing": [p.swing for p in pts], "dfdi_fit": fit, "dfdi_centre": centre,
            "dfdi_push": row["dfdi_push"], "k_slope": row["k_slope"], "swing_ref": row["swing"],
            "agree": fit * row["dfdi_push"] > 0 and centre * row["dfdi_push"] > 0,
            "settled": all(p.settled for p in pts), "wall_s": run["wall_s"]}


def sweep_losses(rows: list[dict], kn: dict, offset: float = 0.12) -> dict:
    """Per corner, the two losses of the swept method 2: the sweep's losses whose swing is nearest
    the lever's knee + offset and knee - offset, each outside the knee's bracket; or the reason
    there are none."""
    out = {}
    for corner, k in kn.items():
        k = k["slope"]
        if not isinstance(k, Knee):
            out[corner] = f"no knee ({k})"
            continue
        rs = [r for r in rows if r["corner"] == corner]
        above = [r for r in rs if r["swing"] >= k.hi]
        below = [r for r in rs if r["swing"] <= k.lo]
        if not above or not below:
            out[corner] = "no sweep point on both sides of the knee"
            continue
        out[corner] = (min(above, key=lambda r: abs(r["swing"] - k.x - offset))["loss"],
                       min(below, key=lambda r: abs(r["swing"] - k.x + offset))["loss"])
    return out


def knees(rows: list[dict]) -> dict:
    """Per corner: the lever's knee (K slope = 0) and the no-null knee, as Knee or the reason
    none, and the crossings of the null margin below the no-null knee."""
    out = {}
    for corner in sorted({r["corner"] for r in rows}, key=CORNERS.index):
        rs = [r for r in rows if r["corner"] == corner]
        xs = [r["swing"] for r in rs]
        res = {}
        try:
            res["slope"] = knee(xs, [r["k_slope"] for r in rs])
        except KneeError as e:
            res["slope"] = str(e)
        # the swing below which no code nulls the pushing; below it K at the low codes can turn
        # sign again (the native pushing itself crosses zero), where a null comes back: "below"
        margins = [r["null_margin"] for r in rs]
        try:
            res["null"], res["null_below"] = top_edge(xs, margins)
        except KneeError as e:
            res["null"], res["null_below"] = str(e), []
            if all(m > 0 for m in margins):
                res["null"] = f"some code nulls the pushing at every swing of the sweep ({min(xs):.3f}..{max(xs):.3f} Vpp)"
        out[corner] = res
    return out


# ------------------------------------------------------------------ report
def _plain(k):
    """A knee result as JSON: a Knee as its fields, a list of them as a list, a reason as is."""
    if isinstance(k, list):
        return [_plain(x) for x in k]
    return k.__dict__ if isinstance(k, Knee) else k


def _loss_bracket(rows: list[dict], corner: str, k) -> str:
    """The loss resistors of the two sweep points around a knee."""
    if not isinstance(k, Knee):
        return "-"
    at = {r["swing"]: r["loss"] for r in rows if r["corner"] == corner}
    name = lambda r: "none" if r is None else f"{r:g}"
    return f"{name(at[k.hi])} .. {name(at[k.lo])}"


def _knee_text(k, unit: str = "Vpp") -> str:
    if isinstance(k, str):
        return f"none: {k}" if k.startswith("some code") else f"none found ({k})"
    return f"{k.x:.3f} {unit} (-{k.minus:.3f} / +{k.plus:.3f}: between the sweep points at {k.lo:.3f} and {k.hi:.3f})"


def plot(rows: list[dict], kn: dict, sweeps: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    colors = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    fig, axs = plt.subplots(2, 2, figsize=(12, 8.4))
    axs = axs.ravel()
    for corner in [c for c in CORNERS if c in kn]:
        rs = sorted((r for r in rows if r["corner"] == corner), key=lambda r: r["swing"])
        x = [r["swing"] for r in rs]
        col = colors[corner]
        axs[0].plot(x, [r["k_slope"] / 1e6 for r in rs], "o-", color=col, ms=4, label=corner)
        axs[1].plot(x, [r["dfdi_push"] / 1e9 for r in rs], "o-", color=col, ms=4,
                    label=f"{corner}: from K at codes {SPAN[0]}, {SPAN[1]}")
        axs[1].plot(x, [r["dfdi_iref"] / 1e9 for r in rs], "s", color=col, mfc="none", ms=7,
                    label=f"{corner}: IREF -/+ {DIREF * 1e6:g} uA at fixed VDD")
        for r in rs:   # between neighbouring codes, at their own swing: one faint line per loss
            axs[1].plot([s["swing"] for s in r["segments"]], [s["dfdi"] / 1e9 for s in r["segments"]], "-",
                        color=col, lw=0.6, alpha=0.45)
        axs[2].fill_between(x, [r["k_min"] / 1e6 for r in rs], [r["k_max"] / 1e6 for r in rs], color=col,
                            alpha=0.25, label=f"{corner}: K over codes 0..127")
        ks, kn_ = kn[corner]["slope"], kn[corner]["null"]
        for ax in axs[:2]:
            if isinstance(ks, Knee):
                ax.axvspan(ks.lo, ks.hi, color=col, alpha=0.10)
                ax.axvline(ks.x, color=col, lw=0.9, ls=":")
        for k in ([kn_] if isinstance(kn_, Knee) else []) + kn[corner]["null_below"]:
            axs[2].axvspan(k.lo, k.hi, color=col, alpha=0.10)
            axs[2].axvline(k.x, color=col, lw=0.9, ls=":")
        for s in (s for s in sweeps if s["corner"] == corner):
            i, f = np.array(s["i"]), np.array(s["f"])
            k0 = len(i) // 2
            above = s["swing_ref"] > ks.x if isinstance(ks, Knee) else True
            axs[3].plot((i - i[k0]) * 1e3, (f - f[k0]) / 1e6, "o-" if above else "v--", color=col, ms=4,
                        label=f"{corner}, {s['loss']:g} ohm, {s['swing_ref']:.2f} Vpp "
                              f"({'above' if above else 'below'} the knee)" if s["loss"] else
                              f"{corner}, no loss, {s['swing_ref']:.2f} Vpp")
    for ax in axs[:3]:
        ax.set_xlabel(f"differential swing (Vpp; code {DIAG_CODE}, {V0} V)")
        # linear within +-1 around the knee's zero, logarithmic beyond: the large-swing values
        # (tens of MHz/V) would flatten the knee
        ax.set_yscale("symlog", linthresh=1.0)
    for ax in axs:
        ax.axhline(0, color="k", lw=0.6)
        ax.grid(alpha=0.3)
    axs[0].set_ylabel(f"K slope = K({SPAN[1]}) - K({SPAN[0]})  (MHz/V, symlog)")
    axs[0].set_title("the replication's lever on pushing (knee: dotted, bracket shaded)", fontsize=9)
    axs[1].set_ylabel("df/dI of the oscillating core (MHz/mA, symlog)")
    axs[1].set_title("df/dI by two methods; faint: between neighbouring codes at their swing", fontsize=9)
    axs[2].set_ylabel("K = df/dVDD (MHz/V, symlog)")
    axs[2].set_title("K over the codes: a code nulls the pushing only where the band holds 0", fontsize=9)
    axs[3].set_xlabel(f"DCO supply current step (mA; IREF {SWEEP_DIREF[0] * 1e6:g}..{SWEEP_DIREF[-1] * 1e6:+g} uA, "
                      f"code {DIAG_CODE}, {V0} V)")
    axs[3].set_ylabel("frequency step (MHz)")
    axs[3].set_title("frequency against tail current at fixed VDD, each side of the knee", fontsize=9)
    axs[0].legend(fontsize=7)
    axs[1].legend(fontsize=6)
    axs[2].legend(fontsize=7)
    axs[3].legend(fontsize=6)
    fig.suptitle(f"DCO swing knee (schematic, VDD {V0} V, a loss resistor across the tank swept)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def section(rows: list[dict], kn: dict, sl: dict, sweeps: list[dict], wall: dict) -> list[str]:
    out = [f"`swing_knee.py`, schematic netlist (IREF from the bias block's schematic netlist), VDD {V0} V, a "
           "testbench loss resistor from OUTP to OUTN swept; 2 ps step, least-squares period over "
           f"{NPER} rising and {NPER} falling crossings from {TMEAS * 1e9:g} ns, fitted from the waveform at full "
           f"precision.  K = df/dVDD from {V0 - DV:g} and {V0 + DV:g} V; K slope = K({SPAN[1]}) - K({SPAN[0]}); "
           "df/dI (push) = the K slope over the change of dI/dVDD of the DCO's supply current between the same "
           f"codes; df/dI (IREF) = frequency over supply-current change for IREF -/+ {DIREF * 1e6:g} uA at {V0} V, "
           f"code {DIAG_CODE}.  Swing (differential Vpp) and current at code {DIAG_CODE}, {V0} V; the swing "
           f"moves with the code at {V0} V (vt = VDD/3 sits below voff), its range over the codes is given.  "
           f"'null' = K changes sign over codes {', '.join(map(str, CODES))}.", ""]
    out += ["| corner | knee of the lever (K slope = 0) | its loss bracket (ohm) | no code nulls the pushing below | "
            "a null comes back below |", "|---|---|---|---|---|"]
    for corner, k in kn.items():
        back = "; ".join(_knee_text(x) for x in k["null_below"]) or "-"
        out.append(f"| {corner} | {_knee_text(k['slope'])} | {_loss_bracket(rows, corner, k['slope'])} | "
                   f"{_knee_text(k['null'])} | {back} |")
    out += ["", f"Frequency against tail current at fixed VDD ({V0} V, code {DIAG_CODE}), IREF swept "
            f"{SWEEP_DIREF[0] * 1e6:g}..{SWEEP_DIREF[-1] * 1e6:+g} uA in {len(SWEEP_DIREF)} steps beside the "
            "bias block's output, at a loss each side of the knee:", "",
            "| corner | loss (ohm) | swing (Vpp) | side of the knee | df/dI swept, line fit (MHz/mA) | at the centre "
            "(MHz/mA) | df/dI from the pushing (MHz/mA) | K slope (MHz/V) | signs agree |",
            "|---|---|---|---|---|---|---|---|---|"]
    for corner in kn:
        if isinstance(sl.get(corner), str):
            out.append(f"| {corner} | - | - | - | {sl[corner]} | | | | |")
            continue
        for s in (s for s in sweeps if s["corner"] == corner):
            k = kn[corner]["slope"]
            side = "above" if s["swing_ref"] > k.x else "below"
            loss = "none" if s["loss"] is None else f"{s['loss']:g}"
            out.append(f"| {corner} | {loss} | {s['swing_ref']:.3f} | {side} | {s['dfdi_fit'] / 1e9:+.3f} | "
                       f"{s['dfdi_centre'] / 1e9:+.3f} | {s['dfdi_push'] / 1e9:+.3f} | {s['k_slope'] / 1e6:+.2f} | "
                       f"{'yes' if s['agree'] else 'NO'} |")
    out += ["", f"| corner | loss (ohm) | swing (Vpp) | swing over the codes | i_core (mA) | tail drain e (V) | "
            f"K at codes {' / '.join(map(str, CODES))} (MHz/V) | K slope (MHz/V) | df/dI push (MHz/mA) | "
            "df/dI IREF (MHz/mA) | df/dI between codes changes sign at (Vpp) | dI/dVDD at codes 127..0 (mA/V) | null |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: (CORNERS.index(r["corner"]), -r["swing"])):
        pc = r["per_code"]
        loss = "none" if r["loss"] is None else f"{r['loss']:g}"
        flag = "" if r["settled"] else " (not settled)"
        sw = [pc[c]["swing"] for c in CODES]
        kc = " / ".join(f"{pc[c]['k'] / 1e6:+.2f}" for c in CODES)
        ve = "-" if r.get("ve") is None else f"{r['ve']:.3f}"
        out.append(f"| {r['corner']} | {loss} | {r['swing']:.3f}{flag} | {min(sw):.3f}..{max(sw):.3f} | "
                   f"{r['i_core'] * 1e3:.3f} | {ve} | {kc} | {r['k_slope'] / 1e6:+.2f} | {r['dfdi_push'] / 1e9:+.3f} | "
                   f"{r['dfdi_iref'] / 1e9:+.3f} | {', '.join(f'{x:.3f}' for x in r['seg_knees']) or '-'} | "
                   f"{r['s_range'][0] * 1e3:+.2f}..{r['s_range'][1] * 1e3:+.2f} | {'yes' if r['null'] else 'no'} |")
    out += ["", f"Run time: {wall['decks']} decks of {len(points())} transients ({wall['per_deck_s']:.0f} s a deck) "
            f"and {wall['sweep_decks']} IREF sweeps of {len(SWEEP_DIREF)}, "
            f"{(wall['sum_s'] + wall['sweep_sum_s']) / 60:.0f} core-minutes in all, {wall['jobs']} at once, "
            "one ngspice thread each.", "", f"![swing knee]({PLOT.name})"]
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    ap.add_argument("--losses", nargs="+", help="differential loss resistors in ohm ('inf' = none)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    ap.add_argument("--no-datasheet", action="store_true", help="do not write the DATASHEET section and plot")
    ap.add_argument("--calibrate", nargs="+", metavar="CORNER:LOSS",
                    help="instead: run the pushing bench's own calibration at these points (e.g. ss:600, ss:inf)")
    a = ap.parse_args(argv)
    require_pdk()
    if a.calibrate:
        pts = [(c, None if r == "inf" else float(r)) for c, r in (x.split(":") for x in a.calibrate)]
        with ThreadPoolExecutor(min(a.jobs, 2)) as ex:
            for (c, r), trace in zip(pts, ex.map(lambda p: run_calibration(*p), pts)):
                best = min(trace, key=lambda x: abs(x[1]))
                print(f"calibration {tag(c, r)}: " + ", ".join(f"{k} {v / 1e6:+.2f}" for k, v in trace)
                      + f" -> code {best[0]}, K {best[1] / 1e6:+.3f} MHz/V")
        return 0
    if not 1 <= a.jobs <= 2:
        raise FlowError("--jobs must be 1 or 2")
    for p, b in ((DCO_NETLIST, "dco"), (BIAS_NETLIST, "bias")):
        if not p.is_file():
            raise FlowError(f"no {p}: run `python -m bospur.flow netlist --block {b}` first")
    # the sources it measures (the schematic netlists), taken before it runs: the section's stamp
    stamp = datasheet.sources_stamp("dco", datasheet.VIEWS["schematic"], datasheet.rel_path(__file__))
    losses = LOSSES if not a.losses else tuple(None if x == "inf" else float(x) for x in a.losses)
    jobs = [(c, r) for c in a.corners for r in losses]
    print(f"swing_knee: {len(jobs)} decks of {len(points())} transients, {a.jobs} at once", flush=True)
    t0 = time.time()
    with ThreadPoolExecutor(a.jobs) as ex:
        runs = list(ex.map(run_one, jobs))
    rows = [summarize(r) for r in runs]
    kn = knees(rows)
    # method 2 swept, at one loss each side of every corner's knee
    sl = sweep_losses(rows, kn)
    sjobs = [(c, loss, "sweep") for c, v in sl.items() if not isinstance(v, str) for loss in v]
    print(f"swing_knee: IREF sweeps, {len(sjobs)} decks of {len(points('sweep'))} transients", flush=True)
    with ThreadPoolExecutor(a.jobs) as ex:
        sruns = list(ex.map(run_one, sjobs))
    row_at = {(r["corner"], r["loss"]): r for r in rows}
    sweeps = [summarize_sweep(s, row_at[(s["corner"], s["loss"])]) for s in sruns]
    ran = [r["wall_s"] for r in runs]
    sran = [r["wall_s"] for r in sruns]
    wall = {"decks": len(runs), "sum_s": sum(ran), "per_deck_s": sum(ran) / len(ran), "jobs": a.jobs,
            "sweep_decks": len(sruns), "sweep_sum_s": sum(sran), "elapsed_s": time.time() - t0}
    (OUT / "results.json").write_text(json.dumps(
        {"rows": rows, "knees": {c: {n: _plain(k) for n, k in v.items()} for c, v in kn.items()},
         "sweep_losses": sl, "sweeps": sweeps, "wall": wall}, indent=1))
    lines = section(rows, kn, sl, sweeps, wall)
    print("\n".join(lines))
    if not a.no_datasheet:
        plot(rows, kn, sweeps, PLOT)
        if not datasheet.replace_section("dco", SECTION, lines, views=datasheet.VIEWS["schematic"], by=__file__,
                                         stamp=stamp):
            raise FlowError(f"DATASHEET.md has no <!-- {SECTION} BEGIN/END --> markers")
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
