# An entry naming a check its row does not have: refused with one line.
open:
  - row: D01
    check: iout_aux
    netlist: pex
    where: tt 1.2V
    measured: 1 uA
    limit: 75..125 uA
    why: a case for the tests
    plan: none
