"""The extracted views must carry wiring resistance and every kit device live (bospur.pex.audit).

The audit holds an extracted netlist against its schematic: each schematic device appears as
a kit instance of the same model and size (counted by type), nothing extra, and the nets
named critical in block.yaml carry wiring resistance.  Cases in tests/cases/pex_audit/ show
it fails each way it should; the built blocks' own extracted netlists must pass it.
"""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from bospur import pex
from bospur.env import BLOCKS, BUILD, ROOT

CASES = ROOT / "tests" / "cases" / "pex_audit"
SCH = CASES / "schematic.spice"
CRITICAL = ["OUT", "VDD", "VSS", "e"]


def test_clean_extraction_passes() -> None:
    assert pex.audit(CASES / "extracted_good.spice", SCH, CRITICAL) == []


@pytest.mark.parametrize("case,expect", [
    ("extracted_cmim_as_plain_c", "cap_cmim 10 10: schematic 2, extracted 0"),
    ("extracted_tail_without_r", "critical net e carries no wiring resistance"),
    ("extracted_mos_half_width", "sg13_lv_nmos l 0.5: schematic 8, extracted 4"),
    ("extracted_hbt_lost", "npn13G2 Nx 1: schematic 1, extracted 0"),
])
def test_dishonest_extraction_fails(case: str, expect: str) -> None:
    problems = pex.audit(CASES / f"{case}.spice", SCH, CRITICAL)
    assert expect in problems, problems


def test_units_of_spice_numbers() -> None:
    assert pex._si("8u") == pytest.approx(8e-6) and pex._si("6.53k") == pytest.approx(6530)
    assert pex._si("1e-06") == pytest.approx(1e-6) and pex._si("2meg") == pytest.approx(2e6)


def _signoff_blocks() -> list[str]:
    return [b.name for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
            and yaml.safe_load((b / "block.yaml").read_text()).get("stage", "signoff") == "signoff"]


@pytest.mark.parametrize("block", _signoff_blocks())
def test_built_extraction_is_honest(block: str) -> None:
    """make test extracts every laid-out block first; its netlist must pass the audit, have
    every critical net named in block.yaml, and hold more than a token of wiring R."""
    cfg = yaml.safe_load((BLOCKS / block / "block.yaml").read_text())
    ext = BUILD / block / "netlist" / "pex" / f"{block}.spice"
    sch = BUILD / block / "netlist" / "schematic" / f"{block}.spice"
    assert ext.is_file() and sch.is_file(), f"no extracted netlist of {block}: run make test"
    critical = cfg["pex"]["critical"]
    assert len(critical) >= 3
    assert pex.audit(ext, sch, critical) == []
    nres = pex.resistor_nets(ext.read_text())
    assert all(nres[n] >= 2 for n in critical), {n: nres.get(n) for n in critical}
