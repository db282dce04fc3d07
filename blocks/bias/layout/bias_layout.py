"""Layout of block `bias` (beta-multiplier bias with cascodes), top cell `bias`.

Run (from the repository root, PDK=ihp-sg13g2):

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \\
        -r blocks/bias/layout/bias_layout.py -rd out=build/bias/layout/bias.gds

or with a Python that has the klayout module (the project venv):

    .venv/bin/python blocks/bias/layout/bias_layout.py --out build/bias/layout/bias.gds

Planted faults for CI (`-rd fault=NAME` / `--fault NAME`):
    short    a Metal5 bridge (via stacks on both tracks) shorts IOUT_DCO to
             IOUT_AUX: LVS must fail;
    spacing  the Metal2 drain bus of the leftmost MP5 segment is widened
             towards the drain bus of its MP6 neighbour, leaving a gap below
             the Metal2 minimum space: DRC must fail on M2.b.

Floorplan (bottom to top), every device a kit SG13_dev PCell, all R0:
    ptap ring: RS (rppd, horizontal) | MN2C MNB MSU3 MSU2 | MN2 MN1 MN2
    ntap ring in one NWell: cascodes MP5C MP6C MP3C MP7C MP6C MP5C |
    mirrors (gate vp) in two rows, MP3/MP4 cross-coupled, MP5/MP6 split
    symmetric about the centre | start-up pmos MSU1.
Nets are joined by one Metal4 track per net and Metal3 straps (bospur.layout.Router).
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from bospur.layout import (script_main, Canvas, Mos, Pin, Router, box, db, guard_ring,  # noqa: E402
                           join_gates, metal_rule, place_mos, rule, snap)
from bospur.layout import _contact_row  # noqa: E402
from bospur.env import FlowError  # noqa: E402

TOP = "bias"
FAULTS = ("short", "spacing")
PINS = ("VDD", "VSS", "IOUT_DCO", "IOUT_AUX")

SEG_GAP = 1.6      # active to active between PCells of one row (um)
ROW_GAP = 1.2      # between the gate bar of a row and the next row's fingers
RING_MARGIN = 1.0  # device bounding box to guard ring
RING_W = 0.6
NWELL_OVER_RING = 0.5
CHANNEL = 2.0      # ptap ring to NWell
TAP_AFTER_ROW = 1  # the PMOS well-tie stripe runs above this row


@dataclass(frozen=True)
class Seg:
    """One PCell: part (or all) of a schematic device.  w is this PCell's
    total width; the parts of one device add up to the schematic w."""

    dev: str
    kind: str
    w: float
    l: float
    ng: int
    s: str
    g: str
    d: str


def n(dev, w, l, ng, s, g, d) -> Seg:
    return Seg(dev, "nmos", w, l, ng, s, g, d)


def p(dev, w, l, ng, s, g, d) -> Seg:
    return Seg(dev, "pmos", w, l, ng, s, g, d)


# rows bottom to top; fingers: nmos 4 um, pmos 6 um
NMOS_ROWS: list[list[Seg]] = [
    [n("MN2C", 32, 1, 8, "nc2", "vc", "vp"), n("MNB", 0.5, 4, 1, "VSS", "vc", "vc"),
     n("MSU3", 2, 0.5, 1, "VSS", "vn", "su"), n("MSU2", 0.5, 0.5, 1, "VSS", "su", "vp"),
     n("MNC", 2, 4, 1, "VSS", "vn", "vpc")],
    [n("MSU4", 0.5, 0.5, 1, "VSS", "su", "vpo"), n("MN2", 32, 4, 8, "vr", "vn", "nc2"),
     n("MN1", 8, 4, 2, "VSS", "vn", "vn"), n("MN2", 32, 4, 8, "vr", "vn", "nc2")],
]
# MP5/MP5C (IOUT_DCO) hang on vpo, vp low-passed by RF (issue 11: a flat line response)
_MP5, _MP6 = p("MP5", 46.4, 3, 8, "VDD", "vpo", "pc5"), p("MP6", 30, 3, 5, "VDD", "vp", "pc6")
_MP3, _MP4 = p("MP3", 12, 3, 2, "VDD", "vp", "pc3"), p("MP4", 12, 3, 2, "VDD", "vp", "vp")
_MP5C = p("MP5C", 30, 0.4, 5, "pc5", "vpc", "IOUT_DCO")
_MP6C = p("MP6C", 60, 1, 10, "pc6", "vp", "IOUT_AUX")
PMOS_ROWS: list[list[Seg]] = [
    [_MP6C, p("MP3C", 48, 0.5, 8, "pc3", "vp", "vn"), _MP5C,
     p("MP7C", 12, 0.5, 2, "pc7", "vp", "vc"), _MP6C],
    [_MP5, _MP6, _MP4, _MP3, _MP6, _MP5],
    [_MP5, _MP6, _MP3, p("MP7", 6, 3, 1, "VDD", "vp", "pc7"), p("MPC", 0.5, 2.5, 1, "VDD", "vpc", "vpc"),
     _MP4, _MP6, _MP5],
    [p("MSU1", 0.15, 20, 1, "VDD", "VSS", "su"), p("MCC", 24, 5, 4, "VDD", "vpc", "VDD")],
    [p("MCF", 60, 10, 10, "VDD", "vpo", "VDD")],
]


def _pcell_width(cv: Canvas, seg: Seg) -> float:
    cell = cv.pcell_cell(seg.kind, {"w": f"{seg.w}u", "l": f"{seg.l}u", "ng": seg.ng})
    li = cv.li("Activ")
    return cell.dbbox_per_layer(li).width()


def place_row(cv: Canvas, segs: list[Seg], y: float) -> list[Mos]:
    """Segments left to right, centred on x = 0, active bottoms at y; gates of
    same-net neighbours and same-net Metal2 buses of neighbours joined."""
    widths = [_pcell_width(cv, s) for s in segs]
    x = snap(-(sum(widths) + SEG_GAP * (len(segs) - 1)) / 2)
    row: list[Mos] = []
    for seg, wd in zip(segs, widths):
        row.append(place_mos(cv, seg.dev, seg.kind, seg.w, seg.l, seg.ng, x, y, seg.s, seg.g, seg.d))
        x = snap(x + wd + SEG_GAP)
    for a, b in zip(row, row[1:]):
        if a.pins[0].net == b.pins[0].net:
            join_gates(cv, a, b)
        for na, ba in list(a.metal2):
            for nb, bb in list(b.metal2):
                if na == nb and abs(ba.bottom - bb.bottom) < 1e-6 and abs(ba.top - bb.top) < 1e-6:
                    bridge = cv.rect("Metal2", box(ba.right, ba.bottom, bb.left, ba.top))
                    a.metal2.append((na, bridge))
    return row


def row_height(segs: list[Seg]) -> float:
    # finger + poly end (Gat_c) + gate bar, then the gap
    return max(s.w / s.ng for s in segs) + 0.18 + 0.52 + ROW_GAP


def union(boxes: list[db.DBox]) -> db.DBox:
    boxes = list(boxes)
    out = boxes[0]
    for b in boxes[1:]:
        out = out + b
    return out


CF_W = 4.5   # cmim CF (vpo to VSS), um


def place_cf(cv: Canvas, router: Router, x: float, y: float, pex_stub: bool) -> db.DBox:
    """cmim CF with its MIM's lower left corner at (x, y): the top plate (vpo) on TopMetal1,
    0.27 um inside the MIM and at least TM1.a wide, a TopMetal1 tab up to a Metal1..TopMetal1
    stack; the bottom plate (VSS) on Metal5 with a tab left to a Metal1..Metal5 stack.  Both
    stacks end on a Metal1 pad the router takes as the pin.  In the extraction view the MIM is a
    stub (block.yaml pex.stub) with its top plate labelled CF_PLUS; its bottom plate is VSS's."""
    w, t, tm1 = CF_W, 0.27, rule("TM1_a")
    cv.device("cmim", {"w": f"{w}u", "l": f"{w}u"}, x, y, "CF", stub=pex_stub, terminals={"PLUS": "TopMetal1"})
    cx = snap(x + w / 2)
    yv = snap(y + w + 0.6 + 0.21 + 0.31 + 0.3)       # stack's Metal5 clear of the bottom plate's
    cv.rect("TopMetal1", box(x + t, y + t, x + w - t, y + w - t))
    cv.rect("TopMetal1", box(cx - tm1 / 2, y + t, cx + tm1 / 2, yv + tm1 / 2))
    cv.via_stack("Metal1", "TopMetal1", cx, yv)
    xv, yb = snap(x - 1.8), snap(y - 0.29)
    cv.rect("Metal5", box(xv - 0.31, y - 0.6, x - 0.1, y + 0.02))
    cv.via_stack("Metal1", "Metal5", xv, yb)
    pins = []
    for net, (px, py) in (("vpo", (cx, yv)), ("VSS", (xv, yb))):
        # the stack's Metal2..4 landings are under the metals' minimum area: pads, known to the
        # router; the router's pin is a Metal1 pad 1.6 um left, joined on Metal1
        for m in ("Metal2", "Metal3", "Metal4"):
            pad = box(px - 0.25, py - 0.25, px + 0.25, py + 0.25)
            cv.rect(m, pad)
            router.block(m, net, pad)
        pin = box(px - 1.9, py - 0.3, px - 1.3, py + 0.3)
        cv.rect("Metal1", box(px - 1.9, py - 0.15, px, py + 0.15))
        cv.rect("Metal1", pin)
        pins.append(Pin(net, "Metal1", pin))
    router.add(pins)
    return box(xv - 2.0, y - 0.6, x + w + 0.6, yv + tm1 / 2)


def build(fault: str | None, pex_stub: bool = False) -> Canvas:
    if fault not in (None, *FAULTS):
        raise FlowError(f"unknown fault {fault!r} (known: {', '.join(FAULTS)})")
    cv = Canvas(TOP)
    router = Router(cv)

    # --- NMOS block: resistor row, then the nmos rows -------------------------
    res = cv.pcell("rppd", {"w": "1u", "l": "36u", "b": 0}, 0, 0, rot=90)
    rb = res.dbbox()
    res.transform(db.DTrans(snap(-rb.center().x), snap(-rb.bottom)))
    rpins = cv.shapes(res, "Metal1", "pin")  # left end, right end
    router.add([Pin("vr", "Metal1", rpins[0]), Pin("VSS", "Metal1", rpins[1])])
    # RF (rhigh), the low-pass from vp to vpo, in a row of its own above RS
    rf = cv.pcell("rhigh", {"w": "0.5u", "l": "17u", "b": 0}, 0, 0, rot=90)
    fb = rf.dbbox()
    rf.transform(db.DTrans(snap(-fb.center().x), snap(res.dbbox().top + ROW_GAP + 0.5 - fb.bottom)))
    fpins = cv.shapes(rf, "Metal1", "pin")
    router.add([Pin("vp", "Metal1", fpins[0]), Pin("vpo", "Metal1", fpins[1])])
    # CF left of RF, in the same row
    cfb = place_cf(cv, router, snap(rf.dbbox().left - 4.0 - CF_W), snap(rf.dbbox().center().y - CF_W / 2), pex_stub)
    y = snap(max(rf.dbbox().top, cfb.top) + ROW_GAP + 0.5)
    nrows: list[list[Mos]] = []
    for segs in NMOS_ROWS:
        nrows.append(place_row(cv, segs, y))
        y = snap(y + row_height(segs))
    nmos = [m for r in nrows for m in r]
    inner = union([res.dbbox(), rf.dbbox(), cfb] + [m.inst.dbbox() + m.gate_poly for m in nmos]).enlarged(RING_MARGIN, RING_MARGIN)
    psides = guard_ring(cv, "ptap", box(inner.left, inner.bottom, inner.right, inner.top), RING_W)
    router.add([Pin("VSS", "Metal1", psides[1])])

    # --- PMOS block in one NWell ----------------------------------------------
    y = snap(inner.top + RING_W + CHANNEL + NWELL_OVER_RING + RING_W + RING_MARGIN + 0.31)
    prows: list[list[Mos]] = []
    tap_y = None
    for k, segs in enumerate(PMOS_ROWS):
        prows.append(place_row(cv, segs, y))
        y = snap(y + row_height(segs))
        if k == TAP_AFTER_ROW:
            # a well-tie stripe across the block: with the MCF row the PMOS block is ~40 um
            # tall, and the middle rows were more than 20 um from the ring (LU.a)
            tap_y = snap(y + 0.5)
            y = snap(y + 0.5 + RING_W + ROW_GAP + 0.8)
    pmos = [m for r in prows for m in r]
    pin_ = union([m.inst.dbbox() + m.gate_poly for m in pmos]).enlarged(RING_MARGIN, RING_MARGIN)
    nsides = guard_ring(cv, "ntap", box(pin_.left, pin_.bottom, pin_.right, pin_.top), RING_W)
    tap = box(pin_.left, tap_y, pin_.right, tap_y + RING_W)
    cv.rect("Activ", tap)
    cv.rect("Metal1", tap)
    _contact_row(cv, tap.left, tap.right, tap.center().y, 0.15)
    router.add([Pin("VDD", "Metal1", nsides[1])])
    e = RING_W + NWELL_OVER_RING
    cv.rect("NWell", box(pin_.left - e, pin_.bottom - e, pin_.right + e, pin_.top + e))

    for m in nmos + pmos:
        router.add(m.pins)
        for net, b in m.metal2:
            router.block("Metal2", net, b)

    tracks = router.route(widths={"VDD": 1.2, "VSS": 1.2, "IOUT_DCO": 1.0, "IOUT_AUX": 1.0},
                          order=("VDD", "VSS", "IOUT_DCO", "IOUT_AUX"))
    for net in PINS:
        t = tracks[net]
        c = t.center().x
        cv.pin(net, "Metal4", box(c - 1.0, t.bottom, c + 1.0, t.top))

    if fault == "short":
        plant_short(cv, tracks["IOUT_DCO"], tracks["IOUT_AUX"])
    elif fault == "spacing":
        plant_spacing(cv, prows[2])
    return cv


def plant_short(cv: Canvas, a, b) -> None:
    """Metal5 bridge from the IOUT_DCO track to the IOUT_AUX track."""
    xa, xb = a.left + 0.5, b.left + 0.5
    ya, yb = a.center().y, b.center().y
    for x, y in ((xa, ya), (xb, yb)):
        cv.via_stack("Metal4", "Metal5", x, y)
    # either track may be the left one (issue 11 left IOUT_DCO one pin, its track short)
    cv.rect("Metal5", box(xa - 0.3, min(ya, yb) - 0.3, xa + 0.3, max(ya, yb) + 0.3))
    cv.rect("Metal5", box(min(xa, xb) - 0.3, yb - 0.3, max(xa, xb) + 0.3, yb + 0.3))


def plant_spacing(cv: Canvas, row: list[Mos]) -> None:
    """Widen the leftmost MP5 drain bus (pc5) towards the MP6 drain bus (pc6)
    until the gap is 0.06 um below the Metal2 minimum space."""
    mp5, mp6 = row[0], row[1]
    assert mp5.name == "MP5" and mp6.name == "MP6", (mp5.name, mp6.name)
    d5 = next(b for net, b in mp5.metal2 if net == "pc5")
    d6 = next(b for net, b in mp6.metal2 if net == "pc6")
    gap = metal_rule("Metal2", "b") - 0.06
    cv.rect("Metal2", box(d5.right, d5.bottom, d6.left - gap, d5.top))


script_main("bias", build, FAULTS, globals(), flags=("pex_stub",))
