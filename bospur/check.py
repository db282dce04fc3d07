"""The spec check: every measured figure held against spec/spec.yaml, every item of the
brief held against its evidence.

Prints one table: row, the brief's figure, the limit in force, the worst measured value,
where it was measured (netlist source, corner, VDD, MC seed), the margin and the verdict:
PASS; FAIL; incomplete (measured at fewer points than the row's conditions name, or than the
block's short form declares: the missing points are named, and the figure counts for
nothing); OPEN (fails or is incomplete, and is on the one list spec/open.yaml); STALE (on that
list, yet it passes: the list is out of date, which fails the check too); "signoff only" (a
check that only `make signoff` measures, not run here).  Rows whose block is not built print
"not built".  Then each built block's layout sign-off (DRC, LVS, extraction, and the block's
own layout rules, block.yaml `layout_rules`), each built block's datasheet page (its FIGURES
section and Layout line as this build gives them, every other generated section stamped with
the current sources or marked as history: bospur.datasheet), and the inventory (spec/inventory.yaml): an item
without its evidence that spec/open.yaml does not list fails the check, as does a listed item
that has it.  Exit status 1 if anything fails.

    python -m bospur.check [--blocks bias,dco] [--results-dir build]
"""
from __future__ import annotations

import argparse
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import inventory, openlist
from . import spec as specmod
from .env import BLOCKS, BUILD, OPEN_FILE, FlowError, read_yaml, run_main
from .results import Measurement, load as load_results, point, to_unit

SOURCES = ("schematic", "pex")
PASSING = ("PASS", "OPEN", "signoff only")   # MOVED (an OPEN figure off its listed ci_worst) fails


def built_blocks() -> list[str]:
    return sorted(p.name for p in BLOCKS.iterdir() if (p / "cace" / f"{p.name}.yaml").is_file())


def block_cfg(block: str) -> dict:
    cfg = BLOCKS / block / "block.yaml"
    return (read_yaml(cfg, "block settings") or {}) if cfg.is_file() else {}


def stage(block: str) -> str:
    """'signoff' (every view built) or 'schematic' (layout not yet drawn): from block.yaml."""
    return block_cfg(block).get("stage", "signoff")


Point = tuple  # (corner, vdd, seed or None)


def required_points(spec: specmod.Spec, chk: specmod.Check, form: str, source: str,
                    cfg: dict) -> set[Point]:
    """Every point the check's figure must be measured at.  The full form (make signoff): the
    spec's conditions, the Monte Carlo with samples_signoff seeds.  The short form (make test):
    the same corners always; the supplies and Monte Carlo samples of block.yaml `short`
    (mc_samples on the schematic, pex_mc_samples on the extracted view), narrowed per row by
    `short.coverage.<source>.<row>` where a bench is too slow for CI, each with its reason."""
    cov = chk.coverage
    mcc = spec.conditions["monte_carlo"]
    vdd = cov.vdd
    samples = (cov.mc_samples or int(mcc["samples_signoff"])) if cov.mc else 0
    mc_vdd = cov.mc_vdd if cov.mc_vdd is not None else float(mcc["vdd"])
    if form == "short":
        short = cfg.get("short") or {}
        key_n = "mc_samples" if source == "schematic" else "pex_mc_samples"
        n_short = short.get(key_n, short.get("mc_samples", 0)) or 0
        # the brief's CI check keeps a short fixed-seed Monte Carlo where matching matters: a
        # block's short form below the spec's floor is refused (a row may still measure fewer,
        # with its reason, through short.coverage below)
        if cov.mc and (isinstance(n_short, bool) or not isinstance(n_short, int)
                       or n_short < int(mcc["samples_ci_min"])):
            raise FlowError(f"block.yaml short.{key_n} is {n_short!r}: the short form keeps a fixed-seed Monte "
                            f"Carlo of at least {mcc['samples_ci_min']} samples where a row asks for one "
                            f"(spec monte_carlo.samples_ci_min; {chk.row} does)")
        samples = min(samples, n_short)
        # narrowed for one check of a row (R03/spur_ripple) or for every check of the row (R03)
        per = (short.get("coverage") or {}).get(source) or {}
        key = f"{chk.row}/{chk.quantity}" if f"{chk.row}/{chk.quantity}" in per else chk.row
        over = per.get(key)
        if over is not None:
            if not str(over.get("why", "")).strip():
                raise FlowError(f"block.yaml short.coverage.{source}.{key}: no 'why' for measuring less in CI")
            if "corners" in over:
                raise FlowError(f"block.yaml short.coverage.{source}.{key}: the short form keeps every corner")
            vdd = tuple(float(v) for v in over.get("vdd", vdd))
            if not vdd or not set(vdd) <= set(cov.vdd):
                raise FlowError(f"block.yaml short.coverage.{source}.{key}: vdd {list(vdd)} is not a "
                                f"subset of the spec's {list(cov.vdd)}")
            samples = min(samples, int(over.get("mc", samples)))
    pts: set[Point] = {(c, float(v), None) for c in cov.corners for v in vdd}
    seed = int(mcc["seed"])
    pts |= {("mc", mc_vdd, seed + k) for k in range(1, samples + 1)}
    return pts


def _points_text(pts: set[Point]) -> str:
    """'ss 1.2V, tt 1.32V, mc 1.055V seeds 12350-12355' (seeds as ranges)."""
    plain = sorted(f"{c} {v:g}V" for c, v, s in pts if s is None)
    seeds = sorted(s for c, v, s in pts if s is not None)
    runs, start = [], None
    for i, sd in enumerate(seeds):
        if start is None:
            start = sd
        if i + 1 == len(seeds) or seeds[i + 1] != sd + 1:
            runs.append(f"{start}" if start == sd else f"{start}-{sd}")
            start = None
    if seeds:
        vmc = next(v for c, v, s in pts if s is not None)
        plain.append(f"mc {vmc:g}V seed{'s' if len(seeds) > 1 else ''} {', '.join(runs)}")
    return ", ".join(plain)


@dataclass
class Line:
    row: str
    source: str
    quantity: str
    brief: str
    limit: str
    worst: str
    where: str
    margin: str
    verdict: str
    # the worst value in the check's unit (None where nothing was measured): what an open-list
    # entry's ci_worst is held to
    value: float | None = field(default=None, compare=False)
    form: str = field(default="", compare=False)     # short (make test) or full (make signoff)


COLUMNS = ("row", "source", "quantity", "brief", "limit", "worst", "where", "margin", "verdict")
# an OPEN figure whose make test worst moves more than this many least counts from the list's
# ci_worst fails: the list no longer says what CI measures (a regression, or a stale text)
OPEN_DRIFT_COUNTS = 10


def _fmt(x: float | None) -> str:
    return "-" if x is None else f"{x:.4g}"


def _at_count(v: float, least_count: float) -> str:
    """A figure as judged: in whole least counts of its unit (a value one count past its limit
    never prints as the limit itself)."""
    decimals = max(0, math.ceil(-math.log10(least_count) - 1e-9))
    return f"{round(v / least_count) * least_count:.{decimals}f}"


def load_block_results(results_dir: Path, block: str, source: str) -> list[Measurement] | None:
    """Every measurement of a block on one netlist: the CACE benches' results/<source>.json and
    the block's own scripts' results/<source>_<bench>.json (e.g. the DCO's ripple transient).
    None if the CACE results are missing (the block's benches have not run)."""
    base = results_dir / block / "results"
    main = base / f"{source}.json"
    if not main.is_file():
        return None
    meas = load_results(main)
    for extra in sorted(base.glob(f"{source}_*.json")):
        meas += load_results(extra)
    return meas


def judge(spec: specmod.Spec, blocks: list[str], results_dir: Path,
          open_entries: list[openlist.Entry] | None = None) -> tuple[list[Line], bool]:
    """One line per (row, check, netlist).  A failing figure listed in spec/open.yaml is OPEN
    (known, not a new failure); a listed figure that passes is STALE and fails the check."""
    lines: list[Line] = []
    ok = True
    listed = {e.key: e for e in (open_entries or [])}
    used: set = set()
    for row in spec.rows:
        for chk in row.checks:
            brief = _fmt(chk.brief_figure) if chk.brief_figure is not None else "(derived)"
            if row.owner not in blocks:
                lines.append(Line(row.id, "-", chk.quantity, brief, chk.limit_text(), "-", "-", "-",
                                  "not built"))
                continue
            for source in SOURCES:
                if source == "pex" and stage(row.owner) != "signoff":
                    # no layout yet: the post-layout figure does not exist, and never passes
                    lines.append(Line(row.id, source, chk.quantity, brief, chk.limit_text(), "-",
                                      "layout not built", "-", "not built"))
                    continue
                meas = load_block_results(results_dir, row.owner, source)
                mine = [m for m in meas or [] if m.quantity == chk.quantity]
                if meas is None:
                    line = Line(row.id, source, chk.quantity, brief, chk.limit_text(), "-",
                                "no results (run make test)", "-", "FAIL")
                else:
                    try:
                        line = _worst(spec, row.id, source, chk, mine, brief, block_cfg(row.owner))
                    except FlowError as exc:     # the block's short form is refused: named, never passed
                        line = Line(row.id, source, chk.quantity, brief, chk.limit_text(), "-", str(exc), "-", "FAIL")
                entry = listed.get((row.id, chk.quantity, source))
                if entry is not None:
                    used.add(entry.key)
                    if line.verdict in ("FAIL", "incomplete"):
                        line.verdict = "OPEN"        # on the list: known, with its plan
                        moved = _open_moved(chk, entry, line, source, mine)
                        if moved:
                            line.verdict, line.where = "MOVED", f"{line.where}; {moved}"
                    elif line.verdict == "PASS":
                        line.verdict = "STALE"       # listed, yet it passes: take it off the list
                        line.where += " (listed in spec/open.yaml)"
                ok &= line.verdict in PASSING
                lines.append(line)
    for key, e in listed.items():
        owner = spec.row(e.row).owner
        if key not in used and owner in blocks:
            # the row's block is built, yet no line matched: the netlist has no layout yet
            lines.append(Line(e.row, e.netlist, e.check, "-", e.limit, "-",
                              "listed in spec/open.yaml but not judged here", "-", "STALE"))
            ok = False
    return lines, ok


def _open_moved(chk: specmod.Check, entry: openlist.Entry, line: Line, source: str,
                meas: list[Measurement] | None = None) -> str:
    """'' when an OPEN figure is what the list says make test measures, else why not: its worst
    (entry.ci_worst, within OPEN_DRIFT_COUNTS least counts) and the points where it misses the
    limit (entry.ci_failing).  A listed figure that got worse is a regression, one that got
    better a stale entry; a point that misses the limit where the list has it met is a
    regression even while the worst stays where it was (issue 26: the row's worst alone hid a
    7.6 dB loss at a point that passed).  Either way the list must say what CI measures.  A
    check make test does not run on this netlist is not held (make signoff's)."""
    if chk.run_for(source) != "test" or line.value is None or line.form != "short":
        return ""
    if entry.ci_worst is None:
        return (f"spec/open.yaml gives no ci_worst for {entry.row}/{entry.check} ({source}): make test "
                f"measures {line.value:.4g} {chk.unit}")
    why = []
    d = chk.counts(line.value) - chk.counts(entry.ci_worst)
    if abs(d) > OPEN_DRIFT_COUNTS:
        worse = chk.margin(line.value) < chk.margin(entry.ci_worst)
        why.append(f"{'regressed' if worse else 'improved'} from the listed ci_worst {entry.ci_worst:g} to "
                   f"{line.value:.4g} {chk.unit}")
    failing = {point(m) for m in meas or [] if m.value is not None and not chk.passes(to_unit(m.value, chk.unit))}
    if not entry.ci_failing:
        why.append(f"spec/open.yaml gives no ci_failing for {entry.row}/{entry.check} ({source}): make test "
                   f"misses the limit at {_points_text(failing) or 'no point'}")
    else:
        listed = set(entry.ci_failing)
        if failing - listed:
            why.append(f"missed at {_points_text(failing - listed)}, where spec/open.yaml has it met "
                       f"(ci_failing: {_points_text(listed)})")
        if listed - failing:
            why.append(f"met at {_points_text(listed - failing)}, listed as failing (ci_failing)")
    return "; ".join(why) + ": update spec/open.yaml (measured, where, ci_worst, ci_failing)" if why else ""


def _worst(spec: specmod.Spec, row_id: str, source: str, chk: specmod.Check, meas: list[Measurement],
           brief: str, cfg: dict) -> Line:
    if not meas:
        if chk.run_for(source) == "signoff":
            # a bench too long for CI (spec: run: signoff); make signoff writes its results
            return Line(row_id, source, chk.quantity, brief, f"{chk.limit_text()} {chk.unit}", "-",
                        "make signoff only; not run here", "-", "signoff only")
        return Line(row_id, source, chk.quantity, brief, chk.limit_text(), "-",
                    "no bench measures it", "-", "FAIL")
    broken = [m for m in meas if m.value is None]
    if broken:
        m = broken[0]
        return Line(row_id, source, chk.quantity, brief, chk.limit_text(), "none",
                    f"{m.parameter} {m.where}: {m.error}", "-", "FAIL")
    scored = [(chk.margin(to_unit(m.value, chk.unit)), m) for m in meas]
    # the least margin; among equal margins the lower value, then the point's name: the line
    # judged never depends on the order the measurements were read in
    margin, m = min(scored, key=lambda t: (t[0], t[1].value, t[1].where))
    v = to_unit(m.value, chk.unit)
    form = "short" if any(x.form == "short" for x in meas) else "full"
    missing = required_points(spec, chk, form, source, cfg) - {point(x) for x in meas}
    if missing:
        # a figure counts only where its row says it must be measured: fewer points prove nothing
        return Line(row_id, source, chk.quantity, brief, f"{chk.limit_text()} {chk.unit}", _at_count(v, chk.least_count),
                    f"{form} form not measured at {_points_text(missing)}", "-", "incomplete", value=v, form=form)
    return Line(row_id, source, chk.quantity, brief, f"{chk.limit_text()} {chk.unit}",
                _at_count(v, chk.least_count), f"{m.where} (n={len(meas)}, {form})", f"{margin:+.3g}",
                "PASS" if chk.passes(v) else "FAIL", value=v, form=form)


def short_form_problems(spec: specmod.Spec, blocks: list[str]) -> list[str]:
    """Each built block's short form (block.yaml `short`) against the spec, whatever the results:
    every point it would be required to measure can be named (no Monte Carlo below the spec's
    floor, no narrowing without its reason)."""
    out = []
    for b in blocks:
        cfg = block_cfg(b)
        for row in spec.rows_of(b):
            for chk in row.checks:
                for source in SOURCES:
                    if source == "pex" and stage(b) != "signoff":
                        continue
                    try:
                        required_points(spec, chk, "short", source, cfg)
                    except FlowError as exc:
                        out.append(f"{b}: {exc}")
    return list(dict.fromkeys(out))


def signoff_lines(blocks: list[str], results_dir: Path) -> tuple[list[str], bool]:
    out, ok = [], True
    for b in blocks:
        if stage(b) != "signoff":
            out.append(f"  {b:10s} layout sign-off: not built (stage: {stage(b)})")
            continue
        path = results_dir / b / "signoff.json"
        if not path.is_file():
            out.append(f"  {b:10s} layout sign-off: no results (run make test)  FAIL")
            ok = False
            continue
        s = json.loads(path.read_text())
        # a DRC that did not run whole (drc_error: a table that did not complete) never passes,
        # whatever the tables that ran found
        drc_ok = s.get("drc_violations") == 0 and not s.get("drc_error")
        drc_text = (f"DRC did not run whole: {s['drc_error']}" if s.get("drc_error")
                    else f"DRC {s.get('drc_violations')} violations")
        lvs_ok = s.get("lvs") == "match"
        # the extracted view must carry wiring R and every kit device live (bospur.pex.audit)
        audit = s.get("pex_audit") or {}
        pex_ok = bool(s.get("pex_netlist")) and bool(audit) and not audit.get("problems") \
            and audit.get("resistors", 0) > 0
        # the block's own layout rules (block.yaml layout_rules, bospur.layout_rules): each must
        # have run on this sign-off's layout and passed
        declared = list(block_cfg(b).get("layout_rules") or [])
        ran = s.get("layout_rules") or {}
        rule_text = {r: ran.get(r, "not run") for r in declared}
        rules_ok = all(v == "pass" for v in rule_text.values())
        ok &= drc_ok and lvs_ok and pex_ok and rules_ok
        ext = (f"RC {audit.get('resistors', 0)} R {audit.get('capacitors', 0)} C, devices "
               f"{'live' if not audit.get('problems') else 'NOT as drawn: ' + audit['problems'][0]}"
               if audit else ("missing" if not s.get("pex_netlist") else "not audited"))
        out.append(f"  {b:10s} {drc_text} ({'PASS' if drc_ok else 'FAIL'})"
                   f" | LVS {s.get('lvs')} ({'PASS' if lvs_ok else 'FAIL'})"
                   f" | extraction {ext} ({'PASS' if pex_ok else 'FAIL'})"
                   f" | layout rules {'; '.join(f'{r} {v}' for r, v in rule_text.items()) or 'none'}"
                   f" ({'PASS' if rules_ok else 'FAIL'})"
                   f" | area {s.get('area_um2', 0):.0f} um^2")
    return out, ok


def render(lines: list[Line]) -> str:
    hdr = Line("row", "netlist", "quantity", "brief", "limit in force", "worst", "where (corner/sample)",
               "margin", "verdict")
    rows = [hdr] + lines
    widths = [max(len(getattr(r, f)) for r in rows) for f in COLUMNS]
    fmt = lambda r: "  ".join(getattr(r, f).ljust(w) for f, w in zip(COLUMNS, widths))
    return "\n".join([fmt(hdr), "  ".join("-" * w for w in widths)] + [fmt(r) for r in lines])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", help="comma-separated blocks to treat as built (default: all with a datasheet)")
    ap.add_argument("--results-dir", type=Path, default=BUILD)
    ap.add_argument("--spec", type=Path, default=None)
    ap.add_argument("--open", type=Path, default=None, help="the open list (default spec/open.yaml)")
    args = ap.parse_args(argv)
    spec = specmod.load(args.spec) if args.spec else specmod.load()
    inv = inventory.load(spec=spec)
    lst = openlist.load(args.open or OPEN_FILE, spec, inv)
    blocks = args.blocks.split(",") if args.blocks else built_blocks()
    lines, ok = judge(spec, blocks, args.results_dir, lst.figures)
    print("Bospur spec check (limits from spec/spec.yaml; margin in the limit's unit, positive = inside)")
    print(render(lines))
    short_bad = short_form_problems(spec, blocks)
    print("\nShort form (block.yaml short, what make test measures): "
          + ("PASS" if not short_bad else "FAIL"))
    for p in short_bad:
        print(f"  {p}")
    ok &= not short_bad
    so, so_ok = signoff_lines(blocks, args.results_dir)
    print("\nLayout sign-off")
    print("\n".join(so))
    ok &= so_ok
    # each built block's DATASHEET.md against this build and the sources (bospur.datasheet)
    from . import datasheet
    ds, ds_ok = datasheet.check_blocks(blocks, args.results_dir)
    print("\nDatasheets (figures and layout facts against this build; other sections against the sources)")
    print("\n".join(ds) or "  none")
    ok &= ds_ok
    states = openlist.item_states(inv, inventory.evaluate(inv, args.results_dir), lst)
    bad = [st for st in states if st.state in ("NOT LISTED", "STALE")]
    n_nb = sum(st.state == "not built" for st in states)
    print(f"\nInventory (spec/inventory.yaml): {sum(st.state == 'built' for st in states)} item(s) built, "
          f"{n_nb} not built (listed in spec/open.yaml)")
    for st in bad:
        print(f"  {st.item}: {st.state}: " + ("claimed built (not on spec/open.yaml) without its evidence: "
                                              if st.state == "NOT LISTED" else "") + st.detail)
    ok &= not bad
    n_open = sum(ln.verdict == "OPEN" for ln in lines)
    print(f"\nSPEC CHECK: {'PASS' if ok else 'FAIL'} (built blocks: {', '.join(blocks) or 'none'}"
          f"{f'; {n_open} figure(s) OPEN' if n_open else ''}{f', {n_nb} item(s) not built' if n_nb else ''}"
          f"{', both listed in spec/open.yaml' if n_open or n_nb else ''})")
    return 0 if ok else 1


if __name__ == "__main__":
    run_main(lambda: main())
