Operating points of the whole channel
=====================================

``thr`` took near 10 minutes a run at tt with 8 runs at once, so its 48 runs alone needed more than the
30 minutes that CI aims at. An ``op`` of the channel at tt took 16 s of analysis, against 2.8 s for the
4.5 us transient after it, and a bisection runs about ten of them (schematic channel, extracted core,
``rusage`` in ngspice).

Cause
  Every operating point of the channel falls back to gmin stepping, near 12,000 Newton iterations, with
  or without the hold logic and with the trim logic replaced by fixed sources. A ``.nodeset`` of every
  node at its operating point brings it down to 16 iterations and 1.3 s.

Fix
  ``thr``'s bisections find the operating point once at their conditions, restart ngspice with it as
  ``.nodeset`` (a reset does not read the deck again) and check that the restarted process finds the
  same point within 1 mV, which it only does with the same mismatch sample. ``thr`` at tt and 125 C then
  gave the same errors as the runs without it on the 5 samples that both finished, in less than two
  thirds of the time. ``thr`` in sign-off no longer bisects the threshold at the reset code, which only
  ``make trim`` and the records print.

  On 4 of the first 46 records of ``make mc`` the operating point failed outright: twice at the search,
  where the trim logic's input bridge toggled at every iteration (``xchannel.xtrim.dhit``), once in the
  bias core's bipolar transistors, and once in a bisection. The channel bench now guesses ``hit`` low,
  which let both failed searches converge at 27 C (``op`` on their decks). A sample whose ``op`` still
  fails bisects without a guess, as before.
  When the restarted process lands in another state of the hold logic or a loop (the DC solver finds
  more than one near the timers' nA currents, as on ss_cold, 125 C, sample 3), or the first ``op`` fails,
  the runs go on from the deck alone as before, and ``thr`` prints how often that happened
  (``unguessed_points``). The channel bench also guesses the loops' tracking state and the expired hold
  timers.

  The search then took near 3.5 of the 4.3 minutes of a ``thr`` run in CI, and the runs of one sample at
  -40 and 125 C searched alike at 27 C and 1.8 V. The first of them now searches and the other reads its
  code, waiting on a lock while it runs (``search_shared``).
