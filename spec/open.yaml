# Bospur: the one list of what is not yet met or not yet built.
#
# `open`: every figure that fails its limit (spec/spec.yaml), or is measured at fewer points
# than its row's conditions name, with where, what was measured, why, and what will fix it.
# The spec check (bospur.check) marks a listed failure OPEN; it FAILS on a failure that is not
# listed, and on a listed figure that now passes (a stale entry: take it off).  A figure that
# analysis shows out of reach also carries `analysis` (why, with numbers), `attempts` (three or
# more: what was tried and the figure each gave) and `best` (the best figure reached): it
# stays listed and printed as unmet, and only such figures may stand here at a release.
#
# `not_built`: every item of spec/inventory.yaml (part, view, row, fault, bench, phase 2) whose
# evidence is not found, with its plan (and why, where it is not obvious).  An item without
# evidence that is not listed fails the spec check ("claimed built without evidence"); a listed
# item whose evidence is all there is stale and fails it too.  A part listed whole (part/<b>)
# stands for every one of its views.
#
# `make test` prints this list at its end whatever else happened; `make release` refuses while
# it holds an item not built or a figure not proven out of reach.
#
# Fields of `open`: row, check (the spec row's quantity), netlist (schematic | pex), where
# (corner, VDD, sample), measured, limit, why, plan [, analysis, attempts, best], and
# ci_worst: the worst value make test measures for it, in the check's unit, wherever make test
# measures the check on that netlist.  The spec check holds CI's figure to it: one that moves
# off it by more than 10 least counts (worse: a regression; better: a stale entry) fails as
# MOVED until the entry says what CI measures (issue 26); and ci_failing: the points where make
# test misses the limit ('corner vddV', 'mc vddV seed N'), so that a miss at any other point (a
# regression where the figure was met, while the worst stays where it was) or a listed point
# that now passes fails as MOVED too.
open:
  - row: R03
    check: spur_ripple
    netlist: schematic
    where: tt 1.32 V, 8.33 MHz sawtooth (tb_dco_ripple.py --corners, IREF from the bias schematic; make signoff measures all nine points at f_ref/3, /6, /12 and 5 samples, CI the sine at f_ref/3 at the nine points)
    measured: >-
      CI (make test, sine at f_ref/3, the spur read over two whole ripple periods from 40 ns
      with the ripple running from t = 0, issue 36): ss 1.32 V -48.36, tt 1.32 V -48.87 and
      ss 1.2 V -49.79 dBc miss the limit.  make signoff's full table (f_ref/3, /6, /12, sine and
      sawtooth), run by hand in the same settled window on the schematic of 3597c71 (DATASHEET
      RIPPLE-CORNERS record): worst -45.2 dBc at tt 1.32 V, sawtooth f_ref/6 (K dynamic
      5.7 MHz/V); tt 1.2 V -47.4 (sawtooth f_ref/3), ss 1.32 V -46.9, ss 1.2 V -48.3, ff 1.32 V
      -49.4 (sine f_ref/12) also fail; ff 1.2 V -50.3, tt 1.08 V -50.1 (sawtooth f_ref/3), ss 1.08 V
      -51.3, ff 1.08 V -52.3 pass.  The sawtooth (10 ps fall) read up to 5.3 dB lower in the old window
      (the ripple started at 40 ns and read at once; tt 1.2 V f_ref/3 -52.7 then; worst -47.2 dBc, ss 1.32 V f_ref/12).
      Before issue 11: -38.4 dBc at tt 1.08 V.
    # make test measures the sine at f_ref/3 at all nine points (block.yaml short.coverage),
    # read in the settled window (issue 36; the old onset window's figure in brackets):
    # ss 1.32 V -48.36 (-48.87), tt 1.32 V -48.87 (-49.31), ss 1.2 V -49.79 (-50.38) missed;
    # ff 1.32 V -50.11 (-50.73), ff 1.2 V -50.92 (-51.35), ff 1.08 V -53.19 (-53.55),
    # tt 1.2 V -53.74 (-53.99), tt 1.08 V -54.04 (-53.50), ss 1.08 V -56.29 (-56.85) dBc
    ci_worst: -48.36
    ci_failing: [ss 1.2V, ss 1.32V, tt 1.32V]
    limit: "<= -50 dBc"
    why: >-
      Not the bias (the ideal, frequency-flat IREF fails the same way at 1.32 V since the banks
      were re-sized: tt/ss/ff 0.86/1.23/0.86 MHz/V at +80..+89 deg, 4.17 MHz): the calibrated
      code leaves a quadrature residual of the DCO's own whose size moves with the supply, the
      corner and the sample.  The replication path lags the ripple by 5.2 deg at 4.17 MHz (the
      tail mirror's pole, and voff, which the select switches MY couple to VDD: 15-42 mV/V at
      4-17 MHz against 11 at DC, on 127 - code units), while the core's own pushing does not;
      the neutralizer CN (a fixed capacitor) nulls the sum at one end of the range only.
      Measured (DATASHEET "Issue 11, second pass"): CN 10.5 um passes every corner (worst
      -50.1 dBc, tt 1.08 V, f_ref/3) but fails the samples at 1.08 V (-48.0 dBc, seed 12349);
      CN 12.05 um (kept) passes the samples (-51.0) and fails 1.2-1.32 V (-47.2); the minimax
      fixed CN (~11.1 um) is near -49 dBc.  A lead per replication unit (20 fF from s_k to VSS)
      flattens the per-code transfer but leaves the corner spread; MY 0.3 um halves the VDD
      dependence at tt but not at ss.
    plan: >-
      Issue 11 continues: a second, calibrated code for the quadrature, as the issue allows: CN
      as a fixed part plus a 4-bit binary CN bank (~16 fF LSB, switched at nb), set per point
      by one short ripple transient at f_ref/3 (its quadrature part against the bank's step)
      after the static calibration (R02 does not see a capacitor).  Emulated with a per-point
      CN at the five limiting points (tt/ss/ff 1.32 V, tt 1.08 V, sample 12349): worst -51.9 dBc
      (measured); a switched 4-bit bank prototype: every corner and supply <= -52.7 dBc, but
      one of five samples -46.5 dBc (it wants more than the bank's range, and ~5 MHz/V in phase
      at f_ref/3 is left): the replication's roll-off matched to the core's is the second
      step.  Then the 5-sample Monte Carlo and the extracted view (make signoff).

  - row: R03
    check: spur_ripple
    netlist: pex
    where: ss 1.08 V, 16.7 MHz sine (tb_dco_ripple.py --corners; make signoff only)
    measured: >-
      -43.8 dBc on the capacitance-only extraction of the circuit before issue 11; not rerun on
      the issue-11 layout (its static figures pass: R02 0.55 MHz/V at ss 1.08 V in the settled window of issue 27)
    limit: "<= -50 dBc"
    why: >-
      Not measured on the redrawn block; the schematic itself still fails at 1.2-1.32 V (entry
      above), and the extracted view adds wiring on vt, nb and IREF (18 fF on nb, 280 fF on vt,
      counted with the stubbed MIMs' plate overlap).
    plan: >-
      After the schematic passes: make signoff BLOCK=dco (tb_dco_ripple --source pex --corners),
      and issue 12's layout work on whatever it shows.

not_built:
  # parts not begun: every view (schematic, symbol, CACE, layout, DRC, LVS, extraction,
  # post-layout benches, Verilog-A, LEF, datasheet)
  - item: part/prescaler
    plan: "issue 13 (schematic, benches over corners and MC), issue 14 (layout, DRC, LVS, RC extraction)"
  - item: part/slope_dac
    plan: "its own issue after the prescaler's: schematic and benches, then layout and extraction"
  - item: part/sar_adc
    plan: "its own issue after the slope generator's: comparator MC, common-centroid cap_cmim DAC with dummies and guard rings, extraction"
  # the brief's rows whose owner is not built
  - {item: row/R05, plan: "issue 13 (prescaler toggle bench at 5.5 GHz, every corner and supply)"}
  - {item: row/R06, plan: "with the slope generator and current DAC (range bench)"}
  - {item: row/R07, plan: "with the SAR ADC (extracted capacitor weights in a behavioural loop, major-carry codes at transistor level)"}
  - {item: row/R08, plan: "with the SAR ADC (comparator offset Monte Carlo)"}
  - {item: row/R09, plan: "with the slope generator (static supply steps of +-25 mV)"}
  - {item: row/R10, plan: "issue 13 (resampler with its t_d sweep calibration)"}
  - {item: row/R11, plan: "the top-level bench: sum of every block but the DCO core"}
  - {item: row/R12, plan: "the finished tile"}
  # the brief's planted faults whose block is not built
  - {item: fault/csg_halved, plan: "with the slope generator: C_SG halved must fail R06"}
  - {item: fault/comparator_narrowed, plan: "with the SAR ADC: one comparator input narrowed must fail R08"}
  - {item: fault/msb_short, plan: "with the SAR ADC's layout: an MSB capacitor shorted must fail LVS, naming its nets"}
  - {item: fault/guard_ring_deleted, plan: "with the SAR ADC's layout: a guard-ring rule in bospur/layout_rules.py (block.yaml layout_rules) must fail it"}
  # benches and targets the brief names
  - {item: bench/top_open_loop, plan: "after every part: the chain open-loop under 50 mVpp ripple"}
  - {item: bench/loop_model, plan: "after the SAR ADC: type-II loop at 300 kHz on the measured gains, LMS replication-code search"}
  - {item: bench/yield, plan: "make yield: every block's Monte Carlo at 500 fixed-seed samples, once the parts exist"}
  - {item: bench/adc_linearity, plan: "with the SAR ADC's extraction"}
  - {item: bench/cace_fallback, plan: "issue 18: the same bench templates run by plain batch ngspice when CACE fails"}
  - {item: bench/finished_tile, plan: "the tile with every part, fill, and the kit's density rules"}
  # phase 2
  - {item: phase2/ripple_canceller, plan: "phase 2: Verilog ripple-pattern estimation and cancellation, Yosys synthesis"}
  - {item: phase2/multimodulus_divider, plan: "phase 2: the full multimodulus divider"}
  - {item: phase2/lock_bench, plan: "phase 2: closed-loop transistor-level lock bench"}
