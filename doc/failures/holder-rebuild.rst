Baseline holder rebuilt outside the channel
===========================================

In ``func`` both 10 us trains, 3.5 fC and 200 fC, hold the loops for the whole period at every corner
(duty 1.000, contraction 1.000), so the printed shifts are the drift of one shot while the held
integrators walk 0.006 to 0.027 fC per ms. The hold lasts until the tail is back under the level plus
an extension of about 13 us, and the leakage loop stays frozen for four Rf.Cf (16 us) after each hold,
so no train that the specification allows lets the loops track.

The rebuilt holder
  The hold cell and the leakage loop were rebuilt and run in the channel (schematic blocks, extracted
  core), but the rebuilt channel does not yet meet ``function_corners`` at every corner, so the channel
  keeps the present holder. The rebuilt cell has:

  * an extension of 1.6 MOhm of res_high_po in eight segments charging 4 pF, read by a long inverter,
    about 3.4 us at tt, in place of the 13 us current timer;
  * a servo input ``base`` that follows ``sh_out`` through 1 MOhm into 0.2 pF (about 0.3 us) and is fed
    from the held baseline while the hold is on, so that the leading edge stored before the hold
    engaged does not return to the servo;
  * a comparator of sixteen and fourteen 4/8 um fingers on an 8 uA tail, whose level over 40 mismatch
    samples a corner (``hold_level``) has a standard deviation of 1.07 to 1.16 mV, lies 8.0 to 9.9
    standard deviations above the held baseline at -40 C, and never trips at rest;
  * no latch or keeper;
  * a leakage loop that reads the servo integrator against the servo's rest level (followers from
    ``in`` and ``vref_sh`` on a divider that repeats the shaper network's DC path) and is held by the
    servo's own hold, with a crossover near 100 Hz.

  With the testbench feeding ``vdd_fe`` from its own source and bond, the model bench's kick fit read
  -0.0027 fC at tt and -0.0026 fC at ff_hot, against 0.21 and 2.18 fC now. With Rpz lengthened to
  1.05 MOhm and every resistor above 1 MOhm of the CSA and the shaper drawn as eight segments, ``recov``
  read 0.15, 0.31 and 0.16 fC 10 us after 200 fC at tt, ss_cold and ff_hot.

What fails
  ``signoff run signoff/channel.toml`` on the rebuilt channel missed two rows. ``func`` at ss_cold
  counted one probe error: the 20 fC train every 10 us releases the loops for 1 us a period (duty
  0.896), and in that short window the servo's share of each pulse's edges moves the baseline by
  +0.56 fC. At tt and ff_hot every train tracked without error, the 3.5 fC train moving the baseline by
  0.031 and 0.063 fC. With the extension 1.3 times longer (about 4.4 us at tt), the 20 fC train at
  ss_cold held through without error, but the 200 fC train at tt then released for 0.33 us a period
  (duty 0.967) and moved the baseline by +1.29 fC, one probe error. A train whose hold covers 0.89 to
  0.97 of the period takes its edges into a tracking window too short to average them, so the next
  step is a hold that either covers such a train or releases it early, and an engage delay shorter
  than the 140 to 160 ns of the large comparator. ``threshold_trimmed`` gave no value on 6 of 48 runs,
  which ran past signoff's 20 minutes with 19 processes on 8 cores, one of them because the guessed
  operating point of sample 6 at tt and -40 C moved the hold logic's stacked node ``hold1``, between
  two off pfets, by 1.8 V, so that its bisection ran without a guess.

Shooting
  With the leakage loop reading the servo, the shooting code took it for held: it removes near 2e-4 of
  its error a period, under the code's test of a thousandth for a held integrator, and its slow walk was
  printed as a held drift of 0.24 fC per ms for a train with the hold off 40% of the time. Both loops
  share the hold, so the test must be the hold's duty over the shot, with both loops solved together
  whenever the hold falls.
