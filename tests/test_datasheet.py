"""The datasheet check (bospur.datasheet) must fail a page that does not say what the build and
the sources give: a stale figure, a wrong layout fact, a section measured on other sources, a
record not marked as one, a layout fact written by hand (issue 24).

The good page is tests/cases/datasheet/page.md with its FIGURES section generated from a
short-form build of the bias written here (every point its block.yaml `short` asks for, values
from a fixed formula; tests/cases/datasheet/signoff.json) and its TABLE section stamped with the
repository's bias sources; each edit of tests/cases/datasheet/edits.yaml must fail it for the
named reason, or pass when it is just inside what the check allows.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from bospur import check, datasheet as ds, results
from bospur import spec as specmod
from bospur.env import ROOT, FlowError

CASES = ROOT / "tests" / "cases" / "datasheet"
EDITS = yaml.safe_load((CASES / "edits.yaml").read_text())
SPEC = specmod.load()


def _value(chk: specmod.Check, k: int) -> float:
    """A value inside the check's limits, different per point (SI units)."""
    lo = chk.min if chk.min is not None else chk.max * 0.5
    hi = chk.max if chk.max is not None else chk.min * 2.0
    v = lo + (hi - lo) * (0.2 + 0.6 * ((k * 37) % 101) / 101)
    return v * results.UNIT_SCALE[chk.unit]


def write_build(build: Path, block: str = "bias", form: str = "short", sources: str | None = None) -> Path:
    """results/<source>.json of `block` at every point its rows need in `form`, and signoff.json."""
    cfg = check.block_cfg(block)
    for source in check.SOURCES:
        meas, k = [], 0
        for row in SPEC.rows_of(block):
            for chk in row.checks:
                for corner, vdd, seed in sorted(check.required_points(SPEC, chk, form, source, cfg),
                                                key=lambda p: (p[0], p[1], p[2] or 0)):
                    k += 1
                    where = f"{corner} {vdd:g}V" + (f" seed {seed}" if seed is not None else "")
                    meas.append(results.Measurement(block, source, f"{block}_bench", chk.quantity,
                                                    _value(chk, k), where))
        results.save(meas, build / block / "results" / f"{source}.json", form=form)
    so = json.loads((CASES / "signoff.json").read_text())
    if sources:
        so["sources"] = sources
    (build / block / "signoff.json").write_text(json.dumps(so))
    shutil.copy(CASES / "bias.cdl", build / block / f"{block}.cdl")
    return build


@pytest.fixture(scope="module")
def _good(tmp_path_factory) -> Path:
    """page.md with FIGURES generated from the build written here, TABLE stamped now."""
    d = tmp_path_factory.mktemp("good")
    build = write_build(d / "build", sources=ds.sources_stamp("bias"))
    page = d / "DATASHEET.md"
    text = (CASES / "page.md").read_text()
    page.write_text(ds.set_section(text, ds.FIGURES, "form=short", ds.figures_lines("bias", "short", build, SPEC)))
    assert ds.replace_section("bias", "TABLE", ["| a | b |", "|---|---|", "| 1 | 2 |"],
                              views=ds.VIEWS["schematic"], page=page)
    return d


@pytest.fixture
def good_page(_good: Path, tmp_path: Path):
    """(page, build), a fresh copy of the good page and its build for each test."""
    shutil.copytree(_good, tmp_path, dirs_exist_ok=True)
    return tmp_path / "DATASHEET.md", tmp_path / "build"


def _shift(text: str, row: str, netlist: str, quantity: str, column: str, counts: int) -> str:
    chk = SPEC.check(row, quantity)
    col = 3 + ds.COLUMNS.index(column)
    out = []
    for ln in text.splitlines(keepends=True):
        cells = ln.split("|")
        if ln.startswith(f"| {row} | {netlist} | {quantity} |"):
            v = float(cells[col + 1])
            d = ds._decimals(chk.least_count)
            new = v + counts * chk.least_count
            cells[col + 1] = f" {new:+.{d}f} " if column == "margin" else f" {new:.{d}f} "
            ln = "|".join(cells)
        out.append(ln)
    new = "".join(out)
    assert new != text, f"no FIGURES line {row} {netlist} {quantity}"
    return new


def test_the_good_page_passes(tmp_path: Path, good_page) -> None:
    page, build = good_page
    assert ds.problems("bias", build, page, spec=SPEC) == []
    text = page.read_text()
    assert "area 9038 um^2" in text and "outline 90.12 x 100.29 um" in text and "1757 R and 4708 C" in text
    assert "; devices 4 cap_cmim, 1 npn13G2, 1 rhigh, 1 rppd, 3 sg13_lv_nmos, 1 sg13_lv_pmos;" in text
    # every row of the bias on both netlists, its form stated in `where`
    rows, bad = ds._table(next(s for s in ds.parse(text) if s.name == ds.FIGURES).body)
    assert not bad and len(rows) == 2 * sum(len(r.checks) for r in SPEC.rows_of("bias"))
    assert all(c["where"].endswith(", short)") for c in rows.values())


@pytest.mark.parametrize("edit", EDITS, ids=[e["name"] for e in EDITS])
def test_each_edit_is_caught(tmp_path: Path, good_page, edit: dict) -> None:
    page, build = good_page
    text = page.read_text()
    if "shift" in edit:
        new = _shift(text, *edit["shift"])
    else:
        new, n = re.subn(edit["sub"][0], edit["sub"][1], text, count=1, flags=re.M)
        assert n == 1, f"{edit['name']}: the edit does not apply"
    page.write_text(new)
    probs = ds.problems("bias", build, page, spec=SPEC)
    if edit["fails"] is None:
        assert probs == [], edit["what"]
    else:
        assert any(edit["fails"] in p for p in probs), (edit["what"], probs)


def test_a_page_older_than_the_build_fails(tmp_path: Path, good_page) -> None:
    """The issue's case: the page kept, the circuit changed, CI's build gives other figures."""
    page, build = good_page
    p = build / "bias" / "results" / "pex.json"
    data = json.loads(p.read_text())
    for m in data["measurements"]:
        if m["quantity"] == "iout_dco":
            m["value"] *= 0.9
    p.write_text(json.dumps(data))
    probs = ds.problems("bias", build, page, spec=SPEC, write_to=tmp_path / "regenerated.md")
    assert any(x.startswith(f"{page} FIGURES") and "D01 pex iout_dco worst: page" in x for x in probs), probs
    # the page as this build gives it is written for the reader, and it passes
    assert any("regenerated.md" in x for x in probs)
    assert ds.problems("bias", build, tmp_path / "regenerated.md") == []


def test_a_build_of_other_sources_proves_nothing(tmp_path: Path, good_page) -> None:
    page, build = good_page
    write_build(build, sources="0123456789ab")
    assert any("was built from other sources" in p for p in ds.problems("bias", build, page, spec=SPEC))


def test_a_build_that_mixes_forms_is_refused(tmp_path: Path, good_page) -> None:
    page, build = good_page
    p = build / "bias" / "results" / "pex.json"
    data = json.loads(p.read_text())
    data["form"] = "full"
    p.write_text(json.dumps(data))
    assert any("mixes forms" in x for x in ds.problems("bias", build, page, spec=SPEC))


def test_no_build_no_comparison(tmp_path: Path, good_page) -> None:
    page, _ = good_page
    assert any("figures cannot be compared" in p for p in ds.problems("bias", tmp_path / "none", page, spec=SPEC))


def test_the_full_form_is_compared_in_a_full_build_and_stamped_otherwise(tmp_path: Path, good_page) -> None:
    """make signoff writes FIGURES-SIGNOFF (form=full, its build's stamp): compared with a full
    build, held to the stamp in a short one; FIGURES (short) is not compared with a full build."""
    page, short = good_page
    stamp = ds.sources_stamp("bias")
    full = write_build(tmp_path / "full", form="full", sources=stamp)
    page.write_text(ds.set_section(page.read_text(), ds.FIGURES_SIGNOFF, f"form=full sources={stamp} of=schematic+layout",
                                   ds.figures_lines("bias", "full", full, SPEC)))
    assert ds.problems("bias", full, page, spec=SPEC) == []
    assert ds.problems("bias", short, page, spec=SPEC) == []
    # a stale value in the full section: caught by a full build, not by a short one (its stamp holds)
    sig = next(s for s in ds.parse(page.read_text()) if s.name == ds.FIGURES_SIGNOFF)
    stale = page.read_text()[:sig.start] + _shift(page.read_text()[sig.start:], "D02", "pex", "line_sens", "worst", 3)
    page.write_text(stale)
    assert any("FIGURES-SIGNOFF" in p and "D02 pex line_sens worst" in p for p in ds.problems("bias", full, page, spec=SPEC))
    # its stamp against other sources: caught by a short build
    page.write_text(stale.replace(f"FIGURES-SIGNOFF BEGIN form=full sources={stamp}",
                                  "FIGURES-SIGNOFF BEGIN form=full sources=0123456789ab"))
    assert any("FIGURES-SIGNOFF" in p and "measured on other sources" in p for p in ds.problems("bias", short, page, spec=SPEC))


def _tree(tmp_path: Path) -> Path:
    """A copy of the two blocks' sources and corners.lib, to change one file at a time."""
    root = tmp_path / "root"
    for b in ("bias", "dco"):
        shutil.copytree(ROOT / "blocks" / b, root / "blocks" / b,
                        ignore=shutil.ignore_patterns("*.png", "__pycache__"))
    (root / "spice").mkdir(parents=True)
    shutil.copy(ROOT / "spice" / "corners.lib", root / "spice" / "corners.lib")
    return root


@pytest.mark.parametrize("path,views,moves", [
    ("blocks/bias/xschem/bias.sch", ("schematic",), True),
    ("blocks/bias/cace/templates/tb_bias_dc.sch", ("schematic",), True),
    ("blocks/bias/layout/bias_layout.py", ("schematic",), False),
    ("blocks/bias/layout/bias_layout.py", ("schematic", "layout"), True),
    ("spice/corners.lib", ("schematic",), True),
    ("blocks/bias/DATASHEET.md", ("schematic", "layout"), False),
    ("blocks/bias/model/bias.va", ("schematic", "layout"), False),
])
def test_the_stamp_follows_the_sources(tmp_path: Path, path: str, views: tuple, moves: bool) -> None:
    root = _tree(tmp_path)
    before = ds.sources_stamp("bias", views, root=root)
    f = root / path
    f.write_bytes(f.read_bytes() + b"\n* one more line\n")
    assert (ds.sources_stamp("bias", views, root=root) != before) == moves


def test_the_stamp_follows_the_feeding_block_and_the_dco_spiral(tmp_path: Path) -> None:
    root = _tree(tmp_path)
    before = ds.sources_stamp("dco", ("schematic",), root=root)
    for path in ("blocks/bias/xschem/bias.sch", "blocks/dco/spiral/spiral_pi.spice"):
        f = root / path
        f.write_bytes(f.read_bytes() + b"\n* one more line\n")
        after = ds.sources_stamp("dco", ("schematic",), root=root)
        assert after != before, path
        before = after


def test_block_settings_that_change_no_figure_leave_the_stamp(tmp_path: Path) -> None:
    """CI's short-form settings, the planted faults and comments move no measured figure of a
    full run; a pex setting does."""
    root = _tree(tmp_path)
    cfg = root / "blocks" / "bias" / "block.yaml"
    before = ds.sources_stamp("bias", root=root)
    data = yaml.safe_load(cfg.read_text())
    data["short"]["mc_samples"] = 3
    data["faults"] = []
    cfg.write_text("# a comment\n" + yaml.safe_dump(data))
    assert ds.sources_stamp("bias", root=root) == before
    data["pex"]["reduce"]["tau"] = "0.2p"
    cfg.write_text(yaml.safe_dump(data))
    assert ds.sources_stamp("bias", root=root) != before


def test_a_section_stamped_now_goes_stale_when_its_sources_change(tmp_path: Path) -> None:
    root = _tree(tmp_path)
    page = root / "blocks" / "bias" / "DATASHEET.md"
    page.write_text("# p\n\n<!-- T BEGIN -->\n<!-- T END -->\n\n<!-- FIGURES BEGIN form=short -->\n<!-- FIGURES END -->\n")
    assert ds.replace_section("bias", "T", ["x"], views=ds.VIEWS["pex"], by=root / "blocks/bias/line_response.py",
                              root=root)
    assert "by=blocks/bias/line_response.py" in page.read_text()
    stale = lambda: [p for p in ds.problems("bias", tmp_path / "none", root=root) if "measured on other sources" in p]
    assert stale() == []
    lay = root / "blocks" / "bias" / "layout" / "bias_layout.py"
    lay.write_text(lay.read_text() + "\n# moved\n")
    assert len(stale()) == 1 and "T (line 3)" in stale()[0]
    # marked as history (with its heading), it stands as a record
    ds.mark_history("bias", "T", "measured on the layout before the test moved it", root=root)
    assert stale() == []
    assert ds.parse(page.read_text())[0].body.startswith(ds.HISTORY_HEADING)


def test_mark_history_needs_a_why(tmp_path: Path) -> None:
    page = tmp_path / "DATASHEET.md"
    page.write_text("<!-- T BEGIN -->\nx\n<!-- T END -->\n")
    with pytest.raises(FlowError, match="needs its why"):
        ds.mark_history("bias", "T", " ", page=page)
    with pytest.raises(FlowError, match="no section U"):
        ds.mark_history("bias", "U", "why", page=page)


def test_a_stray_end_and_a_name_twice_are_refused() -> None:
    with pytest.raises(FlowError, match="without its BEGIN"):
        ds.parse("text\n<!-- T END -->\n")
    with pytest.raises(FlowError, match="appears twice"):
        ds.parse("<!-- T BEGIN -->\n<!-- T END -->\n<!-- T BEGIN -->\n<!-- T END -->\n")


def test_release_refuses_an_out_of_date_page(monkeypatch, tmp_path: Path) -> None:
    """make release packs the pages: it refuses while the datasheet check fails (the open list
    and the spec check standing aside here)."""
    from bospur import openlist, release
    monkeypatch.setattr(openlist, "current", lambda: (openlist.load(), [], None))
    monkeypatch.setattr(openlist, "release_blockers", lambda lst, states: [])
    monkeypatch.setattr(check, "built_blocks", lambda: ["bias"])
    monkeypatch.setattr(check, "judge", lambda *a, **k: ([], True))
    monkeypatch.setattr(ds, "check_blocks", lambda blocks, build: (
        ["  bias       blocks/bias/DATASHEET.md: FAIL (1)", "    blocks/bias/DATASHEET.md FIGURES (line 3): x"], False))
    with pytest.raises(FlowError, match=r"a datasheet is out of date \(1\): blocks/bias/DATASHEET.md FIGURES"):
        release.main(["--out", str(tmp_path)])
