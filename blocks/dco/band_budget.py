"""Band edges with a post-layout wiring budget across the tank (a hand-run design check, not a
CACE bench; issue 11).

    python blocks/dco/band_budget.py [--source schematic] [--budget 125 155] [--mc]

Takes the band-edge decks (dco_band, and with --mc dco_band_mc) of the block's latest CACE run
(`python -m bospur.flow sim --block dco ...`), adds one capacitor from OUTP to OUTN of each
budget (fF, differential), reruns them with ngspice (as many at once as this process may use
cores: run it under taskset) and prints the band edges with and without the budget, with their
margins to the band plan's targets (f_low <= 4.45 GHz, f_high >= 5.15 GHz: 50 MHz inside R01's
4.5-5.1 GHz).  The budgets and where they come from: DATASHEET "Band plan".
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "dco"
F_LOW_MAX, F_HIGH_MIN = 4.45e9, 5.15e9


def latest_run(source: str) -> Path:
    runs = sorted((BUILD / "cace" / source / "runs").glob("RUN_*"))
    for r in reversed(runs):
        if (r / "parameters" / "dco_band").is_dir():
            return r / "parameters"
    raise SystemExit(f"no CACE run with dco_band under {BUILD / 'cace' / source}; run the band bench first")


def where(run: Path) -> str:
    cond = (run / "conditions.yaml").read_text()
    corner = re.search(r"^corner: *(\S+)", cond, re.M).group(1)
    seed = re.search(r"^seed: *'?(\d+)", cond, re.M)
    it = re.search(r"^iterations: *'?(\d+)", cond, re.M)
    if corner == "mc" and seed and it:
        return f"mc seed {int(seed.group(1)) + int(it.group(1))}"
    return corner


def read(data: Path) -> dict:
    v = [float(x) for x in data.read_text().split()]
    return dict(zip(["f_low", "f_high", "overlap_min", "swing_diff", "i_core"], v))


def rerun(run: Path, budget_ff: float, out: Path) -> dict:
    """The run's own deck with CBUD (OUTP-OUTN) added after the prescaler load."""
    out.mkdir(parents=True, exist_ok=True)
    deck = (run / "tb_dco_band.spice").read_text().replace(str(run), str(out))
    deck, n = re.subn(r"^(CLN outn 0 .*)$", rf"\1\nCBUD outp outn {budget_ff:g}f", deck, count=1, flags=re.M)
    if n != 1:
        raise SystemExit(f"{run}: no CLN line to add the budget after")
    (out / "tb_dco_band.spice").write_text(deck)
    shutil.copy(run / ".spiceinit", out / ".spiceinit")
    for f in out.glob("*.data"):
        f.unlink()
    subprocess.run(["ngspice", "--batch", "tb_dco_band.spice"], cwd=out, capture_output=True, text=True)
    data = sorted(out.glob("*.data"))
    if not data:
        raise SystemExit(f"{out}: ngspice wrote no result")
    return read(data[0])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--source", default="schematic", choices=["schematic", "pex"])
    ap.add_argument("--budget", type=float, nargs="+", default=[125.0, 155.0], help="fF, OUTP to OUTN")
    ap.add_argument("--mc", action="store_true", help="also the Monte Carlo band decks (dco_band_mc)")
    a = ap.parse_args(argv)
    params = latest_run(a.source)
    runs = sorted((params / "dco_band").glob("run_*"))
    if a.mc:
        runs += sorted((params / "dco_band_mc").glob("run_*"))
    base = {r: read(next(r.glob("*.data"))) for r in runs}
    jobs = [(r, b) for r in runs for b in a.budget]
    outdir = BUILD / "band_budget"
    with ThreadPoolExecutor(len(os.sched_getaffinity(0))) as ex:
        res = dict(zip(jobs, ex.map(lambda j: rerun(j[0], j[1], outdir / f"{j[1]:g}fF" / j[0].parent.name / j[0].name), jobs)))
    print(f"`band_budget.py`, {a.source} netlist, {params.parent.name}: band edges at 1.055 V (dco_band decks, "
          f"4 ps step), without and with a capacitor OUTP-OUTN of " + " / ".join(f"{b:g} fF" for b in a.budget)
          + f"; margins to f_low <= {F_LOW_MAX / 1e9:g} GHz and f_high >= {F_HIGH_MIN / 1e9:g} GHz.\n")
    head = "| point | f_low (GHz) | margin (MHz) | f_high (GHz) | " + " | ".join(
        f"f_high +{b:g} fF (GHz) | margin (MHz)" for b in a.budget) + " | swing (Vpp) | i_core (mA) |"
    print(head)
    print("|" + "---|" * (head.count("|") - 1))
    for r in runs:
        b0 = base[r]
        cells = [where(r), f"{b0['f_low'] / 1e9:.4f}", f"{(F_LOW_MAX - b0['f_low']) / 1e6:+.0f}", f"{b0['f_high'] / 1e9:.4f}"]
        for b in a.budget:
            fb = res[(r, b)]["f_high"]
            cells += [f"{fb / 1e9:.4f}", f"{(fb - F_HIGH_MIN) / 1e6:+.0f}"]
        cells += [f"{b0['swing_diff']:.3f}", f"{b0['i_core'] * 1e3:.2f}"]
        print("| " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
