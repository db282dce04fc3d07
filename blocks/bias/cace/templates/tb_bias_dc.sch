v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bias_dc: output currents, supply current and line sensitivity.
Loads are held at vload, the gate level of the mirror diodes they feed.} 0 -260 0 0 0.3 0.3 {}
C {bias.sym} 200 0 0 0 {name=xdut }
C {lab_pin.sym} 350.0 -30.0 0 0 {name=l_xdut_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350.0 -10.0 0 0 {name=l_xdut_VSS sig_type=std_logic lab=0}
C {lab_pin.sym} 350.0 10.0 0 0 {name=l_xdut_IOUT_DCO sig_type=std_logic lab=odco}
C {lab_pin.sym} 350.0 30.0 0 0 {name=l_xdut_IOUT_AUX sig_type=std_logic lab=oaux}
C {vsource.sym} 460 0 0 0 {name=Vvdd value=CACE\{vdd\}}
C {lab_pin.sym} 460.0 -30.0 0 0 {name=l_Vvdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460.0 30.0 0 0 {name=l_Vvdd_m sig_type=std_logic lab=0}
C {vsource.sym} 720 0 0 0 {name=Vodco value=CACE\{vload\}}
C {lab_pin.sym} 720.0 -30.0 0 0 {name=l_Vodco_p sig_type=std_logic lab=odco}
C {lab_pin.sym} 720.0 30.0 0 0 {name=l_Vodco_m sig_type=std_logic lab=0}
C {vsource.sym} 980 0 0 0 {name=Voaux value=CACE\{vload\}}
C {lab_pin.sym} 980.0 -30.0 0 0 {name=l_Voaux_p sig_type=std_logic lab=oaux}
C {lab_pin.sym} 980.0 30.0 0 0 {name=l_Voaux_m sig_type=std_logic lab=0}
C {code_shown.sym} 200 440 0 0 {name=MODELS only_toplevel=false value="** corner set (spice/corners.lib: tt, ss, ff, mc) and the device under test
.lib CACE\{root\}/../../spice/corners.lib CACE\{corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.option rshunt=1e12"}
C {code_shown.sym} 900 440 0 0 {name=CONTROL only_toplevel=false value=".control
* Monte Carlo sample: draw after setseed, before the first analysis (seed + iteration)
setseed CACE[CACE\{seed=12345\} + CACE\{iterations=0\}]
reset
* Sweep VDD over +-25 mV around the condition: the 50 mVpp ripple window.
dc Vvdd CACE[CACE\{vdd\} - 0.025] CACE[CACE\{vdd\} + 0.025] 0.025
let idco = i(Vodco)
let iaux = i(Voaux)
let idd = -i(Vvdd)
* values at the condition (middle point), SI units: CACE scales to the datasheet's
let iout_dco = idco[1]
let iout_aux = iaux[1]
let idd_ua = idd[1]
* line sensitivity of the DCO reference over the ripple window, 1/V
let line_sens = (idco[2] - idco[0]) / 0.05 / idco[1]
echo $&iout_dco $&iout_aux $&idd_ua $&line_sens > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
