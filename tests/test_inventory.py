"""The brief as an inventory (spec/inventory.yaml) against the open list (spec/open.yaml).

An item is built only on its evidence; an item without it must be listed, a listed item must
lack it; the release gate lets through only figures proven out of reach; the README's block
table is the inventory's.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from bospur import inventory as invmod
from bospur import openlist
from bospur import spec as specmod
from bospur.env import ROOT, FlowError

CASES = ROOT / "tests" / "cases"
SPEC = specmod.load()
INV = invmod.load(spec=SPEC)


def _item(iid: str) -> invmod.Item:
    return next(i for i in INV.items if i.id == iid)


def _bias_signoff(build: Path, **fields) -> None:
    d = build / "bias"
    d.mkdir(parents=True, exist_ok=True)
    base = {"drc_violations": 0, "lvs": "match", "lef": "match", "model": "pass", "ports": "match",
            "pex_audit": {"problems": [], "resistors": 10, "capacitors": 10}}
    (d / "signoff.json").write_text(json.dumps({**base, **fields}))


def _state(states, iid):
    return next(s for s in states if s.item == iid)


def test_the_inventory_holds_the_whole_brief() -> None:
    assert set(INV.parts) == {"dco", "prescaler", "slope_dac", "sar_adc", "bias"}
    assert {i.id for i in INV.items if i.kind == "row"} == {f"row/R{n:02d}" for n in range(1, 13)}
    assert len([i for i in INV.items if i.kind == "fault"]) == 6
    assert len([i for i in INV.items if i.kind == "phase2"]) == 3
    views = {"schematic", "symbol", "cace", "layout", "drc", "lvs", "extraction", "post_layout",
             "verilog_a", "lef", "datasheet"}
    assert set(INV.views) == views
    assert all(len(INV.views_of(p)) == len(views) for p in INV.parts)
    # every item proves itself by evidence, never by a flag
    assert all(i.evidence for i in INV.items)


def test_an_item_whose_evidence_is_removed_reappears(tmp_path: Path) -> None:
    lst = openlist.load()
    _bias_signoff(tmp_path)
    assert not invmod.lacks(_item("view/bias/drc"), tmp_path)
    (tmp_path / "bias" / "signoff.json").unlink()
    st = _state(openlist.item_states(INV, invmod.evaluate(INV, tmp_path), lst), "view/bias/drc")
    assert st.state == "NOT LISTED" and "DRC not run" in st.detail
    text = openlist.render(lst, openlist.item_states(INV, invmod.evaluate(INV, tmp_path), lst))
    assert "view/bias/drc: NOT LISTED" in text


@pytest.mark.parametrize("field,value,expect", [("drc_violations", 1, "DRC 1"), ("lvs", "mismatch", "LVS mismatch"),
                                                ("lef", "mismatch: pin X", "LEF mismatch"), ("model", "fail: x", "model fail"),
                                                ("ports", "mismatch: LEF: x", "ports mismatch")])
def test_a_failing_check_is_no_evidence(tmp_path: Path, field, value, expect) -> None:
    _bias_signoff(tmp_path, **{field: value})
    views = {"drc_violations": ["drc"], "lvs": ["lvs"], "lef": ["lef"], "model": ["verilog_a"],
             "ports": ["symbol", "lef", "verilog_a"]}[field]
    for view in views:
        assert any(expect in m for m in invmod.lacks(_item(f"view/bias/{view}"), tmp_path)), view


def test_an_item_claimed_built_without_evidence_fails_the_check(tmp_path: Path) -> None:
    """Not on the open list is a claim: with an empty build, the built blocks' views have no
    evidence and the check fails naming them."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run([sys.executable, "-m", "bospur.check", "--results-dir", str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode == 1
    assert "view/bias/drc: NOT LISTED: claimed built (not on spec/open.yaml) without its evidence" in r.stdout
    assert "SPEC CHECK: FAIL" in r.stdout


def test_a_listed_item_with_its_evidence_is_stale(tmp_path: Path) -> None:
    _bias_signoff(tmp_path)
    lst = openlist.load(CASES / "open_list" / "bias_drc_listed.yaml")
    assert _state(openlist.item_states(INV, invmod.evaluate(INV, tmp_path), lst), "view/bias/drc").state == "STALE"
    (tmp_path / "bias" / "signoff.json").unlink()
    assert _state(openlist.item_states(INV, invmod.evaluate(INV, tmp_path), lst), "view/bias/drc").state == "not built"


def test_a_part_listed_whole_is_stale_once_a_view_is_built(tmp_path: Path) -> None:
    lst = openlist.load(CASES / "open_list" / "bias_part_listed.yaml")
    # with the repository's files the bias schematic exists: the whole-part entry is stale
    st = _state(openlist.item_states(INV, invmod.evaluate(INV, tmp_path), lst), "part/bias")
    assert st.state == "STALE" and "view/bias/schematic" in st.detail
    # in a tree without the bias's files every view lacks evidence: listed whole, not built
    empty_root = tmp_path / "root"
    empty_root.mkdir()
    st = _state(openlist.item_states(INV, invmod.evaluate(INV, tmp_path, empty_root), lst), "part/bias")
    assert st.state == "not built"


def test_file_fault_and_test_evidence(tmp_path: Path) -> None:
    empty_root = tmp_path / "root"
    empty_root.mkdir()
    assert invmod.lacks(_item("view/dco/schematic"), tmp_path, empty_root) == ["no blocks/dco/xschem/dco.sch"]
    assert not invmod.lacks(_item("view/dco/schematic"), tmp_path)
    f = _item("fault/replication_open")
    assert "not planted" in invmod.lacks(f, tmp_path)[0]
    (tmp_path / "dco" / "faults").mkdir(parents=True)
    (tmp_path / "dco" / "faults" / "replication_open.json").write_text(json.dumps({"caught": False, "why": "R02 passed"}))
    assert "not caught: R02 passed" in invmod.lacks(f, tmp_path)[0]
    (tmp_path / "dco" / "faults" / "replication_open.json").write_text(json.dumps({"caught": True, "why": "R02 FAIL"}))
    assert not invmod.lacks(f, tmp_path)
    shutil.copy(CASES / "junit" / "tests_mixed.xml", tmp_path / "junit.xml")
    item = lambda mod: invmod.Item("bench/x", "x", None, (("test", f"tests/{mod}.py"),))
    assert not invmod.lacks(item("test_good"), tmp_path)
    assert "1 of 2 passed" in invmod.lacks(item("test_bad"), tmp_path)[0]
    assert "0 of 1 passed" in invmod.lacks(item("test_skipped"), tmp_path)[0]
    assert "not run" in invmod.lacks(item("test_absent"), tmp_path)[0]


def test_the_brief_faults_are_planted_as_the_inventory_says() -> None:
    """A brief fault of a built block is declared in its block.yaml with the inventory's check
    and reason, so that the verdict file the inventory reads is the right fault's."""
    for f in invmod.fault_specs():
        cfg_path = ROOT / "blocks" / f["block"] / "block.yaml"
        if not cfg_path.is_file():
            continue
        planted = {x["name"]: x for x in yaml.safe_load(cfg_path.read_text()).get("faults", [])}
        assert f["id"] in planted, f"{f['block']} does not plant {f['id']}"
        assert planted[f["id"]]["catch"] == f["catch"]
        if f.get("expect"):
            assert set(f["expect"]) <= set(planted[f["id"]]["expect"])


def test_open_list_not_built_entries_are_inventory_items_with_a_plan() -> None:
    with pytest.raises(FlowError, match="'part/nosuch' is not an item"):
        openlist.load(CASES / "open_list" / "not_built_unknown.yaml")
    with pytest.raises(FlowError, match="needs an item and a plan"):
        openlist.load(CASES / "open_list" / "not_built_no_plan.yaml")


# ------------------------------------------------------------------ release
def test_release_passes_only_figures_proven_out_of_reach() -> None:
    built = []   # every item built (as if): only figures can block
    ok = openlist.load(CASES / "open_list" / "out_of_reach.yaml")
    assert ok.figures[0].out_of_reach and openlist.release_blockers(ok, built) == []
    assert "out of reach (3 attempts, analysis recorded): best 71 uA" in openlist.render(ok)
    short = openlist.load(CASES / "open_list" / "two_attempts.yaml")
    assert not short.figures[0].out_of_reach
    assert openlist.release_blockers(short, built) == ["D01 iout_dco (pex) not met, 2 attempt(s) recorded"]
    plain = openlist.load(CASES / "open_list" / "d01_pex_listed.yaml")
    assert openlist.release_blockers(plain, built) == ["D01 iout_dco (pex) not met"]


def test_an_item_not_built_always_blocks_a_release() -> None:
    lst = openlist.load(CASES / "open_list" / "out_of_reach.yaml")
    states = [openlist.ItemState("part/prescaler", "not built", "every view")]
    assert openlist.release_blockers(lst, states) == ["part/prescaler (not built)"]


def test_make_release_is_refused_with_the_count() -> None:
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run([sys.executable, "-m", "bospur.release"], capture_output=True, text=True, cwd=ROOT, env=env)
    assert r.returncode == 2
    lst = openlist.load()
    assert r.stderr.startswith("error: release refused: spec/open.yaml holds ")
    n = int(r.stderr.split("holds ")[1].split()[0])
    assert n >= len(lst.not_built) + len([e for e in lst.figures if not e.out_of_reach])


def test_the_empty_list_is_empty_only_when_everything_is_built(capsys) -> None:
    # the empty file still leaves the brief's unbuilt items, now unlisted: not empty
    assert openlist.main(["--empty", "--file", str(CASES / "open_list" / "empty.yaml")]) == 1
    out, err = capsys.readouterr()
    assert "view/prescaler/schematic: NOT LISTED" in out and "not empty: 0 figure(s) not met" in err


# ------------------------------------------------------------------- README
def test_the_readme_block_table_is_the_inventorys() -> None:
    have, want = invmod.readme_text()
    assert have == want, "README.md's block table drifted from spec/inventory.yaml and spec/open.yaml: run make readme"
