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
