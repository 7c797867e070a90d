Operating point at ff and -40 C
===============================

In the clean-clone CI run of commit 8fde0fe, ``threshold_trimmed`` gave no value on 2 of 48 runs: at
ff_hot and -40 C, samples 2 and 5 had not finished after signoff's 20 minutes. Their operating point at
those conditions failed dynamic and true gmin stepping and source stepping, so each bisection run
started from the transient's own operating point. The drift bench of sample 10010 at ff_hot stopped on
the same failure at -40 C (``make drift-mc``). The same sample converged at -20 C in 12 s (scratch
operating points of sample 2 with code 15 forced, schematic channel, extracted core).

Cause
  The servo and the leakage loop are two nested integrators whose outputs are held only by the
  loops, and at ff and -40 C the only other conductance on those nodes is the leakage of long off
  devices. With gmin removed, the solver's steps no longer find the narrow solution on some samples.

Fix
  ``thr`` (and ``drift``, which uses its channel) now solves each operating point once with a 1 TOhm
  shunt on every node (ngspice's ``rshunt``), starts a new process from that point as ``.nodeset``, and
  solves it again without the shunt; the check that a second restart finds the same point within 1 mV
  stands as before, and a point that fails is still run from the transient's own start. On sample 2
  the shunted point took 25 s, the plain point from its start 2 s without stepping, and the two differed
  by at most 1.9 mV (on the discriminator's first output) and 0.08 mV on the servo. Through ``thr``'s
  own code the preparation took 63 s and a bisection run 3.7 s, against the plain operating point's
  14 minutes (scratch runs, drift-mc netlists of sample 10002 at ff_hot). No run uses the shunt for its
  results.

Second failure
  In the clean-clone CI run of commit 3dae9f2, with every operating point started from the shunted one,
  ``threshold_trimmed`` gave no value on 1 of 48 runs: at tt and -40 C, sample 2's shunted operating point
  failed its stepping and fell back on ngspice's transient start, which had not ended when the run passed
  its 20 minutes. Its plain operating point converges in 13 s. Neither start converges quickly on every
  sample, and the transient start alone has no bound but the bench's time-out.

Second fix
  ``thr`` now turns the transient start off (``optran`` with a step of 0) for the shunted point and for the
  plain point after it. When both fail, it solves the point at 27 C and steps the temperature to the run's
  in steps of at most 25 C, each step started from the last one's point; at -40 C that is three steps of
  about a second each. Only when a step fails too does it turn the transient start on. That start ends 10
  us into a power-up, which can leave the hold latched with the shaper on its rail, so its state is solved
  once more without it, and the point found there is checked in its turn. A run whose point does not
  converge again from its own guess fails at once. The runs themselves keep ngspice's default start.

  ``signoff sim signoff/channel.toml thr`` at ff_hot, tt and ss_cold (8 samples at -40 and 125 C,
  schematic channel, extracted core) met ``threshold_trimmed`` on all 48 runs, each within 6.5 minutes
  at three runs at once, before the temperature steps were added. Sample 2 at tt and -40 C took 28 s
  for its shunted point and 14 s for its plain one, with a trimmed error of 0.043 fC. Sample 8 at ff_hot
  and -40 C needed the transient start (64 s). With the steps it needs none, and reads the same 0.0508
  fC. In the CI run of 3dae9f2 the slowest run took 16.4 minutes on the loaded machine, so the bench keeps
  40 minutes.

  ``make drift-mc`` at ff_hot had left 9 samples without a figure. Run again with this start
  (``scripts/drift.py`` on signoff's decks and headers of that run), all 9 finished within 8 minutes.
  Before the temperature steps, three of them (10001, 10012 and 10039) still found no point at -40 C.
  On 10012 and 10039 the transient start's state did not converge again without it. On 10001 it
  converged to the tracking state 1.98 V away on the hold comparator's output ``level``.
