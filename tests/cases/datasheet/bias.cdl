** a CDL of the bias's form for tests/test_datasheet.py (device counts of the Layout line)
.subckt bias VDD VSS IOUT_DCO IOUT_AUX
*.PININFO VDD:B VSS:B IOUT_DCO:O IOUT_AUX:O
MMN1 vn vn VSS VSS sg13_lv_nmos w=8u l=4u ng=2 m=1
MMN2 nc2 vn vr VSS sg13_lv_nmos w=64u l=4u ng=16 m=2
MMP4 vp vp VDD VDD sg13_lv_pmos w=24u l=3u ng=4 m=1
RRS vr VSS 9.4k $SUB=VSS $[rppd] w=1e-6 l=36e-6 b=0 m=1
RRF vp vpo 50.3k $SUB=VSS $[rhigh] w=0.5e-6 l=17e-6 b=0 m=1
CCF vpo VSS cap_cmim w=4.5u l=4.5u m=4
QQ1 IOUT_DCO vp VSS VSS npn13G2 le=900e-9 we=70.0n m=1
.ends
