# K slope (MHz/V, K(127) - K(44)) against the swing (Vpp): inputs of blocks/dco/swing_knee.py's
# knee finder (tests/test_swing_knee.py).  `knee` is the expected interpolated crossing and its
# bracket; `error` a phrase the KneeError must carry.
brief_ss:             # the figures issue 19 reported at ss 1.08 V (loss 4k, 2k, 1k, 600, 450 ohm)
  swing: [0.90, 0.84, 0.74, 0.63, 0.56]
  k_slope: [3.45, 1.71, 0.16, -0.84, -1.69]
  knee: {x: 0.7224, lo: 0.63, hi: 0.74}
unsorted:             # the same points in sweep order of the loss resistor, shuffled
  swing: [0.63, 0.90, 0.56, 0.74, 0.84]
  k_slope: [-0.84, 3.45, -1.69, 0.16, 1.71]
  knee: {x: 0.7224, lo: 0.63, hi: 0.74}
on_a_sample:          # one point exactly at zero: it is the knee, its neighbours the bracket
  swing: [0.56, 0.63, 0.74, 0.84]
  k_slope: [-1.69, 0.0, 0.16, 1.71]
  knee: {x: 0.63, lo: 0.56, hi: 0.74}
no_sign_change:       # every swing above the knee: the sweep does not reach it
  swing: [0.97, 0.90, 0.84, 0.80]
  k_slope: [6.5, 3.45, 1.71, 0.9]
  error: no sign change
all_negative:
  swing: [0.63, 0.56, 0.50]
  k_slope: [-0.84, -1.69, -2.2]
  error: no sign change
two_sign_changes:     # noise across zero: no single knee to report
  swing: [0.56, 0.63, 0.70, 0.74, 0.84]
  k_slope: [-1.69, 0.05, -0.03, 0.16, 1.71]
  error: sign changes
one_point:
  swing: [0.74]
  k_slope: [0.16]
  error: two or more
same_swing_twice:
  swing: [0.74, 0.74, 0.63]
  k_slope: [0.16, 0.2, -0.84]
  error: same x
not_a_number:         # a run that returned nothing
  swing: [0.84, 0.74, 0.63]
  k_slope: [1.71, .nan, -0.84]
  error: not a finite number
# The null margin min(max K, -min K) over the codes against the swing (MHz/V, Vpp), for
# top_edge(): where a null is lost going down in swing, and where it comes back below.
null_window:          # the shape measured at ss: a null at the top, none in a band, one again at the bottom
  swing: [1.032, 0.965, 0.903, 0.855, 0.796, 0.763, 0.719, 0.680]
  margin: [2.06, 0.31, -0.86, -1.36, -1.50, -1.06, -0.42, 0.18]
  top: {lo: 0.903, hi: 0.965}
  below: [{lo: 0.680, hi: 0.719}]
null_lost_once:
  swing: [1.0, 0.9, 0.8, 0.7]
  margin: [1.0, 0.5, -0.5, -1.0]
  top: {x: 0.85, lo: 0.8, hi: 0.9}
  below: []
null_never:           # no code nulls anywhere in the sweep
  swing: [1.0, 0.9, 0.8]
  margin: [-0.2, -0.5, -1.0]
  error: no sign change
null_only_below:      # a null only at the small swings: nothing is lost going down
  swing: [1.0, 0.9, 0.8]
  margin: [-0.2, -0.5, 0.3]
  error: not held at the largest
