# The whole bias part listed as not built (tests/test_inventory.py: stale once any view is built).
open: []
not_built:
  - {item: part/bias, plan: "a test input"}
