Held baseline lifted by the hold comparator
===========================================

In the first cut of the baseline holder the held baseline ``base`` rose by 15 mV (1.5 fC) while a
200 fC pulse was present, with the tracking switch open, and fell back as the pulse decayed (tt,
schematic, scratch transient of the channel with a single 200 fC pulse).

Cause
  The hold comparator had a mirror load, with ``base`` on the output side. When the shaper output
  swung far above the level, the signal half of the pair turned off, the mirror sank nothing, and the
  baseline half went into triode. The common tail then rose by 0.8 V and coupled into ``base`` through
  the channel capacitance of that half.

Fix
  Both halves of the pair have diode loads, and the comparison is made on copies of the two currents.
  Each half always has a path for its current, so the tail stays within about 20 mV. ``base`` now moves
  by 0.1 mV during a 200 fC pulse.
