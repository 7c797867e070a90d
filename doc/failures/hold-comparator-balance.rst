Hold held at the comparator's balance
=====================================

The operating point of the loop bench's shaper (servo loop closed) lands in the tracking state at every
corner, with or without a guess near a railed state. A transient started with ``uic`` from that state
(``sh_out`` 1.57 V, servo 1.12 V, hold asserted) returned to tracking within 3 ms at tt and ss_cold, but
at ff_hot it was still held after 50 ms, with ``sh_out`` 14.5 mV above the held baseline, the
comparator's level there (scratch decks of the ``loops`` bench, schematic).

Cause
  The comparator sat at its balance, so ``level`` stayed mid-rail (0.78 to 1.17 V). At that voltage
  the extension's reset device held the extension discharged, so ``running`` stayed high, and the
  inverter that gives ``level_n`` turned the timer's clear well above the timer's 70 nA, so the
  longest-time timer never expired. Each time ``held`` drooped far enough the timer tripped and the hold
  dropped for a fraction of a microsecond (747 times in 50 ms). In each drop ``held`` and ``base`` took
  charge from ``sh_out`` and the servo tracked briefly, which pulled the comparator just back under its
  balance, and ``running`` brought the hold straight back. ``sh_out`` and ``held`` drifted down together
  at about 1 mV/ms. The comparator's input pair is not the cause: at 1.425 V it still trips 17.4 mV
  above the held baseline with its output swinging fully over 10 mV.

Fix
  ``level_n`` comes from a copy of the extension's reset device (L=0.5 W=0.42) against a 0.25 uA header
  in place of the minimum inverter. It rises only where the reset device sinks less than the header,
  which is too little to keep the extension under its trip, so at any voltage of ``level`` either the
  longest-time timer runs or the extension ramps. The logic still has no latch or keeper, and the
  comparator, its level, the extension and the held baseline are unchanged. Two keepers on ``level``
  were tried first and dropped, because ``level`` is driven hard from the comparator and neither could
  move it.

Result
  From the railed start the hold drops after 21.5, 23.4 and 17.4 us and ``sh_out`` is back under
  0.45 V after 2.05, 2.39 and 1.73 ms at tt, ss_cold and ff_hot. From a snapshot of the held state at
  ff_hot the timer releases at 17 us and tracking resumes at 46 us. ``loops``, ``pulse`` and ``noise``
  read as before (minimum phase margin 70.7 degrees, ENC 2492 e at ff_hot), ``func`` counts no error at
  tt and ff_hot with the same shifts (ff_hot 3.5, 20 and 200 fC trains -0.0010, -0.0214, -0.0549 fC),
  and the hold comparator's level over 8 samples a corner is 6.5 to 17.0 mV with no sample at rest
  (``signoff sim``, schematic channel, extracted core). The railed start was not run on mismatch
  samples or at other temperatures, and whether a pulse or a supply step reaches such a state is not
  run.
