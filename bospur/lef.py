"""The LEF view of a block: Magic's abstract, finished from the GDS, and held against it.

Magic (`lef write -hide -pinonly`) writes the pins and obstructions, but three things in
its output are not what the GDS says, and are set here in Python after it writes:

* SIZE and ORIGIN: Magic sizes the macro by the layers it reads into its own database,
  which leaves out GDS layers it derives rather than reads (bias: the pSD implant 70 nm
  below the lowest metal).  The GDS top cell's bounding box is the truth and is set here.
  Why not a prBoundary (189/0) in the layouts, which Magic's IHP tech reads as the cell's
  fixed box: every block's layout script would have to draw it and keep it on the true
  bounding box; one line here gives the exact box for every block.
* the spiral's keep-out: on the top metals Magic's obstruction of the DCO's octagonal
  inductor covers the triangle outside each left chamfer and leaves the triangle inside it
  open (3,989 um^2 of TopMetal1, 424 um^2 of TopMetal2), room for a router to run top metal
  beside the spiral.  Every routing metal gets a RECT over the bounding box of each kit
  inductor's marker (IND.drawing, 27/0): a plain rectangle every router reads the same way.
* DIRECTION and USE: Magic knows neither.  They come from the schematic: the direction
  of each pin of blocks/<b>/xschem/<b>.sym (the symbol the schematic is netlisted with),
  the use from the type of the pin in the CACE datasheet (power: POWER, ground: GROUND,
  any other SIGNAL, the LEF default, written out so that no pin is left to a tool's guess);
  the two sources must agree on the direction or the block is refused.

`problems` holds a LEF against the GDS and the pin table; every check is one a router or a
placer would otherwise find the hard way.  Coordinates are compared in integer nanometres
(the GDS database unit; LEF writes three decimals).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import yaml

from .env import FlowError, block_dir

# routing metals, bottom to top (kit layer names, the names Magic writes in the LEF)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}                  # xschem
CACE_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}       # CACE
USES = {"power": "POWER", "ground": "GROUND"}   # any other CACE type: SIGNAL


@dataclass(frozen=True)
class PinSpec:
    direction: str   # INPUT | OUTPUT | INOUT
    use: str         # POWER | GROUND | SIGNAL


@dataclass
class LefPin:
    direction: str | None = None
    use: str | None = None
    ports: dict[str, kdb.Region] = field(default_factory=dict)   # layer -> shapes (nm)


@dataclass
class Macro:
    name: str
    origin: tuple[int, int] | None = None     # nm
    size: tuple[int, int] | None = None       # nm
    pins: dict[str, LefPin] = field(default_factory=dict)
    obs: dict[str, kdb.Region] = field(default_factory=dict)

    def box(self) -> kdb.Box | None:
        """The macro's outline in the coordinates of its shapes."""
        if self.origin is None or self.size is None:
            return None
        x0, y0 = -self.origin[0], -self.origin[1]
        return kdb.Box(x0, y0, x0 + self.size[0], y0 + self.size[1])


def _nm(token: str) -> int:
    return round(float(token) * 1000)


def read(text: str) -> dict[str, Macro]:
    """The macros of a LEF text: box, pins (direction, use, port shapes), obstructions.
    A token reader for the statements a macro abstract uses; others are skipped."""
    tokens = re.sub(r"#[^\n]*", "", text).split()
    macros: dict[str, Macro] = {}
    macro: Macro | None = None
    pin: str | None = None
    section = ""           # "port" | "obs" | ""
    layer = ""
    i = 0
    while i < len(tokens):
        t = tokens[i]
        if t == "MACRO":
            macro = macros[tokens[i + 1]] = Macro(tokens[i + 1])
            i += 2
        elif t == "PIN" and macro is not None:
            pin = tokens[i + 1]
            macro.pins[pin] = LefPin()
            i += 2
        elif t in ("PORT", "OBS") and macro is not None:
            section, layer = t.lower(), ""
            i += 1
        elif t == "END":
            nxt = tokens[i + 1] if i + 1 < len(tokens) else ""
            if section:                                   # PORT ... END, OBS ... END
                section = ""
                i += 1
            elif pin is not None and nxt == pin:
                pin = None
                i += 2
            elif macro is not None and nxt == macro.name:
                macro = None
                i += 2
            else:                                         # END LIBRARY, END UNITS ...
                i += 2
        else:
            try:
                j = tokens.index(";", i)
            except ValueError:
                j = len(tokens)
            stmt, i = tokens[i:j], j + 1
            if macro is None:
                continue
            _statement(macro, pin, section, stmt, layer)
            if stmt[0] == "LAYER" and len(stmt) > 1:
                layer = stmt[1]
    return macros


def _statement(macro: Macro, pin: str | None, section: str, stmt: list[str], layer: str) -> None:
    key = stmt[0]
    if key == "ORIGIN" and len(stmt) >= 3 and pin is None:
        macro.origin = (_nm(stmt[1]), _nm(stmt[2]))
    elif key == "SIZE" and len(stmt) >= 4 and pin is None:
        macro.size = (_nm(stmt[1]), _nm(stmt[3]))
    elif key == "DIRECTION" and pin is not None and not section:
        macro.pins[pin].direction = stmt[1]
    elif key == "USE" and pin is not None and not section:
        macro.pins[pin].use = stmt[1]
    elif key in ("RECT", "POLYGON") and section and layer:
        nums = [_nm(v) for v in stmt[1:] if re.fullmatch(r"-?[\d.]+", v)]
        if key == "RECT" and "MASK" in stmt:
            nums = nums[1:]                          # RECT MASK n x1 y1 x2 y2
        if key == "RECT":
            shape = kdb.Polygon(kdb.Box(*nums[:4]))
        else:
            shape = kdb.Polygon([kdb.Point(nums[k], nums[k + 1]) for k in range(0, len(nums) - 1, 2)])
        target = macro.pins[pin].ports if section == "port" else macro.obs
        target.setdefault(layer, kdb.Region()).insert(shape)


# ------------------------------------------------------------------ the GDS side
@dataclass
class GdsFacts:
    box: kdb.Box                                       # top cell bounding box (nm)
    labels: dict[str, list[tuple[str, kdb.Point]]]     # pin text -> (metal, position)
    keep_out: kdb.Region                               # IND marker, flattened and merged


def _label_layers() -> dict[tuple[int, int], str]:
    """(layer, datatype) of each metal's pin and text purposes -> metal name, from the kit's
    layer table (Metal3.pin 30/2, Metal3.text 30/25 -> Metal3)."""
    from .layout import layer
    return {layer(m, purpose): m for m in METALS for purpose in ("pin", "text")}


def gds_facts(gds: Path, top: str) -> GdsFacts:
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise FlowError(f"{gds.name} has no top cell {top}")
    if abs(ly.dbu - 0.001) > 1e-9:
        raise FlowError(f"{gds.name}: database unit {ly.dbu} um, the LEF check works in 1 nm")
    from .layout import layer
    label_layers = _label_layers()
    keep_out_layer = layer("IND")     # the kit inductor's marker: its keep-out
    labels: dict[str, list[tuple[str, kdb.Point]]] = {}
    keep_out = kdb.Region()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key == keep_out_layer:
            keep_out.insert(kdb.Region(cell.begin_shapes_rec(li)))
        # a pin's label: text on the pin (xx/2) or text (xx/25) purpose of a metal, in the
        # top cell itself (labels inside a device PCell, such as the inductor's LA/LB, are
        # the device's, not the block's)
        if key in label_layers:
            for s in cell.shapes(li).each(kdb.Shapes.STexts):
                labels.setdefault(s.text_string, []).append((label_layers[key], s.text_pos))
    return GdsFacts(cell.bbox(), labels, keep_out.merged())


# ------------------------------------------------------------------ pin table
def _bus(name: str) -> list[str]:
    """CACE bus notation C[3:0] -> C3 C2 C1 C0; a plain name -> itself."""
    m = re.fullmatch(r"(.+)\[(\d+):(\d+)\]", name)
    if not m:
        return [name]
    hi, lo = int(m[2]), int(m[3])
    step = -1 if hi >= lo else 1
    return [f"{m[1]}{k}" for k in range(hi, lo + step, step)]


def pin_table(block: str, pins: list[str]) -> dict[str, PinSpec]:
    """DIRECTION from the block's xschem symbol, USE from its CACE datasheet's pin types.
    FlowError when a pin is missing from either or the two disagree on its direction."""
    d = block_dir(block)
    sym = (d / "xschem" / f"{block}.sym").read_text()
    sym_dir = {}
    for attrs in re.findall(r"^B 5 [^{]*\{([^}]*)\}", sym, re.M):   # pin boxes of the symbol
        kv = dict(re.findall(r"(\w+)=(\S+)", attrs))
        if "name" in kv:
            sym_dir[kv["name"]] = kv.get("dir", "")
    ds = yaml.safe_load((d / "cace" / f"{block}.yaml").read_text()).get("pins") or {}
    cace = {n: v for name, v in ds.items() for n in _bus(name)}
    out: dict[str, PinSpec] = {}
    for p in pins:
        if p not in sym_dir or sym_dir[p] not in DIRECTIONS:
            raise FlowError(f"{block}: pin {p} has no direction (in/out/inout) in {block}.sym")
        if p not in cace:
            raise FlowError(f"{block}: pin {p} is not in the CACE datasheet's pins")
        direction = DIRECTIONS[sym_dir[p]]
        if CACE_DIRECTIONS.get(cace[p].get("direction")) != direction:
            raise FlowError(f"{block}: pin {p} is {sym_dir[p]} in {block}.sym but "
                            f"{cace[p].get('direction')} in the CACE datasheet")
        out[p] = PinSpec(direction, USES.get(cace[p].get("type"), "SIGNAL"))
    return out


# ------------------------------------------------------------------ finishing Magic's LEF
def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def order_pins(text: str, top: str, order: list[str]) -> str:
    """The PIN statements of MACRO `top` in `order` (the block's port order, block.yaml pins;
    Magic writes them in its own order), each moved whole; everything else in place.  Pins not
    in `order` keep their relative order after those that are (the check names them)."""
    head = re.search(rf"^\s*MACRO\s+{re.escape(top)}\s*\n", text, re.M)
    if not head:
        raise FlowError(f"the LEF has no MACRO {top}")
    blocks = list(re.finditer(r"^[ \t]*PIN[ \t]+(\S+)[ \t]*\n.*?^[ \t]*END[ \t]+\1[ \t]*\n", text[head.end():], re.M | re.S))
    if not blocks:
        return text
    start, end = head.end() + blocks[0].start(), head.end() + blocks[-1].end()
    between = text[start:end]
    for b in blocks:                       # the pins must be one run, nothing between them
        between = between.replace(b.group(0), "", 1)
    if between.strip():
        raise FlowError(f"the LEF of {top} has statements between its PIN blocks; not reordered")
    rank = {p: k for k, p in enumerate(order)}
    ordered = sorted(blocks, key=lambda b: (rank.get(b.group(1), len(order)), blocks.index(b)))
    return text[:start] + "".join(b.group(0) for b in ordered) + text[end:]


def finish(text: str, gds: Path, top: str, pins: dict[str, PinSpec]) -> str:
    """Magic's LEF with SIZE/ORIGIN from the GDS box, DIRECTION and USE on every pin of the
    table (Magic's own USE lines replaced), the PIN statements in the table's order (the
    block's port order: bospur.ports holds every view to it), and the keep-out of each
    inductor obstructed on every routing metal."""
    text = order_pins(text, top, list(pins))
    facts = gds_facts(gds, top)
    b = facts.box
    text, n = re.subn(r"^(\s*)ORIGIN\s+\S+\s+\S+\s*;", rf"\g<1>ORIGIN {_um(-b.left)} {_um(-b.bottom)} ;", text, flags=re.M)
    text, m = re.subn(r"^(\s*)SIZE\s+\S+\s+BY\s+\S+\s*;", rf"\g<1>SIZE {_um(b.width())} BY {_um(b.height())} ;", text, flags=re.M)
    if n != 1 or m != 1:
        raise FlowError(f"Magic's LEF of {top} has {n} ORIGIN and {m} SIZE statements, not one each")
    for name, spec in pins.items():
        head = re.search(rf"^(\s*)PIN {re.escape(name)}\s*\n", text, re.M)
        if not head:
            raise FlowError(f"Magic's LEF of {top} lacks pin {name}")
        end = re.search(rf"^\s*END {re.escape(name)}\s*$", text[head.end():], re.M)
        body = re.sub(r"^\s*(DIRECTION|USE)\s+\S+\s*;\s*\n", "", text[head.end():head.end() + end.start()], flags=re.M)
        ind = head[1] + "  "
        text = (text[:head.end()] + f"{ind}DIRECTION {spec.direction} ;\n{ind}USE {spec.use} ;\n"
                + body + text[head.end() + end.start():])
    if not facts.keep_out.is_empty():
        rects = "".join(f"      LAYER {metal} ;\n" + "".join(
            f"        RECT {_um(p.bbox().left)} {_um(p.bbox().bottom)} {_um(p.bbox().right)} {_um(p.bbox().top)} ;\n"
            for p in facts.keep_out.each()) for metal in METALS)
        if re.search(r"^\s*OBS\s*$", text, re.M):
            text = re.sub(r"^(\s*OBS\s*\n)", lambda mo: mo[1] + rects, text, count=1, flags=re.M)
        else:
            text = re.sub(rf"^(\s*END {re.escape(top)}\s*\n)", lambda mo: "  OBS\n" + rects + "  END\n" + mo[1],
                          text, count=1, flags=re.M)
    return text


# ------------------------------------------------------------------ the check
def problems(lef_path: Path, gds: Path, top: str, pins: dict[str, PinSpec]) -> list[str]:
    """The LEF held against the GDS it abstracts and the schematic's pin table:
    - SIZE and ORIGIN equal to the top cell's bounding box, every shape inside it;
    - every pin of the table present, with a PORT shape on each metal its label sits on in
      the GDS (pin xx/2 or text xx/25 in the top cell) and one of its labels inside a port
      shape of its layer; no pin the table lacks;
    - DIRECTION and USE of every pin as the table says;
    - the OBS of every routing metal covering the keep-out of each kit inductor (IND marker).
    Empty list: they agree."""
    text = lef_path.read_text() if lef_path.is_file() else ""
    if not text:
        return [f"no LEF {lef_path.name}"]
    macro = read(text).get(top)
    if macro is None:
        return [f"{lef_path.name} has no MACRO {top}"]
    facts = gds_facts(gds, top)
    out = []
    box = macro.box()
    if box is None:
        return ["LEF has no SIZE or ORIGIN"]
    if box != facts.box:
        out.append("LEF box x0 %.3f y0 %.3f %.3f x %.3f um, GDS %.3f %.3f %.3f x %.3f um" % (
            box.left / 1e3, box.bottom / 1e3, box.width() / 1e3, box.height() / 1e3,
            facts.box.left / 1e3, facts.box.bottom / 1e3, facts.box.width() / 1e3, facts.box.height() / 1e3))
    outline = kdb.Region(box)
    shapes = [(f"pin {p}", layer, r) for p, lp in macro.pins.items() for layer, r in lp.ports.items()]
    shapes += [("OBS", layer, r) for layer, r in macro.obs.items()]
    for what, layer, region in shapes:
        if not (region - outline).is_empty():
            out.append(f"{what} has {layer} shapes outside the macro box")
    for name, spec in pins.items():
        lp = macro.pins.get(name)
        if lp is None:
            out.append(f"pin {name} missing from the LEF")
            continue
        if not lp.ports:
            out.append(f"pin {name} has no port shape in the LEF")
        labels = facts.labels.get(name, [])
        if not labels:
            out.append(f"pin {name} has no label on a metal pin/text layer in the GDS")
        off_layer = sorted({la for la, _ in labels} - set(lp.ports))
        for layer in off_layer:
            out.append(f"pin {name}: label on {layer} in the GDS, LEF port on "
                       f"{', '.join(sorted(lp.ports)) or 'no layer'}")
        # on the right layers, the port must also be where the pin is (a label on its edge counts)
        if labels and not off_layer and not any(poly.inside(pt) for la, pt in labels
                                                for poly in lp.ports[la].each()):
            out.append(f"pin {name}: no LEF port shape lies on any of its GDS labels")
        if lp.direction != spec.direction:
            out.append(f"pin {name} DIRECTION {lp.direction or 'missing'}, the schematic says {spec.direction}")
        if lp.use != spec.use:
            out.append(f"pin {name} USE {lp.use or 'missing'}, the schematic says {spec.use}")
    for name in sorted(set(macro.pins) - set(pins)):
        out.append(f"pin {name} in the LEF is not a pin of the block")
    if not facts.keep_out.is_empty():
        for metal in METALS:
            hole = facts.keep_out - macro.obs.get(metal, kdb.Region())
            if not hole.is_empty():
                hb = hole.bbox()
                out.append(f"OBS {metal} leaves {hole.area() / 1e6:.2f} um^2 of the inductor keep-out open "
                           f"(within {hb.left / 1e3:.3f} {hb.bottom / 1e3:.3f} {hb.right / 1e3:.3f} {hb.top / 1e3:.3f})")
    return out
