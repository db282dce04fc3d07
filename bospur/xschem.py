"""xschem in batch: simulation and LVS netlists, symbols, and schematic drafting.

A block's truth is its xschem schematic `blocks/<b>/xschem/<b>.sch`.  From it
we derive, never by hand:
  * the simulation subcircuit (X lines, kit subcircuits)    -> netlist()
  * the LVS netlist (M/R/C/Q lines, the symbols' lvs_format) -> netlist(lvs=True)
"""
from __future__ import annotations

import fcntl
import os
import re
import subprocess
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

from .env import BUILD, FlowError, kit_path, tool


def _rcfile() -> Path:
    return kit_path("libs.tech", "xschem", "xschemrc")


@contextmanager
def _one_at_a_time():
    """xschem's first run in a fresh HOME creates ~/.xschem and writes its xschemrc and
    recent_files there, unguarded.  With the blocks run side by side, a CI run with an empty
    HOME lost the DCO's netlist at 0 s ("xschem could not netlist dco.sch", no message),
    while bias, started the same instant, went on; two first runs at once are the likely
    cause (12 tries to reproduce it did not).  A run takes under a second: runs take turns."""
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / ".xschem.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def netlist(sch: Path, out: Path, *, lvs: bool = False, subckt: bool = True) -> Path:
    """Netlist `sch` into `out` (a .spice/.cdl file); returns out.

    lvs=True uses each symbol's lvs_format (CDL element lines the kit's LVS
    reader understands); subckt=True wraps the top level as a .subckt.
    """
    out.parent.mkdir(parents=True, exist_ok=True)
    tcl = []
    if subckt:
        tcl.append("set top_is_subckt 1")
    if lvs:
        tcl.append("set lvs_netlist 1")
    cmd = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(_rcfile()),
           "-o", str(out.parent), "-N", out.name]
    if tcl:
        cmd += ["--tcl", "; ".join(tcl)]
    cmd.append(str(sch))
    env = dict(os.environ)
    env.setdefault("DISPLAY", "")
    with _one_at_a_time():
        res = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=sch.parent)
    if res.returncode != 0 or not out.is_file():
        raise FlowError(f"xschem could not netlist {sch.name}: {res.stderr.strip()[-300:]}")
    text = out.read_text()
    if "**** end_element" in text and "ERROR" in text.upper() and "error" in res.stderr.lower():
        raise FlowError(f"xschem reported errors netlisting {sch.name}")
    return out


def make_symbol(sch: Path) -> Path:
    """(Re)build the symbol of a schematic from its ipin/opin/iopin ports."""
    sym = sch.with_suffix(".sym")
    if sym.exists():
        sym.unlink()  # xschem asks in a dialog before overwriting
    cmd = [tool("xschem"), "-x", "-q", "--rcfile", str(_rcfile()),
           "--command", f"make_symbol {sch}", str(sch)]
    with _one_at_a_time():
        subprocess.run(cmd, capture_output=True, text=True, cwd=sch.parent)
    if not sym.is_file():
        raise FlowError(f"xschem did not write the symbol {sym}")
    return sym


# --------------------------------------------------------------------------
# Drafting: a labelled schematic from a device list.  Each device symbol is
# placed on a grid and every pin gets a net label, so connectivity is
# explicit and the drawing stays readable in the editor.
# --------------------------------------------------------------------------
def _sym_file(sym: str, extra_dirs: list[Path]) -> Path:
    dirs = [kit_path("libs.tech", "xschem"), Path(tool("xschem")).resolve().parent.parent
            / "share" / "xschem" / "xschem_library" / "devices", *extra_dirs]
    for d in dirs:
        if (d / sym).is_file():
            return d / sym
    raise FlowError(f"symbol {sym} not found")


_PIN_RE = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", re.M)


def sym_pins(sym: str, extra_dirs: list[Path] = ()) -> dict[str, tuple[float, float]]:
    """Pin name -> pin centre, read from the symbol file itself."""
    text = _sym_file(sym, list(extra_dirs)).read_text()
    return {m.group(5): ((float(m.group(1)) + float(m.group(3))) / 2,
                         (float(m.group(2)) + float(m.group(4))) / 2)
            for m in _PIN_RE.finditer(text)}


PORT_SYM = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


@dataclass
class Dev:
    name: str
    sym: str
    pins: dict[str, str]
    props: dict[str, str] = field(default_factory=dict)


# kit devices for the draft scripts (blocks/<b>/draft/draft_<b>.py): the kit's xschem symbols
# with their sizes in um; the body of a MOS is VSS (nmos) or VDD (pmos) unless given
KIT_NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
KIT_PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
KIT_CMIM = "sg13g2_pr/cap_cmim.sym"


def um(x: float) -> str:
    return f"{x:g}u"


def nmos(name: str, d: str, g: str, s: str, w: float, l: float, ng: int = 1, m: int = 1, b: str = "VSS") -> Dev:
    return Dev(name, KIT_NMOS, {"D": d, "G": g, "S": s, "B": b},
               {"w": um(w), "l": um(l), "ng": ng, "m": m, "model": "sg13_lv_nmos", "spiceprefix": "X"})


def pmos(name: str, d: str, g: str, s: str, w: float, l: float, ng: int = 1, m: int = 1, b: str = "VDD") -> Dev:
    return Dev(name, KIT_PMOS, {"D": d, "G": g, "S": s, "B": b},
               {"w": um(w), "l": um(l), "ng": ng, "m": m, "model": "sg13_lv_pmos", "spiceprefix": "X"})


def cmim(name: str, a: str, b: str, w: float, l: float | None = None, m: int = 1) -> Dev:
    return Dev(name, KIT_CMIM, {"c0": a, "c1": b},
               {"model": "cap_cmim", "w": um(w), "l": um(l or w), "m": m, "spiceprefix": "X"})


def draft(path: Path, devices: list[Dev], ports: list[tuple[str, str]],
          notes: str = "", cols: int = 6, code: dict[str, str] | None = None,
          sym_dirs: list[Path] = ()) -> Path:
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    if notes:
        esc = notes.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
        lines.append(f"T {{{esc}}} 0 -260 0 0 0.3 0.3 {{}}")
    for i, (net, direction) in enumerate(ports):
        x, y = -200, i * 40
        lines.append(f"C {{{PORT_SYM[direction]}}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")
    for i, d in enumerate(devices):
        x0, y0 = 200 + (i % cols) * 260, (i // cols) * 220
        pinpos = sym_pins(d.sym, [path.parent, *sym_dirs])
        props = " ".join(f"{k}={_q(v)}" for k, v in d.props.items())
        lines.append(f"C {{{d.sym}}} {x0} {y0} 0 0 {{name={d.name} {props}}}")
        for pin, net in d.pins.items():
            dx, dy = pinpos[pin]
            flip = 1 if dx < 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x0 + dx} {y0 + dy} 0 {flip} "
                         f"{{name=l_{d.name}_{pin} sig_type=std_logic lab={net}}}")
    for j, (name, text) in enumerate((code or {}).items()):
        esc = text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')
        lines.append(f'C {{code_shown.sym}} {200 + j * 700} {(len(devices) // cols + 2) * 220} 0 0 '
                     f'{{name={name} only_toplevel=false value="{esc}"}}')
    path.write_text("\n".join(lines) + "\n")
    return path


def _q(v) -> str:
    v = str(v).replace("{", "\\{").replace("}", "\\}")
    if any(c in v for c in " ="):
        return '"' + v.replace('"', '\\"') + '"'
    return v


_SUBCKT_RE = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


def subckt_pins(netlist_text: str, name: str) -> list[str]:
    # SPICE continuation lines ("+ ...") belong to the line above: a long pin list wraps
    netlist_text = re.sub(r"\n\+", " ", netlist_text)
    for m in _SUBCKT_RE.finditer(netlist_text):
        if m.group(1).lower() == name.lower():
            return [p for p in m.group(2).split() if "=" not in p]
    raise FlowError(f"no .subckt {name} in netlist")
