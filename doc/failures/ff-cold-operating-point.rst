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
  Where the plain operating point fails, ``thr`` (and ``drift``, which shares its channel) solves it
  once with a 1 TOhm shunt on every node (ngspice's ``rshunt``), starts a new process from that point
  as ``.nodeset``, and solves it again without the shunt; the check that a second restart finds the same
  point within 1 mV stands as before. On sample 2 the shunted point took 25 s, the plain point from its
  start 2 s without stepping, and the two differed by at most 1.9 mV (on the discriminator's first
  output), 0.08 mV on the servo. No run uses the shunt for its results.
