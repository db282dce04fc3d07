#--------------------------------------------------------------
# CACE datasheet: bias, CMOS bias for the HBT DCO core
# Limits are NOT typed here: `make cace BLOCK=bias` writes build/bias/cace/bias.yaml
# from this file with every `spec: <row id>` replaced by the limit in spec/spec.yaml.
#--------------------------------------------------------------
name:           bias
description:    Beta-multiplier CMOS bias with low-voltage cascodes; reference currents for the HBT DCO core tail and the auxiliary blocks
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
  IOUT_DCO:
    description: Reference current sourced into the DCO tail mirror diode
    type: signal
    direction: output
  IOUT_AUX:
    description: Reference current sourced into the prescaler / slope-generator mirrors
    type: signal
    direction: output

default_conditions:
  vdd:
    description: Supply voltage (1.055 V = 1.08 V minus the 25 mV ripple trough)
    display: Vdd
    unit: V
    typical: 1.2
  vload:
    description: Output node voltage (gate level of the NMOS mirror diode it feeds)
    display: Vload
    unit: V
    typical: 0.65
  tramp:
    description: Supply ramp time at power-on
    display: Tramp
    unit: us
    typical: 1
  corner:
    description: Corner set from spice/corners.lib
    display: Corner
    typical: tt
  temperature:
    description: Ambient temperature
    display: Temp
    unit: °C
    typical: 27

parameters:
  bias_dc:
    display: Bias DC
    description: Output currents, supply current and line sensitivity over corners and supply
    spec:
      iout_dco:
        display: IOUT_DCO
        description: DCO tail reference current
        unit: uA
        spec: D01
      iout_aux:
        display: IOUT_AUX
        description: Auxiliary reference current (half of IOUT_DCO by design)
        unit: uA
        typical:
          value: any
      idd_ua:
        display: IDD
        description: Bias supply current including both outputs
        unit: uA
        spec: D04
      line_sens:
        display: Line sensitivity
        description: dIOUT_DCO/dVDD over +-25 mV, relative
        unit: '%/V'
        spec: D02
    tool:
      ngspice:
        template: tb_bias_dc.sch
        format: ascii
        suffix: .data
        variables: [iout_dco, iout_aux, idd_ua, line_sens]
    conditions:
      corner:
        enumerate: spec     # spec/spec.yaml conditions.corners
      vdd:
        enumerate: spec     # spec/spec.yaml conditions.vdd

  bias_dc_mc:
    display: Bias DC Monte Carlo
    description: Mismatch Monte Carlo (fixed seed) at the ripple trough
    spec:
      iout_dco:
        display: IOUT_DCO
        unit: uA
        spec: D01
      iout_aux:
        display: IOUT_AUX
        unit: uA
        typical:
          value: any
      idd_ua:
        display: IDD
        unit: uA
        spec: D04
      line_sens:
        display: Line sensitivity
        unit: '%/V'
        spec: D02
    tool:
      ngspice:
        template: tb_bias_dc.sch
        format: ascii
        suffix: .data
        variables: [iout_dco, iout_aux, idd_ua, line_sens]
    conditions:
      corner:
        enumerate: [mc]
      vdd:
        enumerate: spec_mc  # spec/spec.yaml conditions.monte_carlo.vdd
      iterations:           # maximum set from the spec table (40, or the short form's)
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1

  bias_startup:
    display: Bias start-up
    description: Power-on from 0 V, time for IOUT_DCO to reach 90 % of final after the ramp
    spec:
      t_start:
        display: Start-up time
        unit: us
        spec: D03
      if_ua:
        display: Final IOUT_DCO
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: tb_bias_startup.sch
        format: ascii
        suffix: .data
        variables: [t_start, if_ua]
    conditions:
      corner:
        enumerate: spec
      vdd:
        enumerate: spec_extremes  # lowest and highest of conditions.vdd
