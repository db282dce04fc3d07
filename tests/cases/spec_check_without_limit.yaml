# Malformed spec table for tests/test_analysis.py: row R04's check has neither
# min nor max, so analysis/derive_spec.py must refuse it and name R04.
version: 1
conditions: {corners: [tt], vdd: [1.055, 1.2], ripple_vpp: 0.05, temperature: 27, f_ref: 50.0e6, ripple_divisors: [3, 6, 12]}
rows:
  - id: R04
    name: dco_core_current
    brief: "The DCO core draws at most 4 mA."
    owner: dco
    status: confirmed
    reason: "test case"
    conditions: {corners: [tt], vdd: [1.2], mc: false}
    checks:
      - {quantity: i_core, unit: mA, brief_figure: 4.0}
