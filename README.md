# Bospur

An open analog front end for a **supply-ripple-tolerant fractional-N digital PLL**
(4.5-5.1 GHz) on the open **IHP SG13G2** kit, built at transistor level, for
designers who want to run a 5 GHz synthesizer straight from a switched-mode
converter (50 mVpp ripple, no LDO) on an open shuttle.  The architecture ports
Chen et al., JSSC 2022 (`../shared/references/`).

## Block diagram in words

```
 VDD (1.08-1.32 V + 50 mVpp ripple)
   |
   +--> [bias]  CMOS beta-multiplier reference --IOUT_DCO--> DCO tail mirror
   |                                         \--IOUT_AUX--> prescaler / slope mirrors
   +--> [dco]   npn13G2 cross-coupled LC core, cmim coarse/fine banks,
   |            sg13_lv_nmos tail whose gate gets VDD through a coded
   |            ripple-replication network (code from Python) -> cancels pushing
   |               |  differential 4.5-5.1 GHz
   +--> [prescaler] HBT CML /2, CMOS resampling flip-flop with tunable t_d
   |               |  DIV edges
   +--> [slope_dac] supply-insensitive slope generator + current DAC:
   |               V_IN = t_n * I_SG / C_SG + offset
   +--> [sar_adc]  7-bit SAR, common-centroid cmim DAC -> 7-bit phase error
                                                   |
                   Python type-II loop model (300 kHz) + LMS replication-code search
```

Block status (the spec check prints the live table):

| block | folder | state |
|---|---|---|
| CMOS bias for the HBT core | `blocks/bias` | schematic, CACE benches, layout, DRC/LVS, RC extraction (devices live), post-layout benches, model, LEF |
| LC DCO with ripple replication | `blocks/dco` | schematic, CACE benches with in-bench calibration, layout (whole block, spiral included), DRC/LVS, RC extraction (devices live), post-layout benches, model, LEF; ripple transient in `make`.  **Open** (spec/open.yaml): with wiring resistance the tail's VSS return drops tens of mV, so post-layout the core current, swing, band top and pushing calibration miss their rows; the layout issue that follows the DCO redesign fixes it |
| prescaler + resampler | - | not built |
| slope generator + current DAC | - | not built |
| 7-bit SAR ADC | - | not built |

## Set-up: two commands on a fresh machine

```
make          # the main job: hand analysis, then every built block's views and benches (full Monte Carlo)
make test     # CI: short benches, spec check, DRC/LVS/extraction, planted faults, unit tests
```

Both install what they need themselves: a project venv `.venv` with the pinned
Python packages of `requirements.txt` (numpy, sympy, pytest, matplotlib,
PyYAML, klayout, cace) and klayout-pex in its own Python 3.12 venv
`.venv-kpex` (`requirements-kpex.txt`).  The Makefile forces `PDK=ihp-sg13g2`
(the machine exports sky130A).  System tools used where they lie: ngspice 45,
xschem, KLayout, Magic (LEF), OpenVAF, and the kit in `$PDK_ROOT/ihp-sg13g2`.
Every package the brief names is served; none was substituted.

Other targets (`make help`):

```
make signoff BLOCK=bias   # rebuild every view and check of one block (BLOCK=dco: also the
                          # pushing noise floor and the full ripple transient at every corner,
                          # ~90 min on 8 cores)
make faults BLOCK=bias    # plant the block's faults; each must be caught
make cace BLOCK=bias      # the block's CACE datasheet on the schematic
make analysis             # hand analysis -> analysis/REPORT.md
make check                # print the spec table against the latest results
make release              # package views and datasheets (refused while spec/open.yaml holds a row)
```

## Where things are

- `spec/spec.yaml` - **the** specification table: the brief's twelve rows with
  the brief's figure beside the limit in force, plus derived rows. Benches and
  checks read limits from here only (CACE datasheets name the row: `spec: D01`).
- `analysis/` - hand analysis (sympy/numpy) confirming or revising each row;
  `analysis/REPORT.md` is the ten-minute read.
- `bospur/` - the flow, once: xschem netlisting, CACE runs, results in spec
  units, the spec check, kit DRC and LVS (verdicts read from the databases),
  kpex extraction, LEF, OpenVAF, planted faults.
- `blocks/<block>/` - one folder per block, same shape for all:
  `block.yaml` (top cell, short-form settings, planted faults),
  `xschem/` (schematic + symbol), `cace/` (datasheet + bench templates),
  `layout/<block>_layout.py` (KLayout, SG13_dev PCells), `model/<block>.va`
  (Verilog-A), `<block>.lef`, `DATASHEET.md`.
- `spice/corners.lib` - named corner sets (tt, ss, ff, mc) over all device families.
- `tests/` - unit and bad-input tests; `tests/cases/` inputs we wrote,
  `tests/fixtures/` inputs taken from elsewhere.
- `spec/open.yaml` - **the one list of figures not yet met**: row, check, netlist,
  where, measured, limit, why, plan.  `make test` prints it at its end; the spec check
  fails on a failure that is not listed and on a listed figure that now passes;
  `make release` refuses while it holds a row.
- `build/` - every build product (netlists, GDS, DRC/LVS databases,
  extraction, CACE runs); git-ignored, regenerated by make.

## Post-layout: what "extracted" means here

`bospur/pex.py` runs klayout-pex 2.5D in `--mode RC --blackbox true`: the wiring becomes
a resistor network (Metal1..TopMetal2, vias, contacts) with the coupling and substrate
capacitances on its nodes, reduced by kpex's TICER (nodes with a time constant under
0.1 ps eliminated; `make signoff` reruns one bench point unreduced to show the cost).
Every device stays a kit model instance with its drawn size, so the kit's MOS, HBT,
resistor and MIM corners and mismatch apply to the extracted view too.  kpex 0.6.12
cannot do that for three kit devices, so the extraction view of a layout draws every
instance of them as **terminal stubs**: the PCell's own metal, with a labelled port
`<instance>[_<unit>]_<terminal>` on each terminal, and the schematic's instance goes
back on those ports (block.yaml `pex.stub`):
- the kit inductor (no device mapping in kpex): the spiral_pi model;
- npn13G2 (kpex has no tech layer for the emitter window, 33/0, so it stops in RC mode);
- cap_cmim (kpex's own LVS deck returns only 5 of the DCO's 100 MIM PCells as devices;
  the rest would silently become plain capacitance).
`bospur.pex.audit` then holds each extracted netlist against its schematic: every
schematic device is there as a kit instance of the same model and size (counted by
type), nothing else, and the nets block.yaml names `critical` carry resistance.  A
plain C where a cap_cmim should be fails it (`tests/cases/pex_audit/`).

## The spec check

`make test` ends with one table: row, the brief's figure, the limit in force,
the worst measured value, where (netlist, corner, VDD, MC seed), margin and
verdict, for the schematic and the extracted netlist: PASS, FAIL, OPEN (fails
and is listed in `spec/open.yaml` with why and plan), STALE (listed yet
passes: fails the check), `signoff only` (a check only `make signoff` runs,
such as R03 under real ripple).  Rows whose block is not built print `not
built` and never pass.  Then the open list itself, and the time of each block,
each block's stages, the spec check and the tests (`TIME` lines).  Corners: tt, ss, ff at VDD 1.055
(1.08 V minus the ripple trough), 1.08, 1.2, 1.32 V, plus a fixed-seed
mismatch Monte Carlo at 1.055 V (10 samples in CI, 40 in `make signoff`).
The extracted DCO simulates 2-5x slower than its schematic, so CI reruns on it
the band edges at every corner, the pushing calibration at ss 1.08 V and the
band over 3 samples (blocks/dco/block.yaml `short`); `make signoff` runs every
bench on it.  `make test` takes about 37 minutes on 2 cores (`taskset -c 0,1`).
