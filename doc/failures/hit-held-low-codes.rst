Hit held at low codes
=====================

On the extracted core at tt (mismatch sample 1 of the ``core`` bench, with ``inp`` ramped up and down
over 5 us each), ``hit`` rises 5 mV above the DAC level and falls 16 mV below its rising point. At codes
0 to 5 the falling point therefore lies below ``vref``, and once ``hit`` has risen it stays high while
``inp`` rests on the baseline. A first ramp that started 10 mV below ``vref`` counted such windows as
extra decisions.

Cause
  The hysteresis of ``disc`` is near 16 mV (about 1.6 fC at 10.2 mV/fC), against the 1 fC of the plan,
  and the DAC adds only 2.2 mV a code above the baseline.

Fix
  None in the design yet. The ``core`` bench starts each ramp 30 mV below ``vref`` so that every code is
  judged. A search that visits a code below about 6 after a hit would read every later test pulse as a
  hit, so the hysteresis or the lowest code in use must be bounded in ``disc`` and ``trim``.
