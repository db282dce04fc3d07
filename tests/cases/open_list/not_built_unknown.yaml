# A not_built entry naming an item spec/inventory.yaml does not have.
open: []
not_built:
  - {item: part/nosuch, plan: "a test input"}
