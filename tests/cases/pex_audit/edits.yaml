# Edits of extracted_good.spice one step past what bospur.pex.audit allows, each side, and the
# edits exactly at its limits that must pass (tests/test_pex.py; issue 31).  The audit's limits:
# every schematic device as a kit instance of the same model and size (compared in whole
# 0.1 nm, counts exact), nothing more, and each critical net on at least one wiring resistor.
# A size step is the kit's 5 nm grid.  `replace`: [old, new] applied once each (old must occur
# exactly once); expect: "pass" or a text one of the audit's problems must equal.
cases:
  - name: mos_w_one_step_narrow
    replace: [["sg13_lv_nmos w=4e-06", "sg13_lv_nmos w=3.995e-06"]]
    expect: "sg13_lv_nmos l 0.5: schematic 8, extracted 7.99"
  - name: mos_w_one_step_wide
    replace: [["sg13_lv_nmos w=4e-06", "sg13_lv_nmos w=4.005e-06"]]
    expect: "sg13_lv_nmos l 0.5: schematic 8, extracted 8.01"
  - name: mos_l_one_step_long
    replace: [["l=5e-07 m=2", "l=5.05e-07 m=2"]]
    expect: "sg13_lv_nmos l 0.505: schematic 0, extracted 8"
  - name: mos_l_one_step_short
    replace: [["l=5e-07 m=2", "l=4.95e-07 m=2"]]
    expect: "sg13_lv_nmos l 0.495: schematic 0, extracted 8"
  - name: mos_one_finger_more
    replace: [["l=5e-07 m=2", "l=5e-07 m=3"]]
    expect: "sg13_lv_nmos l 0.5: schematic 8, extracted 12"
  - name: cmim_w_one_step_wide
    replace: [["cap_cmim w=1e-05", "cap_cmim w=1.0005e-05"]]
    expect: "cap_cmim 10.005 10: schematic 0, extracted 2"
  - name: cmim_one_more
    replace: [["cap_cmim w=1e-05 l=1e-05 m=2", "cap_cmim w=1e-05 l=1e-05 m=3"]]
    expect: "cap_cmim 10 10: schematic 2, extracted 3"
  - name: cmim_one_fewer
    replace: [["cap_cmim w=1e-05 l=1e-05 m=2", "cap_cmim w=1e-05 l=1e-05 m=1"]]
    expect: "cap_cmim 10 10: schematic 2, extracted 1"
  - name: rppd_l_one_step_short
    replace: [["rppd w=5e-07 l=2e-05", "rppd w=5e-07 l=1.9995e-05"]]
    expect: "rppd 0.5 19.995: schematic 0, extracted 1"
  - name: hbt_nx_one_more
    replace: [["npn13G2 Nx=1", "npn13G2 Nx=2"]]
    expect: "npn13G2 Nx 2: schematic 0, extracted 1"
  - name: critical_net_without_its_one_resistor   # e rides on one resistor: without it, none
    replace: [["Rext_10 e Q1_E 0.6\n", ""]]
    expect: "critical net e carries no wiring resistance"
  # exactly at the limits: the same sizes in other notations, a critical net on one resistor
  - name: sizes_in_other_notation
    replace: [["sg13_lv_nmos w=4e-06 l=5e-07", "sg13_lv_nmos w=4u l=0.5u"],
              ["cap_cmim w=1e-05 l=1e-05", "cap_cmim w=10u l=10u"]]
    expect: pass
  - name: critical_net_on_one_resistor            # OUT's three resistors down to one
    replace: [["Rext_2 OUT OUT.$1.Metal5 0.4\n", ""], ["Rext_3 OUT OUT.$4.Metal1 0.8\n", ""]]
    expect: pass
