** a small block as xschem writes it for simulation: one of each kind of kit device
.subckt tiny VDD VSS IN OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
XC1 OUT VSS cap_cmim w=10u l=10u m=2
XR1 VDD OUT VSS rppd w=0.5u l=20u m=1 b=0
XQ1 VDD IN e VSS npn13G2 Nx=1
.ends
