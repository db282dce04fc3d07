"""Layout of block `dco` (LC DCO with coded supply-ripple replication), top cell `dco`.

Run (from the repository root, PDK=ihp-sg13g2):

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \\
        -r blocks/dco/layout/dco_layout.py -rd out=build/dco/layout/dco.gds \\
        [-rd fault=short|tm_spacing] [-rd pex_stub=1]

or with a Python that has the klayout module (the project venv):

    .venv/bin/python blocks/dco/layout/dco_layout.py --out build/dco/layout/dco.gds \\
        [--fault short|tm_spacing] [--pex-stub]

Planted faults for CI (`-rd fault=NAME` / `--fault NAME`):
    short       a Metal3 bridge at the bottom edge joins the replication code pins
                R0 and R1 (neighbouring pin stubs): LVS must fail (net mismatch);
    tm_spacing  a TopMetal1 tab grown out of the OUTP spine towards the OUTN
                spine, leaving 1.14 um (< TM1.b = 1.64 um): DRC must fail on TM1.b.
`-rd pex_stub=1` / `--pex-stub`: the same layout with the spiral drawn as its three
pin stubs (draw_spiral(..., pex_stub=True)): the extraction view (kpex cannot
extract the kit inductor).

Floorplan (x = 0 is the symmetry axis of the spiral and of the differential core;
OUTP is the left half, OUTN the right half; everything at y < 0 lies below the
spiral's IND octagon, whose three leads end at y = 0):
    spiral L1 (kit inductor3) on top; its TopMetal1 leads continue straight down as
    the OUTP / OUTN spines, its TopMetal2 centre tap as the VDD spine;
    bank (ptap ring): CF1|CF2, then one row per bit C3..C0, F4..F0: A caps (left,
    top plate on the OUTP TopMetal1), the switch centred on x = 0, B caps (right),
    the rhigh bias resistors beyond the caps; bit gates leave on Metal4 to Metal3
    lanes at the block's sides and run down to the bit pins on the bottom edge;
    core (ptap ring): Q1a Q1b | Q2b Q2a (npn13G2), crossed bases, emitters joined;
    CE below the core, MT halves left and right of CE, MD, CDEC (VDD-VSS) outside;
    replication network (ptap ring, NWell with ntap ring for the pmos): MU row,
    RU array (127 rhigh units grouped by bit), MX/MY switches, divider and Vbe
    reference; pins along the bottom edge.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
for _p in (str(ROOT), str(ROOT / "blocks" / "dco" / "spiral")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

from bospur.env import FlowError, run_main  # noqa: E402
from bospur.layout import (Canvas, Mos, box, db, guard_ring, place_mos, rule,  # noqa: E402
                           snap, via_fill)
from spiral_layout import draw_spiral  # noqa: E402

TOP = "dco"
FAULTS = ("short", "tm_spacing")
PINS = ("VDD", "VSS", "IREF", "OUTP", "OUTN", "C0", "C1", "C2", "C3", "F0", "F1", "F2", "F3",
        "F4", "R0", "R1", "R2", "R3", "R4", "R5", "R6")

# =============================================================================
# Device table: schematic instance -> what is drawn.  Sizes in um.  A schematic
# change is one edit here (the CDL, build/dco/dco.cdl, is the reference).
# =============================================================================
# L1     kit inductor3, geometry in blocks/dco/spiral/spiral_model.GEOM (draw_spiral)
# Q1/Q2  npn13G2 Nx=2 each.  The kit's xschem symbol netlists Nx as m for LVS
#        (CDL: "npn13G2 ... m=2") and the LVS compares Nx exactly, so each is drawn
#        as two Nx=1 PCells in parallel (one Nx=2 PCell extracts as Nx=2 m=1: no match).
HBT_NX = 1
HBT_PER_SIDE = 2
QR_NX = 1              # QR npn13G2 Nx=1 (m=1)
CE_W = 40.0            # CE   cmim 40x40, e (top) - VSS (bottom)
CF_W = 15.5            # CF1  cmim 15.5x15.5 OUTP(top)-OUTN ; CF2 OUTN(top)-OUTP
CDEC_W, CDEC_M = 20.0, 4   # CDEC cmim 20x20 m=4, VDD (top) - VSS (bottom)
# MT: sg13_lv_nmos w=8 l=0.5 ng=2 m=50 = 400 um of 0.5 um gate.  The LVS sums W of
# parallel same-L devices whatever the finger count (checked), so MT is drawn as
# MT_PCELLS PCells of (w, ng) with 4 um fingers, split symmetrically about x = 0.
MT_L = 0.5
MT_PCELLS = [(100.0, 25)] * 4          # 4 x 100 um = 400 um
MD = (8.0, 0.5, 2)                     # MD sg13_lv_nmos w=8 l=0.5 ng=2 (diode of the mirror)
# Bank rows: (bit pin, unit cap W=L, caps per side, cap grid rows x cols,
#             switch PCells [(w, ng)] (sum = schematic w x m, L = SW_L),
#             rhigh bias resistors per side (m), resistor columns)
SW_L = 0.13
RB_L, RB_W = 20.0, 0.5                 # RBxkA/B rhigh w=0.5 l=20 (m = 2^k)
C_UNIT, F_UNIT = 7.8, 1.8              # CCkA/B, CFkA/B unit cmim
C_SW, F_SW = 30.0, 1.7                 # MSCk w=30 ng=6, MSFk w=1.7 ng=1 (per unit, m = 2^k)


@dataclass(frozen=True)
class BankBit:
    pin: str
    cap: float
    grid: tuple[int, int]          # cap rows, cap columns per side (rows*cols = 2^k)
    switch: tuple[float, int]      # one PCell (w total, ng)
    rb_cols: int                   # 1 or 2 columns of rhigh per side

    @property
    def k(self) -> int:
        return int(self.pin[1:])

    @property
    def m(self) -> int:
        return 2 ** self.k


BANK: list[BankBit] = [
    BankBit("C3", C_UNIT, (2, 4), (8 * C_SW, 24), 2),   # 240 um, 10 um fingers
    BankBit("C2", C_UNIT, (2, 2), (4 * C_SW, 12), 1),   # 120 um, 10 um fingers
    BankBit("C1", C_UNIT, (1, 2), (2 * C_SW, 12), 1),   # 60 um, 5 um fingers
    BankBit("C0", C_UNIT, (1, 1), (1 * C_SW, 6), 1),    # 30 um, ng=6 as drawn in the schematic
    BankBit("F4", F_UNIT, (4, 4), (16 * F_SW, 8), 2),   # 27.2 um, 3.4 um fingers
    BankBit("F3", F_UNIT, (2, 4), (8 * F_SW, 4), 2),
    BankBit("F2", F_UNIT, (1, 4), (4 * F_SW, 2), 2),
    BankBit("F1", F_UNIT, (1, 2), (2 * F_SW, 1), 1),
    BankBit("F0", F_UNIT, (1, 1), (1 * F_SW, 1), 1),    # 1.7 um, one finger
]
for _b in BANK:
    assert _b.grid[0] * _b.grid[1] == _b.m, _b

# Replication network
NR = 7                                  # R6..R0
MU = (0.5, 1.0)                         # MUk sg13_lv_nmos w=0.5 l=1 (m = 2^k): one finger per unit
RU_L = 85.0                             # RUk rhigh w=0.5 l=85 (m = 2^k): 2^k straight units
MX = (1.0, 0.13)                        # MXk sg13_lv_nmos w=1 l=0.13
MY = (0.3, 0.13)                        # MYk sg13_lv_pmos w=0.3 l=0.13
MR1 = (2.0, 0.5)                        # MR1 sg13_lv_nmos w=2 l=0.5
MR23 = (2.0, 2.0)                       # MR2, MR3 sg13_lv_pmos w=2 l=2
RPPD = {"RA1": 46.0, "RA2": 23.0, "RB2": 82.0, "RB3": 110.0}   # rppd w=0.5, straight

# =============================================================================
# floorplan constants (um)
# =============================================================================
RES_PITCH = 1.4        # rhigh/rppd side by side: pSD.b / EXTB.b / Sal.b clean (checked)
ROW_GAP = 2.4          # between bank rows: the bit's Metal4 gate line runs in it
XC = 10.0              # bank: inner Metal5 edge of the cap grids
CAP_GAP = 1.2          # MIM to MIM inside a grid (Metal5 0.6 enclosures abut)
RING_W = 0.6
LANE_PITCH = 1.0       # Metal3 lanes at the block sides
TM1_GAP = 2.0          # TopMetal1 to TopMetal1 (TM1.b = 1.64)


def mb(sx: int, x0: float, y0: float, x1: float, y1: float) -> db.DBox:
    """Box given in the right-half frame (x >= 0), mirrored to the left for sx = -1."""
    return box(sx * x0, y0, sx * x1, y1)


@dataclass
class Ctx:
    cv: Canvas
    fault: str | None
    pex_stub: bool
    lanes: dict[str, float] = field(default_factory=dict)      # bit pin -> lane x
    lane_top: dict[str, float] = field(default_factory=dict)   # bit pin -> lane top y
    vss_m1: list[db.DBox] = field(default_factory=list)


# =============================================================================
# small drawing helpers
# =============================================================================
def tap_bar(cv: Canvas, kind: str, b: db.DBox) -> db.DBox:
    """Contacted substrate (ptap: p+ in pSD) or well (ntap) bar on Activ + Metal1."""
    cv.rect("Activ", b)
    cv.rect("Metal1", b)
    if kind == "ptap":
        cv.rect("pSD", b.enlarged(0.2, 0.2))
    a, s = rule("Cnt_a"), rule("Cnt_b") + 0.02
    m = 0.12
    nx = max(1, int((b.width() - 2 * m + s) // (a + s)))
    ny = max(1, int((b.height() - 2 * m + s) // (a + s)))
    x0 = b.center().x - (nx * a + (nx - 1) * s) / 2
    y0 = b.center().y - (ny * a + (ny - 1) * s) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * (a + s)), snap(y0 + j * (a + s))
            cv.rect("Cont", box(x, y, x + a, y + a))
    return b


def pin_boxes(cv: Canvas, inst: db.Instance, layer: str = "Metal1") -> list[db.DBox]:
    return cv.shapes(inst, layer, "pin")


def pcell_active_width(cv: Canvas, kind: str, w: float, l: float, ng: int) -> float:
    cell = cv.pcell_cell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return cell.dbbox_per_layer(cv.li("Activ")).width()


# =============================================================================
# spiral
# =============================================================================
def draw_tank_spiral(ctx: Ctx) -> dict:
    return draw_spiral(ctx.cv.layout, ctx.cv.top, 0.0, 0.0,
                       nets={"P": "OUTP", "M": "OUTN", "CT": "VDD"}, pex_stub=ctx.pex_stub)


# =============================================================================
# bank
# =============================================================================
SPINE = (7.9, 19.5)     # |x| of the TopMetal1 spines = the spiral leads
RB_X0 = XC + 4 * (C_UNIT + CAP_GAP) + 1.5       # inner end of the first rhigh column
RB_XM = RB_X0 + RB_L + 0.61 + 0.5               # mid VSS Metal1 strip (inner edge)
RB_X1 = RB_XM + 0.8 + 0.5 + 0.61                # inner end of the second column
RB_XOUT = RB_X1 + RB_L + 0.61 + 1.3             # outer edge of the bank cells
SW_TAP_X = 8.6                                  # |x| of the ptap bars beside the switches


def grid_size(bit: BankBit) -> tuple[float, float]:
    p = bit.cap + CAP_GAP
    return bit.grid[1] * p, bit.grid[0] * p


def switch_height(bit: BankBit) -> float:
    w, ng = bit.switch
    return w / ng + 0.70


def row_height(bit: BankBit) -> float:
    gw, gh = grid_size(bit)
    n = bit.m // bit.rb_cols + (bit.m % bit.rb_cols)
    return max(gh, n * RES_PITCH, switch_height(bit) + 0.4)


def bank_row(ctx: Ctx, bit: BankBit, ytop: float) -> float:
    """One bit: switch centred on x = 0, A half on the left (OUTP), B half on the
    right (OUTN).  Returns the row's bottom y."""
    cv = ctx.cv
    h = row_height(bit)
    ybot = ytop - h
    yc = (ytop + ybot) / 2
    # -- switch, gate bar at the row top ---------------------------------------
    w, ng = bit.switch
    aw = pcell_active_width(cv, "nmos", w, SW_L, ng)
    wf = w / ng
    y_act = ytop - 0.70 - wf
    a_net, b_net = f"{bit.pin.lower()}a", f"{bit.pin.lower()}b"
    sw = place_mos(cv, f"MS{bit.pin}", "nmos", w, SW_L, ng, -aw / 2, y_act, a_net, bit.pin, b_net,
                   gate_ext=1.5)
    hw = aw / 2
    xs = hw + 0.9                           # |x| of the a/b stacks to Metal5
    stack = {}
    if sw.metal2 and len({n for n, _ in sw.metal2}) == 2 and wf >= 2.0:
        abus = next(b for n, b in sw.metal2 if n == a_net)
        bbus = next(b for n, b in sw.metal2 if n == b_net)
        for sx, bus in ((-1, abus), (1, bbus)):
            yb0, yb1 = bus.bottom, bus.top
            cv.rect("Metal2", box(min(bus.left, sx * (xs + 0.35)), yb0, max(bus.right, sx * (xs + 0.35)), yb1))
            yy = (yb0 + yb1) / 2
            hh = max(0.3, min(1.2, (yb1 - yb0) / 2))
            stack[sx] = via_fill(cv, "Metal2", "Metal5", mb(sx, xs - 0.35, yy - hh, xs + 0.35, yy + hh))
    else:                                    # one narrow finger: a pad left, b pad right
        for sx, net in ((-1, a_net), (1, b_net)):
            pad = next(b for n, b in sw.metal2 if n == net)
            cv.rect("Metal2", box(min(pad.left, sx * (xs + 0.35)), pad.bottom, max(pad.right, sx * (xs + 0.35)), pad.top))
            yy = pad.center().y
            stack[sx] = via_fill(cv, "Metal2", "Metal5", mb(sx, xs - 0.35, yy - 0.3, xs + 0.35, yy + 0.3))
    # gate: stack to Metal4 at the lane side end of the gate strip
    gsx = -1 if bit.pin.startswith("C") else 1
    g = sw.gate_m1
    gx = g.left + 0.3 if gsx < 0 else g.right - 0.3
    gy = g.center().y
    via_fill(cv, "Metal1", "Metal4", box(gx - 0.3, gy - 0.25, gx + 0.3, gy + 0.25))
    yline = ytop + ROW_GAP / 2
    cv.rect("Metal4", box(gx - 0.25, gy - 0.25, gx + 0.25, yline + 0.25))
    lane = ctx.lanes[bit.pin]
    cv.rect("Metal4", box(min(gx, lane) - 0.25, yline - 0.25, max(gx, lane) + 0.25, yline + 0.25))
    via_fill(cv, "Metal3", "Metal4", box(lane - 0.3, yline - 0.3, lane + 0.3, yline + 0.3))
    ctx.lane_top[bit.pin] = yline + 0.3

    # -- both halves ----------------------------------------------------------
    gw, gh = grid_size(bit)
    p = bit.cap + CAP_GAP
    nr, nc = bit.grid
    for sx in (-1, 1):
        # cap grid, inner Metal5 edge at XC, centred on the row
        y0 = yc - gh / 2
        for i in range(nr):
            for j in range(nc):
                xm = XC + 0.6 + j * p                 # MIM inner edge (right frame)
                x = xm if sx > 0 else -(xm + bit.cap)
                cv.pcell("cmim", {"w": f"{bit.cap}u", "l": f"{bit.cap}u"}, x, y0 + 0.6 + i * p)
        # top plates: one TopMetal1 plate over the grid, joined to the spine
        t = 0.12 if bit.cap > 5 else 0.27
        cv.rect("TopMetal1", mb(sx, XC + 0.6 + t, y0 + 0.6 + t, XC + gw - 0.6 - t, y0 + gh - 0.6 - t))
        # rhigh bias resistors
        n = bit.m
        per_col = [n - n // 2, n // 2] if bit.rb_cols == 2 else [n]
        a_ends: list[tuple[float, float, float, float]] = []
        for col, cnt in enumerate(per_col):
            xr = RB_X0 if col == 0 else RB_X1
            ys = [yc - (cnt - 1) * RES_PITCH / 2 + i * RES_PITCH - 0.25 for i in range(cnt)]
            pins_in, pins_out = [], []
            for yr in ys:
                if sx < 0:
                    inst = cv.pcell("rhigh", {"w": f"{RB_W}u", "l": f"{RB_L}u", "b": 0}, -xr, yr, rot=90)
                else:
                    inst = cv.pcell("rhigh", {"w": f"{RB_W}u", "l": f"{RB_L}u", "b": 0}, xr, yr + RB_W, rot=270)
                pb = sorted(pin_boxes(cv, inst), key=lambda b: abs(b.center().x))
                pins_in.append(pb[0])
                pins_out.append(pb[1])
            # column 0: inner end = a/b, outer end = VSS (mid strip); column 1 the reverse
            a_pins, v_pins = (pins_in, pins_out) if col == 0 else (pins_out, pins_in)
            for vp in v_pins:
                xm0 = RB_XM + 0.4
                cv.rect("Metal1", box(min(vp.left, sx * xm0), vp.bottom, max(vp.right, sx * xm0), vp.top))
            xa = [abs(b.center().x) for b in a_pins]
            xa_c = xa[0]
            lo = min(b.bottom for b in a_pins)
            hi = max(b.top for b in a_pins)
            if col == 0:
                strip = mb(sx, xa_c - 0.23 - 0.8, lo, xa_c + 0.23, hi)
            else:
                strip = mb(sx, xa_c - 0.23, lo, xa_c + 0.23 + 0.8, hi)
            cv.rect("Metal1", strip)
            cxa = (abs(strip.left) + abs(strip.right)) / 2 if sx > 0 else -(abs(strip.left) + abs(strip.right)) / 2
            cy = (lo + hi) / 2
            hh = max(0.3, min(1.5, (hi - lo) / 2))
            st = via_fill(cv, "Metal1", "Metal5", box(cxa - 0.4, cy - hh, cxa + 0.4, cy + hh))
            a_ends.append((abs(st.left), abs(st.right), st.bottom, st.top))
        # the a/b Metal5 sheet: stack at the switch .. outermost resistor stack
        x_out = max(max(e[0], e[1]) for e in a_ends)
        cv.rect("Metal5", mb(sx, xs - 0.35, ybot, x_out, ytop))
    return ybot


def cf_row(ctx: Ctx, ytop: float) -> float:
    """CF1 (top OUTP, left) and CF2 (top OUTN, right); each bottom plate is taken
    on a Metal5 strip across the axis and up to the other spine by TopVia1."""
    cv = ctx.cv
    u = CF_W
    p = u + CAP_GAP
    strip_h = 2.0
    h = p + 2 * (strip_h + 0.8)
    ybot = ytop - h
    ycap = ybot + strip_h + 0.8 + 0.6        # MIM bottom
    for sx in (-1, 1):
        xm = XC + 0.6
        x = xm if sx > 0 else -(xm + u)
        cv.pcell("cmim", {"w": f"{u}u", "l": f"{u}u"}, x, ycap)
        cv.rect("TopMetal1", mb(sx, xm + 0.12, ycap + 0.12, xm + u - 0.12, ycap + u - 0.12))
        # bottom plate (the other net): Metal5 leg down (left cap) or up (right cap),
        # then across the axis to under the other spine
        if sx < 0:   # CF1 bottom = OUTN: strip below the caps, to the right spine
            ys0, ys1 = ybot + 0.4, ybot + 0.4 + strip_h
        else:        # CF2 bottom = OUTP: strip above the caps, to the left spine
            ys0, ys1 = ytop - 0.4 - strip_h, ytop - 0.4
        if sx < 0:
            cv.rect("Metal5", mb(sx, XC, ys0, XC + p, ycap + u + 0.6))
        else:
            cv.rect("Metal5", mb(sx, XC, ycap - 0.6, XC + p, ys1))
        # across: from this cap's Metal5 to the other side's spine
        x_far = -sx * (SPINE[0] + SPINE[1]) / 2
        cv.rect("Metal5", box(min(sx * XC, x_far - 1.5), ys0, max(sx * XC, x_far + 1.5), ys1))
        via_fill(cv, "Metal5", "TopMetal1", box(x_far - 1.5, ys0, x_far + 1.5, ys1))
    return ybot


def bank(ctx: Ctx, ytop: float) -> float:
    cv = ctx.cv
    # lanes: coarse bits to the left side, fine bits to the right side
    xl = RB_XOUT + 2.5
    for i, bit in enumerate([b for b in BANK if b.pin.startswith("C")]):
        ctx.lanes[bit.pin] = -(xl + i * LANE_PITCH)
    for i, bit in enumerate([b for b in BANK if b.pin.startswith("F")]):
        ctx.lanes[bit.pin] = xl + i * LANE_PITCH
    y = ytop - 1.0
    y = cf_row(ctx, y) - ROW_GAP
    for bit in BANK:
        y = bank_row(ctx, bit, y) - ROW_GAP
    ybot = y + ROW_GAP - 1.0
    # TopMetal1 spines (the spiral leads continued) down to the bank bottom
    for sx in (-1, 1):
        cv.rect("TopMetal1", mb(sx, SPINE[0], ybot, SPINE[1], 0.0))
    # ptap bars beside the switch column and the mid VSS strips, full height
    for sx in (-1, 1):
        tap_bar(cv, "ptap", mb(sx, SW_TAP_X, ybot, SW_TAP_X + 0.6, ytop))
        cv.rect("Metal1", mb(sx, RB_XM, ybot, RB_XM + 0.8, ytop))
    ring = box(-RB_XOUT, ybot, RB_XOUT, ytop)
    sides = guard_ring(cv, "ptap", ring, RING_W)
    ctx.vss_m1 += sides
    return ybot - RING_W


# =============================================================================
# top
# =============================================================================
def build(fault: str | None = None, pex_stub: bool = False) -> Canvas:
    if fault not in (None, *FAULTS):
        raise FlowError(f"unknown fault {fault!r} (known: {', '.join(FAULTS)})")
    cv = Canvas(TOP)
    ctx = Ctx(cv, fault, pex_stub)
    draw_tank_spiral(ctx)
    y = bank(ctx, -2.0)
    return cv


def main(argv: list[str] | None = None, out: str | None = None, fault: str | None = None,
         pex_stub: bool = False) -> int:
    if argv is not None:
        ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
        ap.add_argument("--out", default="build/dco/layout/dco.gds")
        ap.add_argument("--fault", choices=FAULTS)
        ap.add_argument("--pex-stub", action="store_true")
        a = ap.parse_args(argv)
        out, fault, pex_stub = a.out, a.fault, a.pex_stub
    cv = build(fault or None, pex_stub)
    path = cv.write(out or "build/dco/layout/dco.gds")
    bb = cv.top.dbbox()
    print(f"dco layout{' with fault ' + fault if fault else ''}{' (pex stub)' if pex_stub else ''}: {path} "
          f"bbox ({bb.left:.3f}, {bb.bottom:.3f}; {bb.right:.3f}, {bb.top:.3f}) um, "
          f"{bb.width():.2f} x {bb.height():.2f} um")
    return 0


def _in_klayout_app() -> bool:
    return hasattr(db, "Application")  # the klayout binary, not the pip module


if _in_klayout_app():  # klayout -zz -r ... [-rd out=...] [-rd fault=...] [-rd pex_stub=1]
    run_main(lambda: main(None, globals().get("out"), globals().get("fault"),
                          str(globals().get("pex_stub", "")) not in ("", "0", "false", "False")))
elif __name__ == "__main__":
    run_main(lambda: main(sys.argv[1:]))
