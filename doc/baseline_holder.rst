Baseline holder
===============

The chain is DC coupled through the pole-zero network, so the shaper servo and the leakage loop must
follow the baseline alone and never the mean signal. Both loops are therefore held while a pulse is
present. The hold cell ``shaper_hold`` sits in the shaper, senses ``sh_out`` and drives ``hold`` and
``hold_n``, which the shaper exports to the servo and to the leakage loop alike.

Hold logic
----------

The servo senses ``base``, which is ``sh_out`` through 1 MOhm in eight segments into 0.2 pF (about
0.3 us with the resistor's own capacitance) while the loops track. While they are held, the low-pass is
fed from ``sample`` instead of ``sh_out``, so the part of the leading edge that it stored before the hold
engaged is discharged into ``sample`` and never reaches the servo. A frozen low-pass would return that
area to the servo after the hold. ``sample`` follows ``sh_out`` through two poles, 1 MOhm into 1 pF and
then 200 kOhm into 40 pF (8 us), and an nfet switch freezes it while held. The first pole keeps a
leading edge away from it until the hold has engaged, and the 40 pF make the discharge of ``base`` move
it by a two hundredth of the step.

The servo's mirrors settle in tens of microseconds, so what the servo delivers in a tracking window is
what its input saw over the whole period, hold included. Its input while held must therefore be the
baseline itself. ``sample`` is that node, and it is kept apart from the comparator's own reference
``held``, which the comparator's input pair lifts by about 10 mV while a clipped pulse is present and
which takes in each pulse's leading edge before the hold engages (failure note "Baseline walked under a
sustained train of large pulses").

``held`` is ``sh_out`` through 1 MOhm into 8 pF (8 us), frozen by an nfet switch while held. The
comparator's input pair has sixteen 4/8 um fingers on the
``sh_out`` side and fourteen on the ``held`` side and runs on 8 uA, so the level sits near n.UT.ln(8/7)
above the held baseline (12.4 mV at 27 C on the typical sample, moderate inversion raises it above the
weak-inversion value). Both halves of the pair have diode loads and the decision is taken on copies of
the two currents, so that the tail never swings against ``held`` (design note "Held baseline lifted by
the hold comparator"). The devices are large because the level's spread with mismatch must stay small
against the level itself at -40 C.

.. list-table::
   :header-rows: 1
   :widths: 16 12 50

   * - timer
     - length at tt
     - behaviour
   * - extension
     - near 3.4 us
     - 1.6 MOhm of res_high_po charges 4 pF from ``vdd`` and a long balanced inverter reads the ramp.
       The timer is discharged while ``sh_out`` is above the level, so the hold lasts until the tail is
       back under the level plus this time. Its resistor and capacitor are the shaper's own device types,
       so the extension follows the shaper's peaking time over corners.
   * - longest time
     - near 25 us
     - 70 nA into 2 pF, counted from each rising crossing of the level and cleared when ``sh_out``
       falls back under it. The clear is a copy of the extension's reset device against a 0.25 uA
       header, so it acts only where that device is too weak to hold the extension, and a comparator
       left near its balance runs one timer or the other. So a standing error above the level releases the loops after this time and
       they are held again only at a new crossing.

The hold rises directly from the comparator, two gate delays after the crossing, without waiting for a
timer. The logic has no latch or keeper: an expired extension is tied to ``vdd`` by its resistor, and at
DC the longest-time timer ends any hold while the level is crossed, so the channel's operating point
has one state of the hold logic and needs no initial guess for it (failure note "Hold held at the
comparator's balance"). The comparator's first inverter has
a 2 uA footer and the inverters after the slow ramps take their pull-up current through 0.25 uA
headers, so that no slow edge draws a large crowbar current (design note "Hold logic pulling the front
end's supply"). The extension's inverter is limited by its own 8 um length.

Held loops
----------

Nothing switches on an integrator node. The servo transconductor and the leakage loop's transconductor
each drive their output through a transmission gate into the integrator while tracking and into a dummy
node while held. A follower keeps the dummy node at the integrator's voltage, so the off gate has only
the follower's offset across it and its gate is driven beyond the rails of both sides. The servo senses
the frozen ``base``, so its mirrors never slew while held (design note "Servo pulled after a hold by its
own slewed mirrors").

The servo's mirrors are one to one on a 10 nA tail, which gives it a crossover near 1 kHz on a 100 pF
integrator (``loops``, 850 Hz and 76.2 degrees at tt, schematic). Each mirror and the turn-around is a
self-cascode, a W=24 L=1 device over two W=12 L=20 segments, so the copy ratios do not follow the output
level or the temperature, and the offset's change from 27 C stays within 0.45 mV at 3 sigma (failure
note "Servo offset over temperature"). A held servo no longer has to ignore the
signal by being slow, and the faster loop cuts the time from power-up to a ready baseline from seconds to
tens of milliseconds. The tail and the integrator are five times those of the first rebuilt holder
(2 nA on 20 pF, the same crossover): a train that releases the loops for only a microsecond a period
leaves the servo that window alone to remove the charge that the transmission gate and the shaper
amplifier's input put on the integrator each period, and what moves the baseline is that charge over
the transconductance. With the five times larger transconductance the 20 fC train every 10 us at ss_cold
moves the baseline by +0.017 fC in place of +0.56 fC (failure note "Baseline moved in short tracking
windows"), and the larger integrator keeps the transconductor's noise at the amplifier's reference under
its former level.

Leakage loop
------------

The leakage loop ``lcc`` senses the baseline through the servo. At DC the servo integrator sits at
alpha.V_in + (1 - alpha).``vref_sh``, where V_in is the DC level at the shaper's input and alpha is
Rfb / (Rin + Rfb) of the shaper's network (near 0.84). With no DC current in the CSA's Rf, V_in equals
the CSA input, so the loop's reference is

.. math::

   V_{rest} = \alpha V_{reference} + (1 - \alpha) V_{vref\_sh}

with ``reference`` tied to ``in``. Two followers copy ``reference`` and ``vref_sh`` onto a divider that
repeats the network's DC path (1.147 MOhm and 6 MOhm of res_high_po in eight segments each), so alpha
matches the network's by construction and both inputs see gates only. The divider draws near 80 nA, and
the two followers' errors from it cancel at rest because the ``vref_sh`` follower has (1 - alpha) / alpha
of the other's transconductance.

The loop's transconductor compares the servo integrator with ``rest`` and drives the gate of the sink
M13, degenerated by 4 MOhm in eight segments so that its noise stays near shot noise. Its 7 nA tail on
a 100 pF integrator gives a crossover near a tenth of the servo's (``loops``, 96.7 Hz and 84.5 degrees at
tt, schematic). The transmission gate that holds it draws its channel charge from the integrator when it
closes and returns only part of it when it opens, near 0.23 fC a hold at tt, which the loop can remove
only through the servo's departure from rest in the tracking windows. The five times larger
transconductance needs a fifth of that departure, and the five times larger capacitor moves a fifth as
far at each hold. The loop is held by the servo's own ``hold``, with no extension of its own, so it never sees
the CSA's tail or leading edge, and a burst cannot make it over-sink afterwards. The sink covers 0 to
15 nA of leakage on top of a 4 nA standing current that keeps it on at zero leakage.

Under load
----------

``func`` runs each train from the loops' periodic steady state, found by the shooting code in
``scripts/load.py``, and then fires probes 0.5 fC either side of the threshold, once right after a train
pulse and once after an empty slot. From ``func`` in the clean-clone CI run of commit 05e6551
(schematic channel, extracted core), with the two integrators' share of the baseline at the shooting
bench's fixed point in fC and the share of each period that the hold covers. Every other node starts
each shot from its quiet value, so these are not the shifts under a sustained train, which follow the
table:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - train
     - tt
     - ss_cold
     - ff_hot
   * - 3.5 fC every 10 us
     - -0.017 (duty 0.60)
     - -0.0002 (0.75)
     - -0.0006 (0.54)
   * - 20 fC every 10 us
     - -0.021 (0.74)
     - +0.018 (0.90)
     - -0.010 (0.67)
   * - 200 fC every 10 us
     - -0.043 (0.87)
     - held for good, 0.0010 fC per ms
     - -0.026 (0.79)
   * - 3.5 fC every 11 to 30 us
     - not run
     - not run
     - -0.007 to -0.005
   * - 20 fC every 11 to 30 us
     - not run
     - not run
     - -0.013 to -0.008

No probe fired wrongly or was missed at any corner, neither after an empty slot nor right after a train
pulse. The hold engages 140 to 161 ns after ``sh_out`` crosses 1 fC, a 4 fC pulse holds the loops for
5.6 to 7.7 us, and the release edge moves the baseline by at most 0.0013 fC. From the steady state of
the 200 fC train the baseline returns within 0.068 fC of its quiet level from 50 us after the burst on,
and within 0.051 fC 1 ms later. A 10 uA load step on ``vdd`` at a pulse's arrival moves the threshold by
-0.0007 fC at tt (``signoff sim signoff/channel.toml supply_step --corner tt``).

``make sustained`` fires 300 pulses of 200 fC every 10 us from the quiet state, then 4.6 fC 100 us after
the last (``results/sustained.txt``, schematic channel, extracted core, present circuit). The baseline
before each next pulse moves that pulse's threshold by the same charge, a lower baseline raising it. In
fC from the quiet level, 10 us after the pulse given:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - pulse
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - -0.162
     - -0.341
     - +0.177
   * - 100
     - -0.325
     - -0.355
     - -0.407
   * - 300
     - -0.449
     - -0.348
     - -0.493
   * - worst of 300
     - 0.449
     - 0.396
     - 0.501
   * - 4.6 fC pulse after the train
     - -0.186, flagged
     - +0.008, flagged
     - -0.416, flagged

Every train pulse raised exactly one flag. The loops track for 1.3 us a period at tt and 2.2 us at
ff_hot and are held for good at ss_cold. At tt the baseline still moves by 0.04 fC over the last 100
pulses, and the leakage loop's gate is still rising at tt and ff_hot, so after 3 ms the loops have not
reached their steady state under the train. Sustained trains of smaller pulses were not run on the present
circuit.

Power-up
--------

``make powerup`` runs the whole channel from a 1 us supply ramp for 100 ms and finds the time after
which the baseline stays within 0.5 mV (0.05 fC) of its final value: 17.1 ms at tt, 18.2 ms at ss_cold
and 17.2 ms at ff_hot (``results/powerup.txt``, schematic channel, extracted core). On the seven mismatch samples that
once had no operating point, ``make powerup-seeds`` finds the rebuilt channel tracking after 15.2 to
26.8 ms at tt and ff_hot (``results/powerup_seeds.txt``). The trim therefore waits ``WAIT_CYCLES`` of 1,000,000 clock cycles
(100 ms at 10 MHz) after ``trim_start`` before its first test pulse, and ``hit`` is valid after the same
time from power-up. Each corner's transient shows a flag while the supply and bias come up, and at tt and
ff_hot a second one near 9 to 10 ms while the baseline settles, both before the baseline is ready.
