# bias: a datasheet page for tests/test_datasheet.py

Hand-written prose.  Device sizes are fine here: CF is a 4.5 x 4.5 um cmim, MCF 60u/10u, the
kit's MIM gives 1.5 fF/um^2.

<!-- TABLE BEGIN -->
<!-- TABLE END -->

<!-- OLD BEGIN history -->
**Record, not the block's current figures (a table measured on an earlier circuit, for the test).**

| quantity | value |
|---|---|
| area | 6503 um^2 |
| extraction | 12,303 R and 30,719 C |
<!-- OLD END -->

<!-- EMPTY BEGIN -->
<!-- EMPTY END -->

<!-- FIGURES BEGIN form=short -->
<!-- FIGURES END -->

<!-- FIGURES-SIGNOFF BEGIN -->
<!-- FIGURES-SIGNOFF END -->
