"""One block's views and checks, rebuilt from its sources.

    python -m bospur.flow signoff --block bias [--short]   every view and check
    python -m bospur.flow sim --block bias --source schematic|pex [--short]
    python -m bospur.flow layout|drc|lvs|pex|lef|model|ports --block bias
    python -m bospur.flow sensitivity --block dco [--ideal-feeds]   which wiring moves which figure
    python -m bospur.flow faults --block bias              planted faults must be caught

A block is a folder blocks/<b>/ of the same shape for every block:
    block.yaml            top cell, short-form settings, planted faults
    xschem/<b>.sch,.sym   the schematic (truth) and its symbol
    cace/<b>.yaml         CACE datasheet; limits named by spec row, never typed
    cace/templates/*.sch  bench templates
    layout/<b>_layout.py  KLayout script drawing the block from SG13_dev PCells
    model/<b>.va          Verilog-A model (OpenVAF)
    <b>.lef               abstract view (Magic's, finished from the GDS: bospur.lef)
    DATASHEET.md          what it does, figures with margins, how to rerun
Build products go to build/<b>/.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from pathlib import Path

import yaml

from . import cace, drc, layout_rules, lvs, pex, ports, results, xschem
from . import lef as lef_view
from .env import BUILD, ROOT, FlowError, block_dir, build_dir, kit_path, locked, require_pdk, run_main, tool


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
def views_lock(block: str) -> Path:
    """The lock a block's layout and extracted view are written under: another block's
    benches read the extracted view (block.yaml `feeds`) while this block may be rebuilding it."""
    return BUILD / block / ".views.lock"


def netlists_lock(block: str) -> Path:
    """The lock a block's schematic netlists (its SPICE netlist and CDL) are written under.
    Apart from the views lock: a block's layout side holds that one for minutes (layout, DRC,
    LVS, extraction), while the schematic benches of a block it feeds need only its netlist."""
    return BUILD / block / ".netlists.lock"


def netlists(block: str, sch_dir: Path | None = None, variant: str = "") -> dict[str, Path]:
    p = paths(block, variant)
    sch = (sch_dir or block_dir(block) / "xschem") / f"{block}.sch"
    with locked(netlists_lock(block)) if not variant else nullcontext():
        xschem.netlist(sch, p["cdl"], lvs=True)
        xschem.netlist(sch, p["sch_spice"])
    return p


def _newest_source(block: str) -> float:
    """mtime of the newest source a block's views are built from (schematic, layout script,
    block settings)."""
    b = block_dir(block)
    files = [b / "block.yaml", *(b / "xschem").glob("*.sch"), *(b / "layout").glob("*.py")]
    return max(f.stat().st_mtime for f in files if f.is_file())


def feed_netlist(block: str, source: str) -> Path:
    """`block`'s own netlist on `source` (schematic, or pex: its RC-extracted view), built here
    if it is missing or older than the block's sources; waits while the block's own flow is
    writing it.  Another block's benches instance it beside their DUT, as on chip."""
    p = paths(block)
    want = p["sch_spice"] if source == "schematic" else p["pex_spice"]
    with locked(netlists_lock(block) if source == "schematic" else views_lock(block)):
        if not want.is_file() or want.stat().st_mtime < _newest_source(block):
            log(f"{block}: building its {source} netlist for the blocks it feeds")
            netlists(block)
            if source == "pex":
                layout(block)
                extract(block)
        return want


def feeds(block: str, source: str, ideal: bool = False) -> dict[str, str]:
    """The CACE conditions naming the netlists this block's benches instance beside it
    (block.yaml `feeds`: condition -> {block, ideal}): the feeding block's own netlist on the
    same source (schematic with schematic, extracted with extracted), or with `ideal` the
    stated ideal stand-in (a diagnostic variant, never a signed-off figure)."""
    out = {}
    for cond, f in (config(block).get("feeds") or {}).items():
        if ideal:
            out[cond] = str(block_dir(block) / f["ideal"])
        else:
            out[cond] = str(feed_netlist(f["block"], source))
    return out


def bench_conditions(block: str, source: str, ideal: bool = False) -> dict[str, str]:
    """The CACE default conditions the flow sets for a run on `source`: the feeds (above) and
    block.yaml `source_conditions`: {source: {condition: value}}, a bench setting that differs
    between the netlists, each with its reason there (the DCO's pushing window: the extracted
    view settles sooner than the schematic, issue 27).  A condition named there must be
    declared in the datasheet (bospur.cace.resolve refuses one that is not)."""
    out = feeds(block, source, ideal=ideal)
    for cond, value in ((config(block).get("source_conditions") or {}).get(source) or {}).items():
        out[cond] = str(value)
    return out


# --------------------------------------------------------------- simulation
def sim(block: str, source: str, short: bool, sch_dir: Path | None = None, variant: str = "",
        sections: list[str] | None = None, only: dict[str, list] | None = None,
        mc_samples: int | None = None, ideal_feeds: bool = False,
        conditions: dict[str, str] | None = None, views: dict[str, Path] | None = None) -> Path:
    """CACE on the block's `source` netlist (or a variant's).  `conditions`, when given, are
    the CACE default conditions of this run in place of the feeds this function would look
    up (a caller running many variants resolves the feeds once and adds its own, e.g. tstep).
    `views`: the block's netlists as the caller has just written them (the sign-off: its
    schematic benches run beside the layout's LVS, which reads the CDL that netlisting
    rewrites); without it they are written here."""
    cfg = config(block)
    p = views or netlists(block, sch_dir, variant)
    if source == "pex" and not p["pex_spice"].is_file():
        raise FlowError(f"{block}: no extracted netlist; run the pex stage first")
    mc = (mc_samples or cfg["short"]["mc_samples"]) if short else None
    fed = bench_conditions(block, source, ideal=ideal_feeds) if conditions is None else conditions
    log(f"{block}: CACE on the {source} netlist{' (short form)' if short else ''}"
        + "".join(f", {k} = {Path(v).relative_to(ROOT) if Path(v).is_relative_to(ROOT) else v}" for k, v in fed.items()))
    run_dir = cace.run(block, source=source, mc_samples=mc, netlist_dir=p["build"] / "netlist",
                       layout_dir=p["gds"].parent, schematic_dir=sch_dir, tag=variant or source,
                       sections=sections, only=only, conditions=fed)
    ds = yaml.safe_load((block_dir(block) / "cace" / f"{block}.yaml").read_text())
    if sections is not None:   # a narrowed run: the benches not run are not "returned nothing"
        ds["parameters"] = {k: v for k, v in ds["parameters"].items() if k in sections}
    meas = results.read_cace_run(run_dir, block, source, ds)
    out = p["build"] / "results" / f"{source}.json"
    results.save(meas, out, form="short" if short else "full")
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


def bbox_um(gds: Path, top: str) -> tuple[float, float]:
    """Width and height of the top cell's box (um)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width(), box.height()


def area_um2(gds: Path, top: str) -> float:
    w, h = bbox_um(gds, top)
    return w * h


def drc_verdict(gds: Path, top: str, run_dir: Path) -> dict:
    """The DRC's fields of signoff.json: drc_violations (the count, or None when the DRC did not
    run whole: no count stands then), drc_rules (violations per rule, of the tables that ran),
    drc_scope (which decks the run asked for, drc.scope: the datasheet's Layout line says it),
    and drc_error (one line: the tables that did not run, or why the deck gave no verdict) when
    the gate cannot pass.  A DRC that breaks is a failing verdict, not a stop: the layout's other
    checks still run and are recorded."""
    try:
        decks = {"drc_scope": drc.scope()}
        viol = drc.run(gds, top, run_dir)
    except drc.Incomplete as exc:
        return {"drc_violations": None, "drc_rules": dict(exc.found), "drc_error": str(exc), **decks}
    except FlowError as exc:
        return {"drc_violations": None, "drc_rules": {}, "drc_error": f"DRC did not run: {exc}"}
    return {"drc_violations": sum(viol.values()), "drc_rules": dict(viol), **decks}


def signoff_layout(block: str, variant: str = "", fault: str | None = None,
                   checks: tuple[str, ...] = ("drc", "lvs", "layout_rule"), lvs_mode: str = "deep") -> dict:
    """The layout and its checks: the kit's DRC and LVS, and the block's own layout rules
    (block.yaml `layout_rules`, bospur.layout_rules: what the kit's decks cannot see).  `lvs`
    is "match" or the mismatch's one-line reason, `lvs_nets` the nets and pins that mismatch
    (bospur.lvs.Verdict) and `lvs_devices` the devices, what a planted fault is judged by."""
    cfg = config(block)
    top = cfg["top"]
    p = paths(block, variant)
    log(f"{block}: layout{' with fault ' + fault if fault else ''}")
    gds = layout(block, fault=fault, variant=variant)
    w, h = bbox_um(gds, top)
    out: dict = {"area_um2": w * h, "bbox_um": [w, h]}
    if "drc" in checks:
        log(f"{block}: DRC ({drc.scope()})")
        out.update(drc_verdict(gds, top, p["build"] / "drc"))
        log(f"{block}: DRC " + (f"FAILS: {out['drc_error']}" if out.get("drc_error") else
                                f"{out['drc_violations']} violations {out['drc_rules'] or ''}"))
    if "lvs" in checks:
        log(f"{block}: LVS ({lvs_mode} mode)")
        v = lvs.run(gds, p["cdl"], top, p["build"] / "lvs", mode=lvs_mode)
        out.update(lvs=v.reason, lvs_nets=list(v.nets), lvs_devices=list(v.devices), lvs_mode=lvs_mode)
        log(f"{block}: LVS {v.reason}")
    if "layout_rule" in checks:
        rules = list(cfg.get("layout_rules", []))
        out["layout_rules"] = layout_rules.run(gds, top, rules)
        log(f"{block}: layout rules: " + ("; ".join(f"{r} {v}" for r, v in out["layout_rules"].items())
                                          or "none declared"))
    return out


def extract(block: str) -> dict:
    """kpex on the layout: wiring R and C, every kit device a kit instance (bospur.pex).  A
    block whose layout holds devices kpex cannot extract faithfully names their models in
    block.yaml `pex.stub`: the layout is drawn as its extraction view (every instance of those
    models as labelled terminal stubs), their lines are dropped from the CDL kpex compares
    against, and the schematic's instances go back on the stubs' ports.  Returns the
    audit of the extracted netlist against the schematic (pex.audit); a failing audit stops."""
    with locked(views_lock(block)):
        return _extract(block)


def _extract(block: str) -> dict:
    cfg = config(block)
    p = paths(block)
    px = cfg.get("pex", {})
    stub = pex.stubbed_instances(p["sch_spice"], list(px.get("stub", [])))
    gds, cdl = p["gds"], p["cdl"]
    if stub:
        gds = layout(block, pex_stub=True)
        keep, dropped = [], set()
        for ln in p["cdl"].read_text().splitlines():
            name = ln.split()[0] if ln.split() else ""
            if name[1:] in stub and name[:1].upper() in "QLXMRC":   # CDL: element letter + instance name
                dropped.add(name[1:])
                continue
            keep.append(ln)
        if dropped != set(stub):
            raise FlowError(f"{block}: the CDL lacks the stubbed instances {sorted(set(stub) - dropped)}")
        cdl = p["build"] / "pex_cdl" / p["cdl"].name
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text("\n".join(keep) + "\n")
    mode = cfg.get("pex_mode", "RC")
    red = px.get("reduce", {})
    log(f"{block}: extraction (kpex 2.5D --mode {mode}, devices kept, {len(stub)} stubbed)")
    raw = pex.extract(gds, cdl, cfg["top"], p["build"] / "pex", mode=mode,
                      reduce=red.get("method", "ticer"), tau=str(red.get("tau", "0.1p")),
                      max_degree=red.get("max_degree"))
    lump_c = pex._si(str(red["lump_c"])) if red.get("lump_c") else None
    out = pex.wrap(raw, cfg["top"], p["sch_spice"], p["pex_spice"], stub=stub, fingers=bool(red.get("fingers")),
                   lump_c=lump_c,
                   note=f"--mode {mode}, devices black-boxed, reduced: {red.get('method', 'ticer')} "
                        f"tau {red.get('tau', '0.1p')}"
                        f"{', degree <= ' + str(red['max_degree']) if red.get('max_degree') else ''}"
                        f"{', fingers merged' if red.get('fingers') else ''}"
                        f"{', small C lumped' if lump_c else ''}")
    problems = pex.audit(out, p["sch_spice"], list(px.get("critical", [])))
    kinds = [ln[:1].upper() for ln in out.read_text().splitlines()]
    audit = {"netlist": str(out), "critical": list(px.get("critical", [])), "problems": problems,
             "resistors": kinds.count("R"), "capacitors": kinds.count("C")}
    log(f"{block}: extracted {audit['resistors']} R, {audit['capacitors']} C; audit "
        f"{'clean' if not problems else 'FAILS: ' + '; '.join(problems[:3])}")
    # CACE reuses a pex netlist newer than the layout; also give it the LVS
    # view so that it never falls back to Magic extraction.
    lay = p["build"] / "netlist" / "layout" / f"{block}.spice"
    lay.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(out, lay)
    if problems:
        raise FlowError(f"{block}: the extracted netlist does not hold against the schematic: {'; '.join(problems[:4])}")
    return audit


def view_variant(block: str, name: str, with_pex: bool = False) -> dict[str, Path]:
    """A variant of the block's views in build/<b>/<name>/, so that a diagnostic run leaves the
    block's own results whole: its netlists, a copy of the layout and (with_pex) of the
    extracted view.  CACE takes an extracted netlist only beside a layout older than it."""
    p, pv = paths(block), paths(block, name)
    netlists(block, variant=name)
    for f in ("gds", "pex_spice"):
        pv[f].parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(p["gds"], pv["gds"])
    if with_pex:
        shutil.copy(p["pex_spice"], pv["pex_spice"])
    return pv


def reduction_check(block: str) -> dict:
    """What the network reduction costs: the same kpex run also wrote the unreduced netlist;
    wrap it as the variant `unreduced` (no TICER, every finger on its own nodes, parallel
    identical devices merged exactly) and rerun one bench point (block.yaml pex.reduce.check)
    on both, reduced (the signed-off view) and unreduced.  Returns both figures per quantity."""
    cfg = config(block)
    px = cfg.get("pex", {})
    chk = px.get("reduce", {}).get("check")
    if not chk:
        raise FlowError(f"{block}: block.yaml pex.reduce.check names no bench point")
    p = paths(block)
    from . import datasheet
    stamp = datasheet.sources_stamp(block)    # what the check measures, taken before it runs
    full = sorted((p["build"] / "pex").rglob("*_k25d_pex_netlist.spice"))
    if not full:
        raise FlowError(f"{block}: no unreduced kpex netlist under {p['build'] / 'pex'}: run the pex stage")

    variant = lambda name: view_variant(block, name)
    shutil.copy(p["pex_spice"], variant("reduced")["pex_spice"])
    pex.wrap(full[-1], cfg["top"], p["sch_spice"], variant("unreduced")["pex_spice"],
             stub=pex.stubbed_instances(p["sch_spice"], list(px.get("stub", []))), note="--mode RC, unreduced")
    out = {}
    for tag, variant in (("reduced", "reduced"), ("unreduced", "unreduced")):
        t = time.time()
        res = sim(block, "pex", short=True, variant=variant, sections=[chk["section"]], only=chk.get("conditions"))
        out[tag] = {"seconds": round(time.time() - t), "figures": {
            f"{m.quantity} {m.where}": m.value for m in results.load(res) if m.value is not None}}
    rows = []
    for q, a in out["reduced"]["figures"].items():
        b = out["unreduced"]["figures"].get(q)
        rel = f"{(a / b - 1) * 100:+.3f} %" if b else "-"
        log(f"{block}: reduction check {q}: reduced {a:.6g}, unreduced {b if b is None else f'{b:.6g}'} ({rel})")
        rows.append(f"| {q} | {a:.6g} | {float('nan') if b is None else b:.6g} | {rel} |")
    log(f"{block}: reduction check bench time: reduced {out['reduced']['seconds']} s, "
        f"unreduced {out['unreduced']['seconds']} s")
    datasheet.replace_section(block, "REDUCTION", stamp=stamp, lines=[
        f"`make signoff` reduction check ({chk['section']}, {chk.get('conditions')}): the signed-off "
        f"(reduced) extracted view against the same kpex run unreduced; bench time "
        f"{out['reduced']['seconds']} s against {out['unreduced']['seconds']} s.", "",
        "| quantity at | reduced | unreduced | difference |", "|---|---|---|---|", *rows])
    (p["build"] / "reduction_check.json").write_text(json.dumps(out, indent=1))
    return out


# ------------------------------------------------------------- LEF, model
def lef(block: str) -> Path:
    """Magic's abstract of the block's GDS, finished from the GDS and the schematic
    (bospur.lef.finish: SIZE/ORIGIN, DIRECTION/USE, the inductor keep-out).  Written even
    when the LEF check finds a problem (logged here): the check's verdict is the view's
    evidence (lef_check, signoff.json), and a LEF that fails it is not built."""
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
    pins = lef_view.pin_table(block, cfg["pins"])
    out.write_text(lef_view.finish(made.read_text(), p["gds"], cfg["top"], pins))
    for problem in lef_view.problems(out, p["gds"], cfg["top"], pins):
        log(f"{block}: LEF against the GDS: {problem}")
    return out


def ports_verdict(block: str) -> str:
    """'match' when block.yaml's pins, the symbol, the LEF, the schematic netlists xschem
    wrote (simulation and LVS) and the Verilog-A model name the same ports in the same order,
    else 'mismatch: <each view that differs>' (bospur.ports; the kit's LVS matches ports by
    name and cannot see two of them swapped)."""
    p = paths(block)
    problems = ports.problems(block, {"netlist (simulation)": p["sch_spice"], "netlist (LVS CDL)": p["cdl"]})
    return "match" if not problems else "mismatch: " + "; ".join(problems)


def model_verdict(block: str) -> str:
    """'pass' when OpenVAF compiles the model and it reproduces the measured figures, else
    'fail: <why>' (the evidence of the Verilog-A view)."""
    try:
        model(block)
    except FlowError as exc:
        return f"fail: {str(exc)[:300]}"
    return "pass"


def lef_check(block: str) -> str:
    """'match', or 'mismatch: <first problems>' (the evidence of the LEF view)."""
    cfg = config(block)
    try:
        pins = lef_view.pin_table(block, cfg["pins"])
    except FlowError as exc:        # symbol and datasheet at odds: no pin table to hold it to
        return f"mismatch: {exc}"
    problems = lef_view.problems(block_dir(block) / f"{block}.lef", paths(block)["gds"], cfg["top"], pins)
    return "match" if not problems else "mismatch: " + "; ".join(problems[:3])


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
def cpu_seconds() -> float:
    """CPU time of this process and of its children that have ended (user + system)."""
    import resource
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


class Stages:
    """Wall and CPU time of each stage of a block's run, printed as one line at its end (CI's
    budget is read from it: 2 cores for 60 minutes are 7200 CPU-seconds for everything)."""

    def __init__(self, block: str) -> None:
        self.block, self.times, self.t0, self.c0 = block, [], time.time(), cpu_seconds()

    def __call__(self, name: str, fn, *args, beside: bool = False, **kw):
        """`beside`: the stage runs beside others in this process (threads), whose children's
        CPU the process's count mixes with its own: its wall time only, the CPU of the stages
        run side by side together (together())."""
        t, c = time.time(), cpu_seconds()
        try:
            return fn(*args, **kw)
        finally:
            self.times.append((name, time.time() - t, None if beside else cpu_seconds() - c))

    def together(self, name: str, t: float, c: float) -> None:
        self.times.append((name, time.time() - t, cpu_seconds() - c))

    def summary(self) -> str:
        parts = " | ".join(f"{n} {t:.0f} s" + (f" ({c:.0f} CPU-s)" if c is not None else "")
                           for n, t, c in self.times)
        return (f"{self.block}: stage times: {parts} | total {time.time() - self.t0:.0f} s, "
                f"{cpu_seconds() - self.c0:.0f} CPU-s")


def signoff(block: str, short: bool) -> int:
    require_pdk()
    from . import datasheet
    # the sources this build is made from, taken before it starts (bospur.datasheet: the page's
    # sections measured by make signoff carry it; the datasheet check holds a build to it)
    stamp = datasheet.sources_stamp(block)
    st = Stages(block)
    p = st("netlists", netlists, block)
    try:
        return _signoff(block, short, p, st, stamp)
    finally:
        log(st.summary())


def _signoff(block: str, short: bool, p: dict, st: Stages, stamp: str) -> int:
    cfg = config(block)
    if cfg.get("stage", "signoff") != "signoff":
        st("schematic benches", sim, block, "schematic", short, views=p)
        log(f"{block}: stage '{cfg['stage']}': no layout yet, schematic benches only")
        return 0
    # The schematic benches and the layout side (layout, DRC, LVS, rules, extraction, then the
    # extracted benches) read nothing of each other: they run side by side (issue 29).  The
    # layout side's first stages are single-threaded (one klayout, one kpex): run after the
    # benches, they left one of CI's 2 cores idle for minutes; beside them, the benches fill it.
    # The short form of a block's long schematic checks (block.yaml short.scripts: scripts run
    # with this Python from the repository root, after the benches they read) starts when the
    # schematic benches end, in the background.  Both sides are joined before the views that
    # read the two (LEF check, model, ports) and the sign-off record; their figures are judged
    # by the spec check with the rest, and a script that breaks fails the block.
    bg: list[tuple] = []

    def schematic_side() -> None:
        st("schematic benches", sim, block, "schematic", short, views=p, beside=True)
        if short:
            bg.extend(start_script(block, s) for s in (cfg.get("short") or {}).get("scripts") or [])

    t, c = time.time(), cpu_seconds()
    with ThreadPoolExecutor(max_workers=1) as pool:
        sch = pool.submit(schematic_side)
        try:
            so = _layout_side(block, short, p, st, cfg, stamp)
        finally:
            failed = sch.exception()      # waits for the schematic side
            if failed is not None:
                log(f"{block}: schematic benches broke: {failed}")
            st.together("schematic benches and the layout side together", t, c)
            broke = [b for b in (join_script(block, job, st) for job in bg) if b]
    if failed is not None:
        raise failed
    if broke:
        raise FlowError(f"{block}: short-form script broke: {'; '.join(broke)}")
    return _signoff_views(block, short, p, st, cfg, so)


def start_script(block: str, script: str) -> tuple:
    """Start one of a block's scripts in the background; its output goes to build/<b>/logs."""
    words = str(script).split()
    # the script's name plus its arguments: two runs of one script (e.g. two supplies) keep
    # two logs
    name = "_".join([Path(words[0]).stem] + [w.lstrip("-").replace("/", "_") for w in words[1:]])
    logf = build_dir(block, "logs") / f"{name}.out"
    log(f"{block}: {script} (background, output in {logf.relative_to(ROOT)})")
    fh = open(logf, "w")
    proc = subprocess.Popen([sys.executable, *str(script).split()], cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
    return script, name, proc, fh, logf, time.time()


def join_script(block: str, job: tuple, st: "Stages") -> str:
    """Wait for a background script; its last lines into the log; '' or why it broke."""
    script, name, proc, fh, logf, t0 = job
    rc = proc.wait()
    fh.close()
    end = logf.stat().st_mtime       # its last output: when it ended, not when it was joined
    # its CPU is in the total (a child that has ended); the stage's own share is not separable
    st.times.append((f"{name} (background, ended {time.strftime('%H:%M:%S', time.localtime(end))})",
                     end - t0, None))
    for line in logf.read_text().splitlines()[-4:]:
        log(f"{block}: {name}: {line}")
    return "" if rc == 0 else f"{script} (exit {rc}, {logf.relative_to(ROOT)})"


def _layout_side(block: str, short: bool, p: dict, st: "Stages", cfg: dict, stamp: str) -> dict:
    """The layout, its checks and extraction, then the benches on the extracted view; the
    sign-off record so far."""
    # the layout and its extraction under the block's views lock: a block this one feeds
    # (block.yaml `feeds`) waits for them instead of reading a half-written view
    with locked(views_lock(block)):
        so = st("layout+DRC+LVS+rules", signoff_layout, block, beside=True)
        so["sources"] = stamp
        if so["lvs"] == "match":
            so["pex_audit"] = st("extraction", extract, block, beside=True)
    if so["lvs"] == "match":
        so["pex_netlist"] = str(p["pex_spice"])
        # the short form may narrow the post-layout reruns (block.yaml short.pex_sections) and
        # their Monte Carlo (short.pex_mc_samples): an extracted netlist with wiring R is several
        # times slower, and CI has 60 minutes on 2 cores
        short_cfg = cfg["short"]
        st("extracted benches", sim, block, "pex", short, views=p, beside=True,
           sections=short_cfg.get("pex_sections") if short else None,
           mc_samples=short_cfg.get("pex_mc_samples") if short else None,
           only=short_cfg.get("pex_only") if short else None)
    else:
        so["pex_netlist"] = ""
        log(f"{block}: extraction skipped: LVS does not match")
    return so


def _signoff_views(block: str, short: bool, p: dict, st: "Stages", cfg: dict, so: dict) -> int:
    # the abstract and the behavioural views, held against the layout and the measurements
    # (seconds each, so the short form runs them too; make signoff rewrites the LEF first)
    if not short:
        st("LEF", lef, block)
    so["lef"] = st("LEF check", lef_check, block)
    log(f"{block}: LEF against the GDS: {so['lef']}")
    so["model"] = st("model", model_verdict, block)
    log(f"{block}: Verilog-A model: {so['model']}")
    so["ports"] = st("ports", ports_verdict, block)
    log(f"{block}: ports of block.yaml, symbol, LEF, netlists and model: {so['ports']}")
    (p["build"] / "signoff.json").write_text(json.dumps(so, indent=1))
    if short:
        return 0
    if so["pex_netlist"]:
        so["reduction_check"] = st("reduction check", reduction_check, block)
        (p["build"] / "signoff.json").write_text(json.dumps(so, indent=1))
    broken = []
    # which wiring moves which figure (block.yaml sensitivity, bospur.sensitivity): its table
    # goes into the datasheet; a failed run fails the sign-off after the rest is rebuilt
    if so["pex_netlist"] and cfg.get("sensitivity"):
        from . import sensitivity
        try:
            st("sensitivity", sensitivity.run, block)
            so["sensitivity"] = str(p["build"] / "results" / "sensitivity.json")
        except FlowError as exc:
            log(f"{block}: sensitivity: {exc}")
            broken.append(f"sensitivity ({exc})")
        (p["build"] / "signoff.json").write_text(json.dumps(so, indent=1))
    # a block's own long checks (block.yaml signoff_scripts: scripts run with this Python from
    # the repository root); a script that breaks fails the sign-off after the remaining scripts
    # and views are rebuilt, so that one broken check still leaves every view current.  The
    # figures they measure are judged with the rest by the spec check at the end.
    for script in cfg.get("signoff_scripts", []):
        log(f"{block}: {script}")
        res = st(Path(str(script).split()[0]).stem, subprocess.run, [sys.executable, *str(script).split()], cwd=ROOT)
        if res.returncode != 0:
            broken.append(f"{script} (exit {res.returncode})")
    log(f"{block}: symbol {xschem.make_symbol(block_dir(block) / 'xschem' / (block + '.sch'))}")
    from . import check, datasheet, openlist
    from . import spec as specmod
    log(f"{block}: datasheet page {datasheet.update(block)}")
    if broken:
        raise FlowError(f"{block}: sign-off scripts broke: {'; '.join(broken)}")
    spec = specmod.load()
    lst, states, _ = openlist.current()
    lines, ok = check.judge(spec, [block], BUILD, lst.figures)
    bad = [f"{ln.row} {ln.quantity} ({ln.source}) {ln.verdict} {ln.worst} at {ln.where}"
           for ln in lines if ln.verdict not in check.PASSING and ln.row in {r.id for r in spec.rows_of(block)}]
    # every view of the block has its evidence, or stands on the open list (spec/inventory.yaml)
    bad += [f"{s.item} {s.state}: {s.detail}" for s in states
            if s.item.startswith(f"view/{block}/") and s.state in ("NOT LISTED", "STALE")]
    for ln in lines:
        if ln.verdict == "OPEN":
            log(f"{block}: OPEN (spec/open.yaml) {ln.row} {ln.quantity} ({ln.source}): {ln.worst} at {ln.where}")
    if not ok or bad:
        raise FlowError(f"{block}: sign-off spec check fails: {'; '.join(bad)}")
    return 0


# ------------------------------------------------------------ planted faults
def faults(block: str, only: str | None = None) -> int:
    """Plant each of the block's faults; the named check must catch it, for the named reason."""
    from .faults import plant_and_check
    cfg = config(block)
    failures = 0
    for f in cfg.get("faults", []):
        if f["kind"] in ("layout", "cdl") and cfg.get("stage", "signoff") != "signoff":
            continue
        if only and f["name"] != only:
            continue
        caught, why = plant_and_check(block, f)
        log(f"{block}: fault {f['name']} ({f['catch']}): {'CAUGHT' if caught else 'NOT CAUGHT'} - {why}")
        failures += not caught
    return 1 if failures else 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Bospur block flow")
    ap.add_argument("stage", choices=["netlist", "sim", "layout", "drc", "lvs", "pex", "reduction", "sensitivity",
                                      "lef", "model", "ports", "signoff", "faults"])
    ap.add_argument("--block", required=True)
    ap.add_argument("--source", default="schematic", choices=["schematic", "pex"])
    ap.add_argument("--short", action="store_true", help="short form (CI): fewer MC samples")
    ap.add_argument("--fault", help="only this planted fault")
    ap.add_argument("--ideal-feeds", action="store_true",
                    help="sim: the diagnostic variant with the ideal stand-ins of block.yaml feeds (results in build/<b>_ideal_feeds)")
    ap.add_argument("--lvs-mode", default="deep", choices=lvs.MODES,
                    help="the kit LVS deck's run mode for the drc/lvs stages (the sign-off runs deep: bospur.lvs)")
    a = ap.parse_args(argv)
    require_pdk()
    block_dir(a.block)
    if a.stage == "netlist":
        print(netlists(a.block))
    elif a.stage == "sim":
        if a.ideal_feeds:
            view_variant(a.block, "ideal_feeds", with_pex=a.source == "pex")
        sim(a.block, a.source, a.short, ideal_feeds=a.ideal_feeds,
            variant="ideal_feeds" if a.ideal_feeds else "")
    elif a.stage == "layout":
        print(layout(a.block, a.fault))
    elif a.stage in ("drc", "lvs"):
        netlists(a.block)
        so = signoff_layout(a.block, lvs_mode=a.lvs_mode)
        return 0 if (so["drc_violations"] == 0 and not so.get("drc_error") and so["lvs"] == "match"
                     and all(v == "pass" for v in so["layout_rules"].values())) else 1
    elif a.stage == "pex":
        print(json.dumps(extract(a.block), indent=1))
    elif a.stage == "reduction":
        reduction_check(a.block)
    elif a.stage == "sensitivity":   # every variant; bospur.sensitivity's own CLI picks some
        from . import sensitivity
        sensitivity.run(a.block, ideal_feeds=a.ideal_feeds)
    elif a.stage == "lef":
        print(lef(a.block))
    elif a.stage == "model":
        print(model(a.block))
    elif a.stage == "ports":
        netlists(a.block)
        verdict = ports_verdict(a.block)
        print(verdict)
        return 0 if verdict == "match" else 1
    elif a.stage == "signoff":
        return signoff(a.block, a.short)
    elif a.stage == "faults":
        return faults(a.block, a.fault)
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
