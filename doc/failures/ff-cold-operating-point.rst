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

Still open
  In the clean-clone CI run of commit 3dae9f2, with every operating point started from the shunted one,
  ``threshold_trimmed`` gave no value on 1 of 48 runs: at tt and -40 C, sample 2's shunted operating point
  failed its stepping and went to the transient start, while its plain one converged in 13 s (scratch
  operating points, schematic channel, extracted core). Neither start converges quickly on every sample.
  The bench's time-out is now 40 minutes, which covers the transient start after a search on a loaded
  machine; ``.ci/run`` has not run again on it.
