# An open list with one entry: the bias output current on the extracted netlist.
open:
  - row: D01
    check: iout_dco
    netlist: pex
    where: ss 1.055V
    measured: 70 uA
    limit: 75..125 uA
    why: a case for the tests (tests/test_check.py), not a real shortfall
    plan: none; a test input
