"""`make release`: one archive of every signed-off block's views and datasheets.

Refused (one line, exit 2) while spec/open.yaml holds an item not built, or a figure not met
that is not proven out of reach (an analysis, three recorded attempts and the best figure:
such a figure ships printed as unmet), or while the spec check or a datasheet check fails.  The archive
holds, per block, the schematic and symbol, the GDS and the extracted netlist as built, the
LEF, the Verilog-A model, the datasheet page and its plots, and spec/spec.yaml.

    python -m bospur.release [--out build/release]
"""
from __future__ import annotations

import argparse
import subprocess
import tarfile
from pathlib import Path

from . import check, openlist
from . import spec as specmod
from .env import BLOCKS, BUILD, ROOT, FlowError, run_main


def files_of(block: str) -> list[Path]:
    b = BLOCKS / block
    out = [b / "xschem" / f"{block}.sch", b / "xschem" / f"{block}.sym", b / f"{block}.lef",
           b / "model" / f"{block}.va", b / "DATASHEET.md", *sorted(b.glob("*.png")),
           BUILD / block / "layout" / f"{block}.gds", BUILD / block / "netlist" / "pex" / f"{block}.spice"]
    missing = [str(p.relative_to(ROOT)) for p in out if not p.is_file()]
    if missing:
        raise FlowError(f"release: {block} lacks {', '.join(missing)} (run make signoff BLOCK={block})")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=BUILD / "release")
    a = ap.parse_args(argv)
    spec = specmod.load()
    lst, states, _ = openlist.current()
    blockers = openlist.release_blockers(lst, states)
    if blockers:
        raise FlowError(f"release refused: spec/open.yaml holds {len(blockers)} row(s) that block it: "
                        f"{', '.join(blockers[:6])}{' ...' if len(blockers) > 6 else ''}")
    blocks = check.built_blocks()
    _, ok = check.judge(spec, blocks, BUILD, lst.figures)
    if not ok:
        raise FlowError("release refused: the spec check fails (make check)")
    # the pages it packs must say what this build and the sources give (bospur.datasheet)
    from . import datasheet
    lines, ok = datasheet.check_blocks(blocks, BUILD)
    if not ok:
        bad = [ln.strip() for ln in lines if ln.startswith("    ")]
        raise FlowError(f"release refused: a datasheet is out of date ({len(bad)}): {bad[0]}")
    rev = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                         cwd=ROOT).stdout.strip() or "unversioned"
    a.out.mkdir(parents=True, exist_ok=True)
    path = a.out / f"bospur-{rev}.tar.gz"
    with tarfile.open(path, "w:gz") as tar:
        tar.add(ROOT / "spec" / "spec.yaml", arcname="bospur/spec.yaml")
        for b in blocks:
            for f in files_of(b):
                tar.add(f, arcname=f"bospur/{b}/{f.name}")
    print(f"release: {path}")
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
