# Edits of the good page tests/test_datasheet.py builds from page.md and a short-form build of
# the bias it writes (every point block.yaml `short` asks for; signoff.json below).  Each edit
# is applied to that page alone; `fails` names what the check must report (a substring of
# one of its lines), or is null: the edit is just inside what the check allows and must pass.
#   sub: [regex, replacement]            re.sub once on the whole page (MULTILINE)
#   shift: [row, netlist, quantity, column, counts]   a FIGURES cell moved by whole least counts
- name: worst_two_counts_off
  what: "a stale worst value: D01 pex iout_dco two least counts (0.02 uA) above the build's"
  shift: [D01, pex, iout_dco, worst, 2]
  fails: "D01 pex iout_dco worst: page"
- name: worst_two_counts_low
  what: "the same two counts below"
  shift: [D04, schematic, idd_ua, worst, -2]
  fails: "D04 schematic idd_ua worst: page"
- name: worst_one_count_off
  what: "one least count off (just inside the tolerance: another machine's rounding)"
  shift: [D01, pex, iout_dco, worst, 1]
  fails: null
- name: margin_two_counts_off
  what: "a stale margin"
  shift: [D02, schematic, line_sens, margin, 2]
  fails: "D02 schematic line_sens margin: page"
- name: verdict_changed
  what: "a verdict the build does not give"
  sub: ['(\| D03 \| pex \| t_start \|.*\| )PASS \|', '\1OPEN |']
  fails: "D03 pex t_start verdict: page 'OPEN', build 'PASS'"
- name: where_changed
  what: "the worst point's sample count off by one"
  sub: ['(\| D01 \| schematic \| iout_dco \|[^\n]*\(n=)(\d+)', '\g<1>1\2']
  fails: "D01 schematic iout_dco where: page"
- name: row_missing
  what: "a figure of the build left off the page"
  sub: ['\| D04 \| pex \| idd_ua \|[^\n]*\n', '']
  fails: "D04 pex idd_ua: missing from the page"
- name: row_extra
  what: "a row the build does not have"
  sub: ['(\| D04 \| pex \| idd_ua \|[^\n]*\n)', '\1| D09 | pex | idd_ua | (derived) | <= 300 uA | 1.00 | tt 1.2V (n=1, short) | +299.00 | PASS |\n']
  fails: "D09 pex idd_ua: on the page, not a figure of the build"
- name: area_one_off
  what: "the area one um^2 off (the issue's 120875 against 138499, at the least step)"
  sub: ['area 9038 um\^2', 'area 9039 um^2']
  fails: "Layout: page 'area 9039 um^2', build 'area 9038 um^2'"
- name: outline_one_step_off
  what: "the outline 0.01 um off"
  sub: ['outline 90\.12 x 100\.29 um', 'outline 90.12 x 100.30 um']
  fails: "Layout: page 'outline 90.12 x 100.30 um'"
- name: resistors_past_the_spread
  what: "the extraction's R count one past kpex's run-to-run spread (0.1 %: 1.757 of 1757)"
  sub: ['1757 R and 4708 C', '1759 R and 4708 C']
  fails: "Layout: page 'extraction kpex 2.5D RC: 1759 R and 4708 C'"
- name: resistors_within_the_spread
  what: "the R count one off, within kpex's run-to-run spread (13394 and 13395 C seen on one layout)"
  sub: ['1757 R and 4708 C', '1758 R and 4708 C']
  fails: null
- name: capacitors_past_the_spread
  what: "the C count one past the spread (4.708 of 4708)"
  sub: ['1757 R and 4708 C', '1757 R and 4703 C']
  fails: "Layout: page 'extraction kpex 2.5D RC: 1757 R and 4703 C'"
- name: capacitors_within_the_spread
  what: "the C count at the spread's edge"
  sub: ['1757 R and 4708 C', '1757 R and 4712 C']
  fails: null
- name: drc_count
  what: "a DRC count the build does not give"
  sub: ['DRC 0 violations', 'DRC 1 violations']
  fails: "Layout: page 'DRC 1 violations"
- name: drc_scope_without_antenna
  what: "the decks the DRC ran stated otherwise than the sign-off recorded them (issue 37: the
    antenna deck left out)"
  sub: ['extra rules, antenna, no density', 'extra rules, no density']
  fails: "Layout: page 'DRC 0 violations (kit deck, full: 37 tables, extra rules, no density)'"
- name: layout_line_missing
  what: "no Layout line"
  sub: ['\nLayout: [^\n]*\n', '\n']
  fails: "no 'Layout: ' line"
- name: form_full
  what: "FIGURES claiming the full form"
  sub: ['FIGURES BEGIN form=short', 'FIGURES BEGIN form=full']
  fails: "FIGURES (line"
- name: legacy_marker
  what: "the marker as bospur wrote it before (no form stated)"
  sub: ['FIGURES BEGIN form=short', 'FIGURES BEGIN (make signoff)']
  fails: "does not state form=short (it says '(make signoff)')"
- name: intro_changed
  what: "the generated statement of the form edited"
  sub: ['from a `make test` build: the short form', 'from a `make signoff` build: the short form']
  fails: "its first line is not the generated statement of its form"
- name: stamp_one_digit
  what: "a section whose sources stamp is not the current sources' (one hex digit changed)"
  sub: ['(TABLE BEGIN sources=)(.)', '\g<1>X']
  fails: "TABLE (line"
- name: stamp_missing
  what: "a generated section without a stamp"
  sub: ['TABLE BEGIN [^-]*-->', 'TABLE BEGIN -->']
  fails: "TABLE (line 6): no sources stamp"
- name: stamp_other_views
  what: "the stamp of the schematic's sources claimed for the layout's too"
  sub: ['of=schematic ', 'of=schematic+layout ']
  fails: "measured on other sources"
- name: history_without_heading
  what: "a history section without its heading"
  sub: ['\*\*Record, not the block.s current figures \(a table measured on an earlier circuit, for the test\)\.\*\*\n', '']
  fails: "OLD (line"
- name: history_heading_later
  what: "the heading not on the section's first line"
  sub: ['(<!-- OLD BEGIN history -->\n)', '\1A line first.\n']
  fails: "marked history, but its first line is not the heading"
- name: history_unmarked
  what: "the record's marker without the word history: a section without a stamp"
  sub: ['OLD BEGIN history', 'OLD BEGIN']
  fails: "OLD (line"
- name: prose_area
  what: "an area stated by hand outside the sections"
  sub: ['Hand-written prose\.', 'Hand-written prose: the block is 9,038 um^2.']
  fails: "hand-written layout fact '9,038 um^2'"
- name: prose_area_mm2
  what: "the same in mm^2"
  sub: ['Hand-written prose\.', 'Hand-written prose: 0.009 mm^2.']
  fails: "hand-written layout fact '0.009 mm^2'"
- name: prose_outline
  what: "a block outline stated by hand (both sides 50 um or more)"
  sub: ['Hand-written prose\.', 'Hand-written prose: 50 x 100.29 um.']
  fails: "hand-written layout fact '50 x 100.29 um'"
- name: prose_device_size
  what: "a device size (a side under 50 um): not a layout fact of the block"
  sub: ['Hand-written prose\.', 'Hand-written prose: CA2 is 49.9 x 51.6 um.']
  fails: null
- name: prose_rc_across_lines
  what: "extraction counts stated by hand, split over two lines"
  sub: ['Device sizes', '13,308 R and\n13,394 C.  Device sizes']
  fails: "hand-written layout fact '13,308 R and 13,394 C'"
- name: prose_wiring_resistors
  what: "a count of wiring resistors stated by hand"
  sub: ['Hand-written prose\.', 'Hand-written prose: 7,179 wiring resistors.']
  fails: "hand-written layout fact '7,179 wiring resistors'"
- name: section_without_end
  what: "a BEGIN without its END"
  sub: ['<!-- EMPTY END -->\n', '']
  fails: "section EMPTY has no '<!-- EMPTY END -->'"
- name: section_inside_section
  what: "a section inside another"
  sub: ['<!-- EMPTY BEGIN -->\n', '<!-- EMPTY BEGIN -->\n<!-- INNER BEGIN -->\n<!-- INNER END -->\n']
  fails: "section INNER inside section EMPTY"
- name: figures_missing
  what: "no FIGURES section at all"
  sub: ['<!-- FIGURES BEGIN[^\n]*-->\n(.|\n)*<!-- FIGURES END -->\n', '']
  fails: "no FIGURES section"
- name: figures_emptied
  what: "FIGURES with nothing in it"
  sub: ['(<!-- FIGURES BEGIN form=short -->\n)(.|\n)*?(<!-- FIGURES END -->)', '\1\3']
  fails: "FIGURES (line"
- name: signoff_unstated
  what: "FIGURES-SIGNOFF holding a table without its form and stamp (as a hand copy would)"
  sub: ['<!-- FIGURES-SIGNOFF BEGIN -->\n', '<!-- FIGURES-SIGNOFF BEGIN -->\n| D01 | pex | iout_dco | (derived) | 75..125 uA | 80.00 | ss 1.055V (n=52, full) | +5.00 | PASS |\n']
  fails: "FIGURES-SIGNOFF (line"
- name: device_count_one_off
  what: "a device count the layout's LVS-matched netlist does not give (the DCO page's 'all 100 cap_cmim' against 102)"
  sub: ['devices 4 cap_cmim', 'devices 5 cap_cmim']
  fails: "Layout: page 'devices 5 cap_cmim"
- name: audit_claimed
  what: "the extraction audit's verdict changed"
  sub: ['audit clean \(every kit device live\)', 'audit FAILS']
  fails: "Layout: page 'audit FAILS'"
- name: figures_table_by_hand
  what: "a table of measured figures written by hand outside the sections (the DCO page's model-check table, |K| 0.156 MHz/V where the build gave 0.014)"
  sub: ['Hand-written prose\.', "Hand-written prose.\n\n| quantity | model | block |\n|---|---|---|\n| K at 1.08 V (MHz/V) | 0.143 | 0.156 |\n"]
  fails: "a table of measured figures outside the marked sections"
- name: figures_table_unit_in_a_cell
  what: "the same with the unit beside the number instead of in the header"
  sub: ['Hand-written prose\.', "Hand-written prose.\n\n| point | swing |\n|---|---|\n| ss 1.055 V | 0.626 Vpp |\n"]
  fails: "a table of measured figures outside the marked sections"
- name: figures_table_as_a_record
  what: "the same table under a history heading: a record, passes"
  sub: ['(\*\*Record, not the block.s current figures[^\n]*\n\n)', "\\1| quantity | model | block |\n|---|---|---|\n| K at 1.08 V (MHz/V) | 0.143 | 0.156 |\n\n"]
  fails: null
- name: design_table_by_hand
  what: "a table of device sizes (um, fF) and of benches by hand: no measured figure, passes"
  sub: ['Hand-written prose\.', "Hand-written prose.\n\n| device | before | after |\n|---|---|---|\n| CF1 (cmim) | 15.5 x 15.5 um (363 fF) | 13.0 x 13.0 um (256 fF) |\n| dco_startup | time to 90 % swing | tt/ss/ff at 1.055 and 1.32 V |\n"]
  fails: null
- name: figures_table_header_only
  what: "a table whose header names a unit but holds no number: passes"
  sub: ['Hand-written prose\.', "Hand-written prose.\n\n| quantity (MHz/V) | where |\n|---|---|\n| K | at the calibrated code |\n"]
  fails: null
