"""The DCO's pushing calibration with IREF from the bias block's own netlist (as on chip, the
signed-off figures) beside the same benches with the ideal stand-in (iref_ideal.spice: the
bias's corner current with an assumed 7 %/V line sensitivity), point by point.

The reference's own supply sensitivity is part of every K the calibration nulls, so the
calibrated code belongs to the reference it was measured with; this table shows how far the
ideal stand-in's codes and residual K are from the real ones, and the IREF the DCO's mirror
draws from the bias (a cross-check of the bias's own D01 figure at the same corner).

    python blocks/dco/iref_compare.py --source schematic|pex [--vdd 1.08 ...]

Runs the ideal variant (build/dco/ideal_feeds/) of dco_push at the points of the block's
latest results on that netlist (or at --vdd only), and writes the DATASHEET section
IREF-<source>.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bospur import datasheet, flow, results  # noqa: E402
from bospur.env import BUILD, FlowError, run_main  # noqa: E402

SECTION = "dco_push"


def table(real: list[results.Measurement], ideal: list[results.Measurement]) -> list[str]:
    def idx(ms):
        return {(m.where, m.quantity): m.value for m in ms if m.parameter == SECTION and m.value is not None}
    r, i = idx(real), idx(ideal)
    points = sorted({w for w, q in i}, key=lambda w: (w.split()[0], float(w.split()[1][:-1])))
    if not points:
        raise FlowError("iref_compare: the ideal variant measured nothing")
    out = ["| point | code, bias / ideal | K at the code (MHz/V), bias / ideal | K at the first code (MHz/V), bias / ideal | "
           "IREF drawn from the bias (uA) |", "|---|---|---|---|---|"]
    for w in points:
        g = lambda d, q, s=1.0: "-" if d.get((w, q)) is None else f"{d[(w, q)] * s:.4g}"
        out.append(f"| {w} | {g(r, 'code_cal')} / {g(i, 'code_cal')} | {g(r, 'kpush', 1e-6)} / {g(i, 'kpush', 1e-6)} | "
                   f"{g(r, 'k_first', 1e-6)} / {g(i, 'k_first', 1e-6)} | {g(r, 'iref', 1e6)} |")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--source", default="schematic", choices=["schematic", "pex"])
    ap.add_argument("--vdd", type=float, nargs="*", help="only these supply points (default: every DC point)")
    a = ap.parse_args(argv)
    real_path = BUILD / "dco" / "results" / f"{a.source}.json"
    if not real_path.is_file():
        raise FlowError(f"no {a.source} results of the dco: run its benches first")
    real = results.load(real_path)
    views = datasheet.VIEWS[a.source]
    stamp = datasheet.sources_stamp("dco", views, datasheet.rel_path(__file__))   # before it measures
    only = {"vdd": a.vdd} if a.vdd else None
    flow.view_variant("dco", "ideal_feeds", with_pex=a.source == "pex")
    ideal = results.load(flow.sim("dco", a.source, short=True, variant="ideal_feeds", sections=[SECTION],
                                  only=only, ideal_feeds=True))
    lines = [f"`iref_compare.py --source {a.source}`: the pushing calibration (dco_push) with IREF from the "
             f"bias block's own {a.source} netlist (signed-off) and with the ideal stand-in "
             "(iref_ideal.spice: the bias's corner current, 7 %/V assumed line sensitivity).", "",
             *table(real, ideal)]
    print("\n".join(lines))
    datasheet.replace_section("dco", f"IREF-{a.source}", lines, views=views, by=__file__, stamp=stamp)
    return 0


if __name__ == "__main__":
    run_main(lambda: main())
