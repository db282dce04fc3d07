# DRC rules on both sides of their limits (tests/test_drc.py): each case is drawn in a tiny GDS
# (top cell `limits`, one case every 20 um along x, nothing else in reach of it), and the kit
# deck runs once on it through the project's DRC gate (bospur.drc.run), with only the tables
# of these rules (the kit's --table: the same deck run as in the full sign-off, which runs each
# table as its own klayout process).  Limits are never typed here: `rule` names the kit's rule
# value (drc_rules of the JSON file run_drc.py hands the deck), and the geometry is that value
# plus `steps` grid steps (the kit's 5 nm grid).
#
#   kind: space   two parallel lines `line` um wide, `length` um long, `rule + steps*grid` apart
#   kind: width   one line `rule + steps*grid` um wide, `length` um long
#   expect: pass (no violation anywhere in the case) or the rule name that must fire there,
#           and fire nowhere else.
# Lines are kept narrower than the wide-line spacing thresholds (Mn.e: a line over 0.39 um with
# a parallel run over 1 um), so that only the rule under test applies.
tables: [metaln, topmetal1]
cases:
  - {name: m2_space_at_limit,       layer: Metal2,    kind: space, rule: Mn_b,  steps: 0,  line: 0.30, length: 3.0, expect: pass}
  - {name: m2_space_one_step_past,  layer: Metal2,    kind: space, rule: Mn_b,  steps: -1, line: 0.30, length: 3.0, expect: M2.b}
  - {name: m2_width_at_limit,       layer: Metal2,    kind: width, rule: Mn_a,  steps: 0,  length: 3.0, expect: pass}
  - {name: m2_width_one_step_past,  layer: Metal2,    kind: width, rule: Mn_a,  steps: -1, length: 3.0, expect: M2.a}
  - {name: tm1_space_at_limit,      layer: TopMetal1, kind: space, rule: TM1_b, steps: 0,  line: 2.00, length: 6.0, expect: pass}
  - {name: tm1_space_one_step_past, layer: TopMetal1, kind: space, rule: TM1_b, steps: -1, line: 2.00, length: 6.0, expect: TM1.b}
  - {name: tm1_width_at_limit,      layer: TopMetal1, kind: width, rule: TM1_a, steps: 0,  length: 6.0, expect: pass}
  - {name: tm1_width_one_step_past, layer: TopMetal1, kind: width, rule: TM1_a, steps: -1, length: 6.0, expect: TM1.a}
