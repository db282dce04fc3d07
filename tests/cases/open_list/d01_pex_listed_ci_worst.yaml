# The entry of d01_pex_listed.yaml with the worst value make test measures for it (70 uA at
# ss 1.055V, the one point it misses): the spec check holds CI's figure to them
# (bospur.check.OPEN_DRIFT_COUNTS, ci_failing).
open:
  - row: D01
    check: iout_dco
    netlist: pex
    where: ss 1.055V
    measured: 70 uA
    ci_worst: 70.0
    ci_failing: [ss 1.055V]
    limit: 75..125 uA
    why: a case for the tests (tests/test_check.py), not a real shortfall
    plan: none; a test input
