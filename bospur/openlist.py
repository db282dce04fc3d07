"""spec/open.yaml: the one list of figures not yet met.

A figure that fails its limit is either on this list, with where it fails, by how much,
why, and what will fix it, or it fails the spec check.  A listed figure that now passes is
stale and fails the spec check too, so the list cannot drift from the measurements.
`make test` prints the list at its end whatever else happened; `make release` refuses
while it holds a row.

    python -m bospur.openlist            print the list (exit 0)
    python -m bospur.openlist --empty    exit 1 if the list holds a row (make release)
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spec as specmod
from .env import OPEN_FILE, FlowError, read_yaml, run_main

FIELDS = ("row", "check", "netlist", "where", "measured", "limit", "why", "plan")
NETLISTS = ("schematic", "pex")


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

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.row, self.check, self.netlist)


def load(path: Path = OPEN_FILE, spec: specmod.Spec | None = None) -> list[Entry]:
    """The list, validated against the spec table: every field given, the row and its check
    exist, the netlist is one the spec check judges, no figure listed twice."""
    spec = spec or specmod.load()
    data = read_yaml(path, "open list")
    items = (data or {}).get("open")
    if items is None:
        items = []
    if not isinstance(items, list):
        raise FlowError(f"open list {path}: 'open' is not a list")
    out, seen = [], set()
    for i, it in enumerate(items):
        if not isinstance(it, dict):
            raise FlowError(f"open list entry #{i + 1} is not a mapping")
        missing = [f for f in FIELDS if not str(it.get(f, "")).strip()]
        if missing:
            raise FlowError(f"open list entry #{i + 1} ({it.get('row', '?')}): no {', '.join(missing)}")
        e = Entry(**{f: " ".join(str(it[f]).split()) for f in FIELDS})
        row = spec.row(e.row)  # FlowError names an unknown row
        if e.check not in {c.quantity for c in row.checks}:
            raise FlowError(f"open list entry {e.row}/{e.check}: row {e.row} has no check '{e.check}'")
        if e.netlist not in NETLISTS:
            raise FlowError(f"open list entry {e.row}/{e.check}: netlist '{e.netlist}' is not one of {list(NETLISTS)}")
        if e.key in seen:
            raise FlowError(f"open list entry {e.row}/{e.check}/{e.netlist} appears twice")
        seen.add(e.key)
        out.append(e)
    return out


def render(entries: list[Entry]) -> str:
    if not entries:
        return "Open list (spec/open.yaml): empty: every figure of every built block meets its limit."
    lines = [f"Open list (spec/open.yaml): {len(entries)} figure(s) not yet met; no release while it holds a row"]
    for e in entries:
        lines.append(f"  {e.row} {e.check} ({e.netlist}) at {e.where}: {e.measured} against {e.limit}")
        lines.append(f"      why:  {e.why}")
        lines.append(f"      plan: {e.plan}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--file", type=Path, default=OPEN_FILE)
    ap.add_argument("--empty", action="store_true", help="exit 1 while the list holds a row")
    a = ap.parse_args(argv)
    entries = load(a.file)
    print(render(entries))
    if a.empty and entries:
        print(f"refused: the open list holds {len(entries)} row(s)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
