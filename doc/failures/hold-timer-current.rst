Hold timers three decades too slow
==================================

The first hold extension, meant to last 4 us, had not expired 60 us after a pulse (tt, schematic,
scratch transient).

Cause
  The timer capacitors were sized as C = I t / V with the current in nA and the time in us, which
  gives femtofarads, not picofarads. The currents of 0.2 to 0.7 nA were a thousand times too small for
  capacitors of 1 to 8 pF.

Fix
  The timers charge 1 and 2 pF from currents of 60 to 100 nA taken from the shaper's bias, which gives
  an extension near 13 us, a leakage-loop extension near 16 us and a longest time above the level near
  25 us at tt.
