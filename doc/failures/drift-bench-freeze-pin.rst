CSA drift bench without the freeze pin
======================================

``make test`` stopped in ``drift`` at tt with "ngspice failed on the open loop" (CI of the previous
landing, schematic).

Cause
  The leakage loop gained a ``freeze`` pin with the baseline holder, and the CSA open-loop deck of
  ``drift`` still placed ``lcc`` with its old five pins.

Fix
  The deck ties ``freeze`` low, so the loop tracks as in the channel at rest. ``drift`` at tt then ran
  to its end (``signoff sim signoff/channel.toml drift --corner tt``, schematic channel, extracted core).
