Servo pulled after a hold by its own slewed mirrors
===================================================

With the shaper servo held through a 200 fC pulse, the baseline drifted 4 mV (0.4 fC) below its
quiet value over the 50 us after the hold ended, although the loop itself settles in about 120 us and
the tail left after the hold was near 4 mV.us (tt, schematic, scratch transient).

Cause
  The servo transconductor senses the shaper output. While held, its output went to the dummy node,
  but its pair still saw the pulse and slewed: one branch carried no current and the 1.8 nA mirrors,
  with large gates, needed hundreds of microseconds to return. Until then the servo sank a net
  current into its integrator.

Fix
  The servo senses the held baseline ``base`` of the hold cell instead of the shaper output. ``base``
  follows the output through 1 MOhm and 2 pF while tracking and is frozen while held, so the pair never
  sees a pulse. The added pole at 80 kHz is far above the servo's 1 kHz crossover (``loops``: 86.6
  degrees at tt). The same was done for the leakage loop's sense input.
