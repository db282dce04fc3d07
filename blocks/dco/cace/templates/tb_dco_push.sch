v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_dco_push: static supply pushing at +-dvdd around vdd and the replication-code calibration
(sweep, then regula-falsi / LMS refinement), all inside the ngspice control loop (benches.py).} 0 -260 0 0 0.3 0.3 {}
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
C {vsource.sym} 460 0 0 0 {name=Vvdd value=\{vddp\}}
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
.param vddp=CACE\{vdd\} rc=0 cw=CACE\{cword\} fw=CACE\{fword\}
* --- IREF: the bias block's own netlist, as on chip (schematic with schematic, extracted with
* extracted; iref_ideal.spice only as the named diagnostic variant).  IOUT_AUX sinks into 0.65 V,
* the gate level of the auxiliary mirrors' diode it feeds.
.include CACE\{iref_netlist\}
Xbias vdd 0 irefb iaux bias
Viref irefb iref 0
Vaux iaux 0 0.65
* --- bench drivers (ideal): the word bits at the bench supply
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
Bvr6 vr6 0 V = V(vdd) * (\{floor(rc/64) - 2*floor(rc/128)\})
Ik 0 outp PULSE(0 200u 0 10p 10p 50p 1)"}
C {code_shown.sym} 900 440 0 0 {name=CONTROL only_toplevel=false value="
.control
option reltol=CACE\{reltol\}
* --- calibration state: vectors of the constants plot, created before any analysis
let v0 = CACE\{vdd\}
let dv = CACE\{dvdd\}
let vlo = v0 - dv
let vhi = v0 + dv
let ktl = CACE\{ksettle\}
let ktr = CACE\{krel\}
let cv = vector(10)
let kv = vector(10)
let ksv = vector(10)
let icv = vector(10)
let swv = vector(10)
let fv = vector(10)
let irv = vector(10)
let st = vector(4)
let fpl = vector(3)
let kp = vector(3)
let nm = 0
let rc = CACE\{cnom\} - CACE\{cstep\}
let cpin = -1
if cpin > -0.5
  let rc = cpin
end
let done = 0
let unsettled = 0
let flo = 1
let fhi = 1
let lastside = 0
while done < 0.5
alterparam vddp = $&vlo
alterparam rc = $&rc
setseed CACE[CACE\{seed=12345\} + CACE\{iterations=0\}]
reset
tran CACE\{tstep\} CACE\{tstop\} 0 CACE\{tstep\}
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
meas tran tx1 when vd=0 rise=1 from=CACE\{tmeas\}
meas tran tx2 when vd=0 rise=2 from=CACE\{tmeas\}
let tc = tca - tx1
let fpart = vector(3)
let tw0 = CACE\{tmeas\}
let tw3 = tq[npt-1]
let win = (tq1 ge CACE\{tmeas\}) * (tq2 le 1)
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
  if nc < 23.5
    let fq = too_few_zero_crossings_no_oscillation
  end
end
let fq = 0.5 * fsum
let win = (tq1 ge (tw0 + 0 * (tw3 - tw0) / 3)) * (tq2 le (tw0 + 1 * (tw3 - tw0) / 3))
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
  if nc < 7.5
    let fpart = too_few_zero_crossings_no_oscillation
  end
end
let fpart[0] = 0.5 * fsum
let win = (tq1 ge (tw0 + 1 * (tw3 - tw0) / 3)) * (tq2 le (tw0 + 2 * (tw3 - tw0) / 3))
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
  if nc < 7.5
    let fpart = too_few_zero_crossings_no_oscillation
  end
end
let fpart[1] = 0.5 * fsum
let win = (tq1 ge (tw0 + 2 * (tw3 - tw0) / 3)) * (tq2 le (tw0 + 3 * (tw3 - tw0) / 3))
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
  if nc < 7.5
    let fpart = too_few_zero_crossings_no_oscillation
  end
end
let fpart[2] = 0.5 * fsum
* reduce: vmx = greatest vd over time from CACE\{tmeas\}
* reduce: vmn = least vd over time from CACE\{tmeas\}
meas tran vmx max vd from=CACE\{tmeas\}
meas tran vmn min vd from=CACE\{tmeas\}
* reduce end
meas tran iav avg i(Vidd) from=CACE\{tmeas\}
let sw = vmx - vmn
meas tran irf avg i(Viref) from=CACE\{tmeas\}
  let st[0] = fq
  let st[1] = iav
  let st[2] = sw
  let irv[nm] = irf
  let fpl[0] = fpart[0]
  let fpl[1] = fpart[1]
  let fpl[2] = fpart[2]
  setplot const
alterparam vddp = $&vhi
alterparam rc = $&rc
setseed CACE[CACE\{seed=12345\} + CACE\{iterations=0\}]
reset
tran CACE\{tstep\} CACE\{tstop\} 0 CACE\{tstep\}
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
meas tran tx1 when vd=0 rise=1 from=CACE\{tmeas\}
meas tran tx2 when vd=0 rise=2 from=CACE\{tmeas\}
let tc = tca - tx1
let fpart = vector(3)
let tw0 = CACE\{tmeas\}
let tw3 = tq[npt-1]
let win = (tq1 ge CACE\{tmeas\}) * (tq2 le 1)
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
  if nc < 23.5
    let fq = too_few_zero_crossings_no_oscillation
  end
end
let fq = 0.5 * fsum
let win = (tq1 ge (tw0 + 0 * (tw3 - tw0) / 3)) * (tq2 le (tw0 + 1 * (tw3 - tw0) / 3))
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
  if nc < 7.5
    let fpart = too_few_zero_crossings_no_oscillation
  end
end
let fpart[0] = 0.5 * fsum
let win = (tq1 ge (tw0 + 1 * (tw3 - tw0) / 3)) * (tq2 le (tw0 + 2 * (tw3 - tw0) / 3))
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
  if nc < 7.5
    let fpart = too_few_zero_crossings_no_oscillation
  end
end
let fpart[1] = 0.5 * fsum
let win = (tq1 ge (tw0 + 2 * (tw3 - tw0) / 3)) * (tq2 le (tw0 + 3 * (tw3 - tw0) / 3))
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
  if nc < 7.5
    let fpart = too_few_zero_crossings_no_oscillation
  end
end
let fpart[2] = 0.5 * fsum
* reduce: vmx = greatest vd over time from CACE\{tmeas\}
* reduce: vmn = least vd over time from CACE\{tmeas\}
meas tran vmx max vd from=CACE\{tmeas\}
meas tran vmn min vd from=CACE\{tmeas\}
* reduce end
meas tran iav avg i(Vidd) from=CACE\{tmeas\}
let sw = vmx - vmn
meas tran irf avg i(Viref) from=CACE\{tmeas\}
  let st[3] = (fq - st[0]) / (vhi - vlo)
  let kp[0] = (fpart[0] - fpl[0]) / (vhi - vlo)
  let kp[1] = (fpart[1] - fpl[1]) / (vhi - vlo)
  let kp[2] = (fpart[2] - fpl[2]) / (vhi - vlo)
  let cv[nm] = rc
  let kv[nm] = st[3]
  let fv[nm] = 0.5 * (fq + st[0])
  let icv[nm] = 0.5 * (iav + st[1])
  * reduce: swv[nm] = least of (st[2], sw)
  let swv[nm] = sw
  if st[2] < sw
    let swv[nm] = st[2]
  end
  * reduce end
  setplot const
  * --- settling gate: K in the window's three thirds, max - min
  * reduce: kmx = greatest kp[j] over j in 0..2
  * reduce: kmn = least kp[j] over j in 0..2
  let kmx = kp[0]
  let kmn = kp[0]
  let j = 1
  while j < 3
    if kp[j] > kmx
      let kmx = kp[j]
    end
    if kp[j] < kmn
      let kmn = kp[j]
    end
    let j = j + 1
  end
  * reduce end
  let ksv[nm] = kmx - kmn
  let kk = st[3]
  let ks = ksv[nm]
  echo calib: code $&rc K $&kk Hz/V thirds $&kp spread $&ks
  let nm = nm + 1
  let kst = ktl + ktr * abs(kk)
  if ks > kst
    echo calib: code $&rc NOT SETTLED: K in the window thirds spreads by $&ks Hz/V, over ksettle + krel |K| = $&kst
    let unsettled = 1
    let done = 1
  end
  if cpin > -0.5
    let done = 1
  end
  if done < 0.5
  * --- bracket: highest code with K < 0, lowest code with K > 0 (K rises with the code)
  * reduce: clo = greatest cv[j] over j in 0..nm - 1 where kv[j] < 0 else -1
  * reduce: klo = kv[j] at greatest cv[j] over j in 0..nm - 1 where kv[j] < 0 else 0
  * reduce: chi = least cv[j] over j in 0..nm - 1 where kv[j] >= 0 else 128
  * reduce: khi = kv[j] at least cv[j] over j in 0..nm - 1 where kv[j] >= 0 else 0
  let clo = -1
  let klo = 0
  let chi = 128
  let khi = 0
  let j = 0
  while j < nm
    if kv[j] < 0
      if cv[j] > clo
        let clo = cv[j]
        let klo = kv[j]
      end
    else
      if cv[j] < chi
        let chi = cv[j]
        let khi = kv[j]
      end
    end
    let j = j + 1
  end
  * reduce end
  if nm < 1.5
    let rc = CACE\{cnom\} + CACE\{cstep\}
  else
    if (clo > -0.5) & (chi < 127.5)
      * Illinois: the newest point replaced one end; if it replaced the same end as the
      * previous one, the other end was kept twice and its K is halved
      let side = 1
      if kk < 0
        let side = -1
      end
      if side < 0
        let flo = 1
        if lastside < 0
          let fhi = fhi * 0.5
        end
      else
        let fhi = 1
        if lastside > 0
          let flo = flo * 0.5
        end
      end
      let lastside = side
      let rc = floor(clo - klo * flo * (chi - clo) / (khi * fhi - klo * flo) + 0.5)
      if nm > 2.5
        * the three measured points of smallest |K|
        * reduce: i0 = j at least abs(kv[j]) over j in 0..nm - 1
        * reduce: i1 = j at 2nd least abs(kv[j]) over j in 0..nm - 1
        * reduce: i2 = j at 3rd least abs(kv[j]) over j in 0..nm - 1
        let a0 = 1e30
        let a1 = 1e30
        let a2 = 1e30
        let i0 = 0
        let i1 = 0
        let i2 = 0
        let j = 0
        while j < nm
          let aj = abs(kv[j])
          if aj < a0
            let a2 = a1
            let i2 = i1
            let a1 = a0
            let i1 = i0
            let a0 = aj
            let i0 = j
          else
            if aj < a1
              let a2 = a1
              let i2 = i1
              let a1 = aj
              let i1 = j
            else
              if aj < a2
                let a2 = aj
                let i2 = j
              end
            end
          end
          let j = j + 1
        end
        * reduce end
        * the parabola K = qa c^2 + qb c + qc through them (divided differences)
        let f01 = (kv[i1] - kv[i0]) / (cv[i1] - cv[i0])
        let f12 = (kv[i2] - kv[i1]) / (cv[i2] - cv[i1])
        let qa = (f12 - f01) / (cv[i2] - cv[i0])
        let qb = f01 - qa * (cv[i0] + cv[i1])
        let qc = kv[i0] - f01 * cv[i0] + qa * cv[i0] * cv[i1]
        let qr = -1
        if abs(qa) * 1e4 < abs(qb) * 1e-6
          if abs(qb) > 0
            let qr = -qc / qb
          end
        else
          let disc = qb * qb - 4 * qa * qc
          if disc ge 0
            let r1 = (-qb + sqrt(disc)) / (2 * qa)
            let r2 = (-qb - sqrt(disc)) / (2 * qa)
            * reduce: qr = r at least abs(r - cv[i0]) over r in (r1, r2) where clo + 0.5 < r < chi - 0.5 else qr
            let in1 = (r1 gt clo + 0.5) * (r1 lt chi - 0.5)
            let in2 = (r2 gt clo + 0.5) * (r2 lt chi - 0.5)
            if in1 > 0.5
              let qr = r1
            end
            if in2 > 0.5
              if (in1 < 0.5) | (abs(r2 - cv[i0]) < abs(r1 - cv[i0]))
                let qr = r2
              end
            end
            * reduce end
          end
        end
        if (qr > clo + 0.5) & (qr < chi - 0.5)
          let rc = floor(qr + 0.5)
        end
      end
      * reduce: rc = greatest of (rc, clo + 1)
      * reduce: rc = least of (rc, chi - 1)
      if rc < clo + 0.5
        let rc = clo + 1
      end
      if rc > chi - 0.5
        let rc = chi - 1
      end
      * reduce end
      if chi - clo < 1.5
        let done = 1
      end
    else
      let sl = (kv[nm - 1] - kv[nm - 2]) / (cv[nm - 1] - cv[nm - 2])
      * reduce: sl = greatest of (sl, 25000.0)
      if sl < 25000.0
        let sl = 25000.0
      end
      * reduce end
      let rc = floor(cv[nm - 1] - 1.5 * kv[nm - 1] / sl + 0.5)
      * reduce: rc = greatest of (rc, 0)
      * reduce: rc = least of (rc, 127)
      if rc < 0
        let rc = 0
      end
      if rc > 127
        let rc = 127
      end
      * reduce end
    end
  end
  if abs(kk) < 100000.0
    let done = 1
  end
  if nm > 9.5
    let done = 1
  end
  let j = 0
  while j < nm
    if abs(cv[j] - rc) < 0.5
      let done = 1
    end
    let j = j + 1
  end
  end
end
* the calibration trace (code, K, f, spread of K over the thirds per measurement): model fit
* and the pushing-vs-code plot
echo $&nm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.cal
echo $&cv >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.cal
echo $&kv >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.cal
echo $&fv >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.cal
echo $&ksv >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.cal
if unsettled > 0.5
  * no figure from a window that has not settled: an error the spec check shows as FAIL
  let kpush = pushing_window_not_settled
else
  * --- result: the measured code with the smallest |K|, as measured
  * reduce: best = j at least abs(kv[j]) over j in 0..nm - 1
  let best = 0
  let j = 1
  while j < nm
    if abs(kv[j]) < abs(kv[best])
      let best = j
    end
    let j = j + 1
  end
  * reduce end
  let code_cal = cv[best]
  let kfin = kv[best]
  let kpush = abs(kfin)
  let spur_5mhz = 20 * log10(kpush * 0.025 / (2 * 5e6) + 1e-30)
  let i_core = icv[best]
  let swing_diff = swv[best]
  let f_cal = fv[best]
  let k_first = kv[0]
  let n_meas = nm
  let iref = irv[best]
  let k_spread = ksv[best]
  echo calib: result code $&code_cal K $&kfin Hz/V (spread $&k_spread)
  echo $&kpush $&spur_5mhz $&code_cal $&i_core $&swing_diff $&f_cal $&k_first $&n_meas $&iref $&k_spread > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
end
.endc
"}
