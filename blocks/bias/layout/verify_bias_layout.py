"""Build the `bias` layout (clean and with each planted fault), run the kit's
KLayout DRC (full deck, --no_density) and LVS, and judge the results from the
report files (run_lvs.py exits 0 even when LVS fails, so its .lvsdb is read).

    PDK=ihp-sg13g2 .venv/bin/python blocks/bias/layout/verify_bias_layout.py [--case clean|short|spacing]

Expected: clean -> 0 DRC items and every circuit pair Match; short -> LVS
NoMatch; spacing -> DRC fails on M2.b only.  Ends with 'N passed, N failed'.
"""
from __future__ import annotations

import argparse
import collections
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402
import klayout.rdb as krdb  # noqa: E402

from bospur.env import require_pdk  # noqa: E402

SCRIPT = Path(__file__).with_name("bias_layout.py")
BUILD = ROOT / "build" / "bias"
CDL = BUILD / "bias.cdl"


def drc(gds: Path, run_dir: Path) -> collections.Counter:
    deck = require_pdk() / "libs.tech/klayout/tech/drc/run_drc.py"
    subprocess.run([sys.executable, str(deck), f"--path={gds}", "--topcell=bias",
                    f"--run_dir={run_dir}", "--no_density"], capture_output=True, text=True)
    reports = list(run_dir.glob("*.lyrdb"))
    if not reports:
        raise RuntimeError(f"DRC wrote no .lyrdb in {run_dir}")
    count: collections.Counter = collections.Counter()
    for rep in reports:
        db = krdb.ReportDatabase("")
        db.load(str(rep))
        for item in db.each_item():
            count[db.category_by_id(item.category_id()).name()] += 1
    return count


def lvs(gds: Path, run_dir: Path) -> list[str]:
    """Names of the circuit pairs that are not Match (empty: LVS clean)."""
    deck = require_pdk() / "libs.tech/klayout/tech/lvs/run_lvs.py"
    subprocess.run([sys.executable, str(deck), f"--layout={gds}", f"--netlist={CDL}",
                    "--topcell=bias", f"--run_dir={run_dir}"], capture_output=True, text=True)
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise RuntimeError(f"LVS wrote no .lvsdb in {run_dir}")
    l2s = kdb.LayoutVsSchematic()
    l2s.read(str(dbs[0]))
    bad = []
    for cp in l2s.xref().each_circuit_pair():
        if cp.status() != kdb.NetlistCrossReference.Match:
            a, b = cp.first(), cp.second()
            bad.append(f"{a.name if a else '-'}/{b.name if b else '-'}: {cp.status()}")
    return bad


def run_case(case: str) -> bool:
    tag = "" if case == "clean" else f"_{case}"
    gds = BUILD / "layout" / f"bias{tag}.gds"
    cmd = [sys.executable, str(SCRIPT), "--out", str(gds)] + ([] if case == "clean" else ["--fault", case])
    subprocess.run(cmd, check=True)
    rules = drc(gds, BUILD / f"drc{tag}")
    bad = lvs(gds, BUILD / f"lvs{tag}")
    print(f"[{case}] DRC {sum(rules.values())} items {dict(rules)}; LVS {'Match' if not bad else bad}")
    if case == "clean":
        return not rules and not bad
    if case == "short":
        return bool(bad)
    return set(rules) == {"M2.b"}


def main() -> int:
    ap = argparse.ArgumentParser(description="bias layout: DRC/LVS and planted faults")
    ap.add_argument("--case", choices=("clean", "short", "spacing"), action="append")
    cases = ap.parse_args().case or ["clean", "short", "spacing"]
    results = {c: run_case(c) for c in cases}
    for c, ok in results.items():
        print(f"{'PASS' if ok else 'FAIL'} {c}")
    passed = sum(results.values())
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
