"""ngspice code of the DCO benches, embedded by draft_tb_dco.py in the CACE bench
templates (blocks/dco/cace/templates/*.sch).  Benches write SI values.

Every word bit is a testbench driver at VDD or 0 (a B-source following the bench
supply, as a digital driver on the same supply would).  IREF comes from the bias
block's own netlist on the bench supply, as on chip (iref_feed: the flow names the
netlist, schematic with schematic, extracted with extracted); the ideal current of
blocks/dco/cace/templates/iref_ideal.spice stands in only as a named diagnostic
variant, and in the start-up bench (see startup_sources).
"""
NC, NF, NR = 4, 5, 7
CMAX = 2 ** NR - 1
# Prescaler input load: a capacitor from OUTP and from OUTN to VSS in every DCO bench (a testbench
# element, a stated assumption until the prescaler exists; DATASHEET "Band plan").  Hand estimate
# of an HBT CML /2 input from the kit's npn13G2 model (VBIC, Nx=1: cje 2.2 fF, cbeo 0.2 fF,
# tf 0.21 ps, cbco + cjc + cjep 1.9 fF at Vbc = 0): an emitter-follower input is its Cbc,
# ~1.9 fF (the follower bootstraps Cbe), a differential-pair input Cbe + Cbc (1 + A) = 5.4 fF +
# 1.9 fF x (1 + ~10) ~ 25 fF small-signal at 0.3 mA and a 1.2 kohm load (AC of the kit model at
# tt: 1.9 and 25.3 fF at 5 GHz); the route from the DCO's pins to the prescaler (~60-100 um of two
# adjacent upper-metal lines) ~5-10 fF.  25 fF per side covers an emitter-follower input with its
# route twice over and a directly driven pair at its large-signal average (the DCO's swing
# switches it fully) with its route.  Each +10 fF per side moves the band edges by about -0.25 %.
CPRE = 25e-15
# start-up kick of the static benches: a simulator's symmetric tank has no noise to start from
KICK = "Ik 0 outp PULSE(0 200u 0 10p 10p 50p 1)"


def iref_feed() -> str:
    """IREF from the bias block's netlist (a CACE condition the flow sets: bospur.flow.feeds),
    supplied from the bench supply vdd (not through the DCO's ammeter: i_core stays the core's)."""
    return """* --- IREF: the bias block's own netlist, as on chip (schematic with schematic, extracted with
* extracted; iref_ideal.spice only as the named diagnostic variant).  IOUT_AUX sinks into 0.65 V,
* the gate level of the auxiliary mirrors' diode it feeds.
.include CACE{iref_netlist}
Xbias vdd 0 irefb iaux bias
Viref irefb iref 0
Vaux iaux 0 0.65"""


def drivers() -> str:
    """B-source word drivers; words are .params (cw, fw, rc) changed with alterparam."""
    out = ["* --- bench drivers (ideal): the word bits at the bench supply"]
    for name, par, n in (("vc", "cw", NC), ("vf", "fw", NF), ("vr", "rc", NR)):
        for k in range(n):
            out.append(f"B{name}{k} {name}{k} 0 V = V(vdd) * ({{floor({par}/{2 ** k}) - 2*floor({par}/{2 ** (k + 1)})}})")
    return "\n".join(out)


def freq(tmeas: str, tend: str = "", n: int = 24) -> str:
    """Oscillation frequency of vd = v(outp) - v(outn) between tmeas and tend: every rising and
    every falling zero crossing in the window, each interpolated linearly between the
    simulator's own time points, each set fitted with a straight line against its crossing
    index (least squares period), the two frequencies averaged; at least n crossings of each
    are required.  A fit over all crossings, not first-and-last: the endpoint estimate carries
    the few-fs interpolation jitter of two crossings straight into the period and measured
    supply pushing 0.3 MHz/V off (5 ps against 2.5 ps steps).  The crossings come from the time
    and vd vectors themselves (vector arithmetic, no loop), not from `meas ... when`: meas hands
    its result back through 7 significant digits (10 fs at 10 ns), a quantisation that alone
    scattered the calibrated K by +-0.05-0.1 MHz/V from one time step to the next (issue 11,
    the pushing measurement's noise floor).  meas gives only the rough period that numbers the
    crossings.  Too few crossings (no oscillation) is a script error (an undefined vector), so
    the bench reports nothing rather than a frequency."""
    to = f" to={tend}" if tend else ""
    stop = tend or "1"
    return f"""meas tran tx1 when vd=0 rise=1 from={tmeas}{to}
meas tran tx2 when vd=0 rise=2 from={tmeas}{to}
let tq = time
let npt = length(tq)
let ta = tq[0,npt-2]
let tb = tq[1,npt-1]
let va = vd[0,npt-2]
let vb = vd[1,npt-1]
let win = (ta ge {tmeas}) * (tb le {stop})
let tc = ta - tx1 - va * (tb - ta) / (vb - va + 1e-30)
let fsum = 0
foreach edge 1 -1
  * crossing index from the rough period: rising crossings sit near whole periods after tx1,
  * falling ones near half periods (hence the edge's own rounding offset)
  let kc = floor(tc / (tx2 - tx1) + 0.25 + 0.25 * ($edge))
  let wc = win * ((($edge) * va) lt 0) * ((($edge) * vb) ge 0)
  let m1 = mean(wc)
  let mk = mean(wc * kc)
  let mt = mean(wc * tc)
  let fsum = fsum + (m1 * mean(wc * kc * kc) - mk * mk) / (m1 * mean(wc * kc * tc) - mk * mt)
  let nc = m1 * npt
  if nc < {n - 0.5}
    let fq = too_few_zero_crossings_no_oscillation
  end
end
let fq = 0.5 * fsum
meas tran vmx max vd from={tmeas}{to}
meas tran vmn min vd from={tmeas}{to}
meas tran iav avg i(Vidd) from={tmeas}{to}
let sw = vmx - vmn"""


def run_at(vvar: str, step: str = "CACE{tstep}") -> str:
    """One static run at supply <vvar> with replication code rc, at time step `step`.  setseed +
    reset before every run: it keeps the Monte Carlo sample, and without a reset a second `tran`
    in one session starts from another operating point (a 0.7 MHz offset, found the hard way)."""
    return f"""alterparam vddp = $&{vvar}
alterparam rc = $&rc
setseed CACE[CACE{{seed=12345}} + CACE{{iterations=0}}]
reset
tran {step} CACE{{tstop}} 0 {step}
let vd = v(outp) - v(outn)
{freq("CACE{tmeas}")}
meas tran irf avg i(Viref) from=CACE{{tmeas}}"""


def push_control(nmax: int = 10, ktol: float = 0.1e6) -> str:
    """Static pushing and the replication-code calibration, as a chip's foreground loop.

    K(c) = [f(V0 + dv) - f(V0 - dv)] / (2 dv), measured at replication code c by two static
    transients (dv = 25 mV: the ripple's own window).  Sweep: K at cnom -/+ cstep.  Refinement:
    Illinois regula falsi inside the bracketing pair (an end kept twice in a row has its K
    halved: K(code) is strongly convex at the ripple trough and plain regula falsi crept up
    one side, 7 measurements ending 0.66 MHz/V short), secant extrapolation (LMS step with the measured
    dK/dcode as gain) while no sign change has been seen; stop when |K| < ktol, the bracket has
    closed, or after nmax measurements.  Result: the measured code with the smallest |K|, measured
    once more at the finer step tstep_k, and that |K|; nothing is interpolated into the result.
    Why the second step: at the search's 5 ps the trapezoidal integration biases K by up to
    +0.13 MHz/V against a 1 ps reference (measured at tt/ss/ff, issue 11), more than the tenth
    of R02 the noise floor may take; at 3 ps the bias is within 0.04 MHz/V, and one measurement
    at 3 ps costs what 1.4 at 5 ps do.  The current, swing and frequency reported are that final
    measurement's.
    """
    return f"""
.control
option reltol=CACE{{reltol}}
* --- calibration state: vectors of the constants plot, created before any analysis
let v0 = CACE{{vdd}}
let dv = CACE{{dvdd}}
let vlo = v0 - dv
let vhi = v0 + dv
let cv = vector({nmax})
let kv = vector({nmax})
let icv = vector({nmax})
let swv = vector({nmax})
let fv = vector({nmax})
let irv = vector({nmax})
let st = vector(4)
let fin = vector(6)
let nm = 0
let rc = CACE{{cnom}} - CACE{{cstep}}
let done = 0
let flo = 1
let fhi = 1
let lastside = 0
while done < 0.5
{run_at("vlo")}
  let st[0] = fq
  let st[1] = iav
  let st[2] = sw
  let irv[nm] = irf
  setplot const
{run_at("vhi")}
  let st[3] = (fq - st[0]) / (vhi - vlo)
  let cv[nm] = rc
  let kv[nm] = st[3]
  let fv[nm] = 0.5 * (fq + st[0])
  let icv[nm] = 0.5 * (iav + st[1])
  let swv[nm] = sw
  if st[2] < sw
    let swv[nm] = st[2]
  end
  setplot const
  let kk = st[3]
  echo calib: code $&rc K $&kk Hz/V
  let nm = nm + 1
  * --- bracket: highest code with K < 0, lowest code with K > 0 (K rises with the code)
  let clo = -1
  let klo = 0
  let chi = {CMAX + 1}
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
  if nm < 1.5
    let rc = CACE{{cnom}} + CACE{{cstep}}
  else
    if (clo > -0.5) & (chi < {CMAX + 0.5})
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
      if rc < clo + 0.5
        let rc = clo + 1
      end
      if rc > chi - 0.5
        let rc = chi - 1
      end
      if chi - clo < 1.5
        let done = 1
      end
    else
      let sl = (kv[nm - 1] - kv[nm - 2]) / (cv[nm - 1] - cv[nm - 2])
      if sl < {ktol / 4}
        let sl = {ktol / 4}
      end
      let rc = floor(cv[nm - 1] - 1.5 * kv[nm - 1] / sl + 0.5)
      if rc < 0
        let rc = 0
      end
      if rc > {CMAX}
        let rc = {CMAX}
      end
    end
  end
  if abs(kk) < {ktol}
    let done = 1
  end
  if nm > {nmax - 0.5}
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
* --- result: the measured code with the smallest |K|
let best = 0
let j = 1
while j < nm
  if abs(kv[j]) < abs(kv[best])
    let best = j
  end
  let j = j + 1
end
* --- the reported figure: that code measured again at the finer step tstep_k
let rc = cv[best]
{run_at("vlo", "CACE{tstep_k}")}
  let fin[0] = fq
  let fin[1] = iav
  let fin[2] = sw
  let fin[3] = irf
  setplot const
{run_at("vhi", "CACE{tstep_k}")}
  let fin[4] = (fq - fin[0]) / (vhi - vlo)
  let fin[5] = 0.5 * (fq + fin[0])
  let fin[1] = 0.5 * (iav + fin[1])
  if sw < fin[2]
    let fin[2] = sw
  end
  setplot const
let kfin = fin[4]
echo calib: code $&rc K $&kfin Hz/V (final, at tstep_k)
let code_cal = rc
let kpush = abs(kfin)
let spur_5mhz = 20 * log10(kpush * 0.025 / (2 * 5e6) + 1e-30)
let i_core = fin[1]
let swing_diff = fin[2]
let f_cal = fin[5]
let k_first = kv[0]
let n_meas = nm + 1
let iref = fin[3]
echo $&kpush $&spur_5mhz $&code_cal $&i_core $&swing_diff $&f_cal $&k_first $&n_meas $&iref > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data
* the calibration trace (code, K, f per measurement): model fit and the pushing-vs-code plot
echo $&nm > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
echo $&cv >> CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
echo $&kv >> CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
echo $&fv >> CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
.endc
"""


# ------------------------------------------------------------------ tuning
def tuning_schedule(edges_only: bool, t0: float = 8e-9, tseg: float = 4e-9, tset: float = 2e-9):
    """Segments (frequency code n, fine word) of the staircase.  Frequency code n = 0 is the
    lowest frequency: every coarse capacitor in (cap word = 15 - n); fine word 31 (all fine
    capacitors in) is the bottom of a coarse step, 0 its top."""
    fmax = 2 ** NF - 1
    if edges_only:
        segs = [(0, fmax), (2 ** NC - 1, 0)]
    else:
        segs = [(n, f) for n in range(2 ** NC) for f in (fmax, 0)]
    times = [(t0 + i * tseg, t0 + i * tseg + tset, t0 + (i + 1) * tseg) for i in range(len(segs))]
    return segs, times


def tuning_sources(edges_only: bool) -> str:
    """PWL word drivers for the staircase (bench supply is static here: high level CACE{vdd})."""
    segs, times = tuning_schedule(edges_only)
    lines = ["* --- staircase word drivers (ideal), high level = bench supply"]
    cmax = 2 ** NC - 1
    for name, n, word in (("vc", NC, lambda s: cmax - s[0]), ("vf", NF, lambda s: s[1])):
        for k in range(n):
            pts = []
            # each step 100 ps long, from 10 ps before the segment ends (after its measurement
            # window) into the next settling time: a 10 ps step into the extracted RC netlist
            # stopped ngspice (timestep too small); .6g keeps every time distinct
            for i, s in enumerate(segs):
                level = "CACE{vdd}" if (word(s) >> k) & 1 else "0"
                ta = 0.0 if i == 0 else times[i][0] + 9e-11
                pts.append(f"{ta:.6g} {level}")
                pts.append(f"{times[i][2] - 1e-11:.6g} {level}")
            lines.append(f"V{name}{k} {name}{k} 0 PWL({' '.join(pts)})")
    for k in range(NR):
        lines.append(f"Bvr{k} vr{k} 0 V = V(vdd) * ({{floor(rc/{2 ** k}) - 2*floor(rc/{2 ** (k + 1)})}})")
    return "\n".join(lines)


def tuning_control(edges_only: bool) -> str:
    """f at every segment; f_low (lowest code), f_high = top of the band covered without a gap
    from f_low upwards (a gap between coarse step n's top and step n+1's bottom ends it),
    overlap_min = smallest overlap between adjacent coarse steps (Hz), swing_diff = smallest
    Vpp, i_core = largest DCO supply current over all segments."""
    segs, times = tuning_schedule(edges_only)
    ns = len(segs)
    tstop = times[-1][2]
    body = [f"""
.control
option reltol=CACE{{reltol}}
setseed CACE[CACE{{seed=12345}} + CACE{{iterations=0}}]
reset
let fs = vector({ns})
let sws = vector({ns})
let ics = vector({ns})
tran CACE{{tstep}} {tstop:.4g} 0 CACE{{tstep}}
let vd = v(outp) - v(outn)"""]
    for i, (_, ta, tb) in enumerate(times):
        body.append(freq(f"{ta:.4g}", f"{tb - 2e-11:.4g}", n=7))
        body.append(f"let fs[{i}] = fq\nlet sws[{i}] = sw\nlet ics[{i}] = iav")
    body.append("setplot const")
    if edges_only:
        body.append("""let f_low = fs[0]
let f_high = fs[1]
let overlap_min = 0""")
    else:
        body.append(f"""let f_low = fs[0]
let f_high = fs[1]
let overlap_min = 1e12
let gap = 0
let n = 0
while n < {2 ** NC - 1}
  let ov = fs[2 * n + 1] - fs[2 * n + 2]
  if ov < overlap_min
    let overlap_min = ov
  end
  if ov < 0
    let gap = 1
  end
  if gap < 0.5
    let f_high = fs[2 * n + 3]
  end
  let n = n + 1
end""")
    body.append(f"""let swing_diff = sws[0]
let i_core = ics[0]
let j = 1
while j < {ns}
  if sws[j] < swing_diff
    let swing_diff = sws[j]
  end
  if ics[j] > i_core
    let i_core = ics[j]
  end
  let j = j + 1
end
echo $&f_low $&f_high $&overlap_min $&swing_diff $&i_core > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data
* the staircase itself (one frequency per segment, tuning_schedule order): model fit and plots
echo $&fs > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.steps
.endc""")
    return "\n".join(body)


# ------------------------------------------------------------------ start-up
def startup_sources() -> str:
    """The DCO's own start-up once its reference is there: IREF is the ideal stand-in, ramped
    with the supply.  The bias's start-up (about 1 us, spec D03) is its own bench; the real
    bias here would need a microsecond of 5 GHz transient for a figure no row limits."""
    lines = ["* --- power-on: supply ramp; IREF (ideal stand-in, iref.lib) and word bits come up with it",
             "Biref vdd iref I = irefp * (1 + irs * (V(vdd) - 1.2)) * min(1, max(0, V(vdd) / vddp))",
             "Ikick 0 outp PULSE(0 1u CACE{tramp} 10p 10p 100p 1)"]
    for name, par, n in (("vc", "cw", NC), ("vf", "fw", NF), ("vr", "rc", NR)):
        for k in range(n):
            lines.append(f"B{name}{k} {name}{k} 0 V = V(vdd) * ({{floor({par}/{2 ** k}) - 2*floor({par}/{2 ** (k + 1)})}})")
    return "\n".join(lines)


def startup_control() -> str:
    """Power-on from 0 V.  A perfectly symmetric circuit in a simulator has no noise to start
    from, so the bench injects 0.1 fC (1 uA for 100 ps) into OUTP at the end of the ramp, a
    stand-in for thermal noise.  t_start = time from the end of the ramp until the differential
    swing first reaches 90 % of its final peak."""
    return """
.control
option reltol=CACE{reltol}
setseed CACE[CACE{seed=12345} + CACE{iterations=0}]
reset
tran CACE{tstep} CACE[CACE{tramp} + CACE{tsettle}] 0 CACE{tstep}
let vd = v(outp) - v(outn)
meas tran vmx max vd from=CACE[CACE{tramp} + CACE{tsettle} - 2e-9]
meas tran vmn min vd from=CACE[CACE{tramp} + CACE{tsettle} - 2e-9]
let swing_diff = vmx - vmn
let thr = 0.45 * swing_diff
meas tran t90 when vd=thr rise=1
let t_start = t90 - CACE{tramp}
echo $&t_start $&swing_diff > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
"""
