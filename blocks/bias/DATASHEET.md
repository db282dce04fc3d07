# bias: CMOS bias for the HBT DCO core

**What it does.** A beta-multiplier current reference (MN1/MN2, K = 8, RS =
rppd 1 x 36 um) with a PMOS mirror, made supply-insensitive with two
low-voltage cascodes that hold the drain voltages of MN2 (MN2C, gate from
MP7C/MNB) and of MP3 (self-cascode MP3C) constant as VDD moves; this is what
keeps the line sensitivity under 10 %/V at the 1.055 V ripple trough, where
there is no room for a full cascode stack.  Two PMOS outputs source the
references: `IOUT_DCO` (about 10x the core current, about 99 uA; the DCO tail
mirrors it) and `IOUT_AUX` (self-cascoded, about 5x, for the prescaler and slope
generator).  `IOUT_DCO` is built for a line response flat to the ripple
frequencies (issue 11, next section): MP5 (192u/3u) hangs on `vpo`, the gate line
`vp` low-passed by RF (rhigh 0.5 x 17 um, ~50 kohm) into MP5's gate and the MOS
capacitor MCF (60u/10u, together ~14 pF to VDD), with CF (cmim 4.5 x 4.5 um, ~30 fF)
from `vpo` to VSS; MP5 works in saturation under a true cascode MP5C (30u/0.4u)
whose gate `vpc` is a VDD-referenced level (diode MPC 0.5u/2.5u fed by MNC 2u/4u
from `vn`, held to VDD at the ripple frequencies by the MOS capacitor MCC 24u/5u).
A start-up branch (MSU1 weak always-on pull-up, MSU2 and MSU4 injectors on `vp`
and `vpo`, MSU3 turn-off) removes the zero-current state.  Supply current about
0.17 mA with both outputs (0.21 mA at ff 1.32 V).

| pin | direction | meaning |
|---|---|---|
| VDD | inout | supply, straight from the converter (1.055-1.32 V with ripple) |
| VSS | inout | ground |
| IOUT_DCO | out | reference current into the DCO tail mirror diode (output held near 0.65 V) |
| IOUT_AUX | out | reference current for auxiliary mirrors |

**Limits** come from `spec/spec.yaml` rows D01-D04 (derived in
`analysis/REPORT.md` from the DCO core-current limit R04, the replication
range and the R11 current budget).  Corners: tt/ss/ff of `spice/corners.lib`
at VDD 1.055, 1.08, 1.2, 1.32 V; mismatch Monte Carlo at 1.055 V, seed 12345 + k.

**Rerun.** `make signoff BLOCK=bias` (all views, 40 MC samples, LEF, model,
this page); `make test` runs the short form.  Views: schematic
`xschem/bias.sch`, benches `cace/templates/`, datasheet `cace/bias.yaml`,
layout `layout/bias_layout.py`, model `model/bias.va` (OpenVAF; parameters
fitted by `model/fit_model.py`), abstract `bias.lef`.

**Post-layout view.** kpex 2.5D `--mode RC`, devices black-boxed (bospur/pex.py):
wiring resistors and the coupling capacitance on their nodes, every MOS and rppd a
kit instance with its drawn size; `bospur.pex.audit` holds it against the schematic
device by device and checks wiring R on VDD, VSS and both outputs.  Reduced by
kpex's TICER (tau 0.1 ps) and with coupling capacitors under 0.01 fF lumped per
pair of nets (the start-up bench: 156 s a run as extracted and TICER-reduced, 12 s
with small C lumped too, t90 the same to 0.01 %); the fingers are not merged
(block.yaml says why).  Against kpex's netlist before TICER (table below, rerun by
`make signoff`) the DC figures agree to 0.02 % and the start-up time is 10.6 %
longer: the slow start-up node is high-impedance, so where its few fF sit matters.  With wiring
resistance IOUT_DCO is 1.7 % lower at ss than with capacitance alone (81.89 to
80.53 uA), which the old C-only extraction could not show.

Extracted view before this session (kpex 2.5D capacitance only, every MIM a fixed C) and now (wiring R and C, every kit device live), worst case over the same corners and samples (measured 2026-12-16; the figures section below is the live one):

| row | quantity | limit | C only (before, 40 MC) | RC, devices live (now) | verdict now |
|---|---|---|---|---|---|
| D01 | iout_dco | 75..125 uA | 81.89 (ss 1.055V) | 80.53 (ss 1.055V) | PASS |
| D02 | line_sens | -15..15 %/V | 9.03 (ss 1.055V) | 9.046 (ss 1.055V) | PASS |
| D03 | t_start | <= 5 us | 0.9698 (ss 1.055V) | 1.092 (ss 1.055V) | PASS |
| D04 | idd_ua | <= 300 uA | 206.3 (ff 1.32V) | 202.2 (ff 1.32V) | PASS |

<!-- REDUCTION BEGIN -->
`make signoff` reduction check (bias_startup, {'corner': ['tt'], 'vdd': [1.055]}): the signed-off (reduced) extracted view against the same kpex run unreduced; bench time 22 s against 213 s.

| quantity at | reduced | unreduced | difference |
|---|---|---|---|
| t_start tt 1.055V | 7.28478e-07 | 6.58754e-07 | +10.584 % |
| if_ua tt 1.055V | 9.38238e-05 | 9.38394e-05 | -0.017 % |
<!-- REDUCTION END -->

**Which wiring costs what** (`make signoff`, bospur/sensitivity.py, block.yaml `sensitivity`): the
extracted view rerun at the DC bench's worst point with one net group's wiring R shorted
(1 mohm, C kept) or its wiring C removed (R kept).

<!-- SENSITIVITY BEGIN -->
`python -m bospur.sensitivity --block bias` (`make signoff`): the extracted view with the wiring R of each net group shorted (1mohm, its C kept) and, separately, its wiring C removed (R kept); bias_dc at ss 1.055 V; nothing fed by another block.  In brackets: the share of the schematic-to-extracted shift the variant takes back (100 % = back at the schematic's figure; none where the shift is under 0.5 %).  12 bench runs, 0.6 min of simulation, 0.3 min wall at 2 at a time.

| variant | wiring changed | IOUT_DCO (uA; D01, bias_dc ss 1.055 V) | IDD (uA; D04, bias_dc ss 1.055 V) | Line sensitivity (%/V; D02, bias_dc ss 1.055 V) |
|---|---|---|---|---|
| schematic | - | 81.89 | 146.8 | 9.028 |
| extracted (as signed off) | none | 80.53 | 144.5 | 9.046 |
| VSS return: R shorted | 29 R shorted | 80.83 (+22 %) | 145 (+23 %) | 9.046 |
| VSS return: C removed | 573 C removed (65.57 fF) | 80.53 (+0 %) | 144.5 (+0 %) | 9.046 |
| VDD: R shorted | 233 R shorted | 80.53 (+1 %) | 144.5 (+0 %) | 9.042 |
| VDD: C removed | 2082 C removed (202.6 fF) | 80.53 (+0 %) | 144.5 (+0 %) | 9.046 |
| the two outputs: R shorted | 78 R shorted | 80.53 (+0 %) | 144.5 (+0 %) | 9.04 |
| the two outputs: C removed | 699 C removed (54.59 fF) | 80.53 (+0 %) | 144.5 (+0 %) | 9.046 |
| internal nets (vn, vp, vr, vc, cascode and start-up nets): R shorted | 1649 R shorted | 81.57 (+77 %) | 146.3 (+76 %) | 9.053 |
| internal nets (vn, vp, vr, vc, cascode and start-up nets): C removed | 4574 C removed (388.1 fF) | 80.53 (+0 %) | 144.5 (+0 %) | 9.046 |
| every wiring R shorted | 1989 R shorted | 81.89 (+100 %) | 146.8 (+100 %) | 9.042 |
| every wiring C removed | 4785 C removed (422 fF) | 80.53 (+0 %) | 144.5 (+0 %) | 9.046 |

| group | wiring | nets (as the extracted netlist names them) | R | C on its nodes |
|---|---|---|---|---|
| vss | VSS return | VSS | 29 | 573 |
| vdd | VDD | VDD | 233 | 2082 |
| outputs | the two outputs | IOUT_DCO, IOUT_AUX | 78 | 699 |
| internal | internal nets (vn, vp, vr, vc, cascode and start-up nets) | $104, $114, $119, $2, $25, $30, $6, $7 ... (10 in all) | 1649 | 4574 |
<!-- SENSITIVITY END -->

Reading it (measured 2026-12-17): the 1.7 % of IOUT_DCO the wiring costs at ss is wiring
resistance on the internal nets (77 %: the unlabelled nets of the beta multiplier, its
cascodes and mirrors, not split further since kpex numbers them anew on every extraction) and
the VSS return (22 %); every R shorted gives the schematic's figures back exactly, and no
capacitance moves a DC figure.

**Not covered.** Temperature is 27 C only (the brief names no temperature
range); the output is characterised into a fixed 0.65 V load, the level of
the DCO's mirror diode.

<!-- FIGURES BEGIN (make signoff) -->
| row | netlist | quantity | brief | limit | worst | where | margin | verdict |
|---|---|---|---|---|---|---|---|---|
| D01 | schematic | iout_dco | (derived) | 75..125 uA | 81.89 | ss 1.055V (n=52) | +6.89 | PASS |
| D01 | pex | iout_dco | (derived) | 75..125 uA | 80.53 | ss 1.055V (n=52) | +5.53 | PASS |
| D02 | schematic | line_sens | (derived) | -15..15 %/V | 9.028 | ss 1.055V (n=52) | +5.97 | PASS |
| D02 | pex | line_sens | (derived) | -15..15 %/V | 9.046 | ss 1.055V (n=52) | +5.95 | PASS |
| D03 | schematic | t_start | (derived) | <= 5 us | 0.9288 | ss 1.055V (n=6) | +4.07 | PASS |
| D03 | pex | t_start | (derived) | <= 5 us | 1.092 | ss 1.055V (n=6) | +3.91 | PASS |
| D04 | schematic | idd_ua | (derived) | <= 300 uA | 206.3 | ff 1.32V (n=52) | +93.7 | PASS |
| D04 | pex | idd_ua | (derived) | <= 300 uA | 202.2 | ff 1.32V (n=52) | +97.8 | PASS |

Layout: DRC 0 violations (kit deck, full, no density), LVS match, area 6503 um^2, extraction kpex 2.5D RC, 1989 R and 4785 C, every kit device live (audit clean).

![bias figures](datasheet.png)
<!-- FIGURES END -->
