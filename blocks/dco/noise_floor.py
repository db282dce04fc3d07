"""Noise floor of the DCO pushing measurement (R02): each calibrated point's reported K against
a converged, settled reference at the same code.

    PDK=ihp-sg13g2 .venv/bin/python blocks/dco/noise_floor.py [--section dco_push] [--source schematic]
        [--jobs 2] [--fine-tstep 1e-12] [--ref-tmeas 40e-9] [--ref-tstop 60e-9]

Reads the newest CACE run of the section on `source` (run `python -m bospur.flow sim --block dco`
first), takes each run's own netlisted bench (tb_dco_push.spice), pins the replication code to the
one found (one K measurement, no search: the bench's `let cpin = -1` hook) and reruns it converged
(a 1 ps step, reltol/100) and settled (the window 40-60 ns, where K has been flat to ~0.005 MHz/V
on both netlists, issue 27).  The reference is set against the K the bench reported at that code
(its calibration trace): their difference is the floor of the figure CI reports, the step's bias
and whatever the bench's window left unsettled together.  Writes build/dco/noise_floor.json.
(Until issue 27 the bench's K was rerun at its own step and window beside a 1 ps run of the same
window: a window that had not settled was in both, and the floor could not see it.)
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[2]
CAL = re.compile(r"calib: code (\S+) K (\S+) Hz/V")


def variant(text: str, code: int, tstep: float, reltol_factor: float, tmeas: float, tstop: float) -> str:
    """The bench with its code pinned (one K measurement), at step `tstep`, reltol times
    reltol_factor, and its window moved to [tmeas, tstop]."""
    m = re.search(r"^meas tran irf avg i\(Viref\) from=(\S+)$", text, flags=re.M)
    if not m:
        raise SystemExit("noise_floor: the bench has no 'meas tran irf ... from=<tmeas>' line")
    old = m.group(1)
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        mt = re.match(r"^tran (\S+) (\S+) 0 (\S+)$", s)
        if mt:
            ln = f"tran {tstep:.6g} {tstop:.6g} 0 {tstep:.6g}"
        mr = re.match(r"^option reltol=(\S+)$", s)
        if mr:
            ln = f"option reltol={float(mr.group(1)) * reltol_factor:.3g}"
        if s == "let cpin = -1":
            ln = f"let cpin = {code}"
        ln = ln.replace(f"from={old}", f"from={tmeas:.6g}").replace(f"ge {old})", f"ge {tmeas:.6g})")
        if s == f"let tw0 = {old}":
            ln = f"let tw0 = {tmeas:.6g}"
        out.append(ln)
    text = "\n".join(out) + "\n"
    if f"let cpin = {code}" not in text or old in text.split(".control", 1)[1]:
        raise SystemExit("noise_floor: the bench's code hook or window was not found where expected")
    return text


def bench_k(rd: Path, code: int) -> float | None:
    """The signed K the bench measured at `code` (its calibration trace, .cal: nm, codes, Ks)."""
    cal = list(rd.glob("*.cal"))
    if not cal:
        return None
    lines = cal[0].read_text().splitlines()
    nm = int(float(lines[0].split()[0]))
    for c, k in zip(lines[1].split()[:nm], lines[2].split()[:nm]):
        if int(round(float(c))) == code:
            return float(k)
    return None


def run_one(job):
    rd, code, args, tag = job
    src = (rd / "tb_dco_push.spice").read_text()
    out = rd / f"floor_{tag}"
    # every data file goes to a scratch name; the CACE result stays untouched
    text = variant(src, code, *args).replace(str(rd), str(out))
    out.mkdir(exist_ok=True)
    (out / ".spiceinit").write_text((rd / ".spiceinit").read_text() if (rd / ".spiceinit").is_file() else "")
    deck = out / "tb.spice"
    deck.write_text(text)
    env = dict(os.environ, OMP_THREAD_LIMIT="1")
    r = subprocess.run(["ngspice", "--batch", str(deck)], capture_output=True, text=True, cwd=out, env=env)
    (out / "ngspice.log").write_text(r.stdout + r.stderr)
    ks = [float(m.group(2)) for m in CAL.finditer(r.stdout)]
    return ks[-1] if ks and "NOT SETTLED" not in r.stdout else None


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--section", default="dco_push")
    ap.add_argument("--source", default="schematic", choices=["schematic", "pex"])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--fine-tstep", type=float, default=1e-12, help="the converged reference's step (s)")
    ap.add_argument("--ref-tmeas", type=float, default=40e-9, help="the reference's window start (s)")
    ap.add_argument("--ref-tstop", type=float, default=60e-9, help="the reference's window end (s)")
    a = ap.parse_args()
    runs_dir = ROOT / "build" / "dco" / "cace" / a.source / "runs"
    run = sorted(p for p in runs_dir.iterdir() if (p / "parameters" / a.section).is_dir())[-1]
    jobs, rows = [], []
    for rd in sorted((run / "parameters" / a.section).glob("run_*")):
        data = list(rd.glob("*.data"))
        if not data or not data[0].read_text().split():
            continue
        vals = [float(x) for x in data[0].read_text().split()]
        cond = yaml.safe_load((rd / "conditions.yaml").read_text())
        code = int(round(vals[2]))
        where = f"{cond['corner']} {float(cond['vdd']):g}V" + (
            f" seed {int(float(cond['seed'])) + int(float(cond['iterations']))}" if cond["corner"] == "mc" else "")
        rows.append({"where": where, "code": code, "k_bench": bench_k(rd, code)})
        jobs.append((rd, code, (a.fine_tstep, 0.01, a.ref_tmeas, a.ref_tstop), "ref"))
    with ThreadPoolExecutor(a.jobs) as ex:
        ks = list(ex.map(run_one, jobs))
    print(f"Noise floor of Kpush ({a.source} {run.name}, {a.section}): the bench's K against "
          f"{a.fine_tstep * 1e12:g} ps, reltol/100, window {a.ref_tmeas * 1e9:g}-{a.ref_tstop * 1e9:g} ns")
    print(f"{'where':24s} {'code':>5s} {'K bench':>10s} {'K ref':>10s} {'|diff|':>9s}  MHz/V")
    for row, kf in zip(rows, ks):
        kb = row["k_bench"]
        row.update(k_ref=kf, diff=None if kb is None or kf is None else abs(kb - kf))
        fmt = lambda x: "-" if x is None else f"{x / 1e6:10.4f}"
        print(f"{row['where']:24s} {row['code']:5d} {fmt(kb)} {fmt(kf)} {fmt(row['diff'])}")
    sys.path.insert(0, str(ROOT))
    from bospur import spec as specmod
    limit = specmod.load().check("R02", "kpush").max * 1e6
    ok, worst, text = judge(rows, limit)
    print(text)
    (ROOT / "build" / "dco").mkdir(parents=True, exist_ok=True)
    name = "noise_floor.json" if a.source == "schematic" else f"noise_floor_{a.source}.json"
    (ROOT / "build" / "dco" / name).write_text(json.dumps(
        {"run": run.name, "source": a.source, "section": a.section, "fine_tstep": a.fine_tstep,
         "ref_window": [a.ref_tmeas, a.ref_tstop], "rows": rows, "worst_hz_per_v": worst,
         "limit_hz_per_v": limit, "pass": ok}, indent=1))
    return 0 if ok else 1


def judge(rows: list[dict], limit: float) -> tuple[bool, float, str]:
    """The pushing figure with its floor: at every point both K measured, and the reported |K|
    plus its own floor (|K bench - K ref|) within R02's limit, so that no verdict hangs on the
    step or the window.  (Until issue 11 the gate was floor <= limit/10 against half the step;
    the floor is printed, and the figure judged with it.)"""
    bad, worst = [], 0.0
    for r in rows:
        if r.get("k_bench") is None or r.get("k_ref") is None:
            bad.append(f"{r['where']}: K not measured (or the reference did not settle)")
            continue
        worst = max(worst, r["diff"])
        if abs(r["k_bench"]) + r["diff"] > limit:
            bad.append(f"{r['where']}: |K| {abs(r['k_bench']) / 1e6:.3f} + floor {r['diff'] / 1e6:.3f} MHz/V "
                       f"> {limit / 1e6:g}")
    if not rows:
        bad.append("no calibrated point")
    text = (f"worst floor {worst / 1e6:.4f} MHz/V ({100 * worst / limit:.0f} % of R02's {limit / 1e6:g} MHz/V); "
            + ("every |K| + floor within it" if not bad else "FAILS: " + "; ".join(bad)))
    return not bad, worst, text


if __name__ == "__main__":
    sys.exit(main())
