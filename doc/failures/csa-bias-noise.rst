CSA noise from the bias
=======================

The first ``noise`` run of the whole channel at tt (``signoff sim``, schematic) gave an ENC of 3398
electrons. The largest shares
came from the bandgap OTA and the PTAT loop of ``bias``, not from the CSA itself.

Cause
  The CSA's folding sink carries 140 uA mirrored from ``ib``, so every fluctuation of the bias current
  reaches the fold node 70 times larger, where it is equivalent to noise at the input gate. The RC filter
  on the sink gate (4 MOhm, 10 pF, 4 kHz) left too much of the OTA's flicker noise in the shaper's band.
  Replacing ``ib`` of the CSA alone by an ideal source in a copy of that run's deck gave 2146 electrons.

Fix
  The sink-gate filter capacitor is now 100 pF (400 Hz). Raising the load-gate capacitor as well made the
  noise worse, because the load and the sink carry the same bias noise and their difference reaches the
  input device, so the load filter stays at 5 pF. ``noise`` at tt then reads 2122 electrons, and
  2409 electrons at ff_hot, the worst corner (``signoff run``, schematic).
