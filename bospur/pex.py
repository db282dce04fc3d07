"""Parasitic extraction with klayout-pex (kpex, 2.5D analytical engine): wiring R and C with
every kit device kept as a kit model instance.

kpex lives in its own Python 3.12 venv (.venv-kpex).  It runs in `--mode RC` with
`--blackbox true`: MOS, resistors and cap_cmim stay kit instances with their drawn sizes
(so the kit's corners and mismatch still apply post-layout), and the wiring becomes a
resistor network with the coupling capacitances on its nodes.  Devices kpex cannot extract
with resistance (the kit inductor: no device mapping; npn13G2: no tech layer for the emitter
window) are drawn in the extraction view as their terminal stubs, each terminal a labelled
port `<instance>_<terminal>` (bospur.layout.Canvas.device); `wrap` puts the schematic's own
instance back on those ports.

The extracted netlist is renamed `<cell>_pex` and wrapped in a `.subckt <cell>` with the
schematic's pin order, so every bench runs unchanged on the schematic or on the extracted
view.  Its nodes keep kpex's names: `OUTP` (the net), `OUTP.$12.Metal2` (a node of its
resistor network), `$30` (an unlabelled net), `Q1A_E` (a stub's port).  `audit` holds the result against the schematic (see its docstring).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

from .env import ROOT, FlowError, kit_path
from .xschem import subckt_pins

KPEX = Path(os.environ.get("BOSPUR_KPEX", ROOT / ".venv-kpex" / "bin" / "kpex"))
KPEX_PYTHON = KPEX.parent / "python"
KPEX_RUN = Path(__file__).with_name("kpex_run.py")   # kpex with its summary computed once


def extract(gds: Path, cdl: Path, cell: str, run_dir: Path, *, mode: str = "RC",
            reduce: str = "ticer", tau: str = "0.1p", max_degree: int | None = None) -> Path:
    """Run kpex; returns the netlist it wrote (the reduced one when `reduce` is not none)."""
    if not KPEX.is_file():
        raise FlowError(f"kpex not installed at {KPEX} (run make venv-kpex)")
    if max_degree is not None and (isinstance(max_degree, bool) or not isinstance(max_degree, int)
                                   or max_degree < 1):
        raise FlowError(f"pex reduce max_degree must be a count >= 1 (got {max_degree!r})")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [str(KPEX_PYTHON), str(KPEX_RUN), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
           "--cell", cell, "--2.5D", "--mode", mode, "--blackbox", "true", "--out-dir", str(run_dir),
           "--tool-version-checks", "warn", "--threads", "1", "--log-level", "info"]
    if mode != "CC":
        cmd += ["--reduce", reduce, "--reduce-tau", tau]
        if max_degree is not None:
            cmd += ["--reduce-max-degree", str(max_degree)]
    res = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, OMP_THREAD_LIMIT="1"))
    (run_dir / "kpex.stdout").write_text(res.stdout + res.stderr)
    want = "*_k25d_pex_netlist_reduced.spice" if mode != "CC" and reduce != "none" else "*_k25d_pex_netlist.spice"
    nets = sorted(run_dir.rglob(want))
    if res.returncode != 0 or not nets:
        tail = [ln.strip() for ln in (res.stdout + res.stderr).splitlines() if "ERROR" in ln][:1]
        raise FlowError(f"kpex failed on {cell} (exit {res.returncode}){': ' + tail[0] if tail else ''}; "
                        f"see {run_dir}/kpex.stdout")
    return nets[-1]


# ----------------------------------------------------------------- netlist text
# kit subcircuits that take an `m` multiplier (npn13G2 takes only Nx: never merged)
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RES = {"rhigh", "rppd", "rsil"}
MERGEABLE = MOS | RES | {"cap_cmim"}
_SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


def _join_continuations(text: str) -> str:
    return re.sub(r"\n\+", " ", text)


def _split(line: str) -> tuple[str, list[str], str, dict[str, str]]:
    """An X line as (name, nodes, model, params)."""
    f = line.split()
    words = [w for w in f[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in f[1:] if "=" in w)
    return f[0], words[:-1], (words[-1] if words else ""), params


def _drain_first(model: str, nodes: list[str], params: dict[str, str], by) -> tuple[list[str], dict[str, str]]:
    """A MOS with drain and source swapped is the same device: order them so that by(drain) <=
    by(source), and as/ad, ps/pd with them (by: the node itself, or its net)."""
    if model in MOS and by(nodes[2]) < by(nodes[0]):
        return [nodes[2], nodes[1], nodes[0]] + nodes[3:], {_SWAP.get(k, k): v for k, v in params.items()}
    return nodes, params


def merge_parallel(text: str) -> tuple[str, int, int]:
    """Exact netlist reduction: devices of one kit model with the same terminal nodes and the
    same parameters are one device with m = their count (a MOS with drain and source swapped,
    and as/ad, ps/pd with them, is the same device).  Parallel identical devices carry
    identical currents.  Returns (text, devices before, after)."""
    text = _join_continuations(text)
    out, groups, order = [], {}, []
    before = 0
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0][:1] not in "xX":
            out.append(ln)
            continue
        name, nodes, model, params = _split(ln)
        if model not in MERGEABLE:
            out.append(ln)
            continue
        before += 1
        mult = float(params.pop("m", "1"))
        nodes, params = _drain_first(model, nodes, params, str)
        key = (model, tuple(nodes), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = [name, 0.0]
            order.append(key)
            out.append(("__DEV__", key))
        groups[key][1] += mult
    lines = []
    for ln in out:
        if isinstance(ln, tuple):
            model, nodes, params = ln[1]
            name, m = groups[ln[1]]
            ps = " ".join(f"{k}={v}" for k, v in params)
            lines.append(f"{name} {' '.join(nodes)} {model} {ps} m={m:g}")
        else:
            lines.append(ln)
    return "\n".join(lines) + "\n", before, len(order)


def _union_find():
    """(parent, find): a union-find over node names; join with parent[find(a)] = find(b)."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    return parent, find


def _net_of(node: str) -> str:
    """The net a kpex node belongs to: `OUTP.$12.Metal2` -> OUTP, `\\$30.P2.nSD` -> $30."""
    return _unescape(node).split(".", 1)[0]


def merge_fingers(text: str) -> tuple[str, int, int]:
    """Approximate reduction (block.yaml pex.reduce.fingers): the fingers and unit cells of one
    kit model and size whose terminals lie on the same nets become one device with m = their
    count, and the nodes each terminal of theirs sat on become one node (as/ad/ps/pd
    averaged, so the drawn junction totals stay).  The wiring from those nodes on is kept:
    the group's current still enters its net through every finger's own contacts, in
    parallel.  What the merge assumes is what a multi-finger device model assumes anyway:
    every finger sees the same terminal voltages.  (Merging onto one finger's nodes instead
    pushed all of the DCO tail's current through one finger's contacts: -13 % core current.)
    The extraction keeps each finger on nodes of its own (the DCO: 554 devices against the
    schematic's 120; its transient benches ran 5 to 10 times slower).  Its cost is measured,
    not assumed: `make signoff` reruns a bench point without it (reduction_check).
    Returns (text, devices before, after)."""
    text = _join_continuations(text)
    lines = text.splitlines()
    parent, find = _union_find()

    devs, groups, order = {}, {}, []
    for i, ln in enumerate(lines):
        f = ln.split()
        if not f or f[0][:1] not in "xX":
            continue
        name, nodes, model, params = _split(ln)
        if model not in MERGEABLE:
            continue
        mult = float(params.pop("m", "1"))
        nodes, params = _drain_first(model, nodes, params, _net_of)
        nets = [_net_of(n) for n in nodes]
        geo = {k: _si(params.pop(k)) for k in ("as", "ad", "ps", "pd") if k in params}
        key = (model, tuple(nets), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "params": params, "m": 0.0, "geo": {}, "line": i}
            order.append(key)
        g = groups[key]
        g["m"] += mult
        for k, v in geo.items():
            g["geo"][k] = g["geo"].get(k, 0.0) + v * mult
        for a, b in zip(g["nodes"], nodes):        # terminal by terminal: one node
            if _net_of(a) == _net_of(b):
                parent[find(b)] = find(a)
        devs[i] = key
    first = {g["line"]: k for k, g in groups.items()}
    out = []
    for i, ln in enumerate(lines):
        if i in devs:
            if i in first:
                g = groups[first[i]]
                geo = " ".join(f"{k}={v / g['m']:.6g}" for k, v in sorted(g["geo"].items()))
                ps = " ".join(f"{k}={v}" for k, v in sorted(g["params"].items()))
                out.append(" ".join(w for w in (g["name"], *(find(n) for n in g["nodes"]), first[i][0], ps, geo,
                                                 f"m={g['m']:g}") if w))
            continue
        f = ln.split()
        if not f or f[0].startswith(("*", ".")) or f[0][:1] not in "xXrRcC":
            out.append(ln)
        elif f[0][:1] in "xX":
            name, nodes, model, params = _split(ln)
            out.append(" ".join([name, *(find(n) for n in nodes), model, *(f"{k}={v}" for k, v in params.items())]))
        else:
            a, b = find(f[1]), find(f[2])
            if a != b:                             # inside one merged node: nothing
                out.append(" ".join([f[0], a, b, *f[3:]]))
    return "\n".join(out) + "\n", len(devs), len(groups)


def lump_small_caps(text: str, c_min: float) -> tuple[str, dict]:
    """Approximate reduction (block.yaml pex.reduce.lump_c): the coupling capacitors below
    c_min (farad) between one pair of nets become one capacitor between a node of each net
    (the node named after the net where the reduced netlist still has it).  The total
    capacitance between every pair of nets stays exactly; what is lost is where along the
    wires those small pieces sit.  kpex splits the coupling over the nodes of the resistor
    networks: 70 % of its capacitors are under 0.01 fF (the DCO: 21,106 of 29,278, 31 fF of
    1.72 pF), and each one is a matrix entry that ngspice factors at every time step.
    Returns (text, stats)."""
    text = _join_continuations(text)
    lines = text.splitlines()
    rep: dict[str, str] = {}
    for ln in lines:
        f = ln.split()
        if not f or f[0][:1] not in "xXrRcC":
            continue
        nodes = _split(ln)[1] if f[0][:1] in "xX" else f[1:3]
        for n in nodes:
            net = _net_of(n)
            if _unescape(n) == net or net not in rep:
                rep[net] = n
    lumped: dict[tuple[str, str], float] = defaultdict(float)
    out, n_small, c_small = [], 0, 0.0
    for ln in lines:
        f = ln.split()
        if f and f[0][:1] in "cC" and len(f) == 4:
            c = _si(f[3])
            if c < c_min:
                a, b = rep[_net_of(f[1])], rep[_net_of(f[2])]
                n_small += 1
                c_small += c
                if a != b:
                    lumped[(min(a, b), max(a, b))] += c
                continue
        out.append(ln)
    at = next(i for i, ln in enumerate(out) if ln.lower().startswith(".ends"))
    out[at:at] = [f"Clump_{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted(lumped.items()))]
    return "\n".join(out) + "\n", {"c_min_fF": c_min * 1e15, "small_caps": n_small,
                                   "small_total_fF": round(c_small * 1e15, 3), "lumped_into": len(lumped)}


def _unescape(node: str) -> str:
    """kpex writes a leading `$` as `\\$` (a bare one would start an ngspice comment)."""
    return node.replace("\\$", "$")


def subckt_terminals(model: str, search: list[Path]) -> list[str]:
    """Terminal names of a subcircuit, read from its `.subckt` line in the kit's ngspice models
    or the project's own files (spiral_pi)."""
    pat = re.compile(r"(?im)^\.subckt\s+" + re.escape(model) + r"\s+([^\n]*)")
    for root in search:
        files = [root] if root.is_file() else sorted(root.rglob("*.lib")) + sorted(root.rglob("*.spice"))
        for f in files:
            m = pat.search(f.read_text(errors="replace"))
            if m:
                return [w for w in m.group(1).split() if "=" not in w]
    raise FlowError(f"no .subckt {model} found (looked in {', '.join(str(s) for s in search)})")


def stubbed_instances(schematic_spice: Path, models: list[str]) -> list[str]:
    """The schematic's instances of the given models (block.yaml `pex.stub`), by name."""
    out = []
    for ln in _join_continuations(schematic_spice.read_text()).splitlines():
        if ln.split()[:1] and ln[:1] in "xX":
            name, _, model, _ = _split(ln)
            if model in models:
                out.append(name[1:])
    return out


def reinsert(schematic_spice: Path, cell: str, stub: list[str], ports: list[str]) -> list[str]:
    """The schematic's own lines of the stubbed instances, each terminal on the port the
    extraction view labelled `<instance>_<terminal>` (`<instance>_<n>_<terminal>` for unit n
    of an instance with m > 1, each unit then a line of its own with m=1); a terminal without
    such a port (the HBT's substrate) stays on its schematic net, which must then be a pin of
    the block."""
    sch = _join_continuations(schematic_spice.read_text())
    pins = subckt_pins(sch, cell)
    search = [kit_path("libs.tech", "ngspice", "models"), ROOT / "blocks"]
    portset = {p.lower(): p for p in ports}
    out = []
    for inst in stub:
        line = next((ln for ln in sch.splitlines() if ln.split()[:1] and ln.split()[0].upper() == f"X{inst}".upper()), None)
        if line is None:
            raise FlowError(f"stub {inst}: the schematic netlist of {cell} has no such instance")
        name, nodes, model, params = _split(line)
        terms = subckt_terminals(model, search)
        if len(terms) != len(nodes):
            raise FlowError(f"{inst}: {len(nodes)} nodes, but {model} has terminals {terms}")
        m = int(round(_si(params.get("m", "1"))))
        units = [inst] if m == 1 else [f"{inst}_{k}" for k in range(1, m + 1)]
        for unit in units:
            new = []
            for t, n in zip(terms, nodes):
                port = portset.get(f"{unit}_{t}".lower())
                if port is None and n not in pins:
                    raise FlowError(f"stub {unit}: terminal {t} (net {n}) has no port {unit}_{t} in the extracted "
                                    f"netlist; label it in the layout's extraction view")
                new.append(port or n)
            ps = {**params, "m": "1"} if m > 1 else params
            out.append(" ".join([f"X{unit}", *new, model, *(f"{k}={v}" for k, v in ps.items())]))
    return out


def wrap(pex_netlist: Path, cell: str, schematic_spice: Path, out: Path, stub: list[str] = (),
         note: str = "", fingers: bool = False, lump_c: float | None = None) -> Path:
    """The extracted subcircuit `<cell>_pex` (parallel identical devices merged exactly, or with
    `fingers` the fingers of a group merged, see merge_fingers; with `lump_c` the coupling
    capacitors below it lumped per pair of nets, see lump_small_caps) inside `.subckt <cell>`
    with the schematic's pins, and the stubbed instances put back on their ports."""
    merge = merge_fingers if fingers else merge_parallel
    text, before, after = merge(pex_netlist.read_text())
    lumped = ""
    if lump_c:
        text, st = lump_small_caps(text, lump_c)
        lumped = (f"* {st['small_caps']} coupling capacitors under {st['c_min_fF']:g} fF ({st['small_total_fF']:g} fF "
                  f"in all) lumped into {st['lumped_into']}, one per pair of nets")
    text = re.sub(r"(?im)^(\.subckt\s+)" + re.escape(cell) + r"(\s)", r"\g<1>" + cell + r"_pex\2", text)
    text = re.sub(r"(?im)^(\.ends\s+)" + re.escape(cell) + r"\s*$", r"\g<1>" + cell + "_pex", text)
    pex_pins = subckt_pins(text, cell + "_pex")
    sch_pins = subckt_pins(schematic_spice.read_text(), cell)
    missing = [p for p in sch_pins if p not in pex_pins]
    if missing:
        raise FlowError(f"extracted {cell} lacks pins {missing} (pins must be labelled in the layout)")
    add = reinsert(schematic_spice, cell, list(stub), pex_pins) if stub else []
    lines = [f"* {cell}: extracted view (kpex 2.5D{', ' + note if note else ''}) wrapped with the schematic's pin order;",
             f"* {before} kit devices extracted, {after} after merging "
             f"{'the fingers of a group on the same nets' if fingers else 'parallel identical ones'} (m)",
             *([lumped] if lumped else []),
             "* thousands of R and C: ngspice's KLU sparse solver, measured 3x faster than its default",
             "* on the bias start-up bench (t90 the same to 6 digits); the schematic benches keep the default",
             ".options klu",
             text.strip(), "",
             f".subckt {cell} {' '.join(sch_pins)}",
             f"Xpex {' '.join(pex_pins)} {cell}_pex",
             *(["* drawn as terminal stubs in the extraction view; the schematic's instance on their ports:"]
               if add else []),
             *add,
             f".ends {cell}", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


# ------------------------------------------------------------------------ audit
def _si(v: str) -> float:
    """A SPICE number with an SI suffix (8u, 0.13u, 1e-06, 6.53k)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?", v.strip().lower())
    if not m:
        raise FlowError(f"not a number: {v!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def inventory(text: str) -> dict[tuple, float]:
    """The kit devices of a netlist, counted by model and size: MOS by (model, L) -> total W
    (um, W x m; ng splits W into fingers and changes nothing); cap_cmim, resistors by (model,
    w, l) -> count (m); npn13G2 by (model, Nx) -> count; any other subcircuit by model ->
    count.  Plain R and C elements are parasitics and not counted here."""
    inv: dict[tuple, float] = defaultdict(float)
    for ln in _join_continuations(text).splitlines():
        f = ln.split()
        if not f or f[0][:1] not in "xX":
            continue
        name, nodes, model, params = _split(ln)
        if model.endswith("_pex"):
            continue
        m = _si(params.get("m", "1"))
        if model in MOS:
            inv[(model, "l", round(_si(params["l"]) * 1e6, 4))] += _si(params["w"]) * 1e6 * m
        elif model in RES or model == "cap_cmim":
            inv[(model, round(_si(params["w"]) * 1e6, 4), round(_si(params["l"]) * 1e6, 4))] += m
        elif model.startswith("npn"):
            inv[(model, "Nx", int(_si(params.get("Nx", "1"))))] += m
        else:
            inv[(model,)] += m
    return dict(inv)


def wiring_elements(text: str) -> list[tuple[int, str, str, str]]:
    """The plain R and C elements of a netlist, the parasitics kpex writes: (line index in
    text.splitlines(), "R" or "C", node a, node b), nodes unescaped (`\\$30` -> `$30`).  Every
    tool that reads or edits the wiring goes through this one reading of the lines."""
    out = []
    for i, ln in enumerate(text.splitlines()):
        f = ln.split()
        if f and f[0][:1] in "rRcC" and len(f) >= 4:
            out.append((i, f[0][:1].upper(), _unescape(f[1]), _unescape(f[2])))
    return out


def resistor_networks(text: str):
    """find(node) -> the root naming the resistor network the node lies on: the network of a
    net is one connected group of plain R elements (devices never join two of them), so two
    nodes of one net's wiring have the same root.  A node on no resistor is its own root."""
    parent, find = _union_find()
    for _, kind, a, b in wiring_elements(text):
        if kind == "R":
            parent[find(a)] = find(b)
    return find


def resistor_nets(text: str) -> dict[str, int]:
    """Resistors per net: the resistor network of a net is one connected group of plain R
    elements, and kpex names one of its nodes after the net; returns net -> resistor count."""
    find = resistor_networks(text)
    count: dict[str, int] = defaultdict(int)
    nodes = set()
    for _, kind, a, b in wiring_elements(text):
        if kind == "R":
            count[find(a)] += 1
            nodes.update((a, b))
    # a net's own node (or a port) has no dot; an internal node of its network has
    return {node: count.get(find(node), 0) for node in nodes if "." not in node}


def audit(pex_spice: Path, schematic_spice: Path, critical: list[str]) -> list[str]:
    """Problems of an extracted view against its schematic (empty: it is honest):
    - every schematic device is there as a kit instance of the same model and size, counted
      by type (a cap_cmim that became a plain C, a MOS of another width, a lost HBT fail);
    - no device the schematic does not have;
    - each net named `critical` in block.yaml carries wiring resistance."""
    problems = []
    sch = inventory(schematic_spice.read_text())
    ext_text = pex_spice.read_text()
    ext = inventory(ext_text)
    for key in sorted(set(sch) | set(ext), key=str):
        a, b = sch.get(key, 0.0), ext.get(key, 0.0)
        if abs(a - b) > 1e-6 * max(abs(a), abs(b), 1.0):
            what = " ".join(f"{k:g}" if isinstance(k, float) else str(k) for k in key)
            problems.append(f"{what}: schematic {a:g}, extracted {b:g}")
    nres = resistor_nets(ext_text)
    for net in critical:
        if nres.get(net, 0) == 0:
            problems.append(f"critical net {net} carries no wiring resistance")
    return problems
