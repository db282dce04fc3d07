"""Parasitic sensitivity: which wiring of the extracted view moves which figure, and by how much.

The RC-extracted view (bospur.pex) is rewritten into variants, each with the wiring of named net
groups changed, and every variant is rerun on the benches that own the block's rows at the
block's worst point:

- R shorted: every resistor of the group's wiring set to 1 mohm (its capacitors kept);
- C removed: every capacitor with a terminal on the group's wiring deleted, whatever it couples
  to (its resistors kept);
- cumulative variants short or remove several groups at once (block.yaml `variants`), and two
  are always run: every wiring R shorted, every wiring C removed.

One table "variant x figure" comes out: the schematic's and the extracted view's figures, each
variant's figure, and the share of the schematic-to-extracted shift it takes back,
(variant - extracted) / (schematic - extracted).  It goes into the block's DATASHEET.md between
the SENSITIVITY markers and into build/<b>/results/sensitivity.json.

block.yaml `sensitivity`:

    benches:                   # CACE section -> where and what
      dco_push:
        conditions: {corner: [ss], vdd: [1.08]}   # the one point (narrows the section)
        defaults: {tstep: 2}                      # CACE default conditions set for this run
        figures: {k_first: R02, i_core: R04}      # bench quantity -> the spec row it serves
    groups:                    # name -> the wiring it means
      vss: {what: VSS return, nets: [VSS]}
      plates: {what: ..., ports: [CF1_MINUS]}
    variants:                  # cumulative ones (each group alone is always run, both ways)
      - {name: vss_tank, what: VSS + tank rails, short_r: [vss, tank]}

A group names nets as the extracted netlist names them (bospur.pex): `nets` are whole resistor
networks, chosen by any net name a node of theirs carries (a pin such as VSS, a stubbed device's
port such as Q1A_E, or an fnmatch pattern such as `CC*_MINUS` or `$*`; kpex names a node
`<net>.<piece>` and a net with several labels `A|B|C`); `ports` are single nodes and mean only
the resistors and capacitors on that node itself (the branch from a device port into a larger
net, such as a capacitor plate's strap to the tank rail).  A group, a net or a port the netlist
does not have is an error, never an empty variant.

    python -m bospur.sensitivity --block dco [--variants vss_r,all_r] [--benches dco_push] [--ideal-feeds]
    python -m bospur.sensitivity --block dco --write vss_r --out x.spice   (one variant's netlist)
"""
from __future__ import annotations

import argparse
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path

import yaml

from . import pex
from .env import BUILD, FlowError, block_dir, read_yaml, run_main

SHORT_R = "1m"          # what a shorted resistor becomes: 1 mohm, so no node is left floating
ALL = "all"             # in a variant: every wiring R (or C) of the netlist, not only the groups'
SECTION = "SENSITIVITY"  # the DATASHEET.md markers


# ------------------------------------------------------------------ settings
@dataclass(frozen=True)
class Group:
    name: str
    what: str
    nets: tuple[str, ...] = ()
    ports: tuple[str, ...] = ()


@dataclass(frozen=True)
class Variant:
    slug: str                          # the build folder's name
    label: str                         # the table's row
    short_r: tuple[str, ...] | str = ()   # group names, or ALL
    remove_c: tuple[str, ...] | str = ()
    source: str = "pex"                # "schematic" only for the reference row


@dataclass
class Settings:
    benches: dict[str, dict]
    groups: dict[str, Group]
    variants: list[Variant] = field(default_factory=list)


def settings(cfg: dict, block: str = "") -> Settings:
    """The `sensitivity` section of a block.yaml (already read), checked; FlowError in one line."""
    who = f"{block}: " if block else ""
    sec = cfg.get("sensitivity")
    if not isinstance(sec, dict):
        raise FlowError(f"{who}block.yaml has no sensitivity section")
    benches = sec.get("benches") or {}
    if not benches:
        raise FlowError(f"{who}sensitivity names no benches")
    for name, b in benches.items():
        if not (b or {}).get("figures"):
            raise FlowError(f"{who}sensitivity bench {name} names no figures")
    groups = {}
    for name, g in (sec.get("groups") or {}).items():
        g = g or {}
        unknown = set(g) - {"what", "nets", "ports"}
        if unknown:
            raise FlowError(f"{who}sensitivity group {name}: unknown keys {sorted(unknown)}")
        if not g.get("nets") and not g.get("ports"):
            raise FlowError(f"{who}sensitivity group {name} names no nets and no ports")
        groups[name] = Group(name, str(g.get("what", name)), tuple(str(n) for n in g.get("nets") or ()),
                             tuple(str(p) for p in g.get("ports") or ()))
    if not groups:
        raise FlowError(f"{who}sensitivity names no groups")
    out = Settings(benches, groups)
    for v in sec.get("variants") or []:
        if not isinstance(v, dict) or not v.get("name"):
            raise FlowError(f"{who}a sensitivity variant without a name: {v}")
        var = Variant(slug=str(v["name"]), label=str(v.get("what", v["name"])),
                      short_r=_group_list(v.get("short_r"), groups, who),
                      remove_c=_group_list(v.get("remove_c"), groups, who))
        if not var.short_r and not var.remove_c:
            raise FlowError(f"{who}sensitivity variant {var.slug} shorts no R and removes no C")
        out.variants.append(var)
    return out


def _group_list(value, groups: dict[str, Group], who: str = "") -> tuple[str, ...] | str:
    if value in (None, "", []):
        return ()
    if value == ALL:
        return ALL
    names = [value] if isinstance(value, str) else list(value)
    for n in names:
        if n not in groups:
            raise FlowError(f"{who}no sensitivity group '{n}' (groups: {', '.join(groups)})")
    return tuple(names)


def variants(s: Settings) -> list[Variant]:
    """Every variant the stage runs, in table order: the schematic and the extracted view as
    they are, each group alone with its R shorted and with its C removed, the block's
    cumulative variants, every wiring R shorted, every wiring C removed."""
    out = [Variant("schematic", "schematic", source="schematic"), Variant("extracted", "extracted (as signed off)")]
    for g in s.groups.values():
        out.append(Variant(f"{g.name}_r", f"{g.what}: R shorted", short_r=(g.name,)))
        out.append(Variant(f"{g.name}_c", f"{g.what}: C removed", remove_c=(g.name,)))
    out += s.variants
    out.append(Variant("all_r", "every wiring R shorted", short_r=ALL))
    out.append(Variant("all_c", "every wiring C removed", remove_c=ALL))
    slugs = [v.slug for v in out]
    dup = sorted({x for x in slugs if slugs.count(x) > 1})
    if dup:
        raise FlowError(f"sensitivity variants named twice: {dup}")
    return out


# ------------------------------------------------------------ the netlist
@dataclass
class Selection:
    group: str
    resistors: set[int]     # line indexes of its R elements
    nodes: set[str]         # the nodes its capacitors are found on
    nets: list[str]         # the net names it matched (report)


class Wiring:
    """The wiring of an extracted netlist (pex.wiring_elements, pex.resistor_networks) and the
    variants of it.  Lines not changed stay byte for byte as they were."""

    def __init__(self, text: str) -> None:
        self.text = text
        self.lines = text.splitlines(keepends=True)
        self.elements = pex.wiring_elements(text)
        self.find = pex.resistor_networks(text)
        self.labels: dict[str, set[str]] = {}      # network root -> every net name on it
        self.members: dict[str, set[str]] = {}     # network root -> its nodes
        for _, _, a, b in self.elements:
            for n in (a, b):
                r = self.find(n)
                self.labels.setdefault(r, set()).update(pex._net_of(n).split("|"))
                self.members.setdefault(r, set()).add(n)

    def select(self, g: Group) -> Selection:
        roots, nets = set(), []
        for name in g.nets:
            hit = {r for r, labels in self.labels.items() if any(fnmatchcase(x, name) for x in labels)}
            if not hit:
                raise FlowError(f"sensitivity group '{g.name}': the extracted netlist has no net '{name}'")
            roots |= hit
            nets += sorted({x for r in hit for x in self.labels[r] if fnmatchcase(x, name)})
        nodes = set().union(*(self.members[r] for r in roots)) if roots else set()
        res = {i for i, k, a, _ in self.elements if k == "R" and self.find(a) in roots}
        for port in g.ports:
            if port not in self.members.get(self.find(port), ()):
                raise FlowError(f"sensitivity group '{g.name}': the extracted netlist has no node '{port}'")
            nodes.add(port)
            res |= {i for i, k, a, b in self.elements if k == "R" and port in (a, b)}
            nets.append(port)
        return Selection(g.name, res, nodes, nets)

    def capacitors(self, nodes: set[str]) -> set[int]:
        return {i for i, k, a, b in self.elements if k == "C" and (a in nodes or b in nodes)}

    def variant(self, short_r: list[Selection] | str = (), remove_c: list[Selection] | str = (),
                note: str = "") -> tuple[str, dict]:
        """The netlist with the resistors of `short_r` set to 1 mohm and the capacitors on the
        nodes of `remove_c` deleted (ALL: every one).  Returns (text, what changed)."""
        if short_r == ALL:
            shorted = {i for i, k, _, _ in self.elements if k == "R"}
        else:
            shorted = set().union(*(s.resistors for s in short_r)) if short_r else set()
        if remove_c == ALL:
            removed = {i for i, k, _, _ in self.elements if k == "C"}
        else:
            removed = self.capacitors(set().union(*(s.nodes for s in remove_c))) if remove_c else set()
        out = []
        for i, ln in enumerate(self.lines):
            if i in removed:
                continue
            if i in shorted:
                body = ln.rstrip("\r\n")
                f = body.split()
                ln = " ".join([*f[:3], SHORT_R, *f[4:]]) + ln[len(body):]
            out.append(ln)
        c_f = sum(pex._si(self.lines[i].split()[3]) for i in removed)
        stats = {"r_shorted": len(shorted), "c_removed": len(removed), "c_removed_fF": round(c_f * 1e15, 3)}
        if shorted or removed:
            out.insert(0, f"* sensitivity variant{': ' + note if note else ''}: {len(shorted)} wiring R set to "
                          f"{SHORT_R}ohm, {len(removed)} wiring C ({c_f * 1e15:.4g} fF) removed\n")
        return "".join(out), stats


def resolve(wiring: Wiring, s: Settings) -> dict[str, Selection]:
    """Every group's wiring in this netlist, all of them before anything is written or run: a
    net or port the netlist lacks stops here, in one line."""
    return {name: wiring.select(g) for name, g in s.groups.items()}


def write_variant(wiring: Wiring, selections: dict[str, Selection], v: Variant) -> tuple[str, dict]:
    """The variant's netlist text and what it changed."""
    def pick(names):
        if names == ALL:
            return ALL
        missing = [n for n in names if n not in selections]
        if missing:
            raise FlowError(f"no sensitivity group {missing} (groups: {', '.join(selections)})")
        return [selections[n] for n in names]
    return wiring.variant(pick(v.short_r), pick(v.remove_c), note=v.label)


# ---------------------------------------------------------------- the table
def share(schematic: float | None, extracted: float | None, value: float | None) -> float | None:
    """How much of the schematic-to-extracted shift a variant takes back, in percent: 0 when it
    stays at the extracted figure, 100 at the schematic's.  None when a figure is missing or
    the shift is under 0.5 % of the schematic's figure (a share of no shift means nothing)."""
    if schematic is None or extracted is None or value is None:
        return None
    shift = schematic - extracted
    if abs(shift) <= 0.005 * abs(schematic) or shift == 0:
        return None
    return 100.0 * (value - extracted) / shift


def _columns(s: Settings, units: dict) -> list[tuple[str, str, str, str]]:
    """(bench, quantity, row, unit) of every figure, in block.yaml order."""
    return [(b, q, str(row), units.get((b, q), "")) for b, spec in s.benches.items()
            for q, row in spec["figures"].items()]


def figure_units(block: str, s: Settings) -> tuple[dict, dict]:
    """(unit, display name) of every figure, from the block's CACE datasheet."""
    ds = yaml.safe_load((block_dir(block) / "cace" / f"{block}.yaml").read_text())
    units, names = {}, {}
    for b, spec in s.benches.items():
        for q in spec["figures"]:
            d = ((ds["parameters"].get(b) or {}).get("spec") or {}).get(q)
            if d is None:
                raise FlowError(f"{block}: sensitivity figure {q}: the CACE datasheet's {b} has no such quantity")
            units[(b, q)], names[(b, q)] = d.get("unit", ""), d.get("display", q)
    return units, names


def table(s: Settings, rows: list[dict], units: dict, names: dict | None = None) -> list[str]:
    cols = _columns(s, units)
    by = {r["slug"]: r for r in rows}
    ref, ext = by.get("schematic", {}).get("figures", {}), by.get("extracted", {}).get("figures", {})
    head = "| variant | wiring changed | " + " | ".join(
        f"{(names or {}).get((b, q), q)} ({u}; {row}, {b} {s.benches[b]['point']})" for b, q, row, u in cols) + " |"
    out = [head, "|" + "---|" * (2 + len(cols))]
    for r in rows:
        changed = "-" if r["source"] == "schematic" else ", ".join(
            x for x in (f"{r['stats']['r_shorted']} R shorted" if r["stats"].get("r_shorted") else "",
                        f"{r['stats']['c_removed']} C removed ({r['stats']['c_removed_fF']:.4g} fF)"
                        if r["stats"].get("c_removed") else "") if x) or "none"
        cells = []
        for b, q, _, _ in cols:
            key = f"{b} {q}"
            v = r["figures"].get(key)
            if v is None:
                cells.append("failed" if r.get("errors", {}).get(b) else "-")
                continue
            sh = share(ref.get(key), ext.get(key), v) if r["slug"] not in ("schematic", "extracted") else None
            cells.append(f"{v:.4g}" + (f" ({sh:+.0f} %)" if sh is not None else ""))
        out.append(f"| {r['label']} | {changed} | " + " | ".join(cells) + " |")
    return out


# ------------------------------------------------------------------ running
def _point(spec: dict) -> str:
    c = spec.get("conditions") or {}
    return " ".join([*(str(x) for x in c.get("corner", [])), *(f"{float(x):g} V" for x in c.get("vdd", []))])


def run(block: str, only: list[str] | None = None, ideal_feeds: bool = False, jobs: int = 2,
        datasheet_page: bool = True, benches: list[str] | None = None) -> dict:
    """Every variant (or those named in `only`, the two references always) on every bench of
    block.yaml `sensitivity` (or those in `benches`), at most `jobs` simulations at once.  The
    whole table, with the feeds as signed off, goes to build/<b>/results/sensitivity.json and
    the DATASHEET section; a part of it, or one with the ideal feeds (a diagnostic), only to
    results/sensitivity_<what>.json.  FlowError when a run failed (after the table is written
    with what did run)."""
    from . import flow, results
    from . import datasheet as ds_mod
    cfg = flow.config(block)
    s = settings(cfg, block)
    # the sources the table is measured on, taken before it runs (its DATASHEET section's stamp)
    stamp = ds_mod.sources_stamp(block)
    if benches:
        bad = [b for b in benches if b not in s.benches]
        if bad:
            raise FlowError(f"{block}: no sensitivity bench {bad} (benches: {', '.join(s.benches)})")
        s.benches = {b: spec for b, spec in s.benches.items() if b in benches}
    for b in s.benches.values():
        b["point"] = _point(b)
    complete = not only and not benches and not ideal_feeds
    tag = "".join(f"_{x}" for x, on in (("ideal_feeds", ideal_feeds), ("partial", bool(only or benches))) if on)
    p = flow.paths(block)
    if not p["pex_spice"].is_file():
        raise FlowError(f"{block}: no extracted netlist {p['pex_spice']}: run the pex stage first")
    wiring = Wiring(p["pex_spice"].read_text())
    todo = variants(s)
    if only:
        known = {v.slug for v in todo}
        bad = [o for o in only if o not in known]
        if bad:
            raise FlowError(f"{block}: no sensitivity variant {bad} (variants: {', '.join(sorted(known))})")
        todo = [v for v in todo if v.slug in ("schematic", "extracted") or v.slug in only]
    selections = resolve(wiring, s)
    units, names = figure_units(block, s)
    # the feeding blocks' netlists are resolved once, here (their views lock), and the same
    # feed goes to every run, the schematic reference's included: the shift in the table is
    # then this block's wiring alone, not its feeder's extraction as well
    fed = flow.feeds(block, "pex", ideal=ideal_feeds)
    feed_note = ("the ideal stand-ins of block.yaml feeds" if ideal_feeds else
                 ", ".join(f"{c} from the {f['block']} block's extracted view"
                           for c, f in (cfg.get("feeds") or {}).items()))
    feed_note = f"{feed_note} in every row, the schematic's included" if feed_note else "nothing fed by another block"
    rows: list[dict] = []
    jobs_todo = []
    for v in todo:
        row = {"slug": v.slug, "label": v.label, "source": v.source, "short_r": list(v.short_r) if v.short_r != ALL else ALL,
               "remove_c": list(v.remove_c) if v.remove_c != ALL else ALL, "stats": {}, "figures": {},
               "seconds": {}, "errors": {}}
        rows.append(row)
        text = None
        if v.source == "pex":
            text, row["stats"] = write_variant(wiring, selections, v)
        for bench, spec in s.benches.items():
            jobs_todo.append((row, v, bench, spec, text))
    # block.yaml lists the slow bench first; the extracted runs before the schematic's (several
    # times faster), so that the workers finish together
    order = list(s.benches)
    jobs_todo.sort(key=lambda j: (order.index(j[2]), j[1].source == "schematic"))

    def one(job):
        row, v, bench, spec, text = job
        name = f"sensitivity{'_ideal_feeds' if ideal_feeds else ''}/{v.slug}/{bench}"
        pv = flow.view_variant(block, name, with_pex=v.source == "pex")
        if text is not None:
            pv["pex_spice"].write_text(text)
        t = time.time()
        try:
            res = flow.sim(block, v.source, short=False, variant=name, sections=[bench],
                           only={bench: spec.get("conditions") or {}},
                           # the feeds as above; the bench settings of the row's own netlist
                           # (block.yaml source_conditions, e.g. the pushing window)
                           conditions={**flow.bench_conditions(block, v.source, ideal=ideal_feeds), **fed,
                                       **{k: str(x) for k, x in (spec.get("defaults") or {}).items()}})
            got = {m.quantity: m.value for m in results.load(res) if m.parameter == bench}
            for q in spec["figures"]:
                if got.get(q) is None:
                    row["errors"][bench] = f"{q} returned nothing"
                else:
                    row["figures"][f"{bench} {q}"] = results.to_unit(got[q], units[(bench, q)]) \
                        if units[(bench, q)] else got[q]
        except FlowError as exc:
            row["errors"][bench] = str(exc)[:300]
        row["seconds"][bench] = round(time.time() - t)
        flow.log(f"{block}: sensitivity {v.slug} {bench}: {row['seconds'][bench]} s, "
                 + (", ".join(f"{k.split()[1]} {x:.4g}" for k, x in row["figures"].items() if k.startswith(bench))
                    or f"failed: {row['errors'].get(bench)}"))

    t0 = time.time()
    workers = max(1, min(jobs, len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, jobs_todo))
    wall = round(time.time() - t0)
    lines = table(s, rows, units, names)
    out = {"block": block, "sources": stamp, "feeds": feed_note, "short_r_value": SHORT_R, "wall_seconds": wall, "jobs": workers,
           "benches": {b: {k: v for k, v in spec.items()} for b, spec in s.benches.items()},
           "groups": {g: {"what": s.groups[g].what, "nets": sel.nets, "resistors": len(sel.resistors),
                          "capacitors": len(wiring.capacitors(sel.nodes))} for g, sel in selections.items()},
           "variants": rows, "table": lines}
    dst = p["build"] / "results" / f"sensitivity{tag}.json"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(json.dumps(out, indent=1))
    flow.log(f"{block}: sensitivity table ({wall} s) -> {dst}")
    print("\n".join(lines))
    if datasheet_page and complete:
        page = section(block, s, out)
        if not ds_mod.replace_section(block, SECTION, page, stamp=stamp):
            flow.log(f"{block}: DATASHEET.md has no {SECTION} markers; the table is only in {dst}")
    failed = [f"{r['slug']} {b}: {e}" for r in rows for b, e in r["errors"].items()]
    if failed:
        raise FlowError(f"{block}: sensitivity runs failed: {'; '.join(failed[:3])}")
    return out


def rewrite(block: str) -> Path:
    """The DATASHEET section and the table in build/<b>/results/sensitivity.json rebuilt from
    the figures that file holds (no simulation): after a change of the table's form."""
    from . import flow
    from . import datasheet as ds_mod
    dst = flow.paths(block)["build"] / "results" / "sensitivity.json"
    if not dst.is_file():
        raise FlowError(f"{block}: no {dst}: run the sensitivity stage first")
    out = json.loads(dst.read_text())
    s = settings(flow.config(block), block)
    for b in s.benches.values():
        b["point"] = _point(b)
    units, names = figure_units(block, s)
    out["table"] = table(s, out["variants"], units, names)
    dst.write_text(json.dumps(out, indent=1))
    if not out.get("sources"):
        raise FlowError(f"{block}: {dst} records no sources stamp (measured before stamps were kept): "
                        "rerun the sensitivity stage")
    if not ds_mod.replace_section(block, SECTION, section(block, s, out), stamp=out["sources"]):
        raise FlowError(f"{block}: DATASHEET.md has no {SECTION} markers")
    return dst


def section(block: str, s: Settings, out: dict) -> list[str]:
    groups = ["| group | wiring | nets (as the extracted netlist names them) | R | C on its nodes |",
              "|---|---|---|---|---|"]
    for g, d in out["groups"].items():
        nets = ", ".join(d["nets"][:8]) + (f" ... ({len(d['nets'])} in all)" if len(d["nets"]) > 8 else "")
        groups.append(f"| {g} | {d['what']} | {nets} | {d['resistors']} | {d['capacitors']} |")
    benches = "; ".join(
        f"{b} at {spec['point']}" + (f" with {', '.join(f'{k} = {x}' for k, x in spec['defaults'].items())}"
                                     if spec.get("defaults") else "") for b, spec in s.benches.items())
    secs = [x for r in out["variants"] for x in r["seconds"].values()]
    return [f"`python -m bospur.sensitivity --block {block}` (`make signoff`): the extracted view with the "
            f"wiring R of each net group shorted ({SHORT_R}ohm, its C kept) and, separately, its wiring C "
            f"removed (R kept); {benches}; {out['feeds']}.  In brackets: the share of the schematic-to-extracted shift the variant takes back "
            "(100 % = back at the schematic's figure; none where the shift is under 0.5 %).  "
            f"{len(secs)} bench runs, {sum(secs) / 60:.1f} min of simulation, {out['wall_seconds'] / 60:.1f} min "
            f"wall at {out['jobs']} at a time.", "", *out["table"], "", *groups]


# ----------------------------------------------------------------------- CLI
def main(argv: list[str] | None = None) -> int:
    from .env import require_pdk
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", required=True)
    ap.add_argument("--variants", help="comma-separated variant names (default: all; the references always run)")
    ap.add_argument("--ideal-feeds", action="store_true", help="the ideal stand-ins of block.yaml feeds (diagnostic)")
    ap.add_argument("--jobs", type=int, default=2, help="simulations at once (at most the cores this process may use)")
    ap.add_argument("--benches", help="comma-separated benches of block.yaml sensitivity (default: all)")
    ap.add_argument("--no-datasheet", action="store_true", help="leave DATASHEET.md as it is (only the whole table "
                    "with the signed-off feeds is ever written there)")
    ap.add_argument("--from-results", action="store_true",
                    help="rebuild the DATASHEET section from results/sensitivity.json (no simulation)")
    ap.add_argument("--write", metavar="VARIANT", help="only write this variant's netlist (to --out); no simulation")
    ap.add_argument("--short-r", help="with --write: an ad-hoc variant, these groups' R shorted (comma-separated, or all)")
    ap.add_argument("--remove-c", help="with --write: an ad-hoc variant, these groups' C removed (comma-separated, or all)")
    ap.add_argument("--netlist", type=Path, help="with --write: the extracted netlist (default: the block's)")
    ap.add_argument("--config", type=Path, help="the YAML holding the sensitivity section (default: the block's block.yaml)")
    ap.add_argument("--out", type=Path, help="with --write: where the variant's netlist goes")
    a = ap.parse_args(argv)
    if a.write or a.short_r or a.remove_c:
        cfg = read_yaml(a.config or block_dir(a.block) / "block.yaml", "sensitivity settings")
        s = settings(cfg, a.block)
        if a.short_r or a.remove_c:
            split = lambda x: ALL if x == ALL else tuple(y for y in (x or "").split(",") if y)
            v = Variant(a.write or "adhoc", a.write or "ad-hoc", _group_list(split(a.short_r), s.groups),
                        _group_list(split(a.remove_c), s.groups))
        else:
            known = {x.slug: x for x in variants(s)}
            if a.write not in known:
                raise FlowError(f"{a.block}: no sensitivity variant '{a.write}' (variants: {', '.join(sorted(known))})")
            v = known[a.write]
        net = a.netlist or BUILD / a.block / "netlist" / "pex" / f"{a.block}.spice"
        if not net.is_file():
            raise FlowError(f"no extracted netlist {net}")
        wiring = Wiring(net.read_text())
        text, stats = write_variant(wiring, resolve(wiring, s), v)
        if a.out:
            a.out.write_text(text)
        print(json.dumps({"variant": v.slug, **stats}))
        return 0
    if a.from_results:
        print(rewrite(a.block))
        return 0
    require_pdk()
    run(a.block, only=[x for x in (a.variants or "").split(",") if x] or None, ideal_feeds=a.ideal_feeds,
        jobs=a.jobs, datasheet_page=not a.no_datasheet,
        benches=[x for x in (a.benches or "").split(",") if x] or None)
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
