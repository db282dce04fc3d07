"""spec/open.yaml: the one list of what is not yet met or not yet built.

Two kinds of entry, one list:
- `open`: a figure that fails its limit (or is measured at fewer points than its row's
  conditions name), with where, what was measured, why, and the plan.  The spec check marks a
  listed failure OPEN; it FAILS on a failure that is not listed, and on a listed figure that
  now passes (STALE).
- `not_built`: an item of spec/inventory.yaml (part, view, row, fault, bench, phase 2) whose
  evidence is not found, with its plan.  The spec check FAILS on an item without evidence that
  is not listed ("claimed built without evidence") and on a listed item that has its evidence.
`make test` prints the list at its end whatever else happened.  `make release` refuses while
it holds an item not built, or a figure without an `analysis` (why it is out of reach, with
numbers), three or more recorded `attempts` and the `best` figure reached.

    python -m bospur.openlist            print the list (exit 0)
    python -m bospur.openlist --empty    exit 1 if the list holds anything (release gate)
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import inventory as invmod
from . import spec as specmod
from .env import BUILD, OPEN_FILE, ROOT, FlowError, read_yaml, run_main

FIELDS = ("row", "check", "netlist", "where", "measured", "limit", "why", "plan")
NETLISTS = ("schematic", "pex")
MIN_ATTEMPTS = 3


@dataclass(frozen=True)
class Entry:
    row: str
    check: str
    netlist: str
    where: str
    measured: str
    limit: str
    why: str
    plan: str
    analysis: str = ""                       # why the figure is out of reach, with numbers
    attempts: tuple[tuple[str, str], ...] = ()   # (what was tried, the figure it gave)
    best: str = ""                           # the best figure any attempt reached
    # the worst value make test's short form measures for it, in the check's unit: the spec
    # check fails the entry when CI's figure moves off it (bospur.check.OPEN_DRIFT_COUNTS)
    ci_worst: float | None = None
    # the points (corner, VDD, MC seed or None) where make test's short form misses the limit:
    # the spec check fails the entry when CI misses it at any other point (a regression where it
    # was met, which the worst alone does not show while it stays above the listed worst) or
    # meets it at one of these (the list no longer says what CI measures)
    ci_failing: tuple[tuple[str, float, int | None], ...] = ()

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.row, self.check, self.netlist)

    @property
    def out_of_reach(self) -> bool:
        """Proven out of reach: an analysis, three recorded attempts and the best figure.  Such
        a figure stays printed as unmet; only it may stand on the list at a release."""
        return bool(self.analysis) and len(self.attempts) >= MIN_ATTEMPTS and bool(self.best)


@dataclass(frozen=True)
class NotBuilt:
    item: str
    plan: str
    why: str = ""


@dataclass
class OpenList:
    figures: list[Entry] = field(default_factory=list)
    not_built: list[NotBuilt] = field(default_factory=list)

    def listed_items(self) -> set[str]:
        return {n.item for n in self.not_built}


def _text(x) -> str:
    return " ".join(str(x).split())


def _ci_worst(it: dict) -> float | None:
    v = it.get("ci_worst")
    if v is None:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise FlowError(f"open list entry {it.get('row')}/{it.get('check')}: ci_worst must be a number in the "
                        f"check's unit (got {v!r})")
    return float(v)


def _ci_failing(it: dict) -> tuple[tuple[str, float, int | None], ...]:
    """The entry's `ci_failing`: a list of points written as the spec check prints them,
    'corner vddV' or 'mc vddV seed N'."""
    pts = it.get("ci_failing") or []
    name = f"open list entry {it.get('row')}/{it.get('check')}"
    if not isinstance(pts, list):
        raise FlowError(f"{name}: ci_failing must be a list of points ('ss 1.32V', 'mc 1.055V seed 12349')")
    out = []
    for p in pts:
        parts = str(p).split()
        try:
            if len(parts) not in (2, 4) or not parts[1].endswith("V") or (len(parts) == 4 and parts[2] != "seed"):
                raise ValueError
            out.append((parts[0], float(parts[1][:-1]), int(parts[3]) if len(parts) == 4 else None))
        except ValueError:
            raise FlowError(f"{name}: ci_failing point '{p}' is not 'corner vddV' or 'mc vddV seed N'") from None
    if len(set(out)) != len(out):
        raise FlowError(f"{name}: ci_failing names a point twice")
    return tuple(out)


def load(path: Path = OPEN_FILE, spec: specmod.Spec | None = None,
         inventory: invmod.Inventory | None = None) -> OpenList:
    """The list, validated: every field given, each figure's row and check exist, each item is
    one of the inventory's, nothing listed twice."""
    spec = spec or specmod.load()
    inv = inventory or invmod.load(spec=spec)
    data = read_yaml(path, "open list") or {}
    if not isinstance(data, dict):
        raise FlowError(f"open list {path} is not a mapping")
    items = data.get("open") or []
    if not isinstance(items, list):
        raise FlowError(f"open list {path}: 'open' is not a list")
    out = OpenList()
    seen: set = set()
    for i, it in enumerate(items):
        if not isinstance(it, dict):
            raise FlowError(f"open list entry #{i + 1} is not a mapping")
        missing = [f for f in FIELDS if not str(it.get(f, "")).strip()]
        if missing:
            raise FlowError(f"open list entry #{i + 1} ({it.get('row', '?')}): no {', '.join(missing)}")
        attempts = it.get("attempts") or []
        if not isinstance(attempts, list) or not all(
                isinstance(a, dict) and str(a.get("what", "")).strip() and str(a.get("figure", "")).strip()
                for a in attempts):
            raise FlowError(f"open list entry {it['row']}/{it['check']}: each attempt needs 'what' and 'figure'")
        e = Entry(**{f: _text(it[f]) for f in FIELDS}, analysis=_text(it.get("analysis", "")),
                  attempts=tuple((_text(a["what"]), _text(a["figure"])) for a in attempts),
                  best=_text(it.get("best", "")), ci_worst=_ci_worst(it),
                  ci_failing=_ci_failing(it))
        row = spec.row(e.row)  # FlowError names an unknown row
        if e.check not in {c.quantity for c in row.checks}:
            raise FlowError(f"open list entry {e.row}/{e.check}: row {e.row} has no check '{e.check}'")
        if e.netlist not in NETLISTS:
            raise FlowError(f"open list entry {e.row}/{e.check}: netlist '{e.netlist}' is not one of {list(NETLISTS)}")
        if e.key in seen:
            raise FlowError(f"open list entry {e.row}/{e.check}/{e.netlist} appears twice")
        seen.add(e.key)
        out.figures.append(e)
    nb = data.get("not_built") or []
    if not isinstance(nb, list):
        raise FlowError(f"open list {path}: 'not_built' is not a list")
    known = inv.ids()
    for i, it in enumerate(nb):
        if not isinstance(it, dict) or not str(it.get("item", "")).strip() or not str(it.get("plan", "")).strip():
            raise FlowError(f"open list not_built entry #{i + 1}: needs an item and a plan")
        n = NotBuilt(_text(it["item"]), _text(it["plan"]), _text(it.get("why", "")))
        if n.item not in known:
            raise FlowError(f"open list not_built entry '{n.item}' is not an item of spec/inventory.yaml")
        if n.item in seen:
            raise FlowError(f"open list not_built entry '{n.item}' appears twice")
        seen.add(n.item)
        out.not_built.append(n)
    return out


# ------------------------------------------------------------ items vs list
@dataclass(frozen=True)
class ItemState:
    item: str
    state: str          # "built" | "not built" (listed) | "NOT LISTED" | "STALE"
    detail: str         # what it lacks, or why it is stale


def item_states(inv: invmod.Inventory, lacks: dict[str, list[str]], lst: OpenList) -> list[ItemState]:
    """Each inventory item against the list.  A part listed whole (part/<b>) stands for all its
    views, and is stale once any of them is built."""
    listed = lst.listed_items()
    out = []
    for part in inv.parts:
        if f"part/{part}" in listed:
            built = [v.id for v in inv.views_of(part) if not lacks[v.id]]
            out.append(ItemState(f"part/{part}", "STALE" if built else "not built",
                                 f"listed whole, yet {', '.join(built)} built: list its missing views instead"
                                 if built else "every view"))
    for it in inv.items:
        whole = it.kind == "view" and f"part/{it.id.split('/')[1]}" in listed
        miss = lacks[it.id]
        if whole:
            continue
        if it.id in listed:
            out.append(ItemState(it.id, "not built" if miss else "STALE",
                                 "; ".join(miss) if miss else "listed in spec/open.yaml, yet its evidence is all there"))
        elif miss:
            out.append(ItemState(it.id, "NOT LISTED", "; ".join(miss)))
        else:
            out.append(ItemState(it.id, "built", ""))
    return out


def render(lst: OpenList, states: list[ItemState] | None = None, what: dict[str, str] | None = None) -> str:
    """The printed list: figures not met (with why and plan), then every item not built, one line
    each with its plan; items without evidence that the list lacks, or that it lists stale."""
    states = states or []
    plan = {n.item: n.plan for n in lst.not_built}
    why = {n.item: n.why for n in lst.not_built}
    nb = [s for s in states if s.state == "not built"]
    bad = [s for s in states if s.state in ("NOT LISTED", "STALE")]
    n_nb = len(nb) if states else len(lst.not_built)
    if not lst.figures and not n_nb and not bad:
        return "Open list (spec/open.yaml): empty: every item of the brief is built and every figure meets its limit."
    out = [f"Open list (spec/open.yaml): {len(lst.figures)} figure(s) not yet met, {n_nb} item(s) of the brief "
           f"not built; no release while it holds a row"]
    if lst.figures:
        out.append("Figures not met:")
    for e in lst.figures:
        out.append(f"  {e.row} {e.check} ({e.netlist}) at {e.where}: {e.measured} against {e.limit}")
        out.append(f"      why:  {e.why}")
        out.append(f"      plan: {e.plan}")
        if e.out_of_reach:
            out.append(f"      out of reach ({len(e.attempts)} attempts, analysis recorded): best {e.best}")
    if n_nb:
        out.append("Not built (spec/inventory.yaml):")
    for s in nb if states else [ItemState(n.item, "not built", "") for n in lst.not_built]:
        label = (what or {}).get(s.item, "")
        out.append(f"  {s.item}: not built" + (f" ({label})" if label else "")
                   + (f"; why: {why[s.item]}" if why.get(s.item) else "") + f"; plan: {plan.get(s.item, '-')}")
    for s in bad:
        out.append(f"  {s.item}: {s.state}: {s.detail}")
    return "\n".join(out)


def what_of(inv: invmod.Inventory) -> dict[str, str]:
    """Short text per item id for the printed list."""
    out = {f"part/{p}": b for p, b in inv.parts.items()}
    out.update({i.id: i.what for i in inv.items})
    return {k: (v if len(v) <= 72 else v[:69] + "...") for k, v in out.items()}


def current(path: Path = OPEN_FILE, build: Path = BUILD, root: Path = ROOT):
    """(list, item states, inventory) of this checkout and its build."""
    spec = specmod.load()
    inv = invmod.load(spec=spec)
    lst = load(path, spec, inv)
    return lst, item_states(inv, invmod.evaluate(inv, build, root), lst), inv


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", type=Path, default=OPEN_FILE)
    ap.add_argument("--results-dir", type=Path, default=BUILD, help="the build whose evidence is read")
    ap.add_argument("--empty", action="store_true", help="exit 1 while the list holds a row")
    a = ap.parse_args(argv)
    lst, states, inv = current(a.file, a.results_dir)
    print(render(lst, states, what_of(inv)))
    if a.empty:
        unbuilt = [s for s in states if s.state != "built"]
        if unbuilt or lst.figures:
            print(f"not empty: {len(lst.figures)} figure(s) not met and {len(unbuilt)} item(s) not built",
                  file=sys.stderr)
            return 1
    return 0


def release_blockers(lst: OpenList, states: list[ItemState]) -> list[str]:
    """Why a release may not be cut: every item not built (or unlisted, or stale), and every
    figure not met that is not proven out of reach (analysis, three attempts, best figure)."""
    out = [f"{s.item} ({s.state})" for s in states if s.state != "built"]
    out += [f"{e.row} {e.check} ({e.netlist}) not met" + (
        f", {len(e.attempts)} attempt(s) recorded" if e.attempts else "") for e in lst.figures if not e.out_of_reach]
    return out


if __name__ == "__main__":
    run_main(lambda: main())
