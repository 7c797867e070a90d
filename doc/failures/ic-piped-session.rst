Operating point under .ic in a piped ngspice session
====================================================

The shooting runs of ``func`` start the channel from given integrator voltages with ``.ic``. In a
piped ngspice session (``ngspice -p``), the second run after a ``reset`` failed its operating point
with event-driven alternations at the ``hit`` bridge, although the same commands converged in a batch
run (tt, schematic).

Cause
  Not found. The failure depends on the session and not on the circuit or its values.

Fix
  Each shooting run is its own batch ngspice process with a small control deck, which costs about a
  second of parsing a run. The bisection, without ``.ic``, still runs in one piped session.

The operating point of the whole channel also failed its direct Newton iterations after small changes of
the hold cell (a longer extension timer), and the run went on from a transient operating point. The
hold logic's latches and timers take more than the default 100 iterations to settle, so the channel
bench sets ``itl1`` and ``itl2`` to 1000, with which the same runs converge.
