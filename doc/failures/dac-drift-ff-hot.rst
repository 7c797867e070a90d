DAC step drift at ff_hot
========================

``dac`` (``make test``, schematic) reads the full-scale step at code 31 within 0.09% (tt) and 0.13%
(ss_cold) of its 27 C value from -40 to 125 C, but 0.91% higher at 125 C at ff_hot, against the 0.3% of
the design review's check. It is listed as open in ``signoff/pending``.

Cause
  Not found yet. Leakage of the off switches of the current-steering cells and of the reference mirror
  at 125 C on fast devices is the first suspect, since only the hot, fast corner moves.

Fix
  None yet. ``thr`` at ff_hot and 125 C still reads at most 0.153 fC after trim (``signoff run``,
  schematic).
