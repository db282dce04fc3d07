"""Layout of block `dco` (LC DCO with coded supply-ripple replication), top cell `dco`.

Run (from the repository root, PDK=ihp-sg13g2):

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \\
        -r blocks/dco/layout/dco_layout.py -rd out=build/dco/layout/dco.gds \\
        [-rd fault=short|tm_spacing|spiral_vias_cut] [-rd pex_stub=1]

or with a Python that has the klayout module (the project venv):

    .venv/bin/python blocks/dco/layout/dco_layout.py --out build/dco/layout/dco.gds \\
        [--fault short|tm_spacing|spiral_vias_cut] [--pex-stub]

Planted faults for CI (`-rd fault=NAME` / `--fault NAME`):
    short       a Metal3 bridge at the bottom edge joins the replication code pins
                R0 and R1 (neighbouring pin stubs): LVS must fail (net mismatch);
    tm_spacing  a TopMetal1 tab grown out of the OUTP spine towards the OUTN
                spine, leaving 1.14 um (< TM1.b = 1.64 um): DRC must fail on TM1.b;
    spiral_vias_cut  every TopVia2 cut of the tank spiral deleted (100): the kit's DRC
                stays clean and its LVS matches (both merge TopMetal1/2 under the
                inductor marker); the layout rule spiral_continuity
                (bospur.layout_rules) must fail: LA and LB not connected.
`-rd pex_stub=1` / `--pex-stub`: the same layout with the spiral drawn as its three
pin stubs (draw_spiral(..., pex_stub=True)): the extraction view (kpex cannot
extract the kit inductor).

Floorplan (x = 0 is the symmetry axis of the spiral and of the differential core;
OUTP is the left half, OUTN the right half; everything at y < 0 lies below the
spiral's IND octagon, whose three leads end at y = 0):
    spiral L1 (kit inductor3) on top; its TopMetal1 leads continue straight down as
    the OUTP / OUTN spines, its TopMetal2 centre tap as the VDD spine (narrow over the
    bank and the core, where it crosses the tank);
    bank (ptap ring): CF1 and CF2 in a row each, straddling the axis (top plate in its
    own spine, bottom plate on under the other spine and up into it by a TopVia1 field),
    then one row per bit C3..C0, F4..F0: A caps (left, top plate on the OUTP TopMetal1),
    the switch centred on x = 0 with its a/b buses stacked to Metal5 bands into the
    Metal5 sheets under the grids, B caps (right), the rhigh bias resistors beside the
    grids (two-column bits: beyond them); bit gates leave by a via row along the gate
    strip on 1 um Metal4 lines (each joined to its gate's riser on a Metal5 bridge: the
    kit's antenna rule, issue 37) to Metal2+Metal3 lanes at the block's sides and run down
    to the bit pins on the bottom edge;
    core (ptap ring): Q1A Q1B | Q2B Q2A (npn13G2), crossed bases, emitters joined by a
    Metal2/Metal3 bar and a full stack to a TopMetal1 strip as wide as the spines allow,
    down into CE's top plate;
    CE below the core, MT halves left and right of CE, each MT PCell a comb (sources to a
    bus below, stacked to a TopMetal1 VSS plane over MT; drains to a bus above, in on
    Metal3..5 to a TopVia1 landing beside CE); below CE the mirror diode MD (left of the
    axis) and its Cgd neutralizer: MN2 and the diode MN1 right of MD, CN right of MN1 (node nb
    local), the PMOS copies MR4/MR5 in an NWell island left of MD (gate vpr on Metal5 from
    MR2 in the replication network); CDEC (VDD-VSS) outside;
    the tail's VSS trunk (TopMetal2 strips, at most 30 um wide) from the VSS pin bars up
    over the replication network to the plane, joined to it by a TopVia2 field below
    CDEC's VDD arms;
    replication network (ptap ring, NWell strip with ntap bar for the pmos): MU row,
    RU array (127 rhigh units grouped by bit), per bit the MX/MY switches with the
    bit's MIN/MIP inverter beside them (MIP in the NWell strip, with MR2/MR3),
    divider and Vbe reference; below a VSS bar, the divider's compensation caps CA1 (left of
    the axis, VDD-vt) and CA2 (right, vt-VSS); pins along the bottom edge.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
for _p in (str(ROOT), str(ROOT / "blocks" / "dco" / "spiral")):
    if _p not in sys.path:
        sys.path.insert(0, _p)

from bospur.env import FlowError  # noqa: E402
from bospur.layout import (script_main, Canvas, Mos, box, db, guard_ring, place_mos, rule,  # noqa: E402
                           snap, via_fill)


def _import_spiral():
    """Import blocks/dco/spiral/spiral_layout.py (draw_spiral, cut_vias) from blocks/dco/spiral/spiral_layout.py.  That script runs its
    own main on import when it sees the klayout application (hasattr(db, 'Application'));
    inside `klayout -zz -r dco_layout.py` it would write the standalone spiral and exit.
    So it is imported while bospur.layout.db is a view of the same module without
    'Application' (every other name is forwarded)."""
    import bospur.layout as bl

    class _NoApp:
        def __init__(self, mod):
            self._mod = mod

        def __getattr__(self, name):
            if name == "Application":
                raise AttributeError(name)
            return getattr(self._mod, name)

    real = bl.db
    bl.db = _NoApp(real)
    try:
        import spiral_layout
    finally:
        bl.db = real
    return spiral_layout


_spiral = _import_spiral()
draw_spiral, cut_spiral_vias = _spiral.draw_spiral, _spiral.cut_vias

TOP = "dco"
FAULTS = ("short", "tm_spacing", "spiral_vias_cut")
PINS = ("VDD", "VSS", "IREF", "OUTP", "OUTN", "C0", "C1", "C2", "C3", "F0", "F1", "F2", "F3",
        "F4", "R0", "R1", "R2", "R3", "R4", "R5", "R6")

# =============================================================================
# Device table: schematic instance -> what is drawn.  Sizes in um.  A schematic
# change is one edit here (the CDL, build/dco/dco.cdl, is the reference).
# =============================================================================
# L1     kit inductor3, geometry in blocks/dco/spiral/spiral_model.GEOM (draw_spiral)
# Q1A/Q1B, Q2A/Q2B  npn13G2 Nx=1 each (two schematic instances per side, same nets):
#        two Nx=1 PCells per side, paralleled by the LVS (one Nx=2 PCell would extract
#        as Nx=2 m=1 and not match two Nx=1 devices).
HBT_NX = 1
HBT_PER_SIDE = 2
QR_NX = 1              # QR npn13G2 Nx=1 (m=1)
CE_W = 40.0            # CE   cmim 40x40, e (top) - VSS (bottom)
CF_W = 13.0            # CF1  cmim 13.0x13.0 OUTP(top)-OUTN ; CF2 OUTN(top)-OUTP (issue 11: was 15.5)
CDEC_W, CDEC_M = 20.0, 4   # CDEC cmim 20x20 m=4, VDD (top) - VSS (bottom)
# MT: sg13_lv_nmos w=8 l=0.5 ng=2 m=50 = 400 um of 0.5 um gate.  The LVS sums W of
# parallel same-L devices whatever the finger count (checked), so MT is drawn as
# MT_PCELLS PCells of (w, ng) with 4 um fingers, split symmetrically about x = 0.
MT_L = 0.5
MT_PCELLS = [(100.0, 25)] * 4          # 4 x 100 um = 400 um
# MT comb (tail_mos), relative to the active bottom y: source bus below, drain bus above the gate
MT_S_H = 2.6                           # source (VSS) bus height: TopVia1 rows under the plane
MT_D_H = 1.6                           # drain (e) bus height: one TopVia1 row at the landing
MT_D_TOP = 4.0 + 0.18 + 0.35 + 0.3 + MT_D_H   # finger 4 um, poly end, gate strip, gap, bus
MT_ROW_PITCH = MT_D_TOP + 0.3 + MT_S_H + 0.6  # next row's drain bus 0.6 below this source bus
MD = (8.0, 0.5, 2)                     # MD sg13_lv_nmos w=8 l=0.5 ng=2 (the whole mirror diode)
# Cgd neutralizer next to MD (issue 11): node e follows VDD, so MT's gate-drain capacitance
# injects C*dVDD/dt into the tail gate IREF; CN (VDD-nb) drives the diode MN1 (biased by the
# PMOS copy MR4), MN2 (= MN1) mirrors it out of IREF (the opposite injection), MR5 (= MR4)
# returns MN2's DC current into IREF.  Node nb is kept short and local (its pole matters).
# The IREF wiring stays away from e (below CE's VSS bottom plate): extra e-IREF coupling
# would change the CN needed.
MN = (8.0, 0.5, 1)                     # MN1 (nb diode), MN2 (drain IREF, gate nb): sg13_lv_nmos w=8 l=0.5
MR45 = (2.0, 2.0)                      # MR4 (drain nb), MR5 (drain IREF): sg13_lv_pmos w=2 l=2, gate vpr
CN_W = 12.05                           # CN cmim 12.05x12.05, VDD (top) - nb (bottom)
CA_W = (36.5, 51.6)                    # CA1 cmim VDD (top) - vt, CA2 cmim vt (top) - VSS: the
                                       # compensated vt divider (CA1/CA2 = RA2/RA1)
# Bank bits (CCkA/B or CFkA/B caps, MSCk/MSFk switch, RBCkA/B or RBFkA/B resistors):
#   2^k unit cmims per side as 2^k PCells (the LVS sums m only for equal w/l), the switch
#   as ONE PCell of the bit's total width 2^k x w (the LVS sums W of parallel same-L MOS),
#   2^k rhigh per side as 2^k straight PCells.  Grid: cap rows x cols per side.
SW_L = 0.13
RB_L, RB_W = 20.0, 0.5                 # RBFkA/B rhigh w=0.5 l=20 (m = 2^k); sets the bank width
RBC_L = 2.0                            # RBCkA/B rhigh w=0.5 l=2 (m = 2^k): a short coarse bias
                                       # lets an off coarse cap's plate settle its rectified DC
                                       # shift in ns, not tens of ns (it was a slow
                                       # amplitude-to-frequency path under supply ripple)
C_UNIT, F_UNIT = 9.1, 2.04             # CCkA/B, CFkA/B unit cmim (issue 11: were 7.8, 1.8)
C_SW, F_SW = 60.0, 2.1                 # MSCk w=60 ng=6, MSFk w=2.1 ng=1 (per unit, m = 2^k; issue 11: were 30, 1.7)


@dataclass(frozen=True)
class BankBit:
    pin: str
    cap: float
    grid: tuple[int, int]          # cap rows, cap columns per side (rows*cols = 2^k)
    switch: tuple[float, int]      # one PCell (w total, ng)
    rb_cols: int                   # 1 or 2 columns of rhigh per side

    @property
    def rb_l(self) -> float:
        return RBC_L if self.pin.startswith("C") else RB_L

    @property
    def k(self) -> int:
        return int(self.pin[1:])

    @property
    def m(self) -> int:
        return 2 ** self.k


BANK: list[BankBit] = [
    BankBit("C3", C_UNIT, (2, 4), (8 * C_SW, 24), 1),   # 480 um, 20 um fingers
    BankBit("C2", C_UNIT, (2, 2), (4 * C_SW, 12), 1),   # 240 um, 20 um fingers
    BankBit("C1", C_UNIT, (1, 2), (2 * C_SW, 12), 1),   # 120 um, 10 um fingers
    BankBit("C0", C_UNIT, (1, 1), (1 * C_SW, 6), 1),    # 60 um, ng=6 as drawn in the schematic
    BankBit("F4", F_UNIT, (4, 4), (16 * F_SW, 8), 2),   # 33.6 um, 4.2 um fingers
    BankBit("F3", F_UNIT, (2, 4), (8 * F_SW, 4), 2),
    BankBit("F2", F_UNIT, (1, 4), (4 * F_SW, 2), 2),
    BankBit("F1", F_UNIT, (1, 2), (2 * F_SW, 1), 1),
    BankBit("F0", F_UNIT, (1, 1), (1 * F_SW, 1), 1),    # 2.1 um, one finger
]
for _b in BANK:
    assert _b.grid[0] * _b.grid[1] == _b.m, _b

# Replication network
NR = 7                                  # R6..R0
MU = (0.5, 1.0)                         # MUk sg13_lv_nmos w=0.5 l=1 (m = 2^k): one finger per unit
RU_L = 85.0                             # RUk rhigh w=0.5 l=85 (m = 2^k): 2^k straight units
MX = (2.0, 0.13)                        # MXk sg13_lv_nmos w=2 l=0.13 (g_k <- vt, gate R_k)
MY = (2.0, 0.13)                        # MYk sg13_lv_nmos w=2 l=0.13 (g_k <- voff, gate Rb_k)
MIN = (0.5, 0.13)                       # MINk sg13_lv_nmos w=0.5 l=0.13 } per-bit inverter
MIP = (1.0, 0.13)                       # MIPk sg13_lv_pmos w=1 l=0.13   } Rb_k = not R_k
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
LANE_PITCH = 1.6       # Metal3 bit lanes at the block sides
BIT_LANE_W = 1.2       # their width (the switch gates' series R: see bank_row)
BIT_LINE_W = 1.0       # the Metal4 gate lines in the row gaps
BRIDGE_GAP = 0.5       # Metal4 break between a gate's riser and its line, bridged on Metal5 (bank_row)
BRIDGE_FIELD = 2.5     # the bridge's Via4 fields along the line, 10 cuts each: the bridge adds 1.8 ohm
                       # to each bit's pin-to-gate wiring (extracted; 1 um fields of 4 cuts added 4.4)
LANE_X0 = 97.0         # |x| of the innermost bit lane (Metal3, block sides)
IREF_LANE_X = -95.6    # IREF runs down the left side inside the C lanes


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
    lane_w: dict[str, float] = field(default_factory=dict)     # lane width when not 0.5 um
    vss_m1: list[db.DBox] = field(default_factory=list)
    iref_join: tuple[float, float] = (0.0, 0.0)
    vx_col: tuple[float, float] = (0.0, 0.0)
    vpr_col: tuple[float, float] = (0.0, 0.0)
    vpr_tail: tuple[float, float] = (0.0, 0.0)      # MR4/MR5 gate stack (Metal5) in the tail
    vt_join: tuple[float, float] = (0.0, 0.0)       # RA1/RA2 junction (x, top of its Metal5 pad)
    cf_y: float = 0.0
    cdec_y: list[float] = field(default_factory=list)
    vss_plane_x: tuple[float, float] = (0.0, 0.0)   # |x| span of the tail's VSS plane (TopMetal1)
    vss_plane_top: float = 0.0
    vss_plane_bot: float = 0.0
    rep_top: float = 0.0                             # top of the replication ring
    core_bot: float = 0.0                            # bottom of the core ring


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


def small_mos(cv: Canvas, name: str, kind: str, w: float, l: float, x: float, y: float,
              gate_ext: float = 1.0) -> Mos:
    """One-finger kit nmos/pmos at (x, y) (active lower left) with a contacted poly
    bar above the active, at least one contact plus enclosure wide (place_mos
    draws the bar only as wide as the fingers: too narrow for L = 0.13 um), and a
    Metal1 gate strip on it.  S/D are left to the caller (stripes[0], stripes[1])."""
    inst = cv.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
    stripes = cv.shapes(inst, "Metal1")
    fing = cv.shapes(inst, "GatPoly")
    f = fing[0]
    for b in fing[1:]:
        f = f + b
    act = inst.cell.dbbox_per_layer(cv.li("Activ")).transformed(inst.dcplx_trans)
    fc, yp = f.center().x, f.top
    hb = max(f.width() / 2, 0.18)
    bar = cv.rect("GatPoly", box(fc - hb, yp - 0.08, fc + hb, yp + 0.52))
    yc = yp + 0.22
    a = rule("Cnt_a")
    cv.rect("Cont", box(fc - a / 2, yc - a / 2, fc + a / 2, yc + a / 2))
    gate_m1 = cv.rect("Metal1", box(bar.left - gate_ext, yc - 0.13, bar.right + gate_ext, yc + 0.13))
    return Mos(name, inst, act, stripes, bar, gate_m1)


def stripe_via(cv: Canvas, st: db.DBox, y0: float | None = None, y1: float | None = None) -> db.DBox:
    """Via1 column on one S/D Metal1 stripe (0.16 um): Metal1 and Metal2 0.21 um wide
    (via 0.19 + 0.01 side enclosure; 0.05 end cap), cuts at the array pitch."""
    y0 = st.bottom if y0 is None else y0
    y1 = st.top if y1 is None else y1
    c = st.center().x
    b = box(c - 0.105, y0, c + 0.105, y1)
    if b.height() < 0.29:
        b = box(c - 0.105, b.center().y - 0.145, c + 0.105, b.center().y + 0.145)
    cv.rect("Metal2", b)
    m1 = b if b.height() >= 0.45 else box(b.left, b.top - 0.45, b.right, b.top)   # M1.d min area
    cv.rect("Metal1", m1)
    a, s = rule("V1_a"), rule("V1_b1")
    n = max(1, int((b.height() - 0.1 + s) // (a + s)))
    yy = b.center().y - (n * a + (n - 1) * s) / 2
    for i in range(n):
        v = snap(yy + i * (a + s))
        cv.rect("Via1", box(c - a / 2, v, c + a / 2, v + a))
    return b


def gate_via_row(cv: Canvas, x0: float, x1: float, yc: float) -> None:
    """A row of Via1, Via2, Via3 cuts along a gate's Metal1 strip (0.26 um, centred on yc) from
    x0 to x1, with Metal2..Metal4 strips just wide enough for the cuts' side enclosures (the
    S/D stripes end 0.27 um below the gate strip: a full via_fill pad would not fit)."""
    h = rule("V1_a") / 2 + rule("Vn_c1")              # half height of the Metal2..4 strips
    for m in ("Metal2", "Metal3", "Metal4"):
        cv.rect(m, box(x0, yc - h, x1, yc + h))
    a, sp = rule("V1_a"), rule("V1_b")
    n = int((x1 - x0 - 2 * rule("V1_c1") + sp) // (a + sp))
    xs0 = snap((x0 + x1) / 2 - (n * a + (n - 1) * sp) / 2)     # on grid first: pitch exact
    for i in range(n):
        x = snap(xs0 + i * (a + sp))
        for cut in ("Via1", "Via2", "Via3"):
            cv.rect(cut, box(x, yc - a / 2, x + a, yc + a / 2))


def cmim(ctx: Ctx, w: float, x: float, y: float, name: str, minus_on_vss: bool = False) -> None:
    """A square cmim PCell named as its schematic instance (`<inst>_<n>` for unit n of an m > 1
    instance); in the extraction view its two plates as labelled ports (kpex's LVS deck
    extracts only some of the DCO's MIMs as devices: they go back as kit cap_cmim).  A bottom
    plate on VSS gets no label (Canvas.device: it goes back on the VSS pin)."""
    terms = {"PLUS": "TopMetal1"} if minus_on_vss else {"PLUS": "TopMetal1", "MINUS": "Metal5"}
    ctx.cv.device("cmim", {"w": f"{w}u", "l": f"{w}u"}, x, y, name, stub=ctx.pex_stub, terminals=terms)


def pin_boxes(cv: Canvas, inst: db.Instance, layer: str = "Metal1") -> list[db.DBox]:
    return cv.shapes(inst, layer, "pin")


def pcell_active_width(cv: Canvas, kind: str, w: float, l: float, ng: int) -> float:
    cell = cv.pcell_cell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    return cell.dbbox_per_layer(cv.li("Activ")).width()


# =============================================================================
# spiral
# =============================================================================
def draw_tank_spiral(ctx: Ctx) -> dict:
    # extraction view: each lead a port of its own (L1_P ...), where the spiral_pi model goes
    # back on (block.yaml pex.stub); the block's OUTP/OUTN/VDD pins are labelled at the edge
    nets = ({t: f"L1_{t}" for t in ("P", "M", "CT")} if ctx.pex_stub
            else {"P": "OUTP", "M": "OUTN", "CT": "VDD"})
    return draw_spiral(ctx.cv.layout, ctx.cv.top, 0.0, 0.0, nets=nets, pex_stub=ctx.pex_stub)


# =============================================================================
# bank
# =============================================================================
SPINE = (7.9, 19.0)     # |x| of the TopMetal1 spines: the spiral leads (7.9..19.5) continued,
                        # outer edge 0.6 from the fine caps' MIM edges (MIM.e: TM1 to MIM >= 0.6)
RB_X0 = 47.5           # inner end of the first rhigh column (two-column fine bits); the coarse
                       # grids (C3: to XC + 4 x (C_UNIT + CAP_GAP)) and their single rhigh
                       # column end inside the mid VSS strip RB_XM
RB_XM = RB_X0 + RB_L + 0.61 + 0.5               # mid VSS Metal1 strip (inner edge)
RB_X1 = RB_XM + 0.8 + 0.5 + 0.61                # inner end of the second column
RB_XOUT = RB_X1 + RB_L + 0.61 + 1.3             # outer edge of the bank cells
SW_TAP_X = 9.0                                  # |x| of the ptap bars beside the switches
RB_NEAR = 1.0          # a single rhigh column's inner pin centre (+0.28) from the grid's Metal5 edge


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
    if ng == 1:
        sw = small_mos(cv, f"MS{bit.pin}", "nmos", w, SW_L, -aw / 2, y_act, gate_ext=1.5)
        for net, st in ((a_net, sw.stripes[0]), (b_net, sw.stripes[1])):
            sw.metal2.append((net, stripe_via(cv, st)))
    else:
        sw = place_mos(cv, f"MS{bit.pin}", "nmos", w, SW_L, ng, -aw / 2, y_act, a_net, bit.pin, b_net,
                       gate_ext=1.5)
    hw = aw / 2
    xs = hw + 0.9                           # |x| of the a/b stacks to Metal5
    stack = {}
    if sw.metal2 and len({n for n, _ in sw.metal2}) == 2 and wf >= 2.0:
        abus = next(b for n, b in sw.metal2 if n == a_net)
        bbus = next(b for n, b in sw.metal2 if n == b_net)
        # each bus carried out on Metal2 under its side's Metal5 sheet to the grid's edge and
        # stacked to Metal5 from the switch's centre outwards (the a band left, the b band right:
        # side by side over the whole switch they were a few fF of a-b coupling, which an off
        # bit adds to the tank): one 0.7 um stack at the sheet's edge put 5.7-7.8 ohm between a
        # coarse bit's bottom plates and its switch
        # (a one-finger switch has its a and b pads side by side: its bands start beyond it)
        side_by_side = abus.top > bbus.bottom and bbus.top > abus.bottom
        x_band = xs - 0.35 if side_by_side else 0.0
        for sx, bus in ((-1, abus), (1, bbus)):
            # (a one-finger switch's pads reach up to its gate strip: the bands stay clear of
            # the gate's stack)
            yb0, yb1 = bus.bottom, min(bus.top, sw.gate_m1.center().y - 0.5)
            cv.rect("Metal2", box(min(bus.left, sx * (XC - 0.3)), yb0, max(bus.right, sx * (XC - 0.3)), yb1))
            stack[sx] = via_fill(cv, "Metal2", "Metal5", mb(sx, x_band, yb0, XC - 0.3, yb1))
    else:                                    # one narrow finger: a pad left, b pad right
        for sx, net in ((-1, a_net), (1, b_net)):
            pad = next(b for n, b in sw.metal2 if n == net)
            yy = pad.center().y
            cv.rect("Metal2", box(min(pad.left, sx * (xs + 0.35)), yy - 0.3, max(pad.right, sx * (xs + 0.35)), yy + 0.3))
            stack[sx] = via_fill(cv, "Metal2", "Metal5", mb(sx, xs - 0.35, yy - 0.3, xs + 0.35, yy + 0.3))
    # gate: a Via1..Via3 row along the whole gate strip up to Metal4, a Metal4 riser at the
    # lane side end, a 1 um Metal4 line in the row gap to the bit's lane.  The bit's wiring R
    # is in series with the switch's gate capacitance: with one cut per via level and 0.5 um
    # lines it was ~120 ohm from the pin (now ~36-50 for the coarse bits), and an on switch's
    # gate is not at AC ground (on the extracted view, shorting the bit nets' R beside the
    # tank's and the plates' took K at code 127, ss 1.08 V, from -1.5 to -0.75 MHz/V)
    gsx = -1 if bit.pin.startswith("C") else 1
    g = sw.gate_m1
    gx = gsx * (xs + 1.0)                   # beyond the switch and its bands' start
    gy = g.center().y
    strip = cv.rect("Metal1", box(min(g.left, gx - 0.5), g.bottom, max(g.right, gx + 0.5), g.top))
    gate_via_row(cv, strip.left + 0.1, strip.right - 0.1, gy)
    yline = ytop + ROW_GAP / 2
    cv.rect("Metal4", box(gx - 0.5, gy - 0.145, gx + 0.5, yline + BIT_LINE_W / 2))
    # The line to the lane starts BRIDGE_GAP beyond the riser and joins it on Metal5 (issue 37).
    # The kit's antenna rule Ant.b bounds the metal area joined to a gate over that gate's area
    # (200 without a protection diode), each metal counted with what it joins when it is etched.
    # Drawn as one Metal4 line, the ~95 um line (and the lane behind it) joined the gate at
    # Metal4: 395 x the area of F0's gate (2.1 x 0.13 um), 195 x F1's, 96 x F2's.  Bridged on
    # Metal5, the gate sees at Metal4 only its strip and riser, at Metal5 the bridge: F0 50,
    # F1 25, F2 13, F3 7.0, F4 4.0, C0-C3 <= 2.1 (the block's worst unprotected gate is then
    # a replication inverter's MINk on the code pin R_k, 120).  A bridge rather than a
    # protection diode (the kit's dantenna): no device in the schematic, CDL, LVS or extraction,
    # no junction on the bit word; the bridge adds 1.8 ohm to the bit's 42-166 ohm pin-to-gate
    # wiring and 0.4-0.6 fF to its 69-113 fF (extracted, against the layout before it)
    lane = ctx.lanes[bit.pin]
    near = gx + gsx * (0.5 + BRIDGE_GAP)     # the line's end at the riser
    cv.rect("Metal4", box(min(near, lane - 0.5), yline - BIT_LINE_W / 2, max(near, lane + 0.5), yline + BIT_LINE_W / 2))
    # the Via4 fields BRIDGE_FIELD long (the riser's top grown back along the gap for its own)
    outer = gx + gsx * 0.5                   # the riser's edge towards the lane
    for a, b in ((outer - gsx * BRIDGE_FIELD, outer), (near, near + gsx * BRIDGE_FIELD)):
        via_fill(cv, "Metal4", "Metal5", box(min(a, b), yline - BIT_LINE_W / 2, max(a, b), yline + BIT_LINE_W / 2))
    a, b = outer - gsx * BRIDGE_FIELD, near + gsx * BRIDGE_FIELD
    cv.rect("Metal5", box(min(a, b), yline - BIT_LINE_W / 2, max(a, b), yline + BIT_LINE_W / 2))
    via_fill(cv, "Metal3", "Metal4", box(lane - BIT_LANE_W / 2 + 0.05, yline - BIT_LINE_W / 2,
                                         lane + BIT_LANE_W / 2 - 0.05, yline + BIT_LINE_W / 2))
    ctx.lane_top[bit.pin] = yline + BIT_LINE_W / 2
    ctx.lane_w[bit.pin] = BIT_LANE_W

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
                # schematic CCkA/CCkB, CFkA/CFkB (A: the OUTP half), unit n of m = 2^k
                unit = f"C{bit.pin}{'A' if sx < 0 else 'B'}" + (f"_{i * nc + j + 1}" if bit.m > 1 else "")
                cmim(ctx, bit.cap, x, y0 + 0.6 + i * p, unit)
        # top plates: one TopMetal1 plate over the grid, joined to the spine
        # (inside the MIM, at least TM1.a wide: the 1.8 um caps' own plate is 1.26 um)
        t = 0.12 if bit.cap > 5 else 0.27
        px0, px1 = XC + 0.6 + t, XC + gw - 0.6 - t
        py0, py1 = y0 + 0.6 + t, y0 + gh - 0.6 - t
        tm1 = rule("TM1_a")
        if py1 - py0 < tm1:
            py0, py1 = (py0 + py1) / 2 - tm1 / 2, (py0 + py1) / 2 + tm1 / 2
        cv.rect("TopMetal1", mb(sx, px0, py0, px1, py1))
        # rhigh bias resistors
        n = bit.m
        per_col = [n - n // 2, n // 2] if bit.rb_cols == 2 else [n]
        a_ends: list[tuple[float, float, float, float]] = []
        for col, cnt in enumerate(per_col):
            # a single column sits right beside the grid, its a/b end inwards, its VSS ends
            # taken out to the mid VSS strip on Metal1: the a/b net reaches it in a micron
            # (carried out to the strip on Metal5 it was a few fF of bottom-plate capacitance,
            # which an off bit adds to the tank).  Of two columns, column 0 ends at the mid VSS
            # strip, column 1 starts beside it.
            if bit.rb_cols == 1:
                xr = XC + gw + RB_NEAR
            else:
                xr = RB_XM - 0.5 - 0.61 - bit.rb_l if col == 0 else RB_X1
            ys = [yc - (cnt - 1) * RES_PITCH / 2 + i * RES_PITCH - 0.25 for i in range(cnt)]
            pins_in, pins_out = [], []
            for yr in ys:
                if sx < 0:
                    inst = cv.pcell("rhigh", {"w": f"{RB_W}u", "l": f"{bit.rb_l}u", "b": 0}, -xr, yr, rot=90)
                else:
                    inst = cv.pcell("rhigh", {"w": f"{RB_W}u", "l": f"{bit.rb_l}u", "b": 0}, xr, yr + RB_W, rot=270)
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
        # the a/b net on Metal5: the full row height from the switch's bands to the grid (whose
        # plates abut), then a 1 um strap on to the resistor stacks.  The bottom plate's wiring
        # capacitance is what an off bit adds to the tank (in series with the MIM), so the
        # sheet is not carried over the bias resistors' side of the row
        x_out = max(max(e[0], e[1]) for e in a_ends)
        cv.rect("Metal5", mb(sx, xs - 0.35, ybot, XC + 0.6, ytop))
        cv.rect("Metal5", mb(sx, XC + gw - 0.6, yc - 0.5, x_out, yc + 0.5))
    return ybot


def cf_rows(ctx: Ctx, ytop: float) -> float:
    """CF1 (top OUTP) and CF2 (top OUTN), one row each, each straddling the axis: its top
    plate reaches into its own spine (TM1.b clear of the other), its bottom plate (Metal5)
    runs on under the other spine and takes it by a TopVia1 field over the spine's width.
    (Each bottom plate used to cross the axis on a 2 um Metal5 strip: ~2.3 ohm in series
    with 360 fF, ~3.5 kohm across the tank at 5 GHz.)  Returns the bottom y."""
    cv = ctx.cv
    u = CF_W
    enc = rule("Mim_c")                          # Metal5 around the MIM (the PCell's own)
    # right edge of the cap whose top plate takes the left spine: its TopMetal1 (0.12 inside
    # the MIM) ends TM1.b short of the right spine
    x_r = SPINE[0] - rule("TM1_b") + 0.12 - 0.1
    # the near edge: the MIM (and its top plate) reaches REACH into its own spine, 1.32 um
    # past the spine's inner edge (as the 15.5 um caps did with their far edge at x_r); the
    # far edge then lies at u - REACH, within x_r for any u <= REACH + x_r
    reach = SPINE[0] + 1.32
    x_far = u - reach
    assert x_far <= x_r + 1e-9, (u, x_far, x_r)
    # rows: MIM to MIM so that the plates (TopMetal1, 0.12 inside) keep TM1.b and the bottom
    # plates (Metal5, enc outside) keep the wide-metal space
    gap = max(rule("TM1_b") - 0.24, 2 * enc + rule("Mn_f")) + 0.1
    y_mim = ytop - enc - u                       # CF1's MIM bottom
    ctx.cf_y = y_mim + u / 2
    for name, sx, ym in (("CF1", -1, y_mim), ("CF2", 1, y_mim - gap - u)):
        # sx: the side of this cap's top plate (CF1 OUTP left, CF2 OUTN right)
        x = -reach if sx < 0 else -x_far       # MIM left edge
        cmim(ctx, u, x, ym, name)
        # bottom plate on under the other spine, TopVia1 field over the spine's width
        far = -sx
        cv.rect("Metal5", mb(far, x_far + enc - 0.1, ym - enc, SPINE[1], ym + u + enc))
        via_fill(cv, "Metal5", "TopMetal1", mb(far, SPINE[0], ym - enc, SPINE[1], ym + u + enc))
    return y_mim - gap - u - enc


def bank(ctx: Ctx, ytop: float) -> float:
    cv = ctx.cv
    # lanes: coarse bits to the left side, fine bits to the right side
    xl = LANE_X0
    for i, bit in enumerate([b for b in BANK if b.pin.startswith("C")]):
        ctx.lanes[bit.pin] = -(xl + i * LANE_PITCH)
    for i, bit in enumerate([b for b in BANK if b.pin.startswith("F")]):
        ctx.lanes[bit.pin] = xl + i * LANE_PITCH
    y = ytop - 1.0
    y = cf_rows(ctx, y) - ROW_GAP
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
# core: Q1A Q1B | Q2B Q2A, crossed bases, emitters joined
# =============================================================================
HBT_PITCH = 7.4        # npn13G2 PCells side by side: pSD.b clean
CORE_RING_X = 21.0
E_BAR = (3.65, 3.45)   # emitter bar below / above the HBT origins: 0.45 from the Q1 base stacks
                       # (yq - 4.1) and the collector stacks (yq + 3.9)
COLL_PLATE_Y = 3.5     # collector plates (TopMetal1) start this far above the HBT origins


def emitter_tm1(yq: float) -> tuple[float, float]:
    """(|x| half width, top y) of the emitter's TopMetal1: TM1.b inside the spines and below
    the collector plates."""
    return SPINE[0] - rule("TM1_b") - 0.05, yq + COLL_PLATE_Y - rule("TM1_b") - 0.05


def core(ctx: Ctx, ytop: float, bank_bot: float) -> tuple[float, float]:
    """The cross-coupled pair inside its own ptap ring; returns (bottom y of the
    ring, y of the emitter TopMetal1 strip end)."""
    cv = ctx.cv
    inner_top = ytop - RING_W
    yq = inner_top - 7.0                         # HBT origins (emitter centre)
    inner_bot = yq - 7.5
    xs = [HBT_PITCH / 2 + i * HBT_PITCH for i in range(HBT_PER_SIDE)]     # 3.5, 10.5
    for sx in (-1, 1):
        for i, x in enumerate(xs):
            # schematic names, left to right Q1A Q1B | Q2B Q2A (the extraction view's ports)
            name = f"Q{1 if sx < 0 else 2}{'BA'[i]}"
            cv.device("npn13G2", {"Nx": HBT_NX}, sx * x, yq, name, stub=ctx.pex_stub)
            # collector (top Metal1 strip) up to a stack onto the TopMetal1 plate
            cv.rect("Metal1", box(sx * x - 0.5, yq + 1.02, sx * x + 0.5, yq + 5.0))
            via_fill(cv, "Metal1", "TopMetal1", box(sx * x - 0.9, yq + 3.9, sx * x + 0.9, yq + 5.7))
            # base (bottom Metal1 strip) down below the transistor
            yb = yq - 4.4 if sx < 0 else yq - 5.6
            cv.rect("Metal1", box(sx * x - 0.5, yb - 0.35, sx * x + 0.5, yq - 1.02))
            if sx < 0:
                via_fill(cv, "Metal1", "Metal2", box(sx * x - 0.45, yb - 0.3, sx * x + 0.45, yb + 0.3))
            else:
                via_fill(cv, "Metal1", "Metal3", box(sx * x - 0.45, yb - 0.3, sx * x + 0.45, yb + 0.3))
        # collector plate, joined to the spine
        cv.rect("TopMetal1", mb(sx, 2.4, yq + COLL_PLATE_Y, SPINE[1], yq + 6.1))
        cv.rect("TopMetal1", mb(sx, SPINE[0], yq - 7.0, SPINE[1], bank_bot + 2.0))
    # crossed bases: Q1 (left) bases -> OUTN on Metal2, Q2 (right) bases -> OUTP on Metal3
    xm = (SPINE[0] + SPINE[1]) / 2
    y1, y2 = yq - 4.4, yq - 5.6
    cv.rect("Metal2", box(-xs[-1] - 0.45, y1 - 0.3, xm + 1.0, y1 + 0.3))
    via_fill(cv, "Metal2", "TopMetal1", box(xm - 1.0, y1 - 0.3 - 0.4, xm + 1.0, y1 + 0.3 + 0.4))
    cv.rect("Metal3", box(-xm - 1.0, y2 - 0.3, xs[-1] + 0.45, y2 + 0.3))
    via_fill(cv, "Metal3", "TopMetal1", box(-xm - 1.0, y2 - 0.3 - 0.4, -xm + 1.0, y2 + 0.3 + 0.4))
    # emitters (node e): a Metal2 bar across all four, as tall as the base and collector stacks
    # allow, and between the spines Metal3 and a full stack to the TopMetal1 strip down into CE's
    # top plate (emitter_tm1).  The 2f0 current between the emitters and CE flows here: with one
    # 1.8 um stack at the axis it met 4 ohm, a loss across the tank.
    e_half, e_top = emitter_tm1(yq)
    cv.rect("Metal2", box(-xs[-1] - 0.9, yq - E_BAR[0], xs[-1] + 0.9, yq + E_BAR[1]))
    via_fill(cv, "Metal2", "Metal3", box(-SPINE[0] + 0.3, yq - E_BAR[0], SPINE[0] - 0.3, yq + E_BAR[1]))
    via_fill(cv, "Metal3", "TopMetal1", box(-e_half, yq - E_BAR[0], e_half, e_top))
    sides = guard_ring(cv, "ptap", box(-CORE_RING_X, inner_bot, CORE_RING_X, inner_top - 0.0), RING_W)
    ctx.vss_m1 += sides
    return inner_bot - RING_W, yq


# =============================================================================
# tail: CE on the axis, MT halves beside it, MD below; CDEC outside the ring
# =============================================================================
TAIL_RING_X = 53.0


@dataclass
class Comb:
    gate_m1: db.DBox
    sbus: db.DBox
    dbus: db.DBox


def tail_mos(cv: Canvas, w: float, ng: int, x: float, y: float) -> Comb:
    """One MT PCell (active lower left at x, y) wired as a comb: the gate fingers joined by a
    contacted poly bar above the active with a Metal1 strip on it; every S/D stripe carries a
    Metal2 strap over its full length (a Via1 column on the stripe), the source straps
    (even stripes) run down into a Metal2 bus under the active, the drain straps (odd) up,
    over the gate strip, into a Metal2 bus above it.  Each bus spans the PCell and takes a
    full via stack (the caller's), so no current crowds into a few cuts."""
    inst = cv.pcell("nmos", {"w": f"{w}u", "l": f"{MT_L}u", "ng": ng}, x, y)
    stripes = sorted(cv.shapes(inst, "Metal1"), key=lambda b: b.left)
    fingers = cv.shapes(inst, "GatPoly")
    if len(stripes) != ng + 1:
        raise FlowError(f"MT: expected {ng + 1} Metal1 stripes, found {len(stripes)}")
    yp = max(f.top for f in fingers)
    bar = box(min(f.left for f in fingers), yp - 0.08, max(f.right for f in fingers), yp + 0.52)
    cv.rect("GatPoly", bar)
    a, sp = rule("Cnt_a"), rule("Cnt_b") + 0.02
    n = max(1, int((bar.width() - 0.24 - a) // (a + sp)) + 1)
    x0 = bar.center().x - (n * a + (n - 1) * sp) / 2
    yc = yp + 0.22
    for i in range(n):
        cx = snap(x0 + i * (a + sp))
        cv.rect("Cont", box(cx, yc - a / 2, cx + a, yc + a / 2))
    gate_m1 = cv.rect("Metal1", box(bar.left - 1.0, yc - a / 2 - 0.05, bar.right + 1.0, yc + a / 2 + 0.05))
    left, right = stripes[0].left - 0.025, stripes[-1].right + 0.025
    sbus = cv.rect("Metal2", box(left, y - 0.3 - MT_S_H, right, y - 0.3))
    d0 = gate_m1.top + 0.3
    dbus = cv.rect("Metal2", box(left, d0, right, d0 + MT_D_H))
    assert abs(dbus.top - (y + MT_D_TOP)) < 0.02, (dbus.top, y + MT_D_TOP)
    for i, st in enumerate(stripes):
        sv = stripe_via(cv, st)
        c = sv.center().x
        if i % 2 == 0:
            cv.rect("Metal2", box(c - 0.105, sbus.top - 0.01, c + 0.105, sv.top))
        else:
            cv.rect("Metal2", box(c - 0.105, sv.bottom, c + 0.105, dbus.bottom + 0.01))
    return Comb(gate_m1, sbus, dbus)


def tail(ctx: Ctx, ytop: float, yq: float) -> tuple[float, float]:
    """Returns (bottom y of the tail ring, y of the IREF join below MD)."""
    cv = ctx.cv
    inner_top = ytop - RING_W
    # -- CE ------------------------------------------------------------------
    ce_top = inner_top - 2.0 - 0.6           # MIM top
    ce_bot = ce_top - CE_W
    cmim(ctx, CE_W, -CE_W / 2, ce_bot, "CE", minus_on_vss=True)
    # emitter strip from the core's emitter stack down into the CE top plate, as wide as the
    # spines allow (the 2f0 current between the emitters and CE flows in it)
    e_half, e_top = emitter_tm1(yq)
    cv.rect("TopMetal1", box(-e_half, ce_top - 3.0, e_half, e_top))
    # -- MT: two PCells on each side, stacked, each drawn as a comb (tail_mos) ------
    # The tail's 2.6 mA returns to VSS straight up: every source stripe to a Metal2 bus under
    # the PCell, stacked to a TopMetal1 plane over the whole MT area, joined by TopVia2 to the
    # TopMetal2 trunk that runs down to the VSS pin bars (finish).  The drains (node e) go the
    # other way, to a bus above the gate bar stacked to Metal5 only, and in on Metal3..5 to a
    # TopVia1 landing beside CE, where a TopMetal1 tab joins CE's top plate; TopMetal1 over MT
    # is VSS's.  (Through the ptap ring sides alone the return was ~30 ohm: the sources sat
    # 60 mV up and the core current fell 20 %.)
    w, ng = MT_PCELLS[0]
    aw = pcell_active_width(cv, "nmos", w, MT_L, ng)
    e_land = (CE_W / 2 + 0.6 + 0.6, CE_W / 2 + 0.6 + 0.6 + 1.4)   # |x| of the e TopVia1 landing
    # the VSS plane starts TM1.b beyond the landing's TopMetal1 pad (grown to TM1.a about it)
    plane_x0 = (e_land[0] + e_land[1]) / 2 + rule("TM1_a") / 2 + rule("TM1_b") + 0.05
    x_in = plane_x0 + 0.3                                          # active inner edge |x|
    per_side = len(MT_PCELLS) // 2
    iref_x = x_in + aw + 2.5
    gate_ys = []
    y_row = ce_top - 0.5 - MT_D_TOP                    # active bottom of the upper row
    ys = [y_row - i * MT_ROW_PITCH for i in range(per_side)]
    for sx in (-1, 1):
        for (w, ng), y in zip(MT_PCELLS[:per_side], ys):
            x0 = x_in if sx > 0 else -(x_in + aw)
            m = tail_mos(cv, w, ng, x0, y)
            # e: the drain bus in on Metal3..5 to the landing, TopVia1 up to a TopMetal1 tab
            # out of CE's top plate
            d = m.dbus
            via_fill(cv, "Metal2", "Metal5", d)
            arm = mb(sx, e_land[0], d.bottom, x_in + 0.5, d.top)
            for metal in ("Metal3", "Metal4", "Metal5"):
                cv.rect(metal, arm)
            via_fill(cv, "Metal5", "TopMetal1", mb(sx, e_land[0], d.bottom, e_land[1], d.top))
            cv.rect("TopMetal1", mb(sx, CE_W / 2 - 1.0, d.center().y - rule("TM1_a") / 2, e_land[1],
                                    d.center().y + rule("TM1_a") / 2))
            # VSS: the source bus stacked to TopMetal1 (the plane, drawn below)
            via_fill(cv, "Metal2", "TopMetal1", m.sbus)
            # gate -> IREF line (Metal3) beside the PCell
            g = m.gate_m1
            gx = g.right - 0.3 if sx > 0 else g.left + 0.3
            cv.rect("Metal1", box(min(gx, sx * iref_x), g.bottom, max(gx, sx * iref_x), g.top))
            via_fill(cv, "Metal1", "Metal3", box(sx * iref_x - 0.3, g.center().y - 0.3, sx * iref_x + 0.3,
                                                g.center().y + 0.3))
            gate_ys.append(g.center().y)
    # the VSS plane over each MT half (TopMetal1), clear of the e tabs and of CDEC's VDD tabs;
    # it runs down past the ring to the trunk (finish joins them by TopVia2)
    plane_x = (plane_x0, CDEC_X - 3.2 - rule("TM1_b"))
    ctx.vss_plane_x = plane_x
    ctx.vss_plane_top = ys[0] + MT_D_TOP
    # -- CE bottom plate to VSS: Metal5 tabs down onto ptap bars -------------------
    ytab = ce_bot - 0.6
    for sx in (-1, 1):
        cv.rect("Metal5", mb(sx, 8.0, ytab - 2.6, 18.0, ytab))
        tap_bar(cv, "ptap", mb(sx, 8.0, ytab - 2.4, 18.0, ytab - 1.0))
        via_fill(cv, "Metal1", "Metal5", mb(sx, 8.2, ytab - 2.3, 17.8, ytab - 1.1))
    # -- the mirror diode MD and the Cgd neutralizer below CE ------------------------
    #   [MR5 MR4] (NWell island)  [ptap] MD(IREF) | MN2 MN1  [CN]
    # MD (8/0.5 ng=2, the whole mirror diode) left of the axis, its drain joined to MN2's
    # (IREF) across the axis; MN2 (IREF, gate nb) and the diode MN1 (nb) right of it, CN
    # (VDD-nb) right of MN1: node nb (MN1/MN2 gates, MN1's drain, CN's bottom plate, MR4's
    # drain) stays within ~25 um.  The PMOS copies MR4 (nb) and MR5 (IREF) sit in an NWell
    # island left of MD, tied to VDD (TopMetal1 strap to the axis strap); their gate vpr
    # comes on Metal5 from the reference MR2 in the replication network.
    y0 = ytab - 2.6                                      # CE tabs' bottom
    wmn, lmn, ngmn = MN
    ymn = y0 - 1.5 - wmn / ngmn - 0.7                    # nmos row: active bottom
    wmd, lmd, ngmd = MD
    awd = pcell_active_width(cv, "nmos", wmd, lmd, ngmd)
    awn = pcell_active_width(cv, "nmos", wmn, lmn, ngmn)
    xg = 1.82                                            # |x| of the inner active edges
    md = place_mos(cv, "MD", "nmos", wmd, lmd, ngmd, -xg - awd, ymn, "VSS", "IREF", "IREF", gate_ext=0.6)
    mn2 = place_mos(cv, "MN2", "nmos", wmn, lmn, ngmn, xg, ymn, "IREF", "nb", "VSS", gate_ext=0.6)
    x_mn1 = xg + awn + 1.6
    mn1 = place_mos(cv, "MN1", "nmos", wmn, lmn, ngmn, x_mn1, ymn, "VSS", "nb", "nb", gate_ext=0.6)
    dbus = next(b for n, b in md.metal2 if n == "IREF")
    sbus = next(b for n, b in md.metal2 if n == "VSS")
    ibus = next(b for n, b in mn2.metal2 if n == "IREF")
    v2bus = next(b for n, b in mn2.metal2 if n == "VSS")
    v1bus = next(b for n, b in mn1.metal2 if n == "VSS")
    # MD: gate to drain (the middle stripe up into the gate strip)
    g = md.gate_m1
    d_st = md.stripes[1]
    cv.rect("Metal1", box(d_st.left, d_st.top - 0.2, d_st.right, g.center().y))
    # MD drain (upper half) joined to MN2's IREF bus across the axis, clear of MD's source bus
    jy0, jy1 = max(dbus.bottom, ibus.bottom), min(dbus.top, ibus.top)
    cv.rect("Metal2", box(dbus.left, jy0, ibus.right, jy1))
    # MN1: gate to drain (diode), gates of MN1/MN2 joined on Metal1
    g1, g2 = mn1.gate_m1, mn2.gate_m1
    d1 = mn1.stripes[1]
    cv.rect("Metal1", box(d1.left, d1.top - 0.2, d1.right, g1.center().y))
    # MN1/MN2 sources (VSS): one Metal2 box over both buses, down to the ring below
    vsx0, vsx1 = v2bus.left, v1bus.right
    cv.rect("Metal2", box(vsx0, min(v1bus.bottom, v2bus.bottom), vsx1, max(v1bus.top, v2bus.top)))
    # MD source to VSS: Metal2 out to the left onto a ptap bar
    xb = -xg - awd - 3.0
    cv.rect("Metal2", box(xb - 0.6, sbus.bottom, sbus.right, sbus.top))
    tap_bar(cv, "ptap", box(xb - 0.6, sbus.bottom - 1.0, xb + 0.6, sbus.top + 1.0))
    via_fill(cv, "Metal1", "Metal2", box(xb - 0.5, sbus.bottom, xb + 0.5, sbus.top))
    # CN: MIM right of MN1, bottom plate (Metal5) = nb, top plate (VDD) by a TopMetal1 tab
    # to the TopMetal2 VDD strap over the axis
    cn_x = 10.0                                          # MIM left edge
    cn_top = y0 - 1.3                                    # MIM top (Metal5 0.7 below the CE tabs)
    cn_bot = cn_top - CN_W
    assert cn_x + CN_W - 0.355 + rule("TM1_b") < plane_x[0], (cn_x, plane_x)   # CN plate vs VSS plane
    cmim(ctx, CN_W, cn_x, cn_bot, "CN")
    ytv = cn_bot + 2.0
    cv.rect("TopMetal1", box(3.2, ytv - 1.6, cn_x + 2.0, ytv + 1.6))
    via_fill(cv, "TopMetal1", "TopMetal2", box(3.2, ytv - 1.6, 5.3, ytv + 1.6))
    # nb: the joined gate strip right to a stack onto CN's bottom plate
    gy = g2.center().y
    xs_ = cn_x - 0.6 - 1.8
    cv.rect("Metal1", box(g2.left, g2.bottom, xs_ + 0.8, g2.top))
    via_fill(cv, "Metal1", "Metal5", box(xs_, gy - 0.4, xs_ + 0.8, gy + 0.4))
    cv.rect("Metal5", box(xs_, gy - 0.4, cn_x, gy + 0.4))
    # IREF join line below the row
    y_join = min(ymn, cn_bot - 0.6) - 2.0
    # -- MR4 / MR5 in their NWell island left of MD -------------------------------------
    w, l = MR45
    nwb = y_join + 1.2                                   # NWell bottom
    y_p = nwb + 3.0                                      # pmos active bottom
    nw_x1 = xb - 0.6 - 2.2                               # NWell right edge (2.2 from MD's ptap)
    x_mr4 = nw_x1 - 1.2 - pcell_active_width(cv, "pmos", w, l, 1)
    x_mr5 = x_mr4 - 2.0 - pcell_active_width(cv, "pmos", w, l, 1)
    mr4 = small_mos(cv, "MR4", "pmos", w, l, x_mr4, y_p, gate_ext=1.0)
    mr5 = small_mos(cv, "MR5", "pmos", w, l, x_mr5, y_p, gate_ext=1.0)
    nw_x0 = x_mr5 - 1.5
    cv.rect("NWell", box(nw_x0, nwb, nw_x1, y_p + w + 0.7 + 1.2))
    tap_bar(cv, "ntap", box(nw_x0 + 0.6, nwb + 0.4, nw_x1 - 0.6, nwb + 2.6))
    # sources to the ntap bar (MR4: left stripe, MR5: right stripe)
    for st in (mr4.stripes[0], mr5.stripes[1]):
        cv.rect("Metal1", box(st.left, nwb + 1.0, st.right, st.top))
    # VDD: a stack from the ntap bar to TopMetal1 (right end, under MR4), a TopMetal1 strap to
    # a TopVia2 field under the axis strap
    vx0 = nw_x1 - 0.6 - 2.4
    via_fill(cv, "Metal1", "TopMetal1", box(vx0, nwb + 0.5, nw_x1 - 0.7, nwb + 2.5))
    cv.rect("TopMetal1", box(vx0, nwb + 0.5, -3.2, nwb + 2.5))
    via_fill(cv, "TopMetal1", "TopMetal2", box(-5.3, nwb + 0.5, -3.2, nwb + 2.5))
    # vpr: gate strips joined on Metal1, a stack to Metal5 at the left end
    ga, gb = mr5.gate_m1, mr4.gate_m1
    gyp = ga.center().y
    x_vpr = nw_x0 - 0.3
    cv.rect("Metal1", box(x_vpr - 0.3, ga.bottom, gb.right, ga.top))
    via_fill(cv, "Metal1", "Metal5", box(x_vpr - 0.3, gyp - 0.2, x_vpr + 0.3, gyp + 0.2))
    ctx.vpr_tail = (x_vpr, gyp)
    # MR4 drain (right stripe, nb): Metal3 along under the nmos row to a riser beside MN1's
    # right, up to the nb stack
    d4 = stripe_via(cv, mr4.stripes[1])
    yn = d4.center().y
    via_fill(cv, "Metal2", "Metal3", box(d4.center().x - 0.2, yn - 0.3, d4.center().x + 0.2, yn + 0.3))
    xr = xs_ + 0.4
    cv.rect("Metal3", box(d4.center().x - 0.2, yn - 0.2, xr + 0.3, yn + 0.2))
    cv.rect("Metal3", box(xr - 0.3, yn - 0.2, xr + 0.3, gy))
    # MR5 drain (left stripe, IREF): Metal2 down to the IREF join line
    d5 = stripe_via(cv, mr5.stripes[0])
    xd5 = d5.center().x
    cv.rect("Metal2", box(xd5 - 0.3, y_join - 0.3, xd5 + 0.3, d5.top))
    via_fill(cv, "Metal2", "Metal3", box(xd5 - 0.3, y_join - 0.3, xd5 + 0.3, y_join + 0.3))
    # IREF: the two side lines come down and join below the row, up the axis to the drains
    for sx in (-1, 1):
        cv.rect("Metal3", box(sx * iref_x - 0.3, y_join - 0.3, sx * iref_x + 0.3, max(gate_ys) + 0.3))
    cv.rect("Metal3", box(-iref_x - 0.3, y_join - 0.3, iref_x + 0.3, y_join + 0.3))
    via_fill(cv, "Metal2", "Metal3", box(-0.3, y_join - 0.3, 0.3, y_join + 0.3))
    cv.rect("Metal2", box(-0.3, y_join - 0.3, 0.3, jy1))
    # MN1/MN2 sources to VSS: Metal2 down to the ring's bottom side
    vx = (vsx0 + vsx1) / 2
    ring_y = y_join - 1.5
    cv.rect("Metal2", box(vx - 0.3, ring_y - 0.6, vx + 0.3, v2bus.top))
    via_fill(cv, "Metal1", "Metal2", box(vx - 0.3, ring_y - 0.6, vx + 0.3, ring_y))
    # MD source to VSS by metal too (its ptap bar alone returned it through the substrate,
    # which the RC extraction showed: the mirror diode's source off the VSS network)
    cv.rect("Metal2", box(xb - 0.25, ring_y - 0.6, xb + 0.25, sbus.bottom))
    via_fill(cv, "Metal1", "Metal2", box(xb - 0.25, ring_y - 0.6, xb + 0.25, ring_y))
    # CE's bottom plate (VSS) by metal to the ring sides: Metal5 from each tab out to a stack
    # on the side (the tabs' ptap bars alone returned CE through the substrate)
    for sx in (-1, 1):
        cv.rect("Metal5", mb(sx, 17.0, ytab - 2.6, TAIL_RING_X + RING_W, ytab - 1.6))
        via_fill(cv, "Metal1", "Metal5", mb(sx, TAIL_RING_X, ytab - 2.6, TAIL_RING_X + RING_W, ytab - 1.6))
    inner_bot = y_join - 1.5
    sides = guard_ring(cv, "ptap", box(-TAIL_RING_X, inner_bot, TAIL_RING_X, inner_top), RING_W)
    ctx.vss_m1 += sides
    ctx.iref_join = (iref_x, y_join)
    # the VSS plane (TopMetal1) over each MT half, down past the ring's bottom side, which it
    # takes by a stack (the mirror diode's and MN's sources return there: MD and MT then see
    # the same VSS within a fraction of a mV)
    ring_bot = inner_bot - RING_W
    for sx in (-1, 1):
        cv.rect("TopMetal1", mb(sx, plane_x[0], ring_bot, plane_x[1], ctx.vss_plane_top))
        # two stacks, clear of the IREF line that leaves the join downwards at x = iref_x
        for x0, x1 in ((plane_x[0] + 0.5, iref_x - 1.5), (iref_x + 1.5, plane_x[1] - 0.5)):
            if x1 - x0 >= rule("TM1_a"):
                via_fill(cv, "Metal1", "TopMetal1", mb(sx, x0, ring_bot, x1, inner_bot + 0.8))
    ctx.vss_plane_bot = ring_bot
    return ring_bot, ce_top


# =============================================================================
# CDEC: VDD-VSS decoupling, two caps on each side of the tail ring
# =============================================================================
CDEC_X = TAIL_RING_X + RING_W + 3.0      # MIM inner edge |x|


def cdec(ctx: Ctx, ytop: float) -> float:
    """Returns the lowest y used."""
    cv = ctx.cv
    u = CDEC_W
    per_side = CDEC_M // 2
    y = ytop - 0.6
    low = y
    for i in range(per_side):
        ym = y - u                              # MIM bottom
        for sx in (-1, 1):
            x = CDEC_X if sx > 0 else -(CDEC_X + u)
            cmim(ctx, u, x, ym, f"CDEC_{2 * i + (sx > 0) + 1}", minus_on_vss=True)
            yc = ym + u / 2
            if sx > 0:
                ctx.cdec_y.append(yc)
            # top plate (VDD): TopMetal1 tab out of the inner side, TopVia2 to the VDD arm
            cv.rect("TopMetal1", mb(sx, CDEC_X - 3.2, yc - 1.6, CDEC_X + 2.0, yc + 1.6))
            via_fill(cv, "TopMetal1", "TopMetal2", mb(sx, CDEC_X - 3.2, yc - 1.6, CDEC_X - 0.6, yc + 1.6))
            cv.rect("TopMetal2", mb(sx, 0.0, yc - 1.6, CDEC_X - 0.6, yc + 1.6))
            # bottom plate (VSS): Metal5 tab out of the outer side onto a ptap bar
            xo = CDEC_X + u + 0.6
            cv.rect("Metal5", mb(sx, xo - 0.1, yc - 3.0, xo + 2.0, yc + 3.0))
            tap_bar(cv, "ptap", mb(sx, xo + 0.6, yc - 3.0, xo + 2.0, yc + 3.0))
            via_fill(cv, "Metal1", "Metal5", mb(sx, xo + 0.7, yc - 2.9, xo + 1.9, yc + 2.9))
        y = ym - 0.6 - 1.2 - 0.6
        low = ym - 0.6
    return low


# =============================================================================
# replication network
# =============================================================================
REP_HALF = 93.1                 # half width of the RU array (133 columns of 1.4 um)
MU_ORDER = [6, 5, 4, 3, 2, 1, 0]          # RU groups / MU PCells left to right
PAIR_X = [-60.0 + 22.0 * i for i in range(NR)]   # MX centres, bit 6 .. bit 0, left to right
INV_DX = (-4.0, 3.3)            # MIN/MIP and MY centres relative to MX: the R_k lane
                                # (x - 1.5) between MIN and MX, the g_k line (x + 1.2..1.8)
                                # between MX and MY
JOG_PITCH = 0.8


def rep_columns() -> dict[int, list[float]]:
    """RU column centres of each bit: groups of 2^k columns, one empty column between."""
    cols: dict[int, list[float]] = {}
    c = 0
    for k in MU_ORDER:
        cols[k] = [-REP_HALF + 0.7 + (c + i) * RES_PITCH for i in range(2 ** k)]
        c += 2 ** k + 1
    return cols


def replication(ctx: Ctx, ytop: float) -> float:
    """MU row over the RU array, jog tracks, MX/MY switches and MIN/MIP inverters,
    pmos row, divider, all in one ptap ring (the pmos row in an NWell strip).  Returns the ring's bottom y."""
    cv = ctx.cv
    ctx.rep_top = ytop
    inner_top = ytop - RING_W
    cols = rep_columns()
    y_ib = inner_top - 1.2                   # IREF bus (Metal3)
    y_mu = y_ib - 2.4                        # MU active bottom
    mu_w, mu_l = MU
    # -- MU row: one PCell per bit, one 0.5/1 finger per unit, above its RU group
    g_x: dict[int, float] = {}
    s_ext: dict[int, tuple[float, float]] = {}
    ru_top = y_mu - 1.6                       # RU body top
    ru_bot = ru_top - RU_L
    for k in MU_ORDER:
        n = 2 ** k
        aw = pcell_active_width(cv, "nmos", mu_w * n, mu_l, n)
        xc = (cols[k][0] + cols[k][-1]) / 2
        m = place_mos(cv, f"MU{k}", "nmos", mu_w * n, mu_l, n, xc - aw / 2, y_mu, f"s{k}", f"g{k}", "IREF",
                      gate_ext=0.0)
        st0 = m.stripes[0]
        x0 = st0.center().x
        g = m.gate_m1
        cv.rect("Metal1", box(x0 - 0.2, g.bottom, g.right, g.top))
        gy = g.center().y
        via_fill(cv, "Metal1", "Metal4", box(x0 - 0.25, gy - 0.155, x0 + 0.25, gy + 0.155))
        g_x[k] = x0
        # sources: Metal2 stubs down onto the RU group's top strip; drains: Metal3 up to IREF
        for pn in m.pins[1:]:
            c = pn.box.center()
            if pn.net == "IREF":
                via_fill(cv, "Metal2", "Metal3", box(c.x - 0.2, c.y - 0.155, c.x + 0.2, c.y + 0.155))
                cv.rect("Metal3", box(c.x - 0.15, c.y - 0.145, c.x + 0.15, y_ib + 0.3))
            else:
                cv.rect("Metal2", box(c.x - 0.15, ru_top + 0.0, c.x + 0.15, c.y + 0.145))
                lo_, hi_ = s_ext.get(k, (c.x - 0.15, c.x + 0.15))
                s_ext[k] = (min(lo_, c.x - 0.15), max(hi_, c.x + 0.15))
    cv.rect("Metal3", box(-REP_HALF, y_ib - 0.3, REP_HALF, y_ib + 0.3))
    # IREF from the tail's join line, and down the left side to the pin
    ix, iy = ctx.iref_join
    cv.rect("Metal3", box(ix - 0.3, y_ib - 0.3, ix + 0.3, iy + 0.3))
    cv.rect("Metal4", box(IREF_LANE_X - 0.3, y_ib - 0.3, -REP_HALF + 0.3, y_ib + 0.3))
    via_fill(cv, "Metal3", "Metal4", box(-REP_HALF, y_ib - 0.3, -REP_HALF + 0.6, y_ib + 0.3))
    via_fill(cv, "Metal3", "Metal4", box(IREF_LANE_X - 0.3, y_ib - 0.3, IREF_LANE_X + 0.3, y_ib + 0.3))
    ctx.lanes["IREF"] = IREF_LANE_X
    ctx.lane_top["IREF"] = y_ib + 0.3
    # -- RU array: 85 um rhigh units, tops joined per bit (s_k), bottoms to VSS ----
    for k in MU_ORDER:
        tops = []
        for xcol in cols[k]:
            r = cv.pcell("rhigh", {"w": f"{RB_W}u", "l": f"{RU_L}u", "b": 0}, xcol - RB_W / 2, ru_bot)
            pb = sorted(pin_boxes(cv, r), key=lambda b: b.center().y)
            tops.append(pb[1])
        lo, hi = min(b.bottom for b in tops), max(b.top for b in tops) + 0.3
        strip = box(tops[0].left, lo, tops[-1].right, hi)
        cv.rect("Metal1", strip)
        cv.rect("Metal2", box(min(strip.left, s_ext[k][0]), lo, max(strip.right, s_ext[k][1]), hi))
        for b in tops:
            cut = box(b.center().x - 0.155, hi - 0.45, b.center().x + 0.155, hi - 0.05)
            via_fill(cv, "Metal1", "Metal2", cut)
    vss_strip = box(-REP_HALF - 0.5, ru_bot - 0.41, REP_HALF + 0.5, ru_bot + 0.0)
    cv.rect("Metal1", vss_strip)
    # -- jog tracks: g_k from its MU column to its MX/MY pair -------------------
    y_t0 = ru_bot - 2.2
    pair_of = {k: PAIR_X[i] for i, k in enumerate(range(NR - 1, -1, -1))}
    for i, k in enumerate(MU_ORDER):
        yt = y_t0 - i * JOG_PITCH
        gx, px = g_x[k], pair_of[k] + 1.5
        cv.rect("Metal4", box(gx - 0.2, yt - 0.2, gx + 0.2, mu_gate_y(y_mu)))
        via_fill(cv, "Metal2", "Metal4", box(gx - 0.3, yt - 0.3, gx + 0.3, yt + 0.3))
        cv.rect("Metal2", box(min(gx, px) - 0.3, yt - 0.15, max(gx, px) + 0.3, yt + 0.15))
        via_fill(cv, "Metal2", "Metal3", box(px - 0.3, yt - 0.3, px + 0.3, yt + 0.3))
    y_tl = y_t0 - (NR - 1) * JOG_PITCH
    # -- per bit: MX / MY switches and the MIN / MIP inverter (Rb_k = not R_k) -----
    # nmos row: MIN | R_k lane | MX | g_k line | MY; the pmos MIP sits in the NWell
    # row below MIN, its drain joined to MIN's on one Metal2 column.  Rb_k runs on
    # Metal4 at the MX/MY gate height from that column to MY's gate (over the R_k
    # lane and the g_k line, both Metal3).  All R_k gates take the lane directly.
    y_mx = y_tl - 5.0                        # nmos row: active bottom (MX/MY top 2.7 above,
                                             # clear of the ptap bar at y_tl - 1.6)
    y_vt, y_voff = y_mx - 0.9, y_mx - 1.7    # Metal4 buses under the nmos row
    mxw, mxl = MX
    myw, myl = MY
    mnw, mnl = MIN
    mpw, mpl = MIP
    y_p = y_mx - 5.5                         # pmos row (MIP) active bottom, in the NWell strip
    nw_bot = y_p - 2.7                       # NWell strip bottom (ntap bar at +0.4..+1.0)
    nw_top = max(y_p + mpw + 0.18 + 0.52 + 1.2, nw_bot + 5.6)   # MR2/MR3 (2 um) also in it
    y_bar = y_tl - 1.6                       # ptap bar above the nmos row (VSS)
    for i, k in enumerate(range(NR - 1, -1, -1)):
        x = PAIR_X[i]
        xl = x - 1.5                         # R_k lane
        mx = small_mos(cv, f"MX{k}", "nmos", mxw, mxl, x - 0.405, y_mx, gate_ext=0.3)
        my = small_mos(cv, f"MY{k}", "nmos", myw, myl, x + INV_DX[1] - 0.405, y_mx, gate_ext=0.3)
        mn = small_mos(cv, f"MIN{k}", "nmos", mnw, mnl, x + INV_DX[0] - 0.405, y_mx, gate_ext=0.3)
        mp = small_mos(cv, f"MIP{k}", "pmos", mpw, mpl, x + INV_DX[0] - 0.405, y_p, gate_ext=0.3)
        # MX: source (left) -> vt, drain (right) -> g_k;  MY: drain (left) -> g_k, source (right) -> voff
        for dev, s_st, d_st, ybus in ((mx, mx.stripes[0], mx.stripes[1], y_vt),
                                      (my, my.stripes[1], my.stripes[0], y_voff)):
            sb = stripe_via(cv, s_st)
            db_ = stripe_via(cv, d_st)
            sxc = s_st.center().x
            cv.rect("Metal2", box(sxc - 0.105, ybus - 0.18, sxc + 0.105, sb.top))
            via_fill(cv, "Metal2", "Metal4", box(sxc - 0.18, ybus - 0.21, sxc + 0.18, ybus + 0.21))
            dy = db_.center().y
            cv.rect("Metal2", box(min(db_.left, x + 1.2), dy - 0.145, max(db_.right, x + 1.8), dy + 0.145))
            via_fill(cv, "Metal2", "Metal3", box(x + 1.2, dy - 0.145 - 0.05, x + 1.8, dy + 0.145 + 0.05))
        # R_k gates (MX, MIN, MIP): Metal1 from the gate strip to a stack on the lane
        for dev in (mx, mn, mp):
            gm = dev.gate_m1
            gy = gm.center().y
            cv.rect("Metal1", box(min(gm.left, xl - 0.3), gm.bottom, max(gm.right, xl + 0.3), gm.top))
            via_fill(cv, "Metal1", "Metal3", box(xl - 0.3, gy - 0.25, xl + 0.3, gy + 0.25))
        # MIN source (left) -> VSS: Metal2 up onto the ptap bar
        s_st = mn.stripes[0]
        sb = stripe_via(cv, s_st)
        sxc = s_st.center().x
        cv.rect("Metal2", box(sxc - 0.105, sb.bottom, sxc + 0.105, y_bar + 0.6))
        via_fill(cv, "Metal1", "Metal2", box(sxc - 0.3, y_bar, sxc + 0.3, y_bar + 0.6))
        # MIP source (left) -> the ntap bar (VDD), Metal1 straight down
        s_st = mp.stripes[0]
        cv.rect("Metal1", box(s_st.left, nw_bot + 0.5, s_st.right, s_st.top))
        # Rb_k: MIP drain .. MIN drain .. Metal4 line at the MX/MY gate height .. MY gate
        dn = stripe_via(cv, mn.stripes[1])
        dp = stripe_via(cv, mp.stripes[1])
        xd = dn.center().x
        y_rb = my.gate_m1.center().y
        cv.rect("Metal2", box(xd - 0.105, dp.bottom, xd + 0.105, y_rb + 0.25))
        # stack shifted right of the column: its pads stay 0.3 from MIN's source column
        via_fill(cv, "Metal2", "Metal4", box(xd - 0.105, y_rb - 0.25, xd + 0.495, y_rb + 0.25))
        gm = my.gate_m1
        xg = gm.right + 0.6                  # MY gate stack, clear of MY's source column
        cv.rect("Metal1", box(gm.left, gm.bottom, xg + 0.3, gm.top))
        via_fill(cv, "Metal1", "Metal4", box(xg - 0.3, y_rb - 0.25, xg + 0.3, y_rb + 0.25))
        cv.rect("Metal4", box(xd - 0.105, y_rb - 0.2, xg + 0.3, y_rb + 0.2))
        # g_k line (Metal3) from the drains up to its jog track
        yt = y_t0 - MU_ORDER.index(k) * JOG_PITCH
        cv.rect("Metal3", box(x + 1.2, mx.stripes[1].center().y - 0.25, x + 1.8, yt))
        ctx.lanes[f"R{k}"] = xl
        ctx.lane_top[f"R{k}"] = mx.gate_m1.center().y + 0.25
    cv.rect("Metal4", box(-REP_HALF, y_vt - 0.2, REP_HALF, y_vt + 0.2))
    cv.rect("Metal4", box(-REP_HALF, y_voff - 0.2, REP_HALF, y_voff + 0.2))
    # NWell strip for the pmos row (MIP, MR2, MR3), ntap bar (VDD) at its bottom
    cv.rect("NWell", box(-REP_HALF, nw_bot, REP_HALF, nw_top))
    tap_bar(cv, "ntap", box(-REP_HALF + 0.5, nw_bot + 0.4, REP_HALF - 0.5, nw_bot + 1.0))
    # ptap bar above the MX row for the nmos (latch-up) -- the ring is further away
    tap_bar(cv, "ptap", box(-REP_HALF + 0.5, y_tl - 1.6, REP_HALF - 0.5, y_tl - 1.0))
    # the divider's lowest y fixes the ring; draw it with the ring position known
    y_low_est = nw_bot - 1.2 - 3.0 - 12.0 - 2.2 - 1.0
    y_div = y_low_est - 1.0                  # the divider's VSS bar (was the ring's bottom side)
    divider(ctx, nw_bot, y_vt, y_voff, y_div)
    pmos_ref(ctx, nw_bot)
    # VSS bar (ptap) across the ring under the divider; the compensation caps CA1/CA2 below it
    tap_bar(cv, "ptap", box(-REP_HALF - 0.8, y_div - RING_W, REP_HALF + 0.8, y_div))
    inner_bot = comp_caps(ctx, y_div - RING_W)
    sides = guard_ring(cv, "ptap", box(-REP_HALF - 0.8, inner_bot, REP_HALF + 0.8, inner_top), RING_W)
    cv.rect("Metal1", box(-REP_HALF - 0.8, vss_strip.bottom, REP_HALF + 0.8, vss_strip.top))
    # the MIN sources' ptap bar joined to the ring sides by Metal1 (alone, it returned the
    # inverters' sources through the substrate)
    cv.rect("Metal1", box(-REP_HALF - 0.8, y_tl - 1.6, REP_HALF + 0.8, y_tl - 1.0))
    ctx.vss_m1 += sides
    return inner_bot - RING_W


def mu_gate_y(y_mu: float) -> float:
    """y of the MU gate stacks (centre of the gate strip over a 0.5 um finger)."""
    return y_mu + MU[0] + 0.18 + 0.22


def hres(cv: Canvas, kind: str, l: float, x_left: float, y: float) -> tuple[db.DBox, db.DBox]:
    """Horizontal rppd/rhigh, body x in [x_left, x_left + l], y in [y, y + 0.5];
    returns its (left, right) Metal1 pins."""
    r = cv.pcell(kind, {"w": f"{RB_W}u", "l": f"{l}u", "b": 0}, x_left, y + RB_W, rot=270)
    pb = sorted(pin_boxes(cv, r), key=lambda b: b.center().x)
    return pb[0], pb[1]


def divider(ctx: Ctx, nw_bot: float, y_vt: float, y_voff: float, ring_y: float) -> float:
    """rppd tilt divider RA1/RA2 (VDD-vt-VSS), RB2/RB3 (vx-voff-VSS), all horizontal,
    and the Vbe reference MR1 + QR (MR2/MR3 sit in the pmos row, see pmos_ref).
    ring_y: y inside the bottom side of the replication ring (VSS).
    Returns the lowest y used."""
    cv = ctx.cv
    # VDD: stack from the TopMetal2 strap down onto the ntap bar (the pmos row's tie)
    via_fill(cv, "Metal1", "TopMetal2", box(-3.0, nw_bot - 1.7, 3.0, nw_bot + 0.6))
    y_a = nw_bot - 3.0
    y_b = y_a - 12.0
    y_c = y_b - 2.2
    ra1 = hres(cv, "rppd", RPPD["RA1"], -90.0, y_a)
    ra2 = hres(cv, "rppd", RPPD["RA2"], -42.0, y_a)
    rb2 = hres(cv, "rppd", RPPD["RB2"], -90.0, y_b)
    rb3 = hres(cv, "rppd", RPPD["RB3"], -92.3, y_c)
    # vt = RA1 right / RA2 left, up to its Metal4 bus
    j = box(ra1[1].left, ra1[1].bottom, ra2[0].right, ra1[1].top)
    cv.rect("Metal1", j)
    xv = j.center().x
    via_fill(cv, "Metal1", "Metal3", box(xv - 0.3, j.bottom - 0.05, xv + 0.3, j.top + 0.05))
    cv.rect("Metal3", box(xv - 0.2, j.bottom, xv + 0.2, y_vt + 0.2))
    # ... and down to the compensation caps on Metal5 (comp_caps)
    via_fill(cv, "Metal3", "Metal5", box(xv - 0.3, j.bottom - 0.05, xv + 0.3, j.top + 0.05))
    ctx.vt_join = (xv, j.top + 0.05)
    via_fill(cv, "Metal3", "Metal4", box(xv - 0.25, y_vt - 0.2, xv + 0.25, y_vt + 0.2))
    # VDD end of RA1 up to the ntap bar
    p = ra1[0]
    cv.rect("Metal1", box(p.left, p.bottom, p.right, nw_bot + 1.0))
    # VSS ends: RA2 right (Metal2 down, over the rows below), RB3 right (Metal1 down)
    p = ra2[1]
    via_fill(cv, "Metal1", "Metal2", box(p.left - 0.05, p.bottom - 0.05, p.right + 0.05, p.top + 0.05))
    cv.rect("Metal2", box(p.left - 0.05, ring_y - 0.3, p.right + 0.05, p.top + 0.05))
    via_fill(cv, "Metal1", "Metal2", box(p.left - 0.05, ring_y - 0.6, p.right + 0.05, ring_y))
    p = rb3[1]
    cv.rect("Metal1", box(p.left, ring_y - 0.3, p.right, p.top))
    # voff = RB2 left / RB3 left: Metal1 around the left ends, Metal3 up to the bus
    a, b = rb2[0], rb3[0]
    xo = b.left - 0.6
    cv.rect("Metal1", box(xo, b.bottom, b.right, b.top))
    cv.rect("Metal1", box(xo, b.bottom, xo + 0.5, a.top))
    cv.rect("Metal1", box(xo, a.bottom, a.right, a.top))
    via_fill(cv, "Metal1", "Metal3", box(xo, a.bottom - 1.2, xo + 0.5, a.top))
    cv.rect("Metal3", box(xo + 0.05, a.bottom - 1.2, xo + 0.45, y_voff + 0.2))
    via_fill(cv, "Metal3", "Metal4", box(xo + 0.0, y_voff - 0.2, xo + 0.5, y_voff + 0.2))
    # -- Vbe reference: MR1 (IREF copy) and QR (vx diode) between rows A and B -----
    ym = y_a - 6.0
    mr1 = small_mos(cv, "MR1", "nmos", MR1[0], MR1[1], 12.0, ym - MR1[0] / 2, gate_ext=1.0)
    tap_bar(cv, "ptap", box(5.0, y_a - 10.6, 45.0, y_a - 10.0))
    # MR1's source and QR's emitter: the bar joined to the ring's bottom side by Metal1 in
    # the free corridor at x 43..44 (alone, the bar returned them through the substrate)
    cv.rect("Metal1", box(43.0, ring_y - 0.3, 44.0, y_a - 10.3))
    s_st, d_st = mr1.stripes
    cv.rect("Metal1", box(s_st.left, y_a - 10.3, s_st.right, s_st.top))
    db_ = stripe_via(cv, d_st)
    # gate <- IREF: Metal4 from the IREF lane
    g = mr1.gate_m1
    gy = g.center().y
    via_fill(cv, "Metal1", "Metal4", box(g.left, gy - 0.25, g.left + 0.6, gy + 0.25))
    cv.rect("Metal4", box(IREF_LANE_X - 0.3, gy - 0.25, g.left + 0.6, gy + 0.25))
    via_fill(cv, "Metal3", "Metal4", box(IREF_LANE_X - 0.3, gy - 0.3, IREF_LANE_X + 0.3, gy + 0.3))
    # QR: collector and base joined by a Metal1 loop on its right, emitter to VSS
    xq = 32.0
    cv.device("npn13G2", {"Nx": QR_NX}, xq, ym, "QR", stub=ctx.pex_stub, ports=("C", "B"))  # E on VSS
    xl = xq + 1.8
    cv.rect("Metal1", box(xq - 0.5, ym + 1.02, xl + 0.5, ym + 1.25))
    cv.rect("Metal1", box(xq - 0.5, ym - 1.26, xl + 0.5, ym - 1.02))
    cv.rect("Metal1", box(xl, ym - 1.26, xl + 0.5, ym + 1.25))
    via_fill(cv, "Metal1", "Metal2", box(xl, ym - 0.5, xl + 0.5, ym + 0.5))
    cv.rect("Metal2", box(28.3, ym - 0.4, xq - 0.5, ym + 0.4))
    cv.rect("Metal2", box(28.3, y_a - 10.5, 28.9, ym + 0.4))
    via_fill(cv, "Metal1", "Metal2", box(28.3, y_a - 10.6, 28.9, y_a - 10.0))
    # vx: QR loop -> Metal2 column at x_vx, down to RB2's right end, up to MR3's drain
    x_vx = 40.5
    cv.rect("Metal2", box(xl, ym - 0.3, x_vx + 0.3, ym + 0.3))
    p = rb2[1]
    via_fill(cv, "Metal1", "Metal2", box(p.left - 0.05, p.bottom - 0.05, p.right + 0.05, p.top + 0.05))
    cv.rect("Metal2", box(p.left - 0.05, p.bottom - 0.05, x_vx + 0.3, p.top + 0.05))
    ctx.vx_col = (x_vx, p.bottom - 0.05)
    # vpr: MR1 drain -> Metal2 column up to the pmos row
    ctx.vpr_col = (db_.center().x, db_.bottom)
    return y_c - 1.0


def comp_caps(ctx: Ctx, ytop: float) -> float:
    """CA1 (VDD top, vt bottom) left of the axis and CA2 (vt top, VSS bottom) right of it, tops
    level, below the divider's VSS bar (ytop: its bottom).  CA1's top plate takes the VDD strap
    over the axis by a TopVia2 field on a TopMetal1 tab; its bottom plate (vt) reaches, near its
    bottom, under the axis to a TopVia1 field into CA2's top-plate tab, and, at its top left, up
    to the RA1/RA2 junction on Metal5.  CA2's bottom plate (VSS) takes the ring's bottom side
    through the VSS pin stack at x = 37.  Returns the ring's inner bottom y."""
    cv = ctx.cv
    w1, w2 = CA_W
    enc = rule("Mim_c")
    def inset(w: float) -> float:      # the cmim PCell's TopMetal1 plate inside its MIM edge
        return cv.pcell_cell("cmim", {"w": f"{w}u", "l": f"{w}u"}).dbbox_per_layer(cv.li("TopMetal1")).left
    y_top = ytop - enc - 1.0           # MIM tops
    x1r = -2.0                         # CA1 MIM right edge
    x1 = x1r - w1
    yb1 = y_top - w1
    cmim(ctx, w1, x1, yb1, "CA1")
    # CA2 clear of CA1's VDD tab (TM1.b to its plate, MIM.e to its MIM)
    tab_r = 4.2
    x2 = tab_r + rule("TM1_b") + 0.6 - inset(w2)
    yb2 = y_top - w2
    cmim(ctx, w2, x2, yb2, "CA2", minus_on_vss=True)   # bottom plate on VSS: no label (cmim)
    # CA1 top plate (VDD): tab to a TopVia2 field under the axis strap
    cv.rect("TopMetal1", box(x1r - 2.0, y_top - 5.0, tab_r, y_top - 1.0))
    via_fill(cv, "TopMetal1", "TopMetal2", box(x1r + 0.8, y_top - 5.0, tab_r - 0.2, y_top - 1.0))
    # vt: CA1's bottom plate on under the axis, TopVia1 up into CA2's top-plate tab (TM1.b
    # from CA1's plate, MIM.e from both MIMs)
    xt0 = x1r - inset(w1) + rule("TM1_b") + 0.3
    cv.rect("Metal5", box(x1r, yb1 - enc, xt0 + 3.4, yb1 + 3.4))
    via_fill(cv, "Metal5", "TopMetal1", box(xt0 + 0.2, yb1 + 0.5, xt0 + 3.0, yb1 + 2.9))
    cv.rect("TopMetal1", box(xt0, yb1 + 0.2, x2 + 2.0, yb1 + 3.2))
    # vt: CA1's bottom plate out at its top left, Metal5 up to the RA1/RA2 junction
    xv, yv = ctx.vt_join
    cv.rect("Metal5", box(xv - 0.6, y_top - 3.0, x1, y_top + enc))
    cv.rect("Metal5", box(xv - 0.3, y_top - 3.0, xv + 0.3, yv))
    # CA2 bottom plate (VSS): down into the VSS pin stack at x = 37 (finish) on the ring side
    inner_bot = yb2 - enc - 1.1
    cv.rect("Metal5", box(35.5, inner_bot - RING_W, 38.5, yb2 - enc + 0.1))
    assert any(abs(x - 37.0) < 1e-6 for x in VSS_STACKS_X)
    return inner_bot


def pmos_ref(ctx: Ctx, nw_bot: float) -> None:
    """MR2 (vpr diode) and MR3 (vx source) in the pmos row, sources on the ntap bar;
    their gates (vpr) joined on Metal2, tied to MR1's drain column."""
    cv = ctx.cv
    w, l = MR23
    y0 = nw_bot + 1.5
    devs = {}
    for name, x in (("MR2", 17.0), ("MR3", 39.0)):
        m = small_mos(cv, name, "pmos", w, l, x - 1.34, y0, gate_ext=1.0)
        s_st, d_st = m.stripes
        cv.rect("Metal1", box(s_st.left, nw_bot + 0.5, s_st.right, s_st.top))   # source -> ntap bar
        devs[name] = m
    # MR2: gate = drain (diode): Metal1 from the gate strip's right end down to the drain stripe
    m = devs["MR2"]
    g, d_st = m.gate_m1, m.stripes[1]
    cv.rect("Metal1", box(g.right - 0.3, d_st.center().y - 0.15, g.right, g.top))
    cv.rect("Metal1", box(d_st.left, d_st.center().y - 0.15, g.right, d_st.center().y + 0.15))
    # gates joined on Metal4 (Metal2/3 cross the MIP gate stubs and Rb columns)
    gy = g.center().y
    x2 = devs["MR2"].gate_m1.left + 0.3
    x3 = devs["MR3"].gate_m1.left + 0.3
    for x in (x2, x3):
        via_fill(cv, "Metal1", "Metal4", box(x - 0.3, gy - 0.2, x + 0.3, gy + 0.2))
    xv, yv = ctx.vpr_col
    cv.rect("Metal4", box(min(x2, xv) - 0.3, gy - 0.2, x3 + 0.3, gy + 0.2))
    cv.rect("Metal2", box(xv - 0.105, yv, xv + 0.105, gy + 0.2))
    via_fill(cv, "Metal2", "Metal4", box(xv - 0.2, gy - 0.2, xv + 0.2, gy + 0.2))
    # MR3 drain -> vx column
    d3 = stripe_via(cv, devs["MR3"].stripes[1])
    xx, yx = ctx.vx_col
    cv.rect("Metal2", box(min(d3.left, xx - 0.3), d3.center().y - 0.15, max(d3.right, xx + 0.3), d3.center().y + 0.15))
    cv.rect("Metal2", box(xx - 0.3, yx, xx + 0.3, d3.center().y + 0.15))
    # vpr on to the neutralizer's PMOS copies MR4/MR5 in the tail: Via4 on the Metal4 gate
    # line between MR2 and MR3, Metal5 along the row to x_t, straight up to their gate stack
    x_t, y_t = ctx.vpr_tail
    xm = (x2 + x3) / 2
    via_fill(cv, "Metal4", "Metal5", box(xm - 0.3, gy - 0.2, xm + 0.3, gy + 0.2))
    cv.rect("Metal5", box(x_t - 0.3, gy - 0.2, xm + 0.3, gy + 0.2))
    cv.rect("Metal5", box(x_t - 0.3, gy - 0.2, x_t + 0.3, y_t + 0.2))


# =============================================================================
# pins, supplies, ring ties, planted faults
# =============================================================================
EDGE_X = 107.82                 # the spiral's half width: the block's side edges
VSS_STACKS_X = (-80.0, -50.0, -28.0, 37.0, 60.0, 82.0)   # clear of the R_k lanes


def finish(ctx: Ctx, ring_bottom: float) -> float:
    """Lanes down to the bottom edge and the pins; VSS bars and ring ties.
    Returns the bottom edge y."""
    cv = ctx.cv
    y_edge = ring_bottom - 3.0
    # -- signal lanes (Metal3) and their pins on the bottom edge --------------------
    for net, x in ctx.lanes.items():
        hw = ctx.lane_w.get(net, 0.5) / 2
        cv.rect("Metal3", box(x - hw, y_edge, x + hw, ctx.lane_top[net]))
        if net in ctx.lane_w:        # a bit lane: Metal2 under it, joined all along (half the R)
            via_fill(cv, "Metal2", "Metal3", box(x - hw, y_edge, x + hw, ctx.lane_top[net] - 1.2))
        cv.pin(net, "Metal3", box(x - hw, y_edge, x + hw, y_edge + 1.0))
    # -- VDD: the TopMetal2 strap ends on the bottom edge -----------------------------
    # as wide as the centre tap below the core; over the core and the bank, where it crosses
    # the tank's plates, spines and collector plates, only as wide as its 3 mA needs (the
    # overlap is tank capacitance)
    half = rule("TM2_a") / 2 + 0.5
    cv.rect("TopMetal2", box(-5.8, y_edge, 5.8, ctx.core_bot))
    cv.rect("TopMetal2", box(-half, ctx.core_bot - 1.0, half, -rule("TM2_a")))
    cv.rect("TopMetal2", box(-5.8, -rule("TM2_a"), 5.8, 0.0))
    cv.pin("VDD", "TopMetal2", box(-5.8, y_edge, 5.8, y_edge + 2.0))
    # -- VSS: two TopMetal2 bars on the bottom edge, stacked down onto the ring --------
    for sx in (-1, 1):
        bar = mb(sx, 9.0, y_edge, 90.0, ring_bottom - 0.5)
        cv.rect("TopMetal2", bar)
        cv.pin("VSS", "TopMetal2", bar)
    for x in VSS_STACKS_X:
        via_fill(cv, "Metal1", "TopMetal2", box(x - 1.5, ring_bottom - 2.0, x + 1.5, ring_bottom + 0.5))
    # -- the tail's VSS trunk (TopMetal2): out of the pin bars, as wide as they are over the
    # replication network, then up under the tail's plane, to TM2.b below CDEC's lowest VDD arm;
    # a TopVia2 field joins it to the plane (TopMetal1) where they overlap
    px0, px1 = ctx.vss_plane_x
    y_trunk = min(ctx.cdec_y) - 1.6 - rule("TM2_b")
    # strips at most 30 um wide (Slt.c: wider TopMetal2 would need slits), TM2.b apart
    gap = rule("TM2_b")
    strips = [(9.0, px0 - gap), (px0, px1)]
    x = px1 + gap
    while x < 90.0 - 8.0:            # a last sliver would sit TM2.b-close to the ring stacks
        strips.append((x, min(x + 29.0, 90.0)))
        x += 29.0 + gap
    for sx in (-1, 1):
        for x0, x1 in strips:
            cv.rect("TopMetal2", mb(sx, x0, y_edge, x1, y_trunk if x0 == px0 else ctx.rep_top))
        cv.rect("TopMetal1", mb(sx, px0, ctx.vss_plane_bot, px1, y_trunk))
        via_fill(cv, "TopMetal1", "TopMetal2", mb(sx, px0, ctx.vss_plane_bot, px1, y_trunk))
    # -- OUTP / OUTN: TopMetal1 out of the CF plates to the side edges ----------------
    for sx, net in ((-1, "OUTP"), (1, "OUTN")):
        cv.rect("TopMetal1", mb(sx, SPINE[1] - 1.0, ctx.cf_y - 1.0, EDGE_X, ctx.cf_y + 1.0))
        cv.pin(net, "TopMetal1", mb(sx, EDGE_X - 2.0, ctx.cf_y - 1.0, EDGE_X, ctx.cf_y + 1.0))
    # -- ring ties (Metal1): each ring's bottom side to the next ring's top side -------
    rings = [ctx.vss_m1[i:i + 4] for i in range(0, len(ctx.vss_m1), 4)]
    for upper, lower in zip(rings, rings[1:]):
        for sx in (-1, 1):
            cv.rect("Metal1", mb(sx, 13.0, lower[1].top - 0.1, 15.0, upper[0].bottom + 0.1))
    # CDEC tap bars to the tail ring's sides
    tail_ring = rings[2]
    for yc in ctx.cdec_y:
        for sx in (-1, 1):
            side = tail_ring[3] if sx > 0 else tail_ring[2]
            cv.rect("Metal1", mb(sx, abs(side.center().x), yc - 0.5, CDEC_X + CDEC_W + 1.6, yc + 0.5))
    return y_edge


def plant_short(ctx: Ctx, y_edge: float) -> None:
    """Metal3 bridge between the R0 and R1 pin stubs on the bottom edge."""
    x0, x1 = sorted((ctx.lanes["R0"], ctx.lanes["R1"]))
    ctx.cv.rect("Metal3", box(x0 - 0.25, y_edge + 0.3, x1 + 0.25, y_edge + 0.7))


def plant_tm_spacing(ctx: Ctx, y: float) -> None:
    """TopMetal1 tab out of the OUTP spine towards the OUTN spine, 0.5 um closer
    than TM1.b (1.64 um): DRC must flag TM1.b."""
    gap = rule("TM1_b") - 0.5
    ctx.cv.rect("TopMetal1", box(-SPINE[0] - 0.5, y - 1.5, SPINE[0] - gap, y + 1.5))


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
    y, yq = core(ctx, y - 1.0, y)
    ctx.core_bot = y
    y_tail_top = y - 1.0
    y, _ = tail(ctx, y_tail_top, yq)
    y_cd = cdec(ctx, y_tail_top)
    y = replication(ctx, min(y, y_cd) - 1.0)
    y_edge = finish(ctx, y)
    if fault == "short":
        plant_short(ctx, y_edge)
    elif fault == "tm_spacing":
        plant_tm_spacing(ctx, -6.0)
    elif fault == "spiral_vias_cut":
        cut_spiral_vias(cv.layout, cv.top)
    return cv


script_main("dco", build, FAULTS, globals(), flags=("pex_stub",))
