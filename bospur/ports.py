"""One port list per block: the same names in the same order in each of its five views.

A block is instanced by position: every bench writes `xdut vddc 0 iref outp ...` against the
`.subckt` line xschem writes, an integrator writes the same line against the symbol, the LEF or
the Verilog-A model.  Two ports swapped in one view (`R1 R0` where the others have `R0 R1`)
drive each pin from the other's source, and the kit's LVS cannot see it (it matches ports by
name: a `.subckt dco` line with R0 and R1 swapped matches, issue 31).  So the port lists are
held against each other here, by name and by position:

* block.yaml `pins` (what the flow reads; the reference the others are named against);
* the symbol `xschem/<b>.sym`: its pin boxes (`B 5 ... {name=...}`) in file order, the order
  xschem writes an instance's `@pinlist` and the `.subckt` line in (sim_pinnumber, where a pin
  has one, comes first, as in xschem);
* the LEF `<b>.lef`: the PIN statements of MACRO <top> in file order (bospur.lef.finish writes
  them in block.yaml's order; a pin's name moved to another pin's geometry shows as a swap);
* the schematic netlist: the `.subckt <top>` line xschem writes (simulation and LVS netlists);
* the Verilog-A model `model/<b>.va`: `module <top>(...)` - the block's own name too, so that a
  netlist can instance the model where the block goes.

`problems` returns one line per view that differs (empty: they agree).
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from .env import FlowError, block_dir
from .xschem import subckt_pins

REFERENCE = "block.yaml"


def from_block_yaml(path: Path) -> list[str]:
    cfg = yaml.safe_load(path.read_text()) or {}
    pins = cfg.get("pins")
    if not isinstance(pins, list) or not pins:
        raise FlowError(f"{path.name} has no pins list")
    return [str(p) for p in pins]


def from_symbol(path: Path) -> list[str]:
    """Pin names of an xschem symbol in the order xschem netlists them: the pin boxes (layer 5)
    in file order; pins with a sim_pinnumber sorted by it ahead of the rest (xschem's rule)."""
    pins = []
    for k, attrs in enumerate(re.findall(r"^B 5 [^{]*\{([^}]*)\}", path.read_text(), re.M)):
        kv = dict(re.findall(r"(\w+)=(\S+)", attrs))
        if "name" in kv:
            num = kv.get("sim_pinnumber")
            pins.append((0 if num is not None else 1, float(num) if num is not None else 0.0, k, kv["name"]))
    if not pins:
        raise FlowError(f"{path.name} has no pin boxes (B 5 ... {{name=...}})")
    return [p[3] for p in sorted(pins)]


def from_lef_text(text: str, macro: str, name: str = "the LEF") -> list[str]:
    """PIN names of MACRO `macro` in file order."""
    text = re.sub(r"#[^\n]*", "", text)
    m = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    if not m:
        raise FlowError(f"{name} has no MACRO {macro}")
    pins = re.findall(r"^\s*PIN\s+(\S+)\s*$", m.group(1), re.M)
    if not pins:
        raise FlowError(f"{name}: MACRO {macro} has no PIN")
    return pins


def from_lef(path: Path, macro: str) -> list[str]:
    return from_lef_text(path.read_text(), macro, path.name)


def from_netlist(path: Path, cell: str) -> list[str]:
    """Ports of `.subckt <cell>` (continuation lines joined, parameters dropped)."""
    try:
        return subckt_pins(path.read_text(), cell)
    except FlowError:
        raise FlowError(f"{path.name} has no .subckt {cell}") from None


def from_model(path: Path, module: str) -> list[str]:
    """Ports of `module <module>(...)` in a Verilog-A file; FlowError naming the modules it
    has when none is called `module` (the model must carry the block's name)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    found = re.findall(r"\bmodule\s+(\w+)\s*(\(([^)]*)\))?\s*;", text)
    for name, _, ports in found:
        if name == module:
            return [p for p in re.split(r"[\s,]+", ports) if p]
    raise FlowError(f"{path.name} has no module {module} (modules: {', '.join(n for n, _, _ in found) or 'none'})")


def describe(ref: list[str], got: list[str]) -> str:
    """'' when equal, else what differs: names missing or extra, or the stretch out of order."""
    if got == ref:
        return ""
    missing = [p for p in ref if p not in got]
    extra = [p for p in got if p not in ref]
    dup = sorted({p for p in got if got.count(p) > 1})
    parts = []
    if missing:
        parts.append("lacks " + " ".join(missing))
    if extra:
        parts.append("has " + " ".join(extra) + f" that {REFERENCE} lacks")
    if dup:
        parts.append("repeats " + " ".join(dup))
    if not parts:       # the same names in another order: the stretch that differs
        i = next(k for k in range(len(ref)) if ref[k] != got[k])
        j = max(k for k in range(len(ref)) if ref[k] != got[k])
        parts.append(f"has {' '.join(got[i:j + 1])} at ports {i + 1}-{j + 1} where {REFERENCE} has "
                     f"{' '.join(ref[i:j + 1])}")
    return "; ".join(parts)


def compare(views: dict[str, list[str] | str]) -> list[str]:
    """One line per view that differs from block.yaml's list.  A view given as a string is
    one that could not be read (the string says why)."""
    ref = views[REFERENCE]
    if isinstance(ref, str):
        return [f"{REFERENCE}: {ref}"]
    out = []
    for name, got in views.items():
        if name == REFERENCE:
            continue
        why = got if isinstance(got, str) else describe(ref, got)
        if why:
            out.append(f"{name}: {why}")
    return out


def view_files(block: str) -> dict[str, Path]:
    d = block_dir(block)
    return {REFERENCE: d / "block.yaml", "symbol": d / "xschem" / f"{block}.sym",
            "LEF": d / f"{block}.lef", "model": d / "model" / f"{block}.va"}


def read_views(files: dict[str, Path], top: str) -> dict[str, list[str] | str]:
    """The port list of each view file (block.yaml, symbol, LEF, model, and any number of
    netlists named 'netlist...'), or why it could not be read."""
    readers = {REFERENCE: from_block_yaml, "symbol": from_symbol,
               "LEF": lambda p: from_lef(p, top), "model": lambda p: from_model(p, top)}
    out: dict[str, list[str] | str] = {}
    for name, path in files.items():
        reader = readers.get(name) or (lambda p: from_netlist(p, top))
        if not path.is_file():
            out[name] = f"no {path.name}"
            continue
        try:
            out[name] = reader(path)
        except FlowError as exc:
            out[name] = str(exc)
    return out


def problems(block: str, netlists: dict[str, Path], files: dict[str, Path] | None = None) -> list[str]:
    """The block's five views held against each other (`netlists`: name -> netlist file, e.g.
    the simulation netlist and the LVS CDL xschem wrote; `files` overrides a view's file)."""
    f = {**view_files(block), **(files or {})}
    top = (yaml.safe_load(f[REFERENCE].read_text()) or {}).get("top", block) if f[REFERENCE].is_file() else block
    return compare(read_views({**f, **netlists}, top))
