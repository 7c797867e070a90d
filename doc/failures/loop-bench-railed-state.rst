Shaper loop bench settling in a railed state
============================================

``loops`` at tt (``signoff run``, schematic) stopped with "the loop gain is 3.47e-06 at the lowest
frequency, so no crossover is seen" for the shaper servo, while ss_cold and ff_hot read 87.7 and 85.2
degrees.

Cause
  The DC solver put both copies of the shaper in the loop bench into a second state: the output near
  1.57 V, ``base`` clipped near 1.12 V by the tracker's nfet switch, the hold comparator above its level
  and the longest-time timer expired, and the servo's integrator at 1.12 V. With the hold cell as it was
  before the timers' keepers the same bench found the tracking state (servo at 0.92 V). A partial
  ``.nodeset`` of the outputs and the hold logic did not move the solver out of it; one that also guides
  the servo's internal nodes and the bias nodes did.

Fix
  ``benches/loops/shaper.sp`` gives the tracking state as ``.nodeset``. ``loops`` then reads 1019 Hz and
  86.6 degrees for the servo at tt and the same figures as before at ss_cold and ff_hot
  (``signoff sim ... loops``, schematic).

Open
  A transient of the bench started from the railed state moved the servo by only 0.03 V in 1 ms before
  the hold engaged again, so the state recovers slowly if the channel ever reaches it. ``make powerup``
  reaches the tracking state from a supply ramp at every corner. Whether a pulse or a supply step can
  drive the channel into it is not run, and is listed in ``signoff/pending``.
