# An entry without a plan: refused with one line.
open:
  - row: D01
    check: iout_dco
    netlist: schematic
    where: tt 1.2V
    measured: 1 uA
    limit: 75..125 uA
    why: a case for the tests
