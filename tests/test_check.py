"""The spec check must be able to fail: bad input, missing data, values outside limits."""
from __future__ import annotations

import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bospur import check, results
from bospur import spec as specmod
from bospur.env import ROOT, FlowError

CASES = ROOT / "tests" / "cases"
DATASHEET = yaml.safe_load((ROOT / "blocks" / "bias" / "cace" / "bias.yaml").read_text())


def _run(args: list[str], **env) -> subprocess.CompletedProcess:
    e = dict(os.environ, **env)
    return subprocess.run([sys.executable, "-m", *args], capture_output=True, text=True, cwd=ROOT, env=e)


@pytest.mark.parametrize("pdk", ["nokit", ""])
def test_wrong_pdk_is_refused_in_one_line(pdk: str) -> None:
    r = _run(["bospur.flow", "sim", "--block", "bias"], PDK=pdk)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "ihp-sg13g2" in r.stderr


def test_missing_kit_is_refused() -> None:
    r = _run(["bospur.flow", "sim", "--block", "bias"], PDK="ihp-sg13g2", PDK_ROOT="/nonexistent")
    assert r.returncode == 2 and "holds no ihp-sg13g2 kit" in r.stderr


def test_unknown_block_is_refused() -> None:
    r = _run(["bospur.flow", "sim", "--block", "nosuch"], PDK="ihp-sg13g2")
    assert r.returncode == 2 and "no block 'nosuch'" in r.stderr


def test_malformed_spec_names_the_row(tmp_path: Path) -> None:
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    chk = next(r for r in data["rows"] if r["id"] == "D01")["checks"][0]
    del chk["min"], chk["max"]
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    r = _run(["bospur.check", "--spec", str(p)])
    assert r.returncode == 2
    assert r.stderr.strip() == "error: spec row D01: check 'iout_dco' has neither min nor max"


def test_unparsable_spec_is_refused() -> None:
    r = _run(["bospur.check", "--spec", str(CASES / "spec_check_without_limit.yaml")])
    assert r.returncode == 2 and "spec row R04: check 'i_core' has neither min nor max" in r.stderr


def test_spec_refuses_a_dropped_brief_row(tmp_path: Path) -> None:
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    data["rows"] = [r for r in data["rows"] if r["id"] != "R07"]
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(FlowError, match="12"):
        specmod.load(p)


def test_bench_that_returns_nothing_fails_its_corner(tmp_path: Path) -> None:
    meas = results.read_cace_run(CASES / "cace_run_nodata", "bias", "schematic", DATASHEET)
    dead = [m for m in meas if m.value is None and m.parameter == "bias_dc"]
    assert dead and all(m.where == "ss 1.055V" for m in dead)
    assert "no convergence" in dead[0].error
    for src in ("schematic", "pex"):
        results.save(meas, tmp_path / "bias" / "results" / f"{src}.json")
    lines, ok = check.judge(specmod.load(), ["bias"], tmp_path)
    assert not ok
    d01 = [ln for ln in lines if ln.row == "D01"]
    assert d01 and all(ln.verdict == "FAIL" and "ss 1.055V" in ln.where for ln in d01)


def _fake(tmp_path: Path, iout: float) -> list:
    """D01 measured at every point its conditions name (full form), iout_dco at the ss 1.055 V
    point, 100 uA elsewhere."""
    spec = specmod.load()
    meas = [results.Measurement("bias", "schematic", "bias_dc", "iout_dco",
                                iout if w == "ss 1.055V" else 100e-6, w)
            for w in full_points(spec, spec.check("D01", "iout_dco"))]
    for src in ("schematic", "pex"):
        results.save(meas, tmp_path / "bias" / "results" / f"{src}.json")
    lines, _ = check.judge(spec, ["bias"], tmp_path)
    return [ln for ln in lines if ln.row == "D01"]


def test_value_outside_limit_fails_and_inside_passes(tmp_path: Path) -> None:
    c = specmod.load().check("D01", "iout_dco")
    assert all(ln.verdict == "FAIL" for ln in _fake(tmp_path, (c.max + 1) * 1e-6))
    assert all(ln.verdict == "FAIL" for ln in _fake(tmp_path, (c.min - 1) * 1e-6))
    assert all(ln.verdict == "PASS" for ln in _fake(tmp_path, (c.min + c.max) / 2 * 1e-6))


def test_value_on_an_inclusive_limit_passes_despite_float_rounding(tmp_path: Path) -> None:
    # 125 uA read back through the SI conversion is 125.00000000000001 uA
    assert results.to_unit(125e-6, "uA") > 125.0
    assert all(ln.verdict == "PASS" and ln.margin == "+0" for ln in _fake(tmp_path, 125e-6))
    assert all(ln.verdict == "FAIL" for ln in _fake(tmp_path, 125.01e-6))


def test_rows_of_unbuilt_blocks_never_pass(tmp_path: Path) -> None:
    lines, ok = check.judge(specmod.load(), [], tmp_path)
    assert all(ln.verdict == "not built" for ln in lines)


def test_unmeasured_row_of_a_built_block_fails(tmp_path: Path) -> None:
    for src in ("schematic", "pex"):
        results.save([], tmp_path / "bias" / "results" / f"{src}.json")
    lines, ok = check.judge(specmod.load(), ["bias"], tmp_path)
    assert not ok and all(ln.verdict == "FAIL" for ln in lines if ln.row.startswith("D0") and ln.row != "D05")


def test_unknown_unit_is_refused() -> None:
    with pytest.raises(FlowError):
        results.to_unit(1.0, "furlongs")


# ------------------------------------------------------------ spec/open.yaml
from bospur import openlist  # noqa: E402

OPEN_CASES = CASES / "open_list"


def full_points(spec: specmod.Spec, chk: specmod.Check) -> list[str]:
    """The `where` of every point a full-form (make signoff) run must measure for chk."""
    return [f"{c} {v:g}V" + (f" seed {sd}" if sd is not None else "")
            for c, v, sd in sorted(check.required_points(spec, chk, "full", "schematic", {}), key=str)]


def _iout(tmp_path: Path, value_ua: float, src: str) -> None:
    spec = specmod.load()
    meas = [results.Measurement("bias", src, "bias_dc", "iout_dco",
                                value_ua * 1e-6 if w == "ss 1.055V" else 100e-6, w)
            for w in full_points(spec, spec.check("D01", "iout_dco"))]
    results.save(meas, tmp_path / "bias" / "results" / f"{src}.json")


def _d01(tmp_path: Path, pex_ua: float, entries) -> tuple[list, bool]:
    _iout(tmp_path, 100.0, "schematic")
    _iout(tmp_path, pex_ua, "pex")
    spec = specmod.load()
    lines, ok = check.judge(spec, ["bias"], tmp_path, entries)
    return [ln for ln in lines if ln.row == "D01"], ok


def test_listed_failure_is_open_and_unlisted_failure_fails(tmp_path: Path) -> None:
    entries = openlist.load(OPEN_CASES / "d01_pex_listed.yaml").figures
    d01, _ = _d01(tmp_path, 70.0, entries)
    assert {ln.source: ln.verdict for ln in d01} == {"schematic": "PASS", "pex": "OPEN"}
    d01, _ = _d01(tmp_path, 70.0, [])
    assert {ln.source: ln.verdict for ln in d01} == {"schematic": "PASS", "pex": "FAIL"}


def test_listed_figure_that_passes_is_stale_and_fails(tmp_path: Path) -> None:
    entries = openlist.load(OPEN_CASES / "d01_pex_listed.yaml").figures
    d01, ok = _d01(tmp_path, 100.0, entries)
    assert {ln.source: ln.verdict for ln in d01} == {"schematic": "PASS", "pex": "STALE"} and not ok


def _d01_short(tmp_path: Path, pex_ua: float, entries) -> list:
    spec = specmod.load()
    for src, v in (("schematic", 100.0), ("pex", pex_ua)):
        meas = [results.Measurement("bias", src, "bias_dc", "iout_dco",
                                    v * 1e-6 if w == "ss 1.055V" else 100e-6, w)
                for w in full_points(spec, spec.check("D01", "iout_dco"))]
        results.save(meas, tmp_path / "bias" / "results" / f"{src}.json", form="short")
    lines, ok = check.judge(spec, ["bias"], tmp_path, entries)
    return [ln for ln in lines if ln.row == "D01" and ln.source == "pex"][0], ok


@pytest.mark.parametrize("pex_ua,verdict", [
    (70.0, "OPEN"),
    (70.0 + check.OPEN_DRIFT_COUNTS * 0.01, "OPEN"),           # within the drift: still what CI measures
    (70.0 - check.OPEN_DRIFT_COUNTS * 0.01, "OPEN"),
    (70.0 - (check.OPEN_DRIFT_COUNTS + 1) * 0.01, "MOVED"),    # one count further off: regressed
    (70.0 + (check.OPEN_DRIFT_COUNTS + 1) * 0.01, "MOVED"),    # or improved: the list's text is stale
], ids=["at", "drift-up", "drift-down", "regressed", "improved"])
def test_an_open_figure_is_held_to_what_ci_measures(tmp_path: Path, pex_ua: float, verdict: str) -> None:
    """Issue 26: a listed failure whose CI figure moves (worse, or better) no longer passes as OPEN."""
    entries = openlist.load(OPEN_CASES / "d01_pex_listed_ci_worst.yaml").figures
    line, ok = _d01_short(tmp_path, pex_ua, entries)
    assert line.verdict == verdict, line
    if verdict == "MOVED":
        assert not ok and ("regressed" if pex_ua < 70 else "improved") in line.where
        assert "update spec/open.yaml" in line.where


def _d01_short_at(tmp_path: Path, pex_ua: dict, entries) -> tuple:
    """D01 on the extracted view in the short form, 100 uA everywhere but the points given."""
    spec = specmod.load()
    for src in ("schematic", "pex"):
        meas = [results.Measurement("bias", src, "bias_dc", "iout_dco",
                                    (pex_ua.get(w, 100.0) if src == "pex" else 100.0) * 1e-6, w)
                for w in full_points(spec, spec.check("D01", "iout_dco"))]
        results.save(meas, tmp_path / "bias" / "results" / f"{src}.json", form="short")
    lines, ok = check.judge(spec, ["bias"], tmp_path, entries)
    return [ln for ln in lines if ln.row == "D01" and ln.source == "pex"][0], ok


@pytest.mark.parametrize("pex_ua,verdict,why", [
    ({"ss 1.055V": 70.0}, "OPEN", ""),
    # a second point missed, above the listed worst: the worst alone does not move
    ({"ss 1.055V": 70.0, "tt 1.2V": 74.99}, "MOVED", "missed at tt 1.2V, where spec/open.yaml has it met"),
    ({"ss 1.055V": 70.0, "tt 1.2V": 75.0}, "OPEN", ""),                  # at the limit: met
    # the listed point met, another missed at the same value: the worst is the same number
    ({"tt 1.2V": 70.0}, "MOVED", "met at ss 1.055V, listed as failing"),
], ids=["as-listed", "one-count-past-elsewhere", "at-limit-elsewhere", "moved-point"])
def test_an_open_figure_is_held_to_the_points_it_misses(tmp_path: Path, pex_ua: dict, verdict: str,
                                                       why: str) -> None:
    """Issue 26: a regression at a point that met the limit fails, even while the row's worst
    (held by ci_worst) stays where the list has it."""
    entries = openlist.load(OPEN_CASES / "d01_pex_listed_ci_worst.yaml").figures
    line, ok = _d01_short_at(tmp_path, pex_ua, entries)
    assert line.verdict == verdict, line
    if why:      # a MOVED line fails the check (the other rows of this case have no results)
        assert not ok
        assert why in line.where and "update spec/open.yaml" in line.where, line.where


def test_an_open_figure_ci_measures_must_give_its_ci_failing(tmp_path: Path) -> None:
    entries = openlist.load(OPEN_CASES / "d01_pex_listed_ci_worst.yaml").figures
    bare = [dataclasses.replace(e, ci_failing=()) for e in entries]
    line, ok = _d01_short_at(tmp_path, {"ss 1.055V": 70.0}, bare)
    assert line.verdict == "MOVED" and "gives no ci_failing" in line.where and "ss 1.055V" in line.where and not ok


@pytest.mark.parametrize("pts,msg", [
    ("[ss 1.055]", "is not 'corner vddV'"),
    ("[ss]", "is not 'corner vddV'"),
    ("[mc 1.055V 12349]", "is not 'corner vddV'"),
    ("[mc 1.055V seed x]", "is not 'corner vddV'"),
    ("ss 1.055V", "must be a list"),
    ("[ss 1.055V, ss 1.055V]", "names a point twice"),
])
def test_ci_failing_points_are_refused_when_garbled(tmp_path: Path, pts: str, msg: str) -> None:
    text = (OPEN_CASES / "d01_pex_listed_ci_worst.yaml").read_text().replace("ci_failing: [ss 1.055V]",
                                                                          f"ci_failing: {pts}")
    (tmp_path / "open.yaml").write_text(text)
    with pytest.raises(FlowError, match=msg):
        openlist.load(tmp_path / "open.yaml")


def test_ci_failing_reads_mc_points() -> None:
    assert openlist._ci_failing({"ci_failing": ["mc 1.055V seed 12349", "ss 1.32V"]}) == (
        ("mc", 1.055, 12349), ("ss", 1.32, None))


def test_an_open_figure_ci_measures_must_give_its_ci_worst(tmp_path: Path) -> None:
    entries = openlist.load(OPEN_CASES / "d01_pex_listed.yaml").figures      # no ci_worst
    line, ok = _d01_short(tmp_path, 70.0, entries)
    assert line.verdict == "MOVED" and "gives no ci_worst" in line.where and not ok
    # make signoff's full form is not held to the make test figure
    d01, _ = _d01(tmp_path, 60.0, openlist.load(OPEN_CASES / "d01_pex_listed_ci_worst.yaml").figures)
    assert {ln.source: ln.verdict for ln in d01}["pex"] == "OPEN"


def test_open_list_entry_must_name_a_real_check_and_a_plan() -> None:
    with pytest.raises(FlowError, match="row D01 has no check 'iout_aux'"):
        openlist.load(OPEN_CASES / "unknown_check.yaml")
    with pytest.raises(FlowError, match="no plan"):
        openlist.load(OPEN_CASES / "no_plan.yaml")


def test_empty_is_refused_while_the_list_holds_a_row(capsys) -> None:
    assert openlist.main(["--empty", "--file", str(OPEN_CASES / "d01_pex_listed.yaml")]) == 1
    assert "not empty: 1 figure(s) not met" in capsys.readouterr().err


def test_signoff_only_check_is_judged_when_measured(tmp_path: Path) -> None:
    spec = specmod.load()
    chk = spec.check("R03", "spur_ripple")
    # the ripple transient: CI measures it on the schematic, only make signoff on the extracted view
    assert chk.run_for("pex") == "signoff" and chk.run_for("schematic") == "test"
    line = check._worst(spec, "R03", "pex", chk, [], "-50", {})
    assert line.verdict == "signoff only"
    line = check._worst(spec, "R03", "schematic", chk, [], "-50", {})
    assert line.verdict == "FAIL" and "no bench measures it" in line.where
    pts = full_points(spec, chk)
    good = [results.Measurement("dco", "pex", "tb_dco_ripple", "spur_ripple", chk.max - 0.1, w) for w in pts]
    bad = results.Measurement("dco", "pex", "tb_dco_ripple", "spur_ripple", chk.max + 0.1, pts[0])
    assert check._worst(spec, "R03", "pex", chk, good + [bad], "-50", {}).verdict == "FAIL"
    assert check._worst(spec, "R03", "pex", chk, good, "-50", {}).verdict == "PASS"


def test_the_projects_open_list_is_valid() -> None:
    lst = openlist.load()
    assert all(e.plan and e.why for e in lst.figures) and all(n.plan for n in lst.not_built)


# ------------------------------------------- R03 under real ripple: its own points in CI and signoff
RIPPLE_CFG = yaml.safe_load((ROOT / "blocks" / "dco" / "block.yaml").read_text())


def _ripple(points: set, value: float, form: str) -> list[results.Measurement]:
    return [results.Measurement("dco", "schematic", "tb_dco_ripple", "spur_ripple", value,
                                f"{c} {v:g}V" + (f" seed {sd}" if sd is not None else "") + " sine 4.17MHz", form=form)
            for c, v, sd in sorted(points, key=str)]


def test_the_ripple_check_has_its_own_five_samples_at_1v08() -> None:
    spec = specmod.load()
    chk = spec.check("R03", "spur_ripple")
    full = check.required_points(spec, chk, "full", "schematic", RIPPLE_CFG)
    assert {p for p in full if p[0] == "mc"} == {("mc", 1.08, 12345 + k) for k in range(1, 6)}
    assert {p for p in full if p[0] != "mc"} == {(c, v, None) for c in ("tt", "ss", "ff") for v in (1.08, 1.2, 1.32)}
    # CI's short form (block.yaml short.coverage.schematic."R03/spur_ripple"): every corner at the
    # supplies the block's short scripts run (a script without --vdd runs every DC point of the
    # pushing bench); since issue 26 that is every supply, not only the failing 1.32 V
    short = check.required_points(spec, chk, "short", "schematic", RIPPLE_CFG)
    scripts = [s for s in RIPPLE_CFG["short"]["scripts"] if "tb_dco_ripple" in s]
    assert scripts
    vdds = {v for s in scripts for v in ([float(s.split("--vdd ")[1].split()[0])] if "--vdd " in s
                                         else [1.08, 1.2, 1.32])}
    assert vdds == {1.08, 1.2, 1.32}
    assert short == {(c, v, None) for c in ("tt", "ss", "ff") for v in vdds}
    # ... and only that check of the row is narrowed: spur_5mhz keeps its supplies
    s5 = check.required_points(spec, spec.check("R03", "spur_5mhz"), "short", "schematic", RIPPLE_CFG)
    assert {p[1] for p in s5 if p[0] != "mc"} == {1.08, 1.2, 1.32}


@pytest.mark.parametrize("form", ["short", "full"])
def test_the_ripple_check_fails_one_count_past_its_limit_and_missing_a_point(form: str) -> None:
    spec = specmod.load()
    chk = spec.check("R03", "spur_ripple")
    pts = check.required_points(spec, chk, form, "schematic", RIPPLE_CFG)
    lc = chk.least_count
    on = _ripple(pts, chk.max, form)
    assert check._worst(spec, "R03", "schematic", chk, on, "-50", RIPPLE_CFG).verdict == "PASS"
    past = _ripple(pts, chk.max + lc, form)
    assert check._worst(spec, "R03", "schematic", chk, past, "-50", RIPPLE_CFG).verdict == "FAIL"
    drop = sorted(pts, key=str)[0]
    line = check._worst(spec, "R03", "schematic", chk, _ripple(pts - {drop}, chk.max - 1, form), "-50", RIPPLE_CFG)
    assert line.verdict == "incomplete"
    if form == "full":   # one of the five mismatch samples at 1.08 V missing
        line = check._worst(spec, "R03", "schematic", chk,
                            _ripple(pts - {("mc", 1.08, 12348)}, chk.max - 1, form), "-50", RIPPLE_CFG)
        assert line.verdict == "incomplete" and "mc 1.08V seed 12348" in line.where


@pytest.mark.parametrize("mc,msg", [({"samples": 0, "vdd": 1.08}, "samples: N >= 1"),
                                    ({"samples": 5, "vdd": 1.1}, "mc vdd 1.1 is not one of"),
                                    ({"samples": 5}, "samples: N >= 1"),
                                    ("five", "mc must be true or false")])
def test_a_checks_own_monte_carlo_must_name_samples_and_a_spec_supply(tmp_path: Path, mc, msg) -> None:
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    chk = next(c for r in data["rows"] if r["id"] == "R03" for c in r["checks"] if c["quantity"] == "spur_ripple")
    chk["conditions"]["mc"] = mc
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(FlowError, match=msg):
        specmod.load(p)


@pytest.mark.parametrize("run", [{"schematic": "always"}, {"layout": "test"}, {}])
def test_a_per_netlist_run_must_name_a_netlist_and_a_run(tmp_path: Path, run) -> None:
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    chk = next(c for r in data["rows"] if r["id"] == "R03" for c in r["checks"] if c["quantity"] == "spur_ripple")
    chk["run"] = run
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(FlowError, match="must map schematic/pex"):
        specmod.load(p)


# ------------------------------------------ every row's limits through the judge (issue 31)
_SPEC = specmod.load()
_LIMITS = [(c, side) for r in _SPEC.rows for c in r.checks for side in ("min", "max") if getattr(c, side) is not None]


def _line(chk: specmod.Check, value: float, at: int, first: bool) -> check.Line:
    """check._worst on measurements at every full-form point of chk, `value` (in the check's
    unit) at the at-th point and well inside everywhere else; that point read first or last."""
    lc = chk.least_count
    inside = (chk.min + chk.max) / 2 if chk.min is not None and chk.max is not None else \
        (chk.min + 1000 * lc if chk.min is not None else chk.max - 1000 * lc)
    pts = full_points(_SPEC, chk)
    scale = results.UNIT_SCALE[chk.unit]
    meas = [results.Measurement(_SPEC.row(chk.row).owner, "schematic", "bench", chk.quantity,
                                (value if i == at else inside) * scale, w) for i, w in enumerate(pts)]
    odd = meas.pop(at)
    meas = [odd, *meas] if first else [*meas, odd]
    return check._worst(_SPEC, chk.row, "schematic", chk, meas, "-", {})


@pytest.mark.parametrize("chk,side", _LIMITS, ids=[f"{c.row}-{c.quantity}-{s}" for c, s in _LIMITS])
def test_every_limit_through_the_judge_at_and_one_count_past(chk: specmod.Check, side: str) -> None:
    """Each row's min and max as the spec check judges a block's results (SI values converted to
    the row's unit, the worst over every point): exactly at the limit PASS with margin 0, one
    least count past FAIL, at the one point that holds it, whether it is read first or last."""
    lim, lc = getattr(chk, side), chk.least_count
    past = lim + (-1 if side == "min" else 1) * lc
    at = len(full_points(_SPEC, chk)) // 2
    where = full_points(_SPEC, chk)[at]
    for first in (True, False):
        on = _line(chk, lim, at, first)
        assert on.verdict == "PASS" and on.margin == "+0" and on.where.startswith(where), on
        bad = _line(chk, past, at, first)
        assert bad.verdict == "FAIL" and bad.where.startswith(where) and float(bad.worst) == pytest.approx(past), bad
    assert _line(chk, past, at, True) == _line(chk, past, at, False)
