# Bospur specification table: the single source of limits.
#
# Every bench, CACE datasheet and check reads its limits from here; nothing
# restates a number.  Rows R01..R12 are the brief's twelve rows, in its order,
# with the brief's own words in `brief`.  A limit differs from the brief's
# figure only where `status: revised`, with the hand-analysis reason beside it
# (analysis/derive_spec.py, report in analysis/REPORT.md).  Rows D01.. are
# derived: the brief implies them but does not list them.
#
# Each row has one or more `checks`: a measured quantity, its unit, and a
# `min` and/or `max`.  `brief_figure` is the brief's number for that check
# (null for derived rows).  `owner` is the block whose benches measure it
# ("top" = summed over all blocks at the top level).
#
# A row's `conditions` say where its figures must be measured: every corner of
# `corners` at every supply of `vdd`, and (`mc: true`) every fixed-seed Monte
# Carlo sample at monte_carlo.vdd.  The spec check counts a figure only when
# all those points were measured (bospur.check: "incomplete" names the missing
# ones); `make test`'s short form may measure fewer supplies and samples, as the
# block's block.yaml `short` declares, never fewer corners.  A check may carry
# its own `conditions` (a second method of the same row).
#
# The table was fixed at the first milestone (issue 2); change it only for a
# written engineering reason, never to pass.  Its limits do not change at all:
# every load holds each check's unit, min and max to spec/limits_in_force.yaml,
# the limits in force since that milestone (issue 39).

version: 1

conditions:
  # Supply points of every corner bench.  1.055 V is 1.08 V minus the 25 mV
  # trough of the 50 mVpp ripple: the brief's worst-case point.
  vdd: [1.055, 1.08, 1.2, 1.32]
  vdd_nominal: 1.2
  ripple_vpp: 0.050
  corners: [tt, ss, ff]
  monte_carlo:
    corner: mc            # mismatch models, typical means
    vdd: 1.055
    seed: 12345           # sample k uses seed + k
    samples_signoff: 40   # the brief's 40 fixed-seed samples
    # The brief's CI check keeps "a short fixed-seed Monte Carlo where matching matters": make
    # test's short form measures at least this many samples wherever a row asks for Monte
    # Carlo (block.yaml short.mc_samples, pex_mc_samples); fewer for one row only with its
    # reason (short.coverage.<netlist>.<row>.why).  bospur.check fails a short form below it.
    samples_ci_min: 3
  # What each named corner is, once: the kit corner file of each device family, the kit
  # parameter that orders its sections (the slow side, where it is highest: thicker MOS oxide,
  # longer HBT transit time, higher poly sheet resistance, higher MIM capacitance per area),
  # and the section each named corner loads.  ss is the slow side of every family (less
  # current, lower frequency in our circuits), ff the fast side, mc the typical means with
  # mismatch.  spice/corners.lib must load exactly these, and the kit's own parameters must
  # order them so (bospur.spec.corner_problems, on every load of this table).
  corner_families:
    mos: {file: cornerMOSlv.lib, slow_up: sg13g2_lv_nmos_toxo}
    hbt: {file: cornerHBT.lib, slow_up: vbic_tf}
    res: {file: cornerRES.lib, slow_up: rsh_rppd}
    cap: {file: cornerCAP.lib, slow_up: cap_carea}
  corner_sections:
    tt: {mos: mos_tt, hbt: hbt_typ, res: res_typ, cap: cap_typ}
    ss: {mos: mos_ss, hbt: hbt_wcs, res: res_wcs, cap: cap_wcs}
    ff: {mos: mos_ff, hbt: hbt_bcs, res: res_bcs, cap: cap_bcs}
    mc: {mos: mos_tt_mismatch, hbt: hbt_typ_mismatch, res: res_typ_mismatch, cap: cap_typ_mismatch}
  temperature: 27
  f_ref: 50.0e6
  ripple_divisors: [3, 6, 12]

# One count of each unit: a figure is judged at this resolution, so a limit is inclusive
# and float rounding cannot fail a value that sits on it (125.00000000000001 uA is 125.00 uA),
# while one count past the limit fails.  Counts are finer than any margin worth quoting.
least_count:
  GHz: 0.001
  MHz/V: 0.01
  dBc: 0.01
  mA: 0.001
  uA: 0.01
  "%": 0.01
  "%/V": 0.01
  us: 0.001
  ps: 0.1
  Vpp: 0.001
  LSB: 0.001
  mm^2: 0.0001

rows:
  - id: R01
    name: dco_band
    brief: "The DCO covers 4.5 to 5.1 GHz."
    owner: dco
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055]
      mc: true
      note: "every coarse code, at the ripple trough (1.08 V minus 25 mV)"
    reason: >-
      4.5-5.1 GHz needs a tank capacitance ratio (5.1/4.5)^2 = 1.28; with the
      stated spiral (0.9 nH differential, Q 10) the tank spans 1.082-1.390 pF,
      and 8 % tank-C corner margin at each edge makes it 1.002-1.501 pF, a
      ratio of 1.50.  A 0.60 pF coarse cmim bank (102 fF off-state residue,
      MSB switch 245 um for Q 40) over 0.45 pF of parasitics covers it with
      0.45 pF left for a fixed trim.
    checks:
      - {quantity: f_low, unit: GHz, max: 4.5, brief_figure: 4.5}
      - {quantity: f_high, unit: GHz, min: 5.1, brief_figure: 5.1}

  - id: R02
    name: dco_pushing
    brief: "Pushing at the calibrated replication code is at most 2 MHz/V."
    owner: dco
    status: revised
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.08, 1.2, 1.32]
      mc: true
      note: "static supply steps of +-25 mV around each DC point at the calibrated code; the Monte Carlo at the ripple trough"
    reason: >-
      Contradicts R03 as written: 2 MHz/V with 25 mV peak ripple gives
      20log10(2e6*0.025/(2*5e6)) = -46.0 dBc at 5 MHz, and -44.4 dBc at
      f_ref/12 = 4.17 MHz, a ripple frequency the brief names.  The spur
      formula of R03 at the lowest named ripple frequency (4.17 MHz) allows
      Kpush <= 2*4.17e6*10^(-50/20)/0.025 = 1.054 MHz/V; the limit is set to
      1.0 MHz/V (-50.5 dBc at f_ref/12, -52.0 dBc at 5 MHz).  A 50 mVpp
      sawtooth has a smaller fundamental (15.9 mV) than the sinusoid, so the
      sinusoid sets the limit.
    checks:
      - {quantity: kpush, unit: MHz/V, max: 1.0, brief_figure: 2.0}

  - id: R03
    name: ripple_spur
    brief: "The ripple spur, computed as 20*log10(Kpush*25 mV/(2*f_rip)) at 5 MHz, is at most -50 dBc."
    owner: dco
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.08, 1.2, 1.32]
      mc: true
      note: "computed from the measured Kpush of R02 at f_rip = 5 MHz, at R02's points"
    reason: >-
      Narrow-band FM: a ripple of peak A at f_rip gives sidebands of
      Kpush*A/(2 f_rip) relative to the carrier.  Consistent with R02 as
      revised (-52.0 dBc at 5 MHz for 1.0 MHz/V).
    checks:
      - {quantity: spur_5mhz, unit: dBc, max: -50.0, brief_figure: -50.0}
      # The same row and limit measured a second way: the spur under a real 50 mVpp ripple
      # (sine and sawtooth at f_ref/3, /6, /12) at the calibrated code, demodulated from the
      # DCO's transient (blocks/dco/tb_dco_ripple.py --corners).  Minutes per point: CI (make
      # test) runs its short form on the schematic (block.yaml short.coverage says which
      # points); on the extracted view, 11-13x slower a step, only `make signoff` runs it (the
      # brief: "The full ripple transient runs from make").
      - quantity: spur_ripple
        unit: dBc
        max: -50.0
        brief_figure: -50.0
        run: {schematic: test, pex: signoff}
        # the transient at each corner's calibrated code from the pushing bench's DC points,
        # and at the calibrated code of 5 fixed-seed mismatch samples at 1.08 V (issue 11; the
        # static figure spur_5mhz carries the row's 40-sample Monte Carlo at the trough)
        conditions: {corners: [tt, ss, ff], vdd: [1.08, 1.2, 1.32], mc: {samples: 5, vdd: 1.08}}

  - id: R04
    name: dco_core_current
    brief: "The DCO core draws at most 4 mA."
    owner: dco
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "every coarse code and the calibrated code"
    reason: >-
      With the bank on, tank Q is 9.1 and Rp(diff) = Q*w*L = 231 ohm at
      4.5 GHz.  The loop gain gm*Rp/2 reaches 3 at 1.34 mA and the swing
      (2/pi)*I*Rp reaches D05 at 1.36 mA; x1.5 for the slow corner gives
      2.04 mA.  At 1.055 V headroom caps the swing at 0.81 Vpp (reached at
      2.75 mA).  4 mA holds the bias at its upper limit (D01) through the
      30:1 mirror with 5 % error (3.94 mA).
    checks:
      - {quantity: i_core, unit: mA, max: 4.0, brief_figure: 4.0}

  - id: R05
    name: prescaler_toggle
    brief: "The prescaler toggles at 5.5 GHz."
    owner: prescaler
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "input swing at the D05 minimum"
    reason: >-
      5.1 GHz band edge plus 8 % margin for the DCO's corner spread above the
      band; the code giving 5.1 GHz at the slow tank corner gives 5.30 GHz at
      the fast one.  Only the very top coarse code at the fast corner
      (5.51 GHz) lies above, and the coarse search must not count there.
    checks:
      - {quantity: f_toggle_max, unit: GHz, min: 5.5, brief_figure: 5.5}

  - id: R06
    name: phase_range
    brief: "The phase range is at least 230 ps."
    owner: slope_dac
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "slope, current DAC and resampler together"
    reason: >-
      Resampling on both DCO edges bounds the time error to one DCO period
      (+-T/2) and the current DAC cancels the delta-sigma quantisation; the
      longest period is 1/4.5 GHz = 222.2 ps.  Adding the DCO duty-cycle
      error (3.3 ps), one current-DAC LSB (1.8 ps) and 3-sigma jitter
      (1.3 ps) needs 228.7 ps, inside 230 ps.  The slope's corner spread is
      measured in the range itself.
    checks:
      - {quantity: phase_range, unit: ps, min: 230.0, brief_figure: 230.0}

  - id: R07
    name: adc_linearity
    brief: "DNL is at most 0.5 LSB and INL at most 1 LSB."
    owner: sar_adc
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "extracted capacitor weights in a behavioural loop, major-carry codes at transistor level"
    reason: >-
      Kit cmim mismatch is 1 %/sqrt(area in um^2).  A 2.5 x 2.5 um unit
      (9.8 fF, sigma 0.40 %) gives a 3-sigma DNL of 0.135 LSB at the MSB
      carry and a 3-sigma INL of 0.068 LSB; layout, not matching, sets
      the real figure.
    checks:
      - {quantity: dnl, unit: LSB, max: 0.5, brief_figure: 0.5}
      - {quantity: inl, unit: LSB, max: 1.0, brief_figure: 1.0}

  - id: R08
    name: comparator_offset
    brief: "Comparator offset sigma is at most 0.25 LSB."
    owner: sar_adc
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "sigma over the fixed-seed samples; the nominal offset at each corner"
    reason: >-
      With a 0.3 V range the LSB is 2.34 mV, so sigma <= 0.586 mV; with
      A_VT 3.9 mV um the NMOS input pair needs 89 um^2 per device, or 133 um^2
      so that 40 MC samples pass with two standard errors of margin; feasible.
    checks:
      - {quantity: offset_sigma, unit: LSB, max: 0.25, brief_figure: 0.25}

  - id: R09
    name: slope_supply_sensitivity
    brief: "The slope changes by at most 1% over +-25 mV."
    owner: slope_dac
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "static supply steps of +-25 mV around each VDD point"
    reason: >-
      A cascode source (gm*ro = 100, V_A 10 V) moves I_SG by 0.005 % over
      50 mV; the reference current at D02's limit (15 %/V) moves it by
      0.75 %, total 0.76 %; C_SG has no supply dependence.
    checks:
      - {quantity: slope_change, unit: "%", max: 1.0, brief_figure: 1.0}

  - id: R10
    name: resample_margin
    brief: "Resample margin is at least 40 ps."
    owner: prescaler
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "at 5.5 GHz, after the t_d sweep calibration"
    reason: >-
      T/2 at 5.5 GHz is 90.9 ps; minus half a 10 ps t_d step, half a 20 ps
      flip-flop aperture and 5 ps of t_d ripple wobble, 70.9 ps remain.
    checks:
      - {quantity: resample_margin, unit: ps, min: 40.0, brief_figure: 40.0}

  - id: R11
    name: non_dco_current
    brief: "Non-DCO current is at most 1.5 mA."
    owner: top
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "sum of all blocks except the DCO core, over the whole supply range"
    reason: >-
      Budget (estimate): bias 0.3 (0.23), prescaler and resampler 0.6 (0.53),
      slope generator and DAC 0.3 (0.19), SAR ADC 0.3 (0.11) mA.
    checks:
      - {quantity: i_non_dco, unit: mA, max: 1.5, brief_figure: 1.5}

  - id: R12
    name: tile_area
    brief: "The tile area is at most 0.5 mm^2."
    owner: top
    status: confirmed
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.2]
      mc: true
      note: "finished tile bounding box: one GDS serves every corner and sample, the top-level run reports it with each"
    reason: >-
      Spiral with keep-out 0.06 mm^2, SAR ADC 0.02, the rest 0.035; x1.5 for
      routing and decoupling gives 0.18 mm^2; the reference design took
      0.39 mm^2 in 40 nm.
    checks:
      - {quantity: area, unit: mm^2, max: 0.5, brief_figure: 0.5}

  # ------------------------------------------------------------- derived rows
  - id: D01
    name: bias_iout_dco
    brief: null
    owner: bias
    status: derived
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "output at 0.65 V"
    reason: >-
      The DCO tail mirrors IOUT_DCO 30:1.  Upper: 4 mA core (R04) / 30 / 1.05
      (mirror error) = 127 uA, so 125 uA.  Lower: the core needs 2.04 mA at
      the slow corner for a start-up loop gain of 3 and the D05 swing;
      / 30 / 0.95 = 71.5 uA, so 75 uA (loop gain 5.0, 0.66 Vpp nominal).
    checks:
      - {quantity: iout_dco, unit: uA, min: 75.0, max: 125.0, brief_figure: null}

  - id: D02
    name: bias_line_sensitivity
    brief: null
    owner: bias
    status: derived
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "+-25 mV around each VDD point"
    reason: >-
      The replication code nulls the whole tail's supply sensitivity; the bias
      may use at most a quarter of the replication range (+-60 %/V of tail
      current), so |dI/I/dVDD| <= 15 %/V.
    checks:
      - {quantity: line_sens, unit: "%/V", min: -15.0, max: 15.0, brief_figure: null}

  - id: D03
    name: bias_startup
    brief: null
    owner: bias
    status: derived
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.32]
      mc: false
      note: "1 us supply ramp from 0 V to the lowest and highest supply; start-up is not set by matching"
    reason: "The replication calibration (tens of us) starts after power-on; the bias must settle well before: 5 us."
    checks:
      - {quantity: t_start, unit: us, max: 5.0, brief_figure: null}

  - id: D04
    name: bias_supply_current
    brief: null
    owner: bias
    status: derived
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "both outputs loaded"
    reason: "The bias's share of the 1.5 mA non-DCO budget (R11), both outputs included."
    checks:
      - {quantity: idd_ua, unit: uA, max: 300.0, brief_figure: null}

  - id: D05
    name: dco_swing
    brief: null
    owner: dco
    status: derived
    conditions:
      corners: [tt, ss, ff]
      vdd: [1.055, 1.08, 1.2, 1.32]
      mc: true
      note: "every coarse code and the calibrated code"
    reason: >-
      The HBT CML prescaler switches fully with 8 VT = 0.207 Vpp differential
      at its input (27 C); 0.4 Vpp gives 1.9x margin against the DCO's
      amplitude spread.  The core gives 0.66 Vpp at D01's minimum and at most
      0.81 Vpp (headroom at 1.055 V).
    checks:
      - {quantity: swing_diff, unit: Vpp, min: 0.4, brief_figure: null}
