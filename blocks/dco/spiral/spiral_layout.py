"""Layout of the DCO tank spiral: the kit PCell `inductor3` (SG13_dev) with the
geometry of spiral_model.GEOM, plus the pin labels the kit LVS reads.

Use from a block layout script (bospur.layout.Canvas or a bare klayout.db Layout):

    from blocks.dco.spiral.spiral_layout import draw_spiral
    pins = draw_spiral(cv.layout, cv.top, x, y, nets={"P": "outp", "M": "outn", "CT": "VDD"})
    # pins["P"] -> (layer name, DBox) of the P terminal in top coordinates

(x, y) is the centre of the bottom edge of the spiral's keep-out (IND marker);
the three leads end there, pointing down (-y): P (kit LA) and M (kit LB) on
TopMetal1, CT (kit LC) on TopMetal2 between them.  Connect to a lead by
continuing it downwards on its own layer; nothing else may enter the IND
octagon.  The kit LVS extracts the PCell as device `inductor3` (terminals LA,
LC, LB and the substrate under the spiral) with w, s, d, nr_r.

Standalone test cell (top `spiral`, labels P, M, CT):

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \\
        -r blocks/dco/spiral/spiral_layout.py -rd out=build/dco/spiral/spiral.gds [-rd fault=tm_spacing]
    .venv/bin/python blocks/dco/spiral/spiral_layout.py --out build/dco/spiral/spiral.gds [--fault tm_spacing]
    .venv/bin/python blocks/dco/spiral/spiral_layout.py --check     # DRC, LVS, and the planted faults

Planted faults: `tm_spacing`: a TopMetal2 stub beside the outer turn's right
flat side, TM2_b - 0.5 um away from it (kit TM2.b = 2.0 um): DRC must fail on
TM2.b.  `vias_cut`: every TopVia2 cut of the spiral deleted (cut_vias): the
kit's DRC and LVS stay clean (they merge TopMetal1/2 under the inductor
marker); the layout rule spiral_continuity (bospur.layout_rules) must fail.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
for p in (str(ROOT), str(HERE)):
    if p not in sys.path:
        sys.path.insert(0, p)

from bospur.env import FlowError, run_main  # noqa: E402
from bospur.layout import LIBRARY, Canvas, box, cell_boxes, db, layer, load_library, rule  # noqa: E402
from spiral_model import GEOM, PCELL, d_min, dout  # noqa: E402

TOP = "spiral"
FAULTS = ("tm_spacing", "vias_cut")
TERMINALS = {"P": ("LA", "TopMetal1"), "M": ("LB", "TopMetal1"), "CT": ("LC", "TopMetal2")}


def pcell_params() -> dict[str, object]:
    g = GEOM
    return {"w": f"{g['w']}u", "s": f"{g['s']}u", "d": f"{g['d']}u", "nr_r": int(g["nr_r"]),
            "blockqrc": True, "subE": False}


def cdl_line(name: str = "L1", p: str = "P", m: str = "M", ct: str = "CT", sub: str = "sub",
             geom: dict | None = None) -> str:
    """The element line the kit LVS reader expects (custom_reader.lvs):
    L<name> LA LC LB sub inductor3 w= s= d= nr_r= (terminal order as the kit's
    inductor3.sym: LA LC LB B)."""
    g = geom or GEOM
    return (f"{name} {p} {ct} {m} {sub} {PCELL} w={g['w']}u s={g['s']}u d={g['d']}u "
            f"nr_r={g['nr_r']} m=1")


def _li(layout: db.Layout, name: str, purpose: str = "drawing") -> int:
    lay, dt = layer(name, purpose)
    return layout.layer(lay, dt)


def draw_spiral(layout: db.Layout, cell: db.Cell, x: float = 0.0, y: float = 0.0,
                nets: dict[str, str] | None = None, rot: int = 0,
                pex_stub: bool = False) -> dict[str, tuple[str, db.DBox]]:
    """Place the spiral PCell in `cell` with its lead ends centred at (x, y).

    nets maps terminal P/M/CT to the net name written as a label on the
    terminal's text layer (xx/25); None or a missing key: no label (the DCO
    script may label the net elsewhere).  rot: 0/90/180/270 degrees.
    Returns {terminal: (metal, pin box in cell coordinates)} and checks that
    the PCell drew the geometry the model assumes.

    pex_stub=True draws, instead of the PCell, only its three pin rectangles
    (cell `spiral_pex_stub`): kpex 0.6.12 has no device mapping for the kit
    inductors and writes no SPICE netlist for a layout that contains one, so
    the extraction view of a block leaves the spiral out (its parasitics are
    inside the pi model; the PCell's NoRCX marker blocks them anyway) and
    the block's extracted netlist gets the spiral_pi subcircuit back on the
    labelled nets."""
    load_library()
    pc = layout.create_cell(PCELL, LIBRARY, pcell_params())
    if pc is None:
        raise FlowError(f"{LIBRARY} has no PCell {PCELL}")
    check_geometry(layout, pc)
    trans = db.DCplxTrans(1.0, rot, False, x, y)
    if pex_stub:
        stub = layout.create_cell("spiral_pex_stub")
        for kit_name, metal in TERMINALS.values():
            b = _pin_box(layout, pc, kit_name, metal)
            stub.shapes(_li(layout, metal)).insert(b)
            stub.shapes(_li(layout, metal, "pin")).insert(b)
        pins = {t: (metal, _pin_box(layout, pc, k, metal).transformed(trans)) for t, (k, metal) in TERMINALS.items()}
        layout.delete_cell(pc.cell_index())
        cell.insert(db.DCellInstArray(stub.cell_index(), trans))
        _label(layout, cell, pins, nets)
        return pins
    cell.insert(db.DCellInstArray(pc.cell_index(), trans))
    pins: dict[str, tuple[str, db.DBox]] = {}
    for term, (kit_name, metal) in TERMINALS.items():
        b = _pin_box(layout, pc, kit_name, metal).transformed(trans)
        pins[term] = (metal, b)
    _label(layout, cell, pins, nets)
    return pins


def _label(layout: db.Layout, cell: db.Cell, pins: dict, nets: dict[str, str] | None) -> None:
    for term, (metal, b) in pins.items():
        if nets and nets.get(term):
            c = b.center()
            cell.shapes(_li(layout, metal, "text")).insert(db.DText(nets[term], c.x, c.y))


def _pin_box(layout: db.Layout, pc: db.Cell, kit_name: str, metal: str) -> db.DBox:
    """The PCell's pin rectangle (xx/2) under its IND text label LA/LB/LC."""
    texts = pc.shapes(_li(layout, "IND", "text"))
    where = next((s.dtext.position() for s in texts.each() if s.is_text() and s.dtext.string == kit_name), None)
    if where is None:
        raise FlowError(f"{PCELL}: no {kit_name} label")
    for b in cell_boxes(pc, _li(layout, metal, "pin")):
        if b.contains(where):
            return b
    raise FlowError(f"{PCELL}: no {metal} pin under {kit_name}")


def check_geometry(layout: db.Layout, pc: db.Cell) -> None:
    """The drawn outer diameter (TopMetal2 extent in x) must be the one the
    model uses: the PCell silently raises d below its minimum."""
    if GEOM["d"] < d_min(GEOM) - 1e-6:
        raise FlowError(f"d={GEOM['d']} below the PCell minimum {d_min(GEOM):.3f}")
    bb = pc.dbbox_per_layer(_li(layout, "TopMetal2"))
    if abs(bb.width() - dout(GEOM)) > 0.05:
        raise FlowError(f"{PCELL} drew an outer diameter of {bb.width():.3f} um, the model assumes "
                        f"{dout(GEOM):.3f} um")


# ----------------------------------------------------------------------------
# standalone test cell
# ----------------------------------------------------------------------------
def build(fault: str | None = None) -> tuple[Canvas, dict]:
    if fault not in (None, *FAULTS):
        raise FlowError(f"unknown fault {fault!r} (known: {', '.join(FAULTS)})")
    cv = Canvas(TOP)
    pins = draw_spiral(cv.layout, cv.top, 0.0, 0.0, nets={"P": "P", "M": "M", "CT": "CT"})
    if fault == "tm_spacing":
        plant_tm_spacing(cv)
    elif fault == "vias_cut":
        cut_vias(cv.layout, cv.top)
    return cv, pins


def plant_tm_spacing(cv: Canvas) -> None:
    """A TopMetal2 stub (4 x 20 um) beside the outer turn's right flat side,
    0.5 um closer than TM2_b."""
    tm2 = cv.top.dbbox_per_layer(cv.li("TopMetal2"))
    right, mid_y = tm2.right, tm2.top - dout(GEOM) / 2
    gap = rule("TM2_b") - 0.5
    cv.rect("TopMetal2", box(right + gap, mid_y - 10, right + gap + 4, mid_y + 10))


def cut_vias(layout: db.Layout, cell: db.Cell) -> int:
    """Planted fault: delete every TopVia2 cut of each spiral PCell placed in `cell` (its
    sub-cells included).  The PCell is made a static cell first: a library proxy's shapes
    are the library's and would be redrawn.  Returns the number of cuts deleted."""
    li = _li(layout, "TopVia2")
    gone = 0
    for inst in list(cell.each_inst()):
        if inst.cell.basic_name() != PCELL:
            continue
        inst.cell_index = layout.convert_cell_to_static(inst.cell_index)
        for ci in [inst.cell_index, *inst.cell.called_cells()]:
            shapes = layout.cell(ci).shapes(li)
            gone += shapes.size()
            shapes.clear()
    if not gone:
        raise FlowError(f"fault vias_cut: no TopVia2 cut in a {PCELL} placed in {cell.name}")
    return gone


def write(out: str | Path, fault: str | None = None) -> tuple[Path, dict, db.DBox]:
    cv, pins = build(fault)
    path = cv.write(out)
    return path, pins, cv.top.dbbox()


def report(path: Path, pins: dict, bb: db.DBox, fault: str | None) -> None:
    print(f"spiral layout{' with fault ' + fault if fault else ''}: {path}")
    print(f"  bbox ({bb.left:.3f}, {bb.bottom:.3f}; {bb.right:.3f}, {bb.top:.3f}) um, "
          f"{bb.width():.2f} x {bb.height():.2f} um")
    for t, (metal, b) in pins.items():
        print(f"  pin {t:2s} {metal}: ({b.left:.3f}, {b.bottom:.3f}; {b.right:.3f}, {b.top:.3f})")


SCH = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=P}
C {iopin.sym} -200 0 0 0 {name=p2 lab=M}
C {iopin.sym} -200 40 0 0 {name=p3 lab=CT}
C {%s} 0 0 0 0 {name=L1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=P}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=M}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=CT}
C {lab_pin.sym} 30 30 0 1 {name=l4 lab=sub}
"""


def xschem_views(build_dir: Path) -> Path:
    """Netlist a one-symbol schematic (ports P, M, CT; B on an internal net,
    the floating substrate of the standalone cell) both ways; the simulation
    view must instantiate spiral_pi, the LVS view the kit inductor3 line.
    Returns the LVS netlist."""
    from bospur import xschem

    sch = build_dir / f"{TOP}.sch"
    sch.write_text(SCH % (HERE.parent / "xschem" / "spiral_pi.sym"))
    sim = xschem.netlist(sch, build_dir / f"{TOP}.spice")
    cdl = xschem.netlist(sch, build_dir / f"{TOP}_xschem.cdl", lvs=True)
    s, c = sim.read_text(), cdl.read_text()
    if "XL1 P M CT sub spiral_pi" not in s:
        raise FlowError(f"simulation netlist of the symbol is not the spiral_pi X line:\n{s}")
    if cdl_line("LL1") not in c:
        raise FlowError(f"LVS netlist of the symbol is not the kit line {cdl_line('LL1')!r}:\n{c}")
    print(f"xschem: simulation view  {next(l for l in s.splitlines() if l.startswith('XL1'))}")
    print(f"xschem: LVS view         {next(l for l in c.splitlines() if l.startswith('LL1'))}")
    return cdl


def check(build_dir: Path) -> int:
    """DRC (full deck, no density) and LVS of the standalone cell; LVS must
    fail when the CDL's w differs; DRC must fail on TM2.b with the fault."""
    from concurrent.futures import ThreadPoolExecutor

    from bospur import drc, lvs

    build_dir = build_dir.resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    clean, pins, bb = write(build_dir / "spiral.gds")
    report(clean, pins, bb, None)
    faulty, _, _ = write(build_dir / "spiral_tm_spacing.gds", "tm_spacing")
    cdl = build_dir / "spiral.cdl"
    cdl.write_text(f".subckt {TOP} P M CT\n{cdl_line()}\n.ends {TOP}\n")
    wrong = build_dir / "spiral_wrong_w.cdl"
    wrong.write_text(f".subckt {TOP} P M CT\n{cdl_line(geom=dict(GEOM, w=GEOM['w'] + 1.0))}\n.ends {TOP}\n")
    sch_cdl = xschem_views(build_dir)
    with ThreadPoolExecutor(4) as ex:
        f_drc = ex.submit(drc.run, clean, TOP, build_dir / "drc")
        f_drc_fault = ex.submit(drc.run, faulty, TOP, build_dir / "drc_tm_spacing")
        f_lvs = ex.submit(lvs.run, clean, cdl, TOP, build_dir / "lvs")
        f_lvs_w = ex.submit(lvs.run, clean, wrong, TOP, build_dir / "lvs_wrong_w")
        f_lvs_sch = ex.submit(lvs.run, clean, sch_cdl, TOP, build_dir / "lvs_xschem")
        v_drc, v_fault, v_lvs, v_w = f_drc.result(), f_drc_fault.result(), f_lvs.result(), f_lvs_w.result()
        v_sch = f_lvs_sch.result()
    ok = True
    print(f"DRC clean cell: {dict(v_drc) or 'zero violations'}")
    ok &= not v_drc
    print(f"DRC fault tm_spacing: {dict(v_fault)}")
    ok &= v_fault.get("TM2.b", 0) > 0
    print(f"LVS against {cdl.name}: {v_lvs}")
    ok &= v_lvs.match
    print(f"LVS against the xschem LVS netlist {sch_cdl.name}: {v_sch}")
    ok &= v_sch.match
    print(f"LVS against {wrong.name} (w + 1 um): {v_w}")
    ok &= not v_w.match
    print("spiral checks:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


def main(argv: list[str] | None = None, out: str | None = None, fault: str | None = None) -> int:
    if argv is not None:
        ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
        ap.add_argument("--out", default="build/dco/spiral/spiral.gds")
        ap.add_argument("--fault", choices=FAULTS)
        ap.add_argument("--check", action="store_true", help="run DRC/LVS and the planted faults")
        a = ap.parse_args(argv)
        if a.check:
            return check(Path(a.out).parent)
        out, fault = a.out, a.fault
    path, pins, bb = write(out or "build/dco/spiral/spiral.gds", fault or None)
    report(path, pins, bb, fault)
    return 0


def _in_klayout_app() -> bool:
    return hasattr(db, "Application")


if _in_klayout_app():  # klayout -zz -r ... [-rd out=...] [-rd fault=...]
    run_main(lambda: main(None, globals().get("out"), globals().get("fault")))
elif __name__ == "__main__":
    run_main(lambda: main(sys.argv[1:]))
