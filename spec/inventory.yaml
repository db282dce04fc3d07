# Bospur: the brief as an inventory.
#
# Every part, view, row, planted fault, bench and target the brief (../shared/BRIEF.md) and
# the developers' guide ask for, each with the evidence that proves it built: a committed
# file, a result of this checkout's build (build/), or a check that ran and passed.  Never a
# hand-set flag.  bospur.inventory evaluates the evidence; an item without it must stand on
# spec/open.yaml's `not_built` list with its plan, or the spec check fails ("claimed built
# without evidence"); a listed item that has its evidence is stale and fails the check too.
# Item ids: part/<b> (every view of a part with no view built), view/<b>/<view>, row/<id>,
# fault/<id>, bench/<id>, phase2/<id>.
# The printed open list (make test, last) shows both kinds: figures not met, items not built.
#
# Evidence kinds (bospur/inventory.py):
#   file: PATH                      a committed, non-empty file
#   results: SOURCE                 build/<b>/results/<SOURCE>.json holds measurements
#                                   (the figures themselves are judged by the spec check)
#   signoff: drc|lvs|pex|lef|model|ports
#                                   build/<b>/signoff.json: DRC 0 on the full deck, LVS match
#                                   read whole, extraction audit clean (wiring R, devices live),
#                                   the LEF held against the GDS, the Verilog-A model compiled
#                                   by OpenVAF and reproducing the measured figures, the ports
#                                   of block.yaml, symbol, LEF, netlists and model one list in
#                                   one order (bospur.ports)
#   fault: NAME                     build/<b>/faults/<NAME>.json: the planted fault was caught
#                                   by its check for its named reason (bospur.faults)
#   make_target: NAME               the Makefile has the target
#   signoff_script: PATH            the file exists and a block's block.yaml runs it in
#                                   make signoff
#   test: PATH                      every test of that pytest file passed in this checkout's
#                                   make test (build/junit.xml), and it has at least one
# `{b}` stands for the part's block folder (blocks/{b}); `block:` names it for other items.

# Every part has every view (the developers' guide, "What signed off means for a block").
views:
  - id: schematic
    what: xschem schematic
    evidence: [{file: "blocks/{b}/xschem/{b}.sch"}]
  - id: symbol
    what: xschem symbol
    evidence: [{file: "blocks/{b}/xschem/{b}.sym"}, {signoff: ports}]
  - id: cace
    what: CACE datasheet run on the schematic (TT/SS/FF, every VDD point, fixed-seed MC)
    evidence: [{file: "blocks/{b}/cace/{b}.yaml"}, {results: schematic}]
  - id: layout
    what: KLayout script drawing the block from SG13_dev PCells
    evidence: [{file: "blocks/{b}/layout/{b}_layout.py"}]
  - id: drc
    what: zero errors on the kit's full DRC deck
    evidence: [{signoff: drc}]
  - id: lvs
    what: LVS match with pins and device sizes, read whole from the lvsdb
    evidence: [{signoff: lvs}]
  - id: extraction
    what: RC extraction, wiring R and C, every kit device live (audited)
    evidence: [{signoff: pex}]
  - id: post_layout
    what: the benches rerun on the RC-extracted view
    evidence: [{results: pex}]
  - id: verilog_a
    what: Verilog-A model compiled with OpenVAF, reproducing the measured figures
    evidence: [{file: "blocks/{b}/model/{b}.va"}, {signoff: model}, {signoff: ports}]
  - id: lef
    what: LEF tested against the GDS
    evidence: [{file: "blocks/{b}/{b}.lef"}, {signoff: lef}, {signoff: ports}]
  - id: datasheet
    what: datasheet page
    evidence: [{file: "blocks/{b}/DATASHEET.md"}]

parts:
  - id: dco
    name: LC DCO with ripple replication
    brief: "1. LC DCO. An npn13G2 cross-coupled core with a cap_cmim switched bank and a sg13_lv_nmos tail, its gate fed the supply through a coded replication network; own lumped pi spiral model."
  - id: prescaler
    name: HBT CML /2 prescaler + resampling flip-flop
    brief: "2. HBT CML divide-by-2 prescaler, then a CMOS resampling flip-flop with a tunable delay t_d and its sweep calibration."
  - id: slope_dac
    name: slope generator + current DAC
    brief: "3. Supply-insensitive slope generator and current DAC, implementing V_IN = t_n*(I_SG/C_SG) plus offset."
  - id: sar_adc
    name: 7-bit SAR ADC
    brief: "4. 7-bit SAR ADC with a common-centroid cap_cmim DAC, dummies and guard rings."
  - id: bias
    name: CMOS bias for the HBT core
    brief: "5. CMOS bias for the HBT core."

# The brief's twelve rows (spec/spec.yaml): built when the owner's benches have measured them
# (the spec check then judges every figure against its limit and its conditions).
rows:
  evidence: [{results: schematic}]   # of the row's owner block ("top": the top-level bench)

faults:
  - id: replication_open
    brief: "The replication path opened, so pushing fails."
    block: dco
    catch: spec
    expect: [R02]
  - id: csg_halved
    brief: "C_SG halved, so the range fails."
    block: slope_dac
    catch: spec
    expect: [R06]
  - id: comparator_narrowed
    brief: "One comparator input device narrowed, so offset fails."
    block: sar_adc
    catch: spec
    expect: [R08]
  - id: msb_short
    brief: "An MSB capacitor shorted in layout, caught by LVS."
    block: sar_adc
    catch: lvs
  - id: tm_spacing
    brief: "A TopMetal spacing cut, caught by DRC."
    block: dco
    catch: drc
    expect: [TM1.b]
  - id: guard_ring_deleted
    brief: "A deleted SAR guard ring, caught by a layout rule script."
    block: sar_adc
    catch: layout_rule

benches:
  - id: hand_analysis
    brief: "The first milestone confirms or revises this table from hand analysis in Python (sympy, numpy), with reasons."
    evidence: [{file: analysis/derive_spec.py}, {file: analysis/REPORT.md}]
  - id: static_pushing
    brief: "CI measures pushing from static supply steps."
    evidence: [{file: blocks/dco/cace/templates/tb_dco_push.sch}, {results: schematic, block: dco}]
  - id: ripple_transient
    brief: "The full ripple transient runs from make."
    evidence: [{signoff_script: blocks/dco/tb_dco_ripple.py}]
  - id: top_open_loop
    brief: "The top-level bench runs the chain open-loop under ripple."
    evidence: [{file: blocks/top/benches/tb_top_open_loop.py}, {results: schematic, block: top}]
  - id: loop_model
    brief: "A Python type-II loop with 300 kHz bandwidth then uses the measured gains, together with an LMS search for the replication code."
    evidence: [{file: loop/loop_model.py}, {file: loop/lms_code_search.py}, {test: tests/test_loop_model.py}]
  - id: yield
    brief: "500-sample yield runs from make yield."
    evidence: [{make_target: yield}]
  - id: adc_linearity
    brief: "ADC linearity comes from extracted capacitor weights in a behavioural loop, plus major-carry codes at transistor level."
    evidence: [{file: blocks/sar_adc/benches/adc_linearity.py}, {results: pex, block: sar_adc}]
  - id: cace_fallback
    brief: "CACE drives the benches; if it fails, plain batch ngspice is the fallback."
    evidence: [{file: bospur/batch.py}, {test: tests/test_batch_fallback.py}]
  - id: finished_tile
    brief: "The central block is laid out whole; each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)."
    evidence: [{file: blocks/top/layout/top_layout.py}, {signoff: drc, block: top}]

phase2:
  - id: ripple_canceller
    brief: "Phase 2: ripple-pattern estimation and cancellation in Verilog, synthesized with Yosys."
    evidence: [{file: phase2/rtl/ripple_canceller.sv}, {test: tests/test_ripple_canceller.py}]
  - id: multimodulus_divider
    brief: "Phase 2: a full multimodulus divider."
    evidence: [{file: blocks/mmd/xschem/mmd.sch}, {results: schematic, block: mmd}]
  - id: lock_bench
    brief: "Phase 2: a closed-loop transistor-level lock bench."
    evidence: [{file: phase2/lock/tb_lock.py}, {results: schematic, block: lock}]
