"""The specification table (spec/spec.yaml): load, validate, look up limits.

Every limit lives once, in spec/spec.yaml.  A malformed file is refused with a
one-line error that names the row.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path


from .env import (BRIEF_FILE, CORNERS_LIB, LIMITS_IN_FORCE_FILE, PDK_NAME, ROOT, SPEC_FILE, FlowError, pdk_root,
                  read_yaml)

STATUSES = {"confirmed", "revised", "derived"}
RUNS = {"test", "signoff"}
SOURCES = ("schematic", "pex")


@dataclass(frozen=True)
class Coverage:
    """Where a figure must be measured: every corner at every supply point, and every
    fixed-seed Monte Carlo sample when `mc`: the spec's monte_carlo samples at its vdd, or, for
    a check whose conditions say `mc: {samples: N, vdd: V}`, its own N samples at V (the seeds
    are always the spec's seed + 1..N)."""
    corners: tuple[str, ...]
    vdd: tuple[float, ...]
    mc: bool
    note: str = ""
    mc_samples: int | None = None     # None: the spec's monte_carlo.samples_signoff
    mc_vdd: float | None = None       # None: the spec's monte_carlo.vdd

    def text(self) -> str:
        mc = ""
        if self.mc:
            mc = ", MC" if self.mc_samples is None else f", MC {self.mc_samples} at {self.mc_vdd:g} V"
        return f"{'/'.join(self.corners)} at {', '.join(f'{v:g}' for v in self.vdd)} V{mc}"


@dataclass(frozen=True)
class Check:
    row: str
    quantity: str
    unit: str
    min: float | None
    max: float | None
    brief_figure: float | None
    # "test": measured by every `make test` (CI's short benches); "signoff": measured only by
    # `make signoff` (a bench too long for CI), printed by make test as not run there unless its
    # results are present.  Per netlist where the two differ: {schematic: test, pex: signoff}
    # (the DCO's ripple transient: minutes a point on the schematic, 11-13x that extracted).
    run: str | tuple[tuple[str, str], ...] = "test"
    # one count of the unit (spec least_count): the resolution the figure is judged at
    least_count: float = 0.0
    coverage: Coverage | None = None

    def run_for(self, source: str) -> str:
        """Where the figure on this netlist is measured: "test" or "signoff"."""
        return self.run if isinstance(self.run, str) else dict(self.run).get(source, "test")

    def counts(self, value: float) -> int:
        """The value in whole least counts (rounded): limits compare as integers, so a value
        on an inclusive limit passes whatever its float rounding."""
        return round(value / self.least_count)

    def passes(self, value: float) -> bool:
        if value is None or not math.isfinite(value):
            return False
        v = self.counts(value)
        return (self.min is None or v >= self.counts(self.min)) and \
            (self.max is None or v <= self.counts(self.max))

    def worst(self, values: list[float]) -> float:
        """The value nearest to failing: the least for a min limit, the greatest for a max
        limit, the one nearer its limit for a window.  Equal margins on the two sides of a
        window go to the lower value: the worst never depends on the order of the values."""
        return min(values, key=lambda v: (self.margin(v), v))

    def margin(self, value: float) -> float:
        """Distance to the nearest limit in whole least counts, positive inside (same unit)."""
        gaps = []
        if self.min is not None:
            gaps.append(self.counts(value) - self.counts(self.min))
        if self.max is not None:
            gaps.append(self.counts(self.max) - self.counts(value))
        return min(gaps) * self.least_count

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
    conditions: Coverage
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


def _a_number(x, where: str, what: str) -> float | None:
    """x as a float (None stays None); a bool or a non-number is refused naming where it stands."""
    if x is None:
        return None
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise FlowError(f"{where}: {what} is not a number ({x!r})")
    return float(x)


def _num(x, row_id: str, what: str) -> float | None:
    return _a_number(x, f"spec row {row_id}", what)


def _coverage(c, rid: str, conds: dict) -> Coverage:
    """A row's (or check's) `conditions`, held against the spec's own corner and supply lists."""
    if not isinstance(c, dict):
        raise FlowError(f"spec row {rid}: conditions must map corners, vdd, mc (got {c!r})")
    corners, vdd = c.get("corners"), c.get("vdd")
    if not isinstance(corners, list) or not corners or not set(corners) <= set(conds.get("corners", [])):
        raise FlowError(f"spec row {rid}: conditions corners {corners!r} are not a subset of {conds.get('corners')}")
    if not isinstance(vdd, list) or not vdd or not {float(v) for v in vdd} <= {float(v) for v in conds.get("vdd", [])}:
        raise FlowError(f"spec row {rid}: conditions vdd {vdd!r} are not a subset of {conds.get('vdd')}")
    mc, samples, mvdd = c.get("mc"), None, None
    if isinstance(mc, dict):
        # a check's own Monte Carlo: {samples: N, vdd: V}, V one of the spec's supplies
        samples, mvdd = mc.get("samples"), mc.get("vdd")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1 or set(mc) != {"samples", "vdd"}:
            raise FlowError(f"spec row {rid}: conditions mc must be true, false or {{samples: N >= 1, vdd: V}} (got {mc!r})")
        if isinstance(mvdd, bool) or not isinstance(mvdd, (int, float)) or \
                float(mvdd) not in {float(v) for v in conds.get("vdd", [])}:
            raise FlowError(f"spec row {rid}: conditions mc vdd {mvdd!r} is not one of {conds.get('vdd')}")
        mc, mvdd = True, float(mvdd)
    elif not isinstance(mc, bool):
        raise FlowError(f"spec row {rid}: conditions mc must be true or false")
    return Coverage(tuple(corners), tuple(float(v) for v in vdd), mc, " ".join(str(c.get("note", "")).split()),
                    samples, mvdd)


# ------------------------------------------------------------------------------ the brief
# The spec quotes the brief in ASCII; the brief writes these three signs in Unicode.
_ASCII = {"\u00b7": "*", "\u00b1": "+-", "\u00b2": "^2"}


def _ascii(text: str) -> str:
    for u, a in _ASCII.items():
        text = text.replace(u, a)
    return " ".join(text.split())


def brief_invariants(path: Path = BRIEF_FILE) -> list[str]:
    """The brief's table: its bullet lines under "These invariants hold", in its order, in ASCII."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"the brief {path} is missing (a verbatim copy of ../shared/BRIEF.md)") from None
    start = next((k for k, ln in enumerate(lines) if ln.startswith("These invariants hold")), None)
    if start is None:
        raise FlowError(f"the brief {path} has no table ('These invariants hold ...')")
    out = []
    for ln in lines[start + 1:]:
        if not ln.startswith("- "):
            break
        out.append(_ascii(ln[2:]))
    return out


def brief_figures(sentence: str, units: set[str]) -> list[tuple[float, str, str]]:
    """(value, unit, side) of every figure in one of `units` that a sentence of the brief states:
    "at most X" is a max, "at least X" a min, "A to B" a range (A the max the band's low edge
    must reach down to, B the min of its high edge), a bare figure ("toggles at 5.5 GHz") the
    least that must be reached (a min).  Figures in other units (the "25 mV" of a condition)
    are not limits of those checks and are skipped."""
    alts = "|".join(re.escape(u) for u in sorted(units, key=len, reverse=True))
    pat = re.compile(r"(?<![\w.])(?P<a>[-+]?\d+(?:\.\d+)?)(?:\s+to\s+(?P<b>[-+]?\d+(?:\.\d+)?))?"
                     r"\s*(?P<u>" + alts + r")(?![\w/^])")
    out, prev = [], 0
    for m in pat.finditer(sentence):
        before, prev = sentence[prev:m.start()], m.end()
        if m["b"] is not None:
            out += [(float(m["a"]), m["u"], "max"), (float(m["b"]), m["u"], "min")]
        else:
            out.append((float(m["a"]), m["u"], "max" if "at most" in before else "min"))
    return out


def _hold_to_brief(rows: list[Row], path: Path = BRIEF_FILE) -> None:
    """Each brief row quotes its line of the brief's table (in order), and each of its checks
    carries the figure that line states for its unit and side: an eased limit written together
    with an eased brief_figure fails here, against the brief itself."""
    lines = brief_invariants(path)
    brows = sorted((r for r in rows if r.id.startswith("R")), key=lambda r: r.id)
    if len(lines) != len(brows):
        raise FlowError(f"the brief's table has {len(lines)} lines, the spec {len(brows)} brief rows")
    for r, line in zip(brows, lines):
        if _ascii(r.brief or "") != line:
            raise FlowError(f"spec row {r.id}: its brief quote {r.brief!r} is not the brief's line: {line!r}")
        figs = brief_figures(line, {c.unit for c in r.checks})
        said = ", ".join(f"{side} {v:g} {u}" for v, u, side in figs) or "no figure"
        for c in r.checks:
            sides = {s for s in ("min", "max") if getattr(c, s) is not None}
            if not any(math.isclose(v, c.brief_figure, rel_tol=1e-9, abs_tol=1e-12) and u == c.unit and s in sides
                       for v, u, s in figs):
                raise FlowError(f"spec row {r.id}: check '{c.quantity}' gives the brief's figure as "
                                f"{c.brief_figure:g} {c.unit} ({'/'.join(sorted(sides))}); the brief says "
                                f"\"{line}\" ({said})")
        for v, u, s in figs:
            if not any(c.unit == u and getattr(c, s) is not None and math.isclose(v, c.brief_figure, rel_tol=1e-9)
                       for c in r.checks):
                raise FlowError(f"spec row {r.id}: no check carries the brief's {s} {v:g} {u} (\"{line}\")")


def brief_conditions(path: Path = BRIEF_FILE) -> dict:
    """The operating conditions the brief states, read from its own sentences: the supply
    ("VDD 1.2 V, swept 1.08 to 1.32 V"), the ripple ("Ripple is 50 mVpp", "The 50 MHz reference
    sets the ripple at f_ref/3, /6 or /12") and where the invariants hold ("at TT, SS and FF and
    over 40 fixed-seed Monte Carlo samples at 1.08 V minus the ripple trough")."""
    try:
        text = _ascii(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"the brief {path} is missing (a verbatim copy of ../shared/BRIEF.md)") from None
    pats = {
        "supply": r"VDD (\d+(?:\.\d+)?) V, swept (\d+(?:\.\d+)?) to (\d+(?:\.\d+)?) V",
        "ripple": r"Ripple is (\d+(?:\.\d+)?) mVpp",
        "reference": r"The (\d+(?:\.\d+)?) MHz reference sets the ripple at f_ref/(\d+)((?:, /\d+)*) or /(\d+)",
        "where": r"hold at ([A-Z]+(?:, [A-Z]+)*) and ([A-Z]+) and over (\d+) fixed-seed Monte Carlo samples at "
                 r"(\d+(?:\.\d+)?) V minus the ripple trough",
    }
    m = {k: re.search(p, text) for k, p in pats.items()}
    missing = [k for k, v in m.items() if v is None]
    if missing:
        raise FlowError(f"the brief {path} no longer states its {', '.join(missing)} as the spec reads it")
    nom, lo, hi = (float(x) for x in m["supply"].groups())
    ripple = float(m["ripple"][1]) * 1e-3
    divs = [int(m["reference"][2])] + [int(x) for x in re.findall(r"\d+", m["reference"][3])] + [int(m["reference"][4])]
    corners = [c.lower() for c in m["where"][1].split(", ")] + [m["where"][2].lower()]
    mc_at = float(m["where"][4]) - ripple / 2
    return {"vdd_nominal": nom, "vdd": sorted({round(mc_at, 6), lo, nom, hi}), "ripple_vpp": ripple,
            "f_ref": float(m["reference"][1]) * 1e6, "ripple_divisors": divs, "corners": corners,
            "mc_samples": int(m["where"][3]), "mc_vdd": round(mc_at, 6)}


def condition_problems(conds: dict, path: Path = BRIEF_FILE) -> list[str]:
    """spec.yaml's conditions against the brief's: the supply points (the sweep's ends, the
    nominal and the ripple trough below the low end), the ripple, the reference and its ripple
    divisors, the corners and the sign-off Monte Carlo (count and supply).  A table that drops a
    corner, a supply point or samples, or moves the ripple, no longer checks the brief."""
    b = brief_conditions(path)
    mc = conds.get("monte_carlo") or {}
    have = {"vdd": conds.get("vdd"), "vdd_nominal": conds.get("vdd_nominal"),
            "ripple_vpp": conds.get("ripple_vpp"), "f_ref": conds.get("f_ref"),
            "ripple_divisors": conds.get("ripple_divisors"), "corners": conds.get("corners"),
            "mc_samples": mc.get("samples_signoff"), "mc_vdd": mc.get("vdd")}
    names = {"mc_samples": "monte_carlo.samples_signoff", "mc_vdd": "monte_carlo.vdd"}
    out = []
    for k, want in b.items():
        got = have[k]
        if isinstance(got, str) and not isinstance(want, list):
            try:
                got = float(got)         # YAML reads 50.0e6 (no exponent sign) as a string
            except ValueError:
                pass
        if isinstance(want, list):
            same = isinstance(got, list) and len(got) == len(want) and all(
                (isinstance(g, str) and g == w) or (not isinstance(g, (str, bool)) and isinstance(g, (int, float))
                                                    and math.isclose(float(g), float(w), rel_tol=1e-9))
                for g, w in zip(sorted(got, key=str) if k == "corners" else got,
                                sorted(want, key=str) if k == "corners" else want))
        else:
            same = isinstance(got, (int, float)) and not isinstance(got, bool) and math.isclose(
                float(got), float(want), rel_tol=1e-9)
        if not same:
            out.append(f"{names.get(k, k)} is {got!r}; the brief's is {want!r}")
    return out


# ---------------------------------------------------------------------------- the corners
def _kit_sections(path: Path) -> dict[str, dict[str, str]]:
    """{section: {param: expression}} of a kit (or project) corner file: `.LIB name` ...
    `.ENDL`, its `.param a = x` lines, and its `.lib file section` lines as {"@file": section}."""
    out: dict[str, dict[str, str]] = {}
    cur = None
    for ln in Path(path).read_text().splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".lib" and len(w) == 2:
            cur = out.setdefault(w[1], {})
        elif key == ".endl":
            cur = None
        elif cur is not None and key == ".lib" and len(w) == 3:
            cur["@" + Path(w[1]).name] = w[2]
        elif cur is not None and key == ".param":
            m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", ln, re.I)
            if m:
                cur[m[1]] = m[2]
    return out


def _number(expr: str) -> float:
    if not re.fullmatch(r"[0-9eE.+\-*/ ()]+", expr):
        raise FlowError(f"kit corner parameter '{expr}' is not a plain number")
    return float(eval(expr, {"__builtins__": {}}))  # digits and arithmetic only, checked above


def corner_problems(conds: dict, corners_lib: Path = CORNERS_LIB, kit_models: Path | None = None) -> list[str]:
    """spice/corners.lib against the spec's corner definition (conditions corner_families and
    corner_sections), and that definition against the kit: each named corner loads exactly its
    sections, and the kit's own parameters order each family's sections as the definition
    says (ss where the family's slow_up parameter is highest, ff lowest, tt between; mc at tt's
    values).  An empty list when all hold."""
    fams, secs = conds.get("corner_families"), conds.get("corner_sections")
    if not isinstance(fams, dict) or not isinstance(secs, dict):
        return ["spec conditions lack corner_families / corner_sections (what each named corner loads)"]
    named = set(conds.get("corners") or []) | {(conds.get("monte_carlo") or {}).get("corner")}
    probs = []
    if set(secs) != named:
        probs.append(f"spec corner_sections defines {sorted(secs)}, the spec's corners are {sorted(named)}")
    lib = _kit_sections(corners_lib) if Path(corners_lib).is_file() else {}
    if not lib:
        return probs + [f"{corners_lib} defines no corner sections"]
    if set(lib) != set(secs):
        probs.append(f"{Path(corners_lib).name} defines sections {sorted(lib)}, the spec {sorted(secs)}")
    models = kit_models or pdk_root() / PDK_NAME / "libs.tech" / "ngspice" / "models"
    kit = {f: _kit_sections(models / d["file"]) for f, d in fams.items() if (models / d["file"]).is_file()}
    for f, d in fams.items():
        if f not in kit:
            probs.append(f"kit corner file {models / d['file']} not found")
    for corner, want in secs.items():
        if set(want) != set(fams):
            probs.append(f"spec corner_sections {corner}: families {sorted(want)}, not {sorted(fams)}")
            continue
        got = {k[1:]: v for k, v in lib.get(corner, {}).items() if k.startswith("@")}
        exp = {fams[f]["file"]: want[f] for f in fams}
        for file in sorted(set(got) | set(exp)):
            if got.get(file) != exp.get(file):
                probs.append(f"{Path(corners_lib).name} corner {corner} loads {file} "
                             f"{got.get(file, '(nothing)')}; the spec's definition is {exp.get(file, '(nothing)')}")
    for f, d in fams.items():
        if f not in kit:
            continue
        par = d["slow_up"]
        val = {}
        for corner in secs:
            sec = kit[f].get(secs[corner].get(f, ""))
            if sec is None or par not in sec:
                probs.append(f"kit {d['file']} section {secs[corner].get(f)} (corner {corner}) has no {par}")
                continue
            val[corner] = _number(sec[par])
        if {"ss", "tt", "ff"} <= set(val) and not (val["ss"] > val["ff"] and val["ss"] >= val["tt"] >= val["ff"]):
            probs.append(f"the {f} corners are not ordered as defined (ss the kit's slow side: {par} highest): "
                         + ", ".join(f"{c} {secs[c][f]} {par}={val[c]:g}" for c in ("ss", "tt", "ff")))
        if "mc" in val and "tt" in val and not math.isclose(val["mc"], val["tt"]):
            probs.append(f"the mc corner's {f} section {secs['mc'][f]} is not at typical means "
                         f"({par}={val['mc']:g}, tt {val['tt']:g})")
    return probs


# ----------------------------------------------------------------------- the limits in force
# The first milestone (issue 2): the commit at which the table was fixed (the brief: "a limit
# may be revised once, at the first milestone and from hand analysis ... After that the table is
# fixed").  spec/limits_in_force.yaml names it too and the two must agree, so that moving the
# milestone is a change to the flow's code, not to the data file written beside a limit.
FIRST_MILESTONE = "02934181f0fa5cf45f194a77b987830981c23a9a"
_COMMIT = re.compile(r"[0-9a-f]{40}")


@dataclass(frozen=True)
class InForce:
    """One check's limit in force: its unit and min/max, and, for a second method of a limit
    its row held at the milestone, the commit that added it and the check whose limit it is."""
    row: str
    quantity: str
    unit: str
    min: float | None
    max: float | None
    added: str | None = None
    same_limit_as: str | None = None


@dataclass(frozen=True)
class LimitsInForce:
    path: Path
    milestone: str
    issue: int
    least_count: dict            # unit -> the count its limits are judged at
    least_count_since: str       # the commit that introduced the least counts
    least_count_issue: int
    checks: dict                 # (row, quantity) -> InForce, in the record's order

    def where(self) -> str:
        try:
            return str(self.path.resolve().relative_to(ROOT))
        except ValueError:
            return str(self.path)

    def origin(self, e: InForce) -> str:
        """Where a limit in force comes from, in words."""
        fixed = f"fixed at the first milestone (commit {self.milestone[:7]}, issue {self.issue}"
        if e.added:
            return f"{e.row} {e.same_limit_as}'s limit {fixed}), this second method since commit {e.added[:7]} " \
                   f"({self.where()})"
        return f"{fixed}; {self.where()})"

    def same(self, unit: str, a: float | None, b: float | None) -> bool:
        """Two limits equal in the unit's least count (of this record)."""
        if a is None or b is None:
            return a is None and b is None
        lc = self.least_count[unit]
        return round(a / lc) == round(b / lc)


def limit_words(lo: float | None, hi: float | None, unit: str) -> str:
    if lo is not None and hi is not None:
        return f"{lo:g}..{hi:g} {unit}"
    if lo is None and hi is None:
        return f"no limit ({unit})"
    return f">= {lo:g} {unit}" if lo is not None else f"<= {hi:g} {unit}"


def _record_num(x, what: str, path: Path) -> float | None:
    return _a_number(x, f"limits in force {path}", what)


def read_limits_in_force(path: Path = LIMITS_IN_FORCE_FILE) -> LimitsInForce:
    """The record of the limits in force (spec/limits_in_force.yaml), checked in itself: it
    names the first milestone, a least count for each unit it uses, a unit and a min and/or max
    for each check, and each entry added after the milestone repeats, unit and limits, a check
    its row held at the milestone."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"the limits in force {path} are missing: every load of the spec table is held to them "
                        f"(issue 39)")
    data = read_yaml(path, "limits in force")
    where = path.name
    if not isinstance(data, dict) or not isinstance(data.get("rows"), dict):
        raise FlowError(f"limits in force {where}: no 'rows' mapping (row -> check -> unit, min/max)")
    ms = data.get("milestone") or {}
    if not isinstance(ms, dict) or ms.get("commit") != FIRST_MILESTONE:
        raise FlowError(f"limits in force {where}: milestone commit {ms.get('commit') if isinstance(ms, dict) else ms!r} "
                        f"is not the first milestone {FIRST_MILESTONE} (issue 2): the milestone does not move")
    lcs = data.get("least_count") or {}
    units = lcs.get("units") if isinstance(lcs, dict) else None
    if not isinstance(units, dict) or not units or not _COMMIT.fullmatch(str(lcs.get("since", ""))):
        raise FlowError(f"limits in force {where}: least_count must give 'units' and the commit 'since' them")
    units = {u: _record_num(v, f"least_count of '{u}'", where) for u, v in units.items()}
    if any(v is None or v <= 0 for v in units.values()):
        raise FlowError(f"limits in force {where}: every least count must be a positive number")
    checks = {}
    for rid, row in data["rows"].items():
        if not isinstance(row, dict) or not row:
            raise FlowError(f"limits in force {where}: row {rid} has no checks")
        for q, c in row.items():
            if not isinstance(c, dict) or c.get("unit") not in units:
                raise FlowError(f"limits in force {where}: row {rid} check '{q}' has no unit with a least count")
            extra = set(c) - {"unit", "min", "max", "added", "same_limit_as"}
            if extra:
                raise FlowError(f"limits in force {where}: row {rid} check '{q}' has unknown keys {sorted(extra)}")
            lo = _record_num(c.get("min"), f"row {rid} check '{q}' min", where)
            hi = _record_num(c.get("max"), f"row {rid} check '{q}' max", where)
            if lo is None and hi is None:
                raise FlowError(f"limits in force {where}: row {rid} check '{q}' has neither min nor max")
            added, same = c.get("added"), c.get("same_limit_as")
            if (added is None) != (same is None) or (added is not None and not _COMMIT.fullmatch(str(added))):
                raise FlowError(f"limits in force {where}: row {rid} check '{q}': an entry added after the milestone "
                                f"names the commit that added it ('added', 40 hex digits) and 'same_limit_as'")
            checks[(str(rid), str(q))] = InForce(str(rid), str(q), c["unit"], lo, hi, added, same)
    rec = LimitsInForce(path, FIRST_MILESTONE, ms.get("issue"), units, lcs["since"], lcs.get("issue"), checks)
    for e in checks.values():
        if e.added is None:
            continue
        base = checks.get((e.row, e.same_limit_as))
        if base is None or base.added is not None or base.unit != e.unit or not rec.same(e.unit, base.min, e.min) \
                or not rec.same(e.unit, base.max, e.max):
            base_text = "no such check" if base is None else \
                limit_words(base.min, base.max, base.unit) + (" (itself added later)" if base.added else "")
            raise FlowError(f"limits in force {where}: row {e.row} check '{e.quantity}' "
                            f"({limit_words(e.min, e.max, e.unit)}), added at commit {e.added[:7]}, is not a second "
                            f"method of a limit in force: {e.row} {e.same_limit_as} is {base_text}; no limit is added "
                            f"after the first milestone")
    return rec


def limits_in_force_problems(data: dict, record: LimitsInForce) -> list[str]:
    """spec/spec.yaml's table (its parsed YAML) against the limits in force: every check's
    unit, min and max, equal in the least count; every check in force present; none added; each
    unit judged at its count.  One line per check that differs, naming the row and check, its
    limit now, the limit in force and where that comes from.  An empty list when all hold."""
    out, seen = [], set()
    counts = data.get("least_count") or {}
    for r in data.get("rows") or []:
        rid = str(r.get("id"))
        for c in r.get("checks") or []:
            q, unit = str(c.get("quantity")), c.get("unit")
            lo, hi = c.get("min"), c.get("max")
            lo, hi = (None if lo is None else float(lo)), (None if hi is None else float(hi))
            now = limit_words(lo, hi, unit)
            e = record.checks.get((rid, q))
            seen.add((rid, q))
            if e is None:
                out.append(f"spec row {rid}: check '{q}' ({now}) is not a limit in force ({record.where()} has no "
                           f"such check): the table was fixed at the first milestone (commit {record.milestone[:7]}, "
                           f"issue {record.issue}); no limit is added after it")
                continue
            was = limit_words(e.min, e.max, e.unit)
            if unit != e.unit or not record.same(e.unit, lo, e.min) or not record.same(e.unit, hi, e.max):
                out.append(f"spec row {rid}: check '{q}' is {now}; the limit in force is {was}, {record.origin(e)}: "
                           f"a limit in force never changes")
            elif counts.get(unit) != record.least_count[unit]:
                out.append(f"spec row {rid}: check '{q}' is judged at a least count of {counts.get(unit)} {unit}; the "
                           f"limit in force {was} is judged at {record.least_count[unit]:g} {unit} (since commit "
                           f"{record.least_count_since[:7]}, issue {record.least_count_issue}; {record.where()}): "
                           f"the count a limit is judged at never changes")
    for (rid, q), e in record.checks.items():
        if (rid, q) not in seen:
            out.append(f"spec row {rid}: check '{q}' is gone; the limit in force is "
                       f"{limit_words(e.min, e.max, e.unit)}, {record.origin(e)}: a check in force is never removed")
    return out


def load(path: Path = SPEC_FILE, in_force: Path = LIMITS_IN_FORCE_FILE) -> Spec:
    data = read_yaml(path, "spec file")
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list):
        raise FlowError(f"spec file {path} has no 'rows' list")
    conds = data.get("conditions") or {}
    counts = data.get("least_count") or {}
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
        if "conditions" not in r:
            raise FlowError(f"spec row {rid} has no 'conditions'")
        cov = _coverage(r["conditions"], rid, conds)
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
            if isinstance(run, dict):
                if not run or not set(run) <= set(SOURCES) or not set(run.values()) <= RUNS:
                    raise FlowError(f"spec row {rid}: check '{c['quantity']}' run {run!r} must map "
                                    f"{'/'.join(SOURCES)} to one of {sorted(RUNS)}")
                run = tuple(sorted(run.items()))
            elif run not in RUNS:
                raise FlowError(f"spec row {rid}: check '{c['quantity']}' run '{run}' is not one of {sorted(RUNS)}")
            lc = counts.get(c["unit"])
            if not isinstance(lc, (int, float)) or isinstance(lc, bool) or lc <= 0:
                raise FlowError(f"spec row {rid}: unit '{c['unit']}' has no least_count")
            if bf is not None:
                # no limit of the brief's table is eased: never below its figure on a min, above
                # it on a max (compared in least counts; a tighter limit, such as R02's, is fine)
                n = lambda x: round(x / lc)
                if (lo is not None and n(lo) < n(bf)) or (hi is not None and n(hi) > n(bf)):
                    raise FlowError(f"spec row {rid}: check '{c['quantity']}' limit {c.get('min', c.get('max'))} "
                                    f"is looser than the brief's {bf:g}: no limit of the brief is eased")
            ccov = _coverage(c["conditions"], f"{rid}/{c['quantity']}", conds) if "conditions" in c else cov
            checks.append(Check(rid, c["quantity"], c["unit"], lo, hi, bf, run, float(lc), ccov))
        rows.append(Row(rid, r["name"], r.get("brief"), r["owner"], r["status"],
                        " ".join(str(r["reason"]).split()), cov, tuple(checks)))
    brief_rows = [r for r in rows if r.id.startswith("R")]
    if len(brief_rows) != 12:
        raise FlowError(f"spec has {len(brief_rows)} brief rows; the brief has 12 and every row stays")
    _hold_to_brief(rows)
    # every check held to its limit in force since the first milestone (issue 39): a derived or a
    # revised limit is held as the brief's own are, not only where a cross-check bounds it
    probs = limits_in_force_problems(data, read_limits_in_force(in_force))
    if probs:
        raise FlowError("; ".join(probs))
    probs = condition_problems(conds)
    if probs:
        raise FlowError("spec conditions against the brief: " + "; ".join(probs))
    probs = corner_problems(conds)
    if probs:
        raise FlowError("corner definitions: " + "; ".join(probs))
    mcc = conds.get("monte_carlo") or {}
    n = mcc.get("samples_ci_min")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise FlowError(f"spec monte_carlo.samples_ci_min must be a count >= 1 (got {n!r}): the short "
                        f"form keeps a fixed-seed Monte Carlo where a row asks for one")
    return Spec(tuple(rows), data.get("conditions", {}))
