Baseline moved in short tracking windows
========================================

With the rebuilt holder in the channel, ``signoff run signoff/channel.toml`` missed ``function_corners``
at ss_cold (schematic channel, extracted core). The 20 fC train every 10 us released the loops for
1 us a period (hold duty 0.896), its steady state moved the baseline by +0.56 fC, and a probe 0.5 fC
under the threshold fired after an empty slot. The 3.5 fC train there moved it by +0.21 fC at a duty of
0.746. With the extension 1.3 times longer the 20 fC train held through, but the 200 fC train at tt then
released for 0.33 us a period (duty 0.967) and moved the baseline by +1.29 fC, one probe error. The same
run gave no threshold on 6 of 48 ``thr`` runs, which passed their 20 minutes with 19 processes on 8 cores,
one of them after the guessed operating point moved ``hold1``, the stacked node of the hold's last gate,
by 1.8 V.

Cause
  Each period puts a small charge on the servo integrator that has nothing to do with the baseline.
  The transmission gate that connects the transconductor to the integrator draws its channel charge
  from both sides when it closes at the release; at ss_cold its nfet turns on with near 1 V of
  overdrive and its pfet with near 0.1 V, so the two do not cancel. The shaper amplifier's input, whose
  reference the integrator is, also couples part of each pulse onto it. The servo removes that charge
  only inside the tracking window, at a rate set by its transconductance, so the baseline settles where
  the window's error cancels it, and that error grows as the window shrinks. A trace of one period of
  the 20 fC train at ss_cold showed the integrator stepping up by 6 uV at each release, and with a 2 nA
  tail (near 27 nS) on 20 pF the servo removed 0.4% of its error a period (contraction 0.9961).

  ``hold1`` lay between two off pfets at rest, with the release's input on top, so nothing set it.

Attempts
  Steady states of the shooting code (``scripts/load.py``) in a scratch folder, on the netlists of that
  sign-off run with the servo changed (schematic blocks, extracted core). Shifts in fC:

  .. list-table::
     :header-rows: 1
     :widths: 30 14 14 14 14 14

     * - servo
       - ss_cold 20 fC
       - ss_cold 3.5 fC
       - tt 200 fC
       - tt 20 fC
       - ff_hot 200 fC
     * - 2 nA tail, 20 pF (as run)
       - +0.542
       - +0.21
       - -0.034
       - -0.021
       - -0.248
     * - 10 nA tail, 20 pF
       - +0.251
       - +0.082
       - -0.161
       - -0.083
       - -0.305
     * - 50 nA tail, 20 pF
       - +0.022
       - -0.029
       - not run
       - not run
       - not run
     * - 50 nA tail, 20 pF, extension 1.3 times
       - held (0.0056 fC per ms)
       - +0.013
       - +0.431 (duty 0.967)
       - -0.061
       - +0.256 (duty 0.887)
     * - 50 nA tail, 100 pF
       - +0.042
       - -0.034
       - -0.195
       - -0.090
       - -0.197

  The 50 nA tail on 20 pF raised ENC at ff_hot from 2479 to 2510 e, over the 2500 e limit (``signoff
  sim signoff/channel.toml noise --corner ff_hot``, schematic, extracted core): the transconductor's
  noise on the integrator enters the shaper at its amplifier's reference. The longer extension leaves
  the 200 fC trains at tt and ff_hot windows of 0.3 to 1.1 us, in which the tail and the edges shift
  the baseline by up to +0.43 fC even with the faster servo, so the extension stays at 3.4 us.

Fix
  The tail currents above are the values the tail device was sized for. An operating point of the
  channel (tt, 27 C, typical sample, schematic) reads 10.1 nA in the tail sized for 50 nA, and 1.8 nA in
  the former one, so the ratio of five holds. The servo's tail is now that 10 nA and its integrator
  100 pF: the transconductance rises about five times, the
  crossover stays near 1 kHz (``loops`` at tt: 908 Hz, 91 degrees, schematic), the charge of each
  release moves the baseline about a fifth as far in a short window, and the transconductor's noise on
  the larger integrator stays under its former level (ENC at ff_hot 2497 e; the gain at the peak fell
  from 11.89 to 11.82 mV/fC). The release's input of the hold's last gate now sits under the timeout's,
  which is on at rest and ties ``hold1`` to ``vdd``. ``func`` at the three corners (``signoff sim
  signoff/channel.toml func``, schematic channel, extracted core) then counted no probe error, and the
  20 fC train at ss_cold moved the baseline by +0.017 fC at the same duty of 0.896; the shifts of every
  train are in ``doc/baseline_holder.rst``.

What remains
  The charge of the gate and of the amplifier's input is made smaller against the window, not removed:
  a train whose hold covers more than about 0.95 of its period would still take it into a window too
  short to average it. The 200 fC trains at tt and ff_hot track with duties near 0.87 and 0.79 and move
  the baseline by about -0.2 fC, the tail that the pole-zero network leaves at the release, which
  the servo takes for baseline.
