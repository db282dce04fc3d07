"""The spec table's gates: every limit inclusive at its least count, none eased, the worst case
picked on the right side, and a figure counted only where its row's conditions say.

Parametrised over spec/spec.yaml itself, so a row added there is covered here unedited.
"""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from bospur import check, results
from bospur import spec as specmod
from bospur.env import ROOT, FlowError

SPEC = specmod.load()
CHECKS = [c for r in SPEC.rows for c in r.checks]
LIMITS = [(c, side) for c in CHECKS for side in ("min", "max") if getattr(c, side) is not None]
BRIEF_LIMITS = [(c, side) for c, side in LIMITS if c.brief_figure is not None]


def _id(cs) -> str:
    c, side = cs
    return f"{c.row}-{c.quantity}-{side}"


@pytest.mark.parametrize("chk,side", LIMITS, ids=[_id(x) for x in LIMITS])
def test_limit_is_inclusive_and_one_count_past_fails(chk: specmod.Check, side: str) -> None:
    lim, lc = getattr(chk, side), chk.least_count
    inward = 1 if side == "min" else -1
    assert chk.passes(lim), "exactly at the limit"
    assert chk.passes(lim + inward * lc), "one count inside"
    assert not chk.passes(lim - inward * lc), "one count past"
    # float noise far below a count never turns the verdict
    assert chk.passes(lim - inward * lc * 1e-9)
    assert chk.margin(lim) == 0 and chk.margin(lim - inward * lc) == pytest.approx(-lc)


def _inside(chk: specmod.Check, side: str) -> float:
    """A value well inside the check's limits, seen from `side`: the middle of a window, else
    1000 counts in from the limit."""
    if chk.min is not None and chk.max is not None:
        return (chk.min + chk.max) / 2
    return getattr(chk, side) + (1 if side == "min" else -1) * 1000 * chk.least_count


@pytest.mark.parametrize("order", ["failing-first", "failing-last"])
@pytest.mark.parametrize("chk,side", LIMITS, ids=[_id(x) for x in LIMITS])
def test_worst_case_is_taken_on_the_limits_side(chk: specmod.Check, side: str, order: str) -> None:
    """For a min limit the least value is the worst, for a max limit the greatest: judging with
    the other one would pass a failing figure.  The same two values in either order give the
    same worst value (issue 31)."""
    past = getattr(chk, side) + (-1 if side == "min" else 1) * chk.least_count
    vals = [past, _inside(chk, side)]
    if order == "failing-last":
        vals.reverse()
    assert chk.worst(vals) == past and not chk.passes(chk.worst(vals))
    assert chk.worst(vals) == chk.worst(vals[::-1])


WINDOWS = [c for c in CHECKS if c.min is not None and c.max is not None]


@pytest.mark.parametrize("chk", WINDOWS, ids=[f"{c.row}-{c.quantity}" for c in WINDOWS])
def test_a_windows_worst_is_the_value_nearer_failing_in_either_order(chk: specmod.Check) -> None:
    """A window judged on both sides at once: the value further past its limit is the worst
    whichever side it is on and whatever the order; two values equally far past on the two
    sides give one worst value in both orders (the lower one)."""
    lc = chk.least_count
    for lo_past, hi_past, worst in ((2, 1, chk.min - 2 * lc), (1, 2, chk.max + 2 * lc), (1, 1, chk.min - lc)):
        vals = [chk.min - lo_past * lc, chk.max + hi_past * lc]
        assert chk.worst(vals) == chk.worst(vals[::-1]) == pytest.approx(worst), (vals, worst)
    # one value inside, one just past either side
    for past in (chk.min - lc, chk.max + lc):
        assert chk.worst([past, _inside(chk, "min")]) == chk.worst([_inside(chk, "min"), past]) == past


def _spec_with(tmp_path: Path, edit) -> Path:
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    edit(data)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(data, sort_keys=False))
    return p


@pytest.mark.parametrize("chk,side", BRIEF_LIMITS, ids=[_id(x) for x in BRIEF_LIMITS])
def test_a_brief_limit_eased_by_one_count_is_refused(tmp_path: Path, chk: specmod.Check, side: str) -> None:
    """The limit set one least count past the brief's own figure, on the brief's side."""
    def ease(data, by):
        row = next(r for r in data["rows"] if r["id"] == chk.row)
        c = next(c for c in row["checks"] if c["quantity"] == chk.quantity)
        c[side] = round(chk.brief_figure + (-1 if side == "min" else 1) * by * chk.least_count, 9)
        row["status"] = "revised"          # even a revision may not ease the brief's figure
    with pytest.raises(FlowError, match="looser than the brief"):
        specmod.load(_spec_with(tmp_path, lambda d: ease(d, 1)))
    _the_briefs_figure_loads_only_as_the_limit_in_force(tmp_path, chk, side, lambda d: ease(d, 0))


def _the_briefs_figure_loads_only_as_the_limit_in_force(tmp_path: Path, chk: specmod.Check, side: str, edit) -> None:
    """The limit set to the brief's own figure: the table loads where that is the limit in force;
    where the first milestone revised it (R02: 1.0 MHz/V, the brief's 2.0), going back to the
    brief's figure eases a limit in force and is refused (issue 39)."""
    if round(getattr(chk, side) / chk.least_count) == round(chk.brief_figure / chk.least_count):
        specmod.load(_spec_with(tmp_path, edit))
    else:
        with pytest.raises(FlowError, match=f"spec row {chk.row}: check '{chk.quantity}' is .*; the limit in force"):
            specmod.load(_spec_with(tmp_path, edit))


def test_the_projects_limits_are_the_brief_or_tighter() -> None:
    for c, side in BRIEF_LIMITS:
        n = lambda x: round(x / c.least_count)
        assert (n(c.min) >= n(c.brief_figure)) if side == "min" else (n(c.max) <= n(c.brief_figure)), c
    assert SPEC.check("R02", "kpush").max == 1.0    # revised tighter at the first milestone, kept


def test_every_brief_row_holds_at_tt_ss_ff_and_over_the_monte_carlo() -> None:
    mc = SPEC.conditions["monte_carlo"]
    assert mc["samples_signoff"] == 40 and mc["vdd"] == 1.055
    for r in SPEC.rows:
        if r.id.startswith("R"):
            assert set(r.conditions.corners) == {"tt", "ss", "ff"} and r.conditions.mc, r.id
    assert set(SPEC.row("R11").conditions.vdd) == set(SPEC.conditions["vdd"])


def test_a_row_without_structured_conditions_is_refused(tmp_path: Path) -> None:
    def drop(data):
        next(r for r in data["rows"] if r["id"] == "R05")["conditions"] = "TT/SS/FF"
    with pytest.raises(FlowError, match="R05: conditions must map"):
        specmod.load(_spec_with(tmp_path, drop))
    def bad_vdd(data):
        next(r for r in data["rows"] if r["id"] == "R05")["conditions"]["vdd"] = [1.5]
    with pytest.raises(FlowError, match="R05: conditions vdd"):
        specmod.load(_spec_with(tmp_path, bad_vdd))


# ------------------------------------------------------------------ coverage
D01 = SPEC.check("D01", "iout_dco")


def _meas(points: set, value: float = 100e-6, form: str = "full") -> list[results.Measurement]:
    out = []
    for c, v, sd in sorted(points, key=str):
        w = f"{c} {v:g}V" + (f" seed {sd}" if sd is not None else "")
        out.append(results.Measurement("bias", "schematic", "bias_dc", "iout_dco", value, w, form=form))
    return out


def test_full_coverage_passes_and_names_its_points() -> None:
    pts = check.required_points(SPEC, D01, "full", "schematic", {})
    assert len(pts) == 3 * 4 + 40
    assert ("mc", 1.055, 12346) in pts and ("mc", 1.055, 12385) in pts and ("ss", 1.32, None) in pts
    line = check._worst(SPEC, "D01", "schematic", D01, _meas(pts), "-", {})
    assert line.verdict == "PASS"


@pytest.mark.parametrize("drop", [("ss", 1.2, None), ("ff", 1.055, None), ("mc", 1.055, 12371)],
                         ids=["one-corner-point", "the-trough-at-ff", "one-mc-sample"])
def test_a_figure_missing_one_point_is_incomplete(drop) -> None:
    pts = check.required_points(SPEC, D01, "full", "schematic", {})
    line = check._worst(SPEC, "D01", "schematic", D01, _meas(pts - {drop}), "-", {})
    assert line.verdict == "incomplete"
    text = f"{drop[0]} {drop[1]:g}V" + (f" seed {drop[2]}" if drop[2] else "")
    assert text in line.where


def test_an_incomplete_figure_fails_the_check_unless_listed(tmp_path: Path) -> None:
    pts = check.required_points(SPEC, D01, "full", "schematic", {})
    for src in ("schematic", "pex"):
        results.save(_meas(pts - {("tt", 1.32, None)}), tmp_path / "bias" / "results" / f"{src}.json")
    lines, ok = check.judge(SPEC, ["bias"], tmp_path)
    assert not ok and {ln.verdict for ln in lines if ln.row == "D01"} == {"incomplete"}


SHORT = {"short": {"mc_samples": 10, "pex_mc_samples": 3,
                   "coverage": {"pex": {"D01": {"vdd": [1.055, 1.32], "mc": 2, "why": "a test"}}}}}


def test_the_short_form_keeps_every_corner_and_its_declared_samples() -> None:
    sch = check.required_points(SPEC, D01, "short", "schematic", SHORT)
    assert {p[0] for p in sch} == {"tt", "ss", "ff", "mc"} and sum(p[0] == "mc" for p in sch) == 10
    pex = check.required_points(SPEC, D01, "short", "pex", SHORT)
    assert {p[0] for p in pex} == {"tt", "ss", "ff", "mc"}
    assert {p[1] for p in pex if p[0] != "mc"} == {1.055, 1.32} and sum(p[0] == "mc" for p in pex) == 2
    line = check._worst(SPEC, "D01", "pex", D01, _meas(pex - {("mc", 1.055, 12347)}, form="short"), "-", SHORT)
    assert line.verdict == "incomplete" and "seed 12347" in line.where
    assert check._worst(SPEC, "D01", "pex", D01, _meas(pex, form="short"), "-", SHORT).verdict == "PASS"


@pytest.mark.parametrize("over,msg", [({"vdd": [1.2]}, "no 'why'"),
                                      ({"corners": ["tt"], "why": "x"}, "keeps every corner"),
                                      ({"vdd": [1.5], "why": "x"}, "not a subset")])
def test_a_short_form_that_drops_a_corner_or_gives_no_reason_is_refused(over, msg) -> None:
    cfg = {"short": {"mc_samples": 10, "coverage": {"schematic": {"D01": over}}}}
    with pytest.raises(FlowError, match=msg):
        check.required_points(SPEC, D01, "short", "schematic", cfg)


def test_the_blocks_short_forms_are_valid_and_keep_every_corner() -> None:
    for cfg_path in sorted((ROOT / "blocks").glob("*/block.yaml")):
        cfg = yaml.safe_load(cfg_path.read_text())
        for r in SPEC.rows_of(cfg_path.parent.name):
            for c in r.checks:
                for src in ("schematic", "pex"):
                    pts = check.required_points(SPEC, c, "short", src, cfg)
                    assert {p[0] for p in pts if p[0] != "mc"} == {"tt", "ss", "ff"}, (cfg_path, c)


@pytest.mark.parametrize("chk", CHECKS, ids=[f"{c.row}-{c.quantity}" for c in CHECKS])
def test_worst_case_is_the_same_whichever_order_the_values_come_in(chk: specmod.Check) -> None:
    """The failing value last as well as first, and a window's two sides: the worst judged never
    depends on the order of the measurements."""
    lc = chk.least_count
    cases = []
    if chk.min is not None:
        cases.append(([chk.min - lc, chk.min + 1000 * lc], chk.min - lc))
    if chk.max is not None:
        cases.append(([chk.max + lc, chk.max - 1000 * lc], chk.max + lc))
    if chk.min is not None and chk.max is not None:
        # both sides inside, the nearer one the worst
        cases.append(([chk.min + 2 * lc, chk.max - 5 * lc], chk.min + 2 * lc))
        cases.append(([chk.min + 5 * lc, chk.max - 2 * lc], chk.max - 2 * lc))
    for vals, worst in cases:
        assert chk.worst(vals) == worst and chk.worst(list(reversed(vals))) == worst, (vals, worst)


# ------------------------------------------------------------------ the brief itself
@pytest.mark.parametrize("chk", [c for c, _ in BRIEF_LIMITS], ids=[_id(x) for x in BRIEF_LIMITS])
def test_a_brief_figure_eased_together_with_its_limit_is_refused(tmp_path: Path, chk: specmod.Check) -> None:
    """The limit and the brief_figure beside it both moved one least count looser: the quote of
    the brief (and the brief itself, spec/brief.md) still says the old figure."""
    side = "min" if chk.min is not None else "max"

    def ease(data, by):
        row = next(r for r in data["rows"] if r["id"] == chk.row)
        c = next(c for c in row["checks"] if c["quantity"] == chk.quantity)
        new = round(chk.brief_figure + (-1 if side == "min" else 1) * by * chk.least_count, 9)
        c[side], c["brief_figure"] = new, new
        row["status"] = "revised"
    with pytest.raises(FlowError, match=f"spec row {chk.row}: check '{chk.quantity}' gives the brief's figure"):
        specmod.load(_spec_with(tmp_path, lambda d: ease(d, 1)))
    with pytest.raises(FlowError, match="gives the brief's figure"):    # tighter is not the brief's either
        specmod.load(_spec_with(tmp_path, lambda d: ease(d, -1)))
    _the_briefs_figure_loads_only_as_the_limit_in_force(tmp_path, chk, side, lambda d: ease(d, 0))


def test_a_brief_quote_that_is_not_the_briefs_line_is_refused(tmp_path: Path) -> None:
    def edit(data):
        next(r for r in data["rows"] if r["id"] == "R04")["brief"] = "The DCO core draws at most 5 mA."
    with pytest.raises(FlowError, match="R04: its brief quote"):
        specmod.load(_spec_with(tmp_path, edit))


def test_the_brief_figures_are_read_from_the_briefs_words() -> None:
    f = specmod.brief_figures
    assert f("The DCO covers 4.5 to 5.1 GHz.", {"GHz"}) == [(4.5, "GHz", "max"), (5.1, "GHz", "min")]
    assert f("DNL is at most 0.5 LSB and INL at most 1 LSB.", {"LSB"}) == [(0.5, "LSB", "max"), (1.0, "LSB", "max")]
    assert f("The phase range is at least 230 ps.", {"ps"}) == [(230.0, "ps", "min")]
    assert f("The prescaler toggles at 5.5 GHz.", {"GHz"}) == [(5.5, "GHz", "min")]
    # the spur formula's 25 mV and 5 MHz are conditions, not the dBc limit
    assert f("The ripple spur, computed as 20*log10(Kpush*25 mV/(2*f_rip)) at 5 MHz, is at most -50 dBc.",
             {"dBc"}) == [(-50.0, "dBc", "max")]
    assert f("The slope changes by at most 1% over +-25 mV.", {"%"}) == [(1.0, "%", "max")]
    assert len(specmod.brief_invariants()) == 12


# ------------------------------------------------------------------ the corner definitions
def _corners_lib_with(tmp_path: Path, corner: str, family_file: str, section: str) -> Path:
    text = (ROOT / "spice" / "corners.lib").read_text()
    out, cur = [], None
    for ln in text.splitlines():
        w = ln.split()
        if w[:1] == [".LIB"] and len(w) == 2:
            cur = w[1]
        if cur == corner and len(w) == 3 and w[0].lower() == ".lib" and w[1] == family_file:
            ln = f".lib {family_file} {section}"
        out.append(ln)
    p = tmp_path / "corners.lib"
    p.write_text("\n".join(out) + "\n")
    return p


FAMILIES = SPEC.conditions["corner_families"]
SECTIONS = SPEC.conditions["corner_sections"]
SWAPS = [(fam, a, b) for fam in FAMILIES for a, b in (("ss", "ff"), ("ss", "tt"), ("tt", "ff"), ("mc", "tt"))]


def test_the_corner_definitions_hold_against_corners_lib_and_the_kit() -> None:
    assert specmod.corner_problems(SPEC.conditions) == []
    # the project's stated meaning: ss the kit's high-C MIM and high-R poly corners
    assert SECTIONS["ss"]["cap"] == "cap_wcs" and SECTIONS["ff"]["cap"] == "cap_bcs"
    assert SECTIONS["ss"]["res"] == "res_wcs" and SECTIONS["ff"]["res"] == "res_bcs"


@pytest.mark.parametrize("fam,a,b", SWAPS, ids=[f"{f}-{a}-{b}" for f, a, b in SWAPS])
def test_one_section_of_corners_lib_changed_is_named(tmp_path: Path, fam: str, a: str, b: str) -> None:
    """corners.lib's corner `a` loading corner `b`'s section of one family (everything else kept)."""
    lib = _corners_lib_with(tmp_path, a, FAMILIES[fam]["file"], SECTIONS[b][fam])
    probs = specmod.corner_problems(SPEC.conditions, corners_lib=lib)
    assert any(f"corner {a} loads {FAMILIES[fam]['file']} {SECTIONS[b][fam]}" in p for p in probs), probs


@pytest.mark.parametrize("fam", sorted(FAMILIES))
def test_a_definition_swapped_in_the_spec_and_corners_lib_alike_is_refused_by_the_kit(tmp_path: Path, fam: str) -> None:
    """ss and ff exchanged for one family in the spec's definition and in corners.lib together:
    the two agree, but the kit's own parameter puts the slow side at ff."""
    conds = yaml.safe_load(yaml.safe_dump(SPEC.conditions))
    secs = conds["corner_sections"]
    secs["ss"][fam], secs["ff"][fam] = secs["ff"][fam], secs["ss"][fam]
    lib = tmp_path / "swapped.lib"
    lib.write_text((ROOT / "spice" / "corners.lib").read_text())
    _swap_in_file(lib, FAMILIES[fam]["file"], SECTIONS["ss"][fam], SECTIONS["ff"][fam])
    probs = specmod.corner_problems(conds, corners_lib=lib)
    assert probs and all("not ordered as defined" in p for p in probs), probs


def _swap_in_file(lib: Path, family_file: str, s1: str, s2: str) -> Path:
    text = lib.read_text()
    a, b = f".lib {family_file} {s1}", f".lib {family_file} {s2}"
    lib.write_text(text.replace(a, "\0").replace(b, a).replace("\0", b))
    return lib


@pytest.mark.parametrize("key", ["mc_samples", "pex_mc_samples"])
def test_a_short_monte_carlo_below_the_floor_is_refused(key: str) -> None:
    floor = SPEC.conditions["monte_carlo"]["samples_ci_min"]
    src = "schematic" if key == "mc_samples" else "pex"
    at = {"short": {"mc_samples": floor, "pex_mc_samples": floor}}
    assert sum(p[0] == "mc" for p in check.required_points(SPEC, D01, "short", src, at)) == floor
    below = {"short": dict(at["short"], **{key: floor - 1})}
    with pytest.raises(FlowError, match=f"short.{key} is {floor - 1}: the short form keeps a fixed-seed Monte Carlo"):
        check.required_points(SPEC, D01, "short", src, below)
    # a row whose conditions ask for no Monte Carlo is not held to it
    no_mc = next(c for r in SPEC.rows for c in r.checks if not c.coverage.mc)
    check.required_points(SPEC, no_mc, "short", src, below)


def test_every_bench_takes_its_corners_from_corners_lib() -> None:
    """The corner definition is stated once: no bench, template or script of a block loads a kit
    corner file itself (it would bypass spice/corners.lib and the spec's corner_sections)."""
    import re
    kit_files = {d["file"] for d in FAMILIES.values()} | {"cornerMOShv.lib", "cornerDIO.lib"}
    pat = re.compile(r"\.lib\s+\S*(" + "|".join(re.escape(f) for f in kit_files) + r")", re.I)
    bad = []
    for p in sorted((ROOT / "blocks").rglob("*")):
        if p.is_file() and p.suffix in (".sch", ".spice", ".py", ".yaml", ".cir", ".sp"):
            for k, ln in enumerate(p.read_text(errors="replace").splitlines(), 1):
                if pat.search(ln):
                    bad.append(f"{p.relative_to(ROOT)}:{k}")
    assert not bad, f"kit corner files loaded outside spice/corners.lib: {bad}"


# ------------------------------------------------------------------ the conditions against the brief
def test_the_conditions_are_the_briefs() -> None:
    b = specmod.brief_conditions()
    assert b == {"vdd_nominal": 1.2, "vdd": [1.055, 1.08, 1.2, 1.32], "ripple_vpp": 0.05, "f_ref": 50e6,
                 "ripple_divisors": [3, 6, 12], "corners": ["tt", "ss", "ff"], "mc_samples": 40,
                 "mc_vdd": 1.055}
    assert specmod.condition_problems(SPEC.conditions) == []


COND_EDITS = [
    ("samples_signoff", lambda c: c["monte_carlo"].update(samples_signoff=39), "monte_carlo.samples_signoff is 39"),
    ("samples_signoff_more", lambda c: c["monte_carlo"].update(samples_signoff=41), "monte_carlo.samples_signoff is 41"),
    ("mc_vdd", lambda c: c["monte_carlo"].update(vdd=1.08), "monte_carlo.vdd is 1.08"),
    ("vdd_without_1.32", lambda c: c.update(vdd=[1.055, 1.08, 1.2]), "vdd is [1.055, 1.08, 1.2]"),
    ("vdd_without_trough", lambda c: c.update(vdd=[1.08, 1.2, 1.32]), "vdd is [1.08, 1.2, 1.32]"),
    ("vdd_high_one_step_in", lambda c: c.update(vdd=[1.055, 1.08, 1.2, 1.31]), "vdd is [1.055, 1.08, 1.2, 1.31]"),
    ("corners_without_ff", lambda c: c.update(corners=["tt", "ss"]), "corners is ['tt', 'ss']"),
    ("ripple", lambda c: c.update(ripple_vpp=0.049), "ripple_vpp is 0.049"),
    ("divisors", lambda c: c.update(ripple_divisors=[3, 6]), "ripple_divisors is [3, 6]"),
    ("f_ref", lambda c: c.update(f_ref=49e6), "f_ref is 49000000.0"),
    ("nominal", lambda c: c.update(vdd_nominal=1.08), "vdd_nominal is 1.08"),
]


@pytest.mark.parametrize("name,edit,msg", COND_EDITS, ids=[e[0] for e in COND_EDITS])
def test_a_condition_off_the_brief_is_named(name: str, edit, msg: str) -> None:
    conds = yaml.safe_load(yaml.safe_dump(SPEC.conditions))
    edit(conds)
    probs = specmod.condition_problems(conds)
    assert any(p.startswith(msg) for p in probs), probs


def test_the_corners_may_be_listed_in_any_order() -> None:
    conds = yaml.safe_load(yaml.safe_dump(SPEC.conditions))
    conds["corners"] = ["ss", "ff", "tt"]
    assert specmod.condition_problems(conds) == []


def test_a_table_off_the_brief_does_not_load(tmp_path: Path) -> None:
    text = (ROOT / "spec" / "spec.yaml").read_text().replace("samples_signoff: 40", "samples_signoff: 10")
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    with pytest.raises(FlowError, match="monte_carlo.samples_signoff is 10; the brief's is 40"):
        specmod.load(p)


def test_a_brief_that_no_longer_states_a_condition_is_named(tmp_path: Path) -> None:
    p = tmp_path / "brief.md"
    p.write_text((ROOT / "spec" / "brief.md").read_text().replace("Ripple is 50 mVpp", "Ripple is small"))
    with pytest.raises(FlowError, match="no longer states its ripple"):
        specmod.brief_conditions(p)
