"""tb_dco_ripple: the full ripple transient against the spur predicted from static pushing.

    PDK=ihp-sg13g2 .venv/bin/python blocks/dco/tb_dco_ripple.py [--source schematic|pex]
        [--corner tt] [--vdd 1.08] [--jobs 6] [--periods 2]

Not a CI bench (each run is 0.5-1 us of 5 GHz transient); `make signoff BLOCK=dco` runs it.
For the corner and DC point given, it takes the dco_push bench the CACE run netlisted there
and the replication code the calibration found, and replaces the static supply by VDD plus
50 mVpp of ripple, sinusoid and sawtooth, at f_ref/3, /6 and /12 (spec conditions), at the
calibrated code and at code 0 (no replication: large pushing, a check of the demodulation
itself).  The ripple runs from the start of the transient and the spur is read over whole
ripple periods from T_SETTLE on (issue 36: started at the end of the start-up wait and read in
its first two periods, the response of the slow nodes to the ripple's onset was still in the
window: ss 1.2 V read -50.38 where the steady state is -49.8 dBc).  The DCO output's zero
crossings give the instantaneous frequency; its component at the ripple frequency
(least-squares fit, with offset and drift) is the FM deviation dF, and the spur is
20 log10(dF / (2 f_rip)) (narrow-band FM).  A second demodulation from the phase itself (every
zero crossing numbered, a sinusoid at f_rip plus a quadratic fitted) must agree with it on the
sine within DEMOD_AGREE_DB, or the run gives no figure.  The prediction from static pushing
is 20 log10(K_static A1 / (2 f_rip)), A1 the ripple's fundamental (25 mV sinusoid,
2/pi x 25 mV sawtooth), K_static measured at the same code by the bench's own two static
runs.  Agreement is within 2 dB; a larger difference is printed with the dynamic pushing
|dF/A1| and its phase, for the datasheet to explain.  Writes build/dco/ripple_<source>.json and
the sideband spectrum build/dco/ripple_spectrum_<source>.png.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bospur import datasheet, results, spec as specmod  # noqa: E402
from bospur.env import FlowError, run_main  # noqa: E402

OUT = ROOT / "build" / "dco"
# The ripple runs from t = 0; the fit window opens at T_SETTLE, once the start-up (the kick at
# t = 0, ~16-24 ns: the pushing bench's window) and the response to the ripple's onset have
# settled.  Measured (issue 36, schematic, 2 ps, 16.67 MHz sine, two demodulations): windows of
# 2 periods opening at 30, 40, 60, 90, 120 and 150 ns read ss 1.2 V code 69 -49.76..-49.82,
# tt 1.32 V code 36 -48.82..-48.88, ss 1.32 V code 52 -48.32..-48.37 dBc, the two demodulations
# within 0.05 dB from 30 ns on.
T_SETTLE = 40e-9
# The phase demodulation against the frequency one, on the sine (an independent reading of the
# same waveform: a factor of 2 is 6 dB): within DEMOD_AGREE_DB, each deviation taken with a floor
# DEMOD_FLOOR_DB under the limit (the two fits' own noise: at tt 1.08 V, f_ref/12, a -63 dBc spur
# read -63.0 and -61.9 dBc, 0.48 dB apart with the floor; a factor of 2 at -60 dBc is still
# 2.5 dB).  Measured on the schematic (5 ps): at f_ref/3 the nine points agree within 0.12 dB.  The sawtooth is not cross-checked this way: its harmonics leak differently
# into the two fits (0.3 dB at f_ref/3, 5 dB at f_ref/12 at tt 1.08 V).
DEMOD_AGREE_DB = 1.0
DEMOD_FLOOR_DB = 10.0
AGREE_DB = 2.0
CAL = re.compile(r"calib: code (\S+) K (\S+) Hz/V")


def ripple_conditions(spec, divisors: list[int] | None = None) -> tuple[float, list[float]]:
    """(ripple peak amplitude, ripple frequencies) from the spec's conditions (only `divisors`
    of f_ref when given)."""
    cond = spec.conditions
    return float(cond["ripple_vpp"]) / 2, [float(cond["f_ref"]) / d for d in cond["ripple_divisors"]
                                           if divisors is None or int(d) in divisors]


def spur_dbc(df: float, frip: float) -> float:
    """Narrow-band FM sideband of a frequency deviation df at frip, in dBc."""
    return 20 * math.log10(df / (2 * frip) + 1e-30)


def calibrated_code(rd: Path, where: str) -> int:
    """The replication code the pushing bench's calibration found (third value of its .data)."""
    data = list(rd.glob("*.data"))
    if not data:
        raise FlowError(f"dco_push at {where} returned nothing ({rd})")
    return int(round(float(data[0].read_text().split()[2])))


def latest_push_runs(source: str, variant: str = "", parameter: str = "dco_push") -> list[tuple[dict, Path]]:
    """(conditions, run folder) of every dco_push run of the newest CACE run on `source`, or on
    a diagnostic variant's (its CACE tag: `python -m bospur.flow sim --ideal-feeds` runs under
    build/dco/cace/ideal_feeds)."""
    if not variant:
        return results.latest_runs("dco", source, parameter)
    base = ROOT / "build" / "dco" / "cace" / variant / "runs"
    runs = sorted(p for p in base.glob("RUN_*") if (p / "parameters" / parameter).is_dir()) if base.is_dir() else []
    if not runs:
        raise FlowError(f"no CACE run of dco/{parameter} in the variant {variant} under {base}")
    return [(yaml.safe_load((rd / "conditions.yaml").read_text()), rd)
            for rd in sorted((runs[-1] / "parameters" / parameter).glob("run_*"))]


def out_dir(variant: str = "") -> Path:
    """Where the tables go: build/dco, or build/dco/<variant> for a diagnostic variant."""
    return OUT / variant if variant else OUT


def bench(source: str, corner: str, vdd: float, variant: str = "") -> tuple[Path, int]:
    for cond, rd in latest_push_runs(source, variant):
        if cond["corner"] == corner and abs(float(cond["vdd"]) - vdd) < 1e-6:
            return rd, calibrated_code(rd, f"{corner} {vdd} V")
    raise FlowError(f"no dco_push run at {corner} {vdd} V on the {source} netlist")


def ngspice(rd: Path, out: Path, name: str, text: str) -> subprocess.CompletedProcess:
    """Write `text` as out/name beside a copy of the bench's .spiceinit and run it in batch
    (one OpenMP thread: several of these run side by side)."""
    out.mkdir(exist_ok=True)
    if (rd / ".spiceinit").is_file():
        (out / ".spiceinit").write_text((rd / ".spiceinit").read_text())
    (out / name).write_text(text)
    return subprocess.run(["ngspice", "--batch", name], capture_output=True, text=True, cwd=out,
                          env=dict(os.environ, OMP_THREAD_LIMIT="1"))


def deck(rd: Path, out: Path, code: int, supply: str | None, tstop: float, tstep: float) -> str:
    """The bench's netlist with the code pinned; supply None = the bench's own static K
    measurement (its calibration loop cut to one measurement at `code`), else the given
    ripple source replaces the static supply and one transient is written out."""
    text = (rd / "tb_dco_push.spice").read_text().replace(str(rd), str(out))
    body, control = text.split(".control", 1)
    if supply is None:
        return body + pin_code(".control" + control, code)
    body = re.sub(r"^(\.param vddp=\S+ rc=)\S+", rf"\g<1>{code}", body, flags=re.M)
    body = re.sub(r"^Vvdd vdd 0 .*$", f"Vvdd vdd 0 {supply}", body, flags=re.M)
    # the bench's own mismatch sample: its seed, then a reset so the first analysis draws it
    # (FLOW_NOTES: the sample drawn at load time is not the seeded one)
    seed = re.search(r"^\s*(setseed \S+)\s*$", control, flags=re.M)
    sample = f"{seed.group(1)}\nreset\n" if seed else ""
    return body + f""".control
option reltol=1e-3
{sample}tran {tstep:.4g} {tstop:.4g} 0 {tstep:.4g}
wrdata {out}/vd.txt v(outp) v(outn)
.endc
.end
"""


def pin_code(control: str, code: int) -> str:
    """The pushing bench's control script measuring `code` once, no search: its hook line
    `let cpin = -1` (benches.push_control) set to the code."""
    text, n = re.subn(r"^let cpin = -1$", f"let cpin = {code}", control, flags=re.M)
    if n != 1:
        raise FlowError("the pushing bench has no code hook 'let cpin = -1' (blocks/dco/draft/benches.py)")
    return text


def supply(kind: str, vdd: float, a: float, frip: float) -> str:
    """The rippled supply, running from t = 0 (its onset long settled by T_SETTLE)."""
    if kind == "sine":
        return f"SIN({vdd} {a} {frip:.6g} 0)"
    per = 1 / frip  # sawtooth: ramp up over the period, instant fall (50 mVpp)
    return f"PULSE({vdd - a:.6g} {vdd + a:.6g} 0 {per - 10e-12:.6g} 10p 0 {per:.6g})"


def crossings(t: np.ndarray, v: np.ndarray, edge: int) -> np.ndarray:
    """Times where v crosses zero (edge +1 rising, -1 falling, 0 both), linearly interpolated."""
    up = (v[:-1] < 0) & (v[1:] >= 0)
    dn = (v[:-1] > 0) & (v[1:] <= 0)
    i = np.where(up if edge > 0 else dn if edge < 0 else up | dn)[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def demod_frequency(t: np.ndarray, v: np.ndarray, frip: float, t0: float, t1: float):
    """dF from the instantaneous frequency (1 / the rising crossings' spacing) in [t0, t1]:
    offset, sine, cosine and drift fitted; (dF, phase deg, midpoints, frequencies)."""
    tc = crossings(t, v, +1)
    tc = tc[(tc > t0) & (tc <= t1)]
    fi = 1 / np.diff(tc)
    tm = 0.5 * (tc[1:] + tc[:-1])
    w = 2 * np.pi * frip
    m = np.column_stack([np.ones_like(tm), np.sin(w * (tm - t0)), np.cos(w * (tm - t0)),
                         (tm - tm.mean()) / (t1 - t0)])
    coef, *_ = np.linalg.lstsq(m, fi, rcond=None)
    return float(np.hypot(coef[1], coef[2])), float(np.degrees(np.arctan2(coef[2], coef[1]))), tm, fi


def demod_phase(t: np.ndarray, v: np.ndarray, frip: float, t0: float, t1: float) -> float:
    """dF from the phase itself: every zero crossing in [t0, t1] numbered (half a cycle each),
    the cycle count fitted as a quadratic in time (carrier and drift) plus a sinusoid at frip of
    amplitude A cycles, whose derivative is a frequency deviation dF = 2 pi frip A."""
    tc = crossings(t, v, 0)
    tc = tc[(tc > t0) & (tc <= t1)]
    n = 0.5 * np.arange(len(tc))
    w = 2 * np.pi * frip
    x = (tc - tc.mean()) / (t1 - t0)     # scaled: unscaled, x * x sits under lstsq's cut-off
    m = np.column_stack([np.ones_like(x), x, x * x, np.sin(w * tc), np.cos(w * tc)])
    coef, *_ = np.linalg.lstsq(m, n, rcond=None)
    return float(np.hypot(coef[3], coef[4]) * w)


def demod_gap(df: float, dfp: float, frip: float, limit_dbc: float) -> float:
    """dB between two readings of one deviation, each with the floor DEMOD_FLOOR_DB under the
    limit added (so that two readings of a spur far under the limit differ by their noise only)."""
    floor = 2 * frip * 10 ** ((limit_dbc - DEMOD_FLOOR_DB) / 20)
    return abs(20 * math.log10((df + floor) / (dfp + floor)))


def demodulate(path: Path, frip: float, periods: float, kind: str = "sine",
               limit_dbc: float | None = None) -> tuple[float, float, np.ndarray, np.ndarray]:
    """(dF at frip, phase deg, crossing-time midpoints, instantaneous frequency) over `periods`
    whole ripple periods from T_SETTLE; FlowError when the run ends before the window does, or,
    on a sine, when the phase demodulation disagrees by more than DEMOD_AGREE_DB."""
    a = np.loadtxt(path)
    t, v = a[:, 0], a[:, 1] - a[:, 3]
    t1 = T_SETTLE + periods / frip
    if t[-1] < t1 * (1 - 1e-6):
        raise FlowError(f"ripple transient {path.parent.name} ends at {t[-1] * 1e9:.1f} ns, before its window "
                        f"({T_SETTLE * 1e9:g} ns + {periods:g} periods = {t1 * 1e9:.1f} ns)")
    df, ph, tm, fi = demod_frequency(t, v, frip, T_SETTLE, t1)
    if kind == "sine":
        lim = specmod.load().check("R03", "spur_ripple").max if limit_dbc is None else limit_dbc
        dfp = demod_phase(t, v, frip, T_SETTLE, t1)
        gap = demod_gap(df, dfp, frip, lim)
        if gap > DEMOD_AGREE_DB:
            raise FlowError(f"ripple transient {path.parent.name}: the frequency and phase demodulations read "
                            f"{spur_dbc(df, frip):.2f} and {spur_dbc(dfp, frip):.2f} dBc, {gap:.2f} dB apart "
                            f"(over {DEMOD_AGREE_DB:g} dB): no figure from the window {T_SETTLE * 1e9:g}-"
                            f"{t1 * 1e9:.0f} ns")
    return df, ph, tm, fi


def run(job: tuple) -> dict:
    rd, code, kind, frip, vdd, a, periods, tstep = job
    tag = f"ripple_{kind}_{frip / 1e6:.2f}MHz_code{code}" if kind != "static" else f"static_code{code}"
    out = rd / tag
    if kind == "static":
        r = ngspice(rd, out, "tb.spice", deck(rd, out, code, None, 0, tstep))
        ks = [float(m.group(2)) for m in CAL.finditer(r.stdout)]
        if not ks:
            raise FlowError(f"static K at code {code} returned nothing ({out})")
        return {"kind": "static", "code": code, "k": ks[-1]}
    tstop = T_SETTLE + periods / frip
    ngspice(rd, out, "tb.spice", deck(rd, out, code, supply(kind, vdd, a, frip), tstop, tstep))
    if not (out / "vd.txt").is_file():
        raise FlowError(f"ripple transient {tag} wrote no waveform ({out})")
    df, ph, tm, fi = demodulate(out / "vd.txt", frip, periods, kind)
    np.save(out / "fi.npy", np.vstack([tm, fi]))
    return {"kind": kind, "code": code, "frip": frip, "df": df, "phase": ph, "fi": str(out / "fi.npy")}


def spectrum_plot(rows: list[dict], path: Path, source: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4))
    fmin = min(r["frip"] for r in rows if r["kind"] == "sine")
    for r in rows:
        if r["kind"] != "sine" or r["frip"] != fmin:
            continue
        tm, fi = np.load(r["fi"])
        # sideband level of each FM component: dF_k / (2 f_k), from the frequency deviation spectrum
        tu = np.linspace(tm[0], tm[-1], len(tm))
        fu = np.interp(tu, tm, fi)
        fu = (fu - np.polyval(np.polyfit(tu, fu, 1), tu)) * np.hanning(len(fu))
        spec = np.abs(np.fft.rfft(fu)) * 2 / np.sum(np.hanning(len(fu)))
        freq = np.fft.rfftfreq(len(fu), tu[1] - tu[0])
        sel = (freq > 1e6) & (freq < 60e6)
        ax.plot(freq[sel] / 1e6, 20 * np.log10(spec[sel] / (2 * freq[sel]) + 1e-30),
                label=f"code {r['code']}, {r['frip'] / 1e6:.2f} MHz sine")
    ax.axhline(specmod.load().check("R03", "spur_5mhz").max, color="red", lw=0.8, label="R03 limit")
    ax.set_xlabel("offset from the carrier (MHz)")
    ax.set_ylabel("sideband (dBc)")
    ax.set_ylim(-110, -20)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"DCO ripple sidebands, demodulated transient, {source} (50 mVpp on VDD)")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--source", default="schematic", choices=["schematic", "pex"])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=None,
                    help="the DC point (default 1.08 V); with --corners, only the points at this supply")
    ap.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                    help="ngspice runs at once (default: the cores this process may use)")
    ap.add_argument("--periods", type=float, default=2.0)
    ap.add_argument("--tstep", type=float, default=5e-12)
    ap.add_argument("--only-corner", default="", help="--corners: only these corners (comma-separated)")
    ap.add_argument("--variant", default="",
                    help="a diagnostic variant's CACE runs (e.g. ideal_feeds); its tables go to build/dco/<variant>/, "
                         "its figures are not the block's, and the datasheet is left alone")
    ap.add_argument("--corners", action="store_true",
                    help="every corner and supply of the dco_push bench (or only --vdd), calibrated code only")
    ap.add_argument("--shapes", default="sine,saw", help="ripple shapes, comma-separated (sine, saw)")
    ap.add_argument("--divisors", default="",
                    help="only these of the spec's ripple divisors of f_ref (comma-separated, e.g. 12); default all")
    ap.add_argument("--mc", type=int, default=0,
                    help="N fixed-seed mismatch samples at --vdd: each one's own pushing calibration "
                         "(CACE dco_push_mc narrowed to that supply), then the ripple at its code")
    ap.add_argument("--short", action="store_true",
                    help="make test's short form: results saved as short, the datasheet left alone")
    a = ap.parse_args()
    # the sources the tables are measured on, taken before they run (their DATASHEET sections' stamp)
    a.stamp = datasheet.sources_stamp("dco", datasheet.VIEWS[a.source], datasheet.rel_path(__file__))
    a.shapes = [x.strip() for x in a.shapes.split(",") if x.strip()]
    bad = sorted(set(a.shapes) - {"sine", "saw"})
    if bad or not a.shapes:
        raise FlowError(f"tb_dco_ripple: --shapes takes sine and/or saw (got {','.join(bad) or 'none'})")
    spec_div = [int(d) for d in specmod.load().conditions["ripple_divisors"]]
    a.divisors = [int(x) for x in a.divisors.split(",") if x.strip()] if a.divisors else spec_div
    if not a.divisors or not set(a.divisors) <= set(spec_div):
        raise FlowError(f"tb_dco_ripple: --divisors takes the spec's ripple divisors {spec_div} (got {a.divisors})")
    if a.mc:
        if a.variant:
            raise FlowError("tb_dco_ripple: --mc runs its own calibration on the block's netlist, not a --variant's")
        return monte_carlo(a)
    if a.corners:
        return corners(a)
    a.vdd = 1.08 if a.vdd is None else a.vdd
    spec = specmod.load()
    amp, freqs = ripple_conditions(spec, a.divisors)
    rd, code_cal = bench(a.source, a.corner, a.vdd, a.variant)
    codes = [code_cal, 0]
    jobs = [(rd, c, "static", 0, a.vdd, amp, 0, a.tstep) for c in codes]
    jobs += [(rd, c, k, f, a.vdd, amp, a.periods, a.tstep) for c in codes for k in a.shapes for f in freqs]
    print(f"tb_dco_ripple: {a.source} {a.corner} {a.vdd} V, calibrated code {code_cal}; "
          f"{len(jobs)} transients on {a.jobs} jobs", flush=True)
    with ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(run, jobs))
    kst = {r["code"]: r["k"] for r in rows if r["kind"] == "static"}
    print(f"{'code':>5s} {'ripple':>6s} {'f_rip':>9s} {'K_static':>9s} {'spur pred':>9s} {'spur meas':>9s} "
          f"{'diff':>6s} {'K_dyn':>8s} {'phase':>6s}")
    report = []
    for r in rows:
        if r["kind"] == "static":
            continue
        a1 = amp if r["kind"] == "sine" else 2 / math.pi * amp
        pred = spur_dbc(abs(kst[r["code"]]) * a1, r["frip"])
        meas = spur_dbc(r["df"], r["frip"])
        kdyn = r["df"] / a1
        r.update(a1=a1, k_static=kst[r["code"]], spur_pred=pred, spur_meas=meas, k_dyn=kdyn,
                 agree=abs(meas - pred) <= AGREE_DB)
        report.append({k: v for k, v in r.items() if k != "fi"})
        print(f"{r['code']:5d} {r['kind']:>6s} {r['frip'] / 1e6:7.2f}MHz {kst[r['code']] / 1e6:9.3f} "
              f"{pred:9.1f} {meas:9.1f} {meas - pred:+6.1f} {kdyn / 1e6:8.3f} {r['phase']:6.0f}"
              f"  {'agree' if r['agree'] else 'DIFFER'}")
    out = out_dir(a.variant)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"ripple_{a.source}.json").write_text(json.dumps({"source": a.source, "corner": a.corner, "vdd": a.vdd,
                                                 "code_cal": code_cal, "rows": report}, indent=1))
    spectrum_plot(rows, out / f"ripple_spectrum_{a.source}.png", a.source)
    lim = spec.check("R03", "spur_5mhz").max
    worst = max(r["spur_meas"] for r in report if r["code"] == code_cal)
    print(f"worst measured ripple spur at the calibrated code: {worst:.1f} dBc (R03 limit {lim:g} dBc)")
    if not a.variant:
        datasheet_section(a, code_cal, report, worst, lim)
    return 0


def corners(a) -> int:
    """The calibrated code under ripple at every (corner, VDD) the pushing bench ran: the
    R03 check under real ripple over the corners, not only at tt 1.08 V."""
    points = []
    for c, rd in latest_push_runs(a.source, a.variant):
        if c.get("corner") == "mc" or (a.vdd is not None and abs(float(c["vdd"]) - a.vdd) > 1e-6):
            continue
        if a.only_corner and c["corner"] not in a.only_corner.split(","):
            continue
        points.append((c["corner"], float(c["vdd"]), rd, calibrated_code(rd, f"{c['corner']} {c['vdd']} V")))
    if not points:
        raise FlowError(f"tb_dco_ripple: no dco_push run on the {a.source} netlist"
                        + (f" at {a.vdd:g} V" if a.vdd is not None else ""))
    # one supply's run keeps its own results file, so CI's short form can measure two supplies
    # at different ripple frequencies (block.yaml short.scripts) without one overwriting the other
    name = "ripple" if a.vdd is None else f"ripple_{a.vdd:g}V"
    return ripple_points(a, points, name, f"RIPPLE-CORNERS {a.source}")


def monte_carlo(a) -> int:
    """R03 under real ripple over fixed-seed mismatch samples: the pushing bench's Monte Carlo
    (dco_push_mc, its own calibration per sample) narrowed to --vdd and --mc samples, in a CACE
    run folder of its own (build/dco/cace/ripple_mc), then the ripple at each sample's code."""
    from bospur import cace, flow
    vdd = 1.08 if a.vdd is None else a.vdd
    if a.source != "schematic":
        raise FlowError("tb_dco_ripple --mc: the schematic only (an extracted sample is ~9 core-minutes of calibration)")
    p = flow.netlists("dco")
    print(f"tb_dco_ripple --mc {a.mc}: pushing calibration per sample at {vdd:g} V (CACE dco_push_mc)", flush=True)
    run = cace.run("dco", source="schematic", sections=["dco_push_mc"], mc_samples=a.mc, tag="ripple_mc",
                   netlist_dir=p["build"] / "netlist", layout_dir=p["gds"].parent, only={"vdd": [vdd]},
                   conditions=flow.bench_conditions("dco", "schematic"))
    points = []
    for rd in sorted((run / "parameters" / "dco_push_mc").glob("run_*")):
        where = results._where(yaml.safe_load((rd / "conditions.yaml").read_text()))
        points.append((where.split()[0], vdd, rd, calibrated_code(rd, where), where))
    if len(points) != a.mc:
        raise FlowError(f"tb_dco_ripple --mc: {len(points)} of {a.mc} samples ran ({run})")
    return ripple_points(a, points, "ripple_mc", f"RIPPLE-MC {a.source}")


def ripple_points(a, points: list[tuple], name: str, section: str) -> int:
    """The calibrated code of each point under ripple of every shape and frequency asked:
    the worst spur per point, saved as R03 spur_ripple (results/<source>_<name>.json)."""
    spec = specmod.load()
    amp, freqs = ripple_conditions(spec, a.divisors)
    jobs = []
    for pt in points:
        corner, vdd, rd, code = pt[:4]
        # the static K beside each point is a comparison for the datasheet's table; CI's short
        # form judges the ripple figure alone (the pushing bench measured K at the same code)
        if not a.short:
            jobs.append((rd, code, "static", 0, vdd, amp, 0, a.tstep))
        jobs += [(rd, code, k, f, vdd, amp, a.periods, a.tstep) for k in a.shapes for f in freqs]
    print(f"tb_dco_ripple {name}: {a.source}, {len(points)} points, {len(jobs)} transients on {a.jobs} jobs",
          flush=True)
    with ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(run, jobs))
    lim = spec.check("R03", "spur_ripple").max
    table, i, per, nst = [], 0, len(a.shapes) * len(freqs), 0 if a.short else 1
    for pt in points:
        corner, vdd, rd, code = pt[:4]
        where = pt[4] if len(pt) > 4 else f"{corner} {vdd:g}V"
        st, tr = (rows[i] if nst else {"k": float("nan")}), rows[i + nst:i + nst + per]
        i += nst + per
        worst = max(tr, key=lambda r: r["df"] / (2 * r["frip"]))
        spur = spur_dbc(worst["df"], worst["frip"])
        a1 = amp if worst["kind"] == "sine" else 2 / math.pi * amp
        top = max((r for r in tr if r["kind"] == "sine"), key=lambda r: r["frip"])
        d = [float(x) for x in next(rd.glob("*.data")).read_text().split()]
        table.append({"corner": corner, "vdd": vdd, "where": where, "code": code, "k_static": st["k"],
                      "worst_kind": worst["kind"],
                      "worst_frip": worst["frip"], "worst_spur": spur, "k_dyn": worst["df"] / a1,
                      # the top ripple frequency's dynamic pushing, the bench's current and swing
                      "k_dyn_top": top["df"] / amp, "phase_top": top["phase"], "frip_top": top["frip"],
                      "i_core": d[3], "swing": d[4], "k_cal": d[0],
                      "spurs": {f"{r['kind']}_{r['frip'] / 1e6:.2f}MHz": spur_dbc(r["df"], r["frip"]) for r in tr}})
        kst = f"K static {st['k'] / 1e6:+.3f} MHz/V" if nst else "K static not rerun (short form)"
        print(f"{where} code {code}: {kst}, worst spur {spur:.1f} dBc "
              f"({worst['kind']} {worst['frip'] / 1e6:.2f} MHz, K dyn {worst['df'] / a1 / 1e6:.2f} MHz/V)", flush=True)
    out = out_dir(a.variant)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}_{a.source}.json").write_text(json.dumps({"source": a.source, "shapes": a.shapes,
                                                             "rows": table}, indent=1))
    if a.variant:   # a diagnostic variant: its figures are not the block's signed-off ones
        w = max(table, key=lambda r: r["worst_spur"])
        print(f"worst ripple spur at the calibrated code ({a.variant}): {w['worst_spur']:.1f} dBc at {w['where']}")
        return 0
    # the figures of spec R03's second check (spur_ripple), judged by bospur.check with the rest
    # (a failure there is either on spec/open.yaml or fails the spec check); `where` leads with
    # the point (corner, supply, seed) the spec check counts
    results.save([results.Measurement("dco", a.source, "tb_dco_ripple", "spur_ripple", r["worst_spur"],
                                      f"{r['where']} {r['worst_kind']} {r['worst_frip'] / 1e6:.2f}MHz")
                  for r in table], OUT / "results" / f"{a.source}_{name}.json", form="short" if a.short else "full")
    w = max(table, key=lambda r: r["worst_spur"])
    print(f"worst ripple spur at the calibrated code: {w['worst_spur']:.1f} dBc at {w['where']} "
          f"(R03 limit {lim:g} dBc, margin {lim - w['worst_spur']:+.1f} dB)")
    if a.short:
        return 0   # CI's short form: the datasheet keeps make signoff's tables
    shapes = " and ".join({"sine": "sine", "saw": "sawtooth"}[k] for k in a.shapes)
    what = "on each static point of the pushing bench" if name.startswith("ripple") and name != "ripple_mc" else \
        f"on each of {len(points)} fixed-seed mismatch samples at {points[0][1]:g} V (its own calibration)"
    lines = [f"`tb_dco_ripple.py {f'--mc {len(points)}' if name == 'ripple_mc' else '--corners'}`, {a.source} netlist, "
             f"50 mVpp ripple ({shapes} at f_ref/3, /6, /12) {what}, at the code its calibration found.", "",
             *md_table(["point", "code", "K static (MHz/V)", "worst spur (dBc)", "at",
                        "K dynamic (MHz/V)", "margin (dB)"],
                       [[r["where"], r["code"], f"{r['k_static'] / 1e6:+.3f}",
                         f"{r['worst_spur']:.1f}", f"{r['worst_kind']} {r['worst_frip'] / 1e6:.2f} MHz",
                         f"{r['k_dyn'] / 1e6:.2f}", f"{lim - r['worst_spur']:+.1f}"] for r in table])]
    lines += ["", f"Worst: **{w['worst_spur']:.1f} dBc** at {w['where']} (R03 limit {lim:g} dBc)."]
    replace_section(a, section, lines)
    return 0   # measured; the verdict is the spec check's (make signoff ends with it)


def md_table(header: list[str], rows: list[list]) -> list[str]:
    """A markdown table's lines."""
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]


def replace_section(a, name: str, lines: list[str]) -> None:
    """The section `name` of the DCO's DATASHEET.md, stamped with the sources measured."""
    datasheet.replace_section("dco", name, lines, views=datasheet.VIEWS[a.source], by=__file__, stamp=a.stamp)


def datasheet_section(a, code_cal: int, report: list[dict], worst: float, lim: float) -> None:
    """The table between the RIPPLE markers of DATASHEET.md (the rest of the page is prose)."""
    lines = [f"`tb_dco_ripple.py`, {a.source} netlist, {a.corner} {a.vdd:g} V, 50 mVpp ripple; "
             f"calibrated code {code_cal} (static calibration), and code 0 (no replication).",
             "", *md_table(["code", "ripple", "f_rip (MHz)", "K static (MHz/V)", "spur predicted (dBc)",
                            "spur measured (dBc)", "diff (dB)", "K dynamic (MHz/V)", "phase (deg)", ""],
                           [[r["code"], r["kind"], f"{r['frip'] / 1e6:.2f}", f"{r['k_static'] / 1e6:.3f}",
                             f"{r['spur_pred']:.1f}", f"{r['spur_meas']:.1f}", f"{r['spur_meas'] - r['spur_pred']:+.1f}",
                             f"{r['k_dyn'] / 1e6:.3f}", f"{r['phase']:.0f}", "agree" if r["agree"] else "DIFFER"]
                            for r in report])]
    lines += ["", f"Worst measured spur at the calibrated code: **{worst:.1f} dBc** (R03 limit {lim:g} dBc)."]
    replace_section(a, f"RIPPLE {a.source}", lines)


if __name__ == "__main__":
    run_main(main)
