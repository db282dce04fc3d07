# Edits of the standalone DCO spiral (blocks/dco/spiral/spiral_layout.py, top cell `spiral`, the
# kit inductor3 PCell drawn as a plain cell), each run through the layout rule spiral_continuity
# (tests/test_layout_rules.py).  Coordinates in um in the spiral's cell (the lead ends at y = 0).
# expect: "pass", or a text the rule's failure must contain.
#
# The winding as the PCell draws it (w 11.6, 2 turns): LA (TopMetal1 lead, x -19.5..-7.9) -> 25
# TopVia2 cuts at its top end (-13.7, 49.5) -> inner turn's left half (TopMetal2) -> TopMetal2
# crossing over x = 0 (y 160..186) -> outer turn's right half -> the bottom joint, where the
# centre tap LC (TopMetal2 lead x -5.8..5.8) meets it -> outer turn's left half -> 25 cuts at
# (-15.9, 179.8) -> TopMetal1 underpass across x = 0 -> 25 cuts at (15.9, 166.1) -> inner turn's
# right half -> 25 cuts at (13.7, 49.5) -> LB.  Each via group and each crossing is on the one
# path from LA to LB: removing any one of them must fail the rule; thinning them must not.
#
# Edit kinds (each must change the layout, or the test fails before the rule runs):
#   erase_via_group: [x, y], cuts: N   delete the TopVia2 group (cuts within 4 um of each other)
#                                      that contains the point; it must hold N cuts
#   thin_via_groups: N                 keep N cuts of every group, delete the rest
#   vias_to_subcell: true              move every cut into a sub-cell of the PCell's cell
#   slot: LAYER, box: [x0, y0, x1, y1] cut the box out of the layer's drawn shapes
#   erase_label: NAME                  delete the PCell's IND text label NAME
#   erase_pin: NAME                    delete the pin shape (xx/2) under the label NAME
# fault: NAME  draws the spiral with its own planted fault (spiral_layout.py --fault NAME).
cases:
  - name: clean
    expect: pass
  - name: vias_in_subcell            # the rule reads the PCell's sub-cells too
    edits: [{vias_to_subcell: true}]
    expect: pass
  - name: one_cut_left_per_group     # just inside: one cut still conducts (the rule proves
    edits: [{thin_via_groups: 1}]    # continuity, not the via resistance)
    expect: pass
  - name: tm2_crossing_notched       # just inside: a slot into the TopMetal2 crossing that leaves
    edits: [{slot: TopMetal2, box: [-0.1, 155.0, 0.1, 180.9]}]   # a ~0.25 um neck at its top edge
    expect: pass
  # One 5 nm grid step each side of the limit (issue 31): the crossings are 45-degree bands; a
  # slot at x -0.1..0.1 meets the TopMetal2 band's top edge at y 181.05 (x = -0.1) and the
  # TopMetal1 band's at y 181.05 (x = 0.1).  A slot to 181.045 leaves a 5 nm neck there (joined),
  # to 181.055 it cuts the band through by one step (open).
  - name: tm2_crossing_one_step_neck
    edits: [{slot: TopMetal2, box: [-0.1, 155.0, 0.1, 181.045]}]
    expect: pass
  - name: tm2_crossing_cut_one_step_past
    edits: [{slot: TopMetal2, box: [-0.1, 155.0, 0.1, 181.055]}]
    expect: "LA and LB not connected"
  - name: tm1_underpass_one_step_neck
    edits: [{slot: TopMetal1, box: [-0.1, 155.0, 0.1, 181.045]}]
    expect: pass
  - name: tm1_underpass_cut_one_step_past
    edits: [{slot: TopMetal1, box: [-0.1, 155.0, 0.1, 181.055]}]
    expect: "LA and LB not connected"
  - name: via_group_at_LA_removed
    edits: [{erase_via_group: [-13.7, 49.5], cuts: 25}]
    expect: "LA and LB not connected"
  - name: via_group_at_LB_removed
    edits: [{erase_via_group: [13.7, 49.5], cuts: 25}]
    expect: "LA and LB not connected"
  - name: via_group_underpass_left_removed
    edits: [{erase_via_group: [-15.9, 179.8], cuts: 25}]
    expect: "LA and LB not connected"
  - name: via_group_underpass_right_removed
    edits: [{erase_via_group: [15.9, 166.1], cuts: 25}]
    expect: "LA and LB not connected"
  - name: tm2_crossing_cut           # the notch above run 9 um further: the neck gone
    edits: [{slot: TopMetal2, box: [-0.1, 155.0, 0.1, 190.0]}]
    expect: "LA and LB not connected"
  - name: tm1_underpass_cut
    edits: [{slot: TopMetal1, box: [-0.1, 155.0, 0.1, 190.0]}]
    expect: "LA and LB not connected"
  - name: la_lead_cut
    edits: [{slot: TopMetal1, box: [-21.0, 20.0, -6.0, 20.2]}]
    expect: "LA and LB not connected"
  - name: centre_tap_lead_cut
    edits: [{slot: TopMetal2, box: [-7.0, 15.0, 7.0, 15.2]}]
    expect: "LC connected to neither LA nor LB"
  - name: la_pin_removed             # a terminal the rule cannot find fails it
    edits: [{erase_pin: LA}]
    expect: "LA has no TopMetal1/TopMetal2 pin with metal under its label"
  - name: la_label_removed           # no inductor found: the rule fails, it does not pass empty
    edits: [{erase_label: LA}]
    expect: "no inductor"
  - name: all_vias_cut               # the planted fault of the DCO (every TopVia2 cut deleted)
    fault: vias_cut
    expect: "LA and LB not connected"
