# The kit's antenna rule Ant.b on both sides of its limit (issue 37; tests/test_drc.py): each
# case one NMOS gate (Activ x GatPoly, `gate` w x l um) whose poly is contacted on the field to a
# Metal1 pad, stacked (Via1..) to a plate `H` um high on the layer `plate`.  The plate's length is
# solved so that the cumulative metal area joined to the gate (every metal the case draws on its
# net, Metal1 up to the plate's layer) over the gate's area lies `steps` 5 nm grid steps of plate
# length from the kit's limit (drc_rules Ant_b of the JSON file run_drc.py hands the deck: never
# typed here): +1 just over (the deck fires at ratio >= limit), -1 just under.  One case per GDS
# column, every PITCH um along x, top cell `antenna`; the kit's antenna deck runs once on it,
# alone (run_drc.py --antenna_only) through the project's DRC gate, bospur.drc.run.
#
#   diode: true    a contacted n+ Activ 0.78 x 0.78 um under the kit's Recog.diode marker (the
#                  kit's dantenna shape) joined to the gate's Metal1 pad: Ant.b no longer
#                  applies (Ant.e, with a protection diode, is 100 x looser)
#   bridge: LAYER  the plate drawn 0.5 um clear of the gate's stack and joined to it on the next
#                  metal up (the DCO's bank-bit gate lines, issue 37): when the plate's layer is
#                  etched it does not reach the gate, and the bridge's own layer adds only the
#                  bridge; its area counts in the solved sum, so joined on its own layer the
#                  plate would be just over
#   expect: pass (no antenna violation anywhere in the case), or the first rule that must fire
#           at the case's gate: Ant.b_<plate layer>; the cumulative ratio carries to every
#           metal above, so Ant.b_<each layer up to TopMetal2> fires there too, and nothing else.
gate: {w: 1.0, l: 0.13}
plate_h: 3.3
cases:
  - {name: m2_one_step_over,            plate: Metal2, steps: 1,  expect: Ant.b_Metal2}
  - {name: m2_one_step_under,           plate: Metal2, steps: -1, expect: pass}
  - {name: m4_one_step_over,            plate: Metal4, steps: 1,  expect: Ant.b_Metal4}
  - {name: m4_one_step_under,           plate: Metal4, steps: -1, expect: pass}
  - {name: m2_one_step_over_with_diode, plate: Metal2, steps: 1,  diode: true, expect: pass}
  - {name: m4_one_step_over_bridged,    plate: Metal4, steps: 1,  bridge: Metal5, expect: pass}
