# The bias's DRC view listed as not built (tests/test_inventory.py: stale once its evidence is there).
open: []
not_built:
  - {item: view/bias/drc, plan: "a test input"}
