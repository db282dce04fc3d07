# A not_built entry without its plan.
open: []
not_built:
  - {item: part/prescaler}
