v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_dco_startup: power-on ramp from 0 V; time to 90 % of the final swing.} 0 -260 0 0 0.3 0.3 {}
C {dco.sym} 200 0 0 0 {name=xdut }
C {lab_pin.sym} 350.0 -160.0 0 0 {name=l_xdut_VDD sig_type=std_logic lab=vddc}
C {lab_pin.sym} 350.0 -140.0 0 0 {name=l_xdut_VSS sig_type=std_logic lab=0}
C {lab_pin.sym} 50.0 -160.0 0 1 {name=l_xdut_IREF sig_type=std_logic lab=iref}
C {lab_pin.sym} 350.0 -120.0 0 0 {name=l_xdut_OUTP sig_type=std_logic lab=outp}
C {lab_pin.sym} 350.0 -100.0 0 0 {name=l_xdut_OUTN sig_type=std_logic lab=outn}
C {lab_pin.sym} 50.0 -140.0 0 1 {name=l_xdut_C0 sig_type=std_logic lab=vc0}
C {lab_pin.sym} 50.0 -120.0 0 1 {name=l_xdut_C1 sig_type=std_logic lab=vc1}
C {lab_pin.sym} 50.0 -100.0 0 1 {name=l_xdut_C2 sig_type=std_logic lab=vc2}
C {lab_pin.sym} 50.0 -80.0 0 1 {name=l_xdut_C3 sig_type=std_logic lab=vc3}
C {lab_pin.sym} 50.0 -60.0 0 1 {name=l_xdut_F0 sig_type=std_logic lab=vf0}
C {lab_pin.sym} 50.0 -40.0 0 1 {name=l_xdut_F1 sig_type=std_logic lab=vf1}
C {lab_pin.sym} 50.0 -20.0 0 1 {name=l_xdut_F2 sig_type=std_logic lab=vf2}
C {lab_pin.sym} 50.0 0.0 0 1 {name=l_xdut_F3 sig_type=std_logic lab=vf3}
C {lab_pin.sym} 50.0 20.0 0 1 {name=l_xdut_F4 sig_type=std_logic lab=vf4}
C {lab_pin.sym} 50.0 40.0 0 1 {name=l_xdut_R0 sig_type=std_logic lab=vr0}
C {lab_pin.sym} 50.0 60.0 0 1 {name=l_xdut_R1 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 50.0 80.0 0 1 {name=l_xdut_R2 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 50.0 100.0 0 1 {name=l_xdut_R3 sig_type=std_logic lab=vr3}
C {lab_pin.sym} 50.0 120.0 0 1 {name=l_xdut_R4 sig_type=std_logic lab=vr4}
C {lab_pin.sym} 50.0 140.0 0 1 {name=l_xdut_R5 sig_type=std_logic lab=vr5}
C {lab_pin.sym} 50.0 160.0 0 1 {name=l_xdut_R6 sig_type=std_logic lab=vr6}
C {vsource.sym} 460 0 0 0 {name=Vvdd value="PWL(0 0 CACE\{tramp\} CACE\{vdd\})"}
C {lab_pin.sym} 460.0 -30.0 0 0 {name=l_Vvdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460.0 30.0 0 0 {name=l_Vvdd_m sig_type=std_logic lab=0}
C {vsource.sym} 720 0 0 0 {name=Vidd value=0}
C {lab_pin.sym} 720.0 -30.0 0 0 {name=l_Vidd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720.0 30.0 0 0 {name=l_Vidd_m sig_type=std_logic lab=vddc}
C {capa.sym} 980 0 0 0 {name=CLP value=25f m=1}
C {lab_pin.sym} 980.0 -30.0 0 0 {name=l_CLP_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 980.0 30.0 0 0 {name=l_CLP_m sig_type=std_logic lab=0}
C {capa.sym} 1240 0 0 0 {name=CLN value=25f m=1}
C {lab_pin.sym} 1240.0 -30.0 0 0 {name=l_CLN_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240.0 30.0 0 0 {name=l_CLN_m sig_type=std_logic lab=0}
C {code_shown.sym} 200 440 0 0 {name=MODELS only_toplevel=false value="** corner set, the device under test and the bias block feeding its IREF
.lib CACE\{root\}/../../spice/corners.lib CACE\{corner\}
.lib CACE\{root\}/cace/templates/iref.lib CACE\{corner\}
.include CACE\{root\}/spiral/spiral_pi.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
* KLU, the sparse solver: the extracted view (~13k resistors) runs 1.6x faster, the schematic's
* pushing and tuning 1.2-1.4x (issue 29, measured); band edges the same to 6 digits, K 0.04 %
.option rshunt=1e12 klu
.param vddp=CACE\{vdd\} rc=CACE\{rcode\} cw=CACE\{cword\} fw=CACE\{fword\}
* --- power-on: supply ramp; IREF (ideal stand-in, iref.lib) and word bits come up with it
Biref vdd iref I = irefp * (1 + irs * (V(vdd) - 1.2)) * min(1, max(0, V(vdd) / vddp))
Ikick 0 outp PULSE(0 1u CACE\{tramp\} 10p 10p 100p 1)
Bvc0 vc0 0 V = V(vdd) * (\{floor(cw/1) - 2*floor(cw/2)\})
Bvc1 vc1 0 V = V(vdd) * (\{floor(cw/2) - 2*floor(cw/4)\})
Bvc2 vc2 0 V = V(vdd) * (\{floor(cw/4) - 2*floor(cw/8)\})
Bvc3 vc3 0 V = V(vdd) * (\{floor(cw/8) - 2*floor(cw/16)\})
Bvf0 vf0 0 V = V(vdd) * (\{floor(fw/1) - 2*floor(fw/2)\})
Bvf1 vf1 0 V = V(vdd) * (\{floor(fw/2) - 2*floor(fw/4)\})
Bvf2 vf2 0 V = V(vdd) * (\{floor(fw/4) - 2*floor(fw/8)\})
Bvf3 vf3 0 V = V(vdd) * (\{floor(fw/8) - 2*floor(fw/16)\})
Bvf4 vf4 0 V = V(vdd) * (\{floor(fw/16) - 2*floor(fw/32)\})
Bvr0 vr0 0 V = V(vdd) * (\{floor(rc/1) - 2*floor(rc/2)\})
Bvr1 vr1 0 V = V(vdd) * (\{floor(rc/2) - 2*floor(rc/4)\})
Bvr2 vr2 0 V = V(vdd) * (\{floor(rc/4) - 2*floor(rc/8)\})
Bvr3 vr3 0 V = V(vdd) * (\{floor(rc/8) - 2*floor(rc/16)\})
Bvr4 vr4 0 V = V(vdd) * (\{floor(rc/16) - 2*floor(rc/32)\})
Bvr5 vr5 0 V = V(vdd) * (\{floor(rc/32) - 2*floor(rc/64)\})
Bvr6 vr6 0 V = V(vdd) * (\{floor(rc/64) - 2*floor(rc/128)\})"}
C {code_shown.sym} 900 440 0 0 {name=CONTROL only_toplevel=false value="
.control
option reltol=CACE\{reltol\}
setseed CACE[CACE\{seed=12345\} + CACE\{iterations=0\}]
reset
tran CACE\{tstep\} CACE[CACE\{tramp\} + CACE\{tsettle\}] 0 CACE\{tstep\}
let vd = v(outp) - v(outn)
* reduce: vmx = greatest vd over time from CACE[CACE\{tramp\} + CACE\{tsettle\} - 2e-9]
* reduce: vmn = least vd over time from CACE[CACE\{tramp\} + CACE\{tsettle\} - 2e-9]
meas tran vmx max vd from=CACE[CACE\{tramp\} + CACE\{tsettle\} - 2e-9]
meas tran vmn min vd from=CACE[CACE\{tramp\} + CACE\{tsettle\} - 2e-9]
* reduce end
let swing_diff = vmx - vmn
let thr = 0.45 * swing_diff
* reduce: t90 = least time where vd rises through thr
meas tran t90 when vd=thr rise=1
* reduce end
let t_start = t90 - CACE\{tramp\}
echo $&t_start $&swing_diff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
