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
# (corner, VDD, sample), measured, limit, why, plan [, analysis, attempts, best].
open:
  - row: R01
    check: f_high
    netlist: pex
    where: ss 1.055 V (dco_band; after the issue-19 layout fix)
    measured: 4.971 GHz, 129 MHz short (tt 5.160, ff 5.380; schematic at ss 5.271; 4.974 before the fix)
    limit: ">= 5.1 GHz"
    why: >-
      Wiring capacitance on the tank, not moved by the issue-19 layout fix (sensitivity
      table: removing every wiring C gives back 88 % of the 300 MHz shift).  Measured
      what-ifs on the extracted view at ss: the bank switches' own coupling between their
      two sides (52.8 fF in all, mostly the PCell's Metal1 stripes, across the tank when a bit
      is off) costs 64 MHz; kpex counts the Metal5-TopMetal1 parallel-plate capacitance of the
      stubbed MIMs (117 fF over the block, ~0.045 fF/um^2) on top of the kit's cap_cmim, an
      extraction artifact worth 35 MHz; tank to VSS ~34 fF per side with the pin stubs, OUTP
      to OUTN ~29 fF.  The extracted band's ss-top / ff-bottom ratio is 4.971 / 4.340 = 1.1454
      against the 1.1333 that 4.5-5.1 GHz needs and the 1.157 that 50 MHz per edge needs.
    plan: >-
      DCO redesign (issue 11): re-centre the band with the post-layout shift budgeted (e.g.
      CF1/CF2 ~35 fF smaller each gives ~68 fF differential back; f_low at ff then ~4.44 GHz)
      and widen the tank's ratio (less switch coupling per bit); the flow question of the
      stubbed MIMs' plate-to-plate capacitance counted twice, in the extraction.

  - row: R02
    check: kpush
    netlist: pex
    where: ss 1.08 V (dco_push, the calibrated code; CI calibrates at 1.08 V at every corner)
    measured: >-
      2.03 MHz/V at code 127, the end of the range (tt 0.072 at code 89, ff 0.003 at code 75:
      both pass); 6.06 MHz/V at code 44 before the issue-19 layout fix
    limit: "<= 1 MHz/V"
    why: >-
      After the fix the swing is back (ss 0.952 Vpp at 1.08 V), but at ss the extracted K over
      codes 44/84/127 is -3.27/-3.10/-2.03 MHz/V: the slope of K over the codes is +1.2 MHz/V
      against +7.0 on the schematic, so the null lies past code 127.  With every wiring R
      shorted K at 127 is still -0.57 MHz/V: the wiring capacitance alone moves the null to
      the range's edge.  The schematic's swing knee (DATASHEET "swing knee") at ss puts "no
      code nulls the pushing" below 0.949 Vpp; the extracted ss swing, 0.952 Vpp, sits on that
      edge (margins over the lever's knee: tt +0.26, ss +0.19, ff +0.26 Vpp).
    plan: >-
      DCO redesign (issue 11): more replication reach at ss (the planned smaller tail with
      stronger units), the band re-centred, and a calibration that also searches the low
      codes below the knee (it assumes K rises with the code).

  - row: R03
    check: spur_5mhz
    netlist: pex
    where: ss 1.08 V (from R02's K)
    measured: -45.9 dBc (tt -74.9, ff -101.6 dBc at 1.08 V); -36.4 before the issue-19 layout fix
    limit: "<= -50 dBc"
    why: "Computed from R02's calibrated K on the extracted view (2.03 MHz/V at ss); see R02."
    plan: "Follows R02."

  - row: R03
    check: spur_ripple
    netlist: schematic
    where: tt 1.08 V, 4.17 MHz sine (tb_dco_ripple.py, IREF from the bias schematic; CI measures tt/ss/ff at 1.08 V since issue 11, make signoff every supply and 5 samples)
    measured: >-
      -38.4 dBc at the calibrated code 70 (K dynamic 4.0-5.3 MHz/V at f_ref/12, /6, /3, sine;
      static K 0.075 MHz/V); with the ideal IREF it was -55.6 dBc
    limit: "<= -50 dBc"
    why: >-
      The bias's IOUT_DCO line response rises with frequency (AC of the bias alone, tt 1.08 V:
      8.2 %/V at 1 kHz, 21 %/V at 4.17 MHz, 24 %/V at 16.7 MHz): the static calibration nulls
      the reference's DC sensitivity, and at the ripple frequencies the reference moves the
      tail 2.5-3x as much.  Seen only since the benches instance the bias netlist (issue 9).
    plan: >-
      DCO redesign (issue 11): a reference whose line response is flat to f_ref/3, or a
      replication path matched to the reference's dynamic response; then the ripple transient
      at every corner on both netlists (make signoff).

  - row: R03
    check: spur_ripple
    netlist: pex
    where: ss 1.08 V, 16.7 MHz sine (tb_dco_ripple.py --corners; make signoff only)
    measured: >-
      -43.8 dBc on the capacitance-only extraction (previous session); not rerun on the RC
      view, whose static calibration already fails (R02)
    limit: "<= -50 dBc"
    why: >-
      A dynamic residual of the replication that static steps cannot see: the vt divider
      lags under the code-dependent gate load, the Cgd neutralizer's gain follows the MOS
      corner, the core's own pushing rolls off at 16.7 MHz (blocks/dco/DATASHEET.md).
    plan: >-
      Tail and replication path redesign (issue: DCO redesign, schematic), measured again by
      make signoff on the extracted view after the layout issue.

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
