"""The specification table (spec/spec.yaml): load, validate, look up limits.

Every limit lives once, in spec/spec.yaml.  A malformed file is refused with a
one-line error that names the row.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path


from .env import SPEC_FILE, FlowError, read_yaml

STATUSES = {"confirmed", "revised", "derived"}
RUNS = {"test", "signoff"}


@dataclass(frozen=True)
class Check:
    row: str
    quantity: str
    unit: str
    min: float | None
    max: float | None
    brief_figure: float | None
    # "test": measured by every `make test` (CI's short benches); "signoff": measured only by
    # `make signoff` (a bench too long for CI, e.g. the DCO's ripple transient), printed by
    # make test as not run there unless its results are present
    run: str = "test"

    def passes(self, value: float) -> bool:
        if value is None or not math.isfinite(value):
            return False
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def margin(self, value: float) -> float:
        """Distance to the nearest limit, positive inside (same unit)."""
        gaps = []
        if self.min is not None:
            gaps.append(value - self.min)
        if self.max is not None:
            gaps.append(self.max - value)
        return min(gaps)

    def limit_text(self) -> str:
        if self.min is not None and self.max is not None:
            return f"{self.min:g}..{self.max:g}"
        return f">= {self.min:g}" if self.min is not None else f"<= {self.max:g}"


@dataclass(frozen=True)
class Row:
    id: str
    name: str
    brief: str | None
    owner: str
    status: str
    reason: str
    conditions: str
    checks: tuple[Check, ...]


@dataclass(frozen=True)
class Spec:
    rows: tuple[Row, ...]
    conditions: dict

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise FlowError(f"spec has no row {row_id}")

    def check(self, row_id: str, quantity: str | None = None) -> Check:
        row = self.row(row_id)
        for c in row.checks:
            if quantity is None or c.quantity == quantity:
                return c
        raise FlowError(f"spec row {row_id} has no check '{quantity}'")

    def rows_of(self, owner: str) -> list[Row]:
        return [r for r in self.rows if r.owner == owner]


def _num(x, row_id: str, what: str) -> float | None:
    if x is None:
        return None
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise FlowError(f"spec row {row_id}: {what} is not a number ({x!r})")
    return float(x)


def load(path: Path = SPEC_FILE) -> Spec:
    data = read_yaml(path, "spec file")
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list):
        raise FlowError(f"spec file {path} has no 'rows' list")
    rows, seen = [], set()
    for i, r in enumerate(data["rows"]):
        rid = r.get("id") if isinstance(r, dict) else None
        if not rid:
            raise FlowError(f"spec row #{i + 1} has no id")
        if rid in seen:
            raise FlowError(f"spec row {rid} appears twice")
        seen.add(rid)
        for key in ("name", "owner", "status", "reason", "checks"):
            if key not in r:
                raise FlowError(f"spec row {rid} has no '{key}'")
        if r["status"] not in STATUSES:
            raise FlowError(f"spec row {rid}: status '{r['status']}' is not one of {sorted(STATUSES)}")
        if rid.startswith("R") and not r.get("brief"):
            raise FlowError(f"spec row {rid}: a brief row must quote the brief")
        if not isinstance(r["checks"], list) or not r["checks"]:
            raise FlowError(f"spec row {rid} has no checks")
        checks = []
        for c in r["checks"]:
            if not isinstance(c, dict) or "quantity" not in c or "unit" not in c:
                raise FlowError(f"spec row {rid}: a check lacks quantity or unit")
            lo = _num(c.get("min"), rid, "min")
            hi = _num(c.get("max"), rid, "max")
            if lo is None and hi is None:
                raise FlowError(f"spec row {rid}: check '{c['quantity']}' has neither min nor max")
            if lo is not None and hi is not None and lo > hi:
                raise FlowError(f"spec row {rid}: check '{c['quantity']}' has min > max")
            bf = _num(c.get("brief_figure"), rid, "brief_figure")
            if rid.startswith("R") and bf is None:
                raise FlowError(f"spec row {rid}: check '{c['quantity']}' lacks the brief's figure")
            if r["status"] == "confirmed" and bf is not None and bf not in (lo, hi):
                raise FlowError(f"spec row {rid}: confirmed, yet its limit differs from the brief's {bf:g}")
            run = c.get("run", "test")
            if run not in RUNS:
                raise FlowError(f"spec row {rid}: check '{c['quantity']}' run '{run}' is not one of {sorted(RUNS)}")
            checks.append(Check(rid, c["quantity"], c["unit"], lo, hi, bf, run))
        rows.append(Row(rid, r["name"], r.get("brief"), r["owner"], r["status"],
                        " ".join(str(r["reason"]).split()), r.get("conditions", ""), tuple(checks)))
    brief_rows = [r for r in rows if r.id.startswith("R")]
    if len(brief_rows) != 12:
        raise FlowError(f"spec has {len(brief_rows)} brief rows; the brief has 12 and every row stays")
    return Spec(tuple(rows), data.get("conditions", {}))
