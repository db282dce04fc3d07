# The limits in force (issue 39): every check of spec/spec.yaml with the unit and the min/max it
# has held since the table was fixed.  The brief: "a limit may be revised once, at the first
# milestone and from hand analysis ... After that the table is fixed."  The first milestone is
# the commit of issue 2 below (the hand analysis, analysis/derive_spec.py); R02's revision to
# 1.0 MHz/V was made there, and every row R01-R12, D01-D05 had the limits written here.
#
# What holds it:
# - bospur/spec.py, on every load of spec/spec.yaml (the spec check, the datasheets, the
#   analysis): each check there must have here its unit and its min and max, equal in the unit's
#   least count below; a limit eased, tightened, moved from min to max, a check or a row removed,
#   a check or a row added without an entry here, or a coarser least count fails the load in one
#   line naming the row and check, its limit now, the limit in force and where that comes from.
# - tests/test_limits_in_force.py, against git history (where the clone holds the milestone):
#   every entry without `added` equals the milestone commit's spec/spec.yaml, every check of
#   that table is here, the least counts equal those of the commit that introduced them, and an
#   entry with `added` is a second method of a limit its row already held at the milestone
#   (`same_limit_as`: same unit, same min and max), present in the commit that added it.
#
# Never edited to pass.  The only entry that may be added is a new method of a limit already in
# force (as R03's spur_ripple: the same -50 dBc measured under a real ripple), with the commit
# that added it; a new limit is not, and a limit here never changes.
milestone:
  commit: 02934181f0fa5cf45f194a77b987830981c23a9a
  issue: 2
  what: "analysis: derive every spec row from hand analysis"
# the resolution each unit's limits are judged at (a coarser count would pass a figure past a
# limit by up to half a count): fixed when limits became inclusive in least counts (issue 17)
least_count:
  since: 8b25e0e2a5a3af6b9a1d12dd5baf58cab17d8a40
  issue: 17
  units: {GHz: 0.001, MHz/V: 0.01, dBc: 0.01, mA: 0.001, uA: 0.01, "%": 0.01, "%/V": 0.01, us: 0.001,
          ps: 0.1, Vpp: 0.001, LSB: 0.001, mm^2: 0.0001}
rows:
  R01:
    f_low: {unit: GHz, max: 4.5}
    f_high: {unit: GHz, min: 5.1}
  R02:
    kpush: {unit: MHz/V, max: 1.0}
  R03:
    spur_5mhz: {unit: dBc, max: -50.0}
    spur_ripple: {unit: dBc, max: -50.0, added: 45dcdc163e51d56e331edbbf8596d68090f803b6, same_limit_as: spur_5mhz}
  R04:
    i_core: {unit: mA, max: 4.0}
  R05:
    f_toggle_max: {unit: GHz, min: 5.5}
  R06:
    phase_range: {unit: ps, min: 230.0}
  R07:
    dnl: {unit: LSB, max: 0.5}
    inl: {unit: LSB, max: 1.0}
  R08:
    offset_sigma: {unit: LSB, max: 0.25}
  R09:
    slope_change: {unit: "%", max: 1.0}
  R10:
    resample_margin: {unit: ps, min: 40.0}
  R11:
    i_non_dco: {unit: mA, max: 1.5}
  R12:
    area: {unit: mm^2, max: 0.5}
  D01:
    iout_dco: {unit: uA, min: 75.0, max: 125.0}
  D02:
    line_sens: {unit: "%/V", min: -15.0, max: 15.0}
  D03:
    t_start: {unit: us, max: 5.0}
  D04:
    idd_ua: {unit: uA, max: 300.0}
  D05:
    swing_diff: {unit: Vpp, min: 0.4}
