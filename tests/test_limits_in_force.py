"""The limits in force (issue 39): spec/spec.yaml is held, on every load, to spec/limits_in_force.yaml,
and that record is held here to git history.

The brief: "a limit may be revised once, at the first milestone and from hand analysis ... After
that the table is fixed."  Each kind of change to a limit in force -- eased, tightened, min turned
into max, a check or a row removed, a check added with a new limit, its unit or its least count
changed -- on a confirmed, a revised and a derived row, one least count past, must fail the load
naming the row; a change below one count, and the table as it stands, load.
"""
from __future__ import annotations

import copy
import subprocess
from pathlib import Path

import pytest
import yaml

from bospur import spec as specmod
from bospur.env import LIMITS_IN_FORCE_FILE, ROOT, SPEC_FILE, FlowError

TABLE = yaml.safe_load(SPEC_FILE.read_text())
RECORD = specmod.read_limits_in_force()
MILESTONE_WORDS = f"fixed at the first milestone (commit {specmod.FIRST_MILESTONE[:7]}, issue 2"

# one row of each status, each side and a window: (row, check, side)
CASES = [("R04", "i_core", "max"),        # confirmed (the brief's own figure)
         ("R02", "kpush", "max"),         # revised at the first milestone (1.0 MHz/V, the brief's 2.0)
         ("D03", "t_start", "max"),       # derived, a max
         ("D05", "swing_diff", "min"),    # derived, a min
         ("D01", "iout_dco", "min"),      # derived, the two sides of a window
         ("D01", "iout_dco", "max")]


def _ids(cases) -> list[str]:
    return [f"{r}-{q}-{s}" for r, q, s in cases]


def _check(data: dict, rid: str, q: str) -> dict:
    return next(c for r in data["rows"] if r["id"] == rid for c in r["checks"] if c["quantity"] == q)


def _row(data: dict, rid: str) -> dict:
    return next(r for r in data["rows"] if r["id"] == rid)


def _outward(side: str) -> int:
    """The direction that eases a limit on `side`: down for a min, up for a max."""
    return -1 if side == "min" else 1


def _edited(edit) -> dict:
    data = copy.deepcopy(TABLE)
    edit(data)
    return data


def _write(tmp_path: Path, data: dict, name: str = "spec.yaml") -> Path:
    p = tmp_path / name
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


def _refused(tmp_path: Path, data: dict, rid: str, q: str, now: str, was: str | None) -> None:
    """The load fails naming the row (whichever of the table's checks meets the change first),
    and the limits in force alone name the row, the check, its limit now, the limit in force and
    where that comes from, in one line."""
    with pytest.raises(FlowError, match=f"spec row {rid}"):
        specmod.load(_write(tmp_path, data))
    probs = specmod.limits_in_force_problems(data, RECORD)
    mine = [p for p in probs if p.startswith(f"spec row {rid}: check '{q}'")]
    assert len(mine) == 1 and len(probs) == 1, probs
    assert now in mine[0] and "\n" not in mine[0], mine[0]
    if was is not None:
        assert f"the limit in force is {was}, " in mine[0] and MILESTONE_WORDS in mine[0], mine[0]
        assert "spec/limits_in_force.yaml" in mine[0], mine[0]


def test_the_table_as_it_stands_is_the_limits_in_force() -> None:
    assert specmod.limits_in_force_problems(TABLE, RECORD) == []
    specmod.load()
    # every check of the table has its entry and nothing else is recorded
    assert {(r["id"], c["quantity"]) for r in TABLE["rows"] for c in r["checks"]} == set(RECORD.checks)


# ------------------------------------------------------------- each kind of change, one count past
@pytest.mark.parametrize("by", [1, -1], ids=["eased", "tightened"])
@pytest.mark.parametrize("rid,q,side", CASES, ids=_ids(CASES))
def test_a_limit_in_force_moved_one_count_either_way_is_refused(tmp_path: Path, rid, q, side, by) -> None:
    e = RECORD.checks[(rid, q)]
    lc = RECORD.least_count[e.unit]
    old = getattr(e, side)
    new = round(old + by * _outward(side) * lc, 9)
    data = _edited(lambda d: _check(d, rid, q).__setitem__(side, new))
    lo, hi = (new, e.max) if side == "min" else (e.min, new)
    _refused(tmp_path, data, rid, q, f"is {specmod.limit_words(lo, hi, e.unit)}; ",
             specmod.limit_words(e.min, e.max, e.unit))


@pytest.mark.parametrize("rid,q,side", CASES, ids=_ids(CASES))
def test_a_change_below_one_count_is_the_same_limit(tmp_path: Path, rid, q, side) -> None:
    """0.4 of a count either way: the limit judged is the same (limits compare in least counts)."""
    e = RECORD.checks[(rid, q)]
    lc = RECORD.least_count[e.unit]
    for by in (0.4, -0.4):
        data = _edited(lambda d: _check(d, rid, q).__setitem__(side, round(getattr(e, side) + by * lc, 9)))
        assert specmod.limits_in_force_problems(data, RECORD) == []
        if _row(TABLE, rid)["status"] != "confirmed":   # a confirmed limit is also the brief's figure exactly
            specmod.load(_write(tmp_path, data))


SINGLE = [c for c in CASES if c[0] != "D01"]


@pytest.mark.parametrize("rid,q,side", SINGLE, ids=_ids(SINGLE))
def test_a_min_turned_into_a_max_is_refused(tmp_path: Path, rid, q, side) -> None:
    e = RECORD.checks[(rid, q)]
    other = "max" if side == "min" else "min"

    def swap(d):
        c = _check(d, rid, q)
        c[other] = c.pop(side)
    lim = getattr(e, side)
    now = specmod.limit_words(lim if other == "min" else None, lim if other == "max" else None, e.unit)
    _refused(tmp_path, _edited(swap), rid, q, f"is {now}; ", specmod.limit_words(e.min, e.max, e.unit))


@pytest.mark.parametrize("side", ["min", "max"])
def test_one_side_of_a_window_removed_is_refused(tmp_path: Path, side) -> None:
    e = RECORD.checks[("D01", "iout_dco")]
    data = _edited(lambda d: _check(d, "D01", "iout_dco").pop(side))
    lo, hi = (None, e.max) if side == "min" else (e.min, None)
    _refused(tmp_path, data, "D01", "iout_dco", f"is {specmod.limit_words(lo, hi, e.unit)}; ", "75..125 uA")


REMOVABLE = [("R07", "inl"), ("R03", "spur_ripple"), ("R02", "kpush"), ("D02", "line_sens"), ("D03", "t_start")]


@pytest.mark.parametrize("rid,q", REMOVABLE, ids=[f"{r}-{q}" for r, q in REMOVABLE])
def test_a_check_in_force_removed_is_refused(tmp_path: Path, rid, q) -> None:
    """A confirmed row's second check, a second method, a revised row's only check (the table
    refuses a row without checks) and a derived row's."""
    e = RECORD.checks[(rid, q)]

    def drop(d):
        row = _row(d, rid)
        row["checks"] = [c for c in row["checks"] if c["quantity"] != q]
        if not row["checks"]:       # the row's only check: the row goes (a row without checks is refused anyway)
            d["rows"] = [r for r in d["rows"] if r["id"] != rid]
    data = _edited(drop)
    if rid.startswith("R") and not _row(TABLE, rid)["checks"][1:]:
        with pytest.raises(FlowError, match="brief rows"):           # every brief row stays
            specmod.load(_write(tmp_path, data))
        assert specmod.limits_in_force_problems(data, RECORD)[0].startswith(f"spec row {rid}: check '{q}' is gone")
        return
    _refused(tmp_path, data, rid, q, "is gone; ", specmod.limit_words(e.min, e.max, e.unit))


def test_a_derived_row_removed_is_refused(tmp_path: Path) -> None:
    data = _edited(lambda d: d.__setitem__("rows", [r for r in d["rows"] if r["id"] != "D05"]))
    _refused(tmp_path, data, "D05", "swing_diff", "is gone; ", ">= 0.4 Vpp")


ADDED = [("R04", {"quantity": "i_core_peak", "unit": "mA", "max": 4.5, "brief_figure": 4.0}),
         ("R02", {"quantity": "kpush_dynamic", "unit": "MHz/V", "max": 1.5, "brief_figure": 2.0}),
         ("D03", {"quantity": "t_settle", "unit": "us", "max": 3.0, "brief_figure": None}),
         ("D05", {"quantity": "swing_single", "unit": "Vpp", "min": 0.2, "brief_figure": None})]


@pytest.mark.parametrize("rid,chk", ADDED, ids=[f"{r}-{c['quantity']}" for r, c in ADDED])
def test_a_check_added_with_a_new_limit_is_refused(tmp_path: Path, rid, chk) -> None:
    data = _edited(lambda d: _row(d, rid)["checks"].append(dict(chk)))
    now = specmod.limit_words(chk.get("min"), chk.get("max"), chk["unit"])
    _refused(tmp_path, data, rid, chk["quantity"], f"({now}) is not a limit in force", None)
    assert "no limit is added after it" in specmod.limits_in_force_problems(data, RECORD)[0]


def test_a_derived_row_added_is_refused(tmp_path: Path) -> None:
    def add(d):
        new = copy.deepcopy(_row(d, "D03"))
        new.update(id="D06", name="bias_settle")
        new["checks"] = [{"quantity": "t_settle", "unit": "us", "max": 8.0, "brief_figure": None}]
        d["rows"].append(new)
    _refused(tmp_path, _edited(add), "D06", "t_settle", "(<= 8 us) is not a limit in force", None)


def test_a_check_renamed_is_one_removed_and_one_added(tmp_path: Path) -> None:
    data = _edited(lambda d: _check(d, "D03", "t_start").__setitem__("quantity", "t_startup"))
    probs = specmod.limits_in_force_problems(data, RECORD)
    assert [p.split(";")[0].split(" (")[0] for p in probs] == [
        "spec row D03: check 't_startup'", "spec row D03: check 't_start' is gone"], probs
    with pytest.raises(FlowError, match="spec row D03"):
        specmod.load(_write(tmp_path, data))


def test_a_unit_changed_with_its_figure_is_refused(tmp_path: Path) -> None:
    """D04's 300 uA written as 0.3 mA: the same current in another unit and least count; refused
    (the unit is part of the limit in force)."""
    def edit(d):
        c = _check(d, "D04", "idd_ua")
        c["unit"], c["max"] = "mA", 0.3
    _refused(tmp_path, _edited(edit), "D04", "idd_ua", "is <= 0.3 mA; ", "<= 300 uA")


@pytest.mark.parametrize("unit,rows", [("us", ["D03"]), ("Vpp", ["D05"]), ("MHz/V", ["R02"])])
def test_a_coarser_least_count_is_refused(tmp_path: Path, unit, rows) -> None:
    """A count ten times coarser passes a figure past the limit by up to half of it (D03: 5.004 us
    judges as 5.00 at 0.01 us); it is a change to the limits judged and names each row judged in
    that unit."""
    data = _edited(lambda d: d["least_count"].__setitem__(unit, RECORD.least_count[unit] * 10))
    probs = specmod.limits_in_force_problems(data, RECORD)
    assert [p.split(":")[0] for p in probs] == [f"spec row {r}" for r in rows], probs
    assert all("judged at" in p and "issue 17" in p for p in probs), probs
    with pytest.raises(FlowError, match=f"spec row {rows[0]}"):
        specmod.load(_write(tmp_path, data))


@pytest.mark.parametrize("rid,q,side", CASES, ids=_ids(CASES))
def test_every_changed_check_is_named(rid, q, side) -> None:
    """Two limits eased at once: both rows named."""
    def edit(d):
        c = _check(d, rid, q)
        c[side] = round(c[side] + _outward(side) * 0.5, 9)
        t = _check(d, "D03", "t_start") if rid != "D03" else _check(d, "D05", "swing_diff")
        t["max" if rid != "D03" else "min"] = 6.0 if rid != "D03" else 0.38
    probs = specmod.limits_in_force_problems(_edited(edit), RECORD)
    assert len(probs) == 2 and any(p.startswith(f"spec row {rid}: check '{q}'") for p in probs), probs


# ------------------------------------------------------------------------------ the record itself
def _record_with(tmp_path: Path, edit) -> Path:
    data = yaml.safe_load(LIMITS_IN_FORCE_FILE.read_text())
    edit(data)
    return _write(tmp_path, data, "limits_in_force.yaml")


def test_the_record_is_read_whole() -> None:
    assert RECORD.milestone == specmod.FIRST_MILESTONE and RECORD.issue == 2
    assert RECORD.checks[("D03", "t_start")] == specmod.InForce("D03", "t_start", "us", None, 5.0)
    ripple = RECORD.checks[("R03", "spur_ripple")]
    assert ripple.same_limit_as == "spur_5mhz" and ripple.max == -50.0 and ripple.added
    assert "this second method since commit 45dcdc1" in RECORD.origin(ripple)


@pytest.mark.parametrize("edit,msg", [
    (lambda d: d["milestone"].__setitem__("commit", "f7b12c8" + "0" * 33), "is not the first milestone"),
    (lambda d: d["rows"]["R03"]["spur_ripple"].__setitem__("max", -45.0), "is not a second method"),
    (lambda d: d["rows"]["D03"].__setitem__("t_settle", {"unit": "us", "max": 8.0, "added": "a" * 40,
                                                         "same_limit_as": "t_start"}), "is not a second method"),
    (lambda d: d["rows"]["D03"].__setitem__("t_settle", {"unit": "us", "max": 5.0, "added": "a" * 40}),
     "names the commit that added it"),
    (lambda d: d["rows"]["D03"]["t_start"].pop("max"), "neither min nor max"),
    (lambda d: d["least_count"]["units"].pop("us"), "no unit with a least count"),
], ids=["milestone-moved", "second-method-eased", "new-limit-as-second-method", "added-without-base",
        "no-limit", "no-least-count"])
def test_a_record_off_its_own_rules_is_refused(tmp_path: Path, edit, msg) -> None:
    with pytest.raises(FlowError, match=msg):
        specmod.read_limits_in_force(_record_with(tmp_path, edit))
    with pytest.raises(FlowError, match=msg):
        specmod.load(in_force=_record_with(tmp_path, edit))


def test_a_missing_record_is_refused(tmp_path: Path) -> None:
    with pytest.raises(FlowError, match="limits in force .* are missing"):
        specmod.load(in_force=tmp_path / "none.yaml")


# ------------------------------------------------------------------------- the record and history
def _git(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)


def _history_missing() -> str | None:
    """Why the record cannot be held to history here, or None when it can.  A shallow clone (or
    no clone) lacks the milestone: said so, the test skipped by name; a full clone without the
    milestone has lost the history the record cites, and fails."""
    top = _git("rev-parse", "--show-toplevel").stdout.strip()
    if not top or Path(top).resolve() != ROOT.resolve():
        return f"{ROOT} is not a git clone: spec/limits_in_force.yaml is held to spec/spec.yaml on every load, " \
               f"but not to the history of the first milestone here"
    if _git("cat-file", "-e", f"{specmod.FIRST_MILESTONE}^{{commit}}").returncode == 0:
        return None
    if _git("rev-parse", "--is-shallow-repository").stdout.strip() == "true":
        return f"this clone is shallow and lacks the first milestone (commit {specmod.FIRST_MILESTONE[:7]}, " \
               f"issue 2): spec/limits_in_force.yaml is held to spec/spec.yaml on every load, but not to history " \
               f"here (`git fetch --unshallow` brings it)"
    pytest.fail(f"this clone's history lacks the first milestone (commit {specmod.FIRST_MILESTONE}, issue 2) that "
                f"spec/limits_in_force.yaml cites: the history was rewritten or the record names a commit not in it")


def _table_at(commit: str) -> dict | None:
    r = _git("show", f"{commit}:spec/spec.yaml")
    return yaml.safe_load(r.stdout) if r.returncode == 0 else None


def _in_history(commit: str) -> bool:
    return _git("merge-base", "--is-ancestor", commit, "HEAD").returncode == 0


def record_against_history(record: specmod.LimitsInForce) -> list[str]:
    """The record against git history: every check of the milestone's table here with its unit
    and limits, nothing else from the milestone; each later entry present, with its limits, in the
    commit that added it; the least counts those of the commit that introduced them.  One line per
    difference, naming the row."""
    out = []
    if not _in_history(record.milestone):
        out.append(f"the milestone {record.milestone[:7]} is not in HEAD's history")
    at = _table_at(record.milestone) or {"rows": []}
    then = {(r["id"], c["quantity"]): c for r in at["rows"] for c in r["checks"]}
    for (rid, q), c in then.items():
        e = record.checks.get((rid, q))
        was = specmod.limit_words(c.get("min"), c.get("max"), c["unit"])
        if e is None or e.added:
            out.append(f"row {rid} check '{q}' ({was} at the milestone) is not recorded as fixed there")
        elif e.unit != c["unit"] or not record.same(e.unit, e.min, c.get("min")) or \
                not record.same(e.unit, e.max, c.get("max")):
            out.append(f"row {rid} check '{q}': the record says {specmod.limit_words(e.min, e.max, e.unit)}, "
                       f"the milestone's table {was}")
    for (rid, q), e in record.checks.items():
        if not e.added:
            if (rid, q) not in then:
                out.append(f"row {rid} check '{q}' is recorded as fixed at the milestone; its table has no such check")
            continue
        later = _table_at(e.added) if _in_history(e.added) else None
        c = next((c for r in (later or {}).get("rows", []) if r["id"] == rid for c in r["checks"]
                  if c["quantity"] == q), None)
        if (rid, q) in then:
            out.append(f"row {rid} check '{q}' is recorded as added at {e.added[:7]}; it was in the milestone's table")
        elif c is None or c["unit"] != e.unit or not record.same(e.unit, e.min, c.get("min")) or \
                not record.same(e.unit, e.max, c.get("max")):
            out.append(f"row {rid} check '{q}' is recorded as added at {e.added[:7]} with "
                       f"{specmod.limit_words(e.min, e.max, e.unit)}; that commit's table (in HEAD's history) has "
                       + ("no such check" if c is None else specmod.limit_words(c.get("min"), c.get("max"), c["unit"])))
    lcs = ((_table_at(record.least_count_since) if _in_history(record.least_count_since) else None) or {}).get(
        "least_count") or {}
    for u, v in record.least_count.items():
        if lcs.get(u) != v:
            out.append(f"least count of '{u}': the record says {v:g}, commit {record.least_count_since[:7]}'s table "
                       f"{lcs.get(u)}")
    return out


def _needs_history() -> None:
    why = _history_missing()
    if why:
        pytest.skip(why)


def test_the_record_is_the_first_milestones_table() -> None:
    """The record itself, against git: what the loader holds the table to is what the table
    was at the first milestone (plus R03's second method of its -50 dBc, added since)."""
    _needs_history()
    assert record_against_history(RECORD) == []


@pytest.mark.parametrize("edit,named", [
    (lambda d: d["rows"]["D03"]["t_start"].__setitem__("max", 6.0), "row D03 check 't_start': the record says <= 6 us"),
    (lambda d: d["rows"]["D05"]["swing_diff"].__setitem__("min", 0.38), "row D05 check 'swing_diff'"),
    (lambda d: d["rows"]["R02"]["kpush"].__setitem__("max", 1.05), "row R02 check 'kpush'"),
    (lambda d: d["rows"]["D01"]["iout_dco"].__setitem__("max", 124.99), "row D01 check 'iout_dco'"),
    (lambda d: d["rows"].pop("D02"), "row D02 check 'line_sens' (-15..15 %/V at the milestone) is not recorded"),
    (lambda d: d["rows"]["D03"].__setitem__("t_settle", {"unit": "us", "max": 5.0, "added": specmod.FIRST_MILESTONE,
                                                         "same_limit_as": "t_start"}),
     "row D03 check 't_settle' is recorded as added at 0293418"),
    (lambda d: d["rows"]["R03"]["spur_ripple"].__setitem__("added", specmod.FIRST_MILESTONE),
     "row R03 check 'spur_ripple' is recorded as added at 0293418 with <= -50 dBc; that commit's table"),
    (lambda d: d["least_count"]["units"].__setitem__("us", 0.01), "least count of 'us'"),
], ids=["D03-eased", "D05-eased", "R02-eased", "D01-tightened", "D02-dropped", "added-not-in-its-commit",
        "second-method-at-the-wrong-commit", "least-count"])
def test_a_record_edited_beside_the_table_fails_against_history(tmp_path: Path, edit, named) -> None:
    """The table and its record eased together load (the record is what the loader trusts);
    history refuses the record, naming the row."""
    _needs_history()
    rec = specmod.read_limits_in_force(_record_with(tmp_path, edit))
    probs = record_against_history(rec)
    assert any(named in p for p in probs), probs


def test_the_table_and_its_record_eased_together_load_but_fail_history(tmp_path: Path) -> None:
    _needs_history()
    path = _record_with(tmp_path, lambda d: d["rows"]["D03"]["t_start"].__setitem__("max", 6.0))
    data = _edited(lambda d: _check(d, "D03", "t_start").__setitem__("max", 6.0))
    specmod.load(_write(tmp_path, data), in_force=path)
    assert record_against_history(specmod.read_limits_in_force(path)) == [
        "row D03 check 't_start': the record says <= 6 us, the milestone's table <= 5 us"]
