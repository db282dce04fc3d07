"""ripple_variant: diagnostic ripple transient on the extracted DCO with one change applied.

    PDK=ihp-sg13g2 .venv/bin/python blocks/dco/ripple_variant.py --corner ss --vdd 1.08
        [--cn 80e-15] [--comp 2e-12,4e-12] [--frip 16.6667e6]

Not a sign-off check: it produced the "what was measured about it" table of DATASHEET.md
(the ss shortfall under ripple).  It takes the pushing bench the newest post-layout CACE run
netlisted at that corner and supply, with the code its calibration found, and reruns one
sine-ripple transient of tb_dco_ripple.py on a copy of the extracted netlist in which
  --cn     the neutralizer capacitor CN (the kit cap_cmim instance XCN, VDD to the mirror
           diode's node, since the issue-11 redesign) is redrawn square to that capacitance
           (cmim 1.5 fF/um^2, area only),
  --comp   caps VDD-vt and vt-VSS are added to the vt divider (beside CA1/CA2, which compensate
           it since issue 11; before, the divider had none),
  --tail-m the tail MT's finger count (its largest merged row of the extracted nmos at gate
           IREF, l=0.5u) is set, which scales the tail current; the bench's own calibration
           then finds the code anew before the ripple run (the code found, residual static K,
           core current and swing are printed).
The nets are found by their devices (vt: the rppd RA1 at VDD; CN by its instance name), not by
kpex's numbers.  (Before issue 11 CN was a plain extracted VDD-gn capacitance found through
RN; the tables measured with that option belong to the old circuit.)  Prints K dynamic (magnitude, phase against the ripple) and the spur.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "dco"))
import tb_dco_ripple as rip  # noqa: E402
from bospur import spec as specmod  # noqa: E402
from bospur.env import FlowError, run_main  # noqa: E402

PEX = ROOT / "build" / "dco" / "netlist" / "pex" / "dco.spice"


def rppd_net(text: str, other: str, length: str) -> str:
    for ln in text.splitlines():
        t = ln.split()
        if len(t) > 4 and t[4] == "rppd" and other in t[1:3] and f"l={length}" in ln:
            return t[2] if t[1] == other else t[1]
    raise FlowError(f"no rppd of l={length} at {other} in {PEX}")


def variant(cn: float | None, comp: tuple[float, float] | None, tail_m: int | None = None) -> str:
    text = PEX.read_text()
    if tail_m is not None:
        rows = [ln for ln in text.splitlines() if re.match(r"^X\S* \S+ IREF \S+ VSS sg13_lv_nmos .*l=5e-07 .*m=\d+$", ln)]
        total = sum(int(ln.rsplit("m=", 1)[1]) for ln in rows if int(ln.rsplit("m=", 1)[1]) > 2)
        big = max(rows, key=lambda ln: int(ln.rsplit("m=", 1)[1]))
        m_big = int(big.rsplit("m=", 1)[1])
        if total <= 2 or m_big - (total - tail_m) < 1:
            raise FlowError(f"cannot set the tail to m={tail_m} (extracted tail rows total m={total})")
        text = text.replace(big, big.rsplit("m=", 1)[0] + f"m={m_big - (total - tail_m)}", 1)
    if cn is not None:
        side = (cn / 1.5e-3 * 1e12) ** 0.5   # um: cmim 1.5 fF/um^2
        pat = r"^(XCN \S+ \S+ cap_cmim )w=\S+ l=\S+"
        if not re.search(pat, text, flags=re.M):
            raise FlowError(f"no neutralizer cap_cmim XCN in {PEX}")
        text = re.sub(pat, lambda m: m.group(1) + f"w={side:.3f}u l={side:.3f}u", text, count=1, flags=re.M)
    if comp is not None:
        vt = rppd_net(text, "VDD", "4.6e-05")
        text = text.replace(".ENDS dco_pex", f"CA1 VDD {vt} {comp[0]:g}\nCA2 {vt} VSS {comp[1]:g}\n.ENDS dco_pex", 1)
    return text


def on_variant(bench_text: str, dut: Path) -> str:
    """The bench with its include of the extracted netlist pointed at the variant."""
    text, n = re.subn(r"^\.include \S+/netlist/pex/dco\.spice$", f".include {dut}", bench_text, flags=re.M)
    if n != 1:
        raise FlowError("the bench does not include the extracted netlist")
    return text


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--vdd", type=float, default=1.08)
    ap.add_argument("--cn", type=float)
    ap.add_argument("--comp", help="C(VDD-vt),C(vt-VSS) in F")
    ap.add_argument("--tail-m", type=int, help="tail finger count (as drawn: 100 fingers of 4u)")
    ap.add_argument("--frip", type=float, default=16.6667e6)
    a = ap.parse_args()
    comp = tuple(float(x) for x in a.comp.split(",")) if a.comp else None
    amp, _ = rip.ripple_conditions(specmod.load())
    rd, code = rip.bench("pex", a.corner, a.vdd)
    tag = f"variant_cn{a.cn or 0:g}_comp{a.comp or 0}_m{a.tail_m or 0}_{a.frip / 1e6:.2f}MHz".replace(",", "_")
    out = rd / tag
    out.mkdir(exist_ok=True)
    dut = out / "dco_variant.spice"
    dut.write_text(variant(a.cn, comp, a.tail_m))
    if a.tail_m is not None:  # the calibration of the pushing bench itself, on the variant
        cal = out / "calibration"
        rip.ngspice(rd, cal, "tb_dco_push.spice",
                    on_variant((rd / "tb_dco_push.spice").read_text().replace(str(rd), str(cal)), dut))
        code = rip.calibrated_code(cal, "the variant")
        d = [float(x) for x in next(cal.glob("*.data")).read_text().split()]
        print(f"calibration on the variant: code {code}, K {d[0] / 1e6:+.3f} MHz/V, i_core {d[3] * 1e3:.2f} mA, "
              f"swing {d[4]:.3f} Vpp", flush=True)
    deck = rip.deck(rd, out, code, rip.supply("sine", a.vdd, amp, a.frip), rip.T_SETTLE + 2 / a.frip, 5e-12)
    rip.ngspice(rd, out, "tb.spice", on_variant(deck, dut))
    if not (out / "vd.txt").is_file():
        raise FlowError(f"the transient wrote no waveform ({out})")
    df, ph, *_ = rip.demodulate(out / "vd.txt", a.frip, 2)
    print(f"{a.corner} {a.vdd:g} V code {code} cn {a.cn} comp {a.comp} tail m {a.tail_m}: K dynamic {df / amp / 1e6:.2f} MHz/V "
          f"phase {ph:.0f} deg, spur {rip.spur_dbc(df, a.frip):.1f} dBc at {a.frip / 1e6:.2f} MHz")
    return 0


if __name__ == "__main__":
    run_main(main)
