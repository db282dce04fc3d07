# bias: CMOS bias for the HBT DCO core

**What it does.** A beta-multiplier current reference (MN1/MN2, K = 8, RS =
rppd 1 x 36 um) with a PMOS mirror, made supply-insensitive with two
low-voltage cascodes that hold the drain voltages of MN2 (MN2C, gate from
MP7C/MNB) and of MP3 (self-cascode MP3C) constant as VDD moves; this is what
keeps the line sensitivity under 10 %/V at the 1.055 V ripple trough, where
there is no room for a full cascode stack.  Two PMOS outputs source the
references: `IOUT_DCO` (about 10x the core current, about 96 uA; the DCO tail
mirrors it) and `IOUT_AUX` (self-cascoded, about 5x, for the prescaler and slope
generator).  `IOUT_DCO` is built for a line response flat to the ripple
frequencies (issue 11, next section): MP5 (185.6u/3u) hangs on `vpo`, the gate line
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

## Line response to the ripple frequencies (issue 11)

**Why.** The DCO's replication code is calibrated by static supply steps, which null the DC
supply sensitivity of the whole chain, this reference included.  Under real ripple at
f_ref/12, /6, /3 (4.17, 8.33, 16.7 MHz) the old bias's IOUT_DCO moved 2.5-3x as much as at DC,
and the calibrated code left -38.4 dBc (schematic, tt 1.08 V; R03 limit -50 dBc) where an
ideal, frequency-flat IREF left -55.6 dBc.  The DCO needs H(f) = dI(IOUT_DCO)/dVDD flat from
DC to f_ref/3: issue 11 asks |H(f) - H(0)| <= 1.5 uA/V at 4.17 and 8.33 MHz and <= 3 uA/V at
16.7 MHz at tt/ss/ff and VDD 1.08/1.2/1.32 V, with D01-D04 kept.

**Bench.** `blocks/bias/line_response.py` (plain ngspice decks in build/bias/line_response/):
AC of VDD from 1 kHz to 30 MHz, IOUT_DCO into the DCO's own IREF-port load drawn with kit
devices (diode MD+MN 8u/0.5u, tail MT 8u/0.5u ng=2 m=50 with its drain held at 0.33 V, the
copy MR1 2u/0.5u into the DCO's PMOS diode MR2 2u/2u), IOUT_AUX into 0.65 V; `--load vsrc`
puts IOUT_DCO into 0.65 V instead (the CACE DC bench's load).  It prints |H(f) - H(0)| and its
phase at the three ripple frequencies for the pin current and for the tail's current / 50
(what the tail sees after the load's own pole).  `tests/test_bias_line_response.py` holds
H(0) against the DC line sensitivity of a +-25 mV sweep (D02's method) within 3 % at tt
1.2 V (1.4 % measured; 4.4 % at 1.08 V, where the difference quotient sees the curvature of
I(VDD) into 0.65 V), and the three targets at tt 1.08 V with the DCO load.

**What was found** (old schematic, tt 1.08 V, IOUT_DCO into 0.65 V unless said):
- The DCO datasheet's figures reproduce: |H| 7.82 uA/V at 1 kHz, 18.35 at 1 MHz, 20.2 at
  4.17 MHz, 22.7 at 16.7 MHz (|H - H(0)| 12.7, 13.6, 16.5 uA/V).
- The output stage alone (MP5/MP5C's gates on an ideal line that follows VDD): H(0) 3.65 uA/V
  and a pure +90 deg term, 4.0 / 8.0 / 15.9 uA/V at 4.17 / 8.33 / 16.7 MHz, i.e. ~150 fF from
  VDD-following nodes into the fixed output node.  That is the second, capacitive path: the
  240u self-cascode MP5C's gate-drain and drain-well capacitance.  A true cascode with its
  gate held to VSS does not remove it (14.6 uA/V at 16.7 MHz): MP5's own drain then injects
  through the cascode; only a narrow device whose every other terminal follows VDD does.
- The gate line: Vsg(vp) moves 4.66 mV/V at DC, 14.8 at 1 MHz and 18-22 mV/V at 4-17 MHz (22-34
  with the output gates moved off vp).  The DC node sensitivities suggest the beta multiplier's
  positive loop runs near unity gain (gm2,eff/gm1 ~ 0.9, an estimate, not a loop-gain
  measurement), which puts its closed-loop pole at a few hundred kHz; above it the loop no
  longer holds Vsg.  Not in it: the
  cascode gate vc (held ideal: no change), the start-up branch (removed: no change), a large
  capacitor on vn.  A capacitor from VDD to vp (5-100 pF) only trades the rise for the missing
  DC term (|H - H(0)| 4.3 uA/V at 4.17 MHz with 100 pF, +120 deg) and a capacitor from vp to VSS
  makes it worse.
- K = 8 (MN2 64u, RS 36 um) instead of 4 lowers the core's DC sensitivity (H(0) into 0.65 V
  about 5.6 against 7.4 uA/V at tt 1.08 V in the new topology) and its rise.

**The change** (blocks/bias/draft/draft_bias.py, the schematic's generator; the layout follows):
1. MP5 (185.6u/3u, in saturation) hangs on `vpo`, the gate line low-passed by RF (rhigh 0.5 x
   17 um, ~50 kohm) into MP5's gate and the MOS capacitor MCF (60u/10u ng=10, gate `vpo`,
   source/drain/well VDD): together ~14 pF to VDD, corner ~220 kHz.  Above it the core's
   rising Vsg no longer reaches the output.
2. CF (cmim 4.5 x 4.5 um, ~30 fF) from `vpo` to VSS: above the corner `vpo`'s Vsg is set by the
   capacitive divider C_F / C_vpo, sized to the core's DC Vsg sensitivity (a few mV/V), so the
   output's response at the ripple frequencies equals its DC response.  MCF makes C_vpo large
   enough that the layout's own vpo wiring to ground-side nets (~8 fF) moves this little.
3. A true cascode MP5C (30u/0.4u ng=5, was a 240u/1u self-cascode on vp) whose gate `vpc` is
   a VDD-referenced level: the diode MPC (0.5u/2.5u) fed by MNC (2u/4u, from vn), held to VDD
   at the ripple frequencies by the MOS capacitor MCC (24u/5u ng=4).  MP5's drain then follows
   VDD, and only MP5C's small gate-drain and drain-well capacitance bridges VDD to IOUT_DCO.
4. K = 8: MN2 64u/4u ng=16 (was 32u), RS 1 x 36 um (was 25 um).
5. MSU4 (0.5u/0.5u) pulls `vpo` down with MSU2 from the zero-current state.  IOUT_AUX keeps its
   self-cascoded MP6/MP6C on vp (not flattened: it feeds no ripple-critical block yet).
6. Layout: the new devices in the existing rows (MNC, MSU4 in the NMOS rows, MPC with MP7, MCC
   with MSU1, MCF a row of its own), RF above RS, CF beside RF with its plates stacked down to
   Metal1 pins; a well-tie stripe across the PMOS block (the taller block broke LU.a).  The
   area (the Layout line of FIGURES) grew with MCF, the wider MN2 and the longer RS.

<!-- LINE-RESPONSE-RECORD BEGIN history -->
**Record, not the block's current figures (the issue-11 bias's line response and DC rows against the old circuit, measured 2026-12-17 (commit e65cba2) by line_response.py and make signoff; the DC rows of the present build are in FIGURES below).**

**Measured** (|H(f) - H(0)| in uA/V / phase in deg of the pin current, IOUT_DCO into the DCO's
load; before = the old schematic, after = the new schematic, pex = the new RC-extracted view
as signed off; `line_response.py [--netlist N]`):

| corner | VDD (V) | IOUT_DCO (uA) before / after | H(0) (uA/V) before / after | 4.17 MHz before | 4.17 MHz after | 4.17 MHz after, pex | 8.33 MHz before | 8.33 MHz after | 8.33 MHz after, pex | 16.7 MHz before | 16.7 MHz after | 16.7 MHz after, pex |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | 96.3 / 96.3 | 6.33 / 4.41 | 11.69 / +19 | **0.95 / -112** | 1.33 / -55 | 12.41 / +27 | **0.86 / +167** | 0.27 / +53 | 14.83 / +43 | **1.86 / +122** | 1.88 / +91 |
| tt | 1.2 | 97.0 / 96.8 | 5.35 / 3.57 | 11.56 / +19 | **0.79 / -75** | 1.63 / -37 | 12.25 / +26 | **0.29 / +141** | 0.77 / +14 | 14.56 / +43 | **1.46 / +104** | 1.77 / +71 |
| tt | 1.32 | 97.6 / 97.1 | 4.61 / 3.01 | 11.45 / +18 | **0.92 / -48** | 1.92 / -28 | 12.11 / +26 | **0.27 / +40** | 1.19 / +8 | 14.32 / +42 | **1.31 / +86** | 1.85 / +57 |
| ss | 1.08 | 82.5 / 83.1 | 5.79 / 4.21 | 10.82 / +20 | **0.72 / -107** | 1.17 / -46 | 11.62 / +29 | **0.67 / +152** | 0.50 / +47 | 14.30 / +46 | **1.77 / +113** | 1.95 / +84 |
| ss | 1.2 | 83.1 / 83.5 | 4.88 / 3.38 | 10.75 / +19 | **0.68 / -59** | 1.54 / -29 | 11.51 / +28 | **0.29 / +89** | 0.97 / +19 | 14.07 / +46 | **1.45 / +94** | 1.89 / +66 |
| ss | 1.32 | 83.6 / 83.9 | 4.20 / 2.83 | 10.69 / +19 | **0.91 / -35** | 1.87 / -21 | 11.42 / +28 | **0.51 / +33** | 1.36 / +13 | 13.86 / +45 | **1.38 / +76** | 2.00 / +53 |
| ff | 1.08 | 114.1 / 113.1 | 7.08 / 4.79 | 12.71 / +18 | **1.32 / -114** | 1.64 / -64 | 13.37 / +25 | **1.19 / -180** | 0.09 / -161 | 15.53 / +40 | **2.06 / +133** | 1.82 / +101 |
| ff | 1.2 | 114.9 / 113.6 | 5.99 / 3.89 | 12.51 / +18 | **1.05 / -87** | 1.86 / -46 | 13.14 / +24 | **0.54 / +180** | 0.54 / -5 | 15.22 / +40 | **1.53 / +118** | 1.60 / +80 |
| ff | 1.32 | 115.5 / 114.0 | 5.18 / 3.30 | 12.34 / +18 | **1.07 / -63** | 2.11 / -36 | 12.95 / +24 | **0.08 / +176** | 0.98 / -3 | 14.93 / +39 | **1.27 / +102** | 1.63 / +63 |

Worst over the nine points (pin current; tail current / 50 in brackets): before 12.71 / 13.37 /
15.53 (10.73 / 11.14 / 12.43), after 1.32 / 1.19 / 2.06 (1.26 / 1.05 / 1.35), extracted 2.11 /
1.36 / 2.00 (1.85 / 1.08 / 1.32) uA/V at 4.17 / 8.33 / 16.7 MHz.  The schematic meets the three
targets at every point; the extracted view meets 8.33 and 16.7 MHz everywhere and misses 1.5 uA/V
at 4.17 MHz at seven of nine points (1.54-2.11 uA/V, worst ff 1.32 V): its vpo wiring adds
ground-side capacitance and the leak through the RF filter lags (-21..-64 deg).  With IOUT_DCO
into 0.65 V (`--load vsrc`) the 1.2 and 1.32 V points meet all three, the 1.08 V points miss at
8.33 and 16.7 MHz (worst ff 1.08 V: 1.16 / 2.61 / 6.48 uA/V; before 14.0 / 14.9 / 17.6): 0.65 V
leaves MP5C too little drain-source voltage at 1.08 V, while the DCO's own IREF node sits at
0.42-0.49 V (the bench's load) and leaves it room.

The DC rows (every corner and supply, 40 fixed-seed MC samples at 1.055 V, schematic and
extracted; before = the last full sign-off of the old circuit):

| row | quantity | limit | before (schematic) | after, schematic | after, extracted | MC (40) after, schematic / extracted |
|---|---|---|---|---|---|---|
| D01 | IOUT_DCO | 75..125 uA | 81.89 (ss 1.055 V) | 82.82 (ss 1.055 V) .. 113.96 (ff 1.32 V) | 81.91 .. 112.44 | 93.5..97.3 / 92.8..97.0 |
| D02 | line sensitivity | -15..15 %/V | 9.03 (ss 1.055 V) | 8.32 (ff 1.055 V) | 8.62 (ff 1.055 V) | 7.68..8.04 / 7.86..8.43 |
| D03 | start-up | <= 5 us | 0.93 (ss 1.055 V) | 2.20 (ss 1.055 V) | 2.21 (tt 1.055 V) | (no MC) |
| D04 | IDD | <= 300 uA | 206.3 (ff 1.32 V) | 203.6 (ff 1.32 V) | 200.9 (ff 1.32 V) | 167..173 / 166..173 |

Start-up is slower (the RF*C filter: 4.25 us at ss 1.055 V with RF 100 kohm, 2.24 us with 50
kohm), which is why RF is 50 kohm and not larger.
<!-- LINE-RESPONSE-RECORD END -->

<!-- DCO-LEVEL BEGIN history -->
**Record, not the block's current figures (the DCO's pushing bench and ripple transient with this bias feeding IREF, measured 2026-12-17 (last written at commit 1f617f9) on the DCO schematic of that date, which has changed since).**

**At DCO level** (the real measure): the DCO's schematic pushing bench (dco_push, short form)
calibrated with this bias's schematic feeding IREF, then `blocks/dco/tb_dco_ripple.py --source
schematic` (50 mVpp ripple, 5 ps step, its defaults) at the calibrated code.  tt 1.08 V, sine ripple
(old bias and ideal IREF: blocks/dco/DATASHEET.md as measured before this change):

| f_rip (MHz) | old bias: code 70, spur (dBc) / K dynamic (MHz/V) | ideal IREF: code 71, worst | new bias: code 67, spur (dBc) / K dynamic (MHz/V) / phase (deg) |
|---|---|---|---|
| 4.17 | -38.4 / 4.01 | | -61.9 / 0.27 / +35 |
| 8.33 | -44.2 / 4.12 | | -57.8 / 0.86 / -28 |
| 16.67 | -48.1 / 5.26 | -55.6 / 2.20 | -53.5 / 2.81 / -39 |

Sawtooth at the new code: -63.6, -59.1, -57.2 dBc at 4.17, 8.33, 16.67 MHz.  Worst at the
calibrated code: -53.5 dBc (16.67 MHz sine), against -38.4 dBc with the old bias and -55.6 dBc
with the ideal IREF (2.1 dB short of the ideal; the goal was within ~1.5 dB).  Static K at the
code -0.013 MHz/V; at code 0 the native pushing is -5.07 MHz/V (old bias -5.39).  The residual
depends on the tail current, not only on the bias's line response: the same new bias with
MP5 192u (IOUT_DCO 99.3 uA instead of 96.2) calibrated to code 65 and left -48.2 dBc at
16.67 MHz (K dynamic 5.17 MHz/V), with MP5 185u (95.9 uA) -53.6 dBc; MP5 is 185.6u for that
reason (the old bias's current).
Over the corners (`tb_dco_ripple.py --corners --source schematic`: the pushing bench's
calibration at each corner and supply, then sine and sawtooth ripple at f_ref/3, /6, /12 at the
code it found; the new bias's schematic feeding IREF):

| corner | VDD (V) | code | K static (MHz/V) | worst spur (dBc) | at | K dynamic (MHz/V) | margin (dB) |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | 67 | -0.013 | -53.5 | sine 16.67 MHz | 2.81 | +3.5 |
| ss | 1.08 | 112 | +0.029 | -53.0 | sine 16.67 MHz | 2.97 | +3.0 |
| ff | 1.08 | 49 | -0.023 | -60.1 | saw 4.17 MHz | 0.52 | +10.1 |
| tt | 1.2 | 50 | +0.006 | -55.8 | saw 16.67 MHz | 3.38 | +5.8 |
| ss | 1.2 | 75 | -0.008 | -53.2 | sine 4.17 MHz | 0.73 | +3.2 |
| ff | 1.2 | 35 | +0.065 | -59.6 | sine 4.17 MHz | 0.35 | +9.6 |
| tt | 1.32 | 38 | -0.015 | -54.7 | sine 4.17 MHz | 0.61 | +4.7 |
| ss | 1.32 | 55 | +0.100 | -52.1 | sine 4.17 MHz | 0.83 | +2.1 |
| ff | 1.32 | 25 | -0.109 | -59.1 | sine 4.17 MHz | 0.37 | +9.1 |

Worst: **-52.1 dBc** at ss 1.32 V (R03 limit -50 dBc, +2.1 dB).  With the ideal IREF the same
table (blocks/dco/DATASHEET.md, before issue 9) had its worst at -52.6 dBc (ss 1.32 V); with
the old bias feeding IREF only tt 1.08 V was run (-38.4 dBc).
<!-- DCO-LEVEL END -->

**Limits** come from `spec/spec.yaml` rows D01-D04 (derived in
`analysis/REPORT.md` from the DCO core-current limit R04, the replication
range and the R11 current budget).  Corners: tt/ss/ff of `spice/corners.lib`
at VDD 1.055, 1.08, 1.2, 1.32 V; mismatch Monte Carlo at 1.055 V, seed 12345 + k.

**Rerun.** `make signoff BLOCK=bias` (all views, 40 MC samples, LEF, model,
this page's FIGURES-SIGNOFF); `make test` runs the short form, whose figures FIGURES holds
(`python -m bospur.datasheet --block bias` rewrites it from build/; CI compares it).  Views: schematic
`xschem/bias.sch`, benches `cace/templates/`, datasheet `cace/bias.yaml`,
layout `layout/bias_layout.py`, model `model/bias.va` (OpenVAF; parameters
fitted by `model/fit_model.py`), abstract `bias.lef`.

**Verilog-A model.** Module `bias` (until issue 30 `bias_va`), ports `VDD VSS IOUT_DCO IOUT_AUX`
in the order of block.yaml, the symbol, the LEF and the `.subckt` line (the sign-off's `ports`
verdict).  IOUT_DCO drives the DCO model's IREF: the DCO's model check instances the two by
position and holds the current the DCO model sinks to what this block delivers to the DCO block
in its benches (96.13 / 96.70 / 97.11 uA against 96.18 / 96.68 / 97.08 uA at tt 1.08 / 1.2 /
1.32 V).  Its line is a quadratic, i0 (1 + sens dv + sens2 dv^2) (sens 4.2 %/V, sens2 -5.9 %/V^2
at 1.2 V): the DCO's pushing was calibrated with this reference, whose local slope is part of
every K it measured (blocks/dco/DATASHEET.md, "Verilog-A model").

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

*The extraction history table, the reduction check and the wiring-sensitivity table below
were measured on the bias before issue 11 (K = 4, the 240u self-cascoded output); `make
signoff BLOCK=bias` reruns the last two on the present circuit.  The issue-11 extracted view's
DC figures are in the section above and in the figures block at the end.*

<!-- EXTRACTION-HISTORY-RECORD BEGIN history -->
**Record, not the block's current figures (the bias's extracted view before issue 11, C only and the first RC view, measured 2026-12-16).**

Extracted view before this session (kpex 2.5D capacitance only, every MIM a fixed C) and now (wiring R and C, every kit device live), worst case over the same corners and samples (measured 2026-12-16; the figures section below is the live one):

| row | quantity | limit | C only (before, 40 MC) | RC, devices live (now) | verdict now |
|---|---|---|---|---|---|
| D01 | iout_dco | 75..125 uA | 81.89 (ss 1.055V) | 80.53 (ss 1.055V) | PASS |
| D02 | line_sens | -15..15 %/V | 9.03 (ss 1.055V) | 9.046 (ss 1.055V) | PASS |
| D03 | t_start | <= 5 us | 0.9698 (ss 1.055V) | 1.092 (ss 1.055V) | PASS |
| D04 | idd_ua | <= 300 uA | 206.3 (ff 1.32V) | 202.2 (ff 1.32V) | PASS |
<!-- EXTRACTION-HISTORY-RECORD END -->

<!-- REDUCTION BEGIN history -->
**Record, not the block's current figures (make signoff's reduction check of 2026-12-16 (commit dca3285), on the bias before issue 11).**

`make signoff` reduction check (bias_startup, {'corner': ['tt'], 'vdd': [1.055]}): the signed-off (reduced) extracted view against the same kpex run unreduced; bench time 22 s against 213 s.

| quantity at | reduced | unreduced | difference |
|---|---|---|---|
| t_start tt 1.055V | 7.28478e-07 | 6.58754e-07 | +10.584 % |
| if_ua tt 1.055V | 9.38238e-05 | 9.38394e-05 | -0.017 % |
<!-- REDUCTION END -->

**Which wiring costs what** (`make signoff`, bospur/sensitivity.py, block.yaml `sensitivity`): the
extracted view rerun at the DC bench's worst point with one net group's wiring R shorted
(1 mohm, C kept) or its wiring C removed (R kept).

<!-- SENSITIVITY BEGIN history -->
**Record, not the block's current figures (bospur.sensitivity of 2026-12-17 (commit d346982), on the bias before issue 11 (K = 4, the 240u self-cascoded output)).**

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

<!-- FIGURES BEGIN form=short -->
Generated by `python -m bospur.datasheet --block bias` from a `make test` build: the short form (every corner; the supplies and Monte Carlo samples of block.yaml `short`, as `where` counts them).  CI regenerates it from its own build and fails on any difference (worst and margin within one least count of the unit, everything else exactly).  The full form of `make signoff` is the section FIGURES-SIGNOFF.

| row | netlist | quantity | brief | limit | worst | where | margin | verdict |
|---|---|---|---|---|---|---|---|---|
| D01 | schematic | iout_dco | (derived) | 75..125 uA | 82.82 | ss 1.055V (n=22, short) | +7.82 | PASS |
| D01 | pex | iout_dco | (derived) | 75..125 uA | 81.91 | ss 1.055V (n=22, short) | +6.91 | PASS |
| D02 | schematic | line_sens | (derived) | -15..15 %/V | 8.32 | ff 1.055V (n=22, short) | +6.68 | PASS |
| D02 | pex | line_sens | (derived) | -15..15 %/V | 8.62 | ff 1.055V (n=22, short) | +6.38 | PASS |
| D03 | schematic | t_start | (derived) | <= 5 us | 2.200 | ss 1.055V (n=6, short) | +2.800 | PASS |
| D03 | pex | t_start | (derived) | <= 5 us | 2.209 | tt 1.055V (n=6, short) | +2.791 | PASS |
| D04 | schematic | idd_ua | (derived) | <= 300 uA | 203.60 | ff 1.32V (n=22, short) | +96.40 | PASS |
| D04 | pex | idd_ua | (derived) | <= 300 uA | 200.94 | ff 1.32V (n=22, short) | +99.06 | PASS |

Layout: DRC 0 violations (kit deck, full: 37 tables, extra rules, antenna, no density); LVS match; outline 126.08 x 71.65 um; area 9034 um^2; devices 1 cap_cmim, 1 rhigh, 1 rppd, 8 sg13_lv_nmos, 13 sg13_lv_pmos; extraction kpex 2.5D RC: 1757 R and 4708 C; audit clean (every kit device live).

![bias figures](datasheet.png)
<!-- FIGURES END -->

<!-- FIGURES-SIGNOFF BEGIN history -->
**Record, not the block's current figures (make signoff BLOCK=bias, full form, 2026-12-17 (commit 1f617f9), before sources stamps were kept; since then only the layout script's planted-fault code changed (commit 7fb93d4), and the make test build of commit 38ba2c5 gives the same corner worsts and layout facts; make signoff BLOCK=bias restamps it).**

| row | netlist | quantity | brief | limit | worst | where | margin | verdict |
|---|---|---|---|---|---|---|---|---|
| D01 | schematic | iout_dco | (derived) | 75..125 uA | 82.82 | ss 1.055V (n=52, full) | +7.82 | PASS |
| D01 | pex | iout_dco | (derived) | 75..125 uA | 81.91 | ss 1.055V (n=52, full) | +6.91 | PASS |
| D02 | schematic | line_sens | (derived) | -15..15 %/V | 8.321 | ff 1.055V (n=52, full) | +6.68 | PASS |
| D02 | pex | line_sens | (derived) | -15..15 %/V | 8.617 | ff 1.055V (n=52, full) | +6.38 | PASS |
| D03 | schematic | t_start | (derived) | <= 5 us | 2.2 | ss 1.055V (n=6, full) | +2.8 | PASS |
| D03 | pex | t_start | (derived) | <= 5 us | 2.209 | tt 1.055V (n=6, full) | +2.79 | PASS |
| D04 | schematic | idd_ua | (derived) | <= 300 uA | 203.6 | ff 1.32V (n=52, full) | +96.4 | PASS |
| D04 | pex | idd_ua | (derived) | <= 300 uA | 200.9 | ff 1.32V (n=52, full) | +99.1 | PASS |

Layout: DRC 0 violations (kit deck, full, no density), LVS match, area 9034 um^2, extraction kpex 2.5D RC, 1757 R and 4708 C, every kit device live (audit clean).
<!-- FIGURES-SIGNOFF END -->
