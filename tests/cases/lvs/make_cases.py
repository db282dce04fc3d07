"""Tiny LVS cases: two kit cmim PCells (C1 5x5 um on nets A/B, C2 6x6 um on C/D) and the
kit's LVS deck on them, in its default flat mode.  Writes the GDS, the CDL and the kit's .lvsdb
of each case to a scratch folder (tests/test_lvs.py builds them in its own, nothing is
committed), and three databases derived from match's by editing it as the comparer would have
written them (DERIVED):

    log_info     match plus an info entry in the cross-reference's log        match
    log_warning  match plus a warning entry in it                              not a match
    no_pair      match without the circuit pair (no cross-reference at all)    not a match

    case         layout                                            kit LVS
    match        labels A, B on C1's plates, C, D on C2's          match
    port         as match, plus a second label X on C1's top plate  pair Match, log: port mismatch 'A,X' vs. 'A'
    short_b_d    as match, plus a Metal5 bridge between the two     mismatch on the nets B and D
                 bottom plates

and, the layout of `match` against a CDL whose C1 is one 5 nm grid step off (SIZED; run live by
tests/test_lvs.py, nothing saved):

    c1_w_wide    CDL C1 w=5.005u                                   mismatch naming device C1
    c1_l_short   CDL C1 l=4.995u                                   mismatch naming device C1

    PDK=ihp-sg13g2 .venv/bin/python tests/cases/lvs/make_cases.py build/lvs_cases
"""
from __future__ import annotations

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
# the log entry each derived case adds to the circuit pair's cross-reference (none: the pair
# itself removed)
DERIVED = {"log_info": "M(I B('Circuits caps and CAPS compared'))",
           "log_warning": "M(W B('Matching nets A vs. A from an ambiguous group of nets'))",
           "no_pair": None}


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


def derive(match_db: Path, case: str, out: Path) -> Path:
    """`case` of DERIVED from match's database: the circuit pair's log entry added after its
    `X(caps CAPS 1` line, or the pair's whole block removed."""
    lines = match_db.read_text().splitlines(keepends=True)
    k = next(i for i, ln in enumerate(lines) if ln.strip() == f"X({TOP} {TOP.upper()} 1")
    if DERIVED[case] is None:
        depth, j = 0, k
        while True:                    # the block ends where its parentheses close
            depth += lines[j].count("(") - lines[j].count(")")
            j += 1
            if depth == 0:
                break
        del lines[k:j]
    else:
        lines[k + 1:k + 1] = ["  L(\n", f"   {DERIVED[case]}\n", "  )\n"]
    out.write_text("".join(lines))
    return out


def build(work: Path) -> dict[str, Path]:
    """Every case's .lvsdb in `work`, by name: the kit's (CASES) and the derived ones."""
    dbs = {case: run(case, work) for case in CASES}
    for case in DERIVED:
        dbs[case] = derive(dbs["match"], case, work / f"{TOP}_{case}.lvsdb")
    return dbs


def main(argv: list[str]) -> int:
    work = Path(argv[0]) if argv and not argv[0].startswith("-") else ROOT / "build" / "lvs_cases"
    for case, db in build(work).items():
        print(f"{case}: {lvs.verdict(db)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
