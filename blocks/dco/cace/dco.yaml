#--------------------------------------------------------------
# CACE datasheet: dco, LC DCO with coded supply-ripple replication onto the tail
# Limits are NOT typed here: every `spec: <row id>` is replaced by the limit of
# that row in spec/spec.yaml when bospur.cace writes build/dco/cace/.../dco.yaml.
# Benches write SI values (Hz, Hz/V, A, V, s); CACE scales to the units below.
#--------------------------------------------------------------
name:           dco
description:    npn13G2 cross-coupled LC DCO (4.5-5.1 GHz) with cap_cmim coarse/fine banks and a 7-bit coded replication of the supply onto the sg13_lv_nmos tail gate
PDK:            ihp-sg13g2
cace_format:    5.2

authorship:
  designer:         Bospur
  creation_date:    December 16, 2026
  license:          Apache 2.0

paths:
  root:             ..
  schematic:        xschem
  layout:           layout
  netlist:          netlist
  templates:        cace/templates

pins:
  VDD:
    description: Supply, straight from the switched-mode converter (ripple included)
    type: power
    direction: inout
    Vmin: 1.055
    Vmax: 1.32
  VSS:
    description: Ground
    type: ground
    direction: inout
  IREF:
    description: Tail reference current in (bias IOUT_DCO, ~100 uA); this node is the tail gate
    type: signal
    direction: input
  OUTP:
    description: DCO output, positive (tank node)
    type: signal
    direction: output
  OUTN:
    description: DCO output, negative (tank node)
    type: signal
    direction: output
  C[3:0]:
    description: Coarse bank word, VDD = capacitor in (binary weighted)
    type: digital
    direction: input
  F[4:0]:
    description: Fine bank word, VDD = capacitor in (binary weighted)
    type: digital
    direction: input
  R[6:0]:
    description: Replication code (binary weighted), from the calibration
    type: digital
    direction: input

default_conditions:
  vdd:
    description: Supply voltage (1.055 V = 1.08 V minus the 25 mV ripple trough)
    display: Vdd
    unit: V
    typical: 1.2
  corner:
    description: Corner set from spice/corners.lib (every device of the bench, the bias block's included)
    display: Corner
    typical: tt
  iref_netlist:
    description: The bias block's netlist that feeds IREF, as on chip (set by the flow from block.yaml feeds - its schematic on the schematic run, its RC-extracted view on the extracted run; cace/templates/iref_ideal.spice only in the diagnostic variant)
    display: IREF from
    typical: set-by-the-flow
  temperature:
    description: Ambient temperature
    display: Temp
    unit: °C
    typical: 27
  tstep:
    description: Transient step (also its maximum) of the benches and of the pushing calibration (settled, with cubic zero crossings, 5 ps is within 0.056 MHz/V of 1 ps on the schematic and ~0.07 of 2 ps on the extracted view, issue 27; noise_floor.py checks it)
    display: Tstep
    unit: ps
    typical: 5
  tstop:
    description: Length of each static pushing transient (end of its measurement window); the schematic's, the extracted view's is set by block.yaml source_conditions
    display: Tstop
    unit: ns
    typical: 30
  tmeas:
    description: Start of the frequency measurement window, once the start-up has settled (the tail gate and the replication's bias back from the oscillation's onset, issue 27); the schematic's, the extracted view's is set by block.yaml source_conditions
    display: Tmeas
    unit: ns
    typical: 24
  ksettle:
    description: Settling gate of every pushing measurement - K in the window's three equal thirds must agree within ksettle + krel |K| (max - min), else the bench reports an error; ksettle is the 5 ps step's own floor (settled, against 1 ps)
    display: K settle
    unit: MHz/V
    typical: 0.05
  krel:
    description: The settling gate's part proportional to |K| - the two supplies' runs drift apart on the time grid by K dv, so the thirds' scatter grows with |K| (2 % of K moves a search step by 2 % of its length)
    display: K settle, relative
    typical: 0.02
  reltol:
    description: ngspice reltol
    display: Reltol
    typical: 1e-3
  dvdd:
    description: Static supply step each side of vdd (the 25 mV ripple peak)
    display: dVdd
    unit: V
    typical: 0.025
  cnom:
    description: Calibration start (factory default replication code; mid of the codes found over corners and MC, 31..117)
    display: Cnom
    typical: 64
  cstep:
    description: Calibration sweep half-width (codes); 44 and 84 bracket most corners at once
    display: Cstep
    typical: 20
  cword:
    description: Coarse bank word of the pushing bench (frequency code 8, mid band)
    display: Cword
    typical: 7
  fword:
    description: Fine bank word of the pushing bench (mid fine range)
    display: Fword
    typical: 15
  rcode:
    description: Replication code of the tuning and start-up benches (mid calibrated range)
    display: Rcode
    typical: 48
  tramp:
    description: Supply ramp time at power-on
    display: Tramp
    unit: ns
    typical: 20
  tsettle:
    description: Simulated time after the ramp in the start-up bench
    display: Tsettle
    unit: ns
    typical: 30

parameters:
  dco_push:
    display: Pushing, calibrated
    description: Static supply pushing +-25 mV around each DC supply point after the replication-code calibration (sweep + LMS refinement in the bench)
    spec:
      kpush:
        display: Kpush (calibrated)
        description: Measured |df/dVDD| at the calibrated code
        unit: MHz/V
        spec: R02
      spur_5mhz:
        display: Ripple spur at 5 MHz
        description: 20 log10(Kpush 25 mV / (2 x 5 MHz)) from the measured Kpush
        unit: dBc
        spec: R03
      code_cal:
        display: Calibrated code
        description: Replication code found by the calibration
        typical:
          value: any
      i_core:
        display: Core current
        description: DCO supply current at the calibrated code
        unit: mA
        spec: R04
      swing_diff:
        display: Differential swing
        unit: Vpp
        spec: D05
      f_cal:
        display: Frequency at calibration
        unit: GHz
        typical:
          value: any
      k_first:
        display: Kpush at the first sweep code
        unit: MHz/V
        typical:
          value: any
      n_meas:
        display: Pushing measurements used
        typical:
          value: any
      iref:
        display: IREF from the bias
        description: The bias block's IOUT_DCO as the DCO's mirror draws it, at V0 - 25 mV of the calibrated code
        unit: uA
        typical:
          value: any
      k_spread:
        display: K over the window's thirds
        description: Max - min of K measured in the three thirds of the window at the calibrated code (the settling gate holds it within ksettle)
        unit: MHz/V
        typical:
          value: any
    tool:
      ngspice:
        template: tb_dco_push.sch
        format: ascii
        suffix: .data
        variables: [kpush, spur_5mhz, code_cal, i_core, swing_diff, f_cal, k_first, n_meas, iref, k_spread]
    conditions:
      corner:
        enumerate: spec          # spec/spec.yaml conditions.corners
      vdd:
        enumerate: spec_static   # the DC points of conditions.vdd (1.08, 1.2, 1.32)

  dco_push_mc:
    display: Pushing, calibrated, Monte Carlo
    description: Calibration and residual pushing per mismatch sample at the ripple trough
    spec:
      kpush:
        display: Kpush (calibrated)
        unit: MHz/V
        spec: R02
      spur_5mhz:
        display: Ripple spur at 5 MHz
        unit: dBc
        spec: R03
      code_cal:
        display: Calibrated code
        typical:
          value: any
      i_core:
        display: Core current
        unit: mA
        spec: R04
      swing_diff:
        display: Differential swing
        unit: Vpp
        spec: D05
      f_cal:
        display: Frequency at calibration
        unit: GHz
        typical:
          value: any
      k_first:
        display: Kpush at the first sweep code
        unit: MHz/V
        typical:
          value: any
      n_meas:
        display: Pushing measurements used
        typical:
          value: any
      iref:
        display: IREF from the bias
        description: The bias block's IOUT_DCO as the DCO's mirror draws it, at V0 - 25 mV of the calibrated code
        unit: uA
        typical:
          value: any
      k_spread:
        display: K over the window's thirds
        description: Max - min of K measured in the three thirds of the window at the calibrated code (the settling gate holds it within ksettle)
        unit: MHz/V
        typical:
          value: any
    tool:
      ngspice:
        template: tb_dco_push.sch
        format: ascii
        suffix: .data
        variables: [kpush, spur_5mhz, code_cal, i_core, swing_diff, f_cal, k_first, n_meas, iref, k_spread]
    conditions:
      corner:
        enumerate: [mc]
      vdd:
        enumerate: spec_mc       # conditions.monte_carlo.vdd (1.055)
      iterations:                # maximum set from the spec table (40, or the short form's)
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  dco_tuning:
    display: Tuning, every coarse code
    description: Frequency at the bottom and top of every coarse step at the ripple trough; band, coverage, swing, current
    spec:
      f_low:
        display: Lowest frequency
        unit: GHz
        spec: R01
      f_high:
        display: Top of the gap-free band
        unit: GHz
        spec: R01
      overlap_min:
        display: Smallest coarse-step overlap
        description: Top of step n (fine word 0) minus bottom of step n+1 (fine word 31); negative = gap
        unit: MHz
        typical:
          value: any
      swing_diff:
        display: Smallest differential swing
        unit: Vpp
        spec: D05
      i_core:
        display: Largest core current
        unit: mA
        spec: R04
    tool:
      ngspice:
        template: tb_dco_tuning.sch
        format: ascii
        suffix: .data
        variables: [f_low, f_high, overlap_min, swing_diff, i_core]
    conditions:
      corner:
        enumerate: spec
      vdd:
        enumerate: spec_min      # the ripple trough, 1.055 V
      tstep:
        enumerate: [4]

  dco_band:
    display: Band edges, corners
    description: Lowest and highest code at each corner at the ripple trough (the band bench of the Monte Carlo; two codes instead of the tuning staircase's 32, so the extracted view's short form can afford every corner)
    spec:
      f_low:
        display: Lowest frequency
        unit: GHz
        spec: R01
      f_high:
        display: Highest frequency
        unit: GHz
        spec: R01
      overlap_min:
        display: (not measured here)
        unit: MHz
        typical:
          value: any
      swing_diff:
        display: Smallest differential swing
        unit: Vpp
        spec: D05
      i_core:
        display: Largest core current
        unit: mA
        spec: R04
    tool:
      ngspice:
        template: tb_dco_band.sch
        format: ascii
        suffix: .data
        variables: [f_low, f_high, overlap_min, swing_diff, i_core]
    conditions:
      corner:
        enumerate: spec
      vdd:
        enumerate: spec_min
      tstep:
        enumerate: [4]

  dco_band_mc:
    display: Band edges, Monte Carlo
    description: Lowest and highest code per mismatch sample at the ripple trough
    spec:
      f_low:
        display: Lowest frequency
        unit: GHz
        spec: R01
      f_high:
        display: Highest frequency
        unit: GHz
        spec: R01
      overlap_min:
        display: (not measured here)
        unit: MHz
        typical:
          value: any
      swing_diff:
        display: Smallest differential swing
        unit: Vpp
        spec: D05
      i_core:
        display: Largest core current
        unit: mA
        spec: R04
    tool:
      ngspice:
        template: tb_dco_band.sch
        format: ascii
        suffix: .data
        variables: [f_low, f_high, overlap_min, swing_diff, i_core]
    conditions:
      corner:
        enumerate: [mc]
      vdd:
        enumerate: spec_mc
      tstep:
        enumerate: [4]
      iterations:
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  dco_startup:
    display: Start-up from power-on
    description: Supply ramp from 0 V; time from the end of the ramp to 90 % of the final swing
    spec:
      t_start:
        display: Start-up time
        unit: ns
        typical:
          value: any
      swing_diff:
        display: Final differential swing
        unit: Vpp
        spec: D05
    tool:
      ngspice:
        template: tb_dco_startup.sch
        format: ascii
        suffix: .data
        variables: [t_start, swing_diff]
    conditions:
      corner:
        enumerate: spec
      vdd:
        enumerate: spec_extremes
