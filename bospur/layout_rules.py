"""Layout rules of our own: checks on a block's drawn shapes that the kit's DRC and LVS decks
cannot make, run beside them in the layout sign-off (bospur.flow.signoff_layout).

A block names the rules its layout must pass in block.yaml (`layout_rules: [spiral_continuity]`);
each rule is a function of (layout, top cell) returning the reasons it fails, none when it
passes.  The sign-off records {rule: "pass" | "fail: <reasons>"} in signoff.json
(`layout_rules`), the spec check prints it and fails on a failing rule, and a planted fault
with `catch: layout_rule` must fail the rules in its `expect` for its `reason`.

A rule that finds nothing to check fails ("no inductor in ..."): a check that cannot fail
proves nothing.

    python -m bospur.layout_rules --block dco              rules of block.yaml on build/dco/layout/dco.gds
    python -m bospur.layout_rules --gds X.gds --top T --rules spiral_continuity
"""
from __future__ import annotations

import argparse
from pathlib import Path
from typing import Callable

from .env import FlowError, run_main
from .layout import db, layer

# the inductor PCells' terminal labels (IND text, 27/25), in the order they are checked
INDUCTOR_TERMINALS = ("LA", "LB", "LC")
# the spiral's conductor stack; a terminal's pin lies on one of its metals
SPIRAL_METALS = ("TopMetal1", "TopMetal2")
SPIRAL_VIA = "TopVia2"


def _li(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    return ly.layer(*layer(name, purpose))


def _inductor_cells(ly: db.Layout, top: db.Cell) -> list[tuple[db.Cell, dict[str, db.DPoint]]]:
    """Cells under (and including) top that carry the kit inductor's terminal labels LA and LB
    on IND text as their own shapes: the inductor PCells (inductor2/inductor3), as drawn."""
    li_text = _li(ly, "IND", "text")
    out = []
    for ci in [top.cell_index(), *top.called_cells()]:
        cell = ly.cell(ci)
        labels = {s.dtext.string: s.dtext.position() for s in cell.shapes(li_text).each()
                  if s.is_text() and s.dtext.string in INDUCTOR_TERMINALS}
        if {"LA", "LB"} <= set(labels):
            out.append((cell, labels))
    return out


def spiral_continuity(ly: db.Layout, top: db.Cell) -> list[str]:
    """Every kit inductor under top conducts from LA to LB (and its centre tap LC, where it has
    one, reaches the winding) through its own drawn TopMetal1 / TopVia2 / TopMetal2 shapes,
    sub-cells included.  The kit's DRC and LVS merge TopMetal1/2 under the inductor marker, so
    neither sees a spiral whose via cuts or turns are cut; this rule reads the drawn shapes of
    the PCell's cell only (nothing of the block around it can join its turns)."""
    cells = _inductor_cells(ly, top)
    if not cells:
        return [f"no inductor (IND text labels LA and LB) in {top.name}"]
    reasons = []
    for cell, labels in cells:
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
        metal = {m: l2n.make_layer(_li(ly, m), m) for m in SPIRAL_METALS}
        via = l2n.make_layer(_li(ly, SPIRAL_VIA), SPIRAL_VIA)
        for region in (*metal.values(), via):
            l2n.connect(region)
        for region in metal.values():
            l2n.connect(region, via)
        l2n.extract_netlist()
        n_cuts = sum(1 for _ in cell.begin_shapes_rec(_li(ly, SPIRAL_VIA)).each())
        nets: dict[str, int] = {}
        opens = []
        for term, where in labels.items():
            # the terminal's metal: the pin shape (xx/2) under its label
            on = [m for m in SPIRAL_METALS
                  if any(s.shape().dbbox().transformed(s.dtrans()).contains(where)
                         for s in cell.begin_shapes_rec(_li(ly, m, "pin")).each())]
            net = l2n.probe_net(metal[on[0]], where) if on else None
            if net is None:
                reasons.append(f"{cell.name}: {term} has no {'/'.join(SPIRAL_METALS)} pin with metal under its label")
                continue
            nets[term] = net.cluster_id
        if "LA" in nets and "LB" in nets and nets["LA"] != nets["LB"]:
            opens.append("LA and LB not connected")
        if "LC" in nets and nets["LC"] not in (nets.get("LA"), nets.get("LB")):
            opens.append("LC connected to neither LA nor LB")
        if opens:
            reasons.append(f"{cell.name}: {', '.join(opens)} through its TopMetal1/TopVia2/TopMetal2 "
                           f"({n_cuts} TopVia2 cuts in the cell)")
    return reasons


RULES: dict[str, Callable[[db.Layout, db.Cell], list[str]]] = {
    "spiral_continuity": spiral_continuity,
}


def check(ly: db.Layout, top: db.Cell, rules: list[str]) -> dict[str, str]:
    """{rule: 'pass' | 'fail: <reasons>'} for each named rule."""
    unknown = [r for r in rules if r not in RULES]
    if unknown:
        raise FlowError(f"unknown layout rule(s) {unknown} (known: {sorted(RULES)})")
    out = {}
    for r in rules:
        reasons = RULES[r](ly, top)
        out[r] = "pass" if not reasons else "fail: " + "; ".join(reasons)
    return out


def run(gds: Path, top: str, rules: list[str]) -> dict[str, str]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise FlowError(f"{gds}: no top cell {top}")
    return check(ly, cell, rules)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", help="the block's rules (block.yaml) on its built GDS")
    ap.add_argument("--gds", type=Path)
    ap.add_argument("--top")
    ap.add_argument("--rules", nargs="*")
    a = ap.parse_args(argv)
    if a.block:
        from . import flow
        cfg = flow.config(a.block)
        gds, top, rules = a.gds or flow.paths(a.block)["gds"], cfg["top"], a.rules or cfg.get("layout_rules", [])
    elif a.gds and a.top and a.rules:
        gds, top, rules = a.gds, a.top, a.rules
    else:
        ap.error("give --block, or --gds, --top and --rules")
    res = run(gds, top, rules)
    for r, v in res.items():
        print(f"{r}: {v}")
    return 0 if all(v == "pass" for v in res.values()) else 1


if __name__ == "__main__":
    run_main(lambda: main())
