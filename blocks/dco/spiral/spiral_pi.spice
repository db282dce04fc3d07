* spiral_pi: lumped model of the DCO tank spiral (kit PCell inductor3,
*   w=11.6u s=2.1u d=105.0u nr_r=2, TopMetal2 winding, centre tap CT)
* Written by blocks/dco/spiral/spiral_model.py -- do not edit; the values and
* their reasons are in blocks/dco/spiral/README.md.  Stated-assumption model
* (no EM solver): ideal L, K, R, C; the substrate branch is its narrow-band
* equivalent at 4.8 GHz (valid 4.5-5.1 GHz).
* Pins: P, M = spiral ends (kit LA, LB); CT = centre tap (kit LC);
*       B = substrate (kit sub terminal; tie to the substrate/VSS net).
* L_diff(P-M, CT grounded) = 2*Lh*(1+k) = 0.9024 nH
.subckt spiral_pi P M CT B
L1 P n1 2.86935e-10
R1 n1 CT 1.27954e+00
L2 CT n2 2.86935e-10
R2 n2 M 1.27954e+00
K12 L1 L2 0.5726
* inter-winding (turn-to-turn sidewall + crossover, energy weight 1/4)
CPM P M 2.59564e-15
* leads under the outer turn at the centre tap
CPCT P CT 1.74458e-15
CMCT M CT 1.74458e-15
* winding to substrate: oxide + substrate, energy-weighted (1/6, 1/6, 2/3)
CPB P B 7.74938e-15
RPB P B 1.72808e+04
CMB M B 7.74938e-15
RMB M B 1.72808e+04
CCTB CT B 3.09975e-14
RCTB CT B 4.32021e+03
.ends spiral_pi
