"""Fit dco.va to the measured typical-corner tables, or check that it still fits.

    python blocks/dco/model/fit_model.py --write          refit the FIT block of dco.va
    python blocks/dco/model/fit_model.py --check X.osdi   simulate the compiled model in ngspice
                                                          against the measurements (exit 1 if off)
Measurements (schematic netlist, tt): the tuning staircase of dco_tuning (every coarse code at
fine words 31 and 0, at the ripple trough, replication code rcode) and the calibration traces of
dco_push (K and f at each code the calibration tried, around 1.08, 1.2 and 1.32 V).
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
sys.path.insert(0, str(ROOT / "blocks" / "dco" / "draft"))
from bospur import results, spec as specmod  # noqa: E402
from bospur.env import FlowError, run_main  # noqa: E402
import benches  # noqa: E402

VA = Path(__file__).with_name("dco.va")
VNOM = 1.2
TOL_F = 0.003       # model frequency within 0.3 % of every measured tt point (about 15 MHz,
                    # a quarter of a fine step): the loop model's gain comes from df/dcode
TOL_K_OF_LIMIT = 0.25  # fitted K at the calibrated code within a quarter of the R02 limit


def _vec(line: str) -> list[float]:
    return [float(x) for x in line.split()]


def push_traces(corner: str = "tt") -> list[tuple[float, float, float, float]]:
    """(V0, code, K Hz/V, f Hz) of every calibration measurement at `corner`."""
    pts = []
    for cond, rd in results.latest_runs("dco", "schematic", "dco_push"):
        if cond["corner"] != corner:
            continue
        cal = list(rd.glob("*.cal"))
        if not cal:
            continue
        lines = cal[0].read_text().splitlines()
        nm = int(_vec(lines[0])[0])
        cv, kv, fv = (_vec(x)[:nm] for x in lines[1:4])
        pts += [(float(cond["vdd"]), c, k, f) for c, k, f in zip(cv, kv, fv)]
    if not pts:
        raise FlowError(f"no dco_push calibration traces at {corner}: run the dco benches first")
    return pts


def staircase(corner: str = "tt") -> tuple[float, int, list[tuple[int, int, float]]]:
    """(vdd, rcode, [(coarse word, fine word, f)]) of the tuning bench at `corner`."""
    segs, _ = benches.tuning_schedule(False)
    for cond, rd in results.latest_runs("dco", "schematic", "dco_tuning"):
        if cond["corner"] != corner:
            continue
        st = list(rd.glob("*.steps"))
        if not st:
            break
        fs = _vec(st[0].read_text())
        cmax = 2 ** benches.NC - 1
        return float(cond["vdd"]), int(float(cond["rcode"])), [
            (cmax - n, fw, f) for (n, fw), f in zip(segs, fs)]
    raise FlowError(f"no dco_tuning staircase at {corner}: run the dco benches first")


def figure(parameter: str, quantity: str, where: str) -> float:
    for m in results.load(ROOT / "build" / "dco" / "results" / "schematic.json"):
        if m.parameter == parameter and m.quantity == quantity and m.where == where and m.value is not None:
            return m.value
    raise FlowError(f"no {parameter}/{quantity} at {where} in build/dco/results/schematic.json")


NI, NJ = 2, 2     # K(code, VDD): polynomial degree in the code and in VDD - VNOM


def pushing(p: dict, code: float, v: float) -> tuple[float, float]:
    """(K at v, f shift from VNOM to v) of the model at replication code `code`:
    K = sum a_ij code^i dv^j, shift = its integral over dv."""
    dv = v - VNOM
    k = sum(p[f"a{i}{j}"] * code ** i * dv ** j for i in range(NI + 1) for j in range(NJ + 1))
    df = sum(p[f"a{i}{j}"] * code ** i * dv ** (j + 1) / (j + 1) for i in range(NI + 1) for j in range(NJ + 1))
    return k, df


def fit() -> dict[str, float]:
    tr = np.array(push_traces())
    v0, c, k = tr[:, 0], tr[:, 1], tr[:, 2]
    dv = v0 - VNOM
    a = np.column_stack([c ** i * dv ** j for i in range(NI + 1) for j in range(NJ + 1)])
    # weighted towards small |K|: the model must be right near the calibrated code, where
    # the loop works; far codes (tens of MHz/V) only need the right sign and size
    w = 1 / (np.abs(k) + 1e6)
    coef = np.linalg.lstsq(a * w[:, None], k * w, rcond=None)[0]
    p = {f"a{i}{j}": coef[i * (NJ + 1) + j] for i in range(NI + 1) for j in range(NJ + 1)}
    vdd, rc, stair = staircase()
    _, shift = pushing(p, rc, vdd)
    cw = np.array([s[0] for s in stair], float)
    fw = np.array([s[1] for s in stair], float)
    fb = np.array([s[2] for s in stair]) - shift          # bank frequency at VNOM
    kc0, kcc, kcf, kcc2 = np.linalg.lstsq(np.column_stack([np.ones_like(cw), cw, fw, cw ** 2]),
                                          fb ** -2, rcond=None)[0]
    p.update(kc0=kc0, kcc=kcc, kcf=kcf, kcc2=kcc2,
             amp=figure("dco_push", "swing_diff", "tt 1.2V") / 2,
             icore=figure("dco_push", "i_core", "tt 1.2V"))
    return {k: float(v) for k, v in p.items()}


def model_f(p: dict, cw: float, fw: float, code: float, v: float) -> float:
    return 1 / np.sqrt(p["kc0"] + p["kcc"] * cw + p["kcf"] * fw + p["kcc2"] * cw * cw) + pushing(p, code, v)[1]


def read_params() -> dict[str, float]:
    body = re.search(r"// FIT BEGIN\n(.*?)    // FIT END", VA.read_text(), re.S).group(1)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"parameter real (\w+) = (\S+);", body)}


def write(p: dict[str, float]) -> None:
    body = "".join(f"    parameter real {k} = {v:.6e};\n" for k, v in p.items())
    VA.write_text(re.sub(r"(// FIT BEGIN\n).*?(    // FIT END)", lambda m: m.group(1) + body + m.group(2),
                         VA.read_text(), flags=re.S))


def _bits(word: int, n: int, hi: str) -> list[str]:
    return [hi if (word >> k) & 1 else "0" for k in range(n)]


def simulate(osdi: Path, points: list[tuple[int, int, int, float]]) -> list[float]:
    """Frequency of the compiled model at each (cw, fw, code, vdd), one transient each."""
    out = []
    with tempfile.TemporaryDirectory() as td:
        for cw, fw, code, v in points:
            pins = (_bits(cw, benches.NC, "h") + _bits(fw, benches.NF, "h") + _bits(code, benches.NR, "h"))
            deck = Path(td) / "t.sp"
            deck.write_text(f"""* dco_va frequency
.model dcom dco_va
Vdd vdd 0 {v}
Vh h 0 {v}
N1 vdd 0 op on {' '.join(pins)} dcom
.control
pre_osdi {osdi}
tran 0.5p 9n 0 0.5p
let vd = v(op) - v(on)
meas tran t1 when vd=0 rise=5
meas tran t2 when vd=0 rise=25
echo fmodel $&t1 $&t2
.endc
.end
""")
            res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=td)
            m = re.search(r"fmodel (\S+) (\S+)", res.stdout)
            if not m:
                raise FlowError(f"dco_va did not oscillate at {cw, fw, code, v}: {res.stdout[-300:]}")
            out.append(20 / (float(m.group(2)) - float(m.group(1))))
    return out


def check(osdi: Path) -> int:
    p = read_params()
    vdd, rc, stair = staircase()
    pts = [(cw, fw, rc, vdd, f) for cw, fw, f in stair[::3]]
    pts += [(7, 15, int(c), v, f) for v, c, _, f in push_traces()]     # pushing bench words
    fm = simulate(osdi, [x[:4] for x in pts])
    worst = max(abs(a / x[4] - 1) for a, x in zip(fm, pts))
    ok = worst <= TOL_F
    print(f"dco_va frequency: worst error {100 * worst:.3f} % over {len(pts)} tt points "
          f"(limit {100 * TOL_F:.1f} %) {'OK' if ok else 'OFF'}")
    lim = specmod.load().check("R02", "kpush").max * 1e6
    for v in sorted({x[0] for x in push_traces()}):
        code = figure("dco_push", "code_cal", f"tt {v:g}V")
        kmeas = figure("dco_push", "kpush", f"tt {v:g}V")
        kfit = abs(pushing(p, code, v)[0])
        good = abs(kfit - kmeas) <= TOL_K_OF_LIMIT * lim
        ok &= good
        print(f"dco_va K at {v:g} V, code {code:.0f}: model {kfit / 1e6:.3f}, bench {kmeas / 1e6:.3f} MHz/V "
              f"{'OK' if good else 'OFF'}")
    return 0 if ok else 1


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--write", action="store_true")
    g.add_argument("--check", type=Path, metavar="OSDI")
    a = ap.parse_args()
    if a.write:
        p = fit()
        write(p)
        print("dco.va FIT block:", ", ".join(f"{k}={v:.4g}" for k, v in p.items()))
        return 0
    return check(a.check)


if __name__ == "__main__":
    run_main(main)
