Logic bench searches moved by their own test pulses
===================================================

The first runs of the ``logic`` bench on the channel model (noise off) ended the 64-pulse search one code
low, and with noise the step at a code's own threshold saw 19 hits of 64 where the single probes put it near
one half (``signoff sim signoff/channel.toml logic --corner tt``, the model's fit at tt). The one-pulse
searches ended on the expected code.

Cause
  The 64-pulse search ran with ``GAP_CYCLES`` of 200, so its test pulses came 20 us apart. In the model the
  baseline holder and the leakage loop follow such a train, and the threshold of a code under it lies
  above the threshold that single probes 40 us apart give, by enough to turn a code that holds half a
  step of margin. This is the sag of the first failing case of the design review, which the silicon
  avoids by spacing its test pulses 0.5 ms apart.

  The expected codes first came from a straight line through the thresholds of codes 0 and 31. The
  model's threshold is not linear in the code (codes 6 and 7 lie 0.049 fC apart against a mean step of
  0.224 fC), so targets half a step above the line missed from code 6 upward.

Fix
  The 64-pulse searches use ``GAP_CYCLES`` of 5000, the silicon spacing, and the bench measures the
  threshold of every code with ``rnd`` 0 through the pins before it searches, placing each target between
  the thresholds of two neighbouring codes. The next run gave 0 failures.
