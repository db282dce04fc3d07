"""Ripple transient versus static pushing (not a CI bench: ~0.5 us of 5 GHz transient).

    PDK=ihp-sg13g2 .venv/bin/python blocks/dco/ripple_check.py --corner tt --vdd 1.08 --codes 0,53

Takes the newest dco_push run at (corner, vdd), its netlisted bench, and for each replication
code replaces the static supply by VDD + 25 mV sin(2 pi 5 MHz t).  The instantaneous frequency
(interpolated zero crossings) is fitted with a 5 MHz sinusoid; its amplitude divided by 25 mV is
the dynamic pushing K_dyn, and 20 log10(K_dyn 25 mV / (2 x 5 MHz)) the spur.  Static K at the
same code is measured with the bench's own two static runs for comparison.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "dco" / "cace" / "schematic" / "runs"
A, FRIP = 0.025, 5e6


def find_run(corner: str, vdd: float) -> Path:
    run = sorted(p for p in RUNS.iterdir() if (p / "parameters" / "dco_push").is_dir())[-1]
    for rd in sorted((run / "parameters" / "dco_push").glob("run_*")):
        c = yaml.safe_load((rd / "conditions.yaml").read_text())
        if c["corner"] == corner and abs(float(c["vdd"]) - vdd) < 1e-6:
            return rd
    raise SystemExit(f"no dco_push run at {corner} {vdd} V")


def ripple_deck(src: str, rd: Path, out: Path, code: int, vdd: float, tstop: float, tstep: str) -> str:
    body = src.split(".control")[0]
    body = re.sub(r"^\.param vddp=\S+ rc=\S+", lambda m: m.group(0).split(" rc=")[0] + f" rc={code}",
                  body, flags=re.M)
    body = re.sub(r"^(Vvdd vdd 0 )\S+.*$", rf"\g<1>SIN({vdd} {A} {FRIP} 20n)", body, flags=re.M)
    return body + f""".control
option reltol=1e-3
tran {tstep} {tstop} 0 {tstep}
wrdata {out}/vd.txt v(outp) v(outn)
.endc
.end
"""


def analyse(path: Path, t0: float):
    a = np.loadtxt(path)
    t, v = a[:, 0], a[:, 1] - a[:, 3]
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    tc = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    tc = tc[tc > t0]
    fi = 1 / np.diff(tc)
    tm = 0.5 * (tc[1:] + tc[:-1])
    w = 2 * np.pi * FRIP
    M = np.column_stack([np.ones_like(tm), np.sin(w * (tm - 20e-9)), np.cos(w * (tm - 20e-9)), tm - tm.mean()])
    coef, *_ = np.linalg.lstsq(M, fi, rcond=None)
    amp = np.hypot(coef[1], coef[2])
    phase = np.degrees(np.arctan2(coef[2], coef[1]))
    return amp, phase, coef[0]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=1.08)
    ap.add_argument("--codes", default="0")
    ap.add_argument("--periods", type=float, default=2.0)
    ap.add_argument("--tstep", default="5e-12")
    a = ap.parse_args()
    rd = find_run(a.corner, a.vdd)
    src = (rd / "tb_dco_push.spice").read_text()
    t0 = 60e-9
    tstop = t0 + a.periods / FRIP

    def one(code):
        out = rd / f"ripple_{code}"
        out.mkdir(exist_ok=True)
        if (rd / ".spiceinit").is_file():
            (out / ".spiceinit").write_text((rd / ".spiceinit").read_text())
        deck = out / "tb.spice"
        deck.write_text(ripple_deck(src, rd, out, code, a.vdd, tstop, a.tstep))
        subprocess.run(["ngspice", "--batch", str(deck)], capture_output=True, cwd=out,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
        return code, analyse(out / "vd.txt", t0)

    codes = [int(c) for c in a.codes.split(",")]
    with ThreadPoolExecutor(len(codes)) as ex:
        res = list(ex.map(one, codes))
    print(f"ripple {A * 1e3:.0f} mV peak at {FRIP / 1e6:.0f} MHz, {a.corner} {a.vdd} V ({rd})")
    for code, (amp, ph, f0) in res:
        k = amp / A
        spur = 20 * np.log10(k * A / (2 * FRIP))
        print(f"code {code:4d}: f {f0 / 1e9:.5f} GHz, FM {amp / 1e3:8.1f} kHz pk (phase {ph:6.1f} deg) "
              f"-> K_dyn {k / 1e6:7.3f} MHz/V, spur {spur:6.1f} dBc")


if __name__ == "__main__":
    main()
