# Test inputs written by the project

- `spec_check_without_limit.yaml`: a spec table whose row has a check with neither min nor max.
- `cace_run_nodata/`: a CACE run folder in which the ss/1.055 V run wrote no data
  (the ngspice error a non-converging bench leaves), beside a good tt run.
- `pex_audit/`: a tiny schematic netlist and extracted views of it, one honest
  (`extracted_good.spice`) and one per way an extraction can lie (a cap_cmim turned into a
  plain C, a critical net without resistance, a MOS finger lost, a stubbed HBT not put back);
  `bospur.pex.audit` must pass the first and fail each other (tests/test_pex.py).
- `open_list/`: open lists (spec/open.yaml's form): one entry for D01 on the extracted
  netlist, one naming a check its row lacks, one without a plan, and the empty list.
- `open_list/out_of_reach.yaml`: a figure with an analysis, three recorded attempts and the best
  figure (the only kind a release may carry); `two_attempts.yaml` the same one attempt short;
  `not_built_unknown.yaml` a not-built entry naming no inventory item; `not_built_no_plan.yaml`
  one without a plan; `bias_drc_listed.yaml` and `bias_part_listed.yaml` a built view and a
  built part listed as not built (stale).
- `junit/tests_mixed.xml`: a pytest junit report with a passing, a failing and a skipped module,
  for the inventory's `test:` evidence.
- `lvs/`: kit LVS databases of a tiny two-MIM cell (C1 on nets A/B, C2 on C/D), written by
  `lvs/make_cases.py` (the kit deck, flat mode): `caps_match.lvsdb` clean, `caps_port.lvsdb`
  a second label X on net A (every pair Match, the log a port mismatch 'A,X' vs. 'A'),
  `caps_short_b_d.lvsdb` a Metal5 bridge shorting B and D; hand-edited copies of the clean
  one: `caps_log_warning.lvsdb` a warning in the log, `caps_log_info.lvsdb` an info entry,
  `caps_no_pair.lvsdb` the cross-reference without its circuit pair.  bospur.lvs.verdict must
  call only the clean one and the info one a match; bospur.faults.lvs_caught must count the
  short as caught only for a fault naming B and D (tests/test_lvs.py).
