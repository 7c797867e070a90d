Loops held through every train
==============================

In ``func`` both 10 us trains, 3.5 fC and 200 fC, held the loops for the whole period at every corner
(duty 1.000, contraction 1.000), so the printed shifts of 0.0017 to 0.0112 fC were the drift of one shot,
while the held integrators walked 0.006 to 0.027 fC per ms. Where the hold did release, a 3.5 fC train
every 12.5 us at ff_hot, the shift was 0.118 fC (``signoff run``, schematic channel, extracted core).

Cause
  The hold lasted until the tail was back under the level plus an extension of about 13 us, charged by
  a bias current into a capacitor, and the leakage loop stayed frozen for four Rf.Cf (16 us) after each
  hold. Both outlast a 10 us period whatever the charge, so no train that the specification allows let
  the loops track.

Fix
  The extension is now 1.6 MOhm of res_high_po charging 4 pF, read by an inverter, about 3.4 us at tt,
  and it follows the shaper's peaking time over corners because it is made of the same device types.
  The leakage loop reads the servo integrator and is held by the servo's own hold, with no timer of its
  own (``doc/baseline_holder.rst``). The servo senses ``sh_out`` through a 0.3 us low-pass, which the held
  baseline discharges while the hold is on, so the leading edge that passed before the hold engaged does
  not return to the servo. ``func`` runs 3.5, 20 and 200 fC every 10 us at every corner, and 3.5 and
  20 fC every 11, 12.5, 15, 20 and 30 us at ff_hot, each from the loops' periodic steady state with probes
  0.5 fC either side of the threshold.

Trains that still release
  A 200 fC train every 10 us at ff_hot releases for a short time each period, because the faster shaper
  brings the tail under the level sooner, and in that window the servo takes in what the pulse leaves.
  With the extension at 4.4 us the window shrank to 0.3 us and the shift grew (+1.51 fC, two probe
  errors), so the extension stayed at 3.4 us. Nulling the tail that the pole-zero network leaves 10 us
  after 200 fC (``Rpz`` 1.05 MOhm in place of 1 MOhm, ``recov`` from 0.57 to 0.16 fC at ff_hot) removes most
  of what the servo sees there.
