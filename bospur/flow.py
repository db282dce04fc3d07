"""One block's views and checks, rebuilt from its sources.

    python -m bospur.flow signoff --block bias [--short]   every view and check
    python -m bospur.flow sim --block bias --source schematic|pex [--short]
    python -m bospur.flow layout|drc|lvs|pex|lef|model --block bias
    python -m bospur.flow faults --block bias              planted faults must be caught

A block is a folder blocks/<b>/ of the same shape for every block:
    block.yaml            top cell, short-form settings, planted faults
    xschem/<b>.sch,.sym   the schematic (truth) and its symbol
    cace/<b>.yaml         CACE datasheet; limits named by spec row, never typed
    cace/templates/*.sch  bench templates
    layout/<b>_layout.py  KLayout script drawing the block from SG13_dev PCells
    model/<b>.va          Verilog-A model (OpenVAF)
    <b>.lef               abstract view (written by Magic from the GDS)
    DATASHEET.md          what it does, figures with margins, how to rerun
Build products go to build/<b>/.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import yaml

from . import cace, drc, lvs, pex, results, xschem
from .env import ROOT, FlowError, block_dir, build_dir, kit_path, require_pdk, run_main, tool


def log(msg: str) -> None:
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def config(block: str) -> dict:
    return yaml.safe_load((block_dir(block) / "block.yaml").read_text())


def paths(block: str, variant: str = "") -> dict[str, Path]:
    b = build_dir(block, variant) if variant else build_dir(block)
    return {"build": b, "cdl": b / f"{block}.cdl", "gds": b / "layout" / f"{block}.gds",
            "sch_spice": b / "netlist" / "schematic" / f"{block}.spice",
            "pex_spice": b / "netlist" / "pex" / f"{block}.spice"}


# ------------------------------------------------------------------ netlists
def netlists(block: str, sch_dir: Path | None = None, variant: str = "") -> dict[str, Path]:
    p = paths(block, variant)
    sch = (sch_dir or block_dir(block) / "xschem") / f"{block}.sch"
    xschem.netlist(sch, p["cdl"], lvs=True)
    xschem.netlist(sch, p["sch_spice"])
    return p


# --------------------------------------------------------------- simulation
def sim(block: str, source: str, short: bool, sch_dir: Path | None = None, variant: str = "",
        sections: list[str] | None = None, only: dict[str, list] | None = None) -> Path:
    cfg = config(block)
    p = netlists(block, sch_dir, variant)
    if source == "pex" and not p["pex_spice"].is_file():
        raise FlowError(f"{block}: no extracted netlist; run the pex stage first")
    mc = cfg["short"]["mc_samples"] if short else None
    log(f"{block}: CACE on the {source} netlist{' (short form)' if short else ''}")
    run_dir = cace.run(block, source=source, mc_samples=mc, netlist_dir=p["build"] / "netlist",
                       layout_dir=p["gds"].parent, schematic_dir=sch_dir, tag=variant or source,
                       sections=sections, only=only)
    ds = yaml.safe_load((block_dir(block) / "cace" / f"{block}.yaml").read_text())
    if sections is not None:   # a narrowed run: the benches not run are not "returned nothing"
        ds["parameters"] = {k: v for k, v in ds["parameters"].items() if k in sections}
    meas = results.read_cace_run(run_dir, block, source, ds)
    out = p["build"] / "results" / f"{source}.json"
    results.save(meas, out)
    bad = [m for m in meas if m.value is None]
    log(f"{block}: {len(meas)} measurements from {run_dir.name}"
        + (f", {len(bad)} returned nothing" if bad else ""))
    return out


# ------------------------------------------------------------------- layout
def layout(block: str, fault: str | None = None, variant: str = "", pex_stub: bool = False) -> Path:
    """Run the block's layout script; pex_stub draws the extraction view (devices kpex
    cannot extract, such as the kit inductor, left as their pin stubs: block.yaml `pex`)."""
    p = paths(block, variant)
    script = block_dir(block) / "layout" / f"{block}_layout.py"
    gds = p["gds"].with_name(f"{block}_pex_stub.gds") if pex_stub else p["gds"]
    gds.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit_path("libs.tech", "klayout")))
    cmd = [tool("klayout"), "-zz", "-r", str(script), "-rd", f"out={gds}"]
    if fault:
        cmd += ["-rd", f"fault={fault}"]
    if pex_stub:
        cmd += ["-rd", "pex_stub=1"]
    res = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT)
    if res.returncode != 0 or not gds.is_file():
        raise FlowError(f"{block}: layout script failed: {(res.stdout + res.stderr).strip()[-300:]}")
    return gds


def area_um2(gds: Path, top: str) -> float:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width() * box.height()


def signoff_layout(block: str, variant: str = "", fault: str | None = None,
                   checks: tuple[str, ...] = ("drc", "lvs")) -> dict:
    cfg = config(block)
    top = cfg["top"]
    p = paths(block, variant)
    log(f"{block}: layout{' with fault ' + fault if fault else ''}")
    gds = layout(block, fault=fault, variant=variant)
    out: dict = {"area_um2": area_um2(gds, top)}
    if "drc" in checks:
        log(f"{block}: DRC (kit deck, full, no density)")
        viol = drc.run(gds, top, p["build"] / "drc")
        log(f"{block}: DRC {sum(viol.values())} violations {dict(viol) if viol else ''}")
        out.update(drc_violations=sum(viol.values()), drc_rules=dict(viol))
    if "lvs" in checks:
        log(f"{block}: LVS")
        out["lvs"] = lvs.run(gds, p["cdl"], top, p["build"] / "lvs")
        log(f"{block}: LVS {out['lvs']}")
    return out


def extract(block: str) -> Path:
    """kpex on the layout.  A block whose layout holds a device kpex cannot extract names it
    in block.yaml `pex`: {stub: true, drop: [CDL instance names], add: [SPICE lines]}: the
    layout is drawn as its extraction view (the device as pin stubs), the device lines are
    dropped from the CDL kpex compares against, and the `add` lines (the device's own model
    on the block's pins) go into the extracted subcircuit beside the extracted netlist."""
    cfg = config(block)
    p = paths(block)
    px = cfg.get("pex", {})
    gds, cdl = p["gds"], p["cdl"]
    if px.get("stub"):
        gds = layout(block, pex_stub=True)
        drop = set(px.get("drop", []))
        lines = [ln for ln in cdl.read_text().splitlines() if ln.split()[:1] and ln.split()[0] in drop]
        if len(lines) != len(drop):
            raise FlowError(f"{block}: pex.drop names {sorted(drop)} but the CDL has {len(lines)} of them")
        cdl = p["build"] / "pex_cdl" / cdl.name
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text("\n".join(ln for ln in p["cdl"].read_text().splitlines()
                                 if not (ln.split()[:1] and ln.split()[0] in drop)) + "\n")
    log(f"{block}: extraction (kpex 2.5D)")
    out = pex.extract(gds, cdl, cfg["top"], p["build"] / "pex", p["sch_spice"], p["pex_spice"],
                      mode=cfg.get("pex_mode", "CC"), add=px.get("add", []))
    # CACE reuses a pex netlist newer than the layout; also give it the LVS
    # view so that it never falls back to Magic extraction.
    lay = p["build"] / "netlist" / "layout" / f"{block}.spice"
    lay.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(out, lay)
    return out


# ------------------------------------------------------------- LEF, model
def lef(block: str) -> Path:
    cfg = config(block)
    p = paths(block)
    out = block_dir(block) / f"{block}.lef"
    rc = kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc")
    script = p["build"] / "lef.tcl"
    script.write_text(f"gds read {p['gds']}\nload {cfg['top']}\nlef write {p['build'] / (block + '.lef')} -hide -pinonly\nquit -noprompt\n")
    res = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                         capture_output=True, text=True, cwd=p["build"])
    made = p["build"] / f"{block}.lef"
    if not made.is_file():
        raise FlowError(f"{block}: Magic wrote no LEF: {(res.stdout + res.stderr).strip()[-200:]}")
    text = made.read_text()
    for pin in cfg["pins"]:
        if f"PIN {pin}" not in text:
            raise FlowError(f"{block}: LEF lacks pin {pin}")
    shutil.copy(made, out)
    return out


def model(block: str) -> Path:
    va = block_dir(block) / "model" / f"{block}.va"
    out = build_dir(block, "model") / f"{block}.osdi"
    res = subprocess.run([tool("openvaf"), str(va), "-o", str(out)], capture_output=True, text=True)
    if res.returncode != 0 or not out.is_file():
        raise FlowError(f"{block}: OpenVAF failed: {(res.stdout + res.stderr).strip()[-300:]}")
    check = block_dir(block) / "model" / "fit_model.py"
    if check.is_file():
        res = subprocess.run([sys.executable, str(check), "--check", str(out)], capture_output=True,
                             text=True, cwd=ROOT)
        print(res.stdout, end="")
        if res.returncode != 0:
            raise FlowError(f"{block}: the model does not reproduce the measured figures: {res.stdout.strip()[-300:]}{res.stderr.strip()[-300:]}")
    return out


# ------------------------------------------------------------------ sign-off
def signoff(block: str, short: bool) -> int:
    require_pdk()
    t0 = time.time()
    p = netlists(block)
    sim(block, "schematic", short)
    if config(block).get("stage", "signoff") != "signoff":
        log(f"{block}: stage '{config(block)['stage']}': no layout yet, schematic benches only")
        return 0
    so = signoff_layout(block)
    if so["lvs"] == "match":
        extract(block)
        so["pex_netlist"] = str(p["pex_spice"])
        # the short form may narrow the post-layout reruns (block.yaml short.pex_sections):
        # an extracted netlist is several times slower, and CI has 60 minutes on 2 cores
        sim(block, "pex", short, sections=config(block)["short"].get("pex_sections") if short else None)
    else:
        so["pex_netlist"] = ""
        log(f"{block}: extraction skipped: LVS does not match")
    (p["build"] / "signoff.json").write_text(json.dumps(so, indent=1))
    if not short:
        # a block's own long checks (block.yaml signoff_scripts: scripts run with this Python
        # from the repository root; a non-zero exit fails the sign-off, after the remaining
        # scripts and views are rebuilt, so that one failing check still leaves every view current)
        failed = []
        for script in config(block).get("signoff_scripts", []):
            log(f"{block}: {script}")
            res = subprocess.run([sys.executable, *str(script).split()], cwd=ROOT)
            if res.returncode != 0:
                failed.append(f"{script} (exit {res.returncode})")
        log(f"{block}: symbol {xschem.make_symbol(block_dir(block) / 'xschem' / (block + '.sch'))}")
        lef(block)
        model(block)
        from . import datasheet
        log(f"{block}: datasheet page {datasheet.update(block)}")
        if failed:
            raise FlowError(f"{block}: sign-off checks failed: {'; '.join(failed)}")
    log(f"{block}: sign-off views rebuilt in {time.time() - t0:.0f} s")
    return 0


# ------------------------------------------------------------ planted faults
def faults(block: str, only: str | None = None) -> int:
    """Plant each of the block's faults; the named check must catch it, for the named reason."""
    from .faults import plant_and_check
    cfg = config(block)
    failures = 0
    for f in cfg.get("faults", []):
        if f["kind"] == "layout" and cfg.get("stage", "signoff") != "signoff":
            continue
        if only and f["name"] != only:
            continue
        caught, why = plant_and_check(block, f)
        log(f"{block}: fault {f['name']} ({f['catch']}): {'CAUGHT' if caught else 'NOT CAUGHT'} - {why}")
        failures += not caught
    return 1 if failures else 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Bospur block flow")
    ap.add_argument("stage", choices=["netlist", "sim", "layout", "drc", "lvs", "pex", "lef", "model",
                                      "signoff", "faults"])
    ap.add_argument("--block", required=True)
    ap.add_argument("--source", default="schematic", choices=["schematic", "pex"])
    ap.add_argument("--short", action="store_true", help="short form (CI): fewer MC samples")
    ap.add_argument("--fault", help="only this planted fault")
    a = ap.parse_args(argv)
    require_pdk()
    block_dir(a.block)
    if a.stage == "netlist":
        print(netlists(a.block))
    elif a.stage == "sim":
        sim(a.block, a.source, a.short)
    elif a.stage == "layout":
        print(layout(a.block, a.fault))
    elif a.stage in ("drc", "lvs"):
        netlists(a.block)
        so = signoff_layout(a.block)
        return 0 if (so["drc_violations"] == 0 and so["lvs"] == "match") else 1
    elif a.stage == "pex":
        print(extract(a.block))
    elif a.stage == "lef":
        print(lef(a.block))
    elif a.stage == "model":
        print(model(a.block))
    elif a.stage == "signoff":
        return signoff(a.block, a.short)
    elif a.stage == "faults":
        return faults(a.block, a.fault)
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
