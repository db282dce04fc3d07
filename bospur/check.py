"""The spec check: every measured figure held against spec/spec.yaml.

Prints one table: row, the brief's figure, the limit in force, the worst
measured value, where it was measured (netlist source, corner, VDD, MC seed),
the margin and PASS/FAIL.  Rows whose block is not built print "not built" and
never pass.  Then each built block's layout sign-off (DRC, LVS, extraction).
Exit status 1 if anything of a built block fails.

    python -m bospur.check [--blocks bias,dco] [--results-dir build]
"""
from __future__ import annotations

import argparse
import json

import yaml
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spec as specmod
from .env import BLOCKS, BUILD, FlowError, run_main
from .results import Measurement, load as load_results, to_unit

SOURCES = ("schematic", "pex")


def built_blocks() -> list[str]:
    return sorted(p.name for p in BLOCKS.iterdir() if (p / "cace" / f"{p.name}.yaml").is_file())


def stage(block: str) -> str:
    """'signoff' (every view built) or 'schematic' (layout not yet drawn): from block.yaml."""
    cfg = BLOCKS / block / "block.yaml"
    return yaml.safe_load(cfg.read_text()).get("stage", "signoff") if cfg.is_file() else "signoff"


@dataclass
class Line:
    row: str
    source: str
    quantity: str
    brief: str
    limit: str
    worst: str
    where: str
    margin: str
    verdict: str


def _fmt(x: float | None) -> str:
    return "-" if x is None else f"{x:.4g}"


def judge(spec: specmod.Spec, blocks: list[str], results_dir: Path) -> tuple[list[Line], bool]:
    lines: list[Line] = []
    ok = True
    for row in spec.rows:
        for chk in row.checks:
            brief = _fmt(chk.brief_figure) if chk.brief_figure is not None else "(derived)"
            if row.owner not in blocks:
                lines.append(Line(row.id, "-", chk.quantity, brief, chk.limit_text(), "-", "-", "-",
                                  "not built"))
                continue
            for source in SOURCES:
                if source == "pex" and stage(row.owner) != "signoff":
                    # no layout yet: the post-layout figure does not exist, and never passes
                    lines.append(Line(row.id, source, chk.quantity, brief, chk.limit_text(), "-",
                                      "layout not built", "-", "not built"))
                    continue
                path = results_dir / row.owner / "results" / f"{source}.json"
                if not path.is_file():
                    lines.append(Line(row.id, source, chk.quantity, brief, chk.limit_text(), "-",
                                      "no results (run make test)", "-", "FAIL"))
                    ok = False
                    continue
                meas = [m for m in load_results(path) if m.quantity == chk.quantity]
                line = _worst(row.id, source, chk, meas, brief)
                ok &= line.verdict == "PASS"
                lines.append(line)
    return lines, ok


def _worst(row_id: str, source: str, chk: specmod.Check, meas: list[Measurement], brief: str) -> Line:
    if not meas:
        return Line(row_id, source, chk.quantity, brief, chk.limit_text(), "-",
                    "no bench measures it", "-", "FAIL")
    broken = [m for m in meas if m.value is None]
    if broken:
        m = broken[0]
        return Line(row_id, source, chk.quantity, brief, chk.limit_text(), "none",
                    f"{m.parameter} {m.where}: {m.error}", "-", "FAIL")
    scored = [(chk.margin(to_unit(m.value, chk.unit)), m) for m in meas]
    margin, m = min(scored, key=lambda t: t[0])
    v = to_unit(m.value, chk.unit)
    return Line(row_id, source, chk.quantity, brief, f"{chk.limit_text()} {chk.unit}",
                f"{v:.4g}", f"{m.where} (n={len(meas)})", f"{margin:+.3g}",
                "PASS" if chk.passes(v) else "FAIL")


def signoff_lines(blocks: list[str], results_dir: Path) -> tuple[list[str], bool]:
    out, ok = [], True
    for b in blocks:
        if stage(b) != "signoff":
            out.append(f"  {b:10s} layout sign-off: not built (stage: {stage(b)})")
            continue
        path = results_dir / b / "signoff.json"
        if not path.is_file():
            out.append(f"  {b:10s} layout sign-off: no results (run make test)  FAIL")
            ok = False
            continue
        s = json.loads(path.read_text())
        drc_ok = s.get("drc_violations") == 0
        lvs_ok = s.get("lvs") == "match"
        pex_ok = bool(s.get("pex_netlist"))
        ok &= drc_ok and lvs_ok and pex_ok
        out.append(f"  {b:10s} DRC {s.get('drc_violations')} violations ({'PASS' if drc_ok else 'FAIL'})"
                   f" | LVS {s.get('lvs')} ({'PASS' if lvs_ok else 'FAIL'})"
                   f" | extraction {'done' if pex_ok else 'missing'} ({'PASS' if pex_ok else 'FAIL'})"
                   f" | area {s.get('area_um2', 0):.0f} um^2")
    return out, ok


def render(lines: list[Line]) -> str:
    hdr = Line("row", "netlist", "quantity", "brief", "limit in force", "worst", "where (corner/sample)",
               "margin", "verdict")
    rows = [hdr] + lines
    widths = [max(len(getattr(r, f)) for r in rows) for f in Line.__dataclass_fields__]
    fmt = lambda r: "  ".join(getattr(r, f).ljust(w) for f, w in zip(Line.__dataclass_fields__, widths))
    return "\n".join([fmt(hdr), "  ".join("-" * w for w in widths)] + [fmt(r) for r in lines])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--blocks", help="comma-separated blocks to treat as built (default: all with a datasheet)")
    ap.add_argument("--results-dir", type=Path, default=BUILD)
    ap.add_argument("--spec", type=Path, default=None)
    args = ap.parse_args(argv)
    spec = specmod.load(args.spec) if args.spec else specmod.load()
    blocks = args.blocks.split(",") if args.blocks else built_blocks()
    lines, ok = judge(spec, blocks, args.results_dir)
    print("Bospur spec check (limits from spec/spec.yaml; margin in the limit's unit, positive = inside)")
    print(render(lines))
    so, so_ok = signoff_lines(blocks, args.results_dir)
    print("\nLayout sign-off")
    print("\n".join(so))
    ok &= so_ok
    print(f"\nSPEC CHECK: {'PASS' if ok else 'FAIL'} (built blocks: {', '.join(blocks) or 'none'})")
    return 0 if ok else 1


if __name__ == "__main__":
    run_main(lambda: main())
