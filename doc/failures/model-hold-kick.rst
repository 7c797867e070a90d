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

Removing the kick
  The kick came through the supply. The hold logic's gates drew their switching current from ``vdd``,
  and the channel testbench tied ``vdd_fe`` to ``vdd`` behind one 0.5 Ohm, so each hold edge moved the
  CSA's source and the charge reached the 100 pF detector. The testbench now feeds ``vdd_fe`` from its
  own source and bond, as the pad list requires, and the new hold cell has no latch or keeper that
  switches hard. The kick fit then reads -0.0027 fC at tt and -0.0026 fC at ff_hot (``signoff sim
  signoff/channel.toml model``, schematic, extracted core), against the aim of 0.02 fC. A 10 uA load step
  on ``vdd`` at a pulse's arrival moves the threshold by -0.001 fC at tt (``supply_step``).
