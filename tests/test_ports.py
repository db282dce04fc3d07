"""Every block names one port list in one order in its five views (bospur.ports): block.yaml
pins, the xschem symbol, the LEF, the schematic netlist's .subckt line and the Verilog-A model.

tests/cases/ports/dco/ holds copies of the DCO's five views as landed (they must pass);
tests/cases/ports/swapped/ the same files with two ports swapped, a different pair in each
view (block.yaml OUTP/OUTN, symbol C0/C1, LEF R5/R6, netlist R0/R1 - issue 31's swap, which the
kit's LVS matches by name - and model F3/F4): each must fail, naming that view and that swap
alone.  tests/cases/ports/landed/ the model and LEF as issue 30 found them (module dco_va
without IREF; Magic's pin order).  The committed blocks must pass with the netlists xschem
writes from their schematics now.
"""
from __future__ import annotations

import itertools
import shutil
from pathlib import Path

import pytest

from bospur import lef, ports, xschem
from bospur.env import BLOCKS, ROOT

CASES = ROOT / "tests" / "cases" / "ports"
DCO_PINS = ["VDD", "VSS", "IREF", "OUTP", "OUTN", "C0", "C1", "C2", "C3", "F0", "F1", "F2", "F3", "F4",
            "R0", "R1", "R2", "R3", "R4", "R5", "R6"]
FILES = {"block.yaml": "block.yaml", "symbol": "dco.sym", "LEF": "dco.lef", "netlist": "dco.spice",
         "model": "dco.va"}


def _views(override: dict[str, Path] | None = None) -> dict[str, Path]:
    files = {view: CASES / "dco" / name for view, name in FILES.items()}
    return {**files, **(override or {})}


def test_the_landed_views_agree() -> None:
    views = ports.read_views(_views(), "dco")
    assert all(v == DCO_PINS for v in views.values()), views
    assert ports.compare(views) == []


@pytest.mark.parametrize("view,expect", [
    ("block.yaml", ["symbol", "LEF", "netlist", "model"]),      # the reference itself: every other view differs
    ("symbol", "symbol: has C1 C0 at ports 6-7 where block.yaml has C0 C1"),
    ("LEF", "LEF: has R6 R5 at ports 20-21 where block.yaml has R5 R6"),
    ("netlist", "netlist: has R1 R0 at ports 15-16 where block.yaml has R0 R1"),
    ("model", "model: has F4 F3 at ports 13-14 where block.yaml has F3 F4"),
])
def test_a_swap_in_any_one_view_fails(view: str, expect) -> None:
    got = ports.compare(ports.read_views(_views({view: CASES / "swapped" / FILES[view]}), "dco"))
    if isinstance(expect, str):
        assert got == [expect]
    else:
        assert [g.split(":")[0] for g in got] == expect
        assert all("has OUTP OUTN at ports 4-5 where block.yaml has OUTN OUTP" in g for g in got)


def test_every_swap_of_two_ports_is_seen() -> None:
    """Any two ports of the 21 swapped in any one view: that view, and only it, is named."""
    for i, j in itertools.combinations(range(len(DCO_PINS)), 2):
        bad = list(DCO_PINS)
        bad[i], bad[j] = bad[j], bad[i]
        for view in ("symbol", "LEF", "netlist", "model"):
            views = {v: list(DCO_PINS) for v in FILES}
            views[view] = bad
            got = ports.compare(views)
            assert len(got) == 1 and got[0].startswith(f"{view}: has {bad[i]}"), (i, j, view, got)


def test_the_landed_model_and_lef_of_issue_30_fail() -> None:
    got = ports.compare(ports.read_views(_views({"model": CASES / "landed" / "dco.va",
                                                 "LEF": CASES / "landed" / "dco.lef"}), "dco"))
    assert got == ["LEF: has OUTP OUTN VDD VSS C3 C2 C1 C0 F4 F3 F2 F1 F0 IREF R6 R5 R4 R3 R2 R1 R0 at ports 1-21 "
                   "where block.yaml has VDD VSS IREF OUTP OUTN C0 C1 C2 C3 F0 F1 F2 F3 F4 R0 R1 R2 R3 R4 R5 R6",
                   "model: dco.va has no module dco (modules: dco_va)"]


def test_a_missing_an_extra_and_a_repeated_port_are_named(tmp_path: Path) -> None:
    text = (CASES / "dco" / "dco.va").read_text()
    no_iref = tmp_path / "dco.va"
    no_iref.write_text(text.replace("module dco(VDD, VSS, IREF, OUTP,", "module dco(VDD, VSS, OUTP,", 1))
    assert ports.compare(ports.read_views(_views({"model": no_iref}), "dco")) == ["model: lacks IREF"]
    assert ports.describe(["A", "B"], ["A", "B", "C"]) == "has C that block.yaml lacks"
    assert ports.describe(["A", "B", "C"], ["A", "B", "B"]) == "lacks C; repeats B"
    net = tmp_path / "dco.spice"          # a wrapped .subckt line is one line
    net.write_text(".subckt dco VDD VSS IREF OUTP OUTN C0 C1 C2 C3 F0 F1\n+ F2 F3 F4 R0 R1 R2 R3 R4 R5 R6 w=1\n.ends\n")
    assert ports.from_netlist(net, "dco") == DCO_PINS
    gone = tmp_path / "gone.spice"
    got = ports.read_views(_views({"netlist": gone}), "dco")
    assert ports.compare(got) == ["netlist: no gone.spice"]


def test_the_symbol_order_is_xschems(tmp_path: Path) -> None:
    """sim_pinnumber, where given, orders the pins (as xschem netlists them), else file order."""
    p = tmp_path / "s.sym"
    p.write_text("B 5 0 0 1 1 {name=A dir=in}\nB 5 0 2 1 3 {name=B dir=in sim_pinnumber=2}\n"
                 "B 5 0 4 1 5 {name=C dir=in sim_pinnumber=1}\n")
    assert ports.from_symbol(p) == ["C", "B", "A"]
    p.write_text("B 5 0 0 1 1 {name=A dir=in}\nB 5 0 2 1 3 {name=B dir=in}\n")
    assert ports.from_symbol(p) == ["A", "B"]


def test_lef_pins_are_written_in_the_blocks_order() -> None:
    """bospur.lef.finish puts Magic's PIN statements in the block's order, moving each whole."""
    landed = (CASES / "landed" / "dco.lef").read_text()
    ordered = lef.order_pins(landed, "dco", DCO_PINS)
    assert sorted(ordered.splitlines()) == sorted(landed.splitlines())
    assert ports.from_lef_text(ordered, "dco") == DCO_PINS
    assert ordered == (CASES / "dco" / "dco.lef").read_text()


def _blocks() -> list[str]:
    return [b.name for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
            and (b / "model" / f"{b.name}.va").is_file()]


@pytest.mark.parametrize("block", _blocks())
def test_committed_block_views_agree(block: str, tmp_path: Path, monkeypatch) -> None:
    """The block's committed views and the netlists xschem writes from its schematic now
    (simulation and LVS), each in a copy of the xschem folder (xschem writes beside it)."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    sch_dir = tmp_path / "xschem"
    shutil.copytree(BLOCKS / block / "xschem", sch_dir)
    nets = {"netlist (simulation)": xschem.netlist(sch_dir / f"{block}.sch", tmp_path / f"{block}.spice"),
            "netlist (LVS CDL)": xschem.netlist(sch_dir / f"{block}.sch", tmp_path / f"{block}.cdl", lvs=True)}
    assert ports.problems(block, nets) == []


def test_the_flow_check_sees_a_swapped_lvs_netlist() -> None:
    """The sign-off's check on the DCO's committed views with issue 31's damaged CDL (the
    .subckt line with R1 R0; the kit's LVS still matches it) in place of the built one."""
    got = ports.problems("dco", {"netlist (LVS CDL)": CASES / "swapped" / "dco.spice"})
    assert got == ["netlist (LVS CDL): has R1 R0 at ports 15-16 where block.yaml has R0 R1"]


def test_lef_pins_are_not_reordered_across_other_statements() -> None:
    """order_pins moves PIN blocks only when they are one run: a statement between two of them
    (which a reorder would carry off or leave stranded) stops it."""
    import pytest as _pytest
    from bospur.env import FlowError
    text = (CASES / "dco" / "dco.lef").read_text().replace("  END VSS\n", "  END VSS\n  PROPERTY x 1 ;\n", 1)
    with _pytest.raises(FlowError, match="statements between its PIN blocks"):
        lef.order_pins(text, "dco", DCO_PINS)
