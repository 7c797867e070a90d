Baseline holder
===============

The chain is DC coupled through the pole-zero network, so the shaper servo and the leakage loop must
follow the baseline alone and never the mean signal. Both loops are therefore held while a pulse is
present. The hold cell ``shaper_hold`` sits in the shaper, senses ``sh_out`` and drives the servo's
``hold`` and the leakage loop's ``freeze``.

Hold logic
----------

``base`` is ``sh_out`` through 1 MOhm into 2 pF (2 us) while the loops track, and is frozen by an nfet
switch while they are held. The hold comparator compares ``sh_out`` with ``base``. Its input pair has four
unit fingers on the ``sh_out`` side and three on the ``base`` side, so in weak inversion it trips at
n.Vt.ln(4/3) above the held baseline, near 10 mV or 1 fC. Both halves of the pair have diode loads and
the decision is taken on copies of the two currents, so that the tail never swings against ``base``
(design note "Held baseline lifted by the hold comparator").

.. list-table::
   :header-rows: 1
   :widths: 16 12 50

   * - timer
     - length at tt
     - behaviour
   * - extension
     - near 13 us
     - restarted while ``sh_out`` is above the level, so the hold lasts until the tail is back under the
       level plus this time. It is longer than the plan's 4 us because a 200 fC pulse leaves a tail near
       5 mV (0.5 fC) that decays over about 10 us, and it is near 10 us at ff_hot, where the bias current
       is larger. A train of 3.5 fC or 200 fC pulses every 10 us therefore holds both loops for good.
   * - longest time
     - near 25 us
     - counts only while ``sh_out`` is above the level and is cleared when it falls below, so a standing
       error above the level releases the loops after this time and holds them again only at a new crossing.
   * - leakage-loop extension
     - near 16 us
     - ``freeze`` follows ``hold`` and stays high for four Rf.Cf after it, so the leakage loop never
       integrates the tail of the CSA output.

Each timer is a 1 or 2 pF capacitor charged by a current of 60 to 100 nA from the shaper's bias and
reset by a switch, read by a long-channel inverter that limits the crowbar current of the slow ramp. A
weak keeper ties an expired timer to the supply, because a node left to the leakage of its off reset
switch made the channel's operating point fail to converge (design note "Operating point under .ic in a piped ngspice session").
The hold rises directly from the comparator, two gate delays after the crossing, without waiting for a
timer. The comparator's first inverter has a 2 uA footer, and the inverters on the timers' ramps and
the freeze path, with the leakage loop's freeze inverter, take their pull-up current through headers
of 0.25 to 1 uA, so that no slow edge makes a gate draw a crowbar current from the supply that the
CSA's input source shares (design note "Hold logic pulling the front end's supply").

Held loops
----------

Nothing switches on an integrator node. The servo transconductor and the leakage loop's transconductor
each drive their output through a transmission gate into the integrator while tracking and into a dummy
node while held. A follower keeps the dummy node at the integrator's voltage, so the off gate has only
the follower's offset across it and its gate is driven beyond the rails of both sides. Both
transconductors sense frozen copies of their inputs (``base`` for the servo, a 2 us copy of the CSA
output for the leakage loop), so their mirrors never slew while held
(design note "Servo pulled after a hold by its own slewed mirrors").

The servo's mirrors are one to one, which gives it a crossover near 1 kHz on a 20 pF integrator
(``loops``, 1015 Hz and 86.6 degrees at tt, schematic) in place of the first channel's 6 Hz. A held
servo no longer has to ignore the signal by being slow, and the faster loop cuts the time from power-up
to a ready baseline from seconds to tens of milliseconds and makes the baseline less sensitive to the
charge that the switches move at each hold.

Power-up
--------

``make powerup`` runs the whole channel from a 1 us supply ramp for 100 ms and finds the time after
which the baseline stays within 0.5 mV (0.05 fC) of its final value: 20.7 ms at tt, 34.9 ms at ss_cold
and 12.5 ms at ff_hot (``results/powerup.txt``, schematic with the first drawn core). The trim therefore
waits ``WAIT_CYCLES`` of 1,000,000 clock cycles (100 ms at 10 MHz) after ``trim_start`` before its first
test pulse, and ``hit`` is valid after the same time from power-up. Each corner's transient shows one
flag while the supply and bias come up, before the baseline is ready.
