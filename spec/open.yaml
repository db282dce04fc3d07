# Bospur: the one list of figures not yet met.
#
# Every figure that fails its limit (spec/spec.yaml) stands here, with where it fails, what
# was measured, why, and what will fix it; `make test` prints this list at its end whatever
# else happened.  The spec check (bospur.check) marks a listed failure OPEN; it FAILS on a
# failure that is not listed, and on a listed figure that now passes (a stale entry: take it
# off).  `make release` refuses while the list holds a row.
#
# Fields: row, check (the spec row's quantity), netlist (schematic | pex), where (corner,
# VDD, sample), measured, limit, why, plan.
open: []
