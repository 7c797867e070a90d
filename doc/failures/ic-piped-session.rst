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
the hold cell, and each run went on from a transient operating point, which took near a minute a run
instead of ten seconds (``thr`` at tt, schematic loops, extracted core). The cause was the hold cell's
expired timers: a current source charges each timer capacitor to the supply, where nothing but the off
reset switch defines the node, so the Jacobian is nearly singular there. A weak keeper now ties an
expired timer to the supply through its own detector, and the direct operating point converges at -40,
27 and 125 C. The channel bench still allows 1000 iterations as a margin.
