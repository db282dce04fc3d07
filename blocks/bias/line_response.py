"""line_response: the bias's AC line response H(f) = dI(IOUT_DCO)/dVDD, 1 kHz to 30 MHz.

    PDK=ihp-sg13g2 .venv/bin/python blocks/bias/line_response.py [--netlist N.spice]
        [--corners tt ss ff] [--vdd 1.08 1.2 1.32] [--load dco|vsrc] [--jobs 2] [--json F]

Plain ngspice decks written to build/bias/line_response/ (not a CACE bench).  The bias
netlist (default: the schematic, netlisted here by xschem) drives its IOUT_DCO into the DCO's
own IREF-port load, drawn with kit devices in the bench (blocks/dco/draft/draft_dco.py):
  * the mirror diode MD (sg13_lv_nmos w=8u l=0.5u ng=2, gate = drain = IREF),
  * the tail MT (w=8u l=0.5u ng=2 m=50, 50x the diode), its drain held at 0.33 V with the
    AC stimulus x 1.03 on it (the core's emitters follow VDD),
  * the replication copy MR1 (w=2u l=0.5u) into the DCO's PMOS diode MR2 (w=2u l=2u from VDD),
  * the Cgd neutralizer: CN (cmim, VDD to nb) into the diode MN1, MN2 mirroring it out of
    IREF, MR4/MR5 (the PMOS copies of MR2) biasing MN1 and returning MN2's DC into IREF,
or, with --load vsrc, into a 0.65 V source (the CACE DC bench's load); IOUT_AUX into 0.65 V.
VDD carries the AC stimulus (1 V); the ammeter in series with IOUT_DCO gives the pin current
H(f), and the tail's drain current / 50 the same seen at the tail, through the mirror's own
pole and with the DCO's own terms added (the tail's output conductance and gate-drain
capacitance with its drain following VDD, the neutralizer's cancellation): a diagnostic of the
DCO side, printed without a verdict (its H(0) is mostly the tail's own output conductance).  Printed at the ripple frequencies f_ref/12,
/6, /3 (4.17, 8.33, 16.7 MHz): |H(f) - H(0)| and its phase, H(0) being the 1 Hz point (the DC
line sensitivity, held against D02 by tests/test_bias_line_response.py).

Targets (issue 11): |H - H(0)| <= 1.5 uA/V at 4.17 and 8.33 MHz, <= 3 uA/V at 16.7 MHz at
tt/ss/ff and VDD 1.08/1.2/1.32 V.
"""
from __future__ import annotations

import argparse
import cmath
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bospur.env import CORNERS_LIB, FlowError, kit_path, run_main  # noqa: E402

OUT = ROOT / "build" / "bias" / "line_response"
F_RIP = [50e6 / 12, 50e6 / 6, 50e6 / 3]
LIMITS = {F_RIP[0]: 1.5e-6, F_RIP[1]: 1.5e-6, F_RIP[2]: 3.0e-6}
E_FOLLOW = 1.03       # the tail's drain (the core's emitters) follows VDD at ~1.03 V/V (DCO notes)
CN_SIDE = 12.05       # the DCO's neutralizer cmim (um, square; blocks/dco/draft/draft_dco.py)
TAIL_RATIO = 50.0        # MT (8u x ng2 x m50, 400 um) over the diode (8 um)
F_CURVE = (1e3, 30e6, 20)  # ac dec: points per decade


def schematic_netlist() -> Path:
    from bospur.xschem import netlist
    sch = ROOT / "blocks" / "bias" / "xschem" / "bias.sch"
    return netlist(sch, OUT / "bias_schematic.spice")


def load_lines(load: str) -> str:
    if load == "vsrc":
        return "Vld iref 0 0.65\nVdt dt 0 0\nRdt dt 0 1"
    return ("* the DCO's IREF-port load (blocks/dco/draft/draft_dco.py since issue 11: the diode MD,\n"
            "* the tail MT with its drain e following VDD, the replication copy MR1 -> MR2, the\n"
            "* neutralizer CN -> MN1, mirrored out of IREF by MN2, its DC returned by MR5)\n"
            "XMD iref iref 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1\n"
            "XMT dt iref 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=50\n"
            f"Vdt dt 0 DC 0.33 AC {E_FOLLOW}\n"
            "XMR1 vpr iref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n"
            "XMR2 vpr vpr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1\n"
            "XMR4 nb vpr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1\n"
            "XMR5 iref vpr vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1\n"
            "XMN1 nb nb 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1\n"
            "XMN2 iref nb 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1\n"
            f"XCN vdd nb cap_cmim w={CN_SIDE}u l={CN_SIDE}u m=1")


def deck(netlist: Path, corner: str, vdd: float, load: str, tag: str) -> str:
    fl = " ".join(f"{f:.6g}" for f in F_RIP)
    return f"""* bias line response: {corner} {vdd} V, load {load}
.lib {CORNERS_LIB} {corner}
.include {netlist}
.temp 27
.option rshunt=1e12
Vdd vdd 0 DC {vdd} AC 1
Xbias vdd 0 odco oaux bias
Vaux oaux 0 0.65
Vm odco iref 0
{load_lines(load)}
.control
op
let i0 = i(Vm)
let it0 = -i(Vdt) / {TAIL_RATIO}
let idd0 = -i(Vdd)
echo "op $&i0 $&it0 $&idd0 $&v(iref)" > {tag}.op
ac lin 1 1 1
let hr = real(i(Vm))
let hi = imag(i(Vm))
let tr = real(-i(Vdt) / {TAIL_RATIO})
let ti = imag(-i(Vdt) / {TAIL_RATIO})
wrdata {tag}.h0 hr hi tr ti
ac dec {F_CURVE[2]} {F_CURVE[0]} {F_CURVE[1]}
let hr = real(i(Vm))
let hi = imag(i(Vm))
let tr = real(-i(Vdt) / {TAIL_RATIO})
let ti = imag(-i(Vdt) / {TAIL_RATIO})
wrdata {tag}.curve hr hi tr ti
foreach f {fl}
  ac lin 1 $f $f
  let hr = real(i(Vm))
  let hi = imag(i(Vm))
  let tr = real(-i(Vdt) / {TAIL_RATIO})
  let ti = imag(-i(Vdt) / {TAIL_RATIO})
  wrdata {tag}.f$f hr hi tr ti
end
quit
.endc
.end
"""


def _read(path: Path) -> list[tuple[float, complex, complex]]:
    rows = []
    for line in path.read_text().split("\n"):
        v = line.split()
        if len(v) < 8:
            continue
        # wrdata writes each (real) vector as a (frequency, value) column pair
        f = float(v[0])
        rows.append((f, complex(float(v[1]), float(v[3])), complex(float(v[5]), float(v[7]))))
    return rows


def run_point(netlist: Path, corner: str, vdd: float, load: str, cores: str | None) -> dict:
    tag = f"{corner}_{vdd:g}_{load}"
    d = OUT / netlist.stem
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_path("libs.tech", "ngspice", ".spiceinit"), d / ".spiceinit")
    (d / f"{tag}.cir").write_text(deck(netlist.resolve(), corner, vdd, load, tag))
    for old in d.glob(f"{tag}.*"):
        if old.suffix not in (".cir",):
            old.unlink()
    cmd = ["ngspice", "-b", f"{tag}.cir"]
    if cores:
        cmd = ["taskset", "-c", cores] + cmd
    res = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    (d / f"{tag}.log").write_text(res.stdout + res.stderr)
    opf = d / f"{tag}.op"
    if not opf.is_file():
        raise FlowError(f"line_response {tag}: ngspice wrote nothing (see {d / (tag + '.log')})")
    _, i0, it0, idd0, viref = opf.read_text().split()
    h0 = _read(d / f"{tag}.h0")[0]
    pts = {}
    for f in F_RIP:
        fs = f"{f:.6g}"
        r = _read(d / f"{tag}.f{fs}")[0]
        pts[f] = r
    curve = _read(d / f"{tag}.curve")
    return {"corner": corner, "vdd": vdd, "load": load, "netlist": str(netlist),
            "i0": float(i0), "itail0": float(it0), "idd0": float(idd0), "v_iref": float(viref),
            "h0": [h0[1].real, h0[2].real],
            "points": {f"{f:.6g}": {"pin": [r[1].real, r[1].imag], "tail": [r[2].real, r[2].imag]}
                       for f, r in pts.items()},
            "curve": [[c[0], c[1].real, c[1].imag, c[2].real, c[2].imag] for c in curve]}


def dc_line_sens(netlist: Path, corner: str, vdd: float, cores: str | None = None) -> tuple[float, float]:
    """(I0, line sensitivity in 1/V) of IOUT_DCO into 0.65 V from a DC sweep of VDD over +-25 mV,
    as the CACE bench tb_bias_dc computes D02: an independent check of H(0)."""
    tag = f"dc_{corner}_{vdd:g}"
    d = OUT / netlist.stem
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_path("libs.tech", "ngspice", ".spiceinit"), d / ".spiceinit")
    (d / f"{tag}.cir").write_text(f"""* bias DC line sensitivity: {corner} {vdd} V
.lib {CORNERS_LIB} {corner}
.include {netlist.resolve()}
.temp 27
.option rshunt=1e12
Vdd vdd 0 DC {vdd}
Xbias vdd 0 odco oaux bias
Vaux oaux 0 0.65
Vm odco 0 0.65
.control
dc Vdd {vdd - 0.025} {vdd + 0.025} 0.025
let idco = i(Vm)
let i0 = idco[1]
let ls = (idco[2] - idco[0]) / 0.05 / idco[1]
echo "dc $&i0 $&ls" > {tag}.out
quit
.endc
.end
""")
    cmd = ["ngspice", "-b", f"{tag}.cir"]
    if cores:
        cmd = ["taskset", "-c", cores] + cmd
    subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    out = d / f"{tag}.out"
    if not out.is_file():
        raise FlowError(f"line_response {tag}: ngspice wrote nothing")
    _, i0, ls = out.read_text().split()
    return float(i0), float(ls)


def dev(p: dict, f: float, which: str = "pin") -> complex:
    k = 0 if which == "pin" else 1
    r = p["points"][f"{f:.6g}"][which]
    return complex(*r) - p["h0"][k]


def curve_at(p: dict, f: float, which: str = "pin") -> complex:
    """H at f interpolated on the curve (log f)."""
    c = p["curve"]
    k = 1 if which == "pin" else 3
    for a, b in zip(c, c[1:]):
        if a[0] <= f <= b[0]:
            t = (math.log(f) - math.log(a[0])) / (math.log(b[0]) - math.log(a[0]))
            return complex(a[k] + t * (b[k] - a[k]), a[k + 1] + t * (b[k + 1] - a[k + 1]))
    raise ValueError(f)


def table(points: list[dict], which: str = "pin") -> list[str]:
    head = ("| corner | VDD (V) | I0 (uA) | H(0) (uA/V) | |H| 1 MHz | " +
            " | ".join(f"|H-H0| {f / 1e6:.2f} MHz (uA/V, deg)" for f in F_RIP) + " | verdict |")
    out = [head, "|" + "---|" * (6 + len(F_RIP))]
    for p in points:
        k = 0 if which == "pin" else 1
        i0 = p["i0"] if which == "pin" else p["itail0"]
        cells, ok = [], True
        for f in F_RIP:
            d = dev(p, f, which)
            ok &= abs(d) <= LIMITS[f] + 1e-12
            cells.append(f"{abs(d) * 1e6:.2f} / {math.degrees(cmath.phase(d)):+.0f}")
        h1m = abs(curve_at(p, 1e6, which))
        out.append(f"| {p['corner']} | {p['vdd']:g} | {i0 * 1e6:.2f} | {p['h0'][k] * 1e6:+.2f} | {h1m * 1e6:.2f} | "
                   + " | ".join(cells) + f" | {('meets' if ok else 'SHORT') if which == 'pin' else '-'} |")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", type=Path, help="bias netlist (.subckt bias); default: the schematic")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--vdd", nargs="+", type=float, default=[1.08, 1.2, 1.32])
    ap.add_argument("--load", default="dco", choices=["dco", "vsrc"])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cores", default=os.environ.get("BIAS_LR_CORES"),
                    help="taskset core list for each ngspice (e.g. 0,1)")
    ap.add_argument("--json", type=Path, help="write the results here")
    ap.add_argument("--curve", action="store_true", help="print |H| over frequency too")
    a = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    net = a.netlist.resolve() if a.netlist else schematic_netlist()
    jobs = [(c, v) for c in a.corners for v in a.vdd]
    with ThreadPoolExecutor(max_workers=a.jobs) as ex:
        pts = list(ex.map(lambda cv: run_point(net, cv[0], cv[1], a.load, a.cores), jobs))
    print(f"line_response: {net.name}, load {a.load}; pin current IOUT_DCO")
    print("\n".join(table(pts, "pin")))
    if a.load == "dco":
        print("tail-referred (MT drain current / 50)")
        print("\n".join(table(pts, "tail")))
    if a.curve:
        for p in pts:
            print(f"{p['corner']} {p['vdd']:g}: " + "  ".join(
                f"{c[0] / 1e6:.3g}M {abs(complex(c[1], c[2])) * 1e6:.1f}" for c in p["curve"][::5]))
    if a.json:
        a.json.write_text(json.dumps(pts, indent=1))
    return 0


if __name__ == "__main__":
    run_main(main)
