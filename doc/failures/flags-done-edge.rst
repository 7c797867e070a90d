Function rows counted the trim's own test pulses
================================================

The first ``signoff run`` (schematic) gave 2 errors in ``typ`` and 2 to 3 errors in ``func``, all extra
flags, with ``trim_done_us`` reading 0.002.

Cause
  ``done`` toggles during the first 20 ns of each run for the d_cosim output workaround. The flag count
  took that edge as the end of the trim, so the hits that the search's own test pulses raise were counted
  as extra flags.

Fix
  The count starts at the first rising edge of ``done`` after reset is released (1 us). The same
  waveforms then give 0 errors at every corner, and the next ``signoff run`` read 0 in ``typ`` and ``func``.
