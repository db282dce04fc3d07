"""Every least or greatest value a bench computes inside ngspice, tested (issue 38).

The benches reduce inside ngspice: the tuning staircase's smallest swing and largest current over
its segments, the pushing calibration's smaller swing of its two supplies, its settling spread, its
bracket and its result (the code of smallest |K|), the swing of every window (meas max / min), the
start-up's crossings (meas ... rise=1 / RISE=LAST).  Each such piece of control code sits between
comment lines that declare what it computes (blocks/dco/draft/benches.py `reduction`; the bias
templates by hand):

    * reduce: swing_diff = least sws[j] over j in 0..31
    * reduce: i_core = greatest ics[j] over j in 0..31
    <the code>
    * reduce end

A declaration (its expressions are Python, the code's vectors indexed as in ngspice):
    OUT = [VALUE at] [2nd|3rd] least|greatest KEY over VAR in A..B|(E1, E2) [where COND] [else DEFAULT]
    OUT = least|greatest of (E1, E2, ...)          (sequential: a later line sees an earlier OUT)
    OUT = least|greatest WAVE over time from A [to B]             (meas max / min; to: the run's end)
    OUT = least|greatest time where WAVE rises|falls through LEVEL    (meas when ... rise=1 / LAST)

The gates, on the templates as committed (what CACE runs), no simulation of a block:
 1. every marked block runs in batch ngspice on a one-resistor deck: its inputs preset with unequal
    values (ascending, descending, extremes in the middle, seeded draws; what lies outside the
    declared range set to values that would win), its outputs echoed and held to the declaration
    evaluated here.  The inputs must show the reduction in both orders (its winner at different
    places) and unequal (the other sense gives another value), or the gate itself fails;
 2. a declared output the spec judges (bospur.spec; through FEEDS where a bench reduces before it
    reports) with a `min` limit is reduced to the least, with a `max` to the greatest; every other
    declared output is named in INTERNAL with what it is;
 3. a running-extreme idiom (an `if a < b` whose branch copies a compared operand, meas
    max / min / pp / *_at, rise|fall|cross=LAST, vecmax / vecmin) outside a marked block fails,
    naming template and line: a new reduction cannot land untested.
The handed case c-bench-minmax (tests/test_handed_cases.py) applies its damage to a tree copy and
runs `failures` on it.
"""
from __future__ import annotations

import ast
import functools
import os
import random
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import pytest
import yaml

from bospur.env import ROOT

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

# A declared output that the bench reduces before it reports: the quantity it becomes.
FEEDS = {
    "swv": "swing_diff",    # the pushing bench's swing at a code: the smaller of its two supplies' runs
    "t90": "t_start",       # the start-up time: the 90 % crossing less the ramp
}
# Declared outputs whose sense no spec limit decides (judged by none, or selected by another key):
# the test's own declaration of each, (block, output): the senses of its declarations in their
# order, and what it is.  A block and its marker turned round together fail here.
INTERNAL = {
    ("dco", "vmx"): (("greatest",), "the top of a window's swing (sw = vmx - vmn)"),
    ("dco", "vmn"): (("least",), "the bottom of a window's swing (sw = vmx - vmn)"),
    ("dco", "kmx"): (("greatest",), "the settling gate's spread of K over the window thirds: its top"),
    ("dco", "kmn"): (("least",), "the settling gate's spread of K over the window thirds: its bottom"),
    ("dco", "clo"): (("greatest",), "the search bracket's lower end: the highest code with K < 0"),
    ("dco", "klo"): (("greatest",), "K at the highest code with K < 0"),
    ("dco", "chi"): (("least",), "the search bracket's upper end: the lowest code with K >= 0"),
    ("dco", "khi"): (("least",), "K at the lowest code with K >= 0"),
    ("dco", "best"): (("least",), "the calibrated code: the measured one of smallest |K|"),
    ("dco", "i0"): (("least",), "the parabola step's point of smallest |K|"),
    ("dco", "i1"): (("least",), "the parabola step's point of second smallest |K|"),
    ("dco", "i2"): (("least",), "the parabola step's point of third smallest |K|"),
    ("dco", "qr"): (("least",), "the parabola's root inside the bracket nearest the point of smallest |K|"),
    ("dco", "rc"): (("greatest", "least"), "the next code, held inside the bracket, and inside 0..127"),
    ("dco", "sl"): (("greatest",), "the secant's slope, held above its floor"),
    ("dco", "overlap_min"): (("least",), "the smallest overlap of adjacent coarse steps (judged by no limit)"),
    ("dco", "f_high"): (("least",), "the band's top: fs at the first gap (the least n), not a greatest "
                                    "frequency: a gap leaves what lies above it unreachable"),
    ("dco", "t90"): (("least",), "the DCO's start-up time: the first rise through 90 % of the swing "
                                 "(judged by no limit)"),
}
# Inputs a block reads that hold structure, preset within what the bench can hold: the count of
# measurements (nmax = 10), an index of a measured point, the replication codes (whole, 0..127).
STRUCTURE = {"nm": ("count", 3, 9), "i0": ("index", "nm"), "cv": ("codes", 0, 127)}
VLEN = 40          # every preset vector: longer than any declared range (32 segments)
OUTSIDE = 1e6      # what lies outside a declared range: would win either way if read
SENTINEL = -987654  # an output's value before the block (a block that leaves it unset fails)
N_CASES = 64
SEED = 38

_DECL = re.compile(r"^\s*\*\s*reduce:\s*(.+?)\s*$")
_END = re.compile(r"^\s*\*\s*reduce end\s*$")
_MARK = re.compile(r"^\s*\*\s*reduce\b")


# ------------------------------------------------------------------ templates
def templates(root: Path) -> list[Path]:
    return sorted((root / "blocks").glob("*/cace/templates/*.sch"))


def code_texts(sch: Path) -> list[tuple[int, str, str]]:
    """(first line in the file, name, text) of every code_shown block, xschem's escapes undone."""
    src = sch.read_text()
    out = []
    for m in re.finditer(r'\{name=(\w+) only_toplevel=\w+ value="((?:[^"\\]|\\.)*)"\}', src, re.S):
        text = re.sub(r"\\(.)", r"\1", m.group(2))
        out.append((src.count("\n", 0, m.start(2)) + 1, m.group(1), text))
    return out


@dataclass
class Decl:
    text: str
    out: str
    kind: str                      # over | of | wave | cross
    sense: str                     # least | greatest
    rank: int = 1
    value: str | None = None
    key: str = ""
    var: str = ""
    domain: str = ""
    where: str | None = None
    default: str | None = None
    wave: str = ""
    t_from: str | None = None
    t_to: str | None = None
    edge: str = ""

    @property
    def base(self) -> str:
        return self.out.split("[")[0].strip()


@dataclass
class Block:
    template: Path
    line: int                      # the first declaration's line in the template
    decls: list[Decl]
    body: str
    conds: dict = field(default_factory=dict)

    @property
    def where(self) -> str:
        return f"{self.template.name}:{self.line}"


_RANK = {"2nd": 2, "3rd": 3}


def parse_decl(text: str) -> Decl:
    m = re.match(r"^([A-Za-z_]\w*(?:\[[^\]]+\])?)\s*=\s*(.+)$", text)
    if not m:
        raise ValueError(f"not 'OUT = ...': {text!r}")
    out, rhs = m.group(1), m.group(2)
    if m := re.match(r"^(least|greatest) of \((.+)\)$", rhs):
        return Decl(text, out, "of", m.group(1), domain=f"({m.group(2)},)")
    if m := re.match(r"^(least|greatest) time where (\w+) (rises|falls) through (.+)$", rhs):
        return Decl(text, out, "cross", m.group(1), wave=m.group(2), edge=m.group(3), key=m.group(4))
    if m := re.match(r"^(least|greatest) (\w+) over time from (.+?)(?: to (.+))?$", rhs):
        return Decl(text, out, "wave", m.group(1), wave=m.group(2), t_from=m.group(3), t_to=m.group(4))
    m = re.match(r"^(?:(.+?) at )?(?:(2nd|3rd) )?(least|greatest) (.+?) over (\w+) in (.+?)"
                 r"(?: where (.+?))?(?: else (.+))?$", rhs)
    if not m:
        raise ValueError(f"no declaration form matches {text!r}")
    d = Decl(text, out, "over", m.group(3), _RANK.get(m.group(2), 1), m.group(1), m.group(4), m.group(5),
             m.group(6), m.group(7), m.group(8))
    return d


class _Conditions(dict):
    """The block's CACE conditions at their typical values, in SI (as CACE substitutes them),
    each converted when first asked for."""
    def __init__(self, root: Path, block: str):
        super().__init__()
        ds = yaml.safe_load((root / "blocks" / block / "cace" / f"{block}.yaml").read_text())
        self.raw = ds.get("default_conditions") or {}

    def __contains__(self, name):
        return name in self.raw

    def get(self, name, default=None):
        if name not in self.raw:
            return default
        if not dict.__contains__(self, name):
            from cace.common.spiceunits import spice_unit_convert
            c = self.raw[name]
            v = str(c.get("typical"))
            self[name] = str(spice_unit_convert([c["unit"], v])) if c.get("unit") else v
        return dict.__getitem__(self, name)


def cace_fill(text: str, conds: dict[str, str]) -> str:
    """CACE's substitutions: CACE{name} (CACE{name=default}), then CACE[expression]."""
    def one(m):
        name, _, default = m.group(1).partition("=")
        if name not in conds and not default:
            raise KeyError(f"CACE condition {name} unknown")
        return conds.get(name, default)
    text = re.sub(r"CACE\{([^}]+)\}", one, text)
    return re.sub(r"CACE\[([^\]]+)\]", lambda m: repr(float(eval(m.group(1), {"__builtins__": {}}))), text)


def marked_blocks(root: Path) -> tuple[list[Block], list[str]]:
    """Every marked block of every template, and what is malformed about the markers."""
    blocks, problems = [], []
    for sch in templates(root):
        block_name = sch.parents[2].name
        conds = None
        for first, _, text in code_texts(sch):
            cur = None
            for i, line in enumerate(text.split("\n")):
                at = f"{sch.name}:{first + i}"
                if m := _DECL.match(line):
                    if cur is not None and cur["body"]:
                        problems.append(f"{at}: a declaration inside the marked block of line {cur['line']}")
                        continue
                    try:
                        d = parse_decl(m.group(1))
                    except ValueError as e:
                        problems.append(f"{at}: {e}")
                        continue
                    if cur is None:
                        cur = {"line": first + i, "decls": [], "body": []}
                    cur["decls"].append(d)
                elif _END.match(line):
                    if cur is None:
                        problems.append(f"{at}: 'reduce end' without a declaration")
                    elif not cur["body"]:
                        problems.append(f"{at}: a marked block with no code")
                    else:
                        if conds is None:
                            conds = _Conditions(root, block_name)
                        blocks.append(Block(sch, cur["line"], cur["decls"], "\n".join(cur["body"]), conds))
                    cur = None
                elif _MARK.match(line):
                    problems.append(f"{at}: a marker neither 'reduce: ...' nor 'reduce end': {line.strip()!r}")
                elif cur is not None:
                    cur["body"].append(line)
            if cur is not None:
                problems.append(f"{sch.name}:{cur['line']}: a marked block without 'reduce end'")
    return blocks, problems


# ------------------------------------------------------------------ the declared reference
class Tracked(list):
    """A preset vector that records which elements a declaration reads."""
    def __init__(self, values, reads):
        super().__init__(values)
        self.reads = reads

    def __getitem__(self, i):
        self.reads.add(int(i))
        return super().__getitem__(int(i))


class Tie(Exception):
    pass


@functools.lru_cache(maxsize=None)
def _code(expr: str):
    return compile(expr, "<declaration>", "eval")


def _ev(expr: str, env: dict):
    return eval(_code(expr), {"__builtins__": {}, "abs": abs}, env)


def _names(expr: str) -> tuple[set[str], set[str]]:
    """(scalar names, vector names) an expression reads."""
    tree = ast.parse(expr, mode="eval")
    vecs = {n.value.id for n in ast.walk(tree) if isinstance(n, ast.Subscript) and isinstance(n.value, ast.Name)}
    names = {n.id for n in ast.walk(tree) if isinstance(n, ast.Name)} - {"abs"}
    return names - vecs, vecs


def decl_inputs(d: Decl) -> tuple[set[str], set[str]]:
    exprs = [e for e in (d.value, d.key, d.domain if d.kind in ("over", "of") and ".." not in d.domain else None,
                         d.where, d.default) if e]
    if d.kind == "over" and ".." in d.domain:
        exprs += d.domain.split("..")
    if d.kind == "of":
        exprs = [d.domain]
    if d.kind == "wave":
        exprs = []
    scal, vecs = set(), set()
    for e in exprs:
        s, v = _names(e)
        scal |= s
        vecs |= v
    s, v = _names(d.out)
    return (scal | s) - {d.var}, vecs | v


def reduce_ref(d: Decl, env: dict, sense: str | None = None):
    """The declared value and the winner's place; Tie when the winner is not unique."""
    sense = sense or d.sense
    if d.kind == "of":
        cands = [(x, i, env) for i, x in enumerate(_ev(d.domain, env))]
    else:
        if ".." in d.domain:
            a, b = d.domain.split("..")
            dom = range(int(_ev(a, env)), int(_ev(b, env)) + 1)
        else:
            dom = _ev(d.domain, env)
            dom = dom if isinstance(dom, tuple) else (dom,)
        cands = []
        for i, x in enumerate(dom):
            e = dict(env, **{d.var: x})
            if d.where is None or _ev(d.where, e):
                cands.append((_ev(d.key, e), i, e))
    if not cands or len(cands) < d.rank:
        if d.kind == "over" and d.default is not None:
            return _ev(d.default, env), None
        raise Tie(f"{d.text}: fewer candidates than its rank")
    order = sorted(cands, key=lambda c: c[0], reverse=(sense == "greatest"))
    k = d.rank - 1
    if any(order[j][0] == order[k][0] for j in (k - 1, k + 1) if 0 <= j < len(order)):
        raise Tie(d.text)
    key, pos, e = order[k]
    return (_ev(d.value, e) if d.value else key), pos


def expected(decls: list[Decl], env: dict) -> tuple[dict, dict]:
    """Each output's declared final value, and each declaration's winner (value, place, other
    sense's value); declarations apply in order."""
    env = dict(env)
    wins = {}
    for d in decls:
        v, pos = reduce_ref(d, env)
        other, _ = reduce_ref(d, env, "least" if d.sense == "greatest" else "greatest")
        wins[d.text] = (v, pos, other)
        if "[" in d.out:
            vec, idx = d.out[:-1].split("[", 1)
            lst = list(env[vec])
            lst[int(_ev(idx, env))] = v
            env[vec] = Tracked(lst, set())
        else:
            env[d.out] = v
    finals = {d.out: None for d in decls}
    for out in finals:
        finals[out] = _ev(out, env) if "[" in out else env[out]
    return finals, wins


# ------------------------------------------------------------------ gate 1: vector blocks
def _draw(rng: random.Random, used: set[int]) -> int:
    """A whole number of 1..99999 in magnitude (log-uniform), either sign, unused so far in the case."""
    while True:
        v = int(round(10 ** rng.uniform(0, 5))) * rng.choice((-1, 1))
        if abs(v) not in used:
            used.add(abs(v))
            return v


def _arrange(vals: list[int], how: str) -> list[int]:
    s = sorted(vals)
    if how == "ascending":
        return s
    if how == "descending":
        return s[::-1]
    # the extremes in the middle: the least and the greatest next to each other, inside
    mid = s[1:-1]
    k = len(mid) // 2
    return mid[:k] + [s[-1], s[0]] + mid[k:]


ORDERS = ["ascending", "descending", "middle"]


def vector_cases(block: Block, n: int = N_CASES) -> tuple[list[dict], list[str]]:
    """Preset inputs for the block: the three orders on every vector's read elements (signed,
    then magnitudes with random signs), then seeded draws; every case has a unique winner."""
    scal, vecs = set(), set()
    for d in block.decls:
        s, v = decl_inputs(d)
        scal |= s
        vecs |= v
    scal -= vecs
    rng = random.Random(SEED)
    cases, names = [], []
    tries = 0
    while len(cases) < n:
        tries += 1
        if tries > 50 * n:
            raise AssertionError(f"{block.where}: no {n} tie-free input sets for {[d.text for d in block.decls]}")
        k = len(cases)
        used: set[int] = set()
        env = {}
        for s in sorted(scal):
            kind = STRUCTURE.get(s)
            if kind and kind[0] == "count":
                env[s] = kind[1] + k % (kind[2] - kind[1] + 1)
        for s in sorted(scal):
            kind = STRUCTURE.get(s)
            if kind and kind[0] == "index":
                env[s] = rng.randrange(int(env.get(kind[1], 10)))   # 10: the bench's nmax
            elif s not in env:
                env[s] = _draw(rng, used)
        reads = {v: set() for v in vecs}
        for v in sorted(vecs):
            kind = STRUCTURE.get(v)
            vals = rng.sample(range(kind[1], kind[2] + 1), VLEN) if kind and kind[0] == "codes" else \
                [_draw(rng, used) for _ in range(VLEN)]
            env[v] = Tracked(vals, reads[v])
        try:
            expected(block.decls, env)           # which elements the declarations read
        except Tie:
            continue
        except (IndexError, KeyError, ZeroDivisionError) as e:
            raise AssertionError(f"{block.where}: the declarations cannot be evaluated: {e!r}")
        how = ORDERS[k % 3] if k < 6 else None
        for v in sorted(vecs):
            vals = list(env[v])
            idx = sorted(reads[v])
            if how and len(idx) >= 3:
                got = [vals[i] for i in idx]
                if k < 3 or STRUCTURE.get(v, ("",))[0] == "codes":
                    got = _arrange(got, how)
                else:
                    mags = _arrange([abs(x) for x in got], how)
                    got = [m * rng.choice((-1, 1)) for m in mags]
                for i, x in zip(idx, got):
                    vals[i] = x
            for j, i in enumerate(i for i in range(VLEN) if i not in reads[v]):
                vals[i] = OUTSIDE if j % 2 == 0 else -OUTSIDE
            env[v] = Tracked(vals, set())
        try:
            expected(block.decls, env)
        except Tie:
            continue
        cases.append(env)
        names.append(f"{how} #{k}" if how else f"draw #{k}")
    return cases, names


def _fmt(x) -> str:
    """A number for ngspice: in a `compose ... values` list a bare -5 would subtract."""
    t = repr(int(x)) if float(x) == int(x) else repr(float(x))
    return f"({t})" if t.startswith("-") else t


def preset(env: dict) -> list[str]:
    lines = []
    for name, v in sorted(env.items()):
        if isinstance(v, list):
            lines.append(f"compose {name} values {' '.join(_fmt(x) for x in v)}")
        else:
            lines.append(f"let {name} = {_fmt(v)}")
    return lines


def ngspice(deck: str) -> tuple[dict[tuple[str, str], float], str]:
    """Run a deck in batch ngspice; the `REDUCE case out value` lines it echoed, and its stderr."""
    with tempfile.TemporaryDirectory(prefix="reduce_") as tmp:
        (Path(tmp) / "deck.sp").write_text(deck)
        r = subprocess.run(["ngspice", "--batch", "deck.sp"], cwd=tmp, capture_output=True, text=True,
                           env=dict(os.environ, OMP_THREAD_LIMIT="1"))
    got = {}
    for m in re.finditer(r"^REDUCE (\S+) (\S+) (\S+)\s*$", r.stdout, re.M):
        try:
            got[(m.group(1), m.group(2))] = float(m.group(3))
        except ValueError:
            pass
    # (a deck with no analysis of its own is told so: not the block's error)
    err = "\n".join(line for line in (r.stderr + r.stdout).splitlines()
                    if re.search(r"error|undefined|no such vector|not found", line, re.I)
                    and "incomplete or empty netlist" not in line)
    return got, err


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-5 * max(abs(a), abs(b)) + 1e-30


def _outs(block: Block) -> list[str]:
    return list(dict.fromkeys(d.out for d in block.decls))


_PLANS: dict[tuple[str, ...], tuple] = {}


def _vector_plan(block: Block) -> tuple:
    """The block's input sets, their names, and per set the declared outputs and winners (the
    same for every block with these declarations: computed once)."""
    key = tuple(d.text for d in block.decls)
    if key not in _PLANS:
        cases, names = vector_cases(block)
        ref = [expected(block.decls, env) for env in cases]
        presets = ["\n".join(preset(env)) for env in cases]
        _PLANS[key] = (cases, names, [r[0] for r in ref], [r[1] for r in ref], presets)
    return _PLANS[key]


def check_vector_block(block: Block) -> list[str]:
    cases, names, finals, wins, presets = _vector_plan(block)
    outs = _outs(block)
    inputs = set()
    for d in block.decls:
        s, v = decl_inputs(d)
        inputs |= s | v
    lines = ["* a marked reduction alone (tests/test_bench_reductions.py)", "R1 a 0 1", "V1 a 0 1", ".control"]
    for k in range(len(cases)):
        lines.append(presets[k])
        lines += [f"let {o} = {SENTINEL}" for o in dict.fromkeys(d.base for d in block.decls) if o not in inputs]
        lines.append(block.body)
        for i, o in enumerate(outs):
            lines += [f"let reduce_out = {o}", f"echo REDUCE {k} {i} $&reduce_out"]
    lines += [".endc", ".end"]
    got, err = ngspice("\n".join(lines) + "\n")
    return judge(block, names, finals, wins, got, err)


def judge(block: Block, names, finals, wins, got, err) -> list[str]:
    """Each output against its declaration in every input set; and the sets must show each
    declaration both ways (its winner at two places at least) and unequal (the other sense
    gives another value)."""
    outs = _outs(block)
    fails = []
    for i, o in enumerate(outs):              # each output named once, at its first wrong set
        for k in range(len(names)):
            want, have = finals[k][o], got.get((str(k), str(i)))
            if have is None or not _close(have, want):
                decl = "; ".join(d.text for d in block.decls if d.out == o)
                fails.append(f"{block.where}: reduction {o} ('{decl}') gives {have} on inputs {names[k]}, "
                             f"declared {want:g}{' (ngspice: ' + err.splitlines()[0] + ')' if err else ''}")
                break
    for d in block.decls:
        places = {w[d.text][1] for w in wins} - {None}
        if len(places) < 2:
            fails.append(f"{block.where}: the inputs never move the winner of '{d.text}' (places {places})")
        if not any(w[d.text][0] != w[d.text][2] for w in wins):
            fails.append(f"{block.where}: no input set tells least from greatest in '{d.text}'")
    return fails


# ------------------------------------------------------------------ gate 1: waveform blocks
INTERIOR = {"ascending": [-0.8, -0.3, 0.2, 0.9], "descending": [0.9, 0.2, -0.3, -0.8],
            "middle": [0.2, 0.9, -0.8, -0.3]}
# offsets from the level at t = 0, T, 2T, ...: several rises and falls, the first a rise or a fall
CROSSINGS = {"from below": [-1, 1, -0.5, 0.7, -0.3, 0.4, -0.9, 0.6, -0.2],
             "from above": [1, -1, 0.5, -0.7, 0.3, -0.4, 0.9, -0.6, 0.2],
             "uneven": [-0.2, 0.9, -1, 0.1, -0.6, 1, 0.3, -0.7, 0.5]}
T_STEP = 1e-9


def _crossings(offs: list[float], rising: bool) -> list[float]:
    out = []
    for i in range(len(offs) - 1):
        a, b = offs[i], offs[i + 1]
        if (a < 0 <= b) if rising else (a > 0 >= b):
            out.append((i + (0 - a) / (b - a)) * T_STEP)
    return out


def _wave_plan(block: Block, tag: str):
    """The block's share of a waveform deck: its sources, its control lines (each waveform in
    turn as the block's vector, then the block, then its outputs echoed as `REDUCE tag.k i`),
    what each output must read and the run's length; or what keeps it from being run."""
    waves = {d.wave for d in block.decls}
    kinds = {d.kind for d in block.decls}
    windows = {(d.t_from, d.t_to) for d in block.decls if d.kind == "wave"}
    levels = {d.key for d in block.decls if d.kind == "cross"}
    if len(waves) != 1 or len(kinds) != 1 or len(windows) > 1 or len(levels) > 1:
        return [f"{block.where}: a marked block mixes waveforms, windows or levels: {[d.text for d in block.decls]}"]
    wave, kind = waves.pop(), kinds.pop()
    fill = lambda e: float(_ev(cace_fill(e, block.conds), {}))
    scal = set().union(*(_names(lv)[0] for lv in levels))
    env = {s: 0.37 + i for i, s in enumerate(sorted(scal))}
    body = cace_fill(block.body, block.conds)
    outs = _outs(block)
    pwl, expect, names = [], [], []
    if kind == "wave":
        (tf, tt), = windows
        a = fill(tf)
        w = fill(tt) - a if tt else 4e-9
        b = a + w
        for how, inner in INTERIOR.items():
            pts = [(0, 0), (a - 0.3 * w, 0), (a - 0.2 * w, 3), (a - 0.1 * w, -3), (a, 0)]
            pts += [(a + (i + 1) * w / 5, v) for i, v in enumerate(inner)] + [(b, 0)]
            if tt:
                pts += [(b + 0.1 * w, 4), (b + 0.2 * w, -4), (b + 0.3 * w, 0)]
            pwl.append(pts)
            expect.append({d.out: (max if d.sense == "greatest" else min)(inner + [0]) for d in block.decls})
            names.append(how)
    else:
        lvl = _ev(next(iter(levels)), env)
        for how, offs in CROSSINGS.items():
            ts = {d.out: _crossings(offs, d.edge == "rises") for d in block.decls}
            pwl.append([(i * T_STEP, lvl + o) for i, o in enumerate(offs)])
            expect.append({d.out: ts[d.out][0] if d.sense == "least" else ts[d.out][-1] for d in block.decls})
            names.append(how)
    sources, control = [], [f"let {s} = {v!r}" for s, v in env.items()]
    for k, pts in enumerate(pwl):
        sources += [f"V{tag}w{k} {tag}w{k} 0 PWL({' '.join(f'{t:.12g} {v:.12g}' for t, v in pts)})",
                    f"R{tag}w{k} {tag}w{k} 0 1"]
        control += [f"let {wave} = v({tag}w{k})"] + [f"let {o} = {SENTINEL}" for o in outs] + [body]
        control += [f"echo REDUCE {tag}.{k} {i} $&{o}" for i, o in enumerate(outs)]
    return sources, control, expect, names, max(pts[-1][0] for pts in pwl)


def check_wave_blocks(blocks: list[Block]) -> list[str]:
    """The waveform blocks (meas) in one ngspice run: one transient carries every block's
    waveforms (PWL, ascending, descending and extremes in the middle inside the window, larger
    and smaller values just outside it; or several rises and falls through the level)."""
    fails, plans = [], []
    for n, b in enumerate(blocks):
        plan = _wave_plan(b, f"b{n}")
        if isinstance(plan, list):
            fails += plan
        else:
            plans.append((b, f"b{n}", plan))
    if not plans:
        return fails
    stop = max(p[4] for _, _, p in plans)
    lines = ["* marked reductions alone (tests/test_bench_reductions.py)"]
    for _, _, p in plans:
        lines += p[0]
    lines += [".control", f"tran {stop / 2000:.6g} {stop:.12g} 0 {stop / 2000:.6g}"]
    for _, _, p in plans:
        lines += p[1]
    lines += [".endc", ".end"]
    got, err = ngspice("\n".join(lines) + "\n")
    for b, tag, (_, _, expect, names, _) in plans:
        for i, o in enumerate(_outs(b)):      # each output named once, at its first wrong waveform
            for k, e in enumerate(expect):
                have = got.get((f"{tag}.{k}", str(i)))
                if have is None or not _close(have, e[o]):
                    decl = "; ".join(d.text for d in b.decls if d.out == o)
                    fails.append(f"{b.where}: reduction {o} ('{decl}') gives {have} on waveform {names[k]}, "
                                 f"declared {e[o]:g}{' (ngspice: ' + err.splitlines()[0] + ')' if err else ''}")
                    break
    return fails


def check_blocks(blocks: list[Block]) -> list[str]:
    """Gate 1 on the blocks: each vector block in its own run, the waveform blocks of each
    template in one."""
    fails, waves = [], {}
    for b in blocks:
        kinds = {d.kind for d in b.decls}
        if kinds <= {"over", "of"}:
            fails += check_vector_block(b)
        elif kinds <= {"wave", "cross"}:
            waves.setdefault(b.template, []).append(b)
        else:
            fails.append(f"{b.where}: a marked block mixes vector and waveform declarations")
    for group in waves.values():
        fails += check_wave_blocks(group)
    return fails


# ------------------------------------------------------------------ gate 2: the sense of a judged figure
def sense_problems(blocks: list[Block], spec) -> list[str]:
    """A quantity the spec judges with a `min` must be reduced to the least, with a `max` to the
    greatest; every other declared output must match the test's INTERNAL table."""
    fails = []
    for b in blocks:
        owner = b.template.parents[2].name
        by_out: dict[str, list[Decl]] = {}
        for d in b.decls:
            by_out.setdefault(d.base, []).append(d)
        for base, ds in by_out.items():
            q = FEEDS.get(base, base)
            checks = [c for r in spec.rows_of(owner) for c in r.checks if c.quantity == q]
            texts = "; ".join(d.text for d in ds)
            if checks and len(ds) == 1 and ds[0].value is None and ds[0].rank == 1:
                d = ds[0]
                for c in checks:
                    if c.min is not None and c.max is not None:
                        fails.append(f"{b.where}: reduction {d.out}: {q} ({c.row}) has a window "
                                     f"{c.limit_text()}: one least or greatest is not its worst")
                        continue
                    want = "least" if c.min is not None else "greatest"
                    if d.sense != want:
                        fails.append(f"{b.where}: reduction {d.out} ('{d.text}') takes the {d.sense}; {q} is "
                                     f"judged by {c.row} {c.limit_text()}: its worst is the {want}")
                continue
            entry = INTERNAL.get((owner, base))
            if entry is None:
                why = "selects by another key" if checks else f"no spec limit judges {q}"
                fails.append(f"{b.where}: reduction {base} ('{texts}'): {why}, and the test's INTERNAL "
                             f"table does not declare ({owner!r}, {base!r})")
            elif tuple(d.sense for d in ds) != entry[0]:
                fails.append(f"{b.where}: reduction {base} ('{texts}') takes the {'/'.join(d.sense for d in ds)}; "
                             f"the test's table declares the {'/'.join(entry[0])}: {entry[1]}")
    return fails


# ------------------------------------------------------------------ gate 3: idioms outside a marked block
_REL = r"(<=|>=|<|>|\blt\b|\bgt\b|\ble\b|\bge\b)"
_OPEN = re.compile(r"^\s*(if|while|repeat|dowhile|foreach)\b")
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.I)


def _unwrap(e: str) -> str:
    e = e.strip()
    while e.startswith("(") and e.endswith(")") and _balanced(e[1:-1]):
        e = e[1:-1].strip()
    return e


def _norm(e: str) -> str:
    return re.sub(r"\s+", "", _unwrap(e))


def _balanced(e: str) -> bool:
    depth = 0
    for ch in e:
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if depth < 0:
            return False
    return depth == 0


def _comparisons(cond: str) -> list[tuple[str, str]]:
    parts, depth, cur = [], 0, ""
    for ch in cond:
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if ch in "&|" and depth == 0:
            parts.append(cur)
            cur = ""
        else:
            cur += ch
    parts.append(cur)
    out = []
    for p in parts:
        inner = _unwrap(p) if _balanced(p.strip()) else p.strip()
        if "&" in inner or "|" in inner:
            out += _comparisons(inner)
            continue
        m = re.match(rf"^(.+?)\s*{_REL}\s*(.+)$", inner)
        if m:
            out.append((_norm(m.group(1)), _norm(m.group(3))))
    return out


def _tokens(e: str) -> list[str]:
    return re.findall(r"[A-Za-z_]\w*|\d+\.?\d*(?:e[-+]?\d+)?|\S", e)


def _extreme_update(sides: tuple[str, str], x: str, e: str) -> bool:
    """Whether `let x = e` in the branch of `if l op r` is a running extreme, a selection of the
    lesser or greater of the compared values, a clamp, or an arg-extreme update."""
    l, r = sides
    x, e = _norm(x), _norm(e)
    for a, b in ((l, r), (r, l)):
        if e == a and not _NUM.match(b):             # keeps the compared value that won
            return True
        if x == a:                                    # moves a compared value (clamp, running extreme)
            return True
    tl, tr = _tokens(l), _tokens(r)
    if len(tl) == len(tr):
        diff = [(p, q) for p, q in zip(tl, tr) if p != q]
        if len(diff) == 1 and ({x, e} & set(diff[0])):  # the same key of two candidates: keeps one
            return True
    return False


_IND = re.compile(rf"\(\s*([^()]+?)\s*{_REL}\s*([^()]+?)\s*\)")
_FACTOR = r"(\([^()]*\)|[A-Za-z_][\w]*(?:\[[^\]]*\])?|[-+]?[\d.]+(?:e[-+]?\d+)?)"


def _selects_by_indicator(line: str) -> bool:
    """`(a lt b) * a + ...`: a lesser or greater taken without an if."""
    for m in _IND.finditer(line):
        sides = {_norm(m.group(1)), _norm(m.group(3))}
        after = re.match(rf"\s*\*\s*{_FACTOR}", line[m.end():])
        before = re.search(rf"{_FACTOR}\s*\*\s*$", line[:m.start()])
        if (after and _norm(after.group(1)) in sides) or (before and _norm(before.group(1)) in sides):
            return True
    return False


def idiom_problems(root: Path) -> list[str]:
    fails = []
    for sch in templates(root):
        for first, _, text in code_texts(sch):
            lines = text.split("\n")
            marked, inside = [], False
            for line in lines:
                if _DECL.match(line):
                    inside = True
                marked.append(inside)
                if _END.match(line):
                    inside = False
            for i, line in enumerate(lines):
                if marked[i]:
                    continue
                at = f"{sch.name}:{first + i}"
                s = line.strip()
                low = s.lower()
                if re.match(r"^\.?meas(ure)?\b", low):
                    if re.search(r"\s(max|min|pp|max_at|min_at)\s", f" {low} ") or \
                            re.search(r"\b(rise|fall|cross)\s*=\s*last\b", low):
                        fails.append(f"{at}: an unmarked reduction (meas): {s}")
                if re.search(r"\b(vecmax|vecmin)\s*\(", low):
                    fails.append(f"{at}: an unmarked reduction (vecmax/vecmin): {s}")
                if s.startswith("let ") and _selects_by_indicator(s):
                    fails.append(f"{at}: an unmarked reduction (a comparison times its operand): {s}")
                m = re.match(r"^if\s+(.+)$", s)
                if not m:
                    continue
                sides = _comparisons(m.group(1))
                depth, j = 0, i + 1
                while j < len(lines):
                    t = lines[j].strip()
                    if _OPEN.match(t):
                        depth += 1
                    elif t == "end":
                        if depth == 0:
                            break
                        depth -= 1
                    elif depth == 0 and (lm := re.match(r"^let\s+([^=]+?)\s*=\s*(.+)$", t)):
                        if any(_extreme_update(sd, lm.group(1), lm.group(2)) for sd in sides):
                            fails.append(f"{at}: an unmarked running extreme ({s} ... {t}): mark it "
                                         f"(benches.reduction) so that it is tested")
                            break
                    j += 1
    return fails


# ------------------------------------------------------------------ all gates
def failures(root: Path = ROOT) -> list[str]:
    """Every gate on the templates of the tree at root."""
    from bospur import spec as spec_mod
    blocks, fails = marked_blocks(root)
    fails += check_blocks(blocks)
    fails += sense_problems(blocks, spec_mod.load(root / "spec" / "spec.yaml"))
    fails += idiom_problems(root)
    return fails


BLOCKS, MARKER_PROBLEMS = marked_blocks(ROOT)


def test_the_markers_are_well_formed_and_the_known_reductions_are_marked() -> None:
    assert not MARKER_PROBLEMS, MARKER_PROBLEMS
    declared = {(b.template.name, d.out) for b in BLOCKS for d in b.decls}
    for tpl, out in [("tb_dco_tuning.sch", "swing_diff"), ("tb_dco_tuning.sch", "i_core"),
                     ("tb_dco_band.sch", "swing_diff"), ("tb_dco_band.sch", "i_core"),
                     ("tb_dco_tuning.sch", "overlap_min"), ("tb_dco_tuning.sch", "f_high"),
                     ("tb_dco_push.sch", "swv[nm]"), ("tb_dco_push.sch", "best"), ("tb_dco_push.sch", "kmx"),
                     ("tb_dco_push.sch", "clo"), ("tb_dco_push.sch", "chi"), ("tb_dco_push.sch", "vmx"),
                     ("tb_dco_startup.sch", "vmn"), ("tb_dco_startup.sch", "t90"),
                     ("tb_bias_startup.sch", "t90")]:
        assert (tpl, out) in declared, f"{tpl}: the reduction {out} is not marked"


@pytest.mark.parametrize("template", sorted({b.template.name for b in BLOCKS}))
def test_every_marked_reduction_computes_what_it_declares(template: str) -> None:
    fails = check_blocks([b for b in BLOCKS if b.template.name == template])
    assert not fails, "\n".join(fails)


def test_each_judged_reduction_takes_the_worst_side_of_its_spec_limit() -> None:
    from bospur import spec as spec_mod
    fails = sense_problems(BLOCKS, spec_mod.load())
    assert not fails, "\n".join(fails)


def test_no_reduction_lies_outside_a_marked_block() -> None:
    fails = idiom_problems(ROOT)
    assert not fails, "\n".join(fails)


# ------------------------------------------------------------------ each gate fails just past its limit
_FLIPS = [(r"(?<![<>=])<(?!=)", ">"), (r"(?<![<>=])>(?!=)", "<"), (r"\blt\b", "gt"), (r"\bgt\b", "lt"),
          (r"\ble\b", "ge"), (r"\bge\b", "le"), (r"(?<=\s)max(?=\s)", "min"), (r"(?<=\s)min(?=\s)", "max"),
          (r"(?i)\b(rise|fall|cross)=1\b", r"\1=last"), (r"(?i)\b(rise|fall|cross)=last\b", r"\1=1")]


def mutants(block: Block):
    """The block with one comparison turned round (or one meas max / min, or one crossing's
    first / last swapped), for every one in it; loop conditions (while) are not reductions."""
    lines = block.body.split("\n")
    for i, line in enumerate(lines):
        if re.match(r"^\s*(while|\*)", line):
            continue
        for pat, rep in _FLIPS:
            for m in re.finditer(pat, line):
                mut = line[:m.start()] + m.expand(rep) + line[m.end():]
                yield mut.strip(), Block(block.template, block.line, block.decls,
                                         "\n".join(lines[:i] + [mut] + lines[i + 1:]), block.conds)


def _shapes(blocks: list[Block]) -> list[Block]:
    """One block of each shape (the tuning bench's 32 windows differ only in their times)."""
    seen, out = set(), []
    for b in blocks:
        key = (b.template.name, re.sub(r"\d+(\.\d+)?(e[-+]?\d+)?", "#", b.body))
        if key not in seen:
            seen.add(key)
            out.append(b)
    return out


def test_every_comparison_in_a_marked_block_turned_round_fails_naming_the_reduction() -> None:
    """Min and max changing places anywhere in a marked block (a comparison, a meas max / min, a
    crossing's first / last) must fail gate 1, naming an output the block declares."""
    survived, n = [], 0
    for b in _shapes(BLOCKS):
        outs = {d.out for d in b.decls}
        for mut, mb in mutants(b):
            n += 1
            fails = check_blocks([mb])
            if not any(re.search(rf": reduction {re.escape(o)} ", f) for f in fails for o in outs):
                survived.append(f"{b.where}: '{mut}' passes ({fails[:1]})")
    assert n >= 30 and not survived, "\n".join(survived)


def test_inputs_that_never_move_the_winner_fail_the_gate_itself(tmp_path: Path) -> None:
    one = Block(tmp_path / "t.sch", 1, [parse_decl("m = least x[j] over j in 0..0")], "let m = x[0]")
    fails = check_vector_block(one)
    assert any("never move the winner of 'm = least x[j] over j in 0..0'" in f for f in fails), fails
    two = Block(tmp_path / "t.sch", 1, [parse_decl("m = least x[j] over j in 0..1")],
                "let m = x[0]\nif x[1] < m\n  let m = x[1]\nend")
    assert check_vector_block(two) == []


def _judged(block_sch: str, out: str, flip_to: str) -> list[str]:
    from bospur import spec as spec_mod
    b = next(b for b in BLOCKS if b.template.name == block_sch and any(d.out == out for d in b.decls))
    decls = [parse_decl(d.text.replace(f"{d.sense} ", f"{flip_to} ", 1)) if d.out == out else d for d in b.decls]
    return sense_problems([Block(b.template, b.line, decls, b.body, b.conds)], spec_mod.load())


@pytest.mark.parametrize("tpl,out,row,flip_to", [
    ("tb_dco_tuning.sch", "swing_diff", "D05", "greatest"), ("tb_dco_tuning.sch", "i_core", "R04", "least"),
    ("tb_dco_push.sch", "swv[nm]", "D05", "greatest"), ("tb_bias_startup.sch", "t90", "D03", "least")])
def test_a_judged_reduction_on_the_wrong_side_of_its_limit_fails(tpl, out, row, flip_to) -> None:
    fails = _judged(tpl, out, flip_to)
    assert any(f"reduction {out} " in f and f" by {row} " in f and f"takes the {flip_to}" in f for f in fails), fails
    assert _judged(tpl, out, "least" if flip_to == "greatest" else "greatest") == []


@pytest.mark.parametrize("tpl,out,flip_to", [("tb_dco_push.sch", "best", "greatest"), ("tb_dco_push.sch", "kmx", "least"),
                                             ("tb_dco_push.sch", "clo", "least"), ("tb_dco_tuning.sch", "f_high", "greatest"),
                                             ("tb_dco_push.sch", "vmn", "greatest")])
def test_an_internal_reduction_and_its_marker_turned_round_together_fail(tpl, out, flip_to) -> None:
    fails = _judged(tpl, out, flip_to)
    assert any(f"reduction {out} " in f and f"takes the {flip_to}" in f and "test's table declares" in f
               for f in fails), fails


def test_a_reduction_of_a_quantity_judged_by_a_window_fails() -> None:
    """D01 holds iout_dco inside 75..125 uA: neither a least nor a greatest alone is its worst."""
    from bospur import spec as spec_mod
    tpl = ROOT / "blocks" / "bias" / "cace" / "templates" / "tb_bias_dc.sch"
    odd = Block(tpl, 1, [parse_decl("iout_dco = least idco[j] over j in 0..2")], "let iout_dco = idco[0]")
    fails = sense_problems([odd], spec_mod.load())
    assert len(fails) == 1 and "reduction iout_dco" in fails[0] and "(D01) has a window" in fails[0], fails


def test_a_reduction_neither_judged_nor_named_internal_fails() -> None:
    from bospur import spec as spec_mod
    b = BLOCKS[0]
    odd = Block(b.template, b.line, [parse_decl("worst_thing = least x[j] over j in 0..3")], b.body, b.conds)
    fails = sense_problems([odd], spec_mod.load())
    assert len(fails) == 1 and "reduction worst_thing" in fails[0] and "INTERNAL" in fails[0]


def _template(root: Path, control: str) -> Path:
    sch = root / "blocks" / "x" / "cace" / "templates" / "tb_x.sch"
    sch.parent.mkdir(parents=True, exist_ok=True)
    esc = control.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')
    sch.write_text('v {xschem version=3.4.7 file_version=1.2}\nG {}\n'
                   f'C {{code_shown.sym}} 0 0 0 0 {{name=CONTROL only_toplevel=false value=".control\n{esc}\n.endc"}}\n')
    return sch


IDIOMS = {
    "running least": "let m = x[0]\nlet j = 1\nwhile j < 4\n  if x[j] < m\n    let m = x[j]\n  end\n  let j = j + 1\nend",
    "lesser of two": "let c = b\nif a < b\n  let c = a\nend",
    "greater in the else": "if a lt b\n  let c = 1\nelse\n  let b = a\nend",
    "arg least": "let k = 0\nif abs(v[j]) < abs(v[k])\n  let k = j\nend",
    "clamp": "if r > 127\n  let r = 127\nend",
    "meas max": "meas tran vmx max vd from=1e-9",
    "meas pp": "meas tran vpp pp vd",
    "last crossing": "meas tran t9 WHEN nrm=0.9 RISE=LAST",
    "vecmax": "let top = vecmax(v)",
    "lesser by indicator": "let top = (a lt b) * a + (a ge b) * b",
    "greater by indicator": "let top = b * (b > a) + a * (b <= a)",
}
NOT_IDIOMS = {
    "a pinned code": "if cpin > -0.5\n  let rc = cpin\nend",
    "a flag": "if ov < 0\n  let gap = 1\nend",
    "a first crossing": "meas tran tx1 when vd=0 rise=1 from=1e-9",
    "a mean": "meas tran iav avg i(Vidd) from=1e-9",
    "a window of crossings": "let wc = win * ((edge * vq1) lt 0) * ((edge * vq2) ge 0)",
    "an in-bracket flag": "let in1 = (r1 gt clo + 0.5) * (r1 lt chi - 0.5)",
}


@pytest.mark.parametrize("name", sorted(IDIOMS))
def test_an_unmarked_reduction_fails_naming_template_and_line(name: str, tmp_path: Path) -> None:
    _template(tmp_path, "echo start\n" + IDIOMS[name])
    fails = idiom_problems(tmp_path)
    assert len(fails) == 1 and re.match(r"tb_x\.sch:\d+: an unmarked", fails[0]), fails
    line = int(fails[0].split(":")[1])
    text = (tmp_path / "blocks/x/cace/templates/tb_x.sch").read_text().split("\n")[line - 1]
    assert re.match(r"^\s*(if|meas|let top)", text, re.I), (line, text)
    marked = IDIOMS[name].split("\n")
    _template(tmp_path, "echo start\n* reduce: z = least of (1, 2)\n" + "\n".join(marked) + "\n* reduce end")
    assert idiom_problems(tmp_path) == []


@pytest.mark.parametrize("name", sorted(NOT_IDIOMS))
def test_code_that_reduces_nothing_passes_unmarked(name: str, tmp_path: Path) -> None:
    _template(tmp_path, NOT_IDIOMS[name])
    assert idiom_problems(tmp_path) == []


def test_malformed_markers_fail(tmp_path: Path) -> None:
    _template(tmp_path, "* reduce: m = least x[j] over j in 0..3\nlet m = 1\n* reduce: n = least of (a, b)\n"
                        "let n = a\n* reduce end\n* reduce end\n* reduce: q = the smallest one\n* reduce end\n"
                        "* reduce: r = least of (a, b)\nlet r = a")
    (tmp_path / "blocks/x/cace/x.yaml").write_text("default_conditions: {}\n")
    _, problems = marked_blocks(tmp_path)
    want = ["a declaration inside the marked block", "'reduce end' without a declaration",
            "no declaration form matches", "without 'reduce end'"]
    assert all(any(w in p for p in problems) for w in want), problems
