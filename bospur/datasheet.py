"""A block's datasheet page, blocks/<b>/DATASHEET.md: prose by hand, tables generated, and a
check (run by the spec check on every `make test`, and by `make release`) that the page says
what the build and the sources give (issue 24).

The page's generated parts are marked sections, `<!-- NAME BEGIN attrs -->` ... `<!-- NAME END -->`:

FIGURES (form=short)   the block's spec rows on both netlists (worst value, where, margin, verdict:
                       the spec check's judgement) and the Layout line (DRC count, LVS, outline,
                       area, devices LVS matched by kit model, extraction R/C counts, its audit),
                       from a `make test` build.  CI regenerates it from its own build and fails on
                       any difference: each worst value and margin within one least count of its
                       unit (spec.yaml `least_count`; the page prints them in whole counts), every
                       other cell and every layout fact exactly.  On a difference the page as the
                       build gives it is written to build/<b>/DATASHEET.md.
FIGURES-SIGNOFF        the same from a `make signoff` build (form=full: every supply, the spec's
  (form=full)          Monte Carlo), compared with a full build; CI (a short build) cannot rerun
                       it and holds it to its sources stamp, as below.  Empty until a sign-off.
every other section    a table only `make signoff` or a block's own script measures (REDUCTION,
                       SENSITIVITY, SWING-KNEE, RIPPLE ..., IREF-...): its BEGIN marker carries
                       `sources=<stamp> of=<views> [by=<script>]`.  The stamp is a hash of what it
                       was measured on (source_files: the block's block.yaml without the keys that
                       move no figure of a full run, its schematic and symbols, its CACE benches,
                       the SPICE models in its folder and, for the extracted view (of=
                       schematic+layout), its layout scripts; the same of every block that feeds
                       it; spice/corners.lib), taken when the measurement started.  The check fails
                       on a stamp that is not the current sources', naming the section.  The
                       generating script is named (by=), not hashed.
history sections       `<!-- NAME BEGIN history -->`: a record of an earlier circuit, kept for its
                       reasoning; its first line must be the heading HISTORY_HEADING with what it
                       measured and when, so its numbers are never read as the block's figures.

Outside the sections, hand-written text must not state a layout fact of the block (an area, a
block outline of OUTLINE_MIN_UM or more a side, an extraction's R or C count): those are the
Layout line's, or history; nor hold a table of measured figures (numbers in a figure's unit):
such a table is generated, stamped or a record.  The check names each one by line.

    python -m bospur.datasheet --block dco          rewrite the figures section of the build's
                                                    form (short: FIGURES, full: FIGURES-SIGNOFF)
                                                    and the plots, from build/
    python -m bospur.datasheet --check [--block b]  the check (the spec check runs it too)
    python -m bospur.datasheet --block dco --history NAME --why "what, when"
                                                    mark a section as a record of an earlier circuit
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import check, openlist
from . import spec as specmod
from .env import BUILD, ROOT, FlowError, block_dir, run_main
from .results import load as load_results, to_unit

FIGURES, FIGURES_SIGNOFF = "FIGURES", "FIGURES-SIGNOFF"
SECTION_OF_FORM = {"short": FIGURES, "full": FIGURES_SIGNOFF}
HISTORY_HEADING = "**Record, not the block's current figures"
VIEWS = {"schematic": ("schematic",), "pex": ("schematic", "layout")}
ALL_VIEWS = ("schematic", "layout")
TABLE_HEAD = "| row | netlist | quantity | brief | limit | worst | where | margin | verdict |"
OUTLINE_MIN_UM = 50.0   # a "W x H um" with both sides at least this is a block outline, not a device

_BEGIN = re.compile(r"<!-- (?P<name>[^<>]+?) BEGIN(?P<attrs>[^<>]*?)-->")
_END = "<!-- {} END -->"


# ------------------------------------------------------------------ sources stamp
def _feeds(block: str, root: Path) -> list[str]:
    import yaml
    cfg = root / "blocks" / block / "block.yaml"
    data = yaml.safe_load(cfg.read_text()) if cfg.is_file() else {}
    return sorted({f["block"] for f in ((data or {}).get("feeds") or {}).values() if isinstance(f, dict)})


def source_files(block: str, views: tuple[str, ...] = ALL_VIEWS, root: Path = ROOT,
                 _seen: set | None = None) -> list[Path]:
    """What a block's measured figures are made from: block.yaml, the schematic and symbols
    (xschem/), the benches (cace/: datasheet, templates, stand-ins), every SPICE model file in the
    block's folder (e.g. the DCO's spiral_pi.spice), with "layout" in `views` the layout scripts
    (layout/), and the same of every block that feeds it (block.yaml `feeds`), and
    spice/corners.lib.  Not: the page, plots, LEF, Verilog-A model, draft generators, scripts."""
    seen = set() if _seen is None else _seen
    if block in seen:
        return []
    seen.add(block)
    b = root / "blocks" / block
    if not b.is_dir():
        raise FlowError(f"no block folder {b}")
    files = {b / "block.yaml"}
    for sub in ("xschem", "cace") + (("layout",) if "layout" in views else ()):
        files |= {p for p in (b / sub).rglob("*") if p.is_file() and "__pycache__" not in p.parts}
    files |= {p for ext in ("*.spice", "*.lib") for p in b.rglob(ext)
              if "draft" not in p.relative_to(b).parts and p.is_file()}
    out = sorted(f for f in files if f.is_file())
    for f in _feeds(block, root):
        out += source_files(f, views, root, seen)
    return out


# block.yaml keys that change no measured figure of a full run: CI's short form, the planted
# faults, the block's own layout rules (comments do not count either: the data is hashed)
NOT_FIGURES = ("short", "faults", "layout_rules")


def _content(f: Path) -> bytes:
    if f.name != "block.yaml":
        return f.read_bytes()
    import yaml
    data = yaml.safe_load(f.read_text()) or {}
    return json.dumps({k: v for k, v in data.items() if k not in NOT_FIGURES}, sort_keys=True).encode()


def sources_stamp(block: str, views: tuple[str, ...] = ALL_VIEWS, by: str | None = None,
                  root: Path = ROOT) -> str:
    """12 hex digits of a SHA-256 over the relative path and content of every file of
    source_files and spice/corners.lib (block.yaml as its data, without NOT_FIGURES).  The
    generating script (`by`) is named in the marker, not hashed: the stamp ties a table to the
    circuit and the benches it was measured on; a change of a script's own method is its
    author's to rerun."""
    files = source_files(block, views, root) + [root / "spice" / "corners.lib"]
    h = hashlib.sha256()
    for f in sorted(set(files)):
        if not f.is_file():
            raise FlowError(f"{block}: source {f} is missing")
        h.update(str(f.relative_to(root)).encode() + b"\0" + _content(f) + b"\0")
    return h.hexdigest()[:12]


def _views_text(views: tuple[str, ...]) -> str:
    return "+".join(views)


def stamp_attrs(block: str, views: tuple[str, ...], by: str | None = None, stamp: str | None = None,
                root: Path = ROOT) -> str:
    """The BEGIN marker's attributes of a section measured now (or with `stamp` taken earlier)."""
    by = rel_path(by, root)
    st = stamp or sources_stamp(block, views, by, root)
    return f"sources={st} of={_views_text(views)}" + (f" by={by}" if by else "")


def rel_path(path: str | Path | None, root: Path = ROOT) -> str | None:
    if path is None:
        return None
    p = Path(path)
    return str(p.resolve().relative_to(root)) if p.is_absolute() else str(p)


# ------------------------------------------------------------------ sections
@dataclass
class Section:
    name: str
    attrs: dict
    words: list
    body: str
    line: int            # of the BEGIN marker, 1-based
    start: int           # offset of the BEGIN marker
    end: int             # offset just past the END marker

    @property
    def history(self) -> bool:
        return "history" in self.words


def parse(text: str, page: str = "DATASHEET.md") -> list[Section]:
    """Every marked section, in order.  FlowError on a BEGIN without its END, an END without
    a BEGIN, a section inside another, or a name used twice."""
    out, pos = [], 0
    while True:
        m = _BEGIN.search(text, pos)
        if not m:
            break
        name = m.group("name").strip()
        end_marker = _END.format(name)
        e = text.find(end_marker, m.end())
        line = text.count("\n", 0, m.start()) + 1
        if e < 0:
            raise FlowError(f"{page}:{line}: section {name} has no '{end_marker}'")
        inner = _BEGIN.search(text, m.end(), e)
        if inner:
            raise FlowError(f"{page}:{text.count(chr(10), 0, inner.start()) + 1}: section "
                            f"{inner.group('name').strip()} inside section {name}")
        attrs, words = {}, []
        for w in m.group("attrs").split():
            k, eq, v = w.partition("=")
            if eq:
                attrs[k] = v
            else:
                words.append(w)
        body = text[m.end():e].strip("\n")
        out.append(Section(name, attrs, words, body, line, m.start(), e + len(end_marker)))
        pos = e + len(end_marker)
    names = [s.name for s in out]
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise FlowError(f"{page}: section {dup[0]} appears twice")
    stray = [m for m in re.finditer(r"<!-- ([^<>]+?) END -->", text)
             if not any(s.start <= m.start() < s.end for s in out)]
    if stray:
        raise FlowError(f"{page}:{text.count(chr(10), 0, stray[0].start()) + 1}: '{stray[0].group(0)}' "
                        "without its BEGIN")
    return out


def set_section(text: str, name: str, attrs: str, lines: list[str]) -> str | None:
    """The page with section `name` rewritten (marker attributes and body), or None when it has
    no such section."""
    for s in parse(text):
        if s.name == name:
            head = f"<!-- {name} BEGIN{' ' + attrs if attrs else ''} -->"
            return text[:s.start] + head + "\n" + "\n".join(lines) + "\n" + _END.format(name) + text[s.end:]
    return None


def page_path(block: str, root: Path = ROOT) -> Path:
    return root / "blocks" / block / "DATASHEET.md"


def replace_section(block: str, name: str, lines: list[str], *, views: tuple[str, ...] = ALL_VIEWS,
                    by: str | Path | None = None, stamp: str | None = None, page: Path | None = None,
                    root: Path = ROOT) -> bool:
    """Rewrite the section `name` of blocks/<b>/DATASHEET.md (a table a script measured; the
    prose around it is by hand) with its sources stamp: `stamp` as taken when the measurement
    started (sources_stamp(block, views, by)), else taken now.  `views`: what it was measured
    on (VIEWS[source]); `by`: the generating script when it is a block's own.  False when the
    page has no such section."""
    page = page or page_path(block, root)
    text = page.read_text()
    new = set_section(text, name, stamp_attrs(block, views, by, stamp, root), lines)
    if new is None:
        return False
    page.write_text(new)
    return True


def mark_history(block: str, name: str, why: str, page: Path | None = None, root: Path = ROOT) -> None:
    """Mark section `name` as a record of an earlier circuit: the marker says `history`, its
    first line HISTORY_HEADING with `why` (what it measured and when)."""
    page = page or page_path(block, root)
    text = page.read_text()
    sec = next((s for s in parse(text, str(page)) if s.name == name), None)
    if sec is None:
        raise FlowError(f"{page}: no section {name}")
    if not why.strip():
        raise FlowError("a history section needs its why (what it measured, when)")
    body = sec.body.splitlines()
    if body and body[0].startswith(HISTORY_HEADING):
        body = body[1:]
    while body and not body[0].strip():
        body = body[1:]
    page.write_text(set_section(text, name, "history", [f"{HISTORY_HEADING} ({why.strip()}).**", "", *body]))


# ------------------------------------------------------------------ the figures
def _decimals(lc: float) -> int:
    return max(0, -math.floor(math.log10(lc) + 1e-9))


def build_form(block: str, build: Path = BUILD) -> str | None:
    """'short' or 'full' when every results file of the block in `build` has that form; None
    when there are none; FlowError when they mix (no section can be compared with them)."""
    forms = {}
    for p in sorted((build / block / "results").glob("*.json")) if (build / block / "results").is_dir() else []:
        try:
            data = json.loads(p.read_text())
        except ValueError:
            continue
        if isinstance(data, dict) and "measurements" in data:
            forms[p.name] = data.get("form", "full")
    if not forms:
        return None
    if len(set(forms.values())) > 1:
        raise FlowError(f"{block}: build/{block}/results mixes forms ("
                        + ", ".join(f"{k} {v}" for k, v in sorted(forms.items())) + "): rerun make test or make signoff")
    return next(iter(forms.values()))


@dataclass
class Figure:
    row: str
    netlist: str
    quantity: str
    cells: dict = field(default_factory=dict)   # column -> text
    lc: float | None = None                      # least count of the unit (worst, margin)
    unit: str = ""


COLUMNS = ("brief", "limit", "worst", "where", "margin", "verdict")


def figures(block: str, build: Path = BUILD, spec: specmod.Spec | None = None) -> list[Figure]:
    """The block's rows on both netlists as the spec check judges `build`; worst and margin in
    whole least counts of the unit (the resolution the figure is judged at)."""
    spec = spec or specmod.load()
    lines, _ = check.judge(spec, [block], build, openlist.load(spec=spec).figures)
    mine = {r.id: r for r in spec.rows_of(block)}
    out = []
    for ln in lines:
        if ln.row not in mine:
            continue
        chk = next(c for c in mine[ln.row].checks if c.quantity == ln.quantity)
        f = Figure(ln.row, ln.source, ln.quantity, {"brief": ln.brief, "limit": ln.limit, "worst": ln.worst,
                                                     "where": ln.where, "margin": ln.margin, "verdict": ln.verdict},
                   chk.least_count, chk.unit)
        meas = check.load_block_results(build, block, ln.source) or []
        vals = [to_unit(m.value, chk.unit) for m in meas if m.quantity == ln.quantity and m.value is not None]
        if vals and ln.worst not in ("-", "none"):
            v = min(vals, key=chk.margin)      # the spec check's worst: the least margin
            d = _decimals(chk.least_count)
            f.cells["worst"] = f"{chk.counts(v) * chk.least_count:.{d}f}"
            if ln.margin != "-":
                f.cells["margin"] = f"{chk.margin(v):+.{d}f}"
        out.append(f)
    return out


def _gds_box(build: Path, block: str, top: str) -> tuple[float, float] | None:
    gds = build / block / "layout" / f"{block}.gds"
    if not gds.is_file():
        return None
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    box = ly.cell(top).dbbox()
    return box.width(), box.height()


def device_counts(cdl: Path) -> dict[str, int]:
    """Kit device model -> instances (m counted) of a CDL netlist (what LVS holds the layout to)."""
    counts: dict[str, int] = defaultdict(int)
    for ln in cdl.read_text().splitlines():
        tok = ln.split()
        if not tok or tok[0][:1].upper() not in "MQRCLD":
            continue
        m = re.search(r"\$\[(\w+)\]", ln)
        if m:
            model = m.group(1)
        else:
            first = next((i for i, x in enumerate(tok) if "=" in x), len(tok))
            model = tok[first - 1]
        mult = re.search(r"\bm=(\d+)", ln)
        counts[model] += int(mult.group(1)) if mult else 1
    return dict(counts)


def layout_facts(block: str, build: Path = BUILD) -> list[str]:
    """The Layout line's facts, each 'label text': DRC, LVS, outline, area, devices (by kit
    model, the schematic's CDL that LVS matched), extraction R/C counts and its audit; from
    build/<b>/signoff.json (the outline `bbox_um`, else the GDS's top-cell box)."""
    so = build / block / "signoff.json"
    if not so.is_file():
        return ["layout not signed off in this build"]
    s = json.loads(so.read_text())
    box = s.get("bbox_um")
    if not box:
        top = check.block_cfg(block).get("top", block)
        box = _gds_box(build, block, top)
    au = s.get("pex_audit") or {}
    drc = (f"DRC did not run whole ({s['drc_error']})" if s.get("drc_error")
           else f"DRC {s.get('drc_violations')} violations")
    # which decks ran, as the sign-off recorded it (bospur.drc.scope); a sign-off from before
    # issue 37 recorded none (its deck left out the antenna rules)
    facts = [f"{drc} ({s.get('drc_scope') or 'decks not recorded: rerun the sign-off'})", f"LVS {s.get('lvs')}"]
    if box:
        w, h = box
        facts += [f"outline {w:.2f} x {h:.2f} um", f"area {round(w * h)} um^2"]
    else:
        facts += [f"area {round(s.get('area_um2', 0))} um^2 (outline not recorded)"]
    cdl = build / block / f"{block}.cdl"
    if cdl.is_file() and s.get("lvs") == "match":
        facts += ["devices " + ", ".join(f"{n} {m}" for m, n in sorted(device_counts(cdl).items()))]
    if au:
        facts += [f"extraction kpex 2.5D RC: {au.get('resistors')} R and {au.get('capacitors')} C",
                  "audit " + ("clean (every kit device live)" if not au.get("problems") else "FAILS")]
    else:
        facts += ["extraction " + ("kpex 2.5D, not audited" if s.get("pex_netlist") else "not run")]
    return facts


def _intro(block: str, form: str) -> str:
    if form == "short":
        return (f"Generated by `python -m bospur.datasheet --block {block}` from a `make test` build: the "
                "short form (every corner; the supplies and Monte Carlo samples of block.yaml `short`, as "
                "`where` counts them).  CI regenerates it from its own build and fails on any difference "
                "(worst and margin within one least count of the unit, everything else exactly).  "
                f"The full form of `make signoff` is the section {FIGURES_SIGNOFF}.")
    return (f"Generated by `make signoff BLOCK={block}` (or `python -m bospur.datasheet --block {block}` after "
            "it) from a full build: every supply and the spec's Monte Carlo samples.  CI cannot rerun it; it "
            "holds it to its sources stamp.")


def figures_lines(block: str, form: str, build: Path = BUILD, spec: specmod.Spec | None = None,
                  figs: list[Figure] | None = None) -> list[str]:
    out = [_intro(block, form), "", TABLE_HEAD, "|---|---|---|---|---|---|---|---|---|"]
    for f in figs if figs is not None else figures(block, build, spec):
        out.append(f"| {f.row} | {f.netlist} | {f.quantity} | " + " | ".join(f.cells[c] for c in COLUMNS) + " |")
    out += ["", "Layout: " + "; ".join(layout_facts(block, build)) + "."]
    return out


def plot(block: str, build: Path = BUILD) -> Path | None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import yaml
    spec = specmod.load()
    ds = yaml.safe_load((block_dir(block) / "cace" / f"{block}.yaml").read_text())
    units = {q: d["unit"] for p in ds["parameters"].values() for q, d in p.get("spec", {}).items()
             if isinstance(d, dict) and "unit" in d}
    units.update({c.quantity: c.unit for r in spec.rows for c in r.checks})
    series: dict = defaultdict(lambda: defaultdict(list))
    for source in check.SOURCES:
        path = build / block / "results" / f"{source}.json"
        if not path.is_file():
            continue
        for m in load_results(path):
            parts = m.where.split()
            if m.value is None or len(parts) < 2 or parts[0] == "mc" or not parts[1].endswith("V"):
                continue
            unit = units.get(m.quantity)
            v = to_unit(m.value, unit) if unit else m.value
            series[m.quantity][(source, parts[0])].append((float(parts[1][:-1]), v))
    if not series:
        return None
    ncol = min(3, len(series))
    nrow = -(-len(series) // ncol)
    fig, axes = plt.subplots(nrow, ncol, figsize=(4.2 * ncol, 3.2 * nrow), squeeze=False)
    for ax in axes.flat[len(series):]:
        ax.set_visible(False)
    for ax, (q, curves) in zip(axes.flat, sorted(series.items())):
        for (source, corner), pts in sorted(curves.items()):
            pts.sort()
            ax.plot(*zip(*pts), marker="o", ls="-" if source == "schematic" else "--",
                    label=f"{corner} {'sch' if source == 'schematic' else 'pex'}")
        for r in spec.rows:
            for c in r.checks:
                if c.quantity == q:
                    for lim in (c.min, c.max):
                        if lim is not None:
                            ax.axhline(lim, color="red", lw=0.8)
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel(f"{q} ({units.get(q, 'SI')})")
        ax.grid(alpha=0.3)
    axes.flat[0].legend(fontsize=7)
    fig.suptitle(f"{block}: bench quantities vs VDD (red: spec limits)")
    fig.tight_layout()
    out = block_dir(block) / "datasheet.png"
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def update(block: str, build: Path = BUILD, plots: bool = True) -> Path:
    """Rewrite the figures section of the build's form (FIGURES from a make test build,
    FIGURES-SIGNOFF from a make signoff build) and, with `plots`, the plots it links."""
    form = build_form(block, build)
    if form is None:
        raise FlowError(f"{block}: no results in {build / block / 'results'}: run make test or make signoff")
    name = SECTION_OF_FORM[form]
    page = page_path(block)
    text = page.read_text() if page.is_file() else f"# {block}\n"
    if not any(s.name == name for s in parse(text, str(page))):
        text += f"\n<!-- {name} BEGIN -->\n<!-- {name} END -->\n"
    body = figures_lines(block, form, build)
    if plots and build == BUILD:
        png = plot(block, build)
        body += [""] + ([f"![{block} figures](datasheet.png)"] if png else [])
        # a block's own plots (blocks/<b>/plots.py: plots() -> [png paths in the block folder])
        hook = block_dir(block) / "plots.py"
        if hook.is_file():
            import importlib.util
            spec_ = importlib.util.spec_from_file_location(f"{block}_plots", hook)
            mod = importlib.util.module_from_spec(spec_)
            spec_.loader.exec_module(mod)
            for p in mod.plots():
                body += ["", f"![{p.stem}]({p.name})"]
    attrs = f"form={form}"
    if form == "full":
        so = build / block / "signoff.json"
        stamp = json.loads(so.read_text()).get("sources") if so.is_file() else None
        if not stamp:
            raise FlowError(f"{block}: {so} records no sources stamp: rerun make signoff")
        attrs += f" sources={stamp} of={_views_text(ALL_VIEWS)}"
    page.write_text(set_section(text, name, attrs, body))
    return page


# ------------------------------------------------------------------ the check
def _table(body: str) -> tuple[dict, list[str]]:
    """(row, netlist, quantity) -> cells of a figures table; and the problems reading it."""
    rows, bad = {}, []
    for ln in body.splitlines():
        if not ln.startswith("|") or ln.startswith(TABLE_HEAD) or ln.startswith("|---"):
            continue
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != 3 + len(COLUMNS):
            bad.append(f"table line '{ln[:60]}' has {len(cells)} cells, not {3 + len(COLUMNS)}")
            continue
        rows[tuple(cells[:3])] = dict(zip(COLUMNS, cells[3:]))
    return rows, bad


def _layout_line(body: str) -> list[str] | None:
    for ln in body.splitlines():
        if ln.startswith("Layout: "):
            return [x.strip() for x in ln[len("Layout: "):].rstrip(".").split(";")]
    return None


def _num(text: str) -> float | None:
    try:
        return float(text)
    except ValueError:
        return None


def compare_figures(sec: Section, want: list[str], figs: list[Figure], where: str) -> list[str]:
    """What differs between a page's figures section and the one the build gives."""
    probs = []
    got_rows, bad = _table(sec.body)
    probs += [f"{where}: {b}" for b in bad]
    want_rows = {(f.row, f.netlist, f.quantity): f for f in figs}
    for key, f in want_rows.items():
        name = " ".join(key)
        if key not in got_rows:
            probs.append(f"{where}: {name}: missing from the page (the build gives {f.cells['worst']} "
                         f"{f.cells['verdict']})")
            continue
        page = got_rows[key]
        for col in COLUMNS:
            a, b = page[col], f.cells[col]
            if col in ("worst", "margin") and f.lc and _num(a) is not None and _num(b) is not None:
                if abs(round(_num(a) / f.lc) - round(_num(b) / f.lc)) > 1:
                    probs.append(f"{where}: {name} {col}: page {a}, build {b} {f.unit} "
                                 f"(tolerance one least count, {f.lc:g})")
            elif a != b:
                probs.append(f"{where}: {name} {col}: page '{a}', build '{b}'")
    for key in got_rows.keys() - want_rows.keys():
        probs.append(f"{where}: {' '.join(key)}: on the page, not a figure of the build")
    got_lay, want_lay = _layout_line(sec.body), _layout_line("\n".join(want))
    if got_lay is None:
        probs.append(f"{where}: no 'Layout: ' line (the build gives: {'; '.join(want_lay)})")
    elif got_lay != want_lay:
        for i in range(max(len(got_lay), len(want_lay))):
            a = got_lay[i] if i < len(got_lay) else "(nothing)"
            b = want_lay[i] if i < len(want_lay) else "(nothing)"
            if not _same_fact(a, b):
                probs.append(f"{where}: Layout: page '{a}', build '{b}'")
    intro = want[0]
    if intro not in sec.body:
        probs.append(f"{where}: its first line is not the generated statement of its form ('{intro[:70]}...')")
    return probs


# kpex's element counts spread from run to run on one layout (its anonymous net numbering, and
# with it which tiny coupling caps fall under the lumping threshold, is not reproducible:
# measured 13394 and 13395 C in two CI runs of the DCO, R equal): the counts agree within this
# share of the build's (at least one element); every other layout fact exactly
EXTRACTION_SPREAD = 0.001
_EXTRACTION = re.compile(r"^extraction kpex 2\.5D RC: (\d+) R and (\d+) C$")


def _same_fact(page: str, build: str) -> bool:
    a, b = _EXTRACTION.match(page), _EXTRACTION.match(build)
    if a and b:
        return all(abs(int(x) - int(y)) <= max(1, EXTRACTION_SPREAD * int(y)) for x, y in zip(a.groups(), b.groups()))
    return page == build


_AREA = re.compile(r"(?<![/\w.,])\d[\d,]*(?:\.\d+)?\s*(?:um\^2|um²|µm²|mm\^2|mm²)")
_RC = re.compile(r"\b\d[\d,]*\s+(?:wiring\s+)?(?:R|resistors)\b,?\s+(?:and\s+)?\d[\d,]*\s+(?:C|capacitors)\b")
_WIRES = re.compile(r"\b\d[\d,]*\s+wiring\s+(?:resistors|capacitors)\b")
_OUTLINE = re.compile(r"\b(\d+(?:\.\d+)?)\s*x\s*(\d+(?:\.\d+)?)\s*um\b")


def prose_facts(text: str, sections: list[Section]) -> list[tuple[int, str]]:
    """(line, text) of every layout fact stated by hand outside the marked sections: an area,
    an extraction's R/C count, a block outline (both sides >= OUTLINE_MIN_UM)."""
    flat = text.replace("\n", " ")
    out = []
    for rx in (_AREA, _RC, _WIRES, _OUTLINE):
        for m in rx.finditer(flat):
            if any(s.start <= m.start() < s.end for s in sections):
                continue
            if rx is _OUTLINE and min(float(m.group(1)), float(m.group(2))) < OUTLINE_MIN_UM:
                continue
            out.append((text.count("\n", 0, m.start()) + 1, m.group(0)))
    return sorted(set(out))


# a unit of a measured figure (spec.yaml's units, MHz and the time units of the benches): a table
# whose cells give numbers in one of them is a table of measurements
_FIGURE_UNIT = re.compile(r"(?<![\w/])(?:GHz|MHz/V|MHz|kHz|dBc|mA|uA|%/V|us|ns|ps|Vpp|LSB|mm\^2)(?![\w^])")


def prose_tables(text: str, sections: list[Section]) -> list[int]:
    """The first line of every table of measured figures outside the marked sections (a table
    whose cells name a figure's unit and give numbers): nothing holds such a table to the build
    or to the sources it was measured on, so it must be generated, stamped or a record."""
    out, start, pos, rows = [], None, 0, []
    lines = text.splitlines(keepends=True)
    for i, ln in enumerate(lines + [""]):
        if ln.startswith("|"):
            if start is None:
                start, first_pos, rows = i, pos, []
            rows.append(ln)
        elif start is not None:
            inside = any(s.start <= first_pos < s.end for s in sections)
            body = rows[2:] if len(rows) > 2 and set(rows[1].strip()) <= set("|-: ") else rows[1:]
            if not inside and _FIGURE_UNIT.search("".join(rows)) and any(re.search(r"\d", r) for r in body):
                out.append(start + 1)
            start = None
        pos += len(ln)
    return out


def problems(block: str, build: Path = BUILD, page: Path | None = None, root: Path = ROOT,
             spec: specmod.Spec | None = None, write_to: Path | None = None) -> list[str]:
    """Everything on blocks/<b>/DATASHEET.md that the build and the sources do not bear out,
    one line each, naming the section and the figure.  `write_to`: where to write the page as
    this build regenerates it, when it differs (the CI's copy, to compare or take)."""
    page = page or page_path(block, root)
    rel = page.relative_to(root) if page.is_relative_to(root) else page
    if not page.is_file():
        return [f"{rel}: missing"]
    text = page.read_text()
    try:
        secs = parse(text, str(rel))
    except FlowError as exc:
        return [str(exc)]
    probs = []
    try:
        form = build_form(block, build)
    except FlowError as exc:
        form, probs = "mixed", [str(exc)]
    by_name = {s.name: s for s in secs}
    if FIGURES not in by_name:
        probs.append(f"{rel}: no {FIGURES} section")
    if form is None:
        probs.append(f"{rel}: no results in {build / block / 'results'}: the figures cannot be compared")
    # a build of other sources than the tree's proves nothing about the page (CI's never is)
    so = build / block / "signoff.json"
    built_from = json.loads(so.read_text()).get("sources") if so.is_file() else None
    if built_from and built_from != sources_stamp(block, ALL_VIEWS, None, root):
        probs.append(f"{rel}: {so} was built from other sources (stamp {built_from}, the tree's "
                     f"{sources_stamp(block, ALL_VIEWS, None, root)}): rerun make test before comparing")
    stamps: dict = {}
    regenerated = text
    for s in secs:
        where = f"{rel} {s.name} (line {s.line})"
        if s.history:
            first = s.body.lstrip("\n").splitlines()[0] if s.body.strip() else ""
            if not first.startswith(HISTORY_HEADING):
                probs.append(f"{where}: marked history, but its first line is not the heading "
                             f"'{HISTORY_HEADING} (what, when).**'")
            continue
        if s.name == FIGURES_SIGNOFF and not s.body.strip():
            continue   # not signed off since the page was made: claims nothing
        if s.name in (FIGURES, FIGURES_SIGNOFF):
            want_form = "short" if s.name == FIGURES else "full"
            if s.attrs.get("form") != want_form:
                probs.append(f"{where}: its marker does not state form={want_form} (it says "
                             f"'{' '.join([*s.words, *(f'{k}={v}' for k, v in s.attrs.items())]) or 'nothing'}')")
                continue
            if form == want_form:
                spec = spec or specmod.load()
                figs = figures(block, build, spec)
                want = figures_lines(block, form, build, spec, figs)
                got = compare_figures(s, want, figs, where)
                if got:
                    probs += got
                    tail = [ln for ln in s.body.splitlines() if ln.startswith("![")]
                    regenerated = set_section(regenerated, s.name, f"form={form}" + (
                        f" {' '.join(f'{k}={v}' for k, v in s.attrs.items() if k != 'form')}" if form == "full" else ""),
                        want + ([""] + tail if tail else []))
                continue
            if s.name == FIGURES:
                if not s.body.strip():
                    probs.append(f"{where}: empty: regenerate it from a make test build")
                # a full build (make signoff) cannot give the short form's figures: not compared
                continue
        if not s.body.strip() and "sources" not in s.attrs:
            continue   # an empty section claims nothing
        st = s.attrs.get("sources")
        if not st:
            probs.append(f"{where}: no sources stamp in its marker: regenerate it (make signoff or its "
                         "script) or mark it history (python -m bospur.datasheet --history)")
            continue
        views = tuple(v for v in s.attrs.get("of", "+".join(ALL_VIEWS)).split("+") if v)
        if set(views) - set(ALL_VIEWS):
            probs.append(f"{where}: of={s.attrs.get('of')} names no view ({', '.join(ALL_VIEWS)})")
            continue
        key = (views, s.attrs.get("by"))
        if key not in stamps:
            try:
                stamps[key] = sources_stamp(block, views, s.attrs.get("by"), root)
            except FlowError as exc:
                stamps[key] = f"({exc})"
        if st != stamps[key]:
            probs.append(f"{where}: measured on other sources (stamp {st}, the current sources {stamps[key]}): "
                         "regenerate it or mark it history")
    for line in prose_tables(text, secs):
        probs.append(f"{rel}:{line}: a table of measured figures outside the marked sections (nothing "
                     "holds it to the build or its sources): generate or stamp it, or move it under a "
                     "history heading")
    for line, fact in prose_facts(text, secs):
        probs.append(f"{rel}:{line}: hand-written layout fact '{fact}' outside the generated sections: "
                     "take it from the Layout line, or move it under a history heading")
    if write_to is not None and regenerated != text:
        write_to.parent.mkdir(parents=True, exist_ok=True)
        write_to.write_text(regenerated)
        probs.append(f"{rel}: the page as this build gives it: {write_to} (python -m bospur.datasheet "
                     f"--block {block} writes it in place)")
    return probs


def check_blocks(blocks: list[str], build: Path = BUILD) -> tuple[list[str], bool]:
    """The spec check's lines: per block with a page, 'pass' or each problem."""
    out, ok = [], True
    for b in blocks:
        if not page_path(b).is_file():
            continue
        probs = problems(b, build, write_to=build / b / "DATASHEET.md")
        ok &= not probs
        out.append(f"  {b:10s} blocks/{b}/DATASHEET.md: " + ("PASS (figures and layout as this build gives them, "
                   "every other section stamped with the current sources or marked history)" if not probs
                   else f"FAIL ({len(probs)})"))
        out += [f"    {p}" for p in probs]
    return out, ok


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", help="the block (default: every block with a page, for --check)")
    ap.add_argument("--check", action="store_true", help="check the page(s) against build/ and the sources")
    ap.add_argument("--no-plots", action="store_true", help="rewrite the figures section only")
    ap.add_argument("--history", metavar="NAME", help="mark section NAME as a record of an earlier circuit")
    ap.add_argument("--why", default="", help="with --history: what it measured and when")
    ap.add_argument("--build", type=Path, default=BUILD, help="the build to read (default build/)")
    a = ap.parse_args(argv)
    if a.check:
        blocks = [a.block] if a.block else check.built_blocks()
        lines, ok = check_blocks(blocks, a.build)
        print("\n".join(lines))
        return 0 if ok else 1
    if not a.block:
        ap.error("--block is required")
    block_dir(a.block)
    if a.history:
        mark_history(a.block, a.history, a.why)
        print(f"blocks/{a.block}/DATASHEET.md: {a.history} marked history")
        return 0
    page = update(a.block, a.build, plots=not a.no_plots)
    print(f"{page.relative_to(ROOT)}: {SECTION_OF_FORM[build_form(a.block, a.build)]} rewritten from {a.build}")
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
