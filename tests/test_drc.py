"""The DRC gate (bospur.drc) passes only a kit-deck run in which every table ran to its end
(issue 25), and a rule is judged on both sides of its limit (issue 31).

1. Unit tests, no KLayout run: synthetic run folders in run_drc.py's form (one log per table,
   ending with the deck's "completed" line; the merged report; the script's output and exit
   status), one per way a table can fail to run, each with and without violations elsewhere,
   and the complete runs (clean, with a violation) that must pass through.
2. The flow's side: a DRC that did not run whole becomes a failing verdict with the other
   checks' results kept (bospur.flow.signoff_layout, bospur.faults, bospur.check).
3. The handed-over case tests/fixtures/cases/c-drc-table-stops/: the kit deck on the bias
   layout, clean and with its planted `spacing` fault, with a `klayout` stand-in that stops
   the `metaln` table: the gate must fail naming metaln.
4. Rules exactly at their limits and one 5 nm grid step past (issue 31): a tiny GDS drawn here
   with klayout.db from tests/cases/drc_limits/cases.yaml, the kit deck's tables of those rules
   run once on it through the gate.
5. A garbled or partly written input (issue 31): the gate fails, naming the table.
6. The antenna deck (issue 37): the sign-off's DRC runs every deck of run_drc.py but density,
   the antenna deck among them (its log's end is its last step, read from the kit's deck), and
   Ant.b on both sides of its limit: a tiny GDS drawn here from tests/cases/drc_antenna/cases.yaml
   (gates whose cumulative metal-to-gate area ratio lies one grid step over or under the kit's
   limit, over but protected by a diode, over but bridged on the next metal), the kit's antenna
   deck run once on it through the gate.
"""
from __future__ import annotations

import json
import os
import re
from collections import Counter
from pathlib import Path

import pytest
import yaml

from bospur import check, drc, faults, flow
from bospur.env import ROOT, FlowError

os.environ["PDK"] = "ihp-sg13g2"

GDS = Path("/layouts/blk.gds")
TOP = "blk"
WANT = ["sg13g2_maximal", "antenna", "metal1", "metaln", "topmetal1"]
PASSED = "17-Dec-2026 20:54:14 | INFO    | ✅ --- KLayout DRC Check Passed: No DRC violations detected in the layout. --- ✅\n"
FAILED = ("17-Dec-2026 20:54:14 | ERROR   | ❌ --- KLayout DRC Check Failed: Violations were detected in the layout. --- ❌\n"
          "17-Dec-2026 20:54:14 | ERROR   | Violated rules are : {'M2.b'}\n")


def _exception(table: str) -> str:
    """run_drc.py's line for a table whose klayout process failed (as the kit writes it)."""
    return (f"17-Dec-2026 20:53:31 | ERROR   | {table} generated an exception: Command 'klayout -b -r "
            f"'/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc' -rd tables=\"{table}\"' "
            "returned non-zero exit status 1.\n")


def _log(run_dir: Path, table: str, complete: bool = True, names: str | None = None) -> None:
    """A table's own log as its deck writes it; the antenna deck logs no 'completed' line: its
    log ends with its last step's (as the kit writes it: "... : Executing rule Ant.i")."""
    what = {"sg13g2_maximal": "maximum ruleSet", "density": "density table"}.get(table, f"tables '{names or table}'")
    lines = ["# Logfile created on 2026-12-17 20:53:00 +0000 by logger.rb/v1.5.3",
             "2026-12-17 20:53:00 +0000: Memory Usage (382232K) : Starting running IHP-SG13G2 KLayout DRC runset",
             "2026-12-17 20:53:01 +0000: Memory Usage (402916K) : Executing rule M5.g"]
    if table == "antenna":
        lines[-1] = "2026-12-17 20:53:01 +0000: Memory Usage (402916K) : Executing Ant.b_Metal4"
        if complete:
            lines.append("2026-12-17 20:53:02 +0000: Memory Usage (403044K) : Executing rule Ant.i")
    elif complete:
        lines.append(f"2026-12-17 20:53:02 +0000: Memory Usage (403044K) : KLayout DRC run for {what} completed in 1.28 seconds")
    drc.table_log(GDS, TOP, run_dir, table).write_text("\n".join(lines))


def _report(run_dir: Path, violations: dict[str, int]) -> None:
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    cell = db.create_cell(TOP)
    for rule in ("M1.b", "M2.b", "TM1.b"):          # every rule is a category, fired or not
        cat = db.create_category(rule)
        for _ in range(violations.get(rule, 0)):
            db.create_item(cell.rdb_id(), cat.rdb_id())
    db.save(str(run_dir / f"{GDS.stem}_{TOP}_full.lyrdb"))


def _run(tmp_path: Path, *, violations: dict[str, int] | None = None, skip: dict[str, str] | None = None,
         output: str | None = None, rc: int | None = None, report: bool = True) -> Counter:
    """judge() on a synthetic run folder: every table of WANT ran, except those in skip
    (table -> 'no log' | 'stops' | 'exception' | 'other'), and the tables that ran found
    `violations`."""
    run_dir = tmp_path / "drc"
    run_dir.mkdir()
    violations, skip = violations or {}, skip or {}
    out = ""
    for t in WANT:
        how = skip.get(t)
        if how != "no log":
            _log(run_dir, t, complete=how != "stops", names="metal1" if how == "other" else None)
        if how == "exception":
            out += _exception(t)
    if report:
        _report(run_dir, violations)
    out += (FAILED if violations else PASSED) if output is None else output
    return drc.judge(GDS, TOP, run_dir, WANT, out, (1 if violations else 0) if rc is None else rc)


# ------------------------------------------------------------- the gate, unit
def test_complete_clean_run_passes(tmp_path: Path) -> None:
    assert _run(tmp_path) == Counter()


def test_complete_run_with_a_violation_counts_it(tmp_path: Path) -> None:
    assert _run(tmp_path, violations={"M2.b": 1}) == Counter({"M2.b": 1})


WAYS = {"no log": "no log",                                     # klayout never started (the stand-in)
        "stops": "stops before the deck's 'completed' line",    # crashed, killed or timed out mid-run
        "exception": "the kit: klayout returned non-zero",      # ran to its log's end, then failed
        "other": "completes tables 'metal1', not this table"}   # a log that is not this table's


@pytest.mark.parametrize("elsewhere", [{}, {"M1.b": 2}], ids=["clean-elsewhere", "violations-elsewhere"])
@pytest.mark.parametrize("how", list(WAYS))
def test_a_table_that_did_not_run_fails_naming_it(tmp_path: Path, how: str, elsewhere: dict) -> None:
    with pytest.raises(drc.Incomplete) as exc:
        _run(tmp_path, violations=elsewhere, skip={"metaln": how})
    e = exc.value
    assert list(e.not_run) == ["metaln"] and WAYS[how] in e.not_run["metaln"], e.not_run
    assert e.found == Counter(elsewhere)
    text = str(e)
    assert "\n" not in text and "table(s) metaln did not run" in text, text
    assert f"violations in the rest: {elsewhere or 'none'}" in text


@pytest.mark.parametrize("how", ["no log", "stops", "exception"])
def test_an_antenna_deck_that_did_not_run_fails_naming_it(tmp_path: Path, how: str) -> None:
    """The antenna deck writes no 'completed' line (issue 37): its log must end with its last
    step, the kit deck's last logger.info line; a log that stops before it fails the gate."""
    assert drc.end_step(drc.deck_file("antenna")) == "Executing rule Ant.i"   # the kit's deck as read
    with pytest.raises(drc.Incomplete) as exc:
        _run(tmp_path, skip={"antenna": how})
    assert list(exc.value.not_run) == ["antenna"], exc.value.not_run
    why = {"stops": "stops before the deck's last step 'Executing rule Ant.i'"}.get(how, WAYS[how])
    assert why in exc.value.not_run["antenna"], exc.value.not_run


def test_an_antenna_violation_counts_by_its_rule(tmp_path: Path) -> None:
    run_dir = tmp_path / "drc"
    run_dir.mkdir()
    for t in WANT:
        _log(run_dir, t)
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    cell = db.create_cell(TOP)
    for rule in ("Ant.b_Metal4", "Ant.b_Metal5"):
        db.create_item(cell.rdb_id(), db.create_category(rule).rdb_id())
    db.save(str(run_dir / f"{GDS.stem}_{TOP}_full.lyrdb"))
    got = drc.judge(GDS, TOP, run_dir, WANT, FAILED, 1)
    assert got == Counter({"Ant.b_Metal4": 1, "Ant.b_Metal5": 1})


def test_every_table_that_did_not_run_is_named(tmp_path: Path) -> None:
    with pytest.raises(drc.Incomplete) as exc:
        _run(tmp_path, skip={"metaln": "no log", "sg13g2_maximal": "stops", "topmetal1": "exception"})
    assert set(exc.value.not_run) == {"metaln", "sg13g2_maximal", "topmetal1"}


def test_a_failed_table_the_gate_did_not_expect_is_named(tmp_path: Path) -> None:
    """A table the kit ran and reported failed, though the gate's list lacks it."""
    with pytest.raises(drc.Incomplete, match=r"table\(s\) pin did not run"):
        _run(tmp_path, output=_exception("pin") + PASSED)


def test_a_report_the_kit_could_not_merge_fails_naming_its_table(tmp_path: Path) -> None:
    """run_drc.py logs "Error parsing '<report>' ... Skipping." and goes on to its verdict: that
    table's violations are lost, so the table counts as not run."""
    err = (f"17-Dec-2026 20:54:13 | ERROR   | Error parsing '/b/drc/{GDS.stem}_{TOP}_metaln.lyrdb': "
           "no element found: line 1, column 0. Skipping.\n")
    with pytest.raises(drc.Incomplete) as exc:
        _run(tmp_path, output=err + PASSED)
    assert exc.value.not_run == {"metaln": "the kit could not read its report (not merged)"}


def test_any_other_error_the_kit_logs_fails(tmp_path: Path) -> None:
    err = "17-Dec-2026 20:54:13 | ERROR   | Results database not found: /b/drc/x.lyrdb\n"
    with pytest.raises(drc.Incomplete, match="the kit logged: Results database not found"):
        _run(tmp_path, output=err + PASSED)
    # the lines of the kit's own failed verdict are no such error
    (tmp_path / "v").mkdir()
    assert _run(tmp_path / "v", violations={"M2.b": 1}) == Counter({"M2.b": 1})


@pytest.mark.parametrize("kw,why", [
    ({"report": False}, "no report written"),
    ({"output": "Traceback (most recent call last):\n", "rc": -9}, "reached no verdict (exit -9)"),
    ({"rc": 1, "output": FAILED}, "exit 1 with 0 violation(s) in the report"),
    ({"violations": {"M2.b": 1}, "output": PASSED}, "said 'KLayout DRC Check Passed' with exit 1"),
    ({"violations": {"M2.b": 1}, "rc": 0}, "said 'KLayout DRC Check Failed' with exit 0"),
], ids=["no-report", "killed", "exit-1-clean-report", "passed-exit-1", "failed-exit-0"])
def test_a_run_without_a_consistent_verdict_fails(tmp_path: Path, kw: dict, why: str) -> None:
    with pytest.raises(drc.Incomplete, match=re.escape(why)):
        _run(tmp_path, **kw)


def test_tables_are_the_kits() -> None:
    """The gate's list is what run_drc.py computes for its arguments: every table deck under the
    kit's rule_decks (feol, beol, forbidden, geometry, pin), the extra rules, the antenna deck
    (issue 37), density only when asked."""
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    files = {"_".join(f.stem.split("_")[2:]) for sub in ("feol", "beol", "forbidden", "geometry", "pin")
             for f in (deck / sub).glob("*.drc")}
    got = drc.tables(drc.deck_args(GDS, TOP, Path("/tmp/x")))
    assert set(got) == files | {"sg13g2_maximal", "antenna"} and len(got) == len(set(got))
    assert {"metaln", "topmetal1", "offgrid"} <= set(got)
    assert set(drc.tables(drc.deck_args(GDS, TOP, Path("/tmp/x"), density=True))) == set(got) | {"density"}
    assert drc.tables(drc.deck_args(GDS, TOP, Path("/tmp/x"), only=("antenna",))) == ["antenna"]
    assert drc.tables(drc.deck_args(GDS, TOP, Path("/tmp/x"), only=("metaln",))) == ["metaln"]
    with pytest.raises(FlowError, match="antenna deck runs alone"):
        drc.deck_args(GDS, TOP, Path("/tmp/x"), only=("antenna", "metaln"))


def test_the_signoff_runs_every_deck_of_the_kit_but_density() -> None:
    """Issue 37: the brief leaves only density and fill to a finished tile.  Every deck run_drc.py
    can run -- each switch that adds a deck on (--antenna), none that drops one -- is in the
    sign-off's run, but density; and the record says so."""
    everything = drc.tables([f"--path={GDS}", f"--topcell={TOP}", "--run_dir=/tmp/x", "--mp=2", "--antenna"])
    got = drc.tables(drc.deck_args(GDS, TOP, Path("/tmp/x")))
    assert set(everything) - set(got) == {"density"} and set(got) <= set(everything)
    scope = drc.scope()
    assert "antenna" in scope and "extra rules" in scope and scope.endswith("no density") and ";" not in scope


# ------------------------------------------------------------- the flow's side
INCOMPLETE = drc.Incomplete(GDS, Path("/b/drc"), {"metaln": "no log"}, Counter({"M1.b": 1}))


def test_signoff_layout_records_an_incomplete_drc_and_runs_the_rest(monkeypatch, tmp_path: Path) -> None:
    def broken(*a, **k):
        raise INCOMPLETE
    monkeypatch.setattr(flow, "layout", lambda *a, **k: tmp_path / "bias.gds")
    monkeypatch.setattr(flow, "bbox_um", lambda *a: (1.0, 1.0))
    monkeypatch.setattr(flow.drc, "run", broken)
    monkeypatch.setattr(flow.layout_rules, "run", lambda gds, top, rules: {"r": "pass"})
    so = flow.signoff_layout("bias", variant="t_drc_incomplete", checks=("drc", "layout_rule"))
    assert so["drc_violations"] is None and so["drc_rules"] == {"M1.b": 1}
    assert "table(s) metaln did not run" in so["drc_error"]
    assert so["layout_rules"] == {"r": "pass"}       # the other checks still ran


def test_drc_that_wrote_nothing_is_a_failing_verdict(monkeypatch, tmp_path: Path) -> None:
    def broken(*a, **k):
        raise FlowError("DRC on x.gds wrote no report (exit 1)")
    monkeypatch.setattr(flow.drc, "run", broken)
    v = flow.drc_verdict(tmp_path / "x.gds", TOP, tmp_path / "drc")
    assert v["drc_violations"] is None and "wrote no report" in v["drc_error"]


def test_planted_drc_fault_is_not_caught_by_an_incomplete_drc() -> None:
    f = {"name": "spacing", "expect": ["M1.b", "M2.b"]}
    assert faults.drc_caught(f, {"drc_violations": 1, "drc_rules": {"M2.b": 1}})[0]
    caught, why = faults.drc_caught(f, {"drc_violations": None, "drc_rules": {"M1.b": 1},
                                        "drc_error": str(INCOMPLETE)})
    assert not caught and "DRC did not run whole" in why and "metaln" in why


def test_signoff_line_fails_an_incomplete_drc(tmp_path: Path) -> None:
    d = tmp_path / "bias"
    d.mkdir()
    base = {"lvs": "match", "pex_netlist": "x.spice", "area_um2": 1.0,
            "pex_audit": {"problems": [], "resistors": 10, "capacitors": 10}}
    (d / "signoff.json").write_text(json.dumps({**base, "drc_violations": 0, "drc_rules": {}}))
    lines, ok = check.signoff_lines(["bias"], tmp_path)
    assert ok and "DRC 0 violations (PASS)" in lines[0]
    (d / "signoff.json").write_text(json.dumps({**base, "drc_violations": None, "drc_rules": {"M1.b": 1},
                                                "drc_error": str(INCOMPLETE)}))
    lines, ok = check.signoff_lines(["bias"], tmp_path)
    assert not ok and "DRC did not run whole" in lines[0] and "metaln" in lines[0] and "(FAIL)" in lines[0]
    assert "| LVS match (PASS)" in lines[0]            # the rest of the line is kept


# ----------------------------------------- the handed-over case, the kit live
CASE = ROOT / "tests" / "fixtures" / "cases" / "c-drc-table-stops"


@pytest.mark.parametrize("fault", [None, "spacing"], ids=["bias-clean", "bias-spacing"])
def test_case_drc_table_stops(monkeypatch, tmp_path: Path, fault: str | None) -> None:
    """The case's README: the metaln table's klayout exits 1; the gate must fail naming it,
    on the clean bias and on the planted spacing fault (whose M2.b sits in that table)."""
    gds = flow.layout("bias", fault=fault, variant=f"case_drc_table_stops_{fault or 'clean'}")
    monkeypatch.setenv("PATH", f"{CASE / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CRASH_TABLE", "metaln")
    with pytest.raises(drc.Incomplete) as exc:
        drc.run(gds, "bias", tmp_path / "drc")
    print(exc.value)
    assert list(exc.value.not_run) == ["metaln"], exc.value.not_run
    assert "table(s) metaln did not run" in str(exc.value) and "\n" not in str(exc.value)


# ------------------------------------ rules on both sides of their limits, the kit live
LIMITS = yaml.safe_load((ROOT / "tests" / "cases" / "drc_limits" / "cases.yaml").read_text())
PITCH = 20.0          # um between the cases' origins along x


def _draw_limits(path: Path, rules: dict, grid: float) -> dict[str, tuple]:
    """The cases of cases.yaml in one GDS; returns name -> the case's box (um) and its limit."""
    import klayout.db as kdb
    from bospur.layout import layer
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("limits")
    where = {}
    for i, c in enumerate(LIMITS["cases"]):
        x0, size = i * PITCH, round(rules[c["rule"]] + c["steps"] * grid, 6)
        li = ly.layer(*layer(c["layer"]))
        if c["kind"] == "space":
            rects = [(x0, 0.0, x0 + c["line"], c["length"]),
                     (x0 + c["line"] + size, 0.0, x0 + 2 * c["line"] + size, c["length"])]
        elif c["kind"] == "width":
            rects = [(x0, 0.0, x0 + size, c["length"])]
        else:
            raise ValueError(c["kind"])
        for r in rects:
            top.shapes(li).insert(kdb.DBox(*r))
        where[c["name"]] = (kdb.DBox(x0 - 1.0, -1.0, x0 + PITCH / 2, c["length"] + 1.0), size)
    ly.write(str(path))
    return where


def _violations_at(run_dir: Path) -> list[tuple[str, object]]:
    """(rule, the marker's centre) of every item of the run's report."""
    import klayout.rdb as rdb
    out = []
    for path in sorted(run_dir.glob("*.lyrdb")):
        db = rdb.ReportDatabase("drc")
        db.load(str(path))
        for item in db.each_item():
            rule = db.category_by_id(item.category_id()).name()
            for v in item.each_value():
                kinds = [k for k in ("edge_pair", "polygon", "edge", "box") if getattr(v, f"is_{k}")()]
                if kinds:        # (the antenna deck's markers carry numbers besides their polygon)
                    out.append((rule, getattr(v, kinds[0])().bbox().center()))
    return out


def test_rules_pass_at_their_limit_and_fail_one_grid_step_past(tmp_path: Path) -> None:
    """Each case of tests/cases/drc_limits/cases.yaml: exactly at the kit's limit no violation,
    one 5 nm grid step past it the rule fires there (and only there), through the gate."""
    gds = tmp_path / "limits.gds"
    _, _, switches = drc.kit_switches(drc.deck_args(gds, "limits", tmp_path / "drc", only=tuple(LIMITS["tables"])))
    kit = json.loads(Path(switches["drc_json"]).read_text())["drc_rules"]
    where = _draw_limits(gds, kit, float(kit["grid"]))
    found = drc.run(gds, "limits", tmp_path / "drc", only=tuple(LIMITS["tables"]))
    marks = _violations_at(tmp_path / "drc")
    assert sum(found.values()) == len(marks)
    for c in LIMITS["cases"]:
        box, size = where[c["name"]]
        here = sorted({rule for rule, at in marks if box.contains(at)})
        print(f"{c['name']}: {c['layer']} {c['kind']} {size:g} um (rule {c['rule']} = {kit[c['rule']]:g}): {here or 'pass'}")
        assert here == ([] if c["expect"] == "pass" else [c["expect"]]), (c["name"], here)
    assert all(any(box.contains(at) for box, _ in where.values()) for _, at in marks), marks


# --------------------------------------------- a garbled or partly written input, the kit live
@pytest.mark.parametrize("damage", ["truncated", "garbled", "wrong-top-cell"])
def test_garbled_input_fails_the_gate(tmp_path: Path, damage: str) -> None:
    """A GDS cut off half-way (a partly written file), bytes that are no GDS, a top cell the
    file lacks: the deck's table cannot run, and the gate fails naming it (one table of the
    deck, as in the limits test: seconds)."""
    import klayout.db as kdb
    from bospur.layout import layer
    ly = kdb.Layout()
    top = ly.create_cell("limits")
    for i in range(200):
        top.shapes(ly.layer(*layer("Metal2"))).insert(kdb.DBox(i * 1.0, 0, i * 1.0 + 0.3, 3.0))
    gds = tmp_path / "in.gds"
    ly.write(str(gds))
    data = gds.read_bytes()
    if damage == "truncated":
        gds.write_bytes(data[: len(data) // 2])
    elif damage == "garbled":
        gds.write_bytes(bytes((b * 7 + 13) % 256 for b in data))
    with pytest.raises(drc.Incomplete) as exc:
        drc.run(gds, "nosuch" if damage == "wrong-top-cell" else "limits", tmp_path / "drc", only=("metaln",))
    assert list(exc.value.not_run) == ["metaln"] and "\n" not in str(exc.value), str(exc.value)


# ------------------------------------------- the antenna rule on both sides of its limit, the kit live
ANTENNA = yaml.safe_load((ROOT / "tests" / "cases" / "drc_antenna" / "cases.yaml").read_text())
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
APITCH = 20.0         # um between the cases' origins along x


def _draw_antenna(path: Path, limit: float, grid: float) -> dict[str, tuple]:
    """The cases of drc_antenna/cases.yaml in one GDS; returns name -> (the case's box, the
    cumulative metal-to-gate area ratio drawn)."""
    import math
    import klayout.db as kdb
    from bospur.layout import layer
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("antenna")
    gw, gl, h = ANTENNA["gate"]["w"], ANTENNA["gate"]["l"], ANTENNA["plate_h"]
    where = {}
    for i, c in enumerate(ANTENNA["cases"]):
        x0 = i * APITCH
        net: dict[str, list] = {}            # the metal joined to the gate, but the plate: layer -> boxes

        def put(name: str, b: tuple, purpose: str = "drawing", on_net: bool = False) -> None:
            top.shapes(ly.layer(*layer(name, purpose))).insert(kdb.DBox(*b))
            if on_net:
                net.setdefault(name, []).append(kdb.DBox(*b))

        xc, yc = x0 + 0.5, gw + 0.55         # the gate's contact on the field, its stack above it

        def sq(s: float, dx: float = 0.0) -> tuple:
            return (xc + dx - s / 2, yc - s / 2, xc + dx + s / 2, yc + s / 2)

        put("Activ", (x0, 0.0, x0 + 1.0, gw))                                  # n+ (no pSD): an NMOS
        put("GatPoly", (xc - gl / 2, -0.3, xc + gl / 2, gw + 0.8))             # gate gw x gl, onto the field
        put("GatPoly", (xc - 0.25, gw + 0.3, xc + 0.25, gw + 0.8))             # its contact pad
        put("Cont", sq(0.16))
        put("Metal1", sq(0.4), on_net=True)
        k = METALS.index(c["plate"])
        for m in METALS[1:k + 1]:
            put(CUT_BELOW[m], sq(0.19))
            if m != c["plate"] or c.get("bridge"):
                put(m, sq(0.4), on_net=True)
        x_plate = xc - 0.2                   # the plate over the stack, or 0.5 um clear of it, bridged
        if c.get("bridge"):
            x_plate = xc + 0.2 + 0.5
            put(CUT_BELOW[c["bridge"]], sq(0.19))
            put(CUT_BELOW[c["bridge"]], sq(0.19, dx=0.9))
            put(c["bridge"], (xc - 0.2, yc - 0.2, x_plate + 0.4, yc + 0.2), on_net=True)
        if c.get("diode"):                   # the kit's dantenna shape: contacted n+ under Recog.diode
            d = (x0 - 1.5, gw + 0.16, x0 - 0.72, gw + 0.94)
            put("Activ", d)
            put("Recog", (d[0] - 0.1, d[1] - 0.1, d[2] + 0.1, d[3] + 0.1), "diode")
            dc = ((d[0] + d[2]) / 2, (d[1] + d[3]) / 2)
            put("Cont", (dc[0] - 0.08, dc[1] - 0.08, dc[0] + 0.08, dc[1] + 0.08))
            put("Metal1", (dc[0] - 0.2, yc - 0.2, xc, yc + 0.2), on_net=True)
        # the plate's length: the metal joined to the gate (merged per layer, in um^2) and the plate
        # over the gate's area `steps` grid steps of length from the limit (never on it: >= fires)
        fixed = sum(kdb.Region([b.to_itype(ly.dbu) for b in boxes]).merged().area() * ly.dbu ** 2
                    for boxes in net.values())
        exact = (limit * gw * gl - fixed) / h
        n = math.ceil(exact / grid - 1e-9) if c["steps"] > 0 else math.floor(exact / grid + 1e-9)
        n += c["steps"] - 1 if c["steps"] > 0 else c["steps"] + 1
        if abs(n * grid - exact) < 1e-9:
            raise ValueError(f"{c['name']}: the plate lies on the limit; move a case's geometry")
        length = round(n * grid, 6)
        put(c["plate"], (x_plate, yc - 0.2, x_plate + length, yc - 0.2 + h))
        where[c["name"]] = (kdb.DBox(x0 - 2.0, -1.0, x0 + APITCH - 2.0, yc + h + 1.0),
                            (fixed + length * h) / (gw * gl))
    ly.write(str(path))
    return where


def test_antenna_rule_fails_just_over_its_limit_and_passes_under_or_protected(tmp_path: Path) -> None:
    """Each case of tests/cases/drc_antenna/cases.yaml through the gate, the kit's antenna deck
    alone: one 5 nm step of plate over Ant.b's ratio it fires there (Ant.b_<plate layer> and the
    layers above, which carry the cumulative ratio), one step under nothing fires, and over but
    with a protection diode, or joined only on the metal above (the DCO's bank bits), nothing
    fires either."""
    gds = tmp_path / "antenna.gds"
    _, _, switches = drc.kit_switches(drc.deck_args(gds, "antenna", tmp_path / "drc", only=("antenna",)))
    kit = json.loads(Path(switches["drc_json"]).read_text())["drc_rules"]
    where = _draw_antenna(gds, float(kit["Ant_b"]), float(kit["grid"]))
    found = drc.run(gds, "antenna", tmp_path / "drc", only=("antenna",))
    marks = _violations_at(tmp_path / "drc")
    assert sum(found.values()) == len(marks)
    for c in ANTENNA["cases"]:
        box, ratio = where[c["name"]]
        here = sorted({rule for rule, at in marks if box.contains(at)})
        print(f"{c['name']}: ratio {ratio:.3f} (Ant_b = {kit['Ant_b']:g}): {here or 'pass'}")
        assert (ratio > kit["Ant_b"]) == (c["steps"] > 0)
        want = [] if c["expect"] == "pass" else \
            sorted(f"Ant.b_{m}" for m in METALS[METALS.index(c["expect"].split("_", 1)[1]):])
        assert here == want, (c["name"], here)
    assert all(any(box.contains(at) for box, _ in where.values()) for _, at in marks), marks
