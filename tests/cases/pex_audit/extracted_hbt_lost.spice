* CASE (must fail the audit): the stubbed HBT Q1 was not put back
* tiny: an extracted view as bospur.pex.wrap writes it: fingers split, caps kept as cap_cmim,
* wiring R on every net, the HBT back on its stub ports
.SUBCKT tiny_pex VDD VSS IN OUT Q1_C Q1_B Q1_E
X$1 OUT.P0.nSD IN.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=4e-06 l=5e-07 m=2
X$2 OUT.$1.Metal5 VSS.$2.Metal5 cap_cmim w=1e-05 l=1e-05 m=2
X$3 VDD.$3.Metal1 OUT.$4.Metal1 VSS rppd w=5e-07 l=2e-05 b=0 ps=0 m=1
Rext_1 OUT OUT.P0.nSD 1.2
Rext_2 OUT OUT.$1.Metal5 0.4
Rext_3 OUT OUT.$4.Metal1 0.8
Rext_4 VSS VSS.P0.nSD 0.3
Rext_5 VSS VSS.$2.Metal5 0.2
Rext_6 VDD VDD.$3.Metal1 0.5
Rext_7 VDD Q1_C 0.9
Rext_8 IN IN.P0.GatPoly 12.0
Rext_9 IN Q1_B 3.0
Rext_10 e Q1_E 0.6
Cext_1 OUT VSS 1.5f
.ENDS tiny_pex

.subckt tiny VDD VSS IN OUT
Xpex VDD VSS IN OUT Q1_C Q1_B Q1_E tiny_pex
.ends tiny
