Model threshold off by the hold's kick
======================================

The first model bench missed ``model_agreement`` at tt with 0.356 fC (model 4.17 fC, transistors
4.53 fC, ``signoff sim signoff/channel.toml model --corner tt``, schematic blocks, extracted core).

Cause
  The 2 fC gain pulse starts a hold near its peak, and the hold's switching couples near 0.5 fC onto
  the CSA input for about 0.3 us. The gains read 14% high and the model's threshold came out low. With
  the gains from 1 fC and a kick taken from the 2 fC pulse, ff_hot still read 0.182 fC, because there
  the kick is 1.4 mV on the CSA output for 2 fC, where the hold trips slowly near the peak, and 0.55 mV
  for 3.85 fC, where it trips on the rising edge.

Fix
  The gains come from a 1 fC pulse that starts no hold, and the kick is a parameter of the model
  (``hold_kick_fc``, ``hold_kick_ns``) fitted on a pulse at 0.9 of the estimated threshold. ``make
  model-check`` then read 0.073, 0.086 and 0.003 fC at tt, ss_cold and ff_hot. The kick itself stays
  in the circuit, where it lowers the threshold of every pulse that starts a hold on its rising edge.
