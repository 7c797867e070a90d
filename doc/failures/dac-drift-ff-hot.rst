DAC step drift at ff_hot
========================

``dac`` (``make test``, schematic) read the full-scale step at code 31 within 0.09% (tt) and 0.13%
(ss_cold) of its 27 C value from -40 to 125 C, but 0.91% higher at 125 C at ff_hot, against the 0.3% of
the design review's check.

Cause
  The vref buffer's offset. At ff and 125 C the low threshold of its pfet_01v8_lvt pair, with the inputs
  near 0.4 V, left the pair 0.16 V of drain-source voltage, close to the edge of saturation. The first
  stage's gain fell from 75 at 27 C to 13, and the 14 mV by which the output sink's gate sat above the
  mirror node then appeared as 0.9 mV at ``vb`` (0.13 mV at 27 C). The leakage of the off switches was not
  the cause: the step between ``vth`` and ``vb`` alone followed the bandgap voltage.

Fix
  The buffer pair is longer (16/16 um), which keeps 0.18 V across it at ff and 125 C, and the output sink
  runs at the density of the mirror, so its gate sits within 2 mV of the mirror node at every corner. The
  buffer offset now stays below 0.1 mV at every corner and temperature. ``dac`` reads a largest drift of
  0.26% (tt), 0.16% (ss_cold) and 0.25% (ff_hot), most of it the bandgap voltage's own curvature
  (``signoff sim``, schematic, with the pedestal units on).
