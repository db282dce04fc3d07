# The out-of-reach case with one attempt short: two recorded attempts do not make a figure
# out of reach, so it blocks a release.
open:
  - row: D01
    check: iout_dco
    netlist: pex
    where: ss 1.055V
    measured: 70 uA
    limit: 75..125 uA
    why: a case for the tests (tests/test_inventory.py), not a real shortfall
    plan: none; a test input
    analysis: "a made-up bound for the test: the mirror cannot exceed 72 uA at 1.055 V"
    attempts:
      - {what: "first try", figure: "68 uA"}
      - {what: "second try", figure: "70 uA"}
    best: 71 uA
