* tiny: an extracted view as bospur.pex.wrap writes it (kpex names: a net with two labels CT|VDD,
* an unlabelled net \$7, a capacitor plate port PLATE_MINUS strapped into the OUT network,
* the HBT back on its stub ports)
.options klu
.SUBCKT tiny_pex VDD VSS IN OUT PLATE_MINUS Q1_C Q1_B Q1_E
X$1 OUT.P0.nSD \$7.P1.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=4e-06 l=5e-07 m=2
X$2 OUT.$1.Metal5 VSS.$2.Metal5 cap_cmim w=1e-05 l=1e-05 m=2
X$3 CT|VDD.$3.Metal1 \$7 VSS rppd w=5e-07 l=2e-05 b=0 ps=0 m=1
X$4 \$7 IN.P0.GatPoly VSS VSS sg13_lv_nmos w=1e-06 l=1e-06 m=1
Rred_1 OUT OUT.P0.nSD 1.2
Rred_2 OUT OUT.$1.Metal5 0.4
Rred_3 OUT.$1.Metal5 PLATE_MINUS 2.3
Rred_4 PLATE_MINUS Q1_C 3.1
Rred_5 VSS VSS.P0.nSD 0.3
Rred_6 VSS VSS.$2.Metal5 0.2
Rred_7 VDD CT|VDD.$3.Metal1 0.5
Rred_8 CT|VDD CT|VDD.$3.Metal1 0.7
Rred_9 IN IN.P0.GatPoly 12.0
Rred_10 IN Q1_B 3.0
Rred_11 \$7 \$7.P1.GatPoly 55.5
Rred_12 e Q1_E 0.6
Cred_1 OUT VSS 1.5f
Cred_2 OUT.$1.Metal5 \$7 0.25f
Cred_3 PLATE_MINUS VSS.$2.Metal5 0.8f
Cred_4 CT|VDD VSS 2.0f
Cred_5 \$7.P1.GatPoly IN 0.05f
Clump_1 IN Q1_E 0.003f
.ENDS tiny_pex

.subckt tiny VDD VSS IN OUT
Xpex VDD VSS IN OUT PLATE_MINUS Q1_C Q1_B Q1_E tiny_pex
XC1 Q1_C PLATE_MINUS cap_cmim w=10u l=10u m=1
XQ1 Q1_C Q1_B Q1_E VSS npn13G2 Nx=1
.ends tiny
