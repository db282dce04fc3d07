# Synthetic runs of one swing_knee.py deck (the points it reads back), written from a linear
# model so that K, the K slope and df/dI by both methods are known exactly (tests/test_swing_knee.py).
# f = 4.6 GHz + (K_native + df/dI S(c)) (V - V0), I = 3 mA + 2 uA c + S(c) (V - V0); IREF steps of
# +-1 uA move I by 45 uA and f by df/dI times that.
above_knee:
  why: 'linear model: S(c) = 1.9 mA/V - 18 uA/V per code, native K 0, df/dI -2 MHz/mA'
  run:
    corner: ss
    loss: 1000.0
    wall_s: 0.0
    points:
    - kind: push
      code: 0
      vdd: 1.055
      diref: 0.0
      f: 4600095000.0
      swing: 0.7
      i: 0.0029525
      settled: true
    - kind: push
      code: 0
      vdd: 1.105
      diref: 0.0
      f: 4599905000.0
      swing: 0.7
      i: 0.0030475
      settled: true
    - kind: push
      code: 22
      vdd: 1.055
      diref: 0.0
      f: 4600075200.0
      swing: 0.722
      i: 0.0030064000000000002
      settled: true
    - kind: push
      code: 22
      vdd: 1.105
      diref: 0.0
      f: 4599924800.0
      swing: 0.722
      i: 0.0030816000000000003
      settled: true
    - kind: push
      code: 44
      vdd: 1.055
      diref: 0.0
      f: 4600055400.0
      swing: 0.744
      i: 0.0030602999999999997
      settled: true
    - kind: push
      code: 44
      vdd: 1.105
      diref: 0.0
      f: 4599944600.0
      swing: 0.744
      i: 0.0031157
      settled: true
    - kind: push
      code: 64
      vdd: 1.055
      diref: 0.0
      f: 4600037400.0
      swing: 0.764
      i: 0.0031093
      settled: true
    - kind: push
      code: 64
      vdd: 1.105
      diref: 0.0
      f: 4599962600.0
      swing: 0.764
      i: 0.0031467
      settled: true
    - kind: push
      code: 84
      vdd: 1.055
      diref: 0.0
      f: 4600019400.0
      swing: 0.7839999999999999
      i: 0.0031583
      settled: true
    - kind: push
      code: 84
      vdd: 1.105
      diref: 0.0
      f: 4599980600.0
      swing: 0.7839999999999999
      i: 0.0031777000000000003
      settled: true
    - kind: push
      code: 106
      vdd: 1.055
      diref: 0.0
      f: 4599999600.0
      swing: 0.8059999999999999
      i: 0.0032122
      settled: true
    - kind: push
      code: 106
      vdd: 1.105
      diref: 0.0
      f: 4600000400.0
      swing: 0.8059999999999999
      i: 0.0032118
      settled: true
    - kind: push
      code: 127
      vdd: 1.055
      diref: 0.0
      f: 4599980700.0
      swing: 0.827
      i: 0.00326365
      settled: true
    - kind: push
      code: 127
      vdd: 1.105
      diref: 0.0
      f: 4600019300.0
      swing: 0.827
      i: 0.00324435
      settled: true
    - kind: iref
      code: 84
      vdd: 1.08
      diref: -1.0e-06
      f: 4600090000.0
      swing: 0.783
      i: 0.0031230000000000003
      settled: true
    - kind: iref
      code: 84
      vdd: 1.08
      diref: 0.0
      f: 4600000000.0
      swing: 0.784
      i: 0.0031680000000000002
      settled: true
    - kind: iref
      code: 84
      vdd: 1.08
      diref: 1.0e-06
      f: 4599910000.0
      swing: 0.785
      i: 0.003213
      settled: true
  expect:
    k_slope: 2988000.0
    dfdi: -2000000000.0
    'null': true
    k0: -3800000.0
    k127: 772000.0
below_knee:
  why: the same S(c), native K -3 MHz/V, df/dI +1 MHz/mA
  run:
    corner: ss
    loss: 1000.0
    wall_s: 0.0
    points:
    - kind: push
      code: 0
      vdd: 1.055
      diref: 0.0
      f: 4600027500.0
      swing: 0.7
      i: 0.0029525
      settled: true
    - kind: push
      code: 0
      vdd: 1.105
      diref: 0.0
      f: 4599972500.0
      swing: 0.7
      i: 0.0030475
      settled: true
    - kind: push
      code: 22
      vdd: 1.055
      diref: 0.0
      f: 4600037400.0
      swing: 0.722
      i: 0.0030064000000000002
      settled: true
    - kind: push
      code: 22
      vdd: 1.105
      diref: 0.0
      f: 4599962600.0
      swing: 0.722
      i: 0.0030816000000000003
      settled: true
    - kind: push
      code: 44
      vdd: 1.055
      diref: 0.0
      f: 4600047300.0
      swing: 0.744
      i: 0.0030602999999999997
      settled: true
    - kind: push
      code: 44
      vdd: 1.105
      diref: 0.0
      f: 4599952700.0
      swing: 0.744
      i: 0.0031157
      settled: true
    - kind: push
      code: 64
      vdd: 1.055
      diref: 0.0
      f: 4600056300.0
      swing: 0.764
      i: 0.0031093
      settled: true
    - kind: push
      code: 64
      vdd: 1.105
      diref: 0.0
      f: 4599943700.0
      swing: 0.764
      i: 0.0031467
      settled: true
    - kind: push
      code: 84
      vdd: 1.055
      diref: 0.0
      f: 4600065300.0
      swing: 0.7839999999999999
      i: 0.0031583
      settled: true
    - kind: push
      code: 84
      vdd: 1.105
      diref: 0.0
      f: 4599934700.0
      swing: 0.7839999999999999
      i: 0.0031777000000000003
      settled: true
    - kind: push
      code: 106
      vdd: 1.055
      diref: 0.0
      f: 4600075200.0
      swing: 0.8059999999999999
      i: 0.0032122
      settled: true
    - kind: push
      code: 106
      vdd: 1.105
      diref: 0.0
      f: 4599924800.0
      swing: 0.8059999999999999
      i: 0.0032118
      settled: true
    - kind: push
      code: 127
      vdd: 1.055
      diref: 0.0
      f: 4600084650.0
      swing: 0.827
      i: 0.00326365
      settled: true
    - kind: push
      code: 127
      vdd: 1.105
      diref: 0.0
      f: 4599915350.0
      swing: 0.827
      i: 0.00324435
      settled: true
    - kind: iref
      code: 84
      vdd: 1.08
      diref: -1.0e-06
      f: 4599955000.0
      swing: 0.783
      i: 0.0031230000000000003
      settled: true
    - kind: iref
      code: 84
      vdd: 1.08
      diref: 0.0
      f: 4600000000.0
      swing: 0.784
      i: 0.0031680000000000002
      settled: true
    - kind: iref
      code: 84
      vdd: 1.08
      diref: 1.0e-06
      f: 4600045000.0
      swing: 0.785
      i: 0.003213
      settled: true
  expect:
    k_slope: -1494000.0
    dfdi: 1000000000.0
    'null': false
    k0: -1100000.0
    k127: -3386000.0
