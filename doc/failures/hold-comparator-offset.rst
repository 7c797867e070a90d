Hold comparator on its level at rest
====================================

On one mismatch sample at tt the drift bench read the trimmed threshold 0.17 fC higher at 27 C than at
-40 C and 0.375 fC higher than at 125 C, against a change of at most 0.125 fC on the typical sample
(``signoff sim signoff/channel.toml drift --corner tt --samples 8``, schematic channel, extracted core,
sample 10008). The CSA's step per fC on that sample read 0.719 mV at 27 C, between 0.765 mV at -40 C and
0.781 mV at 125 C.

Cause
  The hold comparator in ``shaper_hold`` sets its level above the held baseline by the ratio of its
  input fingers, n.UT.ln(4/3), near 10 mV at 27 C and less when cold. Its input pair is 8 and 6 um^2
  and each diode load and mirror 4 um^2. A scratch transient of the probed sample at 27 C (its ``drift`` netlist, schematic channel, extracted
  core, a 3.9 fC pulse) showed the comparator's
  output ``out2`` at 0.96 V and ``level`` at 1.33 V before any pulse: the comparator sat on its own
  level at rest. Its longest-hold timer had expired, so the baseline holder tracked, as designed for a
  standing error, but the unstarved inverter after ``level`` drew a standing current. When the pulse
  rose, the comparator left its level and the supply current fell by 5.4 uA, which moved ``vdd``, and
  ``vdd_fe`` with it, by 2.7 uV behind the bench supply's 0.5 Ohm: the same as 0.27 fC on the 100 pF
  detector, against the signal. The same transient with an ideal supply gave a CSA step 8% larger.

The level bench
  ``hold_level`` sweeps the shaper output past a held baseline fixed at 0.4 V with the hold cell alone
  and reads the comparator's trip point at -40, 27 and 125 C. ``make hold-level`` runs it on 40
  mismatch samples a corner (``results/hold_level.txt``, schematic). In mV above the held baseline:

  .. list-table::
     :header-rows: 1

     * - corner
       - -40 C: mean, sd, lowest
       - 27 C: mean, sd, lowest
       - 125 C: mean, sd, lowest
     * - tt
       - 11.1, 8.8, -7.9
       - 14.4, 8.7, -4.3
       - 18.2, 8.5, 0.4
     * - ss_cold
       - 10.3, 8.9, -8.9
       - 13.6, 8.7, -5.1
       - 17.6, 8.5, -0.3

  A level at or below zero trips at rest, so near one sample in ten at -40 C holds its comparator on
  the level with the holder timed out, and its threshold takes the supply step above.

Attempts
  The spread comes from every device of the comparator, each a few um^2. The attempts were judged by
  ``noise`` on 8 mismatch samples at tt, which reads the level where the hold rises under a 3 fC pulse
  (the trip point plus the comparator's delay near the pulse's slow top), by ``hold_level`` on 40
  samples, and by ``func`` at the three corners (all ``signoff sim``, schematic channel; ``func`` and ``noise`` hold
  the extracted core).

  .. list-table::
     :header-rows: 1

     * - change
       - level under 3 fC at tt: typical, sd, lowest (mV)
       - result
     * - none
       - 17.4, 6.2, 8.7
       -
     * - input fingers 4/2 um (eight times the area), loads and mirrors 8/4 um (eight times)
       - 23.9, 3.2, 17.4
       - spread halved, the hold rises later
     * - the same with the finger ratio 8/7 in 2/2 um fingers
       - 14.9, 4.1, 7.1
       - the lower level takes most of the margin that the smaller spread gave
     * - fingers 4/2 um, loads and mirrors 8/4 um, tail 2 uA instead of 1 uA
       - 22.9, 3.5, 15.8
       - ``hold_level`` sd 3.6 mV and lowest 3.8 mV at -40 C over 40 samples at tt and ss_cold, no
         sample at rest; ``noise`` ENC 2276 e at ff_hot, ``recov`` 0.673 fC; ``func`` met at tt and
         ss_cold, but at ff_hot found no steady state of the 3.5 fC train in 6 Newton steps: the hold
         covered 95 to 97% of each 10 us period, so the servo's contraction per period came near 1
         and the shooting map near singular. Not kept.

  Closing this fault needed a spread small against the level at -40 C while the hold still ends
  within the 10 us period at ff_hot.

Fix
  The 13 us extension was what held the 3.5 fC train at ff_hot, so the comparator was rebuilt together
  with a 3.4 us extension timed by an RC of the shaper's own device types (design note "Loops held
  through every train"). The pair has sixteen 4/8 um fingers on the ``sh_out`` side and fourteen on the
  held side on an 8 uA tail, with 8/16 um nfet loads and 24/6 um lvt copies. ``hold_level`` over 40
  mismatch samples a corner (schematic) reads, in mV above the held baseline:

  .. list-table::
     :header-rows: 1

     * - corner
       - -40 C: mean, sd, lowest
       - 27 C: mean, sd, lowest
       - 125 C: mean, sd, lowest
     * - tt
       - 9.87, 1.11, 7.31
       - 12.23, 1.11, 9.65
       - 15.14, 1.12, 12.54
     * - ss_cold
       - 9.23, 1.16, 6.49
       - 11.58, 1.15, 8.86
       - 14.38, 1.15, 11.67
     * - ff_hot
       - 10.54, 1.07, 8.12
       - 12.92, 1.08, 10.46
       - 16.03, 1.09, 13.53

  No sample trips at rest, and at -40 C the mean lies 8.0 to 9.9 standard deviations above the held
  baseline. The larger devices delay the hold: it rises 125 to 170 ns after ``sh_out`` crosses 1 fC on a
  3.5 fC pulse at tt, against a budget of 20 ns (``engage_delay_ns`` of ``func``).

  With the cell in the channel, ``make hold-level`` (``results/hold_level.txt``, 40 samples a corner,
  schematic) reads a standard deviation of 1.12 to 1.22 mV at every corner and temperature, the lowest
  level 6.6 mV (ss_cold, -40 C), and no sample at or below the held baseline.
