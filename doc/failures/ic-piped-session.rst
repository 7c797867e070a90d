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
