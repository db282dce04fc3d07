v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_bias_startup: power-on ramp, time for IOUT_DCO to reach 90% of its final value.} 0 -260 0 0 0.3 0.3 {}
C {bias.sym} 200 0 0 0 {name=xdut }
C {lab_pin.sym} 350.0 -30.0 0 0 {name=l_xdut_VDD sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350.0 -10.0 0 0 {name=l_xdut_VSS sig_type=std_logic lab=0}
C {lab_pin.sym} 350.0 10.0 0 0 {name=l_xdut_IOUT_DCO sig_type=std_logic lab=odco}
C {lab_pin.sym} 350.0 30.0 0 0 {name=l_xdut_IOUT_AUX sig_type=std_logic lab=oaux}
C {vsource.sym} 460 0 0 0 {name=Vvdd value="PWL(0 0 CACE\{tramp\} CACE\{vdd\})"}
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
setseed CACE[CACE\{seed=12345\} + CACE\{iterations=0\}]
reset
* Supply ramps from 0 V in CACE\{tramp\} us: every internal node starts at 0,
* the zero-current state a beta multiplier can rest in without its start-up.
tran 5n CACE[CACE\{tramp\} + 20e-6]
let idco = i(Vodco)
let ifinal = idco[length(idco) - 1]
let nrm = idco / ifinal
* the last rise through 90 %: a start-up that rings is timed to when it stays
* reduce: t90 = greatest time where nrm rises through 0.9
meas tran t90 WHEN nrm=0.9 RISE=LAST
* reduce end
* start-up time counted from the end of the ramp (SI units: CACE scales to the datasheet's)
let t_start = t90 - CACE\{tramp\}
echo $&t_start $&ifinal > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
