"""Planted faults (declared in each block's block.yaml) must be caught, for the right reason.

Runs the real tools (CACE/ngspice, the kit's DRC and LVS, our layout rules) on the faulty variants.
The clean design passing is the job of `make test`'s spec check and sign-off.
"""
from __future__ import annotations

import os

import pytest
import yaml

from bospur import faults
from bospur.env import BLOCKS, FlowError

os.environ["PDK"] = "ihp-sg13g2"

def _cfg(b):
    return yaml.safe_load((b / "block.yaml").read_text())


# a block whose layout is not drawn yet (stage: schematic) plants only schematic faults
CASES = [(b.name, f) for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
         for f in _cfg(b).get("faults", [])
         if f["kind"] not in ("layout", "cdl") or _cfg(b).get("stage", "signoff") == "signoff"]


@pytest.mark.parametrize("block,fault", CASES, ids=[f"{b}-{f['name']}" for b, f in CASES])
def test_planted_fault_is_caught(block: str, fault: dict) -> None:
    caught, why = faults.plant_and_check(block, fault)
    print(f"{block} {fault['name']}: {why}")
    assert caught, why


def test_every_block_plants_a_fault_for_each_check() -> None:
    for b in sorted(BLOCKS.iterdir()):
        if not (b / "block.yaml").is_file():
            continue
        kinds = {f["catch"] for f in _cfg(b).get("faults", [])}
        need = {"spec", "lvs", "drc"} if _cfg(b).get("stage", "signoff") == "signoff" else {"spec"}
        assert need <= kinds, f"{b.name} plants faults only for {sorted(kinds)}"


def test_every_layout_rule_has_a_planted_fault_that_fails_it() -> None:
    """A block's own layout rule (block.yaml layout_rules) is a known rule of bospur.layout_rules,
    and a planted fault of the block expects it to fail: a rule no fault fails is unproven."""
    from bospur.layout_rules import RULES
    for b in sorted(BLOCKS.iterdir()):
        if not (b / "block.yaml").is_file():
            continue
        cfg = _cfg(b)
        planted = {r for f in cfg.get("faults", []) if f["catch"] == "layout_rule" for r in f["expect"]}
        for rule in cfg.get("layout_rules", []):
            assert rule in RULES, f"{b.name}: block.yaml names layout rule {rule}, not one of {sorted(RULES)}"
            assert rule in planted, f"{b.name}: no planted fault (catch: layout_rule) expects {rule} to fail"


# ------------------------------------------ device sizes one grid step off (issue 31)
def _sch_props(block: str, instance: str) -> dict[str, str]:
    import re
    sch = (BLOCKS / block / "xschem" / f"{block}.sch").read_text()
    m = re.search(r"\{name=" + re.escape(instance) + r" ([^}]*)\}", sch)
    assert m, f"{block}: no instance {instance} in the schematic"
    return dict(kv.split("=", 1) for kv in m.group(1).split() if "=" in kv)


def test_cdl_faults_are_one_grid_step_of_w_or_l() -> None:
    """Each planted size fault (kind: cdl) changes one W or L of a schematic device by exactly
    one 5 nm grid step, and the DCO has one W and one L fault."""
    from bospur.pex import _si
    seen = set()
    for b in sorted(BLOCKS.iterdir()):
        if not (b / "block.yaml").is_file():
            continue
        for f in _cfg(b).get("faults", []):
            if f["kind"] != "cdl":
                continue
            props = _sch_props(b.name, f["instance"])
            assert set(f["set"]) <= {"w", "l"} and len(f["set"]) == 1, f
            for k, v in f["set"].items():
                assert abs(_si(str(v)) - _si(props[k])) == pytest.approx(5e-9, abs=1e-15), (f, props[k])
                seen.add((b.name, k))
    assert {("dco", "w"), ("dco", "l")} <= seen


CDL = ("* x\n.subckt dco VDD VSS\nMMT e IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=50\n"
       "MMT2 e IREF VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=50\n.ends\n")


def test_resize_cdl_changes_one_line_and_refuses_what_plants_nothing() -> None:
    out = faults.resize_cdl(CDL, "MT", {"w": "7.995u"})
    assert out.replace("w=7.995u", "w=8u", 1) == CDL and out.count("w=7.995u") == 1
    assert "MMT e IREF VSS VSS sg13_lv_nmos w=7.995u l=0.5u" in out
    with pytest.raises(FlowError, match="0 CDL lines for instance MX"):
        faults.resize_cdl(CDL, "MX", {"w": "1u"})
    with pytest.raises(FlowError, match="no property nf"):
        faults.resize_cdl(CDL, "MT", {"nf": "2"})
    with pytest.raises(FlowError, match="plant nothing"):
        faults.resize_cdl(CDL, "MT", {"w": "8u"})
