v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_dco_band: band edges only (Monte Carlo):
a staircase of bank words in one transient; frequency from interpolated zero crossings.} 0 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 460 0 0 0 {name=Vvdd value=CACE\{vdd\}}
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
.param rc=CACE\{rcode\}
* --- IREF: the bias block's own netlist, as on chip (schematic with schematic, extracted with
* extracted; iref_ideal.spice only as the named diagnostic variant).  IOUT_AUX sinks into 0.65 V,
* the gate level of the auxiliary mirrors' diode it feeds.
.include CACE\{iref_netlist\}
Xbias vdd 0 irefb iaux bias
Viref irefb iref 0
Vaux iaux 0 0.65
* --- staircase word drivers (ideal), high level = bench supply
Vvc0 vc0 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvc1 vc1 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvc2 vc2 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvc3 vc3 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvf0 vf0 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvf1 vf1 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvf2 vf2 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvf3 vf3 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Vvf4 vf4 0 PWL(0 CACE\{vdd\} 1.199e-08 CACE\{vdd\} 1.209e-08 0 1.599e-08 0)
Bvr0 vr0 0 V = V(vdd) * (\{floor(rc/1) - 2*floor(rc/2)\})
Bvr1 vr1 0 V = V(vdd) * (\{floor(rc/2) - 2*floor(rc/4)\})
Bvr2 vr2 0 V = V(vdd) * (\{floor(rc/4) - 2*floor(rc/8)\})
Bvr3 vr3 0 V = V(vdd) * (\{floor(rc/8) - 2*floor(rc/16)\})
Bvr4 vr4 0 V = V(vdd) * (\{floor(rc/16) - 2*floor(rc/32)\})
Bvr5 vr5 0 V = V(vdd) * (\{floor(rc/32) - 2*floor(rc/64)\})
Bvr6 vr6 0 V = V(vdd) * (\{floor(rc/64) - 2*floor(rc/128)\})
Ik 0 outp PULSE(0 200u 0 10p 10p 50p 1)"}
C {code_shown.sym} 900 440 0 0 {name=CONTROL only_toplevel=false value="
.control
option reltol=CACE\{reltol\}
setseed CACE[CACE\{seed=12345\} + CACE\{iterations=0\}]
reset
let fs = vector(2)
let sws = vector(2)
let ics = vector(2)
tran CACE\{tstep\} 1.6e-08 0 CACE\{tstep\}
let vd = v(outp) - v(outn)
let tq = time
let npt = length(tq)
* four consecutive time points around every interval [tq1, tq2]
let tq0 = tq[0,npt-4]
let tq1 = tq[1,npt-3]
let tq2 = tq[2,npt-2]
let tq3 = tq[3,npt-1]
let vq0 = vd[0,npt-4]
let vq1 = vd[1,npt-3]
let vq2 = vd[2,npt-2]
let vq3 = vd[3,npt-1]
* the cubic through them in Newton form about tq1, u = t - tq1:
* p(u) = vq1 + ca u + cb u (u - h2) + cc u (u - h2) (u - h0)
let h0 = tq0 - tq1
let h2 = tq2 - tq1
let h3 = tq3 - tq1
let ca = (vq2 - vq1) / h2
let d20 = (vq0 - vq2) / (h0 - h2)
let d03 = (vq3 - vq0) / (h3 - h0)
let cb = (d20 - ca) / h0
let cc = ((d03 - d20) / (h3 - h2) - cb) / h3
* linear estimate, then one Newton step on the cubic
let uq = -vq1 * h2 / (vq2 - vq1 + 1e-30)
let pq = vq1 + ca * uq + cb * uq * (uq - h2) + cc * uq * (uq - h2) * (uq - h0)
let dpq = ca + cb * (2 * uq - h2) + cc * ((uq - h2) * (uq - h0) + uq * (uq - h0) + uq * (uq - h2))
let tca = tq1 + uq - pq / (dpq + 1e-30)
meas tran tx1 when vd=0 rise=1 from=1e-08 to=1.198e-08
meas tran tx2 when vd=0 rise=2 from=1e-08 to=1.198e-08
let tc = tca - tx1
let win = (tq1 ge 1e-08) * (tq2 le 1.198e-08)
let fsum = 0
foreach edge 1 -1
  * crossing index from the rough period: rising crossings sit near whole periods after tx1,
  * falling ones near half periods (hence the edge's own rounding offset)
  let kc = floor(tc / (tx2 - tx1) + 0.25 + 0.25 * ($edge))
  let wc = win * ((($edge) * vq1) lt 0) * ((($edge) * vq2) ge 0)
  let m1 = mean(wc)
  let mk = mean(wc * kc)
  let mt = mean(wc * tc)
  let fsum = fsum + (m1 * mean(wc * kc * kc) - mk * mk) / (m1 * mean(wc * kc * tc) - mk * mt)
  let nc = m1 * length(wc)
  if nc < 6.5
    let fq = too_few_zero_crossings_no_oscillation
  end
end
let fq = 0.5 * fsum
* reduce: vmx = greatest vd over time from 1e-08 to 1.198e-08
* reduce: vmn = least vd over time from 1e-08 to 1.198e-08
meas tran vmx max vd from=1e-08 to=1.198e-08
meas tran vmn min vd from=1e-08 to=1.198e-08
* reduce end
meas tran iav avg i(Vidd) from=1e-08 to=1.198e-08
let sw = vmx - vmn
let fs[0] = fq
let sws[0] = sw
let ics[0] = iav
meas tran tx1 when vd=0 rise=1 from=1.4e-08 to=1.598e-08
meas tran tx2 when vd=0 rise=2 from=1.4e-08 to=1.598e-08
let tc = tca - tx1
let win = (tq1 ge 1.4e-08) * (tq2 le 1.598e-08)
let fsum = 0
foreach edge 1 -1
  * crossing index from the rough period: rising crossings sit near whole periods after tx1,
  * falling ones near half periods (hence the edge's own rounding offset)
  let kc = floor(tc / (tx2 - tx1) + 0.25 + 0.25 * ($edge))
  let wc = win * ((($edge) * vq1) lt 0) * ((($edge) * vq2) ge 0)
  let m1 = mean(wc)
  let mk = mean(wc * kc)
  let mt = mean(wc * tc)
  let fsum = fsum + (m1 * mean(wc * kc * kc) - mk * mk) / (m1 * mean(wc * kc * tc) - mk * mt)
  let nc = m1 * length(wc)
  if nc < 6.5
    let fq = too_few_zero_crossings_no_oscillation
  end
end
let fq = 0.5 * fsum
* reduce: vmx = greatest vd over time from 1.4e-08 to 1.598e-08
* reduce: vmn = least vd over time from 1.4e-08 to 1.598e-08
meas tran vmx max vd from=1.4e-08 to=1.598e-08
meas tran vmn min vd from=1.4e-08 to=1.598e-08
* reduce end
meas tran iav avg i(Vidd) from=1.4e-08 to=1.598e-08
let sw = vmx - vmn
let fs[1] = fq
let sws[1] = sw
let ics[1] = iav
setplot const
let f_low = fs[0]
let f_high = fs[1]
let overlap_min = 0
* reduce: swing_diff = least sws[j] over j in 0..1
* reduce: i_core = greatest ics[j] over j in 0..1
let swing_diff = sws[0]
let i_core = ics[0]
let j = 1
while j < 2
  if sws[j] < swing_diff
    let swing_diff = sws[j]
  end
  if ics[j] > i_core
    let i_core = ics[j]
  end
  let j = j + 1
end
* reduce end
echo $&f_low $&f_high $&overlap_min $&swing_diff $&i_core > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
* the staircase itself (one frequency per segment, tuning_schedule order): model fit and plots
echo $&fs > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.steps
.endc"}
