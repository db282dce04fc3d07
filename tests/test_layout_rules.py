"""The layout rules of our own (bospur.layout_rules) fail on the smallest change that breaks what
they prove, and pass the clean layout and the changes just inside it.

spiral_continuity: the standalone DCO spiral (blocks/dco/spiral/spiral_layout.py) drawn, then
edited as tests/cases/spiral_continuity/edits.yaml says (one via group removed, one crossing cut,
...), each edit checked to have changed the layout before the rule runs.  Plus the flow's side:
the spec check's layout sign-off line and the planted fault's verdict.
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from bospur import check, faults, layout_rules
from bospur.env import ROOT, FlowError
from bospur.layout import layer

os.environ["PDK"] = "ihp-sg13g2"

CASES_FILE = ROOT / "tests" / "cases" / "spiral_continuity" / "edits.yaml"
CASES = yaml.safe_load(CASES_FILE.read_text())["cases"]
SPIRAL_SCRIPT = ROOT / "blocks" / "dco" / "spiral" / "spiral_layout.py"
CELL, TOP = "inductor3", "spiral"
GROUP_REACH = 2.0    # um each side: the cuts of a group (about 2 um apart) merge, the groups (tens of um) do not


def _li(ly: db.Layout, name: str, purpose: str = "drawing") -> int:
    return ly.layer(*layer(name, purpose))


@pytest.fixture(scope="module")
def spirals(tmp_path_factory) -> dict[str | None, Path]:
    """The standalone spiral drawn by its own script: clean, and with each fault the cases name."""
    d = tmp_path_factory.mktemp("spiral")
    out = {}
    for fault in {None, *(c.get("fault") for c in CASES)}:
        gds = d / f"spiral_{fault or 'clean'}.gds"
        cmd = [sys.executable, str(SPIRAL_SCRIPT), "--out", str(gds)] + (["--fault", fault] if fault else [])
        res = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
        assert res.returncode == 0 and gds.is_file(), res.stdout + res.stderr
        out[fault] = gds
    return out


def _via_groups(cell: db.Cell, li: int) -> list[tuple[db.Polygon, list[db.Shape]]]:
    cuts = list(cell.shapes(li).each())
    hulls = db.Region([s.polygon for s in cuts]).sized(int(GROUP_REACH * 1000)).merged()
    return [(h, [s for s in cuts if h.inside(s.bbox().center())]) for h in hulls.each()]


def _apply(ly: db.Layout, cell: db.Cell, edit: dict) -> None:
    """One edit of edits.yaml on the PCell's cell; fails unless it changed the layout."""
    via = _li(ly, "TopVia2")
    if "erase_via_group" in edit:
        x, y = edit["erase_via_group"]
        groups = [cuts for hull, cuts in _via_groups(cell, via) if hull.inside(db.DPoint(x, y).to_itype(ly.dbu))]
        assert len(groups) == 1 and len(groups[0]) == edit["cuts"], \
            f"no group of {edit['cuts']} cuts at ({x}, {y}): {[len(g) for g in groups]}"
        for s in groups[0]:
            cell.shapes(via).erase(s)
    elif "thin_via_groups" in edit:
        keep = edit["thin_via_groups"]
        groups = _via_groups(cell, via)
        assert len(groups) == 4 and all(len(c) > keep for _, c in groups), [len(c) for _, c in groups]
        for _, cuts in groups:
            for s in cuts[keep:]:
                cell.shapes(via).erase(s)
    elif "vias_to_subcell" in edit:
        sub = ly.create_cell(f"{CELL}_vias")
        cuts = [s.polygon for s in cell.shapes(via).each()]
        assert cuts
        for p in cuts:
            sub.shapes(via).insert(p)
        cell.shapes(via).clear()
        cell.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    elif "slot" in edit:
        li = _li(ly, edit["slot"])
        before = db.Region(cell.shapes(li))
        after = before - db.Region(db.DBox(*edit["box"]).to_itype(ly.dbu))
        assert after.area() < before.area(), f"the slot {edit['box']} cuts no {edit['slot']}"
        cell.shapes(li).clear()
        cell.shapes(li).insert(after)
    elif "erase_label" in edit or "erase_pin" in edit:
        name = edit.get("erase_label") or edit.get("erase_pin")
        texts = cell.shapes(_li(ly, "IND", "text"))
        label = next(s for s in texts.each() if s.is_text() and s.text_string == name)
        if "erase_label" in edit:
            texts.erase(label)
            return
        pins = [(m, s) for m in ("TopMetal1", "TopMetal2") for s in cell.shapes(_li(ly, m, "pin")).each()
                if s.bbox().contains(label.text_pos)]
        assert len(pins) == 1, pins
        cell.shapes(_li(ly, pins[0][0], "pin")).erase(pins[0][1])
    else:
        raise AssertionError(f"unknown edit {edit}")


@pytest.mark.parametrize("case", CASES, ids=[f"spiral-{c['name']}" for c in CASES])
def test_spiral_continuity_case(case: dict, spirals: dict) -> None:
    ly = db.Layout()
    ly.read(str(spirals[case.get("fault")]))
    for edit in case.get("edits", []):
        _apply(ly, ly.cell(CELL), edit)
    verdict = layout_rules.check(ly, ly.cell(TOP), ["spiral_continuity"])["spiral_continuity"]
    print(f"{case['name']}: {verdict}")
    if case["expect"] == "pass":
        assert verdict == "pass", verdict
    else:
        assert verdict.startswith("fail: ") and case["expect"] in verdict, verdict


def test_spiral_continuity_reads_the_written_gds(spirals: dict) -> None:
    """run() on the files themselves, as the flow calls it: the clean spiral passes, the
    spiral with every via cut fails for its named reason."""
    assert layout_rules.run(spirals[None], TOP, ["spiral_continuity"]) == {"spiral_continuity": "pass"}
    cut = layout_rules.run(spirals["vias_cut"], TOP, ["spiral_continuity"])["spiral_continuity"]
    assert "LA and LB not connected" in cut and "(0 TopVia2 cuts in the cell)" in cut, cut


def test_unknown_layout_rule_is_refused(spirals: dict) -> None:
    with pytest.raises(FlowError, match="unknown layout rule"):
        layout_rules.run(spirals[None], TOP, ["spiral_continuty"])


# ------------------------------------------------------------------ the flow's side
FAULT = {"name": "spiral_vias_cut", "expect": ["spiral_continuity"], "reason": "LA and LB not connected"}


def test_spiral_fault_verdict_needs_its_reason() -> None:
    """Caught only when the expected rule fails with the fault's reason; a rule failing for
    another reason, or passing, does not catch it; a rule the block does not run is an error."""
    open_ab = "fail: inductor3: LA and LB not connected through ..."
    assert faults.layout_rule_verdict({"spiral_continuity": open_ab}, FAULT)[0]
    assert not faults.layout_rule_verdict({"spiral_continuity": "pass"}, FAULT)[0]
    other = "fail: inductor3: LC connected to neither LA nor LB through ..."
    assert not faults.layout_rule_verdict({"spiral_continuity": other}, FAULT)[0]
    with pytest.raises(FlowError, match="does not run"):
        faults.layout_rule_verdict({}, FAULT)


def _signoff(tmp_path: Path, **fields) -> Path:
    d = tmp_path / "dco"
    d.mkdir(parents=True, exist_ok=True)
    base = {"drc_violations": 0, "lvs": "match", "pex_netlist": "x.spice", "area_um2": 1.0,
            "pex_audit": {"problems": [], "resistors": 10, "capacitors": 10}}
    (d / "signoff.json").write_text(json.dumps({**base, **fields}))
    return tmp_path


@pytest.mark.parametrize("rules,ok", [
    ({"spiral_continuity": "pass"}, True),
    ({"spiral_continuity": "fail: inductor3: LA and LB not connected"}, False),
    (None, False),                       # the DCO declares the rule: a sign-off without it fails
], ids=["spiral-rule-pass", "spiral-rule-fail", "spiral-rule-not-run"])
def test_signoff_line_fails_on_a_failing_layout_rule(tmp_path: Path, rules, ok: bool) -> None:
    fields = {} if rules is None else {"layout_rules": rules}
    lines, passed = check.signoff_lines(["dco"], _signoff(tmp_path, **fields))
    print(lines[0])
    assert passed is ok
    rule_part = lines[0].split("| layout rules ")[1].split(" | ")[0]
    want = {"spiral_continuity": "pass"} if ok else rules or {"spiral_continuity": "not run"}
    assert rule_part == f"spiral_continuity {want['spiral_continuity']} ({'PASS' if ok else 'FAIL'})", rule_part
