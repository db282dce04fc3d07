"""Draft blocks/dco/xschem/dco.sch from device lists (bospur.xschem.draft).

Run from the repository root:  .venv/bin/python blocks/dco/draft/draft_dco.py
then rebuild the symbols (bospur.xschem.make_symbol).  Sizes are the design
values argued in blocks/dco/DATASHEET.md; edit them here, never in the .sch by hand.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from bospur.xschem import Dev, cmim, draft, make_symbol, nmos, pmos, um  # noqa: E402

X = ROOT / "blocks" / "dco" / "xschem"
Q = "sg13g2_pr/npn13G2.sym"
RP = "sg13g2_pr/rppd.sym"
RH = "sg13g2_pr/rhigh.sym"


def npn(name, c, b, e, nx):
    return Dev(name, Q, {"C": c, "B": b, "E": e, "S": "VSS"}, {"model": "npn13G2", "spiceprefix": "X", "Nx": nx})


RSH = {"rppd": 260.0, "rhigh": 1360.0}


def res(name, kind, a, b, l, w=0.5, m=1):
    value = RSH[kind] * l / (w - 0.04) / m   # body only, for the LVS value field
    return Dev(name, RP if kind == "rppd" else RH, {"P": a, "M": b},
               {"w": um(w), "l": um(l), "model": kind, "body": "VSS", "value": f"{value / 1e3:.3g}k",
                "spiceprefix": "X", "b": 0, "m": m})


# The tank spiral is the kit inductor3 PCell (blocks/dco/spiral): xschem/spiral_pi.sym netlists
# it as the lumped model spiral_pi (spiral/spiral_pi.spice, values from the drawn geometry,
# spiral/README.md) for simulation and as the kit inductor3 device for LVS.

# ---------------------------------------------------------------- dco
NC, NF, NR = 4, 5, 7          # coarse, fine, replication code bits
devs = [
    Dev("L1", "spiral_pi.sym", {"P": "OUTP", "M": "OUTN", "CT": "VDD", "B": "VSS"}),
    # each core transistor is two Nx=1 npn13G2 in parallel, as drawn: the kit's LVS reads
    # the symbol's Nx as m and compares it with the PCell's Nx, so one Nx=2 PCell cannot match
    npn("Q1A", "OUTP", "OUTN", "e", 1),
    npn("Q1B", "OUTP", "OUTN", "e", 1),
    npn("Q2A", "OUTN", "OUTP", "e", 1),
    npn("Q2B", "OUTN", "OUTP", "e", 1),
    cmim("CE", "e", "VSS", 40),                       # class-C emitter capacitor, 2.4 pF
    nmos("MT", "e", "IREF", "VSS", 8, 0.5, ng=2, m=50),  # tail
    nmos("MD", "IREF", "IREF", "VSS", 8, 0.5, ng=2),    # mirror diode: IREF pin = tail gate
    # Cgd neutralizer, a capacitor into a current mirror (issue 11).  The tail's drain e follows
    # VDD (1.03 V/V); MT's gate-drain capacitance injects C dVDD/dt into the tail gate, which the
    # 50x mirror turns into a tail-current term in quadrature with the ripple, which static
    # pushing steps never see.  CN carries jw CN VDD into the diode MN1 (biased at ~24 uA by the
    # PMOS copy MR4); MN2 (= MN1) mirrors it 1:1 out of IREF: an opposite injection whose gain
    # is the MN2/MN1 geometry ratio, not a MOS gm (the first neutralizer, a gate fed through an
    # RC, sank jw CN (gm RN - 1) VDD and its quadrature moved from -3.5 (ss) to +1.4 MHz/V (ff)).
    # MN2's DC current is returned into IREF by MR5 (= MR4), so the tail's DC current is kept.
    # MN1/MN2 are wide (8 um) and carry 24 uA so that nb's own pole (CN over gm(MN1), ~0.6 ns)
    # stays short: with 6 uA in 2 um devices (1.5 ns) it left an in-phase excess of ~1.6 MHz/V
    # at 16.7 MHz (tb_dco_ripple, ss/tt).  CN is the trim point after extraction.
    pmos("MR4", "nb", "vpr", "VDD", 2, 2),
    pmos("MR5", "IREF", "vpr", "VDD", 2, 2),
    nmos("MN1", "nb", "nb", "VSS", 8, 0.5),
    nmos("MN2", "IREF", "nb", "VSS", 8, 0.5),
    cmim("CN", "VDD", "nb", 12.05),
    cmim("CDEC", "VDD", "VSS", 20, m=4),               # local supply decoupling, 2.5 pF: holds the
                                                      # core's 5 GHz current loop on chip (VDD at the CT)
    # fixed tank capacitors (issue 11, band re-sized with a post-layout wiring budget): 13.0 um
    # (256 fF each, was 15.5 um, 363 fF), so that with 0.125 pF of wiring across the tank the
    # band top at ss 1.055 V stays above 5.15 GHz (DATASHEET "Band plan")
    cmim("CF1", "OUTP", "OUTN", 13.0),
    cmim("CF2", "OUTN", "OUTP", 13.0),
]
# Banks (issue 11): coarse unit 9.1 um cmim pair (126 fF each, was 7.8 um, 92 fF) with a 60 um / 0.13 um
# ng=6 switch (was 30 um): the wider range the corners and the wiring budget need, with a lower
# switch R per unit C so the swing at the band bottom holds; fine unit 2.04 um cmim with a 2.1 um
# switch (was 1.8 / 1.7 um), its range kept ~1.4x the coarse step (overlap ~30 MHz at every corner)
for prefix, bits, cu, wsw, ng, rb_l in (("C", NC, 9.1, 60, 6, 2), ("F", NF, 2.04, 2.1, 1, 20)):
    for k in range(bits):
        m = 2 ** k
        a, b = f"{prefix.lower()}{k}a", f"{prefix.lower()}{k}b"
        devs += [cmim(f"C{prefix}{k}A", "OUTP", a, cu, m=m),
                 cmim(f"C{prefix}{k}B", "OUTN", b, cu, m=m),
                 nmos(f"MS{prefix}{k}", a, f"{prefix}{k}", b, wsw, 0.13, ng=ng, m=m),
                 # bottom-plate bias: an off capacitor's plate swings with the tank and its
                 # switch junctions rectify; the DC shift they leave settles through this R.
                 # Coarse: 20 um (55 kohm) over the 0.1-1 pF of a coarse bit settled in tens
                 # of ns, an amplitude-to-frequency path lagging the supply ripple by 45 deg
                 # at 8 MHz that no replication code could cancel: 2 um (6 kohm), still ~20x
                 # the unit's reactance (low loss).  Fine: 5 fF units, fast at 20 um, and a
                 # short R there would sit near the unit's reactance, the lossiest choice.
                 res(f"RB{prefix}{k}A", "rhigh", a, "VSS", rb_l, m=m),
                 res(f"RB{prefix}{k}B", "rhigh", b, "VSS", rb_l, m=m)]
# replication network: tilt divider, Vbe reference, coded steal units
devs += [
    res("RA1", "rppd", "VDD", "vt", 46),
    res("RA2", "rppd", "vt", "VSS", 23),
    # compensated divider (issue 11): CA1/CA2 = RA2/RA1, so vt = VDD/3 at every ripple
    # frequency; the 8.7 kohm divider alone lagged under the code-dependent gate load of the
    # units switched onto it (a lag that grew with the code)
    cmim("CA1", "VDD", "vt", 36.5),                   # 2.0 pF
    cmim("CA2", "vt", "VSS", 51.6),                   # 4.0 pF
    nmos("MR1", "vpr", "IREF", "VSS", 2, 0.5),
    pmos("MR2", "vpr", "vpr", "VDD", 2, 2),
    pmos("MR3", "vx", "vpr", "VDD", 2, 2),
    npn("QR", "vx", "vx", "VSS", 1),
    res("RB2", "rppd", "vx", "voff", 82),
    res("RB3", "rppd", "voff", "VSS", 110),
]
for k in range(NR):
    m = 2 ** k
    devs += [nmos(f"MU{k}", "IREF", f"g{k}", f"s{k}", 0.5, 1, m=m),
             res(f"RU{k}", "rhigh", f"s{k}", "VSS", 85, m=m),
             # select switches: both NMOS (they pass ~0.4 V; a PMOS there was barely on and
             # left the voff-side gates floating at ripple frequencies: 2 MHz/V of dynamic
             # residual the static steps never saw), the voff side driven by the bit's inverse
             nmos(f"MX{k}", f"g{k}", f"R{k}", "vt", 2, 0.13),
             nmos(f"MY{k}", f"g{k}", f"Rb{k}", "voff", 2, 0.13),
             pmos(f"MIP{k}", f"Rb{k}", f"R{k}", "VDD", 1, 0.13),
             nmos(f"MIN{k}", f"Rb{k}", f"R{k}", "VSS", 0.5, 0.13)]

ports = [("VDD", "inout"), ("VSS", "inout"), ("IREF", "in"), ("OUTP", "out"), ("OUTN", "out")]
ports += [(f"C{k}", "in") for k in range(NC)] + [(f"F{k}", "in") for k in range(NF)]
ports += [(f"R{k}", "in") for k in range(NR)]
notes = """dco: LC DCO with coded supply-ripple replication onto the tail (Bospur)
Core: cross-coupled pair Q1 (Q1A+Q1B) / Q2 (Q2A+Q2B), each 2 x npn13G2 Nx=1, on the spiral L1 (kit inductor3, lumped model spiral_pi) (centre tap at VDD); CE 2.4 pF class-C emitter capacitor.
Tail MT (50 x 8u/0.5u) mirrors the diode MD fed by IREF (bias IOUT_DCO, ~100 uA); the IREF pin is the tail gate.
Banks: coarse C3..C0 (binary, unit 9.1 um cmim pair + 60 um switch), fine F4..F0 (unit 2.04 um cmim + 2.1 um switch);
  bit = VDD switches the capacitor IN (lower frequency); off-state nodes held at VSS by rhigh (no VDD dependence).
Replication (code R6..R0): steal units MUk (2^k x 0.5u/1u, degenerated by RUk) sink current from the tail gate.
  Their gates are switched (NMOS MXk on R=1, NMOS MYk on R=0 through the bit's inverter MIPk/MINk) between voff = 0.57 Vbe(QR) (supply-independent) and vt = VDD/3 (RA1/RA2).
  At VDD ~1.2 V vt = voff, so the code does not move the DC tail current; away from it each switched-in unit
  steals more as VDD rises, pulling the tail gate down: dI_tail/dVDD = -(code) x ~16 uA/V per LSB.
  QR is fed by a PMOS copy (MR1-MR3) of the mirror current, so voff does not follow VDD.
  CA1/CA2 (2/4 pF) compensate the RA1/RA2 divider: vt = VDD/3 at the ripple frequencies too.
Cgd neutralizer: CN (VDD to nb) into the diode MN1 (24 uA from MR4), mirrored 1:1 by MN2 out of IREF (MR5 returns its DC):
  it cancels MT's gate-drain injection with a geometry ratio for gain, not a MOS gm."""
draft(X / "dco.sch", devs, ports, notes, sym_dirs=[X])
make_symbol(X / "dco.sch")
print("drafted", len(devs), "devices")
