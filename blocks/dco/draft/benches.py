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


def reduction(body: str, *declared: str) -> str:
    """A least or greatest value computed inside ngspice (issue 38), between comment lines that
    declare it: `* reduce: OUT = ...` (what the code computes, in the grammar of
    tests/test_bench_reductions.py), the code, `* reduce end`, indented as the code's first line.
    The comments change nothing ngspice runs.  tests/test_bench_reductions.py runs every marked
    block of the committed templates in ngspice on unequal inputs in both orders and holds it to
    its declaration (min and max changing places fails, naming the reduction), holds a judged
    quantity's sense to its spec limit (a `min` limit is judged on the least, a `max` on the
    greatest), and fails on a running-extreme idiom outside a marked block."""
    ind = body[:len(body) - len(body.lstrip(" "))]
    return "\n".join([f"{ind}* reduce: {d}" for d in declared] + [body, f"{ind}* reduce end"])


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


def crossings() -> str:
    """Zero crossings of vd, once per run (freq's windows read them): tca, the crossing time of
    every interval [tq1, tq2] of the simulator's own time points (meaningful only where vd
    changes sign in it): the root of the cubic through the four time points around it, from
    the linear estimate between the two that straddle it and one Newton step on the cubic (the
    step converges to ~1e-18 s)."""
    return """let tq = time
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
let tca = tq1 + uq - pq / (dpq + 1e-30)"""


def freq(tmeas: str, tend: str = "", n: int = 24, parts: bool = False, cross: bool = True) -> str:
    """Oscillation frequency fq of vd = v(outp) - v(outn) between tmeas and tend (and, with
    parts, fpart[0..2] in its three equal thirds): every rising and every falling zero crossing
    in the window, each set fitted with a straight line against its crossing index (least-squares
    period), the two frequencies averaged; at least n crossings of each are required in the whole
    window (n/3 in each third).  A fit over all crossings, not first-and-last: the endpoint
    estimate carries the interpolation error of two crossings straight into the period.

    Each crossing is the root of the cubic through the simulator's own four time points around
    it (crossings(), computed once per run; cross=False reuses them).  Linear interpolation alone errs by up to ~17 fs at a
    5 ps step (the waveform's curvature at the crossing: its harmonics), an error that follows
    the crossing's phase against the time grid, which sweeps through a cycle every few ns: the
    least-squares frequency of a 2 ns part then wandered by +-5 kHz, and K from two runs by
    +-0.13 MHz/V (issue 27, schematic ss 1.08 V at 5 ps; 0.012 with the cubic, whole 6 ns
    windows agreed to 0.001 either way).  The parts, and the settling gate that reads them
    (push_control), need the cubic.

    The crossings come from the time and vd vectors themselves (vector arithmetic, no loop),
    not from `meas ... when`: meas hands its result back through 7 significant digits (10 fs at
    10 ns), a quantisation that alone scattered the calibrated K by +-0.05-0.1 MHz/V (issue 11).
    meas gives only the rough period that numbers the crossings.  Too few crossings (no
    oscillation) is a script error (an undefined vector), so the bench reports nothing rather
    than a frequency."""
    to = f" to={tend}" if tend else ""
    stop = tend or "1"
    lines = [crossings()] if cross else []
    lines.append(f"""meas tran tx1 when vd=0 rise=1 from={tmeas}{to}
meas tran tx2 when vd=0 rise=2 from={tmeas}{to}
let tc = tca - tx1""")
    if parts:
        # the window's end: tend, or the run's last time point
        lines.append(f"let fpart = vector(3)\nlet tw0 = {tmeas}\nlet tw3 = {tend or 'tq[npt-1]'}")
    wins = [("fq", tmeas, stop, n)]
    if parts:
        for k in range(3):
            wins.append((f"fpart[{k}]", f"(tw0 + {k} * (tw3 - tw0) / 3)", f"(tw0 + {k + 1} * (tw3 - tw0) / 3)",
                         max(3, n // 3)))
    for target, ta, tb, nmin in wins:
        lines.append(f"""let win = (tq1 ge {ta}) * (tq2 le {tb})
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
  if nc < {nmin - 0.5}
    let {target.split('[')[0]} = too_few_zero_crossings_no_oscillation
  end
end
let {target} = 0.5 * fsum""")
    window = f"from {tmeas}" + (f" to {tend}" if tend else "")
    lines.append(reduction(f"""meas tran vmx max vd from={tmeas}{to}
meas tran vmn min vd from={tmeas}{to}""", f"vmx = greatest vd over time {window}", f"vmn = least vd over time {window}"))
    lines.append(f"""meas tran iav avg i(Vidd) from={tmeas}{to}
let sw = vmx - vmn""")
    return "\n".join(lines)


def run_at(vvar: str, step: str = "CACE{tstep}") -> str:
    """One static run at supply <vvar> with replication code rc, at time step `step`, from the
    circuit's own DC operating point at that supply (the kick starts the oscillation): each
    supply point is its own DC solution, so every slow node's DC response to the supply step is
    in it, and the window [tmeas, tstop] is read only once the start-up has settled (the gate in
    push_control).  setseed + reset before every run: it keeps the Monte Carlo sample, and
    without a reset a second `tran` in one session starts from another operating point (a
    0.7 MHz offset, found the hard way).  Leaves fq (the window), fpart (its thirds), iav, sw
    and irf (IREF's mean) in the run's plot."""
    return f"""alterparam vddp = $&{vvar}
alterparam rc = $&rc
setseed CACE[CACE{{seed=12345}} + CACE{{iterations=0}}]
reset
tran {step} CACE{{tstop}} 0 {step}
let vd = v(outp) - v(outn)
{freq("CACE{tmeas}", parts=True)}
meas tran irf avg i(Viref) from=CACE{{tmeas}}"""


def quad_step() -> str:
    """Inside a bracket [clo, chi], the root of the parabola through the three measured points
    of smallest |K| replaces the regula falsi step when it falls strictly inside the bracket.
    K(code) is convex at the trough: over the issue-27 calibrations (schematic, every corner,
    supply and 6 samples; extracted tt/ss/ff 1.08 V) the parabola through the first three
    points fell within one code of the null the search ended on in 12 of 16, where the chord
    (Illinois) needed one or two measurements more."""
    return """        * the three measured points of smallest |K|
""" + reduction("""        let a0 = 1e30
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
        end""", "i0 = j at least abs(kv[j]) over j in 0..nm - 1", "i1 = j at 2nd least abs(kv[j]) over j in 0..nm - 1",
                   "i2 = j at 3rd least abs(kv[j]) over j in 0..nm - 1") + """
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
""" + reduction("""            let in1 = (r1 gt clo + 0.5) * (r1 lt chi - 0.5)
            let in2 = (r2 gt clo + 0.5) * (r2 lt chi - 0.5)
            if in1 > 0.5
              let qr = r1
            end
            if in2 > 0.5
              if (in1 < 0.5) | (abs(r2 - cv[i0]) < abs(r1 - cv[i0]))
                let qr = r2
              end
            end""", "qr = r at least abs(r - cv[i0]) over r in (r1, r2) where clo + 0.5 < r < chi - 0.5 else qr") + """
          end
        end
        if (qr > clo + 0.5) & (qr < chi - 0.5)
          let rc = floor(qr + 0.5)
        end"""


def push_control(nmax: int = 10, ktol: float = 0.1e6) -> str:
    """Static pushing and the replication-code calibration, as a chip's foreground loop.

    K(c) = [f(V0 + dv) - f(V0 - dv)] / (2 dv), measured at replication code c by two static
    transients (dv = 25 mV: the ripple's own window), each from its own DC operating point.

    Settling (issue 27).  Each run starts from the non-oscillating operating point.  When the
    oscillation starts, the tail gate (IREF: the 50x tail MT's gate capacitance on the 1x diode
    MD) is kicked by ~10 mV and relaxes with tau ~2.3 ns; the swing, the replication's bias
    (vpr, voff: tau ~4 ns on the schematic) and the frequency follow.  On the extracted view K
    (ss 1.08 V, code 127) was +0.06, -0.32, -0.46 MHz/V in the thirds of the old 8-14 ns window
    and settles to -0.57 (tau ~2.2 ns): within 0.02 by 16 ns; the schematic's K only by ~24 ns.
    Every measurement is gated: K in the window's three equal thirds must agree within
    ksettle + krel |K| (max - min), or the bench stops, reports nothing and says why (an error
    line: the spec check shows FAIL).  ksettle is about the step's own floor (5 ps against 1 ps
    and reltol/100, settled: up to 0.056 MHz/V on the schematic, noise_floor.py); krel (2 %) because the two supplies' runs drift apart on the time
    grid by K dv, so the thirds scatter more where |K| is large (the search's first codes).
    For a node settling as exp(-t/tau), the whole window's K is off from the settled value by
    less than the thirds' spread while tau is under twice a third's length (4 ns at the
    extracted view's 16-22 ns); the slower nodes were measured apart: the HBTs' self-heating
    (tau ~11 ns) started at its settled temperature moved K by 0.01 MHz/V at most (tt,
    extracted), and the vt divider (tau ~60 ns) is at its DC value in every run, since every
    run starts from its own operating point (a code changed inside a running transient
    disturbed it by 0.4 mV, which moved K by 0.08 MHz/V for ~100 ns: hence one code per run).
    noise_floor.py reruns every calibrated point at 40-60 ns and 1 ps (make signoff).

    Search: K at cnom -/+ cstep.  Refinement inside the bracketing pair: the root of the
    parabola through the three points of smallest |K| when it falls inside the bracket
    (quad_step: K(code) is convex at the ripple trough), else Illinois regula falsi (an end kept
    twice in a row has its K halved: plain regula falsi crept up one side); secant extrapolation (LMS step with the measured
    dK/dcode as gain) while no sign change has been seen; stop when |K| < ktol, the bracket has
    closed, or after nmax measurements.  Result: the measured code with the smallest |K| and
    its measured K, current, swing and frequency; nothing is interpolated into the result.
    (Until issue 27 that code was measured once more at a 3 ps step: against a 1 ps reference
    the 5 ps step had biased K by up to 0.21 MHz/V, but that was read in unsettled windows,
    whose transient itself depends on the step.  Settled, the 5 ps figure is within 0.056
    MHz/V of 1 ps at reltol/100 at every corner and supply of the schematic (noise_floor.py),
    within 0.004-0.063 of 2 ps on the extracted view (ss, tt, ff), and 3 ps only halves that;
    the second measurement cost 1.5-1.7 of the search's.)

    `let cpin = -1` is the hook for scripts that rerun one code (noise_floor.py,
    tb_dco_ripple.py): cpin >= 0 measures that code once, no search.
    """
    swing_lower = reduction("""  let swv[nm] = sw
  if st[2] < sw
    let swv[nm] = st[2]
  end""", "swv[nm] = least of (st[2], sw)")
    spread = reduction("""  let kmx = kp[0]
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
  end""", "kmx = greatest kp[j] over j in 0..2", "kmn = least kp[j] over j in 0..2")
    bracket = reduction(f"""  let clo = -1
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
  end""", "clo = greatest cv[j] over j in 0..nm - 1 where kv[j] < 0 else -1",
                        "klo = kv[j] at greatest cv[j] over j in 0..nm - 1 where kv[j] < 0 else 0",
                        f"chi = least cv[j] over j in 0..nm - 1 where kv[j] >= 0 else {CMAX + 1}",
                        "khi = kv[j] at least cv[j] over j in 0..nm - 1 where kv[j] >= 0 else 0")
    # a code is a whole number: `rc < clo + 0.5` is rc < clo + 1
    inside = reduction("""      if rc < clo + 0.5
        let rc = clo + 1
      end
      if rc > chi - 0.5
        let rc = chi - 1
      end""", "rc = greatest of (rc, clo + 1)", "rc = least of (rc, chi - 1)")
    slope_floor = reduction(f"""      if sl < {ktol / 4}
        let sl = {ktol / 4}
      end""", f"sl = greatest of (sl, {ktol / 4})")
    code_range = reduction(f"""      if rc < 0
        let rc = 0
      end
      if rc > {CMAX}
        let rc = {CMAX}
      end""", "rc = greatest of (rc, 0)", f"rc = least of (rc, {CMAX})")
    best = reduction("""  let best = 0
  let j = 1
  while j < nm
    if abs(kv[j]) < abs(kv[best])
      let best = j
    end
    let j = j + 1
  end""", "best = j at least abs(kv[j]) over j in 0..nm - 1")
    return f"""
.control
option reltol=CACE{{reltol}}
* --- calibration state: vectors of the constants plot, created before any analysis
let v0 = CACE{{vdd}}
let dv = CACE{{dvdd}}
let vlo = v0 - dv
let vhi = v0 + dv
let ktl = CACE{{ksettle}}
let ktr = CACE{{krel}}
let cv = vector({nmax})
let kv = vector({nmax})
let ksv = vector({nmax})
let icv = vector({nmax})
let swv = vector({nmax})
let fv = vector({nmax})
let irv = vector({nmax})
let st = vector(4)
let fpl = vector(3)
let kp = vector(3)
let nm = 0
let rc = CACE{{cnom}} - CACE{{cstep}}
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
{run_at("vlo")}
  let st[0] = fq
  let st[1] = iav
  let st[2] = sw
  let irv[nm] = irf
  let fpl[0] = fpart[0]
  let fpl[1] = fpart[1]
  let fpl[2] = fpart[2]
  setplot const
{run_at("vhi")}
  let st[3] = (fq - st[0]) / (vhi - vlo)
  let kp[0] = (fpart[0] - fpl[0]) / (vhi - vlo)
  let kp[1] = (fpart[1] - fpl[1]) / (vhi - vlo)
  let kp[2] = (fpart[2] - fpl[2]) / (vhi - vlo)
  let cv[nm] = rc
  let kv[nm] = st[3]
  let fv[nm] = 0.5 * (fq + st[0])
  let icv[nm] = 0.5 * (iav + st[1])
{swing_lower}
  setplot const
  * --- settling gate: K in the window's three thirds, max - min
{spread}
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
{bracket}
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
      if nm > 2.5
{quad_step()}
      end
{inside}
      if chi - clo < 1.5
        let done = 1
      end
    else
      let sl = (kv[nm - 1] - kv[nm - 2]) / (cv[nm - 1] - cv[nm - 2])
{slope_floor}
      let rc = floor(cv[nm - 1] - 1.5 * kv[nm - 1] / sl + 0.5)
{code_range}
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
end
* the calibration trace (code, K, f, spread of K over the thirds per measurement): model fit
* and the pushing-vs-code plot
echo $&nm > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
echo $&cv >> CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
echo $&kv >> CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
echo $&fv >> CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
echo $&ksv >> CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.cal
if unsettled > 0.5
  * no figure from a window that has not settled: an error the spec check shows as FAIL
  let kpush = pushing_window_not_settled
else
  * --- result: the measured code with the smallest |K|, as measured
{best}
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
  echo $&kpush $&spur_5mhz $&code_cal $&i_core $&swing_diff $&f_cal $&k_first $&n_meas $&iref $&k_spread > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data
end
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
let vd = v(outp) - v(outn)
{crossings()}"""]
    for i, (_, ta, tb) in enumerate(times):
        body.append(freq(f"{ta:.4g}", f"{tb - 2e-11:.4g}", n=7, cross=False))
        body.append(f"let fs[{i}] = fq\nlet sws[{i}] = sw\nlet ics[{i}] = iav")
    body.append("setplot const")
    if edges_only:
        body.append("""let f_low = fs[0]
let f_high = fs[1]
let overlap_min = 0""")
    else:
        # the band's top is fs at the first gap (the least n whose step's top lies below the next
        # step's bottom), not the greatest frequency: a gap leaves what lies above it unreachable
        body.append("let f_low = fs[0]\n" + reduction(f"""let f_high = fs[1]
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
end""", f"overlap_min = least fs[2 * n + 1] - fs[2 * n + 2] over n in 0..{2 ** NC - 2}",
                  f"f_high = fs[2 * n + 1] at least n over n in 0..{2 ** NC - 1} where n == {2 ** NC - 1} or fs[2 * n + 1] < fs[2 * n + 2]"))
    body.append(reduction(f"""let swing_diff = sws[0]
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
end""", f"swing_diff = least sws[j] over j in 0..{ns - 1}", f"i_core = greatest ics[j] over j in 0..{ns - 1}"))
    body.append(f"""echo $&f_low $&f_high $&overlap_min $&swing_diff $&i_core > CACE{{simpath}}/CACE{{filename}}_CACE{{N}}.data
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
""" + reduction("""meas tran vmx max vd from=CACE[CACE{tramp} + CACE{tsettle} - 2e-9]
meas tran vmn min vd from=CACE[CACE{tramp} + CACE{tsettle} - 2e-9]""",
                "vmx = greatest vd over time from CACE[CACE{tramp} + CACE{tsettle} - 2e-9]",
                "vmn = least vd over time from CACE[CACE{tramp} + CACE{tsettle} - 2e-9]") + """
let swing_diff = vmx - vmn
let thr = 0.45 * swing_diff
""" + reduction("meas tran t90 when vd=thr rise=1", "t90 = least time where vd rises through thr") + """
let t_start = t90 - CACE{tramp}
echo $&t_start $&swing_diff > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
"""
