"""Parasitic extraction with klayout-pex (kpex, 2.5D analytical engine).

kpex lives in its own Python 3.12 venv (.venv-kpex).  Its netlist is renamed
`<cell>_pex` and wrapped in a `.subckt <cell>` with the schematic's pin order,
so every bench runs unchanged on the schematic or on the extracted view.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from .env import ROOT, FlowError
from .xschem import subckt_pins

KPEX = Path(os.environ.get("BOSPUR_KPEX", ROOT / ".venv-kpex" / "bin" / "kpex"))


def extract(gds: Path, cdl: Path, cell: str, run_dir: Path, schematic_spice: Path, out: Path,
            mode: str = "CC", add: list[str] | None = None) -> Path:
    if not KPEX.is_file():
        raise FlowError(f"kpex not installed at {KPEX} (run make venv-kpex)")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
           "--cell", cell, "--2.5D", "--mode", mode, "--out-dir", str(run_dir),
           "--tool-version-checks", "warn", "--threads", "2"]
    res = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "kpex.stdout").write_text(res.stdout + res.stderr)
    nets = sorted(run_dir.rglob("*.spice")) + sorted(run_dir.rglob("*.cir"))
    nets = [n for n in nets if "pex" in n.name.lower() or "2.5d" in str(n).lower()]
    if res.returncode != 0 or not nets:
        raise FlowError(f"kpex failed on {cell} (exit {res.returncode}); see {run_dir}/kpex.stdout")
    return wrap(nets[-1], cell, schematic_spice, out, add or [])


# kit subcircuits that take an `m` multiplier (npn13G2 takes only Nx: never merged)
MERGEABLE = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil",
             "cap_cmim"}
_SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def merge_parallel(text: str) -> tuple[str, int, int]:
    """Exact netlist reduction: devices of one kit model with the same terminal nets and the
    same parameters are one device with m = their count (a MOS with drain and source swapped,
    and as/ad, ps/pd with them, is the same device).  The extraction keeps every finger and
    every unit of an array as its own instance (560 in the DCO against 130 distinct), which
    made each transient 6.5x slower than the schematic for nothing: parallel identical
    devices carry identical currents.  Returns (text, devices before, after)."""
    text = re.sub(r"\n\+", " ", text)
    out, groups, order = [], {}, []
    before = 0
    for ln in text.splitlines():
        f = ln.split()
        model = next((w for w in reversed(f) if "=" not in w), "") if f else ""
        if not f or not f[0][:1] in "xX" or model not in MERGEABLE:
            out.append(ln)
            continue
        before += 1
        nodes = [w for w in f[1:] if "=" not in w][:-1]
        params = dict(w.split("=", 1) for w in f[1:] if "=" in w)
        mult = float(params.pop("m", "1"))
        if model.endswith(("nmos", "pmos")) and nodes[2] < nodes[0]:
            nodes = [nodes[2], nodes[1], nodes[0]] + nodes[3:]
            params = {_SWAP.get(k, k): v for k, v in params.items()}
        key = (model, tuple(nodes), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = [f[0], 0.0]
            order.append(key)
            out.append(("__DEV__", key))
        groups[key][1] += mult
    lines = []
    for ln in out:
        if isinstance(ln, tuple):
            model, nodes, params = ln[1]
            name, m = groups[ln[1]]
            ps = " ".join(f"{k}={v}" for k, v in params)
            lines.append(f"{name} {' '.join(nodes)} {model} {ps} m={m:g}")
        else:
            lines.append(ln)
    return "\n".join(lines) + "\n", before, len(order)


def wrap(pex_netlist: Path, cell: str, schematic_spice: Path, out: Path, add: list[str] = ()) -> Path:
    text, before, after = merge_parallel(pex_netlist.read_text())
    text = re.sub(r"(?im)^(\.subckt\s+)" + re.escape(cell) + r"(\s)", r"\g<1>" + cell + r"_pex\2", text)
    text = re.sub(r"(?im)^(\.ends\s+)" + re.escape(cell) + r"\s*$", r"\g<1>" + cell + "_pex", text)
    pex_pins = subckt_pins(text, cell + "_pex")
    sch_pins = subckt_pins(schematic_spice.read_text(), cell)
    missing = [p for p in sch_pins if p not in pex_pins]
    if missing:
        raise FlowError(f"extracted {cell} lacks pins {missing} (pins must be labelled in the layout)")
    lines = [f"* {cell}: extracted view (kpex 2.5D) wrapped with the schematic's pin order;",
             f"* {before} kit devices extracted, {after} after merging parallel identical ones (m)",
             text.strip(), "",
             f".subckt {cell} {' '.join(sch_pins)}",
             f"Xpex {' '.join(pex_pins)} {cell}_pex",
             *(["* not extracted, its own model instead (block.yaml pex.add):"] if add else []),
             *add,
             f".ends {cell}", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out
