Mismatch samples held at power-up
=================================

Four mismatch samples (10010, 10013, 10018 and 10030) had no operating point at tt and at ff_hot in
``make mc``, and a ``thr`` run of sample 10010 at tt aborted after about 20 CPU minutes in the bridge
of the trim logic's ``hit`` input. With the channel of the first drawn core, the operating point of
sample 10010 at tt failed gmin and source stepping and had not finished its transient start after
20 minutes (a scratch operating point of the channel with the sample's header, schematic channel,
extracted core), while the operating point of sample 10013 converged only with the hold cell's
``.nodeset`` lines of the channel testbench.

Cause
  Power-up transients of the two samples (1 us supply ramp, 20 ms, schematic channel, extracted core)
  show two faults of the baseline holder. On sample 10010 the servo integrator climbs from 0 V at about
  0.1 V per ms while ``sh_out`` sits at the bottom rail, where the hold comparator has no input range
  and its output ``level`` rests between the rails (0.3 to 0.9 V). Near 9 ms the hold rose and never
  fell: the longest-hold timer counted only while ``level`` read high, so a comparator between its
  states never released the loops. The servo stayed frozen at 0.81 V and ``sh_out`` at 6 mV to the end
  of the run. On sample 10013 the comparator trips at rest (the fault of the failure note "Hold
  comparator on its level at rest"), so the channel tracks only because its longest-hold timer has
  expired, a state that the DC solver does not find without a guess.

Fix
  The hold cell has no latch or keeper, its longest time ends any hold at DC, and its comparator has
  the larger devices of the rebuilt holder (``doc/baseline_holder.rst``). ``make powerup-seeds`` runs the
  whole channel for 40 ms from a 1 us supply ramp on samples 10010, 10013, 10018, 10027, 10030, 10039
  and 10040 at tt and ff_hot, with code 15 forced: every sample ends tracking, with the hold low, the
  baseline still and within 3.8 mV of ``vref_sh``, and ready after 15.2 to 26.8 ms
  (``results/powerup_seeds.txt``, schematic channel, extracted core). The trim waits 100 ms.
  Sample 10040, whose threshold read above 12 fC at ff_hot on the channel before, searched code 17 in
  ``make drift-mc`` at ff_hot and had its threshold found at -40, 27 and 125 C
  (``results/drift-mc-ff_hot.txt``).
