"""Tiny LVS cases: two kit cmim PCells (C1 5x5 um on nets A/B, C2 6x6 um on C/D) and the
kit's LVS deck on them, in its default flat mode.  Writes the GDS and CDL to a scratch
folder and, with --save, the kit's .lvsdb of each case beside this script (the saved
copies are tests/test_lvs.py's inputs; the GDS is never committed).

    case         layout                                            kit LVS
    match        labels A, B on C1's plates, C, D on C2's          match
    port         as match, plus a second label X on C1's top plate  pair Match, log: port mismatch 'A,X' vs. 'A'
    short_b_d    as match, plus a Metal5 bridge between the two     mismatch on the nets B and D
                 bottom plates

and, the layout of `match` against a CDL whose C1 is one 5 nm grid step off (SIZED; run live by
tests/test_lvs.py, nothing saved):

    c1_w_wide    CDL C1 w=5.005u                                   mismatch naming device C1
    c1_l_short   CDL C1 l=4.995u                                   mismatch naming device C1

    PDK=ihp-sg13g2 .venv/bin/python tests/cases/lvs/make_cases.py build/lvs_cases [--save]
"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bospur import lvs  # noqa: E402
from bospur.layout import Canvas, box  # noqa: E402

TOP = "caps"
CASES = ("match", "port", "short_b_d")
CDL = (f".subckt {TOP} A B C D\n"
       "CC1 A B cap_cmim w=5u l=5u m=1\n"
       "CC2 C D cap_cmim w=6u l=6u m=1\n"
       f".ends {TOP}\n")
# the CDL line of C1 in each sized case (the layout is match's)
SIZED = {"c1_w_wide": "CC1 A B cap_cmim w=5.005u l=5u m=1", "c1_l_short": "CC1 A B cap_cmim w=5u l=4.995u m=1"}
X2 = 20.0       # C2's origin; the MIM corners are at (0, 0) and (X2, 0)


def layout(case: str, out: Path) -> Path:
    cv = Canvas(TOP)
    cv.pcell("cmim", {"w": "5u", "l": "5u"}, 0.0, 0.0)
    cv.pcell("cmim", {"w": "6u", "l": "6u"}, X2, 0.0)
    # top plates (TopMetal1) labelled at their centres, bottom plates (Metal5) on their rim
    # outside the MIM, where no TopMetal1 lies above
    cv.text("TopMetal1", "text", "A", 2.5, 2.5)
    cv.text("Metal5", "text", "B", -0.3, 2.5)
    cv.text("TopMetal1", "text", "C", X2 + 3.0, 3.0)
    cv.text("Metal5", "text", "D", X2 - 0.3, 3.0)
    if case == "port":
        cv.text("TopMetal1", "text", "X", 1.0, 1.0)
    elif case == "short_b_d":
        cv.rect("Metal5", box(5.0, 2.0, X2 - 0.2, 3.0))
    elif case != "match":
        raise ValueError(case)
    return cv.write(out)


def run(case: str, work: Path, mode: str = "flat") -> Path:
    """The case's layout, its CDL and the kit LVS on them; returns the .lvsdb."""
    work.mkdir(parents=True, exist_ok=True)
    gds = layout("match" if case in SIZED else case, work / f"{case}.gds")
    cdl = work / f"{TOP}_{case}.cdl"
    cdl.write_text(CDL.replace("CC1 A B cap_cmim w=5u l=5u m=1", SIZED[case]) if case in SIZED else CDL)
    run_dir = work / f"lvs_{case}_{mode}"
    lvs.run(gds, cdl, TOP, run_dir, mode=mode)
    return next(run_dir.glob("*.lvsdb"))


def main(argv: list[str]) -> int:
    work = Path(argv[0]) if argv and not argv[0].startswith("-") else ROOT / "build" / "lvs_cases"
    for case in CASES:
        db = run(case, work)
        print(f"{case}: {lvs.verdict(db)}")
        if "--save" in argv:
            shutil.copy(db, HERE / f"caps_{case}.lvsdb")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
