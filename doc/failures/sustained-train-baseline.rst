Baseline walked under a sustained train of large pulses
========================================================

A train of 200 fC pulses every 10 us, started from the quiet channel, moved the baseline 10 us after
each pulse further with every pulse at tt and ff_hot: -1.34 fC after 300 pulses at tt and still growing,
-1.51 fC from about pulse 150 on at ff_hot, and a 4.6 fC pulse 100 us after the train raised no flag at
either corner. At ss_cold the train held the loops for good and the baseline stayed near -0.34 fC.
``recov`` fires single pulses from the quiet state and ``func`` shoots only the two integrators with
every other node restarted from its quiet value each shot, so neither showed it. Scratch decks of the
sustained train (schematic channel, extracted core, codes 14 at tt, 12 at ss_cold and 16 at ff_hot, clock stopped,
maximum step 20 ns) gave every figure here, in fC at the gain of a 4.6 fC pulse on the quiet channel
(10.49 mV/fC at tt, and 11.74 at ff_hot and 8.97 at ss_cold from ``make sustained``).

Cause
  Two effects add, and both act only because a 200 fC pulse leaves the loops tracking for 1.3 us a
  period at tt and 2.2 us at ff_hot.

  The servo's self-cascoded mirrors carry about 1000 um2 of gate on each node at 5 nA and settle in
  tens of microseconds. An 18 mV step on ``base`` during a hold moved the mirror nodes by 0.5 mV in 8 us. So
  what the servo puts on its integrator in a tracking window is what its input saw over the whole
  period, the hold included, and while held its input was the comparator's reference ``held``. The
  comparator's input pair lifts ``held`` by about 10 mV while a clipped pulse is present, and each pulse
  puts near 1 mV of its leading edge on it before the hold engages (139 to 160 ns after the crossing,
  ``engage_delay_ns`` of ``func`` in the CI run of commit e537b10), which the short windows take out at
  only 15% a period. In the train ``held`` sat 7 to 8 mV above the shaper output at the end of each
  window, and the servo pulled the baseline down to match.

  The leakage loop's transmission gate draws its channel charge from the 20 pF integrator when it
  closes at the release and gives back only part of it when it opens: the gate node stepped by -4.4 uV
  at each engage and +16 uV at each release at tt. With the servo replaced by a fixed source the gate
  still rose by 0.18 mV in 20 pulses. The loop removes that charge only through the servo's departure
  from rest inside the windows, by an estimate about 8 mV at tt, which the two loops approach over many
  milliseconds while the baseline is pulled away. A behavioural servo of the same transconductance
  without mirrors left the baseline at -0.21 fC after 20 pulses, against -0.33 fC with the transistor
  servo, and the gate still rose.

Attempts
  Baseline 10 us after pulse 100 of the train and after pulse 300 where run, in fC:

  .. list-table::
     :header-rows: 1
     :widths: 52 16 16

     * - circuit
       - tt
       - ff_hot
     * - as built
       - -0.86, -1.34 at 300
       - -1.30, -1.51 at 300
     * - ``base`` fed from ``sh_out`` whenever it is under the level
       - -0.62
       - -0.99
     * - leakage loop never held
       - -0.85
       - -1.23
     * - leakage loop with a five times larger tail and integrator
       - -0.74
       - -1.11
     * - servo held on its own sample, 1 MOhm into 8 pF, leakage loop never held
       - -0.56
       - -0.62
     * - the same sample, leakage loop five times larger
       - -0.51
       - -0.58
     * - sample behind two poles, 1 MOhm into 1 pF and 200 kOhm into 40 pF, leakage loop five times
         larger
       - -0.33, -0.45 at 300
       - -0.41, -0.50 at 300
     * - the same with ``base`` switched straight onto the sample while held
       - -0.31
       - -0.38

  The fix below is the sample behind two poles with the larger leakage loop. The direct switch on
  ``base`` gained 0.02 to 0.03 fC and was left out.

Fix
  The servo's input while held comes from ``sample``, which the comparator never touches: ``sh_out``
  through 1 MOhm into 1 pF and 200 kOhm into 40 pF, frozen while held. The leakage loop's tail is 7 nA
  and its integrator 100 pF, so its crossover stays near a tenth of the servo's and each hold moves it a
  fifth as far. ``make sustained`` gives the figures of the train on the mended channel
  (``results/sustained.txt``).

What remains
  The leakage loop's gate still rises by about 2 uV a hold, and ``held`` still sits some millivolts
  above the shaper output in such a train, which raises the hold's level. The engage delay, against
  the plan's 20 ns, is what feeds both.
