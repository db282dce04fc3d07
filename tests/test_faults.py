"""Planted faults (declared in each block's block.yaml) must be caught, for the right reason.

Runs the real tools (CACE/ngspice, the kit's DRC and LVS, our layout rules) on the faulty variants.
The clean design passing is the job of `make test`'s spec check and sign-off.
"""
from __future__ import annotations

import os

import pytest
import yaml

from bospur import faults
from bospur.env import BLOCKS

os.environ["PDK"] = "ihp-sg13g2"

def _cfg(b):
    return yaml.safe_load((b / "block.yaml").read_text())


# a block whose layout is not drawn yet (stage: schematic) plants only schematic faults
CASES = [(b.name, f) for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
         for f in _cfg(b).get("faults", [])
         if f["kind"] != "layout" or _cfg(b).get("stage", "signoff") == "signoff"]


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
