v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spiral_pi: the ONE stated-assumption model of the DCO (no EM solver is installed).
Centre-tapped TopMetal2 (3 um) octagonal spiral, ~150 um outer diameter, 0.9 nH differential at 5 GHz:
  two coupled halves L1 = L2 = 0.3214 nH, k = 0.4 (interwound halves):
    Ldiff = 2 Lh (1 + k) = 0.900 nH; common-mode L (both halves from CT) = Lh (1 - k) / 2 = 0.096 nH
  R1 = R2 = 1.414 ohm: Q = w Ldiff / (2 R) = 10.0 at 5 GHz (series-R model, Q grows ~ f)
  CW = 10 fF inter-winding; CSP = CSN = 25 fF TopMetal2-to-substrate per end (~12000 um^2 of TM2 over
  ~11 um of oxide, 4 fF/1000 um^2, split half to each end); lossless substrate (its loss is in Q).} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p_P lab=P}
C {iopin.sym} -200 40 0 0 {name=p_N lab=N}
C {iopin.sym} -200 80 0 0 {name=p_CT lab=CT}
C {iopin.sym} -200 120 0 0 {name=p_SUB lab=SUB}
C {ind.sym} 200 0 0 0 {name=L1 value=0.3214n m=1}
C {lab_pin.sym} 200.0 -30.0 0 0 {name=l_L1_p sig_type=std_logic lab=CT}
C {lab_pin.sym} 200.0 30.0 0 0 {name=l_L1_m sig_type=std_logic lab=a}
C {ind.sym} 460 0 0 0 {name=L2 value=0.3214n m=1}
C {lab_pin.sym} 460.0 -30.0 0 0 {name=l_L2_p sig_type=std_logic lab=b}
C {lab_pin.sym} 460.0 30.0 0 0 {name=l_L2_m sig_type=std_logic lab=CT}
C {k.sym} 720 0 0 0 {name=K1 L1=L1 L2=L2 K=0.4}
C {res.sym} 980 0 0 0 {name=R1 value=1.414 m=1}
C {lab_pin.sym} 980.0 -30.0 0 0 {name=l_R1_P sig_type=std_logic lab=a}
C {lab_pin.sym} 980.0 30.0 0 0 {name=l_R1_M sig_type=std_logic lab=P}
C {res.sym} 1240 0 0 0 {name=R2 value=1.414 m=1}
C {lab_pin.sym} 1240.0 -30.0 0 0 {name=l_R2_P sig_type=std_logic lab=b}
C {lab_pin.sym} 1240.0 30.0 0 0 {name=l_R2_M sig_type=std_logic lab=N}
C {capa.sym} 1500 0 0 0 {name=CW value=10f m=1}
C {lab_pin.sym} 1500.0 -30.0 0 0 {name=l_CW_p sig_type=std_logic lab=P}
C {lab_pin.sym} 1500.0 30.0 0 0 {name=l_CW_m sig_type=std_logic lab=N}
C {capa.sym} 200 220 0 0 {name=CSP value=25f m=1}
C {lab_pin.sym} 200.0 190.0 0 0 {name=l_CSP_p sig_type=std_logic lab=P}
C {lab_pin.sym} 200.0 250.0 0 0 {name=l_CSP_m sig_type=std_logic lab=SUB}
C {capa.sym} 460 220 0 0 {name=CSN value=25f m=1}
C {lab_pin.sym} 460.0 190.0 0 0 {name=l_CSN_p sig_type=std_logic lab=N}
C {lab_pin.sym} 460.0 250.0 0 0 {name=l_CSN_m sig_type=std_logic lab=SUB}
