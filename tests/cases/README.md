# Test inputs written by the project

- `spec_check_without_limit.yaml`: a spec table whose row has a check with neither min nor max.
- `cace_run_nodata/`: a CACE run folder in which the ss/1.055 V run wrote no data
  (the ngspice error a non-converging bench leaves), beside a good tt run.
- `pex_audit/`: a tiny schematic netlist and extracted views of it, one honest
  (`extracted_good.spice`) and one per way an extraction can lie (a cap_cmim turned into a
  plain C, a critical net without resistance, a MOS finger lost, a stubbed HBT not put back);
  `bospur.pex.audit` must pass the first and fail each other (tests/test_pex.py).
  `pex_audit/edits.yaml`: edits of the honest view one step past the audit's limits, each side (a
  MOS W or L, a MIM w, a resistor l one 5 nm grid step off; one MOS finger, MIM or HBT Nx more or
  fewer; the one resistor of a critical net removed), each must fail for that reason; and at the
  limits (the same sizes in another notation, a critical net on one resistor), which must pass.
- `open_list/`: open lists (spec/open.yaml's form): one entry for D01 on the extracted
  netlist, one naming a check its row lacks, one without a plan, and the empty list.
- `open_list/out_of_reach.yaml`: a figure with an analysis, three recorded attempts and the best
  figure (the only kind a release may carry); `two_attempts.yaml` the same one attempt short;
  `not_built_unknown.yaml` a not-built entry naming no inventory item; `not_built_no_plan.yaml`
  one without a plan; `bias_drc_listed.yaml` and `bias_part_listed.yaml` a built view and a
  built part listed as not built (stale).
- `junit/tests_mixed.xml`: a pytest junit report with a passing, a failing and a skipped module,
  for the inventory's `test:` evidence.
- `lef/`: LEF abstracts of the tiny block tests/test_lef.py draws with kit layers in a temporary
  GDS (box x 0..40, y -0.07..60 um, pins IN/Metal3, OUT/Metal4, VDD and VSS/TopMetal2, an
  inductor marker octagon in y 20..60): `good.lef` must pass `bospur.lef.problems`; each other
  case is good.lef with one fault just past what the check allows, named in its first line
  (SIZE one 5 nm grid step short, a pin left out, a port on the wrong layer, DIRECTION or USE
  missing, a 5 nm sliver of the keep-out unobstructed on TopMetal1, the keep-out cut as Magic
  cut the DCO's, an OBS one step outside the box, the spiral's own label as a pin), and must
  fail for that reason alone.  `magic_raw.lef` is what Magic writes for the block (SIZE by
  the metals, no DIRECTION, the keep-out open at the chamfers); `bospur.lef.finish` must make
  it pass.
- `spiral_continuity/edits.yaml`: edits of the standalone DCO spiral (drawn by
  `blocks/dco/spiral/spiral_layout.py` in the test, never committed as GDS): one via group
  removed (each of the four), the TopMetal2 crossing, the TopMetal1 underpass, the LA lead and
  the centre-tap lead cut, a terminal's pin or label removed, every via cut; and the changes
  just inside (one cut left per group, a notch that leaves a neck, the cuts moved into a
  sub-cell), and one 5 nm grid step each side of a cut crossing (a 5 nm neck left in the
  TopMetal2 crossing or the TopMetal1 underpass, and the slot one step further).  The layout
  rule `spiral_continuity` must fail each break for its named reason and pass the rest
  (tests/test_layout_rules.py).
- `lvs/`: `lvs/make_cases.py` builds kit LVS databases of a tiny two-MIM cell (C1 on nets
  A/B, C2 on C/D) in a scratch folder, once per test run (databases are build products, never
  committed): the kit deck in flat mode on `match` (clean), `port` (a second label X on net A:
  every pair Match, the log a port mismatch 'A,X' vs. 'A') and `short_b_d` (a Metal5 bridge
  shorting B and D), and copies of the clean one edited as code: `log_warning` a warning in
  the log, `log_info` an info entry, `no_pair` the cross-reference without its circuit pair.  bospur.lvs.verdict must
  call only the clean one and the info one a match; bospur.faults.lvs_caught must count the
  short as caught only for a fault naming B and D (tests/test_lvs.py).  `make_cases.py` also
  runs the clean layout against CDLs whose C1 is one 5 nm grid step wider (w) or shorter (l):
  the kit's deep-mode LVS must fail naming C1 (run live, nothing saved).
- `sensitivity/`: `extracted.spice`, a tiny extracted view in kpex's naming (a net with two labels
  `CT|VDD`, an unlabelled net `\$7`, a capacitor-plate port `PLATE_MINUS` strapped into the OUT
  network, a stub port `Q1_E`, a net IN no group names), and `groups.yaml`, bospur.sensitivity
  settings naming six groups (whole networks by pin, joined label, pattern `$*` and stub port;
  one port) and a cumulative variant.  tests/test_sensitivity.py writes out by hand which R and
  C lines each group owns: the empty variant must be the file byte for byte, each R-shorted
  variant must change exactly its group's R values to 1 mohm, each C-removed one delete exactly
  its group's capacitors.  `bad_*.yaml` are groups.yaml with one fault named in their first line
  (a variant naming a misspelled group, a net, a port and a pattern the netlist lacks, a variant
  that changes nothing); each must fail in one line.
- `swing_knee/knee_cases.yaml`: K slope against swing for the DCO's swing-knee finder
  (`blocks/dco/swing_knee.py`): issue 19's ss figures (a knee between 0.63 and 0.74 Vpp), the
  same shuffled, a point exactly at zero, and the cases it must refuse (no sign change either
  way, two sign changes, one point, a repeated swing, a NaN), and null margins against swing for
  the edge below which no code nulls (the window measured at ss: a null lost going down and
  back at the bottom; lost once; never held; held only at the bottom); `swing_knee/runs.yaml`: two
  synthetic decks' points written from a linear model (K = K_native + df/dI dI/dVDD per code)
  above and below the knee, whose K, K slope, df/dI by both methods and null verdict are known
  (tests/test_swing_knee.py).
- `ports/`: the port lists of one block in its five views (tests/test_ports.py, bospur.ports):
  `dco/` copies of the DCO's block.yaml (top and pins), symbol, LEF, schematic netlist (as
  xschem writes it) and Verilog-A model as landed with issue 30, which must agree; `swapped/`
  the same files with two ports swapped, a different pair in each (block.yaml OUTP/OUTN, symbol
  C0/C1, LEF R5/R6 - the names moved on the pins' geometry -, netlist `.subckt` R0/R1 - issue 31's
  swap, which the kit's LVS matches by name -, model F3/F4): each must fail naming that view and
  that swap alone; `landed/` the model and LEF as issue 30 found them (module `dco_va` without
  IREF; Magic's pin order), which must fail.
- `datasheet/`: `page.md`, a datasheet page of the bias's form (prose with device sizes and a
  density that are no layout facts, a generated section TABLE, a record OLD marked history with
  its heading, an empty section, FIGURES and an empty FIGURES-SIGNOFF); `signoff.json` and
  `bias.cdl`, a layout sign-off and a CDL for the short-form build tests/test_datasheet.py
  writes (its results from a fixed formula at every point the bias's short form asks for);
  `edits.yaml`, one fault each of the page made good from them (a worst value or margin two
  least counts off, a verdict, a `where`, a row left off or added, the area, outline, R count,
  DRC count or a device count off by one step, the Layout line missing, the form misstated,
  the generated statement edited, a stamp one digit off or missing or claimed for other views,
  a record without its heading, an area, outline or R/C count written by hand, a section
  without its END or inside another, FIGURES missing or emptied, FIGURES-SIGNOFF without form
  and stamp) and the edits just inside (one least count off, a device size under 50 um a side):
  `bospur.datasheet.problems` must name each fault and pass the rest (issue 24).
- `drc_limits/cases.yaml`: DRC rules on both sides of their limits (Metal2 and TopMetal1 width
  and space): each case drawn by tests/test_drc.py in a tiny GDS, its size the kit's own rule
  value (from the JSON file run_drc.py hands the deck) plus 0 or -1 grid steps; the kit deck's
  tables of those rules run once through bospur.drc.run: exactly at the limit nothing fires,
  one 5 nm step past the rule fires there and nowhere else.
- `drc_antenna/cases.yaml`: the kit's antenna rule Ant.b on both sides of its limit (issue 37):
  gates drawn by tests/test_drc.py in a tiny GDS, each joined to a plate on Metal2 or Metal4
  whose length puts the cumulative metal-to-gate area ratio one 5 nm grid step of plate over or
  under the kit's limit (its JSON value); over, protected by a diode (the kit's dantenna
  shape); over, joined only on the metal above (the DCO's bank bits).  The kit's antenna deck
  runs alone through bospur.drc.run: over fires Ant.b_<plate layer> (and the layers above),
  the rest pass.
