Bias held in a low-current state
================================

Seen in ``signoff sim signoff/channel.toml thr --corner tt`` (schematic), at 125 C on mismatch sample 7:
the operating point settled with ``vbg`` at 0.09 V,
``vref_sh`` at 0.05 V and the core mirror gate ``pb`` at 1.43 V. The shaper then saturated and ``hit``
stayed high, so the charge bisection found no threshold.

Cause
  The start-up was released by a pull-down whose gate sat on the OTA tail node ``nt``. In the
  low-current state ``nt`` still rose to 0.42 V, which at 125 C was enough for that pull-down to beat the
  start-up's own pull-up, so nothing kicked the core.

Fix
  The release device is now gated by ``vbg``, which is near zero in any low-current state and near
  0.71 V when the core runs. With the release on ``vbg`` the original kick device (L 0.5 um, W 1 um)
  overshot the core to a ``vbg`` of 1.7 V and the reference current then took 66 us to come within 2%
  (``startup`` at tt, schematic),
  so the kick device was made weak (L 4 um, W 0.42 um). ``startup`` then reads 14, 28 and 16 us at tt,
  ss_cold and ff_hot (``signoff run``, schematic).
