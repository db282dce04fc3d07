# dco: LC DCO with coded supply-ripple replication

**What it does.** A 4.5-5.1 GHz LC oscillator that runs straight from the
switched-mode supply.  The cross-coupled npn13G2 pair (Q1 = Q1A+Q1B, Q2 =
Q2A+Q2B, each npn13G2 Nx=1) drives the centre-tapped spiral L1 (centre tap at
VDD) with a class-C emitter capacitor CE; the sg13_lv_nmos tail MT mirrors the
bias block's IOUT_DCO (about 100 uA into the IREF pin, MD the diode).  The
frequency is set by a 4-bit binary coarse bank and a 5-bit fine bank of
cap_cmim pairs with NMOS switches (bit = VDD puts the capacitor in).
**Ripple replication:** 127 binary-weighted degenerated steal units
(MU_k/RU_k, code R6..R0 from Python) sink current from the tail gate (IREF).  Each
unit's gate is switched between vt = VDD/3 (rppd divider) and voff, a
supply-independent level equal to vt at 1.2 V, so the code does not move the
DC tail current at 1.2 V, and each unit on vt makes the tail current fall as
VDD rises.  The code sets that slope so that it cancels the core's own
pushing; the calibration (in the pushing bench, as a chip's foreground loop)
finds it.  CDEC (4 x 20x20 cmim) decouples VDD on chip.

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | inout | supply straight from the converter (1.055-1.32 V with ripple), ground |
| IREF | in | tail reference current (bias IOUT_DCO); this node is the tail gate |
| OUTP, OUTN | out | tank nodes, differential clock to the prescaler |
| C3..C0 | in | coarse bank word (bit = VDD: capacitor in) |
| F4..F0 | in | fine bank word |
| R6..R0 | in | replication code |

## The spiral: the one stated-assumption model

L1 is the kit PCell `inductor3` (w = 11.6 um, s = 2.1 um, d = 105 um, 2 turns,
TopMetal2, centre tap).  No EM solver is installed, so it is simulated by the
lumped model `spiral/spiral_pi.spice`, whose every value is computed from the
drawn geometry and the kit's stack data by `spiral/spiral_model.py`; the
derivations and their reasons are in `spiral/README.md`:
L_diff = 0.902 nH (current-sheet formula plus leads), k = 0.573 between the
halves (filament sum), R = 2.56 ohm at 4.8 GHz (skin effect, one-sided, as a
margin against current crowding), Q = 9.8 / 10.5 / 11.1 at 4.5 / 4.8 /
5.1 GHz, 81 fF to the substrate split by energy weight (7.75 fF at each end,
31 fF at the tap), 2.6 fF between the windings.  For LVS the symbol writes
the kit inductor3 device; for extraction the layout is drawn with the spiral
as labelled pin stubs (kpex has no inductor mapping) and the model is put back
on those ports (block.yaml `pex`, see "Post-layout view" below).

## Design choices and their reasons

- **Select switches both NMOS** (MX on R=1, MY on R=0 through the bit's own
  inverter MIP/MIN): they pass ~0.4 V.  A PMOS on the voff side was barely on
  and left those gates floating at ripple rates: 2 MHz/V of dynamic residual
  that the static steps never saw.
- **Coarse-bank bottom-plate bias 2 um rhigh (6 kohm)**: an off capacitor's
  plate swings with the tank and its switch junctions rectify; with 55 kohm the
  rectified shift settled in tens of ns, an amplitude-to-frequency path lagging
  the ripple by 45 deg at 8 MHz.  6 kohm is still ~21x the unit's reactance
  (9.1 um unit, 126 fF, 281 ohm at 4.5 GHz; it was 17x with the 7.8 um unit).
  The fine bank keeps 20 um: its 6.6 fF units settle fast, and a short R there
  would sit at the unit's reactance, the lossiest choice.
- **Cgd neutralizer: a capacitor into a current mirror (MR4/MN1/MN2/MR5/CN; issue 11).**
  The tail's drain e follows VDD (1.03 V/V) and MT's gate-drain capacitance injects
  C dVDD/dt into the tail gate, which the 50x mirror turns into a tail-current term in
  quadrature with the ripple; static steps cannot see a dV/dt term (before any neutralizer
  the calibrated code left -43 dBc at every ripple frequency).  CN (12.05 um cmim, ~0.22 pF)
  carries jw CN VDD into the diode MN1 (8/0.5 um, biased at ~24 uA by the PMOS copy MR4 of
  the MR1/MR2 mirror); MN2 (= MN1) mirrors it 1:1 out of IREF, and MR5 (= MR4) returns
  MN2's DC into IREF, so the DC tail current is kept (-1 %).  The opposite injection's gain is
  a geometry ratio, not a MOS gm: the first neutralizer (half of the diode, MN, its gate fed
  from IREF through RN 17 kohm and from VDD through CN 70 fF) sank jw CN (gm RN - 1) VDD, and
  its quadrature moved from -3.5 (ss) to +1.4 MHz/V (ff).  nb's own pole (CN over gm(MN1),
  ~0.6 ns) is kept short by the 24 uA: with 6 uA in 2 um devices (1.5 ns) the mirror left an
  in-phase excess of ~1.6 MHz/V at 16.7 MHz.  MD is the whole 8 um diode (2 fingers).
  CN is the trim point after extraction.
- **Compensated vt divider (CA1 2 pF VDD-vt, CA2 4 pF vt-VSS; issue 11).**  CA1/CA2 =
  RA2/RA1, so vt = VDD/3 at the ripple frequencies as at DC; the 8.7 kohm divider alone
  lagged under the gate load of the units switched onto it, a lag that grew with the code.
  Alone (with the old neutralizer) removing that lag made ss worse; with the mirror
  neutralizer it is what brought ss 1.08 V and tt 1.08 V under 2 MHz/V (table in "Issue 11"
  below).
- **Calibration**: K at codes 44 and 84 (the middle of the codes found over corners and MC), then Illinois regula falsi inside the
  bracket (K(code) is strongly convex at the trough), secant extrapolation
  outside it, up to 10 measurements at a 5 ps step; the result is the measured code with
  the smallest |K|, nothing interpolated: its K (and its current, swing and frequency) is
  the reported figure.  (Until issue 27 that code was measured once more at 3 ps; see the
  floor below.)
- **Settled windows (issue 27).**  Each static run starts from its own DC operating point
  (each supply point is its own DC solution, so every slow node's DC response to the supply
  step is in it) with the oscillator still: when it starts, the tail gate IREF (the 50x
  tail's gate on the 1x diode MD) is kicked by ~10 mV and relaxes with tau ~2.3 ns, and the
  swing, the replication's bias (vpr, voff; tau ~4 ns on the schematic) and the frequency
  follow.  K read in the old 8-14 ns window was half its settled value on the extracted view
  (ss 1.08 V, code 127: -0.27 MHz/V, its thirds +0.06, -0.32, -0.46; settled -0.57).  Now
  the window is 24-30 ns on the schematic and 16-22 ns on the extracted view (block.yaml
  `source_conditions`: measured at 5 ps, the extracted view's K over 16-22 ns is within
  0.015 MHz/V of its value at 30-40 ns at tt and ss 1.08 V and within 0.036 at ff, where the
  swing creeps back up over ~7 ns after undershooting; the schematic's only from ~24 ns), and every measurement, the search's included, is gated:
  K in the window's three thirds must agree within ksettle + krel |K| (0.05 MHz/V + 2 %),
  or the bench stops, reports no figure, and the spec check shows FAIL.  For a node
  settling as exp(-t/tau) the window's K is off by less than that spread while tau is under
  twice a third's length; the slower nodes were measured apart: the HBTs' self-heating
  (tau ~11 ns; the kit's rth cth is 4.9 ns a device) started at its settled temperature
  changed K by 0.01 MHz/V at most (tt, extracted); the compensated vt divider (tau ~60 ns)
  sits at its DC value in every run, because every run, at every code and supply, starts
  from its own operating point (a code switched inside a running transient charged vt by
  0.4 mV and moved K by 0.08 MHz/V for ~100 ns).  The bias block's IREF feed (its 220 kHz
  gate filter included) starts at its DC point and stays there (vpo constant to 1 uV over
  70 ns, extracted bias): it is not what settles.
- **The pushing figure's own floor (issues 11, 27).**  Each frequency is a least-squares
  period over every zero crossing of the window, each crossing the root of the cubic through
  the simulator's four time points around it (issue 27: linear interpolation between two
  points errs by up to ~17 fs at 5 ps, an error that follows the crossing's phase on the
  time grid and made K in 2 ns parts wander by +-0.13 MHz/V; with the cubic, 0.012).  Until
  issue 11 the crossings came from ngspice's `meas ... when`, which rounds to 7 significant
  digits (10 fs at 10 ns): +-0.05-0.1 MHz/V of scatter.  What is left is the integration's
  own bias.  Issue 11 measured it at 5 ps as +0.03 to +0.21 MHz/V against 1 ps, 3 ps +0.02
  to +0.13, but in the unsettled 8-14 ns window, whose start-up transient itself depends on
  the step.  Settled (40-60 ns, schematic, 1.08 V at the calibrated codes), K at 5 / 3 / 2 /
  1 ps and at 1 ps with reltol/100: tt -0.231 / -0.254 / -0.251 / -0.283 / -0.259, ss
  -0.078 / -0.048 / -0.054 / -0.068 / -0.033, ff -0.080 / -0.058 / -0.051 / -0.047 /
  -0.047 MHz/V: 5 ps is within 0.05 MHz/V of the reference, and the references themselves
  differ by up to 0.035 between reltols.  `noise_floor.py` over the nine calibrated points
  (the bench's own K at 24-30 ns against 1 ps, reltol/100, 40-60 ns): worst 0.056 MHz/V
  (tt 1.08 V 0.055, ff 1.2 V 0.056, ff 1.32 V 0.055; the rest 0.003-0.025).  The extracted view is more step-sensitive: settled
  (24-30 ns), 5 / 3 / 2 ps give -0.565 / -0.569 / -0.572 at ss (code 127) but -0.016 /
  -0.042 / -0.079 at ff (code 76), and -0.327 / - / -0.357 at tt (code 78, 28-30 ns): the
  5 ps figure is within ~0.07 MHz/V of 2 ps there, and 2 ps is not yet converged.
  `noise_floor.py --source pex` (the calibration's own K at 16-22 ns against 2 ps,
  reltol/100, 30-40 ns, at the codes found: tt 81, ss 127, ff 77): 0.015 / 0.020 / 0.022
  MHz/V (K -0.034 / -0.553 / +0.008 against -0.049 / -0.573 / -0.014).  So the calibration reports its 5 ps K (the 3 ps
  re-measure is gone: it cost 1.5-1.7 search measurements and took the extracted view only
  about half way to 2 ps), and a calibrated |K| below ~0.06 MHz/V (schematic), ~0.1
  (extracted) is at the floor; what R02 can claim is |K| plus that floor.  `noise_floor.py` (make signoff) reruns every calibrated
  point at 1 ps, reltol/100 and a 40-60 ns window, and fails unless each |K| plus its own
  floor (the difference, step and window together) stays within R02's 1 MHz/V.

## Band plan (issue 11): prescaler load, wiring budget, bank sizes

R01 asks for 4.5-5.1 GHz at tt/ss/ff, 1.055 V and over the Monte Carlo.  The band is
planned on the schematic for **f_low <= 4.45 GHz and f_high >= 5.15 GHz** (50 MHz inside
each edge), the top with a stated post-layout wiring budget across the tank, the bottom
without it (the wiring only lowers f_low).

**Prescaler input load (assumption until the prescaler exists): 25 fF from OUTP and
from OUTN to VSS** in every bench (`draft/benches.py` `CPRE`, the CLP/CLN testbench
capacitors; it was an unstated 20 fF).  Hand estimate from the kit's npn13G2 model (VBIC,
Nx = 1): cje 2.2 fF, cbeo 0.2 fF, tf 0.21 ps, cbco + cjc + cjep 1.9 fF at Vbc = 0.  An
emitter-follower input is about its Cbc, ~1.9 fF (the follower bootstraps Cbe); a
differential-pair input Cbe + Cbc (1 + A) = 5.4 fF + 1.9 fF x (1 + ~10) ~ 25 fF at 0.3 mA and
a 1.2 kohm load, small-signal (AC of the kit model at tt, 5 GHz: 1.9 fF and 25.3 fF); the
route from the DCO's pins to the prescaler, ~60-100 um of two upper-metal lines, ~5-10 fF.
25 fF covers an emitter-follower input with its route twice over, and a directly driven pair
at its large-signal average (the DCO's swing switches it fully) with its route.  Each +10 fF
per side moves both band edges by about -0.25 % (-13 MHz at the top with the budget).

**Post-layout wiring budget: 125 fF differential (OUTP-OUTN)** for the band top.  Where it
comes from: the RC-extracted view of the old sizes (after the issue-19 layout fix) against
its schematic, C = 1/(L w^2) with L = 0.902 nH at each edge: the top moved by +123 / +126 /
+122 fF at tt / ss / ff (5.490 -> 5.160, 5.271 -> 4.971, 5.754 -> 5.380 GHz), the bottom by
+98 / +100 / +97 fF.  Check: the old schematic with 125 fF added across the tank gives
5.161 / 4.976 / 5.372 GHz at the top, the extracted 5.160 / 4.971 / 5.380.  The new bank's
switches are twice as wide, and the old layout's switch coupling between a bit's two sides
(52.8 fF over 450 um of coarse switch, worth 64 MHz at ss, "Post-layout view") grows with
them: about 0.065 fF differential per um, +30 fF for the 450 um added, so the plan is also
checked at **155 fF** (`band_budget.py`, a variant of the band bench's decks with one
capacitor OUTP-OUTN; not a CACE bench).

**Tank C budget** (C = 1/(L w^2), L = 0.902 nH, C the tank's total differential
capacitance at an edge): f_high >= 5.15 GHz with 125 fF needs C <= 1058.8 fF, so **C_high
at ss <= 933.8 fF** on the schematic (the old sizes had 1013 fF with the 25 fF load);
f_low <= 4.45 GHz needs **C_low at ff >= 1418.1 fF** (old 1396 fF).  The ratio C_low(ff) /
C_high(ss) therefore had to go from 1.378 to at least 1.519, against the MIM corner alone
(x0.9 at ff, x1.1 at ss) working the other way.  Read from the old tuning staircase (tt):
a coarse unit switched in adds 37.9 fF, so its off state leaves ~8.4 fF of its 46 fF series
MIM pair (the switch's junction and overlap capacitance in series with the MIMs); the fine
range is 52.3 fF; CF1 + CF2 726 fF; everything else (HBTs, spiral, load) ~50 fF.  A wider range costs the swing
at the band bottom: at ss the bottom goes lower, and the bank's on-state loss (switch R in
series with its MIM) grows with the bank's C; a wider switch per unit C gives it back but
raises the off-state C at the top.  Swept with the band bench's decks (ss and ff edges,
27 sizes; f_high +125 fF, f_low ff and the ss swing each fit linear in CF, coarse unit and
switch width to 2.3 MHz / 0.9 MHz / 0.002 Vpp rms), then 5 candidates on the full staircase:

| device | before | after |
|---|---|---|
| CF1, CF2 (cmim, across the tank) | 15.5 x 15.5 um (363 fF each) | 13.0 x 13.0 um (256 fF each) |
| coarse unit CCkA/B (cmim, m = 2^k) | 7.8 x 7.8 um (92 fF) | 9.1 x 9.1 um (126 fF) |
| coarse switch MSCk (sg13_lv_nmos, m = 2^k) | 30 / 0.13 um, ng = 6 | 60 / 0.13 um, ng = 6 |
| fine unit CFkA/B (cmim, m = 2^k) | 1.8 x 1.8 um (5.2 fF) | 2.04 x 2.04 um (6.6 fF) |
| fine switch MSFk (sg13_lv_nmos, m = 2^k) | 1.7 / 0.13 um | 2.1 / 0.13 um |
| bits | 4 coarse + 5 fine | unchanged (pins unchanged) |

<!-- BAND-PLAN-RECORD BEGIN history -->
**Record, not the block's current figures (issue 11's re-sized banks as drawn and measured 2026-12-17 (commits 9c293e7-ece7cd3), before the layout followed the issue-11 tail redesign (commit fdaa4be)).**

The tail, the replication network, the neutralizer and the core HBTs are unchanged; the
spiral stays.  The layout's device table follows (`layout/dco_layout.py`: same finger
counts, coarse fingers 20/20/10/10 um for C3..C0, fine 4.2 um; each CF placed to reach
1.32 um into its own spine; the fine rows' rhigh columns kept at x = 47.5 um, so the bank
is as wide as before and 20.5 um taller): DRC 0 (kit deck, full, no density), LVS match
(deep), spiral_continuity pass, 215.64 x 581.02 um (125,291 um^2, was 120,875).

Measured, schematic, 1.055 V (the ripple trough), IREF from the bias schematic; before = the
old sizes with the old 20 fF load (the signed-off bench) and with the 25 fF load; after = the
new sizes with 25 fF.  f_low, f_high, swing and current from dco_band (4 ps), the with-budget
edges from `band_budget.py` on the same decks, overlap_min from dco_tuning (every coarse code
at fine 31 and 0):

| corner | sizes, load | f_low (GHz) | margin to 4.45 (MHz) | f_high (GHz) | f_high +125 fF | margin to 5.15 (MHz) | f_high +155 fF | overlap_min (MHz) | swing at the edges (Vpp) | current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before, 20 fF | 4.2613 | +189 | 5.4901 | 5.1606 | +11 | - | 20.7 | 0.888 | 3.33 |
| tt | before, 25 fF | 4.2578 | +192 | 5.4823 | 5.1544 | +4 | - | - | 0.887 | 3.29 |
| tt | after, 25 fF | 4.1799 | +270 | 5.7952 | 5.4119 | +262 | 5.3305 | 29.8 | 0.866 | 3.35 |
| ss | before, 20 fF | 4.0633 | +387 | 5.2712 | 4.9763 | -174 | - | 20.8 | 0.764 | 3.30 |
| ss | before, 25 fF | 4.0603 | +390 | 5.2645 | 4.9709 | -179 | - | - | 0.763 | 3.33 |
| ss | after, 25 fF | 3.9863 | +464 | 5.5922 | 5.2450 | +95 | 5.1712 | 29.4 | 0.747 | 3.32 |
| ff | before, 20 fF | 4.4888 | -39 | 5.7535 | 5.3719 | +222 | - | 20.5 | 0.926 | 3.03 |
| ff | before, 25 fF | 4.4848 | -35 | 5.7452 | 5.3649 | +215 | - | - | 0.924 | 3.05 |
| ff | after, 25 fF | 4.4034 | +47 | 6.0403 | 5.6091 | +459 | 5.5187 | 30.4 | 0.904 | 3.10 |

Monte Carlo (dco_band_mc, 10 fixed-seed samples 12346-12355, 1.055 V, after): f_low
4.1780-4.1815 GHz (+268 MHz or more to 4.45), f_high 5.7877-5.8036 GHz, with 125 fF
5.4062-5.4181 GHz (+256 MHz or more to 5.15), with 155 fF 5.3252 or more; swing 0.815-0.900
Vpp, current 3.20-3.45 mA.  Every coarse step overlaps its neighbour: the fine range (tt
66.7 fF) is 1.4x the largest coarse step (47.6 fF), overlap_min 29.4-30.4 MHz at tt/ss/ff
(was 20.5-20.8).  R04 (<= 4 mA) and D05 (>= 0.4 Vpp) at the band edges: current 3.35 mA at
most (margin 0.65 mA, was 0.67-0.70), swing 0.747 Vpp at least (ss, margin 0.347 Vpp, was
0.364: -0.017 Vpp, the ss bottom edge now 77 MHz lower); with the 125 fF budget the ss swing
is 0.696 Vpp (before 0.713).

**Post-layout, measured** (the layout as drawn for these sizes, kpex 2.5D RC, 13,233 R and
12,992 C, audit clean; IREF from the bias block's extracted view; 1.055 V; dco_band and
dco_tuning at tt/ss/ff, dco_band_mc over 3 samples; before = the issue-19 figures above):

| corner | view | f_low (GHz) | f_high (GHz) | margin to 5.1 / 5.15 (MHz) | wiring shift at the top / bottom (fF) | overlap_min (MHz) | swing (Vpp) | current (mA) |
|---|---|---|---|---|---|---|---|---|
| tt | before | 4.132 | 5.160 | +60 / +10 | +123 / +98 | - | 0.738 | 3.23 |
| tt | after | 4.0548 | 5.3477 | +248 / +198 | +146 / +101 | 31.2 | 0.712 | 3.22 |
| ss | before | 3.949 | 4.971 | -129 / -179 | +126 / +100 | - | 0.641 | 3.24 |
| ss | after | 3.8748 | 5.1752 | +75 / +25 | +151 / +103 | 30.5 | 0.620 | 3.29 |
| ff | before | 4.340 | 5.380 | +280 / +230 | +122 / +97 | - | 0.757 | 2.96 |
| ff | after | 4.2597 | 5.5521 | +452 / +402 | +141 / +99 | 31.9 | 0.729 | 2.98 |

Monte Carlo on the extracted view (3 samples, seeds 12346-12348): f_low 4.0545-4.0548,
f_high 5.3407-5.3471 GHz, swing 0.714-0.762 Vpp, current 3.22-3.37 mA.  R01 is met after
layout at every corner: f_high at ss 5.175 GHz (+75 MHz; +25 MHz over the 5.15 GHz plan),
f_low at ff 4.260 GHz (+240 MHz).  The wiring shift at the top is 141-151 fF, not the 125 fF
budget: the wider switches brought their layout coupling with them, as the 155 fF check
assumed (measured at ss: 5.175 GHz against 5.171 predicted with 155 fF, 5.245 with 125 fF).

Side effects, measured (not part of this plan; the tail and the replication are another
issue's): the pushing calibration (dco_push, word 7/15 mid band) at 1.08 V finds on the
schematic tt code 61, K 0.135 MHz/V; ss code 106, 0.035; ff code 33, 0.079 (tt 1.2 V code 48,
0.012; 1.32 V code 39, 0.213), swing 1.09-1.17 Vpp, current 2.82-3.34 mA; on the extracted view
tt code 80, 0.034; ss code 127 (the end of the range), 0.710 (was 2.03); ff code 67, 0.051 MHz/V,
swing 0.95-1.01 Vpp, current 2.79-3.29 mA.  Start-up (schematic, tt/ss/ff at 1.055 and 1.32 V):
final swing 1.02-1.14 Vpp.  The Verilog-A model is refitted to the new tt tables (0.16 % in
frequency over 26 points).

What the plan leaves: at ss the top has 25 MHz beyond the 50 MHz margin after layout, and the
schematic's ff bottom 47 MHz.  The spiral's L (FLOW_NOTES: the model's L possibly 4-8 % high,
the band up to ~3.6 % higher) is not covered: 3.6 % higher would put the schematic's ff bottom
at ~4.56 GHz (the extracted one at ~4.41 GHz).
<!-- BAND-PLAN-RECORD END -->

## Limits and benches

Rows R01-R04 and D05 of `spec/spec.yaml` (R02 revised to 1.0 MHz/V at the
first milestone: 2 MHz/V contradicts R03 at f_ref/12).  Benches (CACE,
`cace/dco.yaml`, templates generated by `draft/draft_tb_dco.py` from
`draft/benches.py`):

| bench | what | conditions |
|---|---|---|
| dco_push | calibration + static pushing, K, spur formula, current, swing | tt/ss/ff x 1.08/1.2/1.32 V |
| dco_push_mc | the same per mismatch sample | 1.055 V, 40 samples (6 in CI) |
| dco_tuning | every coarse code at fine 31 and 0: band, gap-free top, overlap | tt/ss/ff at 1.055 V |
| dco_band | band edges (lowest and highest code) | tt/ss/ff at 1.055 V |
| dco_band_mc | band edges per sample | 1.055 V, 40 (6) samples |
| dco_startup | power-on ramp, time to 90 % swing | tt/ss/ff at 1.055 and 1.32 V |

The extracted view runs in CI as dco_band at every corner, dco_push at every corner
at 1.08 V and dco_band_mc over 3 samples (block.yaml `short` says why); `make signoff`
runs every bench on it.

### IREF: the bias block feeds it, as on chip

Every bench but the start-up instances the bias block's own netlist on the bench supply
and takes IREF from its IOUT_DCO (block.yaml `feeds`): its schematic netlist in the
schematic benches, its RC-extracted view in the extracted ones; IOUT_AUX sinks into
0.65 V.  So the reference's own supply sensitivity (5.7 %/V at tt as the DCO draws it,
1.055 to 1.295 V; the bias's own figure is D02) and its mismatch are part of every K the
calibration nulls, and of the Monte Carlo.  The ideal
current source the benches used before (the bias's corner current with an assumed
7 %/V line sensitivity, `cace/templates/iref_ideal.spice`) stays only as a named
diagnostic variant (`python -m bospur.flow sim --block dco --ideal-feeds`), and in the
start-up bench (the bias's own start-up, about 1 us, is D03's bench).  `iref_compare.py`
runs the pushing calibration both ways:

<!-- IREF-schematic BEGIN history -->
**Record, not the block's current figures (iref_compare.py of 2026-12-17 (commit bdbfd30), on the schematic before issue 11).**

`iref_compare.py --source schematic`: the pushing calibration (dco_push) with IREF from the bias block's own schematic netlist (signed-off) and with the ideal stand-in (iref_ideal.spice: the bias's corner current, 7 %/V assumed line sensitivity).

| point | code, bias / ideal | K at the code (MHz/V), bias / ideal | K at the first code (MHz/V), bias / ideal | IREF drawn from the bias (uA) |
|---|---|---|---|---|
| ff 1.08V | 49 / 51 | 0.008068 / 0.06997 | -0.5252 / -0.7 | 114.1 |
| ff 1.2V | 37 / 39 | 0.04255 / 0.01824 | 0.5607 / 0.3516 | 114.9 |
| ff 1.32V | 26 / 31 | 0.04786 / 0.08047 | 1.382 / 1.056 | 115.6 |
| ss 1.08V | 116 / 117 | 0.001466 / 0.02722 | -4.929 / -4.565 | 82.34 |
| ss 1.2V | 78 / 80 | 0.04445 / 0.02401 | -3.761 / -3.639 | 83.01 |
| ss 1.32V | 57 / 60 | 0.01741 / 0.06196 | -2.083 / -2.364 | 83.58 |
| tt 1.08V | 70 / 71 | 0.07485 / 0.08629 | -4.035 / -3.751 | 96.36 |
| tt 1.2V | 52 / 55 | 0.07627 / 0.004109 | -1.633 / -1.785 | 97.08 |
| tt 1.32V | 40 / 44 | 0.07776 / 0.09872 | 0.7447 / 0.09872 | 97.69 |
<!-- IREF-schematic END -->

<!-- IREF-pex BEGIN history -->
**Record, not the block's current figures (iref_compare.py of 2026-12-17 (commit bdbfd30), on the extracted view before the issue-19 layout fix).**

`iref_compare.py --source pex`: the pushing calibration (dco_push) with IREF from the bias block's own pex netlist (signed-off) and with the ideal stand-in (iref_ideal.spice: the bias's corner current, 7 %/V assumed line sensitivity).

| point | code, bias / ideal | K at the code (MHz/V), bias / ideal | K at the first code (MHz/V), bias / ideal | IREF drawn from the bias (uA) |
|---|---|---|---|---|
| ff 1.08V | 44 / 44 | 5.713 / 5.622 | -5.713 / -5.622 | 111.7 |
| ss 1.08V | 44 / 44 | 6.056 / 6.128 | -6.056 / -6.128 | 80.92 |
| tt 1.08V | 44 / 44 | 5.523 / 5.517 | -5.523 / -5.517 | 94.36 |
<!-- IREF-pex END -->

### Layout checks beyond the kit's decks

- **LVS** runs the kit's deck in deep mode and reads its database whole (bospur/lvs.py):
  every circuit, net, device and pin pair, and the comparison log's error and warning
  entries, which KLayout's Python API does not expose (read from the .lvsdb text).  In
  the kit's default flat mode the DCO cannot come out clean: the inductor3 PCell's own
  port labels (LA, LB, LC) land on the tank and supply nets beside the block's pin
  labels, the flat net takes the joined name ("LA,OUTP") and the deck's top-port check
  logs `Port mismatch 'LA,OUTP' vs. 'OUTP'` (and LB,OUTN, LC,VDD) while the pair says
  Match.  The standalone spiral cell does the same (LA,P / LB,M / CT,LC).  Passing flat
  would take editing the kit's PCell, waiving the port check or a series device in the
  schematic; none is done.  A planted LVS fault counts as caught only when the mismatch
  names its nets (the R0/R1 bridge: nets R0 and R1).
- **The spiral's continuity** (bospur/layout_rules.py, rule `spiral_continuity`): the
  kit merges TopMetal1/2 under the inductor marker, so with all 100 TopVia2 cuts of the
  spiral deleted its DRC is still 0 and its LVS still matches (measured).  The rule
  connects the PCell's own drawn TopMetal1, TopVia2 and TopMetal2 and requires LA to
  reach LB and LC the winding; the planted fault `spiral_vias_cut` fails it in CI with
  "LA and LB not connected".  It proves conduction, not resistance: a via group thinned
  to one cut still passes.
- **LEF** (bospur/lef.py): Magic's abstract, finished from the GDS (SIZE and ORIGIN
  from the top cell's box; every routing metal obstructed over the inductor marker's box,
  where Magic left the inside of the octagon's left chamfers open on TopMetal1/2;
  DIRECTION from the symbol, USE from the datasheet's pin types) and held against the
  GDS on every sign-off.
  Outside CI (`make signoff BLOCK=dco`): `noise_floor.py` (each calibrated K
rerun at 1 ps, reltol/100, in a 40-60 ns window; each |K| plus its floor must stay within R02) and
`tb_dco_ripple.py` (the full ripple transient at every point and over 5 samples, see below;
what CI runs of it is block.yaml `short.scripts`, its reason in `short.coverage`).

## Post-layout view

The extracted netlist (`make signoff` / `make test`, bospur/pex.py) is kpex 2.5D
`--mode RC` with the devices black-boxed: wiring resistors (their count: the Layout line of
FIGURES below) and the coupling capacitance on the nodes of their networks, every MOS and resistor a kit instance
with its drawn size.  kpex cannot extract three of this block's kit devices
faithfully, so the extraction view draws every instance of them as labelled
terminal stubs and the schematic's own instance goes back on the stub's ports,
where that terminal meets the drawn wiring: the spiral (spiral_pi; kpex has no
inductor mapping), every npn13G2 (kpex stops in RC mode on the emitter window
layer) and every cap_cmim PCell (counts: the Layout line of FIGURES; kpex's LVS deck returned
only 5 of the 100 the layout had before issue 11 as devices; the rest would be plain capacitance, without the kit's MIM corner or
mismatch).  `bospur.pex.audit` holds the result against the schematic, device by
device type and size, and checks wiring R on the tank (OUTP, OUTN), the supply,
the returns, IREF and the emitter/tail node.

**Found by it**: four VSS islands (the mirror diode MD's source, CE's bottom plate,
the replication inverters' ptap bar, MR1/QR's bar) reached VSS only through the
substrate (kit LVS matches, since it joins the ptaps); kpex's own check stopped on
them.  They are now tied by metal (layout script, DRC 0, LVS match).

<!-- ISSUE19-RECORD BEGIN history -->
**Record, not the block's current figures (issue 19's layout fix, measured 2026-12-17 on the circuit and layout of that date, before issue 11).**

**What the wiring resistance showed, and the layout fix (issue 19).**  The first RC
extraction found the tail's VSS return resistive (MT's 52 source nodes 59-64 mV above the
VSS pin, ~30 ohm effective through 0.6 um ptap ring sides and thin straps) and ~1.6 mS of
wiring loss across the tank (a few ohms in series with each large MIM: the fixed caps'
minus plates ~2.3 ohm, the coarse bank's bottom plates 5.7-7.8 ohm to their switches, the
emitter net ~4 ohm), which cost the core current, the swing and, through the swing knee
(below), the sign of the replication's lever.  The sensitivity table below (measured on
that layout) names the groups.  The layout was then redrawn for the same schematic
(`layout/dco_layout.py`): the tail MOSFETs as combs with their sources stacked to a
TopMetal1 VSS plane and TopMetal2 trunks (each <= 30 um, the slit rule) to the VSS pin bars
(MT's sources to VSS: 29.5 -> 0.17 ohm); an emitter bar over the four HBTs with a full via
stack to a 12 um TopMetal1 strip into CE (4.1 -> 0.13 ohm); CF1/CF2 each in one row
straddling the axis, each bottom plate under the other spine through a TopVia1 field
(2.3 -> 0.1 ohm); the bank switch buses stacked to Metal5 out to the cap grids and the
plate bias resistors beside the grids (5.7-7.8 -> 0.38-1.6 ohm); via rows along the bit
gate strips (~120 -> 36-50 ohm); the VDD strap over the bank and core narrowed to 3 um.
DRC 0, LVS match (read whole), spiral rule passes, audit clean (12,452 R, 12,603 C), every
planted fault still caught, LEF regenerated (215.64 x 572.34 um, 11.8 um taller).
Measured (RC view, IREF from the extracted bias; band bench at 1.055 V, pushing at 1.08 V
with its calibration; K in MHz/V at the calibrated code):

| corner | view | f_low (GHz) | f_high (GHz) | band swing (Vpp) | band current (mA) | code | K | K at codes 44 / 84 / 127 | push swing (Vpp) |
|---|---|---|---|---|---|---|---|---|---|
| tt | schematic | 4.261 | 5.490 | 0.888 | 3.33 | 70 | 0.075 | -4.03 / +4.24 / - | 1.13 |
| tt | before | 4.135 | 5.165 | 0.340 | 2.45 | 44 | 5.52 | -5.52 / -7.23 / -8.68 | 0.515 |
| tt | after | 4.132 | 5.160 | 0.738 | 3.23 | 89 | 0.072 | -2.71 / -0.74 / - | 1.00 |
| ss | schematic | 4.063 | 5.271 | 0.764 | 3.30 | 116 | 0.0015 | -4.93 / -3.74 / +2.04 | 1.08 |
| ss | before | 3.950 | 4.974 | 0.237 | 2.47 | 44 | 6.06 | -6.06 / -7.14 / -8.02 | 0.450 |
| ss | after | 3.949 | 4.971 | 0.641 | 3.24 | 127 | 2.03 | -3.27 / -3.10 / -2.03 | 0.952 |
| ff | schematic | 4.489 | 5.754 | 0.926 | 3.03 | 49 | 0.008 | -0.53 / +6.81 / - | 1.06 |
| ff | before | 4.344 | 5.379 | 0.368 | 2.27 | 44 | 5.71 | -5.71 / -8.61 / -10.43 | 0.512 |
| ff | after | 4.340 | 5.380 | 0.757 | 2.96 | 75 | 0.003 | -1.44 / +0.68 / - | 0.938 |

Which fix moved which figure (ss, in the order drawn): the VSS return and the emitter net
brought the current back (band 2.47 -> 3.16 mA, swing 0.237 -> 0.412 Vpp); the CF rows and
the switch-bus stacks the swing (-> 0.644 Vpp, K at 127 from -8.0 to -2.1 MHz/V); the
narrow VDD strap, the moved bias resistors and the bit-gate lines moved nothing measurable.
Cutting the HBTs' base and collector wiring (base 11 -> 4.4 ohm, collector 2.6 -> 0.73 ohm)
made K at 127 worse by 0.47 MHz/V at the same swing and was not kept.

Still short after the fix (spec/open.yaml, for the redesign, issue 11): **the band top at
ss, 4.971 GHz** (wiring capacitance, unmoved: the bank switches' own coupling across the
tank, 52.8 fF, is worth 64 MHz; kpex also counts the stubbed MIMs' Metal5-TopMetal1
plate-to-plate capacitance, ~117 fF over the block, on top of the kit's cap_cmim, worth
35 MHz: a flow question; the extracted ss-top / ff-bottom ratio is 1.1454 against 1.1333
needed and 1.157 for 50 MHz per edge), and **the pushing at ss 1.08 V, 2.03 MHz/V at code
127** (the end of the range: the slope of K over the codes is +1.2 MHz/V extracted against
+7.0 on the schematic; with every wiring R shorted K at 127 is still -0.57 MHz/V, so the
wiring capacitance alone pushes the null past the range; the extracted ss swing, 0.952 Vpp,
sits on the schematic's "no code nulls" edge at ss, 0.949 Vpp).  Margins of the extracted
push swing over the lever's knee: tt +0.26, ss +0.19, ff +0.26 Vpp.
<!-- ISSUE19-RECORD END -->

**Which wiring costs what** (`make signoff`, bospur/sensitivity.py, block.yaml `sensitivity`;
issue 19; the table and its reading below were measured on the layout before the fix above,
and `make signoff` regenerates the table on the layout as drawn): the extracted view rerun with one net group's wiring R shorted (1 mohm, C kept)
or its wiring C removed (R kept), and cumulative variants, at the worst point of the benches
that own the failing rows.

<!-- SENSITIVITY-RECORD BEGIN history -->
**Record, not the block's current figures (make signoff's wiring sensitivity on the layout before the issue-19 fix and issue 19's own figures against it, measured 2026-12-17 (commit 3b25053); make signoff regenerates the table below on the layout as drawn).**

Measured on the layout before the fix (kept as the record the fix was chosen from):

`python -m bospur.sensitivity --block dco` (`make signoff`): the extracted view with the wiring R of each net group shorted (1mohm, its C kept) and, separately, its wiring C removed (R kept); dco_push at ss 1.08 V with tstep = 2, cnom = 44, cstep = 0; dco_band at ss 1.055 V; iref_netlist from the bias block's extracted view in every row, the schematic's included.  In brackets: the share of the schematic-to-extracted shift the variant takes back (100 % = back at the schematic's figure; none where the shift is under 0.5 %).  44 bench runs, 115.3 min of simulation, 57.8 min wall at 2 at a time.

| variant | wiring changed | Kpush at the first sweep code (MHz/V; R02, dco_push ss 1.08 V) | Core current (mA; R04, dco_push ss 1.08 V) | Differential swing (Vpp; D05, dco_push ss 1.08 V) | Highest frequency (GHz; R01, dco_band ss 1.055 V) | Largest core current (mA; R04, dco_band ss 1.055 V) | Smallest differential swing (Vpp; D05, dco_band ss 1.055 V) |
|---|---|---|---|---|---|---|---|
| schematic | - | -4.149 | 3.065 | 0.9683 | 5.274 | 3.244 | 0.7461 |
| extracted (as signed off) | none | -6.038 | 2.415 | 0.4499 | 4.974 | 2.471 | 0.237 |
| VSS return: R shorted | 1590 R shorted | -4.788 (+66 %) | 2.949 (+82 %) | 0.6121 (+31 %) | 4.969 (-2 %) | 3.105 (+82 %) | 0.3918 (+30 %) |
| VSS return: C removed | 4659 C removed (1179 fF) | -5.451 (+31 %) | 2.42 (+1 %) | 0.4532 (+1 %) | 5.058 (+28 %) | 2.494 (+3 %) | 0.241 (+1 %) |
| tank rails OUTP/OUTN: R shorted | 140 R shorted | -7.933 (-100 %) | 2.437 (+3 %) | 0.5451 (+18 %) | 4.978 (+1 %) | 2.566 (+12 %) | 0.3078 (+14 %) |
| tank rails OUTP/OUTN: C removed | 790 C removed (291.4 fF) | -6.475 (-23 %) | 2.419 (+1 %) | 0.4867 (+7 %) | 5.107 (+44 %) | 2.49 (+2 %) | 0.2841 (+9 %) |
| fixed-cap minus plates CF1/CF2: R shorted | 4 R shorted | -7.384 (-71 %) | 2.434 (+3 %) | 0.535 (+16 %) | 4.974 (+0 %) | 2.562 (+12 %) | 0.2999 (+12 %) |
| fixed-cap minus plates CF1/CF2: C removed | 32 C removed (41.03 fF) | -6.865 (-44 %) | 2.421 (+1 %) | 0.4622 (+2 %) | 5.048 (+25 %) | 2.5 (+4 %) | 0.2498 (+2 %) |
| bank plates and switches: R shorted | 1641 R shorted | -1.808 (+224 %) | 2.432 (+3 %) | 0.5349 (+16 %) | 4.974 (-0 %) | 2.466 (-1 %) | 0.4177 (+35 %) |
| bank plates and switches: C removed | 2697 C removed (667 fF) | -4.547 (+79 %) | 2.421 (+1 %) | 0.4712 (+4 %) | 5.109 (+45 %) | 2.517 (+6 %) | 0.2728 (+7 %) |
| emitter/tail net e: R shorted | 1573 R shorted | -6.317 (-15 %) | 2.432 (+3 %) | 0.4692 (+4 %) | 4.973 (-0 %) | 2.49 (+2 %) | 0.259 (+4 %) |
| emitter/tail net e: C removed | 1778 C removed (163.1 fF) | -5.432 (+32 %) | 2.415 (-0 %) | 0.4495 (-0 %) | 4.976 (+1 %) | 2.461 (-1 %) | 0.237 (-0 %) |
| IREF/tail gate and the neutralizer gate gn: R shorted | 699 R shorted | -5.893 (+8 %) | 2.41 (-1 %) | 0.4485 (-0 %) | 4.974 (-0 %) | 2.464 (-1 %) | 0.2352 (-0 %) |
| IREF/tail gate and the neutralizer gate gn: C removed | 1983 C removed (122.9 fF) | -6.049 (-1 %) | 2.413 (-0 %) | 0.4494 (-0 %) | 4.974 (+0 %) | 2.484 (+2 %) | 0.237 (-0 %) |
| replication network: R shorted | 1391 R shorted | -6.046 (-0 %) | 2.415 (-0 %) | 0.4498 (-0 %) | 4.974 (-0 %) | 2.47 (-0 %) | 0.2369 (-0 %) |
| replication network: C removed | 2569 C removed (259.9 fF) | -6.019 (+1 %) | 2.415 (-0 %) | 0.4499 (+0 %) | 4.974 (+0 %) | 2.468 (-0 %) | 0.2371 (+0 %) |
| VDD (centre tap, decoupling, neutralizer plate): R shorted | 145 R shorted | -6.179 (-7 %) | 2.416 (+0 %) | 0.4513 (+0 %) | 4.974 (-0 %) | 2.471 (+0 %) | 0.2381 (+0 %) |
| VDD (centre tap, decoupling, neutralizer plate): C removed | 830 C removed (194.6 fF) | -6.027 (+1 %) | 2.416 (+0 %) | 0.4507 (+0 %) | 4.985 (+4 %) | 2.471 (+0 %) | 0.238 (+0 %) |
| VSS + tank rails: R shorted | 1730 R shorted | -6.251 (-11 %) | 2.981 (+87 %) | 0.7332 (+55 %) | 4.968 (-2 %) | 3.243 (+100 %) | 0.4529 (+42 %) |
| VSS + tank + emitter + bank: R shorted | 4944 R shorted | -3.368 (+141 %) | 3.04 (+96 %) | 0.91 (+89 %) | 4.964 (-3 %) | 3.255 (+101 %) | 0.6995 (+91 %) |
| every wiring R shorted | 7179 R shorted | -3.422 (+138 %) | 3.04 (+96 %) | 0.9124 (+89 %) | 4.964 (-3 %) | 3.253 (+101 %) | 0.7019 (+91 %) |
| every wiring C removed | 9055 C removed (1723 fF) | -5.346 (+37 %) | 2.422 (+1 %) | 0.4872 (+7 %) | 5.239 (+88 %) | 2.527 (+7 %) | 0.2835 (+9 %) |

| group | wiring | nets (as the extracted netlist names them) | R | C on its nodes |
|---|---|---|---|---|
| vss | VSS return | VSS | 1590 | 4659 |
| tank | tank rails OUTP/OUTN | OUTP, OUTN | 140 | 790 |
| cf_plates | fixed-cap minus plates CF1/CF2 | CF1_MINUS, CF2_MINUS | 4 | 32 |
| bank | bank plates and switches | CC0A_MINUS, CC0B_MINUS, CC1A_1_MINUS, CC1A_2_MINUS, CC1B_1_MINUS, CC1B_2_MINUS, CC2A_1_MINUS, CC2A_2_MINUS ... (101 in all) | 1641 | 2697 |
| emitter | emitter/tail net e | Q1A_E | 1573 | 1778 |
| iref | IREF/tail gate and the neutralizer gate gn | IREF, CN_MINUS | 699 | 1983 |
| replication | replication network | $10, $12, $13, $14, $16, $17, $18, $19 ... (32 in all) | 1391 | 2569 |
| vdd | VDD (centre tap, decoupling, neutralizer plate) | VDD | 145 | 830 |

Reading it (measured 2026-12-17; the groups overlap: `cf_plates` is four resistors of
`tank`, and every capacitor to VSS is also one of `vss`'s, so shares of different groups do
not add; the cumulative rows are measured, not summed):
- **Core current (R04)** is the VSS return: its R alone takes back 82 % of the shift at both
  points; VSS + tank 87-100 %, every R 96-101 %.  No capacitance moves it.
- **Swing (D05)** is spread over four R groups: VSS (30 %), the bank's bottom plates and
  switches (16 % at 1.08 V, 35 % at 1.055 V), the fixed caps' minus-plate straps (12-16 %:
  four resistors, ~2.3 ohm from each plate to its rail, in series with a 0.36 pF MIM) and the
  emitter net (4 %); those four together with the tank rails take back 89-91 %, as much as
  every R at once.  Most of the rest is capacitance (every C removed: 7-9 %).
- **Band top (R01)** is capacitance: every C removed takes back 88 %, the bank's (45 %), the
  tank rails' (44 %), VSS's (28 %) and the CF plates' own 41 fF (25 %); shorting every R
  lowers it by 10 MHz (-3 % of the shift).
- **K at code 44 (R02's lever)** is no budget: it is the small difference between the core's
  own pushing and the replication's pull, and the core's df/dI follows the swing (see the
  calibration notes above), so its shares run past +-100 % (the tank rails' R: -100 %, the
  bank's: +224 %) and every R shorted overshoots the schematic (+138 %).  Read the current
  and the swing for the cause, K for the consequence.
- **Nothing measurable**: the replication network's R and C, IREF's and VDD's move no
  current, swing or band top by more than 0.6 % of its value (at most 4 % of a shift: VDD's
  C, 11 MHz of the band top).

Against issue 19's own measurements (ss 1.08 V, 2 ps, code 44, IREF from the ideal stand-in
then; the row of this table that matches, the same bench rerun here with the ideal stand-in by
`python -m bospur.sensitivity --block dco --ideal-feeds --benches dco_push --variants
vss_r,vss_tank_r,vss_tank_emitter_bank_r,all_r`, and with the bias block's extracted view as
signed off):

| figure | issue 19 | ideal IREF here | bias's extracted IREF here |
|---|---|---|---|
| extracted: K at code 44 (MHz/V) | -5.69 | -6.084 (+6.9 %) | -6.038 (+6.1 %) |
| extracted: current (mA) | 2.44 | 2.446 (+0.2 %) | 2.415 (-1.0 %) |
| extracted: swing (Vpp) | 0.449 | 0.4596 (+2.4 %) | 0.4499 (+0.2 %) |
| VSS R shorted: current | 2.99 | 2.987 (-0.1 %) | 2.949 (-1.4 %) |
| VSS R shorted: swing | 0.610 | 0.6227 (+2.1 %) | 0.6121 (+0.3 %) |
| VSS + tank R shorted: swing | 0.727 | 0.745 (+2.5 %) | 0.7332 (+0.9 %) |
| VSS + tank + emitter + bank R shorted: swing | 0.896 | 0.923 (+3.0 %) | 0.910 (+1.6 %) |
| VSS + tank + emitter + bank R shorted: current | 3.09 | 3.077 (-0.4 %) | 3.040 (-1.6 %) |
| every R shorted: swing | 0.899 | 0.9247 (+2.9 %) | 0.9124 (+1.5 %) |
| every R shorted: current | 3.09 | 3.077 (-0.4 %) | 3.040 (-1.6 %) |
| schematic: current | 3.11 | 3.104 (-0.2 %) | 3.065 (-1.4 %) |
| schematic: swing | 0.968 | 0.9805 (+1.3 %) | 0.9683 (+0.0 %) |

Current and swing agree within 3 % in every row.  K at code 44 does not: -6.08 MHz/V here
against the issue's -5.69, with either IREF; the datasheet's own IREF-pex table above
(5 ps step) has -6.06 / -6.13 at the same point, so the issue's K belongs to another state
of the netlist or bench, not to the step or the IREF source.
<!-- SENSITIVITY-RECORD END -->

On the layout as drawn (regenerated by `make signoff`; the stage alone: `make sensitivity BLOCK=dco`):

<!-- SENSITIVITY BEGIN -->
<!-- SENSITIVITY END -->

<!-- REDUCTION-RECORD BEGIN history -->
**Record, not the block's current figures (the reduction and the extracted view's figures measured 2026-12-16 on the layout before the issue-19 fix).**

**Reduction** (block.yaml `pex.reduce`; its cost is rerun by `make signoff`, table
below): kpex's TICER (tau 0.1 ps: 18,148 R to 7,179) and the coupling capacitors
under 0.01 fF lumped per pair of nets (21,106 of 29,278, 31 fF of 1.72 pF; totals
kept); ngspice's KLU solver.  Against kpex's netlist before any reduction (18,148 R,
42,655 C) the band bench at tt agrees to 0.001 % in every figure and runs 3.4x
faster (table; those counts are of the layout before the issue-19 fix).  The fingers
of a group are merged since that fix: measured at ss against the unmerged view of the
same kpex run, current -0.02 %, swing +0.06 %, band edges 0.000 %, the same calibrated
code, |K| -0.065 MHz/V, 1.35x faster.  Before the fix the merge moved the core current
by -13 % (onto one finger's nodes) or +5.6 % (their nodes joined), because the tail's
current saw tens of mV in its VSS return, and the fingers stayed on their own nodes.

History: the extracted view as capacitance only (kpex 2.5D, every MIM a fixed C) and the first RC view (wiring R and C, every kit device live, before the issue-19 layout fix), worst case over the corners and samples each ran (measured 2026-12-16; the figures section below is the live one):

| row | quantity | limit | C only (40 MC) | first RC view | verdict then |
|---|---|---|---|---|---|
| R01 | f_low | <= 4.5 GHz | 4.19 (ff 1.055V) | 4.345 (ff 1.055V) | PASS |
| R01 | f_high | >= 5.1 GHz | 5.198 (mc 1.055V seed 12360) | 4.975 (ss 1.055V) | OPEN |
| R02 | kpush | <= 1 MHz/V | 0.1268 (mc 1.055V seed 12358) | 6.128 (ss 1.08V) | OPEN |
| R03 | spur_5mhz | <= -50 dBc | -69.98 (mc 1.055V seed 12358) | -36.29 (ss 1.08V) | OPEN |
| R04 | i_core | <= 4 mA | 3.479 (mc 1.055V seed 12360) | 2.654 (ss 1.32V) | PASS |
| D05 | swing_diff | >= 0.4 Vpp | 0.7781 (ff 1.055V) | 0.249 (ss 1.055V) | OPEN |
<!-- REDUCTION-RECORD END -->

<!-- REDUCTION BEGIN history -->
**Record, not the block's current figures (make signoff's reduction check of 2026-12-16 (commit b5b5b28), on the layout before the issue-19 fix).**

`make signoff` reduction check (dco_band, {'corner': ['tt']}): the signed-off (reduced) extracted view against the same kpex run unreduced; bench time 94 s against 318 s.

| quantity at | reduced | unreduced | difference |
|---|---|---|---|
| f_low tt 1.055V | 4.13508e+09 | 4.13508e+09 | +0.000 % |
| f_high tt 1.055V | 5.16474e+09 | 5.16477e+09 | -0.001 % |
| overlap_min tt 1.055V | 0 | 0 | - |
| swing_diff tt 1.055V | 0.349649 | 0.349646 | +0.001 % |
| i_core tt 1.055V | 0.00249878 | 0.00249881 | -0.001 % |
<!-- REDUCTION END -->

## The swing knee: where the replication loses its lever

The replication moves only the tail current's supply slope S = dI/dVDD: at 1.08 V from
+1.4..+2.0 mA/V at code 0 (the tail's drain e sits 0.25-0.40 V above VSS and follows VDD)
down to -0.1..-0.5 (ss), -1.4..-1.7 (tt) or -3.2..-3.7 mA/V (ff) at code 127.  What that
does to the frequency is df/dI of the oscillating core, K(code) = K(at constant current) +
df/dI S(code), and df/dI changes sign with the tank swing: negative at large swing, positive
at small.
`swing_knee.py` measures it on the schematic, the swing set by a testbench loss resistor
across the tank (the extracted view's case: its wiring loss across the tank, ~640 ohm
differential, is what costs its swing, FLOW_NOTES), at tt/ss/ff and 1.08 V, by two methods:
from K at seven codes (the pushing bench's own two static steps) and from IREF steps at fixed
VDD.  What it shows:

- **The lever's knee** (K(127) - K(44) = 0) sits at 0.74 (tt), 0.76 (ss) and 0.68 Vpp (ff)
  of swing at code 84, each within the 0.04 Vpp spacing of the sweep; in loss, between
  520 and 600 ohm differential (tt), 700 and 850 (ss), 450 and 520 (ff): the extracted
  view's ~640 ohm of wiring loss alone would leave tt (just) and ff above their knees and
  ss below its.  The two methods agree in sign at every loss away from the knee, and the
  IREF sweep (-8..+8 uA, about -/+12 % of the tail) flips from -0.7..-1.7 MHz/mA above the
  knee to +0.8..+2.1 MHz/mA below it at every corner, as the K slope's sign says it must.  (In the pushing bench's own
  swing figure, the lower supply point at code 44, the same knees read 0.04-0.05 Vpp lower,
  0.70 / 0.71 / 0.63 Vpp; issue 19's five points put it at 0.72 Vpp at ss.)
- **No code nulls the pushing in a band around the knee, not below it**: ss 0.69-0.95 Vpp,
  tt 0.74-0.81 Vpp; at ff some code nulls at every swing measured.  Near the knee df/dI is
  too small for any code's S to cancel K(at constant current); above it the codes reach only
  -0.5 mA/V below zero at ss, so ss loses its null first, at 0.95 Vpp; below it the tail's
  own +1.9 mA/V at the low codes cancels K again (at ss near code 8 at 0.68 Vpp, moving up
  to code ~85 at 0.52 Vpp).
- **Below the knee K falls with the code, and the calibration walks away from that null**:
  it assumes K rises with the code (its bracket and secant, draft/benches.py push_control).
  Run as the bench runs it (`swing_knee.py --calibrate`, its 5 ps step): ss 600 ohm ends at
  code 44 with K = -0.82 MHz/V (K(0) = +0.18 and K(22) = -0.28 MHz/V here: a null near code
  8), tt 450 ohm at code 44 with -0.31 MHz/V (a null near code 37); with the tank alone at
  ss it finds code 116, K = +0.001 MHz/V, as the signed-off calibration.
- **df/dI is not a function of the swing alone.**  Between neighbouring codes at one loss
  (faint lines in the plot, a column below) it changes sign at a swing that moves with the
  loss: at ss 0.98 Vpp with the tank alone, 0.85 at 2 kohm, 0.78 at 1 kohm, 0.76 at 850 ohm.
  Along the codes the swing changes through the tail current (the code moves it at 1.08 V),
  across the losses through the tank's loss: the knee above holds for a swing lost to tank
  loss at the 2.6-3.5 mA the codes set, the extracted view's case, not for a swing lost to
  a smaller tail current.  The extracted view before the issue-19 layout fix (0.24-0.35 Vpp
  at 1.055 V) lay far below every knee, and its K fell with the code (ss 1.08 V: -6.1, -7.2,
  -8.2 MHz/V at codes 44, 84, 127), as this curve says.
- **Precision.**  Rerun at 1 ps at two points (ff 520 ohm code 127; ss 850 ohm codes 44 and
  127) K moved by at most 0.07 MHz/V, well inside the knees' brackets.  The benches' 5 ps
  step moved K at ff 520 ohm code 127 by 0.43 MHz/V against 1 ps (-0.14 against -0.57),
  more than FLOW_NOTES' 0.1 MHz/V; with the tank alone (ss) the 5 ps bench and this 2 ps
  run agree within 0.04 MHz/V at codes 44, 84 and 127.  The frequency is fitted here from
  the waveform: ngspice's meas keeps 7 significant digits, so crossing times after 10 ns
  are known to 10 fs (benches.freq's figure from them, beside it, differed by up to
  0.08 MHz/V in K over these 252 K measurements).

<!-- SWING-KNEE BEGIN history -->
**Record, not the block's current figures (swing_knee.py of 2026-12-17 (commit f0a1ef5), on the schematic before issue 11).**

`swing_knee.py`, schematic netlist (IREF from the bias block's schematic netlist), VDD 1.08 V, a testbench loss resistor from OUTP to OUTN swept; 2 ps step, least-squares period over 48 rising and 48 falling crossings from 20 ns, fitted from the waveform at full precision.  K = df/dVDD from 1.055 and 1.105 V; K slope = K(127) - K(44); df/dI (push) = the K slope over the change of dI/dVDD of the DCO's supply current between the same codes; df/dI (IREF) = frequency over supply-current change for IREF -/+ 1 uA at 1.08 V, code 84.  Swing (differential Vpp) and current at code 84, 1.08 V; the swing moves with the code at 1.08 V (vt = VDD/3 sits below voff), its range over the codes is given.  'null' = K changes sign over codes 0, 22, 44, 64, 84, 106, 127.

| corner | knee of the lever (K slope = 0) | its loss bracket (ohm) | no code nulls the pushing below | a null comes back below |
|---|---|---|---|---|
| tt | 0.744 Vpp (-0.036 / +0.006: between the sweep points at 0.708 and 0.750) | 600 .. 520 | 0.813 Vpp (-0.021 / +0.028: between the sweep points at 0.792 and 0.841) | 0.741 Vpp (-0.033 / +0.008: between the sweep points at 0.708 and 0.750) |
| ss | 0.761 Vpp (-0.042 / +0.002: between the sweep points at 0.719 and 0.763) | 850 .. 700 | 0.949 Vpp (-0.045 / +0.016: between the sweep points at 0.903 and 0.965) | 0.692 Vpp (-0.012 / +0.027: between the sweep points at 0.680 and 0.719) |
| ff | 0.675 Vpp (-0.031 / +0.012: between the sweep points at 0.644 and 0.687) | 520 .. 450 | none: some code nulls the pushing at every swing of the sweep (0.555..1.114 Vpp) | - |

Frequency against tail current at fixed VDD (1.08 V, code 84), IREF swept -8..+8 uA in 9 steps beside the bias block's output, at a loss each side of the knee:

| corner | loss (ohm) | swing (Vpp) | side of the knee | df/dI swept, line fit (MHz/mA) | at the centre (MHz/mA) | df/dI from the pushing (MHz/mA) | K slope (MHz/V) | signs agree |
|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 0.878 | above | -1.095 | -0.721 | -1.383 | +3.26 | yes |
| tt | 390 | 0.617 | below | +1.355 | +1.341 | +1.090 | -2.43 | yes |
| ss | 2000 | 0.903 | above | -1.737 | -1.109 | -1.165 | +1.84 | yes |
| ss | 520 | 0.642 | below | +0.840 | +0.829 | +0.784 | -1.17 | yes |
| ff | 850 | 0.817 | above | -0.687 | -0.661 | -0.979 | +3.47 | yes |
| ff | 340 | 0.555 | below | +2.128 | +2.111 | +1.474 | -4.98 | yes |

| corner | loss (ohm) | swing (Vpp) | swing over the codes | i_core (mA) | tail drain e (V) | K at codes 0 / 22 / 44 / 64 / 84 / 106 / 127 (MHz/V) | K slope (MHz/V) | df/dI push (MHz/mA) | df/dI IREF (MHz/mA) | df/dI between codes changes sign at (Vpp) | dI/dVDD at codes 127..0 (mA/V) | null |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | none | 1.137 | 1.024..1.196 | 3.263 | 0.374 | -5.54 / -5.28 / -4.06 / -1.30 / +3.99 / +13.75 / +27.80 | +31.85 | -13.754 | -9.353 | - | -1.71..+1.71 | yes |
| tt | 4000 | 1.064 | 0.954..1.124 | 3.246 | 0.362 | -3.71 / -3.49 / -2.88 / -1.48 / +1.50 / +7.70 / +17.50 | +20.38 | -8.754 | -5.247 | - | -1.69..+1.73 | yes |
| tt | 2000 | 0.997 | 0.890..1.056 | 3.228 | 0.350 | -2.84 / -2.62 / -2.23 / -1.52 / +0.02 / +3.56 / +9.89 | +12.12 | -5.167 | -2.701 | - | -1.69..+1.74 | yes |
| tt | 1400 | 0.943 | 0.841..1.001 | 3.213 | 0.340 | -2.36 / -2.17 / -1.93 / -1.49 / -0.65 / +1.33 / +5.27 | +7.20 | -3.058 | -1.470 | - | -1.68..+1.75 | yes |
| tt | 1000 | 0.878 | 0.782..0.934 | 3.194 | 0.328 | -1.75 / -1.77 / -1.65 / -1.41 / -1.00 / -0.15 / +1.61 | +3.26 | -1.383 | -0.709 | 0.797 | -1.65..+1.76 | yes |
| tt | 850 | 0.841 | 0.748..0.895 | 3.183 | 0.321 | -1.34 / -1.46 / -1.47 / -1.38 / -1.07 / -0.54 / +0.47 | +1.94 | -0.828 | -0.421 | 0.784 | -1.63..+1.76 | yes |
| tt | 700 | 0.792 | 0.704..0.844 | 3.169 | 0.312 | -0.74 / -1.03 / -1.21 / -1.25 / -1.16 / -0.89 / -0.35 | +0.86 | -0.371 | -0.105 | 0.765 | -1.58..+1.77 | no |
| tt | 600 | 0.750 | 0.666..0.799 | 3.156 | 0.305 | -0.14 / -0.60 / -0.95 / -1.14 / -1.21 / -1.12 / -0.83 | +0.11 | -0.050 | +0.177 | 0.749 | -1.55..+1.77 | no |
| tt | 520 | 0.708 | 0.628..0.755 | 3.143 | 0.298 | +0.55 / -0.09 / -0.62 / -0.99 / -1.23 / -1.34 / -1.27 | -0.64 | +0.283 | +0.497 | 0.733 | -1.52..+1.78 | yes |
| tt | 450 | 0.663 | 0.588..0.708 | 3.130 | 0.290 | +1.36 / +0.50 / -0.25 / -0.82 / -1.26 / -1.59 / -1.74 | -1.49 | +0.660 | +0.887 | - | -1.48..+1.78 | yes |
| tt | 390 | 0.617 | 0.546..0.659 | 3.116 | 0.283 | +2.29 / +1.20 / +0.21 / -0.59 / -1.26 / -1.85 / -2.23 | -2.43 | +1.090 | +1.340 | - | -1.44..+1.79 | yes |
| tt | 340 | 0.571 | 0.504..0.611 | 3.103 | 0.275 | +3.30 / +1.96 / +0.71 / -0.33 / -1.26 / -2.09 / -2.73 | -3.43 | +1.555 | +1.844 | - | -1.40..+1.80 | yes |
| ss | none | 1.032 | 0.938..1.081 | 3.247 | 0.333 | -4.56 / -4.77 / -4.89 / -4.63 / -3.71 / -1.51 / +2.06 | +6.95 | -4.348 | -4.791 | 0.981 | -0.47..+1.91 | yes |
| ss | 4000 | 0.965 | 0.875..1.013 | 3.228 | 0.321 | -3.43 / -3.42 / -3.40 / -3.28 / -2.89 / -1.80 / +0.31 | +3.71 | -2.323 | -2.337 | - | -0.45..+1.91 | yes |
| ss | 2000 | 0.903 | 0.818..0.950 | 3.210 | 0.310 | -2.65 / -2.73 / -2.70 / -2.61 / -2.40 / -1.90 / -0.86 | +1.84 | -1.165 | -1.064 | 0.845 | -0.42..+1.92 | no |
| ss | 1400 | 0.855 | 0.773..0.900 | 3.196 | 0.302 | -2.18 / -2.23 / -2.23 / -2.26 / -2.15 / -1.89 / -1.36 | +0.87 | -0.551 | -0.555 | 0.803, 0.804, 0.829 | -0.39..+1.93 | no |
| ss | 1000 | 0.796 | 0.719..0.838 | 3.179 | 0.292 | -1.50 / -1.69 / -1.79 / -1.82 / -1.79 / -1.73 / -1.58 | +0.21 | -0.133 | -0.149 | 0.776 | -0.36..+1.93 | no |
| ss | 850 | 0.763 | 0.689..0.804 | 3.170 | 0.286 | -1.06 / -1.33 / -1.51 / -1.61 / -1.63 / -1.61 / -1.49 | +0.02 | -0.013 | +0.076 | 0.763 | -0.33..+1.93 | no |
| ss | 700 | 0.719 | 0.648..0.758 | 3.157 | 0.279 | -0.42 / -0.79 / -1.10 / -1.29 / -1.42 / -1.49 / -1.49 | -0.39 | +0.256 | +0.332 | - | -0.31..+1.94 | no |
| ss | 600 | 0.680 | 0.613..0.717 | 3.146 | 0.273 | +0.18 / -0.28 / -0.69 / -0.99 / -1.21 / -1.37 / -1.46 | -0.77 | +0.512 | +0.566 | - | -0.28..+1.95 | yes |
| ss | 520 | 0.642 | 0.578..0.678 | 3.135 | 0.267 | +0.82 / +0.26 / -0.24 / -0.64 / -0.97 / -1.24 / -1.41 | -1.17 | +0.784 | +0.828 | - | -0.25..+1.95 | yes |
| ss | 450 | 0.601 | 0.540..0.635 | 3.123 | 0.261 | +1.54 / +0.87 / +0.27 / -0.23 / -0.66 / -1.05 / -1.34 | -1.60 | +1.087 | +1.128 | - | -0.22..+1.96 | yes |
| ss | 390 | 0.558 | 0.500..0.590 | 3.111 | 0.254 | +2.33 / +1.55 / +0.82 / +0.22 / -0.31 / -0.82 / -1.23 | -2.05 | +1.408 | +1.465 | - | -0.19..+1.97 | yes |
| ss | 340 | 0.515 | 0.459..0.545 | 3.099 | 0.248 | +3.17 / +2.27 / +1.43 / +0.71 / +0.06 / -0.57 / -1.09 | -2.52 | +1.749 | +1.820 | - | -0.14..+1.99 | yes |
| ff | none | 1.114 | 0.997..1.187 | 3.003 | 0.401 | -3.59 / -2.38 / -0.65 / +1.84 / +6.34 / +16.74 / +36.69 | +37.35 | -10.162 | -4.066 | - | -3.74..+1.37 | yes |
| ff | 4000 | 1.040 | 0.926..1.112 | 2.983 | 0.387 | -3.00 / -2.06 / -0.82 / +0.79 / +3.32 / +8.51 / +19.00 | +19.82 | -5.477 | -2.441 | - | -3.65..+1.38 | yes |
| ff | 2000 | 0.971 | 0.863..1.042 | 2.965 | 0.374 | -2.53 / -1.82 / -0.88 / +0.25 / +1.84 / +4.76 / +10.23 | +11.11 | -3.071 | -1.632 | - | -3.63..+1.39 | yes |
| ff | 1400 | 0.918 | 0.815..0.986 | 2.950 | 0.363 | -2.16 / -1.63 / -0.90 / -0.03 / +1.14 / +3.04 / +6.30 | +7.20 | -1.996 | -1.238 | - | -3.60..+1.39 | yes |
| ff | 1000 | 0.853 | 0.757..0.918 | 2.933 | 0.351 | -1.70 / -1.40 / -0.92 / -0.31 / +0.51 / +1.74 / +3.55 | +4.46 | -1.252 | -0.862 | - | -3.53..+1.40 | yes |
| ff | 850 | 0.817 | 0.724..0.880 | 2.923 | 0.344 | -1.37 / -1.23 / -0.93 / -0.46 / +0.19 / +1.18 / +2.54 | +3.47 | -0.979 | -0.660 | - | -3.50..+1.40 | yes |
| ff | 700 | 0.769 | 0.681..0.829 | 2.910 | 0.335 | -0.86 / -0.97 / -0.92 / -0.69 / -0.25 / +0.47 / +1.46 | +2.38 | -0.674 | -0.381 | 0.705 | -3.46..+1.41 | yes |
| ff | 600 | 0.728 | 0.644..0.785 | 2.898 | 0.327 | -0.34 / -0.70 / -0.91 / -0.91 / -0.71 / -0.20 / +0.56 | +1.46 | -0.419 | -0.074 | 0.694 | -3.42..+1.42 | yes |
| ff | 520 | 0.687 | 0.607..0.742 | 2.887 | 0.319 | +0.29 / -0.37 / -0.89 / -1.17 / -1.24 / -1.03 / -0.50 | +0.39 | -0.112 | +0.294 | 0.682 | -3.38..+1.42 | yes |
| ff | 450 | 0.644 | 0.568..0.695 | 2.876 | 0.312 | +1.08 / +0.05 / -0.85 / -1.50 / -1.93 / -2.08 / -1.88 | -1.02 | +0.298 | +0.775 | 0.667 | -3.33..+1.43 | yes |
| ff | 390 | 0.599 | 0.527..0.648 | 2.864 | 0.304 | +2.03 / +0.57 / -0.80 / -1.89 / -2.77 / -3.40 / -3.63 | -2.83 | +0.828 | +1.385 | - | -3.29..+1.43 | yes |
| ff | 340 | 0.555 | 0.487..0.600 | 2.852 | 0.296 | +3.13 / +1.18 / -0.73 / -2.33 / -3.74 / -4.96 / -5.70 | -4.98 | +1.474 | +2.109 | - | -3.23..+1.44 | yes |

Run time: 36 decks of 17 transients (298 s a deck) and 6 IREF sweeps of 9, 193 core-minutes in all, 2 at once, one ngspice thread each.

![swing knee](swing_knee.png)
<!-- SWING-KNEE END -->

## The ripple transient against static pushing

**Issue 11, the three changes together (schematic, the bias block's new schematic feeding
IREF; table "Over the corners" below, measured 2026-12-17).**  Each change was measured alone
first: the bias block's flat line response with the old tail and banks left -52.1 dBc at
worst (ss 1.32 V; the old bias left -38.4 dBc at tt 1.08 V); the mirror neutralizer and the
compensated vt divider with a frequency-flat IREF -55.7 dBc at worst (tt 1.32 V); the
re-sized banks moved the band, not the spur.  Together they hold the spur at 1.08 V at every
corner (worst -52.8 dBc, ff) but not at 1.2 and 1.32 V: at f_ref/12 (4.17 MHz) the calibrated
code leaves 0.94-1.45 MHz/V of dynamic pushing there, where -50 dBc allows 0.95, worst
**-47.2 dBc at ss 1.32 V** (spec/open.yaml).  "Issue 11, second pass" below finds why: not the
bias, but a quadrature residual of the DCO's own that moves with the supply (since the banks
were re-sized) and the corner, which no fixed neutralizer value holds at every point.  CI measures every corner at 1.32 V (the worst supply), `make signoff` all nine
points, both shapes, and the five samples.  The older tables that follow (tt 1.08 V
schematic and extracted, and the extracted corners) belong to the circuit before issue 11.

### Issue 11, second pass: what the 1.32 V residual is

Scratch benches (not in the flow), each measured, 50 mVpp sine, 5 ps step, the code from the
bench's own static calibration; K as magnitude / phase against the ripple, or as its in-phase
and quadrature parts (re, im):

1. **Not the bias.**  The DCO with the ideal, frequency-flat IREF (iref_ideal.spice) fails the
   same way at 1.32 V: 4.17 MHz tt 0.86 / +80 deg (-51.8 dBc), ss 1.23 / +84 (-48.7), ff 0.86 /
   +89 (-51.7); tt 1.08 V 0.25 / -145 (-62.6).  The ideal-IREF tables of the tail work (all
   <= -55 dBc) had the old banks.  In situ at tt 1.32 V (code 36) the bias's pin current at
   4.17 MHz is 3.70 uA/V at -9 deg against its DC 3.02 uA/V: H - H(0) = 0.86 uA/V at -42 deg,
   which blocks/bias/line_response.py (now loaded with today's IREF port: MD, MT with its
   drain following VDD, MR1/MR2, the neutralizer MN1/MN2/MR4/MR5/CN) predicts as 0.92 at
   -48 deg.  Through the DCO (-0.48 MHz/V per uA/V, from the same two runs) that is 0.41
   MHz/V; the bias's RF four times longer (a 4x lower gate-line corner) took tt 1.32 V only
   from 1.37 to 1.16 MHz/V and ss 1.32 V not at all (1.35).  Its remaining line-response
   error is a real part that follows VDD (H(0) falls 4.4 -> 3.0 uA/V from 1.08 to 1.32 V, a
   fixed CF matches it to +-0.7 uA/V at best), left for the bias (next step below).
2. **A quadrature term that follows VDD.**  The failing residual is at +80..+100 deg and
   grows about as f (tt 1.32 V: 1.37 MHz/V at 4.17 MHz, 4.56 at 16.67 MHz).  CN moves it by
   about 0.42 MHz/V per um of side (tt 1.32 V 4.17 MHz: 11.0 um 0.95 / +97, 12.05 um 1.37 / +93,
   13.0 um 1.79 / +91; ss 1.32 V 1.15, 1.35, 1.76; 9.0 um: tt 1.32 V 0.29 / +125 but tt 1.08 V
   0.94 / -88 and 5.83 MHz/V at 16.67 MHz, -47.2 dBc): the CN each point wants falls with VDD,
   about 12.6 um at tt 1.08 V, 8.4 um at tt 1.32 V, 6.9 um at ss 1.32 V.
3. **Where the VDD dependence comes from (AC of the replication path).**  With the core
   replaced by a source on the emitter node e (following VDD x 1.01), the tail current's
   transfer per code step (codes 20 -> 60) lags the ripple by 5.2 deg at 4.17 MHz and 17.7 deg
   at 16.67 MHz (a ~3.5 ns response) at every corner and supply, and a code sweep in the
   transient at tt 1.32 V shows the same (the quadrature falls 0.09 MHz/V per MHz/V of
   in-phase replication: codes 16/36/56/76 at 4.17 MHz give (re, im) -8.61/+2.13,
   -0.07/+1.37, +4.86/+0.93, +6.32/+0.95).  Part is the mirror's own pole (MT's 2 pF of gate
   on MD's gm: L 0.5 -> 0.3 um took 5.2 to 3.8 deg), part is voff: the unselected units'
   gates sit at voff through the select switches MY, whose gates carry VDD (Rb_k high) and
   couple the ripple into voff's 26 kohm node: 15 / 24 / 42 mV/V at 4.17 / 8.33 / 16.7 MHz
   against 11 mV/V at DC (code 20); MY 2 -> 0.3 um brings it to 12-14 mV/V.  Since the
   unselected units are 127 - code, this term is largest where the codes are lowest (1.32 V).
   A lead per unit (a cap from each unit's source s_k to VSS, 20 fF per unit) makes the
   per-code transfer flat (within +-1.8 deg at 4.17 MHz, +-3.6 deg at 16.67 MHz at all nine
   points); in the transient it leaves a uniform +85..+97 deg residual (tt 1.91-2.64, ss
   2.44-2.64, ff 1.02-1.32 MHz/V at 4.17 MHz) that CN alone would have to take from ~0.22 to
   ~0.02 pF at tt/ss but only to ~0.12 pF at ff: the corner spread stays.  MY 0.3 um with CN
   12.05 um: tt and ff <= -53 dBc at 4.17 MHz, but ss 1.2 / 1.32 V -50.6 / -49.4 dBc and tt
   1.08 V at 16.67 MHz -53.0 dBc: the same conflict.
4. **A smaller CN, measured whole and not kept.**  CN 12.05 -> 10.5 um (0.22 -> 0.17 pF), every
   supply, shape and frequency (tb_dco_ripple --corners), then the five samples at 1.08 V
   (--mc 5); worst per point, CN 12.05 / 10.5 um: tt 1.08 V -54.5 / -50.1 (sine 16.67 MHz),
   ss 1.08 V -55.4 / -59.9, ff 1.08 V -52.8 / -54.2, tt 1.2 V -52.7 / -54.7, ss 1.2 V -48.8 /
   -52.4, ff 1.2 V -51.0 / -52.4, tt 1.32 V -47.7 / -52.7, ss 1.32 V -47.2 / -50.3 (sine
   4.17 MHz), ff 1.32 V -49.7 / -51.2 dBc: every corner passes, with 0.1 dB.  But the samples
   at 1.08 V move the other way: seeds 12346..12350 -53.4 / -56.3, -51.0 / -53.8, -53.1 /
   -55.0, -51.4 / **-48.0** (sine 16.67 MHz, K dyn 5.32 MHz/V), -54.6 / -51.3 dBc.  Worst
   over corners and samples: -47.2 dBc (12.05 um) against -48.0 dBc (10.5 um); interpolating
   the two, the minimax fixed CN is ~11.1 um at about -49 dBc: **no fixed CN meets -50 dBc at
   every corner and sample**, because the points that want less CN (1.32 V, f_ref/12) and
   the ones that want more (1.08 V, f_ref/3, and the samples with the most tail current) are
   each other's limit.  CN stays 12.05 um (the kept circuit's tables are those below); the
   static calibration does not see CN (codes equal but tt 1.08 V, 58 -> 59, the neighbouring
   code within the bench's noise floor).
5. **What a per-point CN gives (the calibrated trim, emulated).**  CN enters linearly (a
   capacitor's injection), so each point's K at f_ref/3 was interpolated between its two
   measured CN values (12.05 and 10.5 um) and CN set to the value that minimises |K| there;
   then measured at that CN, every ripple frequency, sine (codes as calibrated, CN does not
   move them), worst of 4.17 / 8.33 / 16.67 MHz:

   | point | CN (um) | 4.17 MHz (dBc) | 8.33 MHz | 16.67 MHz | K at 16.67 MHz (re, im MHz/V) |
   |---|---|---|---|---|---|
   | tt 1.08 V (code 58) | 12.34 | -58.0 | -61.8 | -54.5 | +2.33, -0.91 |
   | tt 1.32 V (36) | 9.8 | -56.0 | -59.7 | -53.1 | +2.76, -1.04 |
   | ss 1.32 V (52) | 7.06 | -60.5 | -72.8 | -61.2 | +1.06, -0.47 |
   | ff 1.32 V (20) | none | -59.6 | -60.2 | -56.3 | +2.05, -0.15 |
   | sample 12349, 1.08 V (56) | 12.73 | -56.6 | -58.5 | -51.9 | +3.11, -1.36 |

   (the interpolation predicted -54.6, -53.1, -62, -57 and -50.9 dBc at 16.67 MHz.)  With the
   quadrature trimmed per point the worst is -51.9 dBc (the sample with the most tail
   current), every listed point passes -50 dBc by 1.9 dB or more and the nominal points reach
   -53 dBc; what is left is an in-phase residual at f_ref/3 (+1.1..+3.1 MHz/V: the core's own
   pushing rolls off more than the replication path by 16.67 MHz), which a capacitor cannot
   touch.  The trim needs CN from none to ~12.7 um (0 to ~0.24 pF): all of CN becomes the bank.

Next step (recorded in spec/open.yaml): the residual each point leaves is a quadrature term
whose size depends on the corner, the supply and the sample, and a fixed network nulls it at
one end of the range only.  The issue's own alternative is a second, calibrated code for it: CN as a fixed part
plus a binary-weighted CN bank (4 bits, ~16 fF LSB, 0-0.24 pF, switched at the nb side), set per
point by a dynamic measurement (one short ripple transient at f_ref/3: its quadrature part
against the bank's known step), as the loop's LMS would set it from the phase error
correlated with the ripple.  The static calibration and R02 are untouched by it.  Emulated
above: worst -51.9 dBc at the five limiting points; the in-phase residual at f_ref/3 that is
left (the core's roll-off against the replication's) is the step after it for -53 dBc.
A switched-bank prototype (scratch netlist: CN replaced by 4 bits of 2^k x 3.3 um cmim, 16.9 fF
LSB, an NMOS to nb and a PMOS to VDD per bit, the bits at the VDD level; q set per point from
two f_ref/3 sine runs at q = 8 and 12) measured every corner and supply at its static code:
worst -52.7 dBc (tt 1.32 V, sine 16.67 MHz; q = 0..13), every other point -53.6 dBc or
better.  Over the five samples at 1.08 V (the bank's devices move the draws: each sample
recalibrated) -59.0, -52.1, -54.1, **-46.5** and -51.6 dBc: the -46.5 dBc sample wants q 16.8
(past the bank's 15) and even there leaves ~5 MHz/V in phase at f_ref/3.  So the trim holds
the corners, and the samples with the most tail current need the in-phase step too.

Schematic:

<!-- RIPPLE schematic BEGIN history -->
**Record, not the block's current figures (tb_dco_ripple.py of 2026-12-17 (commit 3201eb5), on the schematic before issue 11).**

`tb_dco_ripple.py`, schematic netlist, tt 1.08 V, 50 mVpp ripple; calibrated code 70 (static calibration), and code 0 (no replication).

| code | ripple | f_rip (MHz) | K static (MHz/V) | spur predicted (dBc) | spur measured (dBc) | diff (dB) | K dynamic (MHz/V) | phase (deg) |  |
|---|---|---|---|---|---|---|---|---|---|
| 70 | sine | 16.67 | 0.075 | -85.0 | -48.1 | +36.9 | 5.258 | -116 | DIFFER |
| 70 | sine | 8.33 | 0.075 | -79.0 | -44.2 | +34.8 | 4.123 | -147 | DIFFER |
| 70 | sine | 4.17 | 0.075 | -73.0 | -38.4 | +34.6 | 4.009 | -159 | DIFFER |
| 70 | saw | 16.67 | 0.075 | -88.9 | -58.7 | +30.3 | 2.441 | -15 | DIFFER |
| 70 | saw | 8.33 | 0.075 | -82.9 | -50.1 | +32.8 | 3.280 | -5 | DIFFER |
| 70 | saw | 4.17 | 0.075 | -76.9 | -43.5 | +33.4 | 3.514 | 13 | DIFFER |
| 0 | sine | 16.67 | -5.393 | -47.9 | -47.8 | +0.0 | 5.410 | 176 | agree |
| 0 | sine | 8.33 | -5.393 | -41.8 | -40.5 | +1.3 | 6.284 | 178 | agree |
| 0 | sine | 4.17 | -5.393 | -35.8 | -34.2 | +1.6 | 6.502 | 179 | agree |
| 0 | saw | 16.67 | -5.393 | -51.8 | -51.9 | -0.1 | 5.341 | -8 | agree |
| 0 | saw | 8.33 | -5.393 | -45.8 | -45.1 | +0.7 | 5.850 | 6 | agree |
| 0 | saw | 4.17 | -5.393 | -39.7 | -38.9 | +0.8 | 5.931 | -6 | agree |

Worst measured spur at the calibrated code: **-38.4 dBc** (R03 limit -50 dBc).
<!-- RIPPLE schematic END -->

Extracted netlist:

<!-- RIPPLE pex BEGIN history -->
**Record, not the block's current figures (tb_dco_ripple.py of 2026-12-16 (commit d5e1e12), on the extracted view before the issue-19 layout fix, IREF ideal).**

`tb_dco_ripple.py`, pex netlist, tt 1.08 V, 50 mVpp ripple; calibrated code 74 (static calibration), and code 0 (no replication).

| code | ripple | f_rip (MHz) | K static (MHz/V) | spur predicted (dBc) | spur measured (dBc) | diff (dB) | K dynamic (MHz/V) | phase (deg) |  |
|---|---|---|---|---|---|---|---|---|---|
| 74 | sine | 16.67 | 0.050 | -88.5 | -50.8 | +37.7 | 3.854 | -64 | DIFFER |
| 74 | sine | 8.33 | 0.050 | -82.5 | -53.1 | +29.4 | 1.476 | -69 | DIFFER |
| 74 | sine | 4.17 | 0.050 | -76.4 | -54.2 | +22.2 | 0.651 | -77 | DIFFER |
| 74 | saw | 16.67 | 0.050 | -92.4 | -59.0 | +33.4 | 2.356 | 129 | DIFFER |
| 74 | saw | 8.33 | 0.050 | -86.4 | -57.7 | +28.7 | 1.363 | 108 | DIFFER |
| 74 | saw | 4.17 | 0.050 | -80.4 | -62.4 | +18.0 | 0.399 | -109 | DIFFER |
| 0 | sine | 16.67 | -3.729 | -51.1 | -53.4 | -2.3 | 2.859 | 171 | DIFFER |
| 0 | sine | 8.33 | -3.729 | -45.0 | -45.4 | -0.4 | 3.580 | 175 | agree |
| 0 | sine | 4.17 | -3.729 | -39.0 | -38.9 | +0.1 | 3.788 | 177 | agree |
| 0 | saw | 16.67 | -3.729 | -55.0 | -57.4 | -2.4 | 2.816 | -13 | DIFFER |
| 0 | saw | 8.33 | -3.729 | -49.0 | -50.3 | -1.3 | 3.207 | -1 | agree |
| 0 | saw | 4.17 | -3.729 | -42.9 | -43.8 | -0.9 | 3.379 | 7 | agree |

Worst measured spur at the calibrated code: **-50.8 dBc** (R03 limit -50 dBc).
<!-- RIPPLE pex END -->

Over the corners, calibrated code only (schematic, then extracted):

<!-- RIPPLE-CORNERS schematic BEGIN history -->
**Record, not the block's current figures (tb_dco_ripple.py --corners of 2026-12-18, run by hand on the schematic of 3597c71, which this page's circuit still is, in issue 36's settled window: the ripple from t = 0, the spur read over two whole periods from 40 ns; `make signoff` rewrites this section stamped with its sources).**  Against the table it replaces (the ripple started at 40 ns and read at once), the sawtooth now reads worst at tt (its fall is 10 ps; in the old window one of its two falls sat on the window's last instant, likely why it read lower there: not analysed further).

`tb_dco_ripple.py --corners`, schematic netlist, 50 mVpp ripple (sine and sawtooth at f_ref/3, /6, /12) on each static point of the pushing bench, at the code its calibration found.

| point | code | K static (MHz/V) | worst spur (dBc) | at | K dynamic (MHz/V) | margin (dB) |
|---|---|---|---|---|---|---|
| tt 1.08V | 59 | +0.014 | -50.1 | saw 16.67 MHz | 6.56 | +0.1 |
| ss 1.08V | 103 | -0.080 | -51.3 | saw 8.33 MHz | 2.84 | +1.3 |
| ff 1.08V | 29 | +0.048 | -52.3 | sine 4.17 MHz | 0.81 | +2.3 |
| tt 1.2V | 45 | -0.053 | -47.4 | saw 16.67 MHz | 8.92 | -2.6 |
| ss 1.2V | 69 | -0.095 | -48.3 | sine 4.17 MHz | 1.28 | -1.7 |
| ff 1.2V | 24 | +0.024 | -50.3 | sine 4.17 MHz | 1.02 | +0.3 |
| tt 1.32V | 36 | +0.003 | -45.2 | saw 8.33 MHz | 5.73 | -4.8 |
| ss 1.32V | 52 | -0.007 | -46.9 | sine 4.17 MHz | 1.51 | -3.1 |
| ff 1.32V | 20 | -0.020 | -49.4 | sine 4.17 MHz | 1.13 | -0.6 |

Worst: **-45.2 dBc** at tt 1.32V (R03 limit -50 dBc).
<!-- RIPPLE-CORNERS schematic END -->

<!-- RIPPLE-CORNERS pex BEGIN history -->
**Record, not the block's current figures (tb_dco_ripple.py --corners of 2026-12-16 (commit 2d8d76a), on the extracted view before the issue-19 layout fix, IREF ideal).**

`tb_dco_ripple.py --corners`, pex netlist, 50 mVpp ripple (sine and sawtooth at f_ref/3, /6, /12) on each static point of the pushing bench, at the code its calibration found.

| corner | VDD (V) | code | K static (MHz/V) | worst spur (dBc) | at | K dynamic (MHz/V) | margin (dB) |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | 74 | +0.050 | -50.8 | sine 16.67 MHz | 3.85 | +0.8 |
| ss | 1.08 | 108 | -0.048 | -43.8 | sine 16.67 MHz | 8.59 | -6.2 |
| ff | 1.08 | 84 | -0.009 | -60.2 | sine 16.67 MHz | 1.30 | +10.2 |
| tt | 1.2 | 56 | -0.074 | -56.2 | sine 16.67 MHz | 2.07 | +6.2 |
| ss | 1.2 | 76 | +0.025 | -49.4 | sine 16.67 MHz | 4.54 | -0.6 |
| ff | 1.2 | 65 | +0.047 | -57.5 | sine 16.67 MHz | 1.78 | +7.5 |
| tt | 1.32 | 44 | +0.020 | -55.0 | sine 16.67 MHz | 2.38 | +5.0 |
| ss | 1.32 | 58 | -0.104 | -49.9 | sine 16.67 MHz | 4.29 | -0.1 |
| ff | 1.32 | 42 | +0.015 | -58.5 | sine 16.67 MHz | 1.58 | +8.5 |

Worst: **-43.8 dBc** at ss 1.08 V (R03 limit -50 dBc).
<!-- RIPPLE-CORNERS pex END -->

Over fixed-seed mismatch samples at 1.08 V, each at the code its own calibration found
(`tb_dco_ripple.py --mc 5`, make signoff):

<!-- RIPPLE-MC schematic BEGIN history -->
**Record, not the block's current figures (tb_dco_ripple.py --mc 5 --vdd 1.08 of 2026-12-17 (commit 38ba2c5), on the issue-11 schematic with the pushing bench's unsettled 8-14 ns window: issue 27's settled window moved the calibrated codes this table was measured at; CI's short form measures the sine at f_ref/3 at all nine points, FIGURES).**

`tb_dco_ripple.py --mc 5`, schematic netlist, 50 mVpp ripple (sine and sawtooth at f_ref/3, /6, /12) on each of 5 fixed-seed mismatch samples at 1.08 V (its own calibration), at the code its calibration found.

| point | code | K static (MHz/V) | worst spur (dBc) | at | K dynamic (MHz/V) | margin (dB) |
|---|---|---|---|---|---|---|
| mc 1.08V seed 12346 | 60 | +0.043 | -53.4 | sine 4.17 MHz | 0.71 | +3.4 |
| mc 1.08V seed 12347 | 56 | +0.017 | -51.0 | sine 4.17 MHz | 0.94 | +1.0 |
| mc 1.08V seed 12348 | 58 | -0.117 | -53.1 | saw 4.17 MHz | 1.16 | +3.1 |
| mc 1.08V seed 12349 | 56 | +0.017 | -51.4 | sine 16.67 MHz | 3.61 | +1.4 |
| mc 1.08V seed 12350 | 57 | -0.104 | -54.6 | saw 4.17 MHz | 0.97 | +4.6 |

Worst: **-51.0 dBc** at mc 1.08V seed 12347 (R03 limit -50 dBc).
<!-- RIPPLE-MC schematic END -->

<!-- RIPPLE-DISCUSSION-RECORD BEGIN history -->
**Record, not the block's current figures (the ripple transient's reading on the circuits before issue 11: issue 9's bias feed, the ideal-IREF tables, the extracted ss corner and the tail-finger lead of ripple_variant.py --tail-m, measured 2026-12-16 and 17; the present short form's figures are in FIGURES, R03 spur_ripple, and spec/open.yaml).**

**With IREF from the bias block's own netlist (issue 9), the calibrated code no longer
holds the spur under real ripple.**  The schematic table above is measured with the bias
feeding IREF: the static calibration still nulls the static pushing (0.075 MHz/V at code
70), but the ripple leaves 4.0-5.3 MHz/V of dynamic pushing at every ripple frequency
(sine), -38.4 dBc at 4.17 MHz (R03 limit -50 dBc), where the ideal IREF left 0.2-2.2 MHz/V
and -55.6 dBc.  The cause is the bias's own line response, measured a second way (AC of the
bias schematic alone, tt 1.08 V, IOUT_DCO into 0.65 V, 95.8 uA): |dI/dVDD| is 7.8 uA/V
(8.2 %/V) at 1 kHz, 18.4 uA/V at 1 MHz, 20.2 uA/V (21 %/V, +12 deg) at 4.17 MHz and
22.7 uA/V (24 %/V, +31 deg) at 16.7 MHz.  The calibration nulls the reference's
DC sensitivity; at the ripple frequencies the reference moves the tail 2.5-3x as much,
and the code cannot see it.  A first diagnosis (the same AC bench): most of the rise up to
a few MHz is the PMOS gate line vp falling behind VDD above the reference loop's bandwidth
(with vp tied to VDD for AC by a large capacitor: 3.7 uA/V at 1 MHz, 5.4 at 4.17 MHz, but
still 16 at 16.7 MHz, so a second, capacitive path remains at the top ripple frequency;
the output cascode's well tied to its source instead of VDD does not remove it).  The fix
belongs to the redesign (issue 11): a reference
whose line response is flat to the highest ripple frequency (f_ref/3), or a replication
path that matches the reference's dynamic response.  On spec/open.yaml (R03 spur_ripple,
schematic).  The extracted and corner tables below were measured with the ideal IREF
(before issue 9) and stand until `make signoff` reruns them.

**Reading the two tables (ideal IREF).**  At code 0 (no replication) the spur from static
pushing and the demodulated spur agree within 2.4 dB at every ripple
frequency and shape: the demodulation is sound, and the native pushing rolls
off a little at 16.7 MHz (phase 159-171 deg instead of 180).  At the
calibrated code they differ by 7-38 dB, and must: static steps of +-25 mV see
only the in-phase, frequency-independent part of the pushing, which the
calibration nulls to <0.15 MHz/V, while what is left under real ripple is
dynamic: a term that grows with the ripple frequency.  At tt 1.08 V that
residual is 0.2-3.9 MHz/V and the spur stays below -50 dBc (worst -55.6 dBc
schematic, -50.8 dBc extracted, 16.7 MHz sine).  Before the neutralizer the
calibrated code left -43 dBc at every ripple frequency (a dV/dt term static
steps cannot see); before the coarse-bank bias fix and the NMOS select
switches it was worse.  The R03 row itself is the brief's formula on the
static K; the transient is the check that the formula means something.

**Short: the ss corner under real ripple, extracted.**  The corner tables
above show it: on the extracted netlist the calibrated code leaves -43.8 dBc
at ss 1.08 V, -49.4 dBc at ss 1.2 V and -49.9 dBc at ss 1.32 V (16.7 MHz
sine; R03 limit -50 dBc), while tt and ff pass by 0.8-10 dB.  The static
pushing at those points is calibrated to <0.11 MHz/V (R02, R03 as the brief
computes them pass); the failure is the dynamic residual, 4.3-8.6 MHz/V at
16.7 MHz.  What was measured about it (`ripple_variant.py` runs on the
extracted netlist, 16.7 MHz sine, K dynamic as magnitude and phase against the ripple):

| change (extracted netlist) | ss 1.08 V | ss 1.2 V | ss 1.32 V | tt 1.08 V | ff 1.08 V | ff 1.32 V |
|---|---|---|---|---|---|---|
| as drawn (CN 69 fF) | 8.59 / -85 deg | 4.54 | 4.29 | 3.85 / -64 deg | 1.30 | 1.58 |
| CN 80, 90, 100 fF | 6.74, 5.57, 5.32 (-72, -53, -28 deg) | | | | | |
| compensated vt divider (2 pF VDD-vt, 4 pF vt-VSS), CN 69 fF | 4.22 / -57 deg | 3.38 / -17 | 3.63 / -12 | 2.43 / -41 | 1.55 / +62 | 1.60 / +65 |
| the same, CN 80 fF | 3.81 / -21 | 4.10 / +8 | 4.47 / +11 | 2.35 / -14 | 1.68 / +66 | 1.66 / +68 |
| the same, CN 90 fF | 4.86 / +8 | 5.30 / +23 | 5.70 / +24 | 2.73 / +7 | 1.82 / +68 | 1.72 / +71 |

Three terms are at work.  (1) The vt divider (8.7 kohm Thevenin) lags under
the gate load of the units switched onto it; the load grows with the code and
the layout's wiring adds to it, so the lag is largest at ss 1.08 V (code
108): compensating the divider halves the residual there.  (2) The Cgd
neutralizer's gain gm(MN) RN follows the MOS corner: the quadrature part
moves from -3.5 MHz/V (ss) to +1.4 MHz/V (ff) with the divider compensated,
so no single CN nulls it at every corner.  (3) The core's own pushing rolls
off and lags (code 0: 0.86x and -21 deg at 16.7 MHz, a first-order
~3.5 ns response) while the replication does not, which leaves an in-phase
residual proportional to the replicated slope, largest at ss.  The best
fixed choice measured (compensated divider, CN 69 fF) still leaves -50.0 dBc
at ss 1.08 V and -51.3 dBc at ss 1.32 V: no margin.  The fix is a design
step, not a trim: shape the replication path with the core's own response
(a matched ~3.5 ns pole after a stiff vt), and make the Cgd cancellation
track the corner (a neutralizer whose gain does not hang on a MOS gm, or a
second, dynamic calibration code fed by the loop's phase error correlated
with the ripple).  Not done in this block's sign-off; recorded as open.

A lead for that step, also measured (`ripple_variant.py --tail-m`, the
extracted netlist with fewer tail fingers, the bench's own calibration rerun):

| tail fingers (as drawn 100) | point | code found | K static (MHz/V) | i_core (mA) | swing (Vpp) | K dynamic at 16.7 MHz | spur (dBc) |
|---|---|---|---|---|---|---|---|
| 76 | ss 1.08 V | 127 (end of range) | 2.25 | 2.65 | 0.85 | 2.23 / +134 deg | -55.5 |
| 76 | ss 1.32 V | 91 | 0.07 | 2.53 | 0.79 | 2.26 / +75 deg | -55.4 |
| 76 | tt 1.08 V | 127 (end of range) | 1.23 | 2.64 | 0.84 | 1.63 / +107 deg | -58.3 |
| 76 | ff 1.32 V | 44 (search ended) | 0.45 | 2.19 | 0.64 | 1.85 / +95 deg | -57.1 |

With 24 % less tail current the dynamic residual falls 2-4x at ss (the core
is, presumably, further from saturation at low VDD, so the frequency hangs less on the
tail current and on everything injected into it), the swing still meets D05
and R04 gains 0.8 mA of margin; but the replication's reach falls faster than
the native pushing, so the 7-bit code runs out at 1.08 V and the calibration
ends with 0.45 MHz/V at ff 1.32 V.  The next DCO step is therefore: tail at about 76
fingers, replication units about 2x stronger (RU or the vt ratio), then the
neutralizer and the vt divider re-sized against the corner table above.
<!-- RIPPLE-DISCUSSION-RECORD END -->

<!-- ISSUE11-TAIL BEGIN history -->
**Record, not the block's current figures (the issue-11 tail work on its branch's schematic, 2026-12-17 (commit 4124d2a), before it was merged with the re-sized banks and the issue-11 bias).**

## Issue 11: the tail and replication path under real ripple (schematic)

What changed (draft/draft_dco.py; banks, CF1/CF2, spiral and core HBTs untouched): the Cgd
neutralizer MN/RN/CN replaced by a capacitor into a 1:1 current mirror (CN 12.05 um cmim into
MN1 8/0.5 um biased at ~24 uA by MR4 2/2 um pmos, MN2 8/0.5 um out of IREF, MR5 2/2 um pmos
returning MN2's DC into IREF; MD is the whole 8/0.5 um diode, 2 fingers), and the vt divider
compensated (CA1 36.5 um cmim VDD-vt, 2.0 pF; CA2 51.6 um cmim vt-VSS, 4.0 pF).  Tail (MT
50 x 8/0.5 um), replication units (MU 0.5/1 um, RU rhigh 85 um), RA1/RA2, voff reference
and switches unchanged.  **The layout (layout/dco_layout.py) does not follow yet: LVS
against this schematic fails until it does.**

Measured on the schematic, 5 ps step, 50 mVpp ripple (sine and sawtooth at 16.67, 8.33,
4.17 MHz; worst of the six; the sawtooth's K dyn is against its fundamental), each point at
the code its own static calibration found (dco_push, IREF from the ideal, frequency-flat stand-in
iref_ideal.spice: `python -m bospur.flow sim --block dco --ideal-feeds`, then
`tb_dco_ripple.py --source schematic --corners --variant ideal_feeds`); before = the
schematic of main 7e12c80 rerun the same way; "bias" = the pushing calibration with IREF from
the bias block's schematic (the default feed).  Knee: the swing knee of "The swing knee" above
(tt 0.744, ss 0.761, ff 0.675 Vpp); R03 under ripple is judged against -55 dBc here (the
brief's -50 dBc with the margin issue 11 asks).

| point | design | code (ideal) | K static (MHz/V) | worst spur (dBc) | at | K dyn 16.7 MHz sine (MHz/V / deg) | i_core (mA) | swing (Vpp) | swing - knee (Vpp) | code, K with the bias's IREF |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.08 V | before | 71 | -0.086 | -55.6 | sine 16.67 MHz | 2.20 / -41 | 3.159 | 1.115 | +0.371 | 70, 0.075 |
| tt 1.08 V | after | 74 | +0.042 | -58.3 | saw 16.67 MHz | 1.40 / -47 | 3.140 | 1.102 | +0.358 | 72, 0.059 |
| ss 1.08 V | before | 117 | +0.027 | -54.9 | sine 16.67 MHz | 2.39 / -14 | 3.334 | 1.075 | +0.314 | 116, 0.001 |
| ss 1.08 V | after | 120 | +0.058 | -56.5 | sine 4.17 MHz | 1.27 / -61 | 3.312 | 1.061 | +0.300 | 118, 0.085 |
| ff 1.08 V | before | 51 | -0.070 | -58.4 | saw 4.17 MHz | 0.74 / +15 | 2.823 | 1.038 | +0.363 | 49, 0.008 |
| ff 1.08 V | after | 54 | +0.023 | -59.1 | saw 4.17 MHz | 0.99 / +41 | 2.810 | 1.032 | +0.357 | 51, 0.081 |
| tt 1.2 V | before | 55 | +0.004 | -56.9 | saw 16.67 MHz | 1.57 / -4 | 3.125 | 1.100 | +0.356 | 52, 0.076 |
| tt 1.2 V | after | 56 | -0.028 | -57.3 | saw 16.67 MHz | 1.31 / +26 | 3.100 | 1.085 | +0.341 | 53, 0.107 |
| ss 1.2 V | before | 80 | -0.024 | -53.6 | sine 16.67 MHz | 2.77 / +44 | 3.237 | 1.046 | +0.285 | 78, 0.044 |
| ss 1.2 V | after | 84 | +0.087 | -58.0 | sine 16.67 MHz | 1.68 / +50 | 3.212 | 1.029 | +0.268 | 80, 0.072 |
| ff 1.2 V | before | 39 | +0.018 | -58.9 | saw 4.17 MHz | 1.02 / +40 | 2.795 | 1.019 | +0.344 | 37, 0.043 |
| ff 1.2 V | after | 41 | +0.067 | -59.1 | sine 16.67 MHz | 1.49 / +54 | 2.773 | 1.011 | +0.336 | 37, 0.019 |
| tt 1.32 V | before | 44 | +0.099 | -54.9 | sine 16.67 MHz | 2.39 / +19 | 3.165 | 1.109 | +0.365 | 40, 0.078 |
| tt 1.32 V | after | 44 | +0.018 | -55.7 | saw 16.67 MHz | 1.79 / +33 | 3.142 | 1.094 | +0.350 | 41, 0.007 |
| ss 1.32 V | before | 60 | +0.062 | -52.6 | sine 16.67 MHz | 3.11 / +47 | 3.267 | 1.052 | +0.291 | 57, 0.017 |
| ss 1.32 V | after | 61 | +0.049 | -57.1 | sine 16.67 MHz | 1.86 / +51 | 3.241 | 1.036 | +0.275 | 58, 0.034 |
| ff 1.32 V | before | 31 | +0.080 | -59.4 | saw 4.17 MHz | 0.99 / +33 | 2.841 | 1.029 | +0.354 | 26, 0.048 |
| ff 1.32 V | after | 30 | -0.002 | -59.5 | sine 16.67 MHz | 1.42 / +57 | 2.831 | 1.025 | +0.350 | 27, 0.027 |

Band (dco_band / dco_tuning, 1.055 V, IREF from the bias's schematic), before -> after:
f_low 4.2613 / 4.0633 / 4.4888 GHz (tt / ss / ff) unchanged; f_high (band bench) 5.4901 ->
5.4935, 5.2712 -> 5.2741, 5.7535 -> 5.7552 GHz; gap-free top (tuning) 5.4973 -> 5.4996,
5.2783 -> 5.2803, 5.7566 -> 5.7574 GHz; smallest coarse overlap 20.5-20.8 MHz both; band
swing 0.888 -> 0.873, 0.764 -> 0.750, 0.926 -> 0.913 Vpp; band current 3.333 -> 3.292,
3.302 -> 3.253, 3.026 -> 2.987 mA.  Static calibration with the bias's IREF: |K| <= 0.107
MHz/V at codes 27..118 (before 0.078 at 26..116); with the ideal stand-in |K| <= 0.087 at
codes 30..120 (before 0.099 at 31..117): ss 1.08 V sits one code above the 8..119 room asked.
Current <= 3.33 mA (R04 4 mA: >= 0.67 mA margin), swing >= 1.011 Vpp at the calibrated code
(D05 0.4), >= 0.268 Vpp above the knee (0.15 asked).
Worst under ripple: **-55.7 dBc at tt 1.32 V (sawtooth 16.67 MHz), before -52.6 dBc at ss 1.32 V
(sine 16.67 MHz)**; every corner and supply <= -55 dBc.  The ff points moved the other way
(16.67 MHz sine -62.6 -> -59.5 dBc at ff 1.32 V: the mirror neutralizer leads there, +57 deg);
the sawtooth at 16.67 MHz at tt (-55.7 / -57.3 / -58.3 dBc at 1.32 / 1.2 / 1.08 V) is the
limit now, as it was at tt 1.2 V before (-56.9 dBc): its 10 ps fall drives the neutralizer's
diode hard (more bias, 48 uA, took it to -56.7 dBc but moved the ss 1.08 V code to 122).

Which change moved what (K dynamic at 16.67 MHz sine, MHz/V / phase against the ripple, at
the three points that bounded the design; "fixed code" = the code of the before column, no
recalibration; otherwise each variant's own calibration, code in brackets; scratch netlist
variants of the schematic, run by the same bench decks):

| step | ss 1.32 V | ss 1.08 V | tt 1.08 V | note |
|---|---|---|---|---|
| before (codes 60 / 117 / 71) | 3.11 / +47 | 2.39 / -14 | 2.20 / -41 | worst -52.6 dBc (ss 1.32 V) |
| diagnosis: vt held static (fixed code) | 6.39 / +150 | 16.21 / +163 | 13.06 / +172 | the vt path carries 7.7 / 18.6 / 15.0 MHz/V, lagging 7-17 deg |
| diagnosis: CN's plate held static (fixed code) | 4.28 / -84 | 11.57 / -97 | 9.57 / -94 | the old neutralizer's path: 6.7 / 11.5 / 8.4 MHz/V at +71..+76 deg |
| diagnosis: ideal vt, no lag (fixed code) | 3.60 / +53 | 3.82 / +33 | 1.98 / -4 | with the old neutralizer the divider's lag helped at ss |
| diagnosis: voff decoupled by 20 pF (fixed code) | 2.51 / +42 | 2.24 / -17 | 2.24 / -80 | small; not kept |
| diagnosis: 0.5 pF vt-VSS, more lag (fixed code) | 0.40 / +1 | 5.50 / -121 | 5.49 / -108 | the lag grows with the code: no fixed pole fits both ends |
| diagnosis: old CN +20 fF (fixed code) | 5.26 / +55 | 5.04 / +34 | 3.05 / +21 | |
| tail 76 fingers, RU 42.5 um (2x units) | code 44, 0.78 MHz/V | code 44, 2.36 MHz/V | - | 2.05 mA, 0.57 Vpp: below the knee, the calibration walks away; rejected |
| tail 88 fingers, RU 56.7 um | code 44, 0.28 | code 127, 1.56 | - | 2.6-2.8 mA, 0.78-0.85 Vpp; out of reach at ss 1.08 V; rejected |
| mirror neutralizer, 6 uA in 2 um MN1/MN2, CN 0.24 pF | 2.11 / +40 (61) | 2.74 / -58 (123) | 2.16 / -43 (77) | |
| the same + compensated vt (2 / 4 pF) | 2.27 / +47 (60) | 1.85 / -26 (123) | 1.70 / -23 (77) | common in-phase ~+1.6 MHz/V: nb's 1.5 ns pole |
| 24 uA in 8 um MN1/MN2, MR5 return, CN 0.24 pF | 2.14 / +53 (61) | 1.09 / -42 (120) | 1.30 / -31 (74) | in-phase part halved |
| the same, CN 0.20 pF | 1.48 / +45 (61) | 1.75 / -83 (119) | 1.75 / -66 (74) | |
| **after: CN 0.22 pF (12.05 um)** | 1.80 / +50 (61) | 1.32 / -71 (119) | 1.46 / -52 (74) | full check below |
| after + MX4..6 4 / 8 / 16 um | 1.81 / +49 (61) | 1.21 / -61 (119) | 1.42 / -45 (74) | no gain; not kept |
| after + 48 uA neutralizer (MR4/MR5 4 / 4.4 um, MN1/MN2 16 um), CN 0.20 pF | 1.51 / +50 (62) | 1.68 / -85 (122) | - | tt 1.32 V saw 16.67 MHz 3.43 -> 3.05 MHz/V (-56.7 dBc), but code 122 at ss 1.08 V; not kept |
| that + MT 52 x 2 fingers | - | 3.86 / -93 (115) | - | more tail, more Cgd: -50.8 dBc; rejected |
| after + MR5 2.2 um (DC returned in full) | 1.75 / +39 (61) | 1.93 / -73 (118) | - | tt 1.32 V saw 16.67 MHz -55.1 dBc; not kept |

Reading it: the residual is the small difference of large terms (the vt path 8-19 MHz/V, the
neutralizer's 7-12 MHz/V, the core's own), so each change was judged at both ends of the code
range.  The mirror neutralizer took out the corner spread of the quadrature (ss 1.32 V from
3.11 to ~2.1 MHz/V); the compensated divider then took out the code-dependent lag, which the
old neutralizer had been leaning on; the neutralizer's own pole (nb) was the common in-phase
excess left, shortened by its bias.  Fewer tail fingers, the lead from the extracted view, did
not carry over to the schematic: with the units made stronger to keep their reach, their DC
steal took the core below its swing knee.

Monte Carlo at 1.08 V (mismatch, the dco_push_mc bench's seeds 12346..12350, 5 samples,
ideal IREF; `tb_dco_ripple.py --corners --variant ideal_feeds --parameter dco_push_mc`, each
sample's seed set again before its ripple transient):

| point | design | code (ideal) | K static (MHz/V) | worst spur (dBc) | at | K dyn 16.7 MHz sine (MHz/V / deg) | i_core (mA) | swing (Vpp) | swing - knee (Vpp) | code, K with the bias's IREF |
|---|---|---|---|---|---|---|---|---|---|---|
| mc12346 1.08 V | before | 74 | +0.007 | -57.5 | sine 16.67 MHz | 1.77 / -21 | 3.089 | 1.088 | +0.344 | - |
| mc12346 1.08 V | after | 77 | -0.010 | -60.3 | saw 4.17 MHz | 1.02 / -14 | 3.093 | 1.087 | +0.343 | - |
| mc12347 1.08 V | before | 68 | -0.062 | -54.1 | sine 16.67 MHz | 2.64 / -36 | 3.229 | 1.145 | +0.401 | - |
| mc12347 1.08 V | after | 77 | -0.077 | -58.4 | saw 8.33 MHz | 0.71 / -2 | 3.098 | 1.089 | +0.345 | - |
| mc12348 1.08 V | before | 77 | -0.047 | -60.5 | sine 16.67 MHz | 1.26 / -12 | 3.107 | 1.097 | +0.353 | - |
| mc12348 1.08 V | after | 79 | -0.081 | -58.3 | saw 8.33 MHz | 0.64 / -18 | 3.099 | 1.093 | +0.349 | - |
| mc12349 1.08 V | before | 71 | -0.129 | -57.6 | sine 16.67 MHz | 1.76 / -33 | 3.089 | 1.087 | +0.343 | - |
| mc12349 1.08 V | after | 66 | -0.115 | -51.7 | sine 4.17 MHz | 3.30 / -68 | 3.234 | 1.138 | +0.394 | - |
| mc12350 1.08 V | before | 72 | +0.141 | -53.0 | sine 16.67 MHz | 2.98 / -34 | 3.179 | 1.122 | +0.378 | - |
| mc12350 1.08 V | after | 71 | +0.090 | -54.3 | sine 16.67 MHz | 2.58 / -74 | 3.177 | 1.114 | +0.370 | - |

The two columns are not the same five chips: the new devices shift ngspice's draws, so a seed
names another sample in each netlist (compare the currents).  Over 5 samples: worst -51.7 dBc
after (mc12349, sine 4.17 MHz, K dyn growing with the ripple frequency, 3.30 MHz/V at
16.67 MHz, -68 deg) against -53.0 dBc before (mc12350); both designs leave their worst spur at
the samples with the most core current (3.18-3.23 mA against 3.09-3.10): the dynamic residual
rises steeply with the tail current at 1.08 V (a hypothesis, not measured directly: MT nears the edge of saturation
with e ~0.3 V up, and its gate-drain capacitance grows, which a fixed CN cannot
follow.  Measured on that sample (after): MT 49 x 2 fingers instead of 50 (-1.6 % current)
took it from 3.30 to 2.19 MHz/V (-55.7 dBc at 16.67 MHz sine, recalibrated at code 68), and
ss 1.08 V to 0.56 MHz/V, but moved the ss 1.08 V code to 124: the tail's headroom and the
code's reach pull the tail current in opposite directions.
CN 12.6 um (+10 %) on the same sample at its code 66: 3.30 -> 2.79 MHz/V at 16.67 MHz, 0.87 ->
0.67 at 4.17 MHz: it is under-neutralized there, over-neutralized at ss/ff 1.32 V (+50..+57 deg).

Still short (issue 11, tail part):
- **Layout not following.**  layout/dco_layout.py still draws MD 4 um + MN with RN/CN on gn;
  the schematic now has MD 8 um (2 fingers), MN1/MN2, MR4/MR5 (pmos: NWell and tap), CN 12.05
  um into nb, and CA1/CA2 (36.5 and 51.6 um cmim) on vt: LVS fails until the layout follows,
  and CA1/CA2 need about 55 x 95 um of new floor.  Not drawn (the schematic converged at
  07:00 and the Monte Carlo, run next, showed the margin is not yet there).
- **Monte Carlo**: 5 samples at 1.08 V give -51.7 dBc worst (-55 asked; R03's -50 dBc met):
  the dynamic residual's dependence on the tail current at 1.08 V (above) is the next step
  (tail headroom: fewer tail fingers with the units' reach kept by a steeper vt, not by a
  larger DC steal; or a neutralizer that follows MT's actual gate-drain capacitance).
- **Margins**: -55.7 dBc at tt 1.32 V (sawtooth 16.67 MHz) is 0.7 dB under -55; ss 1.08 V
  calibrates at code 120 with the ideal IREF (118 with the bias's), one code past 119.
- Extracted view, the RIPPLE tables above (bias-fed and pex) and spec/open.yaml not rerun
  for this schematic.
<!-- ISSUE11-TAIL END -->

## Verilog-A model

`model/dco.va`, module `dco`, ports `VDD VSS IREF OUTP OUTN C0..C3 F0..F4 R0..R6`: the block's
name and the block's 21 ports in the order of block.yaml, the symbol, the LEF and the `.subckt`
line (bospur.ports holds the five to each other in every sign-off: verdict `ports`).  Until
issue 30 it was `dco_va` with 20 ports and no IREF, so it could not stand where the block goes
and ignored the reference.  The model (behavioural, outside the signed-off block):

- IREF is the tail mirror's diode: the pin sinks ((V - vir0)/kvir)^2, 0.40 V at 97 uA as the
  schematic's IREF node (fit over the sweep: 0.34-0.44 V).  The core current is
  g(VDD, code) IREF + h(VDD, code): the mirror (nominally 50:1) less the replication network's
  share of the diode current, both moved by the supply and the code.
- The frequency is the bank (1/f^2 linear in the words), the static pushing K(code, VDD)
  integrated from 1.2 V, and the core current's own pull Phi(i_core, band) - Phi(i_core at the
  bias's reference line): zero with the reference the pushing was measured with, the bias
  block's (whose line, i0 (1 + sens dv + sens2 dv^2), the bias model states), so the pair of
  models reproduces the benches; fed another IREF, f and the current move as the block's do.
- The pushing K(code, VDD) is a table of the block's own K (`model/push_grid.yaml`, measured on
  the schematic at tt with the bias schematic feeding IREF, words 7/15, two 50 ns transients at
  V0 -/+ 25 mV per point at a fixed 2 ps step, K over 25-50 ns): every 8th replication code
  and 127 at 1.055, 1.08, 1.2 and 1.32 V, every 4th below 64 at 1.32 V (K crosses zero there
  fastest), every 16th at 1.14 and 1.26 V; 94 points.  The model is linear in the code between
  grid codes and in the supply between nodes (flat beyond 1.055 and 1.32 V), its node values
  solved so that its mean over each node's +-25 mV, the block's central difference, is the
  node's K.  `fit_model.py --grid` measures it (218 transients with 15 points off the grid,
  ~145 CPU-minutes: `make signoff` remeasures it and fails on a stale table), `--write` puts it
  between the FIT markers and writes the interpolation between the PUSHING markers.  Until
  issue 35 the pushing was a 2x2 polynomial in code and VDD fitted to the calibration traces,
  which cluster near the calibrated codes: away from them it made a second, false null near
  code 115 at 1.32 V (K of the wrong sense at code 127) and 0.65 of the block's K at 1.08 V
  code 0, and the check, |K| at the calibrated codes only, passed it, and passed every
  coefficient doubled.
- Swing from the core current and the band; operating-point values `@<inst>[freq]`, `[iref]`,
  `[icore]`, `[swing]`, `[kpush]` (the table's K at the supply and code) (ngspice).

`fit_model.py --check` (the model stage of every sign-off, `make test` included) holds the
model's signed K (30 % with the block's sign, or 0.25 MHz/V where the block's |K| is under
1 MHz/V: c-model-pushing's tolerance; the model fed by the bias model, K from the operating
point's frequency at V0 -/+ 25 mV) to every point of the grid, to the 15 points off it, and to
every calibration measurement of the build (the codes the search tried at 1.08, 1.2, 1.32 V),
and the grid, interpolated as the model interpolates it, to those measurements, so a table the
block has moved away from fails in CI; the pushing table doubled, halved or reversed fails
(tests/test_dco_model.py), as does the handed case c-model-pushing's doubling
(tests/test_handed_cases.py).  The grid is not the calibration bench: at the 11 codes the
build's calibration (5 ps, 24-30 ns, reltol 1e-3) measured on 2026-12-18 the grid's K differs
from it by 0.003 to 0.40 MHz/V (1.32 V code 0: -18.32 against -17.92; in share, worst 3.8 % at
1.32 V code 84, 6.20 against 6.44), the bench's own step and window.

<!-- MODEL-PUSHING-RECORD BEGIN history -->
**Record, not the block's current figures (the DCO model's pushing before and after issue 35's table, model/fit_model.py on the schematic of 2026-12-18 (commit f7b12c8)).**

K in MHz/V at tt, the models' from ngspice operating points at V0 -/+ 25 mV (the bias model
feeding the DCO model); block: the schematic with the bias schematic (c-model-pushing's points,
and the grid's points off the grid).  Landed: the 2x2 polynomial; table: issue 35's.

| point | block | landed | table |
|---|---|---|---|
| 1.2 V code 0 / 45 / 127 | -12.447 / -0.074 / +24.013 | -13.049 / -0.059 / +24.593 | -12.446 / -0.070 / +24.013 |
| 1.08 V code 0 / 64 / 127 | -5.820 / +1.367 / +35.360 | -3.767 / +1.535 / +33.893 | -5.820 / +1.367 / +35.359 |
| 1.32 V code 0 / 64 / 96 | -18.316 / +5.904 / +5.771 | -18.357 / +6.355 / +5.244 | -18.316 / +5.905 / +5.771 |
| 1.32 V code 112 / 127 | +5.305 / +5.312 | +1.322 / -4.394 | +5.304 / +5.311 |
| off the grid: 1.055 V code 60, 1.32 V code 38 | -0.649 / +0.665 | -0.747 / +0.647 | -0.586 / +0.646 |
| off the grid: 1.23 V code 96 / 127 | +12.692 / +17.018 | +13.629 / +19.192 | +12.633 / +17.115 |
| off the grid: 1.29 V code 96 / 127 | +7.765 / +6.911 | +8.689 / +4.699 | +7.760 / +7.269 |

The grid reproduces the handed case's points within 0.001 MHz/V (the same method on the same
netlist).  Over the 15 points off the grid the table is within 5.2 % (1.29 V code 127) or
0.063 MHz/V (1.055 V code 60); a polynomial in the supply through the four R02 nodes alone,
tried first, was 33 % off at 1.26 V code 127 (13.3 against 10.8), hence the nodes at 1.14 and
1.26 V.  The check on the landed model: 8 grid points off (1.32 V codes 104-127, 1.08 V code 0,
1.055 V codes 0 and 8) and 1.29 V code 127 off the grid, while its 11 calibration measurements
all passed; the table with every value doubled: 115 points off.
<!-- MODEL-PUSHING-RECORD END -->

<!-- MODEL-SWEEP-RECORD BEGIN history -->
**Record, not the block's current figures (the IREF sweep the DCO model was fitted to, model/fit_model.py --sweep on the schematic of 2026-12-17 (commit 14b0510)).**

The IREF sweep (`model/fit_model.py --sweep`, the schematic at tt with an ideal reference in place
of the bias, the pushing bench's words 7/15, 5 ps step; 51 points, ~3.3 CPU-minutes): block /
model, IREF as a fraction of the 96.68 uA the bias delivers at 1.2 V.

| point | IREF x0.8 | x0.95 | x1 | x1.05 | x1.2 |
|---|---|---|---|---|---|
| 1.2 V, code 64: core current (mA) | 2.286 / 2.256 | 2.915 / 2.914 | 3.143 / 3.134 | 3.368 / 3.353 | 4.029 / 4.011 |
| 1.2 V, code 64: f move (MHz, f = 4.851 GHz at x1) | +2.2 / +2.9 | +1.2 / +1.7 | 0 | -2.8 / -2.8 | -21.0 / -20.2 |
| 1.08 V, code 64: core current (mA) | 2.338 / 2.361 | 2.965 / 2.997 | 3.187 / 3.209 | 3.405 / 3.421 | 4.049 / 4.057 |
| 1.32 V, code 64: core current (mA) | 2.206 / 2.150 | 2.826 / 2.831 | 3.058 / 3.058 | 3.292 / 3.285 | 3.970 / 3.966 |
| band top (words 0/31, 5.586 GHz): f move (MHz) | +16.1 / +12.1 | - | 0 | - | -47.3 / -41.8 |
| band bottom (words 15/0, 4.271 GHz): f move (MHz) | -0.7 / -4.4 | - | 0 | - | -5.1 / -3.1 |

The core current follows IREF at 42-53 mA per mA (the local slope over the supplies and codes;
the mirror's 50:1 less the replication's share); the frequency is flat below the reference and
falls above it (the HBTs' capacitance at large swing): -0.09 to -0.91 MHz/uA at the reference
over the supplies and codes at the pushing words (+-5 % secants), and -1.6 MHz/uA at the band's
top over +-20 %.  The model's pull is one function of the
core current and the band: within 1.2 MHz of the block at the pushing words at +-5 % and +-20 %,
4-6 MHz off at the band's ends at +-20 %.
<!-- MODEL-SWEEP-RECORD END -->

<!-- MODEL-CHECK-RECORD BEGIN history -->
**Record, not the block's current figures (fit_model.py --check on the landed fit of 2026-12-17 (commit 14b0510), before issue 27 moved the schematic's pushing window and its calibrated codes; make test prints the check's present figures on every build, the `dco model:` lines of its log).**

`fit_model.py --check` (the model stage of every sign-off, `make test` included) instances the
bias model feeding the DCO model by position in the blocks' port order and holds them to the
block at tt; the figures of the landed fit (bench figures from the schematic benches):

| quantity | model | block | limit |
|---|---|---|---|
| frequency, 26 points (every third staircase step, every calibration measurement) | worst +0.062 % | - | 0.3 % |
| \|K\| at the calibrated code, 1.08 / 1.2 / 1.32 V (MHz/V) | 0.143 / 0.059 / 0.037 | 0.156 / 0.082 / 0.050 | +-0.25 |
| core current, 1.08 / 1.2 / 1.32 V (mA) | 3.165 / 3.145 / 3.204 | 3.144 / 3.145 / 3.199 | 3 % |
| IREF from the bias, 1.08 / 1.2 / 1.32 V (uA) | 96.13 / 96.70 / 97.11 | 96.18 / 96.68 / 97.08 | 2 % |
| transient at 1.2 V: oscillation against the operating point | 4.8538 GHz | 4.8539 GHz | 0.02 % |
| swing at 1.2 V (Vpp) | 1.130 | 1.135 | 10 % |
| ideal IREF x0.85 / x1.15: f move (MHz; the schematic run in the check) | +2.97 / -12.26 | +1.90 / -13.10 | +-3 MHz |
| ideal IREF x0.85 / x1 / x1.15: core current (mA) | 2.503 / 3.144 / 3.784 | 2.505 / 3.145 / 3.792 | 3 % |
<!-- MODEL-CHECK-RECORD END -->

What the model does not yet match (measured once, not in CI): with a fixed IREF (the bench's
current at each point held constant; the schematic at 3 ps, 25 mV either side) the block's K at
the calibrated codes is +1.73 / +1.37 / +1.32 MHz/V at 1.08 / 1.2 / 1.32 V, the model's +2.40 /
+1.77 / +1.37: the reference's share of the pushing (-1.4..-1.9 MHz/V in the block) is too large
in the model at the low supply.  The model's local pull at the reference is the block's within
10 %; the rest is the reference's slope near 1.08 V, 5.4 uA/V in the bias model (its quadratic
through the bias bench's 1.055 V point, where that bench's 0.65 V output is near compliance)
against about 4.0 uA/V that the block's own K implies.  Measuring the IREF the bias delivers at
V0 +- 25 mV in the pushing bench would settle it.

## Rerun

`make signoff BLOCK=dco` (every view, 40 MC samples, post-layout benches,
the reduction check, LEF, model check, ripple transient at tt and at every
corner, this page; it ends with the spec check of the block's rows, which
fails on any failing figure not listed in spec/open.yaml);
`make test` runs the short form.  `swing_knee.py` reruns the swing-knee section (about 3.2
core-hours, two runs at once).  `ripple_variant.py` reruns one ripple
point on the extracted netlist with a change applied (the diagnosis above).  Model: `model/dco.va` (OpenVAF), parameters fitted by
`model/fit_model.py --write` from the tt tables and the IREF sweep (`--sweep`, run by `--write` when
missing), checked by `--check` (section "Verilog-A model").

The figures below: FIGURES from a `make test` build (the short form), which CI regenerates and
compares on every landing; FIGURES-SIGNOFF from a `make signoff` build (the full form), held to
the sources it was measured on (bospur/datasheet.py).  `python -m bospur.datasheet --block dco`
rewrites the section of the build's form from build/.

<!-- FIGURES BEGIN form=short -->
Generated by `python -m bospur.datasheet --block dco` from a `make test` build: the short form (every corner; the supplies and Monte Carlo samples of block.yaml `short`, as `where` counts them).  CI regenerates it from its own build and fails on any difference (worst and margin within one least count of the unit, everything else exactly).  The full form of `make signoff` is the section FIGURES-SIGNOFF.

| row | netlist | quantity | brief | limit | worst | where | margin | verdict |
|---|---|---|---|---|---|---|---|---|
| R01 | schematic | f_low | 4.5 | <= 4.5 GHz | 4.403 | ff 1.055V (n=12, short) | +0.097 | PASS |
| R01 | pex | f_low | 4.5 | <= 4.5 GHz | 4.260 | ff 1.055V (n=6, short) | +0.240 | PASS |
| R01 | schematic | f_high | 5.1 | >= 5.1 GHz | 5.596 | ss 1.055V (n=12, short) | +0.496 | PASS |
| R01 | pex | f_high | 5.1 | >= 5.1 GHz | 5.176 | ss 1.055V (n=6, short) | +0.076 | PASS |
| R02 | schematic | kpush | 2 | <= 1 MHz/V | 0.10 | mc 1.055V seed 12349 (n=15, short) | +0.90 | PASS |
| R02 | pex | kpush | 2 | <= 1 MHz/V | 0.55 | ss 1.08V (n=3, short) | +0.45 | PASS |
| R03 | schematic | spur_5mhz | -50 | <= -50 dBc | -71.62 | mc 1.055V seed 12349 (n=15, short) | +21.62 | PASS |
| R03 | pex | spur_5mhz | -50 | <= -50 dBc | -57.16 | ss 1.08V (n=3, short) | +7.16 | PASS |
| R03 | schematic | spur_ripple | -50 | <= -50 dBc | -48.36 | ss 1.32V sine 16.67MHz (n=9, short) | -1.64 | OPEN |
| R03 | pex | spur_ripple | -50 | <= -50 dBc | - | make signoff only; not run here | - | signoff only |
| R04 | schematic | i_core | 4 | <= 4 mA | 3.345 | mc 1.055V seed 12349 (n=27, short) | +0.655 | PASS |
| R04 | pex | i_core | 4 | <= 4 mA | 3.329 | ss 1.08V (n=9, short) | +0.671 | PASS |
| D05 | schematic | swing_diff | (derived) | >= 0.4 Vpp | 0.739 | ss 1.055V (n=33, short) | +0.339 | PASS |
| D05 | pex | swing_diff | (derived) | >= 0.4 Vpp | 0.626 | ss 1.055V (n=9, short) | +0.226 | PASS |

Layout: DRC 0 violations (kit deck, full: 37 tables, extra rules, antenna, no density); LVS match; outline 215.64 x 642.27 um; area 138499 um^2; devices 102 cap_cmim, 1 inductor3, 5 npn13G2, 219 rhigh, 4 rppd, 248 sg13_lv_nmos, 11 sg13_lv_pmos; extraction kpex 2.5D RC: 4245 R and 4143 C; audit clean (every kit device live).

![dco figures](datasheet.png)
![dco_tuning](dco_tuning.png)
![dco_pushing](dco_pushing.png)
<!-- FIGURES END -->

<!-- FIGURES-SIGNOFF BEGIN -->
<!-- FIGURES-SIGNOFF END -->
