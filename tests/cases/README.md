# Test inputs written by the project

- `spec_check_without_limit.yaml`: a spec table whose row has a check with neither min nor max.
- `cace_run_nodata/`: a CACE run folder in which the ss/1.055 V run wrote no data
  (the ngspice error a non-converging bench leaves), beside a good tt run.
