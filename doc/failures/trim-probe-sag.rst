Searched code reads lower than the forced code
==============================================

``make trim`` (schematic) follows each search at 27 C and 1.8 V with one detector pulse, with the searched code still
held in the register, at the forced-code threshold plus and minus 0.01 fC. In both recorded samples the
pulse 0.01 fC below the forced threshold raised ``hit`` as well, so ``held_matches_forced`` reads 0 in
``results/trim.txt``. This is a listed miss and is kept.

Cause
  The bisection runs start from the operating point, while the probe follows five test pulses 20 us
  apart. The leakage loop and the shaper servo have removed part of their mean, so the baseline has sagged
  by a few hundredths of a fC when the probe arrives. This is the transistor-bench form of the sag that
  the silicon search avoids by spacing its pulses 0.5 ms apart. The code and ``rnd`` that reach the DAC
  are the same in both cases, which ``thr`` checks in every run.

Fix
  None yet. The shift is to be measured by a bisection after the search, and the baseline sag of a pulse
  train at the silicon spacing is still to be run.
