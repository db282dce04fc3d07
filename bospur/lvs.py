"""The kit's KLayout LVS on one GDS against the block's CDL netlist.

run_lvs.py exits 0 even when LVS fails, so the verdict is read from the
.lvsdb, whole: every circuit pair must be a Match, every net, device and pin
must pair up as a Match (MatchWithWarning -- a device whose W, L or other
parameter differs, a net matched only ambiguously -- fails and is named), and the
comparison's log must hold no error or warning.  The log
matters on its own: the kit's strict port check (KLayout's flag_missing_ports)
writes a port mismatch only there, under a circuit pair that still says Match.

KLayout 0.30's Python API reads the pairs but not the cross-reference's log
entries (NetlistCrossReference has no each_log_entry; LayoutVsSchematic's is the
extraction log), so those are read from the file's `xref` section, whose form
KLayout documents in dbLayoutVsSchematicFormatDefs.h:
    xref(circuit(<a> <b> [status] log(entry(<level> description(<text>))) xref(...)))
in short keys Z(X(a b 1 L(M(E B('...'))) Z(...))), levels I/W/E.

Run mode: the flow runs the kit deck in deep (hierarchical) mode.  The kit's
default flat mode cannot pass a block whose pins sit on a kit inductor3: the
PCell's own IND text labels LA/LB/LC, which the deck needs to find the inductor's
ports, name the flattened net too ('LA,OUTP'), and the port check then fails
'LA,OUTP' vs. 'OUTP' (measured on the DCO and on the spiral's standalone cell;
with the labels stripped the deck extracts no inductor at all).  In deep mode the
labels stay inside the PCell's cell and the top net keeps the block's name.
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .env import FlowError, fresh_run_dir, kit_path

MODES = ("deep", "flat")


@dataclass(frozen=True)
class Verdict:
    """One LVS comparison read back: `reason` is "match" or "mismatch: ..." (the text the
    sign-off records); `nets` the names of the layout and schematic nets and pins the
    mismatch involves (a layout net joined from several labels counts under each name),
    `devices` the unpaired or mismatching devices, `log` the error and warning entries."""
    match: bool
    reason: str
    nets: tuple[str, ...] = ()
    devices: tuple[str, ...] = ()
    log: tuple[str, ...] = field(default=())

    def __str__(self) -> str:
        return self.reason


def run(gds: Path, cdl: Path, top: str, run_dir: Path, mode: str = "deep") -> Verdict:
    if mode not in MODES:
        raise FlowError(f"LVS run mode {mode!r} (known: {', '.join(MODES)})")
    fresh_run_dir(gds, run_dir, "LVS")
    deck = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    cmd = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={run_dir}", f"--run_mode={mode}"]
    res = subprocess.run(cmd, capture_output=True, text=True)
    (run_dir / "run_lvs.stdout").write_text(res.stdout + res.stderr)
    dbs = list(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise FlowError(f"LVS on {gds.name} wrote no database (exit {res.returncode}); see {run_dir}/run_lvs.stdout")
    return verdict(dbs[0])


# ---------------------------------------------------------------- the xref log
_TOKEN = re.compile(r"""\s+|,|\#[^\n]*|'(?:\\.|[^'\\])*'|"(?:\\.|[^"\\])*"|\(|\)|[^\s(),'"\#]+""")
_LEVELS = {"E": "error", "error": "error", "W": "warning", "warning": "warning",
           "I": "info", "info": "info"}


def _unquote(tok: str) -> str:
    if tok[:1] in ("'", '"'):
        return re.sub(r"\\(.)", r"\1", tok[1:-1])
    return tok


def _xref_tree(text: str) -> list | None:
    """The file's top-level xref section as nested lists [key, child, ...] (children are
    words, unquoted strings or nodes); None when the file has none."""
    stack: list[list] = []
    depth = 0           # parenthesis depth in the file
    pending = None      # a word that may open a node
    root = None
    for m in _TOKEN.finditer(text):
        tok = m.group(0)
        if tok[0].isspace() or tok == "," or tok[0] == "#":
            continue
        if tok == "(":
            depth += 1
            if stack or (depth == 1 and pending in ("Z", "xref")):
                node = [pending]
                if stack:
                    stack[-1].append(node)
                stack.append(node)
            pending = None
            continue
        if pending is not None and stack:
            stack[-1].append(_unquote(pending))
        pending = None
        if tok == ")":
            depth -= 1
            if stack:
                node = stack.pop()
                if not stack:
                    root = node
                    break
            continue
        pending = tok
    return root


def xref_log(lvsdb: Path) -> list[tuple[str, str, str]]:
    """(circuit pair, level, message) of every log entry of the cross-reference."""
    tree = _xref_tree(Path(lvsdb).read_text(errors="replace"))
    out = []
    for circ in (c for c in (tree or [])[1:] if isinstance(c, list) and c[0] in ("X", "circuit")):
        names = [c for c in circ[1:3] if isinstance(c, str)]
        pair = " vs. ".join(names) or "?"
        for log in (c for c in circ[1:] if isinstance(c, list) and c[0] in ("L", "log")):
            for entry in (e for e in log[1:] if isinstance(e, list) and e[0] in ("M", "entry")):
                level = next((_LEVELS[w] for w in entry[1:] if isinstance(w, str) and w in _LEVELS), "error")
                msg = next((" ".join(str(x) for x in d[1:]) for d in entry[1:]
                            if isinstance(d, list) and d[0] in ("B", "description")), "")
                out.append((pair, level, msg))
    return out


# KLayout's flag_missing_ports message (dbLayoutVsSchematic.cc): the layout net's name, then
# the schematic's; a layout net with several labels is named by all of them joined by ","
_PORT_MISMATCH = re.compile(r"Port mismatch '([^']*)' vs\. '([^']*)'")


def _names(*names: str | None) -> list[str]:
    return [n for name in names if name for n in name.split(",") if n]


def _parameter_diff(layout_dev, schematic_dev) -> str:
    """' (W 400 vs. 399.75)': the primary parameters (those the comparer holds) in which two
    paired devices differ, layout first."""
    if layout_dev is None or schematic_dev is None:
        return ""
    out = []
    for d in (d for d in layout_dev.device_class().parameter_definitions() if d.is_primary):
        a, b = layout_dev.parameter(d.name), schematic_dev.parameter(d.name)
        if abs(a - b) > 1e-9 * max(abs(a), abs(b), 1e-12):
            out.append(f"{d.name} {a:.6g} vs. {b:.6g}")
    return f" ({', '.join(out)})" if out else ""


# ----------------------------------------------------------------- the verdict
def verdict(lvsdb: Path) -> Verdict:
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    # only Match pairs up: MatchWithWarning is KLayout's status for a device whose parameters
    # differ (a W or L one grid step off: the issue 31 damage) and for a net matched only by an
    # ambiguity guess; both fail, the device or net named
    good = (kdb.NetlistCrossReference.Match,)
    problems: list[str] = []
    nets: list[str] = []
    devices: list[str] = []
    log: list[str] = []
    xref = lvs.xref()
    if xref is None:
        return Verdict(False, "mismatch: no cross-reference (comparison did not run)")
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        problems.append("no circuit pair compared")
    for cp in pairs:
        name = (cp.first() or cp.second()).name
        if cp.status() != kdb.NetlistCrossReference.Match:
            problems.append(f"circuit {name}: {cp.status()}")
        for kind, it in (("net", xref.each_net_pair(cp)), ("device", xref.each_device_pair(cp)),
                         ("pin", xref.each_pin_pair(cp))):
            for p in it:
                if p.status() in good:
                    continue
                a = p.first().expanded_name() if p.first() else None
                b = p.second().expanded_name() if p.second() else None
                diff = _parameter_diff(p.first(), p.second()) if kind == "device" else ""
                problems.append(f"{kind} {a or '(none)'}<->{b or '(none)'}: {p.status()}{diff}")
                (devices if kind == "device" else nets).extend(_names(a, b) if kind != "device" else
                                                               [n for n in (a, b) if n])
    # a device pair that differs first: its entry names the parameter (a W one step off leaves
    # its nets mismatching too, which say less)
    problems.sort(key=lambda t: not t.startswith("device "))
    # the comparison's log: an error or a warning fails the verdict; info entries do not
    for pair, level, msg in xref_log(lvsdb):
        if level == "info":
            continue
        log.append(f"{level} in {pair}: {msg}")
        m = _PORT_MISMATCH.search(msg)
        if m:
            nets.extend(_names(m.group(1), m.group(2)))
    problems[:0] = log   # the log first: it is what the pairs alone would hide
    # the extraction's own log (device extraction errors), which the API does read
    for e in lvs.each_log_entry():
        if e.severity in (kdb.LogEntryData.Error, kdb.LogEntryData.Warning):
            sev = "error" if e.severity == kdb.LogEntryData.Error else "warning"
            entry = f"extraction {sev}: {e.message}"
            log.append(entry)
            problems.insert(0, entry)
    schematic = lvs.reference
    circuits = list(schematic.each_circuit()) if schematic is not None else []
    if not circuits:
        problems.append("no schematic netlist read")
    for c in circuits:
        # a circuit with neither devices nor subcircuits is a black box: nothing was compared
        if not list(c.each_device()) and not list(c.each_subcircuit()):
            problems.append(f"black box {c.name} in the schematic")
    if not problems:
        return Verdict(True, "match")
    nets, devices = list(dict.fromkeys(nets)), list(dict.fromkeys(devices))
    # the names first (what a reader and the planted-fault check look for), then the entries
    head = ([f"nets {' '.join(nets)}"] if nets else []) + ([f"devices {' '.join(devices)}"] if devices else [])
    reason = f"mismatch: {'; '.join(head + problems[:3])}" + (
        f" (+{len(problems) - 3} more)" if len(problems) > 3 else "")
    return Verdict(False, reason, tuple(nets), tuple(devices), tuple(log))
