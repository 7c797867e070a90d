Leakage loop taken for held in the shooting
===========================================

With the leakage loop reading the servo, ``func`` printed a held drift of 0.24 fC per ms for the
3.5 fC train at tt, although the hold was off for 40% of each period (duty 0.601) and the servo
contracted by 0.974 a period (``signoff sim signoff/channel.toml func --corner tt``, schematic channel,
extracted core).

Cause
  The shooting code in ``scripts/load.py`` took a loop for held when its own integrator moved less than
  a thousandth with its own start over a shot. The leakage loop now acts only through the servo and
  removes near 2e-4 of its error a period, so it passed for held, was never solved, and its slow walk
  towards its fixed point was printed as the drift of a held integrator.

Fix
  Both loops share the hold, so both are taken for held exactly when the hold never falls in the
  measured part of a shot (duty of at least 0.999), and otherwise both are solved together by the Newton
  step. A unit test solves a map whose leakage loop contracts by 0.9998 a shot through the servo.
