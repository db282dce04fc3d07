# The list when every figure meets its limit.
open: []
