v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: CMOS bias for the HBT DCO core (Bospur)
Beta-multiplier (MN1/MN2 K=8, RS) with a PMOS mirror MP3/MP4.
Low-voltage cascodes keep the Vds of MN2 (MN2C, gate vc from MP7/MNB) and of MP3 (self-cascode MP3C)
constant as VDD moves, which is what sets the line sensitivity at 1.055 V headroom.
Outputs: IOUT_DCO = 10x core current (DCO tail reference), IOUT_AUX = 5x (prescaler/slope).
IOUT_DCO: MP5 on vpo (vp low-passed by RF, CF sets its HF Vsg to the DC one) under the true cascode MP5C
(gate vpc = VDD - Vsg(MPC), MNC feeds it, MOS cap MCC holds it to VDD): flat line response to 16.7 MHz.
Start-up: MSU1 (always-on weak pull-up) drives MSU2 (and MSU4 on vpo) to pull vp low until vn rises and MSU3 turns it off.} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p_VSS lab=VSS}
C {opin.sym} -200 80 0 0 {name=p_IOUT_DCO lab=IOUT_DCO}
C {opin.sym} -200 120 0 0 {name=p_IOUT_AUX lab=IOUT_AUX}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 w=8u l=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220.0 -30.0 0 0 {name=l_MN1_D sig_type=std_logic lab=vn}
C {lab_pin.sym} 180.0 0.0 0 1 {name=l_MN1_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 220.0 30.0 0 0 {name=l_MN1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220.0 0.0 0 0 {name=l_MN1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MN2 w=64u l=4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480.0 -30.0 0 0 {name=l_MN2_D sig_type=std_logic lab=nc2}
C {lab_pin.sym} 440.0 0.0 0 1 {name=l_MN2_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 480.0 30.0 0 0 {name=l_MN2_S sig_type=std_logic lab=vr}
C {lab_pin.sym} 480.0 0.0 0 0 {name=l_MN2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN2C w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740.0 -30.0 0 0 {name=l_MN2C_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 700.0 0.0 0 1 {name=l_MN2C_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 740.0 30.0 0 0 {name=l_MN2C_S sig_type=std_logic lab=nc2}
C {lab_pin.sym} 740.0 0.0 0 0 {name=l_MN2C_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=RS w=1e-6 l=36e-6 model=rppd body=VSS value=9.4k spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980.0 -30.0 0 0 {name=l_RS_P sig_type=std_logic lab=vr}
C {lab_pin.sym} 980.0 30.0 0 0 {name=l_RS_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MP3 w=24u l=3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260.0 30.0 0 0 {name=l_MP3_D sig_type=std_logic lab=pc3}
C {lab_pin.sym} 1220.0 0.0 0 1 {name=l_MP3_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1260.0 -30.0 0 0 {name=l_MP3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260.0 0.0 0 0 {name=l_MP3_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3C w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520.0 30.0 0 0 {name=l_MP3C_D sig_type=std_logic lab=vn}
C {lab_pin.sym} 1480.0 0.0 0 1 {name=l_MP3C_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 1520.0 -30.0 0 0 {name=l_MP3C_S sig_type=std_logic lab=pc3}
C {lab_pin.sym} 1520.0 0.0 0 0 {name=l_MP3C_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=MP4 w=24u l=3u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 250.0 0 0 {name=l_MP4_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 180.0 220.0 0 1 {name=l_MP4_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 220.0 190.0 0 0 {name=l_MP4_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220.0 220.0 0 0 {name=l_MP4_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=MP7 w=6u l=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480.0 250.0 0 0 {name=l_MP7_D sig_type=std_logic lab=pc7}
C {lab_pin.sym} 440.0 220.0 0 1 {name=l_MP7_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 480.0 190.0 0 0 {name=l_MP7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480.0 220.0 0 0 {name=l_MP7_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=MP7C w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740.0 250.0 0 0 {name=l_MP7C_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 700.0 220.0 0 1 {name=l_MP7C_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 740.0 190.0 0 0 {name=l_MP7C_S sig_type=std_logic lab=pc7}
C {lab_pin.sym} 740.0 220.0 0 0 {name=l_MP7C_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=MNB w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000.0 190.0 0 0 {name=l_MNB_D sig_type=std_logic lab=vc}
C {lab_pin.sym} 960.0 220.0 0 1 {name=l_MNB_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000.0 250.0 0 0 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000.0 220.0 0 0 {name=l_MNB_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 220 0 0 {name=MP5 w=185.6u l=3u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260.0 250.0 0 0 {name=l_MP5_D sig_type=std_logic lab=pc5}
C {lab_pin.sym} 1220.0 220.0 0 1 {name=l_MP5_G sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1260.0 190.0 0 0 {name=l_MP5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260.0 220.0 0 0 {name=l_MP5_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MP5C w=30u l=0.4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520.0 250.0 0 0 {name=l_MP5C_D sig_type=std_logic lab=IOUT_DCO}
C {lab_pin.sym} 1480.0 220.0 0 1 {name=l_MP5C_G sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1520.0 190.0 0 0 {name=l_MP5C_S sig_type=std_logic lab=pc5}
C {lab_pin.sym} 1520.0 220.0 0 0 {name=l_MP5C_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 200 440 0 0 {name=RF w=0.5e-6 l=17e-6 model=rhigh body=VSS value=50.3k spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200.0 410.0 0 0 {name=l_RF_P sig_type=std_logic lab=vp}
C {lab_pin.sym} 200.0 470.0 0 0 {name=l_RF_M sig_type=std_logic lab=vpo}
C {sg13g2_pr/cap_cmim.sym} 460 440 0 0 {name=CF model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 460.0 410.0 0 0 {name=l_CF_c0 sig_type=std_logic lab=vpo}
C {lab_pin.sym} 460.0 470.0 0 0 {name=l_CF_c1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 440 0 0 {name=MCF w=60u l=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740.0 470.0 0 0 {name=l_MCF_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700.0 440.0 0 1 {name=l_MCF_G sig_type=std_logic lab=vpo}
C {lab_pin.sym} 740.0 410.0 0 0 {name=l_MCF_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740.0 440.0 0 0 {name=l_MCF_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 440 0 0 {name=MPC w=0.5u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000.0 470.0 0 0 {name=l_MPC_D sig_type=std_logic lab=vpc}
C {lab_pin.sym} 960.0 440.0 0 1 {name=l_MPC_G sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1000.0 410.0 0 0 {name=l_MPC_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000.0 440.0 0 0 {name=l_MPC_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=MNC w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260.0 410.0 0 0 {name=l_MNC_D sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1220.0 440.0 0 1 {name=l_MNC_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1260.0 470.0 0 0 {name=l_MNC_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260.0 440.0 0 0 {name=l_MNC_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 440 0 0 {name=MCC w=24u l=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520.0 470.0 0 0 {name=l_MCC_D sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480.0 440.0 0 1 {name=l_MCC_G sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1520.0 410.0 0 0 {name=l_MCC_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520.0 440.0 0 0 {name=l_MCC_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MP6 w=120u l=3u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220.0 690.0 0 0 {name=l_MP6_D sig_type=std_logic lab=pc6}
C {lab_pin.sym} 180.0 660.0 0 1 {name=l_MP6_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 220.0 630.0 0 0 {name=l_MP6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220.0 660.0 0 0 {name=l_MP6_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 660 0 0 {name=MP6C w=120u l=1u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480.0 690.0 0 0 {name=l_MP6C_D sig_type=std_logic lab=IOUT_AUX}
C {lab_pin.sym} 440.0 660.0 0 1 {name=l_MP6C_G sig_type=std_logic lab=vp}
C {lab_pin.sym} 480.0 630.0 0 0 {name=l_MP6C_S sig_type=std_logic lab=pc6}
C {lab_pin.sym} 480.0 660.0 0 0 {name=l_MP6C_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 0 0 {name=MSU1 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740.0 690.0 0 0 {name=l_MSU1_D sig_type=std_logic lab=su}
C {lab_pin.sym} 700.0 660.0 0 1 {name=l_MSU1_G sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740.0 630.0 0 0 {name=l_MSU1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740.0 660.0 0 0 {name=l_MSU1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 660 0 0 {name=MSU3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000.0 630.0 0 0 {name=l_MSU3_D sig_type=std_logic lab=su}
C {lab_pin.sym} 960.0 660.0 0 1 {name=l_MSU3_G sig_type=std_logic lab=vn}
C {lab_pin.sym} 1000.0 690.0 0 0 {name=l_MSU3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000.0 660.0 0 0 {name=l_MSU3_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 660 0 0 {name=MSU2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260.0 630.0 0 0 {name=l_MSU2_D sig_type=std_logic lab=vp}
C {lab_pin.sym} 1220.0 660.0 0 1 {name=l_MSU2_G sig_type=std_logic lab=su}
C {lab_pin.sym} 1260.0 690.0 0 0 {name=l_MSU2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260.0 660.0 0 0 {name=l_MSU2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MSU4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520.0 630.0 0 0 {name=l_MSU4_D sig_type=std_logic lab=vpo}
C {lab_pin.sym} 1480.0 660.0 0 1 {name=l_MSU4_G sig_type=std_logic lab=su}
C {lab_pin.sym} 1520.0 690.0 0 0 {name=l_MSU4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520.0 660.0 0 0 {name=l_MSU4_B sig_type=std_logic lab=VSS}
