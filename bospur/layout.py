"""Small typed helpers for the KLayout layout scripts of every Bospur block.

Everything the kit defines is read from the kit, once:

* layer numbers from the kit's layer table ``libs.tech/klayout/tech/sg13g2.lyp``
  (``layer("Metal2", "pin")`` -> 10/2);
* design rules from the PCell library's ``sg13g2_tech.json`` (``rule("M1_b")``
  -> 0.18 um), the same numbers the kit's PCells use;
* devices only from the kit's ``SG13_dev`` PCell library (nmos, pmos, rppd,
  via_stack, ptap1, ntap1 ...), registered on demand so that the scripts run
  under ``klayout -zz`` and under a Python with the ``klayout`` pip module.

On top of that a small placer/router used by the block scripts:

* :func:`place_mos` puts one kit nmos/pmos PCell, joins its gate fingers with a
  contacted poly bar and gathers its source/drain stripes on Metal2 buses;
* :func:`guard_ring` draws a contacted ptap/ntap ring from layers;
* :class:`Router` connects the pins of each net with one Metal4 track per net
  and vertical Metal3 straps, checking spacing against everything it knows.

Units: micrometres everywhere in the API; the database unit is 1 nm and every
coordinate is snapped to the kit's 5 nm grid.
"""
from __future__ import annotations

import json
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import Iterable, Sequence

try:  # inside `klayout -zz`
    import pya as db  # type: ignore[import-not-found]
except ImportError:  # a Python with the klayout pip module
    import klayout.db as db  # type: ignore[import-not-found,no-redef]

from bospur.env import FlowError, require_pdk

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


# ----------------------------------------------------------------------------
# kit data: paths, layers, rules, PCell library
# ----------------------------------------------------------------------------
def klayout_dir() -> Path:
    return require_pdk() / "libs.tech" / "klayout"


@lru_cache(maxsize=1)
def layer_table() -> dict[str, tuple[int, int]]:
    """'Metal1.pin' -> (8, 2), from the kit's KLayout layer properties."""
    table: dict[str, tuple[int, int]] = {}
    root = ET.parse(klayout_dir() / "tech" / "sg13g2.lyp").getroot()
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        lay, dt = source.split("@")[0].split("/")
        table[name.strip()] = (int(lay), int(dt))
    return table


def layer(name: str, purpose: str = "drawing") -> tuple[int, int]:
    key = f"{name}.{purpose}"
    try:
        return layer_table()[key]
    except KeyError:
        raise FlowError(f"layer {key} is not in the kit's sg13g2.lyp") from None


@lru_cache(maxsize=1)
def _tech_params() -> dict[str, object]:
    path = klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


def rule(name: str) -> float:
    """A numeric design rule of the kit in um, by its name in sg13g2_tech.json
    (rule('M1_b') -> 0.18).  Metal2..Metal5 share the 'Mn_*' rules: use
    metal_rule() for those."""
    value = _tech_params().get(name)
    if not isinstance(value, (int, float)):
        raise FlowError(f"rule {name} is not a number in sg13g2_tech.json")
    return float(value)


def metal_rule(metal: str, letter: str) -> float:
    """Metal rule by layer: metal_rule('Metal1','b') -> M1_b, Metal2..5 -> Mn_b."""
    prefix = {"Metal1": "M1"}.get(metal, "Mn" if metal in METALS[1:5] else None)
    if prefix is None:
        raise FlowError(f"no Mx rule family for {metal}")
    return rule(f"{prefix}_{letter}")


GRID = 0.005  # replaced by the kit value below when the kit is there


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


def load_library() -> None:
    """Register the kit's SG13_dev PCell library if this KLayout has not yet."""
    global GRID
    GRID = rule("grid")
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    py = klayout_dir() / "python"
    for p in (py, py / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev on import)

    if db.Library.library_by_name(LIBRARY) is None:
        raise FlowError(f"the kit's {LIBRARY} PCell library did not register")


# ----------------------------------------------------------------------------
# geometry helpers
# ----------------------------------------------------------------------------
def box(x0: float, y0: float, x1: float, y1: float) -> db.DBox:
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def too_close(a: db.DBox, b: db.DBox, space: float, merge_ok: bool) -> bool:
    """Projection spacing test (stricter than Euclidean).  Overlapping or
    touching boxes are fine only when merge_ok (same net)."""
    dx = max(b.left - a.right, a.left - b.right)
    dy = max(b.bottom - a.top, a.bottom - b.top)
    if dx <= 1e-6 and dy <= 1e-6:  # overlap or touch
        return not merge_ok
    return dx < space - 1e-6 and dy < space - 1e-6


@dataclass
class Pin:
    """A piece of metal that belongs to a net and can take a strap."""

    net: str
    metal: str
    box: db.DBox


# ----------------------------------------------------------------------------
# canvas: one layout with one top cell
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, top: str) -> None:
        load_library()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(top)
        self._cells: dict[tuple[str, tuple], db.Cell] = {}

    # layers and shapes ------------------------------------------------------
    def li(self, name: str, purpose: str = "drawing") -> int:
        lay, dt = layer(name, purpose)
        return self.layout.layer(lay, dt)

    def rect(self, name: str, b: db.DBox, purpose: str = "drawing") -> db.DBox:
        self.top.shapes(self.li(name, purpose)).insert(b)
        return b

    def text(self, name: str, purpose: str, label: str, x: float, y: float) -> None:
        self.top.shapes(self.li(name, purpose)).insert(db.DText(label, snap(x), snap(y)))

    def pin(self, net: str, metal: str, b: db.DBox) -> None:
        """Pin for LVS and LEF: the shape on <metal>.drawing and <metal>.pin,
        the net name as text on <metal>.text (xx/25, read by the kit LVS)."""
        self.rect(metal, b)
        self.rect(metal, b, "pin")
        c = b.center()
        self.text(metal, "text", net, c.x, c.y)

    # PCells ---------------------------------------------------------------
    def pcell_cell(self, device: str, params: dict[str, object]) -> db.Cell:
        key = (device, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self._cells:
            cell = self.layout.create_cell(device, LIBRARY, dict(params))
            if cell is None:
                raise FlowError(f"{LIBRARY} has no PCell '{device}' (params {params})")
            self._cells[key] = cell
        return self._cells[key]

    def pcell(self, device: str, params: dict[str, object], x: float = 0.0,
              y: float = 0.0, rot: int = 0, mirror: bool = False) -> db.Instance:
        cell = self.pcell_cell(device, params)
        trans = db.DCplxTrans(1.0, rot, mirror, snap(x), snap(y))
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes(self, inst: db.Instance, name: str, purpose: str = "drawing") -> list[db.DBox]:
        """Distinct boxes of one layer inside an instance, in top coordinates."""
        out: dict[tuple, db.DBox] = {}
        for b in cell_boxes(inst.cell, self.li(name, purpose)):
            b = b.transformed(inst.dcplx_trans)
            out[(b.left, b.bottom, b.right, b.top)] = b
        return sorted(out.values(), key=lambda b: (b.left, b.bottom))

    def device(self, device: str, params: dict[str, object], x: float, y: float, name: str,
               stub: bool = False, rot: int = 0, mirror: bool = False,
               ports: Sequence[str] | None = None,
               terminals: dict[str, str] | None = None) -> db.Instance | None:
        """A kit device PCell, or in the extraction view (stub=True) its terminal stubs.

        kpex 0.6.12 cannot extract some kit devices with wiring resistance (npn13G2: its tech
        data has no layer for the emitter window, 33/0).  The stub keeps the PCell's own metal
        and vias (Metal1 and up), so the wiring into the device is extracted as drawn, and puts
        a port on each terminal: the PCell's pin shape under its terminal text (TEXT 63/0),
        labelled `<name>_<terminal>`.  A label of its own makes each terminal a node of its own
        in the resistor network; the flow puts the device back from the schematic on those
        ports (bospur.pex, block.yaml `pex.stub`).  `ports` limits the labelled terminals: a
        terminal on the ground net gets none (kpex 0.6.12 loses the resistor network of the
        substrate net when it carries a second label), and goes back on the block's VSS pin.
        A PCell without terminal texts (cmim) names its terminals by metal instead
        (`terminals={"PLUS": "TopMetal1", "MINUS": "Metal5"}`): the port is that metal's shape
        in the PCell, labelled at its centre; the stub leaves out the MIM and its Vmim cuts, so
        the two plates are two nets and the cap itself goes back as the kit's cap_cmim."""
        if not stub:
            return self.pcell(device, params, x, y, rot, mirror)
        cell = self.pcell_cell(device, params)
        trans = db.DCplxTrans(1.0, rot, mirror, snap(x), snap(y))
        keep = [*METALS, "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
        for name_ in keep:
            li = self.li(name_)
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                if not it.shape().is_text():
                    self.top.shapes(li).insert(it.shape().dpolygon.transformed(it.dtrans()).transformed(trans))
                it.next()
        texts = []
        it = cell.begin_shapes_rec(self.li("TEXT"))
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text
                texts.append((t.string, db.DPoint(t.x, t.y) * self.layout.dbu))
            it.next()
        labelled = 0
        for term, metal in (terminals or {}).items():
            boxes = cell_boxes(cell, self.li(metal))
            if not boxes:
                raise FlowError(f"stub of {device} {name}: the PCell has no {metal} for terminal {term}")
            b = boxes[0]
            for o in boxes[1:]:
                b += o
            b = b.transformed(trans)
            self.rect(metal, b, "pin")
            self.text(metal, "text", f"{name}_{term}", b.center().x, b.center().y)
            labelled += 1
        for term, pos in texts if terminals is None else []:
            if ports is not None and term not in ports:
                continue
            for metal in METALS:
                for b in cell_boxes(cell, self.li(metal, "pin")):
                    if b.contains(pos):
                        self.rect(metal, b.transformed(trans), "pin")
                        p = trans * pos
                        self.text(metal, "text", f"{name}_{term}", p.x, p.y)
                        labelled += 1
                        break
                else:
                    continue
                break
        if labelled == 0:
            raise FlowError(f"stub of {device} {name}: no terminal text lies on a pin shape")
        return None

    def via_stack(self, bottom: str, top: str, x: float, y: float,
                  rows: int = 1, cols: int = 1) -> db.Instance:
        """The kit's via_stack PCell (its own enclosures) centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": cols, "vn_rows": rows,
                  "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}
        return self.pcell("via_stack", params, x, y)

    def tap(self, kind: str, x: float, y: float, w: float, l: float) -> db.Instance:
        """ptap1/ntap1 PCell as a static cell with its TEXT (63/0) label removed:
        the label would make the kit LVS extract a tap device."""
        inst = self.pcell(kind, {"w": f"{w}u", "l": f"{l}u"}, x, y)
        static = self.layout.convert_cell_to_static(inst.cell_index)
        inst.cell_index = static
        strip_labels(self.layout.cell(static), self.li("TEXT"))
        return inst

    # output ---------------------------------------------------------------
    def write(self, path: str | Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        opts = db.SaveLayoutOptions()
        opts.write_context_info = False  # plain cells: no PCell proxies for DRC/LVS
        self.layout.write(str(path), opts)
        return path


def cell_boxes(cell: db.Cell, li: int) -> list[db.DBox]:
    """Bounding boxes of the shapes (not texts) of layer li in a cell and its children."""
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        if not it.shape().is_text():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return out


def strip_labels(cell: db.Cell, li: int) -> int:
    """Remove every text of layer li from a cell; returns how many went."""
    gone = [s for s in cell.shapes(li).each() if s.is_text()]
    for s in gone:
        cell.shapes(li).erase(s)
    return len(gone)


# ----------------------------------------------------------------------------
# MOS placement
# ----------------------------------------------------------------------------
@dataclass
class Mos:
    name: str
    inst: db.Instance
    active: db.DBox
    stripes: list[db.DBox]
    gate_poly: db.DBox
    gate_m1: db.DBox
    pins: list[Pin] = field(default_factory=list)
    metal2: list[tuple[str, db.DBox]] = field(default_factory=list)


# gate bar geometry, relative to the top end of the poly fingers (um)
_BAR_BELOW = 0.08      # bar starts below the finger end: overlaps the fingers
_BAR_ABOVE = 0.52
_GATE_CNT_Y = 0.22     # contact row centre above the finger end
BUS_MIN_FINGER = 2.0   # fingers at least this wide get Metal2 buses across them


def _contact_row(cv: Canvas, x0: float, x1: float, yc: float, margin: float) -> None:
    a, s = rule("Cnt_a"), rule("Cnt_b") + 0.02
    n = max(1, int((x1 - x0 - 2 * margin - a) // (a + s)) + 1)
    span = n * a + (n - 1) * s
    start = (x0 + x1 - span) / 2
    for i in range(n):
        cx, cy = snap(start + i * (a + s)), snap(yc - a / 2)
        cv.rect("Cont", box(cx, cy, cx + a, cy + a))


def place_mos(cv: Canvas, name: str, kind: str, w: float, l: float, ng: int,
              x: float, y: float, s: str, g: str, d: str, gate_ext: float = 1.0) -> Mos:
    """One kit nmos/pmos PCell at (x, y) (its active starts there), wired:

    * gate fingers joined by a poly bar above the active, contacted, with a
      Metal1 strip on it (the gate pin), extended by gate_ext beyond the bar
      on both sides so that a gate strap finds room beside the S/D straps;
    * even Metal1 stripes are net `s`, odd ones net `d`; fingers at least
      BUS_MIN_FINGER wide get two Metal2 buses across the active (s below,
      d above), narrower ones one Metal2 pad per stripe.
    """
    inst = cv.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
    stripes = cv.shapes(inst, "Metal1")
    fingers = cv.shapes(inst, "GatPoly")
    act = cv.shapes(inst, "Activ")
    active = act[0]
    for b in act[1:]:
        active = active + b
    if len(stripes) != ng + 1:
        raise FlowError(f"{name}: expected {ng + 1} Metal1 stripes, found {len(stripes)}")
    yp = max(f.top for f in fingers)
    bar = box(fingers[0].left, yp - _BAR_BELOW, fingers[-1].right, yp + _BAR_ABOVE)
    cv.rect("GatPoly", bar)
    yc = yp + _GATE_CNT_Y
    _contact_row(cv, bar.left, bar.right, yc, 0.12)
    m1h = rule("Cnt_a") / 2 + 0.05
    gate_m1 = cv.rect("Metal1", box(bar.left - gate_ext, yc - m1h, bar.right + gate_ext, yc + m1h))
    mos = Mos(name, inst, active, stripes, bar, gate_m1)
    mos.pins.append(Pin(g, "Metal1", gate_m1))

    wf = w / ng
    half = 0.145  # half width of a 1-column via_stack pad
    if wf >= BUS_MIN_FINGER:
        y0, y1 = stripes[0].bottom, stripes[0].top
        mid = (y0 + y1) / 2
        gap = metal_rule("Metal2", "b") / 2 + 0.05
        spans = {s: (y0 + 0.3, mid - gap), d: (mid + gap, y1 - 0.3)} if s != d else {s: (y0 + 0.3, y1 - 0.3)}
        pitch = rule("V1_a") + rule("V1_b")
        for net, (b0, b1) in spans.items():
            rows = max(1, min(8, int((b1 - b0 - 0.1 + rule("V1_b")) // pitch)))
            xs = []
            for i, st in enumerate(stripes):
                if (s if i % 2 == 0 else d) != net:
                    continue
                cx = st.center().x
                xs.append(cx)
                cv.via_stack("Metal1", "Metal2", cx, (b0 + b1) / 2, rows=rows)
            bus = cv.rect("Metal2", box(min(xs) - half, b0, max(xs) + half, b1))
            mos.pins.append(Pin(net, "Metal2", bus))
            mos.metal2.append((net, bus))
    else:
        for i, st in enumerate(stripes):
            net = s if i % 2 == 0 else d
            c = st.center()
            cv.via_stack("Metal1", "Metal2", c.x, c.y)
            cv.rect("Metal1", box(c.x - 0.23, c.y - 0.105, c.x + 0.23, c.y + 0.105))  # M1 min area
            pad = cv.rect("Metal2", box(c.x - 0.26, c.y - half, c.x + 0.26, c.y + half))
            mos.pins.append(Pin(net, "Metal2", pad))
            mos.metal2.append((net, pad))
    return mos


def join_gates(cv: Canvas, a: Mos, b: Mos) -> None:
    """Bridge the gate bars (poly and Metal1) of two neighbours in one row."""
    left, right = (a, b) if a.gate_poly.left < b.gate_poly.left else (b, a)
    p, m = left.gate_poly, left.gate_m1
    cv.rect("GatPoly", box(p.right, p.bottom, right.gate_poly.left, p.top))
    cv.rect("Metal1", box(m.right, m.bottom, right.gate_m1.left, m.top))


# ----------------------------------------------------------------------------
# guard rings drawn from layers
# ----------------------------------------------------------------------------
def guard_ring(cv: Canvas, kind: str, inner: db.DBox, width: float = 0.6) -> list[db.DBox]:
    """Contacted substrate (kind 'ptap', p+ with pSD) or well (kind 'ntap', n+)
    ring whose inner edge is `inner`.  Returns the Metal1 sides (bottom, top,
    left, right).  The caller draws the NWell around an ntap ring."""
    x0, y0, x1, y1 = inner.left - width, inner.bottom - width, inner.right + width, inner.top + width
    sides = [box(x0, y0, x1, y0 + width), box(x0, y1 - width, x1, y1),
             box(x0, y0, x0 + width, y1), box(x1 - width, y0, x1, y1)]
    for b in sides:
        cv.rect("Activ", b)
        cv.rect("Metal1", b)
    if kind == "ptap":
        e = 0.2  # pSD enclosure of the p+ ring, inside and outside
        for b in sides:
            cv.rect("pSD", box(b.left - e, b.bottom - e, b.right + e, b.top + e))
    elif kind != "ntap":
        raise FlowError(f"guard ring kind {kind!r}: use 'ptap' or 'ntap'")
    a, s = rule("Cnt_a"), rule("Cnt_b") + 0.02
    # contacts: full rows on bottom/top, columns between them on the sides
    for b in sides[:2]:
        _contact_row(cv, b.left, b.right, b.center().y, 0.15)
    for b in sides[2:]:
        yb0, yb1 = y0 + width + s, y1 - width - s
        n = max(1, int((yb1 - yb0 - a) // (a + s)) + 1)
        span = n * a + (n - 1) * s
        start = (yb0 + yb1 - span) / 2
        cx = snap(b.center().x - a / 2)
        for i in range(n):
            cy = snap(start + i * (a + s))
            cv.rect("Cont", box(cx, cy, cx + a, cy + a))
    return sides


# ----------------------------------------------------------------------------
# router: one Metal4 track per net, Metal3 straps from every pin
# ----------------------------------------------------------------------------
class Router:
    """Connects pins net by net: a horizontal Metal4 track per net (placed near
    the mean height of its pins, clear of other tracks) and a vertical Metal3
    strap from each pin to it, with the kit's via stacks at both ends.  Every
    Metal2/3/4 shape it draws is checked against what it knows (the known
    Metal2 of the devices plus its own shapes) with `space` clearance."""

    STRAP_W = 0.30
    TRACK_W = 0.60
    PAD_M2 = (0.60, 0.29)  # extra Metal2 on a Metal1->Metal3 stack: min area

    def __init__(self, cv: Canvas, space: float = 0.25) -> None:
        self.cv = cv
        self.space = space
        self.known: dict[str, list[tuple[str, db.DBox]]] = {"Metal2": [], "Metal3": [], "Metal4": []}
        self.pins: dict[str, list[Pin]] = {}
        self.tracks: dict[str, db.DBox] = {}
        self.track_w: dict[str, float] = {}

    def block(self, metal: str, net: str, b: db.DBox) -> None:
        self.known[metal].append((net, b))

    def add(self, pins: Iterable[Pin]) -> None:
        for p in pins:
            self.pins.setdefault(p.net, []).append(p)

    def free(self, metal: str, net: str, b: db.DBox) -> bool:
        return not any(too_close(b, o, self.space, n == net) for n, o in self.known[metal])

    # -- tracks ---------------------------------------------------------------
    def _place_track(self, net: str, pins: Sequence[Pin], width: float) -> db.DBox:
        x0 = min(p.box.left for p in pins) - 0.5
        x1 = max(p.box.right for p in pins) + 0.5
        want = sum(p.box.center().y for p in pins) / len(pins)
        for k in range(0, 40000):
            dy = (k + 1) // 2 * GRID * 10 * (1 if k % 2 else -1)
            b = box(x0, want + dy - width / 2, x1, want + dy + width / 2)
            if all(not too_close(b, o, self.space + 0.2, False) for _, o in self.known["Metal4"]):
                self.known["Metal4"].append((net, b))
                return b
        raise FlowError(f"router: no room for the Metal4 track of {net}")

    # -- straps ---------------------------------------------------------------
    def _strap(self, pin: Pin, track: db.DBox, target: float) -> bool:
        half = max(self.STRAP_W / 2, 0.145)
        lo, hi = pin.box.left + 0.145, pin.box.right - 0.145
        if hi < lo:
            lo = hi = pin.box.center().x
        yp, yt = pin.box.center().y, track.center().y
        lo, hi = max(lo, track.left + 0.3), min(hi, track.right - 0.3)
        cands = sorted({snap(min(hi, max(lo, target + s * k * GRID)))
                        for k in range(0, int((hi - lo) / GRID) + 2) for s in (1, -1)},
                       key=lambda v: abs(v - target))
        for x in cands:
            y0, y1 = min(yp, yt) - 0.15, max(yp, yt) + 0.15
            if y1 - y0 < 0.6:  # Metal3 minimum area
                y0, y1 = (y0 + y1) / 2 - 0.3, (y0 + y1) / 2 + 0.3
            strap = box(x - half, y0, x + half, y1)
            if not self.free("Metal3", "", strap):  # no merging: via spacing
                continue
            pad2 = None
            if pin.metal == "Metal1":
                w, h = self.PAD_M2
                pad2 = box(x - w / 2, yp - h / 2, x + w / 2, yp + h / 2)
                if not self.free("Metal2", pin.net, pad2):
                    continue
            self.cv.rect("Metal3", strap)
            self.known["Metal3"].append((pin.net, strap))
            if pin.metal == "Metal1":
                self.cv.via_stack("Metal1", "Metal3", x, yp)
                self.cv.rect("Metal2", pad2)
                self.known["Metal2"].append((pin.net, pad2))
            elif pin.metal == "Metal2":
                self.cv.via_stack("Metal2", "Metal3", x, yp)
            else:
                raise FlowError(f"router: pins on {pin.metal} are not supported")
            self.cv.via_stack("Metal3", "Metal4", x, yt)
            self._xs.setdefault(pin.net, []).append(x)
            return True
        return False

    def route(self, widths: dict[str, float] | None = None, order: Sequence[str] = ()) -> dict[str, db.DBox]:
        """Route every net with two or more pins (or a named width: a pin net).
        Returns the drawn Metal4 track of each net."""
        widths = widths or {}
        self._xs: dict[str, list[float]] = {}
        nets = list(order) + sorted(n for n in self.pins if n not in order)
        reserved = {}
        for net in nets:
            pins = self.pins.get(net, [])
            if len(pins) < 2 and net not in widths:
                continue
            reserved[net] = self._place_track(net, pins, widths.get(net, self.TRACK_W))
        jobs = []
        for net, track in reserved.items():
            for p in self.pins[net]:
                n = 1 + int(p.box.width() // 12.0)
                for k in range(n):
                    target = p.box.left + (k + 0.5) * p.box.width() / n
                    jobs.append((p.box.width() / n, net, p, target))
        jobs.sort(key=lambda j: j[0])
        for _, net, p, target in jobs:
            if not self._strap(p, reserved[net], target):
                raise FlowError(f"router: no free strap column for {net} pin at {p.box}")
        for net, res in reserved.items():
            xs = self._xs[net]
            t = box(min(xs) - 0.3, res.bottom, max(xs) + 0.3, res.top)
            self.cv.rect("Metal4", t)
            self.tracks[net] = t
        return self.tracks


# ----------------------------------------------------------------------------
# via arrays filling a box (added for the dco block; additive)
# ----------------------------------------------------------------------------
_CUT_OF = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2",
           ("Metal3", "Metal4"): "Via3", ("Metal4", "Metal5"): "Via4",
           ("Metal5", "TopMetal1"): "TopVia1", ("TopMetal1", "TopMetal2"): "TopVia2"}


def _cut_rules(cut: str) -> tuple[float, float, float]:
    """(size, space, enclosure by both metals) of one via layer, from the kit rules;
    the array spacing (V*_b1) and the end-cap enclosure (*_c1) are used everywhere
    so that any array size and direction is legal."""
    if cut == "Via1":
        return rule("V1_a"), rule("V1_b1"), rule("V1_c1") + 0.01
    if cut in ("Via2", "Via3", "Via4"):
        return rule("Vn_a"), rule("Vn_b1"), rule("Vn_c1") + 0.01
    if cut == "TopVia1":
        return rule("TV1_a"), rule("TV1_b"), max(rule("TV1_c"), rule("TV1_d"))
    if cut == "TopVia2":
        return rule("TV2_a"), rule("TV2_b"), max(rule("TV2_c"), rule("TV2_d"))
    raise FlowError(f"no via layer {cut}")


def cut_array(cv: Canvas, cut: str, b: db.DBox) -> int:
    """As many cuts of one via layer as fit inside box b with the enclosure of
    both metals kept (the metals themselves are not drawn).  Returns the count."""
    a, s, e = _cut_rules(cut)
    w, h = b.width() - 2 * e, b.height() - 2 * e
    nx, ny = int((w + s + 1e-6) // (a + s)), int((h + s + 1e-6) // (a + s))
    if nx < 1 or ny < 1:
        raise FlowError(f"{cut}: box {b} too small for one cut")
    x0 = snap(b.center().x - (nx * a + (nx - 1) * s) / 2)
    y0 = snap(b.center().y - (ny * a + (ny - 1) * s) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * (a + s)), snap(y0 + j * (a + s))
            cv.rect(cut, box(x, y, x + a, y + a))
    return nx * ny


def via_fill(cv: Canvas, bottom: str, top: str, b: db.DBox) -> db.DBox:
    """A via stack from metal `bottom` to metal `top` filling box b: the box on
    every metal in between and full cut arrays between each pair.  TopMetal1/2
    pads are grown about the centre to their minimum width.  Returns b."""
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i1 <= i0:
        raise FlowError(f"via_fill: {bottom} is not below {top}")
    mins = {"TopMetal1": rule("TM1_a"), "TopMetal2": rule("TM2_a")}
    c = b.center()
    for m in METALS[i0:i1 + 1]:
        mw = mins.get(m, 0.0)
        hw, hh = max(b.width(), mw) / 2, max(b.height(), mw) / 2
        cv.rect(m, box(c.x - hw, c.y - hh, c.x + hw, c.y + hh))
    for lo, hi in zip(METALS[i0:i1], METALS[i0 + 1:i1 + 1]):
        cut_array(cv, _CUT_OF[(lo, hi)], b)
    return b


# ------------------------------------------------------------------- script entry
def script_main(block: str, build, faults: Sequence[str], scope: dict, flags: Sequence[str] = ()) -> None:
    """Entry point shared by every block's layout script.  `build(fault, **flags)` returns the
    Canvas.  Run either as `klayout -zz -r <script> -rd out=... [-rd fault=...] [-rd flag=1]`
    (the flow's way: the -rd values arrive as the script's globals, `scope`) or as
    `python <script> [--out] [--fault] [--flag]`; imported, it does nothing."""
    import argparse
    from bospur.env import run_main

    def draw(out: str | None, fault: str | None, opts: dict[str, bool]) -> int:
        cv = build(fault or None, **opts)
        path = cv.write(out or f"build/{block}/layout/{block}.gds")
        bb = cv.top.dbbox()
        extra = "".join(f" ({k.replace('_', ' ')})" for k, v in opts.items() if v)
        print(f"{block} layout{' with fault ' + fault if fault else ''}{extra}: {path} "
              f"bbox ({bb.left:.3f}, {bb.bottom:.3f}; {bb.right:.3f}, {bb.top:.3f}) um, "
              f"{bb.width():.2f} x {bb.height():.2f} um")
        return 0

    if hasattr(db, "Application"):  # the klayout binary, not the pip module
        opts = {f: str(scope.get(f, "")) not in ("", "0", "false", "False") for f in flags}
        run_main(lambda: draw(scope.get("out"), scope.get("fault"), opts))
    elif scope.get("__name__") == "__main__":
        ap = argparse.ArgumentParser(description=(scope.get("__doc__") or block).split("\n")[0])
        ap.add_argument("--out", default=f"build/{block}/layout/{block}.gds")
        ap.add_argument("--fault", choices=list(faults))
        for f in flags:
            ap.add_argument("--" + f.replace("_", "-"), action="store_true")
        a = ap.parse_args()
        run_main(lambda: draw(a.out, a.fault, {f: getattr(a, f) for f in flags}))
