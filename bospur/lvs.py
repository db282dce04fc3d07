"""The kit's KLayout LVS on one GDS against the block's CDL netlist.

run_lvs.py exits 0 even when LVS fails, so the verdict is read from the
.lvsdb: every circuit pair must be a Match and every net, device and pin must
pair up.  Returns "match" or a one-line reason.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from .env import FlowError, fresh_run_dir, kit_path


def run(gds: Path, cdl: Path, top: str, run_dir: Path) -> str:
    fresh_run_dir(gds, run_dir, "LVS")
    deck = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    res = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_lvs.stdout").write_text(res.stdout + res.stderr)
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise FlowError(f"LVS on {gds.name} wrote no database (exit {res.returncode}); see {run_dir}/run_lvs.stdout")
    return verdict(dbs[0])


def verdict(lvsdb: Path) -> str:
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    if xref is None:
        return "no cross-reference (comparison did not run)"
    problems = []
    for cp in xref.each_circuit_pair():
        name = (cp.first() or cp.second()).name
        if cp.status() != kdb.NetlistCrossReference.Match:
            problems.append(f"circuit {name}: {cp.status()}")
        for kind, pairs in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                            ("pin", xref.each_pin_pair(cp))):
            for p in pairs:
                if p.status() not in (kdb.NetlistCrossReference.Match,
                                      kdb.NetlistCrossReference.MatchWithWarning):
                    a = p.first().expanded_name() if p.first() else "(none)"
                    b = p.second().expanded_name() if p.second() else "(none)"
                    problems.append(f"{kind} {a}<->{b}: {p.status()}")
    schematic = lvs.reference
    circuits = list(schematic.each_circuit()) if schematic is not None else []
    if not circuits:
        problems.append("no schematic netlist read")
    for c in circuits:
        # a circuit with neither devices nor subcircuits is a black box: nothing was compared
        if not list(c.each_device()) and not list(c.each_subcircuit()):
            problems.append(f"black box {c.name} in the schematic")
    return "match" if not problems else f"mismatch: {'; '.join(problems[:4])}" + (
        f" (+{len(problems) - 4} more)" if len(problems) > 4 else "")
