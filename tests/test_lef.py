"""The LEF views must match their GDS (bospur.lef.problems) and Magic's LEF is finished to match.

A tiny block is drawn here with kit layers (tiny_gds; never committed): its abstract
tests/cases/lef/good.lef must pass; each other case there is good.lef with one fault just past
what the check allows (a 5 nm grid step, one pin, one layer, one statement) and must fail for
that reason.  The built blocks' committed LEFs must pass against their built GDS.
"""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from bospur import lef
from bospur.env import BLOCKS, BUILD, ROOT, FlowError
from bospur.layout import layer

CASES = ROOT / "tests" / "cases" / "lef"
TOP = "tiny"
PINS = {"IN": lef.PinSpec("INPUT", "SIGNAL"), "OUT": lef.PinSpec("OUTPUT", "SIGNAL"),
        "VDD": lef.PinSpec("INOUT", "POWER"), "VSS": lef.PinSpec("INOUT", "GROUND")}
# the tiny block's pins: (metal, x0, y0, x1, y1) of the pin shape, its label at the centre
PIN_SHAPES = {"IN": ("Metal3", 0, 5, 1, 6), "OUT": ("Metal4", 39, 5, 40, 6),
              "VDD": ("TopMetal2", 10, 0, 20, 2), "VSS": ("TopMetal2", 22, 0, 32, 2)}


@pytest.fixture
def tiny_gds(tmp_path: Path) -> Path:
    """Box x 0..40, y -0.07..60: an Activ strip 70 nm below the metals (as bias's pSD is);
    a 'spiral' cell holding the kit inductor's marker (an octagon, y 20..60) with TopMetal1
    and TopMetal2 over it and a label of its own (LA, as the kit inductor's), which is no pin."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    spiral = ly.create_cell("spiral")

    def li(name: str, purpose: str = "drawing") -> int:
        return ly.layer(*layer(name, purpose))

    top.shapes(li("Activ")).insert(kdb.DBox(5, -0.07, 35, 1))
    top.shapes(li("Metal1")).insert(kdb.DBox(0, 0, 40, 20))
    for pin, (metal, x0, y0, x1, y1) in PIN_SHAPES.items():
        for purpose in ("drawing", "pin"):
            top.shapes(li(metal, purpose)).insert(kdb.DBox(x0, y0, x1, y1))
        top.shapes(li(metal, "text")).insert(kdb.DText(pin, (x0 + x1) / 2, (y0 + y1) / 2))
    octagon = [(12, 0), (28, 0), (40, 12), (40, 28), (28, 40), (12, 40), (0, 28), (0, 12)]
    spiral.shapes(li("IND")).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in octagon]))
    spiral.shapes(li("TopMetal1")).insert(kdb.DBox(4, 4, 36, 36))
    spiral.shapes(li("TopMetal2")).insert(kdb.DBox(4, 4, 36, 10))
    spiral.shapes(li("TopMetal1", "text")).insert(kdb.DText("LA", 5, 5))
    top.insert(kdb.DCellInstArray(spiral.cell_index(), kdb.DTrans(kdb.DVector(0, 20))))
    out = tmp_path / "tiny.gds"
    ly.write(str(out))
    return out


def test_good_lef_passes(tiny_gds: Path) -> None:
    assert lef.problems(CASES / "good.lef", tiny_gds, TOP, PINS) == []


@pytest.mark.parametrize("case,expect", [
    ("size_short", "LEF box x0 0.000 y0 -0.065 40.000 x 60.065 um, GDS 0.000 -0.070 40.000 x 60.070 um"),
    ("pin_missing", "pin VSS missing from the LEF"),
    ("pin_wrong_layer", "pin IN: label on Metal3 in the GDS, LEF port on Metal2"),
    ("no_direction", "pin OUT DIRECTION missing, the schematic says OUTPUT"),
    ("use_missing", "pin VSS USE missing, the schematic says GROUND"),
    ("obs_outside", "OBS has Metal1 shapes outside the macro box"),
    ("pin_extra", "pin LA in the LEF is not a pin of the block"),
    ("obs_hole", "OBS TopMetal1 leaves 0.08 um^2 of the inductor keep-out open (within 0.000 31.995 0.005 48.005)"),
    ("obs_corner_triangles", "OBS TopMetal1 leaves 144.00 um^2 of the inductor keep-out open (within 0.000 20.000 12.000 60.000)"),
])
def test_lef_one_step_wrong_fails(tiny_gds: Path, case: str, expect: str) -> None:
    assert lef.problems(CASES / f"{case}.lef", tiny_gds, TOP, PINS) == [expect]   # that fault alone


def test_port_off_its_label_fails(tiny_gds: Path, tmp_path: Path) -> None:
    """A port on the right layer but one 5 nm grid step clear of its label (IN's label at
    y 5.5, the port's lower edge moved to 5.505); on the label's edge it still counts."""
    moved = tmp_path / "moved.lef"
    moved.write_text((CASES / "good.lef").read_text().replace(
        "RECT 0.000 5.000 1.000 6.000", "RECT 0.000 5.505 1.000 6.505"))
    assert lef.problems(moved, tiny_gds, TOP, PINS) == ["pin IN: no LEF port shape lies on any of its GDS labels"]
    moved.write_text((CASES / "good.lef").read_text().replace(
        "RECT 0.000 5.000 1.000 6.000", "RECT 0.000 5.500 1.000 6.500"))
    assert lef.problems(moved, tiny_gds, TOP, PINS) == []


def test_finish_makes_magic_lef_match(tiny_gds: Path) -> None:
    """Magic's output (SIZE by the metals, no DIRECTION, the keep-out open at the chamfers)
    fails; finished from the GDS and the pin table it passes."""
    raw = CASES / "magic_raw.lef"
    before = lef.problems(raw, tiny_gds, TOP, PINS)
    assert any(p.startswith("LEF box") for p in before) and any("DIRECTION missing" in p for p in before)
    assert any(p.startswith("OBS TopMetal1 leaves") for p in before), before
    finished = lef.finish(raw.read_text(), tiny_gds, TOP, PINS)
    out = tiny_gds.with_suffix(".lef")
    out.write_text(finished)
    assert lef.problems(out, tiny_gds, TOP, PINS) == []
    macro = lef.read(finished)[TOP]
    assert (macro.pins["VDD"].direction, macro.pins["VDD"].use) == ("INOUT", "POWER")
    assert finished.count("USE POWER") == 1        # Magic's own USE line replaced, not doubled


def test_pin_table_from_symbol_and_datasheet() -> None:
    table = lef.pin_table("dco", ["VDD", "VSS", "IREF", "OUTP", "C3", "R0"])
    assert table == {"VDD": lef.PinSpec("INOUT", "POWER"), "VSS": lef.PinSpec("INOUT", "GROUND"),
                     "IREF": lef.PinSpec("INPUT", "SIGNAL"), "OUTP": lef.PinSpec("OUTPUT", "SIGNAL"),
                     "C3": lef.PinSpec("INPUT", "SIGNAL"), "R0": lef.PinSpec("INPUT", "SIGNAL")}


def test_pin_table_refuses_symbol_and_datasheet_at_odds(tmp_path: Path, monkeypatch) -> None:
    (tmp_path / "xschem").mkdir()
    (tmp_path / "cace").mkdir()
    (tmp_path / "xschem" / "blk.sym").write_text("B 5 147.5 -32.5 152.5 -27.5 {name=A dir=in}\n")
    (tmp_path / "cace" / "blk.yaml").write_text("pins:\n  A: {type: signal, direction: output}\n")
    monkeypatch.setattr(lef, "block_dir", lambda block: tmp_path)
    with pytest.raises(FlowError, match="pin A is in in blk.sym but output in the CACE datasheet"):
        lef.pin_table("blk", ["A"])


def _laid_out_blocks() -> list[str]:
    return [b.name for b in sorted(BLOCKS.iterdir()) if (b / "block.yaml").is_file()
            and (b / f"{b.name}.lef").is_file()]


@pytest.mark.built
@pytest.mark.parametrize("block", _laid_out_blocks())
def test_committed_lef_matches_built_gds(block: str) -> None:
    cfg = yaml.safe_load((BLOCKS / block / "block.yaml").read_text())
    gds = BUILD / block / "layout" / f"{block}.gds"
    # run after the blocks (marker built): a missing GDS is a failure, not a skip
    assert gds.is_file(), f"no built GDS of {block} (make test builds it before this test)"
    pins = lef.pin_table(block, cfg["pins"])
    assert lef.problems(BLOCKS / block / f"{block}.lef", gds, cfg["top"], pins) == []
