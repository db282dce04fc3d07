"""Fit bias.va to the measured typical-corner figures, or check that it still fits.

    python blocks/bias/model/fit_model.py --write          refit the FIT block of bias.va
    python blocks/bias/model/fit_model.py --check X.osdi   simulate the compiled model in ngspice
                                                           against the measurements (exit 1 if off)
Measurements: build/bias/results/schematic.json (the CACE benches, tt corner).
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from bospur import results  # noqa: E402

VA = Path(__file__).with_name("bias.va")
MEAS = ROOT / "build" / "bias" / "results" / "schematic.json"
TOL_I = 0.02      # model current within 2 % of the bench at every tt supply point
TOL_SENS = 0.25   # line sensitivity within 25 % (it is a small slope)


def tt_points() -> dict[str, dict[float, float]]:
    pts: dict[str, dict[float, float]] = {}
    for m in results.load(MEAS):
        if m.parameter == "bias_dc" and m.where.startswith("tt ") and m.value is not None:
            vdd = float(m.where.split()[1].rstrip("V"))
            pts.setdefault(m.quantity, {})[vdd] = m.value
    if not pts:
        sys.exit(f"no tt measurements in {MEAS}: run make signoff BLOCK=bias first")
    return pts


def fit() -> dict[str, float]:
    p = tt_points()
    v = np.array(sorted(p["iout_dco"]))
    i = np.array([p["iout_dco"][x] for x in v])
    # a quadratic line: the bench's current rises faster at the low supplies (7 %/V at 1.055 V,
    # 3 %/V at 1.32 V); its local slope is the reference's share of the DCO's pushing
    curv, slope, icpt = np.polyfit(v - 1.2, i, 2)
    i0 = float(icpt)
    aux = float(np.mean([p["iout_aux"][x] / p["iout_dco"][x] for x in v]))
    iq = float(np.mean([p["idd_ua"][x] - p["iout_dco"][x] * (1 + aux) for x in v]))
    return {"i0": i0, "sens": float(slope / i0), "sens2": float(curv / i0), "ratio_aux": aux, "iq": iq}


def write(params: dict[str, float]) -> None:
    body = "".join(f"    parameter real {k} = {v:.6g};\n" for k, v in params.items())
    text = re.sub(r"(// FIT BEGIN\n).*?(    // FIT END)", lambda m: m.group(1) + body + m.group(2),
                  VA.read_text(), flags=re.S)
    VA.write_text(text)


def check(osdi: Path) -> int:
    p = tt_points()
    vs = sorted(p["iout_dco"])
    deck = "\n".join([
        "* bias.va against the transistor-level benches",
        "Ndut vdd 0 odco oaux biasm",
        ".model biasm bias",
        "Vvdd vdd 0 1.2", "Vodco odco 0 0.65", "Voaux oaux 0 0.65",
        ".control", f"pre_osdi {osdi}",
        *[f"alter Vvdd dc={v}\nop\necho RESULT {v} $&i(Vodco) $&i(Voaux) $&i(Vvdd)" for v in vs],
        ".endc", ".end"])
    with tempfile.TemporaryDirectory() as d:
        (Path(d) / "m.sp").write_text(deck)
        out = subprocess.run(["ngspice", "-b", "m.sp"], capture_output=True, text=True, cwd=d).stdout
    got = {float(a): (float(b), float(c), -float(e)) for a, b, c, e in
           re.findall(r"RESULT (\S+) (\S+) (\S+) (\S+)", out)}
    if len(got) != len(vs):
        print(f"model did not simulate at every supply point:\n{out[-400:]}")
        return 1
    bad = 0
    for v in vs:
        for k, idx in (("iout_dco", 0), ("iout_aux", 1), ("idd_ua", 2)):
            err = got[v][idx] / p[k][v] - 1
            ok = abs(err) <= TOL_I
            bad += not ok
            print(f"  {k:9s} VDD {v:5.3f}: model {got[v][idx]*1e6:7.2f} uA, bench {p[k][v]*1e6:7.2f} uA,"
                  f" error {err*100:+.2f} %  {'ok' if ok else 'OFF'}")
    s_model = (got[vs[-1]][0] - got[vs[0]][0]) / (vs[-1] - vs[0]) / got[1.2][0] if 1.2 in got else None
    s_bench = float(np.mean([p["line_sens"][v] for v in vs]))
    ok = s_model is not None and abs(s_model / s_bench - 1) <= TOL_SENS
    bad += not ok
    print(f"  line sensitivity: model {s_model*100:.2f} %/V, bench mean {s_bench*100:.2f} %/V  {'ok' if ok else 'OFF'}")
    return 1 if bad else 0


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--write", action="store_true")
    ap.add_argument("--check", type=Path)
    a = ap.parse_args()
    if a.write:
        write(fit())
        print(f"wrote fitted parameters into {VA}")
    if a.check:
        sys.exit(check(a.check.resolve()))   # the deck runs in a temporary folder
