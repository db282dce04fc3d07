# DCO tank spiral (`blocks/dco/spiral`)

A differential 0.9 nH spiral with a centre tap, for the cross-coupled npn core of
the DCO. It is the kit PCell **`inductor3`** (SG13_dev) with
**w = 11.6 um, s = 2.1 um, d = 105 um, nr_r = 2**, blockqrc = true, subE = false.
That gives a symmetric octagonal winding on TopMetal2 (outer size 155.6 um), with
TopMetal1 for the crossover and the two leads.

No EM solver is installed. The spiral is simulated with our own lumped model, whose
values are computed from the drawn geometry and the kit's process data. This is the
project's one allowed model built on stated assumptions.

| file | what |
|---|---|
| `spiral_model.py` | the calculation; prints L, R, Q, C and writes `spiral_pi.spice` (`--scan`: Q against width; `--check`: ngspice AC of the subcircuit) |
| `spiral_pi.spice` | `.subckt spiral_pi P M CT B`, written by the script (do not edit) |
| `spiral_pi.sym` | xschem symbol: X line to `spiral_pi` for simulation, the kit `inductor3` line for LVS |
| `spiral_layout.py` | `draw_spiral(layout, cell, x, y, nets=..., rot=..., pex_stub=...)`; standalone cell `spiral`; `--check` runs DRC, LVS and the planted fault |

## Why inductor3 with two turns and w = 11.6 um

- **Centre tap.** `inductor3` is the kit's symmetric spiral with a tap (LC) at the
  midpoint of the winding. The tap goes to VDD and feeds the core. LVS checks it as a
  3-terminal device plus the substrate.
- **Two turns.** Two turns reach 0.9 nH with one crossover. The kit's minimum inner
  diameter (`inductor_minD`) is what limits the width.
- **Width.** `spiral_model.py --scan` re-solves d for 0.9 nH at each width:

  | w (um) | d (um) | PCell d_min | L (nH) | Q at 4.8 GHz |
  |---|---|---|---|---|
  | 8 | 101 | 75.3 | 0.90 | 7.9 |
  | 10 | 103 | 91.8 | 0.90 | 9.5 |
  | 11 | 104 | 100.0 | 0.90 | 10.1 |
  | 12 | (109) | 108.3 | 0.94 | (11.1) |
  | 14 | (125) | 124.8 | 1.07 | (13.0) |

  Wider strips lower R. However, the PCell silently raises d to d_min, and above
  w ≈ 11.6 um that minimum makes L exceed 0.9 nH. So **w = 11.6 um with d = 105 um
  (d_min = 104.98) is the widest width, and so the best Q, at 0.9 nH.** Both the
  model and `draw_spiral` refuse a d below d_min. `draw_spiral` also checks that the
  TopMetal2 extent the PCell drew equals the outer size the model uses.
- s = 2.1 um is the PCell's minimum spacing (the kit rule TM2.b is 2.0 um).

## Values (f0 = 4.8 GHz) and their reasons

Kit data is read at run time from `libs.tech/parasitics/itf/sg13g2_typ.itf`:

- TopMetal2: 3.0 um thick, 0.011 ohm/sq.
- TopMetal1: 2.0 um thick, 0.018 ohm/sq.
- TopVia2: 1.1 ohm per cut.
- Dielectric: eps 4.1.
- Heights: TopMetal2 sits 11.63 um above the silicon, or 11.42 um oxide-equivalent once
  the nitride and trench layers are counted by their eps. TopMetal1 sits 6.83 um up.
  kpex's stack file and the xsect script give 11.23 um, measured from the top of the
  field oxide.

| element | value | reason |
|---|---|---|
| L_diff (P–M, CT at AC ground) | **0.902 nH** | Current-sheet formula (Mohan et al., JSSC 1999, octagon: c1..c4 = 1.07, 2.29, 0, 0.19) gives 0.867 nH for n = 2, din = 105, dout = 155.6 um. The two 49.5 um TopMetal1 leads add 0.035 nH (Grover: self minus mutual of a parallel pair). Cross-checks: modified Wheeler 0.872 nH; Neumann filament sum over the two octagons 0.815 nH (4 filaments per strip; rises as filaments are refined). |
| k (P–CT half to CT–M half) | **0.573** | From the filament sum. Half A is the inner turn x<0 plus the outer turn x>0, as the PCell connects them. Each half is Lh = L_diff / (2(1+k)) = 0.287 nH. |
| R series (P–M) | **2.56 ohm** | Strip lengths: TopMetal2 832.6 um, TopMetal1 130.0 um (leads and crossover), four 5×5 TopVia2 arrays. DC value 1.17 ohm. Skin effect uses Yue & Wong's single-sided form R = ρl / (wδ(1−e^(−t/δ))). At 4.8 GHz δ = 1.32 um in TopMetal2, factor 2.53 (TopMetal1: 1.90). The one-sided skin depth is conservative and stands in for the current crowding that is not modelled. R is fixed at its 4.8 GHz value: it is 2.51 ohm at 4.5 GHz and 2.61 ohm at 5.1 GHz. |
| C to substrate, total | 81.3 fF (oxide) | Sakurai–Tamaru strip-over-ground per unit length, at the oxide-equivalent heights. The fringe term is halved because one edge of each turn faces the other turn 2.1 um away. |
| substrate | σ = 2 S/m, eps_r 11.9, 30 um deep | **Assumption.** σ is the SG13G2 substrate value in IHP's openEMS stack-up files; this kit copy does not carry it. The PCell puts a PWell block under the spiral, so the bulk value applies. The depth is the PCell's 30 um keep-out, where the substrate tie ring goes. The branch C_ox + (R_si ∥ C_si) is reduced to a parallel G and C at 4.8 GHz: 46.5 fF and 347 uS in total. |
| Cs at P and at M (to B) | **7.75 fF ∥ 17.3 kohm** | Energy weight 1/6 of the total. The voltage falls linearly along each half, from ±V at the end to 0 at the tap, and the integral of x² over the half is 1/3 of that half. |
| C at CT (to B) | 31.0 fF ∥ 4.32 kohm | The remaining 2/3 of the total. CT sits at AC ground, so this does not affect the differential mode. |
| C_PM (inter-winding) | **2.60 fF** | Sidewall capacitance between the two turns along their shared run (3 um thick, 2.1 um gap). The gap permittivity comes from the conformal passivation on the sidewalls, 0.3 um oxide plus 0.3 um nitride each side, with air in the rest (kpex stack). The TopMetal1/TopMetal2 crossover overlap is w² over the 2.8 um TopVia2 height. In this symmetric two-turn spiral every adjacent pair sees half the P–M voltage, so both terms take an energy weight of 1/4. |
| C_P,CT and C_M,CT | 1.74 fF each | Each TopMetal1 lead passes under the outer turn next to the tap: w² overlap over 2.8 um. |

Result of `spiral_model.py --check`. The ngspice AC of `spiral_pi.spice` agrees with
the Python nodal solve to within 0.1 %:

| f | L_eff | R_eff | Q (conductor only) | Q (model) |
|---|---|---|---|---|
| 4.5 GHz | 0.907 nH | 2.61 ohm | 10.2 | **9.8** |
| 4.8 GHz | 0.908 nH | 2.61 ohm | 10.6 | **10.5** |
| 5.1 GHz | 0.908 nH | 2.62 ohm | 11.1 | **11.1** |

- Self-resonance (P–M, CT grounded): 62 GHz.
- Substrate loss is small, under 1 % of 1/Q. The conductor dominates.
- The spiral adds about 8 fF + 2.6 fF + 1.7 fF to each side of the tank, which needs
  about 1.2 pF differential at 4.8 GHz.

Not modelled:

- **Current crowding and eddy currents in the inner turn.** These are the largest
  uncertainty; they lower the real Q. The one-sided skin factor is the margin against
  them.
- The CT lead's own R and L. They only carry common-mode and supply current.
- Coupling to wiring outside the 30 um keep-out.

## Symbol (`spiral_pi.sym`, type primitive, `name=L1`)

    format     = "X@name @@P @@M @@CT @@B spiral_pi"
    lvs_format = "L@name @@P @@CT @@M @@B inductor3 w=11.6u s=2.1u d=105.0u nr_r=2 m=1"

Netlisted with `bospur.xschem.netlist` (this is checked by `spiral_layout.py --check`):

- simulation: `XL1 P M CT sub spiral_pi`
- LVS: `LL1 P CT M sub inductor3 w=11.6u s=2.1u d=105.0u nr_r=2 m=1`

The terminal order LA, LC, LB, sub is the order of the kit's `inductor3.sym`, and the
extractor sorts the ports the same way. A simulation bench must
`.include .../blocks/dco/spiral/spiral_pi.spice`. Connect **B to the substrate (VSS)
net**: in the layout, the kit LVS ties the device's sub terminal to the substrate
under the spiral.

## Layout

`draw_spiral(layout, cell, x, y, nets={"P": ..., "M": ..., "CT": ...}, rot=0)` places
the PCell with the lead ends centred on (x, y), pointing down. It labels the nets on
TopMetal1.text (P, M) and TopMetal2.text (CT) and returns the pin boxes.

The standalone cell `spiral` spans (-107.82, -1.00; 107.82, 215.64) um; the IND
keep-out octagon is 215.6 um across. Pins:

| pin | kit name | layer | box (um) |
|---|---|---|---|
| P | LA | TopMetal1 | (-19.5, -1; -7.9, 1) |
| M | LB | TopMetal1 | (7.9, -1; 19.5, 1) |
| CT | LC | TopMetal2 | (-5.8, -1; 5.8, 1) |

To connect, continue each lead downwards on its own layer. Nothing else may enter the
IND octagon.

`spiral_layout.py --check` results:

- **DRC**: the kit's full deck with `--no_density` finds zero violations on `spiral`.
- **LVS**: `spiral` is a **match** against a one-line CDL and against the xschem LVS
  netlist. The extracted device line is `L$1 P CT M $1 inductor3 w=11.6u s=2.097u
  d=105.026u nr_r=2`.
- **Size checks**: the kit compares w, s and d with 5 % tolerance (`custom_devices.lvs`),
  and nr_r must match. w + 1 um, d = 111u, s = 2.3u and nr_r = 3 all fail LVS.
  w = 12.1u (+4.3 %) still matches because it is inside the kit's 5 % tolerance.
- **Planted fault `tm_spacing`**: a TopMetal2 stub 1.5 um from the outer turn's right
  flat side makes DRC fail on **TM2.b** (2 markers).
- **Continuity**: the kit merges TopMetal1/2 under the inductor marker, so with every
  TopVia2 cut deleted (planted fault `vias_cut`, 100 cuts; the DCO's `spiral_vias_cut`) its
  DRC is still 0 and its LVS still matches (measured on the DCO). The layout rule
  `spiral_continuity` (`bospur/layout_rules.py`, run in the DCO's layout sign-off) proves
  from the PCell's own drawn shapes that LA reaches LB and LC the winding; it fails that fault
  with "LA and LB not connected", and each single break of the winding
  (`tests/cases/spiral_continuity/edits.yaml`). It proves continuity only: one cut left in a
  via group passes it.

## klayout-pex

kpex 0.6.12 cannot extract a layout that contains the kit inductor. Its LVS step
extracts the `inductor3` device, but the SPICE writer stops with
`device model mappings ... missing ... inductor3 (1 devices): no mapping` (exit 1).
It writes only the CSV, and `--blackbox true` does not change this.

Inside the IND area the PCell's NoRCX marker blocks extraction anyway. Only about 1 fF
on the lead stubs outside the marker was reported, so nothing of the spiral would be
double-counted.

For a block's extraction view, call `draw_spiral(..., pex_stub=True)`. This draws only
the three pin rectangles, and kpex then runs (checked). Then put `spiral_pi` back on
the labelled nets in the extracted netlist.
