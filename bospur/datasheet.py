"""A block's datasheet page: the measured figures with margins, and plots.

blocks/<b>/DATASHEET.md is written by hand except the part between the
FIGURES markers, which `make signoff BLOCK=<b>` regenerates from the latest
results (the same judgement as the spec check), and the plot it links,
blocks/<b>/datasheet.png: each bench quantity against VDD, one line per corner.
"""
from __future__ import annotations

import json
import re
from collections import defaultdict
from pathlib import Path

from . import check, openlist
from . import spec as specmod
from .env import BUILD, block_dir
from .results import load as load_results, to_unit

BEGIN, END = "<!-- FIGURES BEGIN (make signoff) -->", "<!-- FIGURES END -->"


def figures(block: str) -> str:
    spec = specmod.load()
    lines, _ = check.judge(spec, [block], BUILD, openlist.load(spec=spec).figures)
    mine = {r.id for r in spec.rows_of(block)}
    rows = [ln for ln in lines if ln.row in mine]
    out = ["| row | netlist | quantity | brief | limit | worst | where | margin | verdict |",
           "|---|---|---|---|---|---|---|---|---|"]
    out += [f"| {ln.row} | {ln.source} | {ln.quantity} | {ln.brief} | {ln.limit} | {ln.worst} | "
            f"{ln.where} | {ln.margin} | {ln.verdict} |" for ln in rows]
    so = BUILD / block / "signoff.json"
    if so.is_file():
        s = json.loads(so.read_text())
        au = s.get("pex_audit") or {}
        ext = (f"kpex 2.5D RC, {au.get('resistors')} R and {au.get('capacitors')} C, every kit device live "
               f"(audit {'clean' if not au.get('problems') else 'FAILS'})" if au else
               ("kpex 2.5D" if s.get("pex_netlist") else "not run"))
        drc_text = (f"DRC did not run whole ({s['drc_error']})" if s.get("drc_error")
                    else f"DRC {s.get('drc_violations')} violations")
        out += ["", f"Layout: {drc_text} (kit deck, full, no density), "
                    f"LVS {s.get('lvs')}, area {s.get('area_um2', 0):.0f} um^2, extraction {ext}."]
    return "\n".join(out)


def plot(block: str) -> Path | None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    spec = specmod.load()
    import yaml
    ds = yaml.safe_load((block_dir(block) / "cace" / f"{block}.yaml").read_text())
    units = {q: d["unit"] for p in ds["parameters"].values() for q, d in p.get("spec", {}).items()
             if isinstance(d, dict) and "unit" in d}
    units.update({c.quantity: c.unit for r in spec.rows for c in r.checks})
    series: dict = defaultdict(lambda: defaultdict(list))
    for source in check.SOURCES:
        path = BUILD / block / "results" / f"{source}.json"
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


def update(block: str) -> Path:
    page = block_dir(block) / "DATASHEET.md"
    text = page.read_text() if page.is_file() else f"# {block}\n\n{BEGIN}\n{END}\n"
    if BEGIN not in text:
        text += f"\n{BEGIN}\n{END}\n"
    png = plot(block)
    body = figures(block) + (f"\n\n![{block} figures](datasheet.png)" if png else "")
    # a block's own plots (blocks/<b>/plots.py: plots() -> [png paths in the block folder])
    hook = block_dir(block) / "plots.py"
    if hook.is_file():
        import importlib.util
        spec_ = importlib.util.spec_from_file_location(f"{block}_plots", hook)
        mod = importlib.util.module_from_spec(spec_)
        spec_.loader.exec_module(mod)
        for p in mod.plots():
            body += f"\n\n![{p.stem}]({p.name})"
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: f"{BEGIN}\n{body}\n{END}", text,
                  flags=re.S)
    page.write_text(text)
    return page


def replace_section(block: str, name: str, lines: list[str]) -> bool:
    """Rewrite the part of blocks/<b>/DATASHEET.md between `<!-- NAME BEGIN -->` and
    `<!-- NAME END -->` (a table a script measures; the prose around it is by hand)."""
    page = block_dir(block) / "DATASHEET.md"
    text = page.read_text()
    b, e = f"<!-- {name} BEGIN -->", f"<!-- {name} END -->"
    if b not in text or e not in text:
        return False
    page.write_text(text[:text.index(b) + len(b)] + "\n" + "\n".join(lines) + "\n" + text[text.index(e):])
    return True

