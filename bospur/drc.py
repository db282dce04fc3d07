"""The kit's full KLayout DRC deck on one GDS, results read back from the .lyrdb.

Full deck = run_drc.py's defaults (extra and recommended rules, off-grid and
angle checks on).  Density only on a finished tile: blocks run --no_density.
run_drc.py's exit status is not trusted alone: the violations are counted
from the report database.
"""
from __future__ import annotations

import subprocess
import sys
from collections import Counter
from pathlib import Path

from .env import FlowError, fresh_run_dir, kit_path


def run(gds: Path, top: str, run_dir: Path, *, density: bool = False) -> Counter:
    """Return violations per rule name (empty Counter = clean)."""
    fresh_run_dir(gds, run_dir, "DRC")
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    cmd = [sys.executable, str(deck), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--mp=2"]
    if not density:
        cmd.append("--no_density")
    res = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_drc.stdout").write_text(res.stdout + res.stderr)
    dbs = list(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise FlowError(f"DRC on {gds.name} wrote no report (exit {res.returncode}); see {run_dir}/run_drc.stdout")
    return count(dbs)


def count(dbs: list[Path]) -> Counter:
    import klayout.rdb as rdb
    found: Counter = Counter()
    for path in dbs:
        db = rdb.ReportDatabase("drc")
        db.load(str(path))
        for item in db.each_item():
            found[db.category_by_id(item.category_id()).name()] += 1
    return found
