Temperature drift of the trimmed threshold
==========================================

The trimmed threshold at tt read up to 0.38 fC high at -40 C in ``thr`` (schematic, 8 samples), and the
architecture's budget leaves 0.15 fC for the change from 27 C to either end of the range.

The drift bench
---------------

``drift`` searches the code at 27 C and 1.8 V as ``thr`` does, then at -40, 27 and 125 C, with that code
forced, finds the threshold by charge bisection and fires a pulse just under it that does not trip
(a 2 fC pulse before the baseline holder, see "Gain pulse under the hold" below). The threshold
is ``(dac - servo + trip) / gain``, so the change from 27 C splits exactly into five shares:

.. list-table::
   :header-rows: 1

   * - share
     - figures behind it
   * - ``csa``
     - CSA step at ``csa_out`` per fC (``csa_gain``), with its open-loop gain at 1 kHz, unity-gain
       frequency and 10-90% fall time
   * - ``shaper``
     - peak of ``sh_out`` over the CSA step (``shaper_ratio``); the product of the two is ``shaper_gain``
   * - ``dac``
     - ``vth - vref_sh`` before the pulse, with the buffer's own share ``vb - vref_sh``
   * - ``servo``
     - ``sh_out`` baseline minus ``vref_sh``
   * - ``trip``
     - peak of ``sh_out`` at the threshold charge above ``vth``

The gain shares are taken at the other temperature's level and the voltage shares over the 27 C gain,
so the five add up to the measured change. The ``shaper`` share also holds the ballistic deficit that the
CSA's rise time leaves in the shaper's peak.

First cut
---------

``drift`` on the typical sample (``signoff sim``, schematic), with the centred DAC, in fC:

.. list-table::
   :header-rows: 1

   * - corner
     - change to -40 C
     - csa, shaper, servo at -40 C
     - change to 125 C
   * - tt
     - +0.109
     - +0.066, +0.086, -0.037
     - -0.063
   * - ss_cold
     - +0.125
     - +0.082, +0.105, -0.056
     - -0.070
   * - ff_hot
     - +0.117
     - +0.053, +0.085, -0.026
     - -0.039

The chain's gain at tt fell by 3.7% from 27 to -40 C. Feeding the CSA output recorded at 27 C into the
shaper at -40 C moved the shaper's peak by -1.7%, so the shaper accounts for a little under half of the
fall and the CSA for the rest.

Attempts
--------

Each attempt was judged by the chain's gain at -40 and 125 C against 27 C at tt, from the 2 fC pulse of
``drift`` (schematic).

.. list-table::
   :header-rows: 1

   * - change
     - gain at -40 C, 125 C
     - result
   * - none (first cut)
     - -3.72%, +1.10%
     -
   * - CSA compensation load (1.4 pF) removed, rise time 349 to 254 ns
     - -3.58%, +0.60%
     - speed alone does not hold the gain, reverted
   * - CSA load 160/8 um instead of 40/2 um, gain at 27 C up 3.4%
     - -3.82%, +2.97%
     - a higher open-loop gain does not hold it either, reverted
   * - CSA bias current held at its 27 C value (an ideal source, as an experiment)
     - -1.29%, -0.74%
     - the PTAT bias moves the input device's gm and with it the CSA's loop gain in the shaper's band
   * - half of ``ib_csa`` from vbg over R_REF, same total
     - -2.16%, +0.15%
     - ENC 2443 e at ff_hot (``noise``), too close to 2500 e
   * - the same share, total 15% higher
     - -2.14%, -0.22%
     - ENC 2359 e, but the CSA cascode keeps only 6 mV during 200 fC at ss_cold (``recov``)
   * - a third of ``ib_csa`` from vbg over R_REF (``MOK`` in ``bias_core``), two thirds PTAT
     - -2.46%, +0.27%
     - kept

The CSA's open-loop gain (57.8 dB at tt) is set mostly by the shaper's pole-zero resistor, about 1 MOhm
at DC, which loads the CSA output, so a higher output resistance in the CSA alone could at most double
it.

With the kept change the CSA takes 100 uA at ss_cold and 174.5 uA at ff_hot (``noise``), its ENC at
ff_hot is 2399 e, and the cascode keeps 68 mV during 200 fC at ss_cold, where the baseline 10 us after
200 fC reads 0.65 fC (``recov``). ``pm`` feeds the CSA from a fixed 10 uA source and so does not follow
the bias. With that source raised to 14.8 uA, the CSA's bias at ff_hot, its deck reads 84.4 degrees at
0 pF and 96.3 degrees at 100 pF.

Result
------

``drift`` on the typical sample (``signoff sim``, schematic), in fC:

.. list-table::
   :header-rows: 1

   * - corner
     - change to -40 C
     - change to 125 C
     - largest share
   * - tt
     - +0.055
     - -0.023
     - shaper, +0.097 at -40 C
   * - ss_cold
     - +0.070
     - -0.039
     - shaper, +0.124 at -40 C
   * - ff_hot
     - +0.055
     - +0.008
     - shaper, +0.093 at -40 C, and csa, +0.084 at 125 C

The largest share left is the shaper's own gain at -40 C, which lies outside the CSA, the DAC and the
bias. At ff_hot and 125 C the CSA's open-loop gain falls by 2 dB, which the ``csa`` share shows.

``thr`` (``signoff sim``, 8 samples at -40 and 125 C, schematic) now reads a trimmed error of at most
0.223 fC at tt (0.379 fC before) and 0.199 fC at ff_hot, both at -40 C on sample 3.

Mismatch samples
----------------

``drift`` on 8 mismatch samples at tt (``signoff sim --samples 8``, schematic) reads a temperature term of
0.008 to 0.227 fC, and two samples exceed 0.15 fC:

.. list-table::
   :header-rows: 1

   * - sample
     - servo offset at 27 C (mV)
     - change to -40 C
     - shaper, servo, trip, csa at -40 C
     - change to 125 C
   * - 3
     - -3.7
     - +0.227
     - +0.186, +0.054, +0.043, +0.044
     - -0.148
   * - 6
     - -1.8
     - +0.188
     - +0.080, +0.073, +0.031, -0.003
     - -0.172

The servo share follows the drift of the servo's own offset, which comes from mismatch inside the servo
and on most samples shrinks toward 125 C, by up to three quarters of its size. The share spans -0.133 to
+0.073 fC at -40 C and -0.125 to +0.103 fC at 125 C over the 8 samples. The ``csa`` share stays within
0.044 fC. Sample 3 also shows the largest shaper share, +0.186 fC. Holding the term within 0.15 fC on
every sample therefore needs a smaller servo offset, or a smaller one in the baseline holder that
replaces the servo, and a look at the shaper's gain against temperature under mismatch. Both are still
open.

Gain pulse under the hold
-------------------------

After the baseline holder went in, ``drift`` on the typical sample at tt split a change of -0.086 fC to
125 C into a ``csa`` share of -0.765 fC and a ``trip`` share of +0.487 fC, and read the CSA's 10-90% fall
as 937 ns at 125 C against 667 ns at 27 C (``make drift``, schematic channel, extracted core).

Cause
  The hold starts when the shaper output passes its level, near 15 mV. The 2 fC gain pulse peaks near
  22 mV, so its hold started near its peak at 125 C (2.61 us against 2.03 us for 4 fC) and the switching
  kicked the CSA output by about 0.3 mV where the step was read (scratch transients of the ``drift``
  netlist at tt at -40, 27 and 125 C, schematic channel, extracted core). A pulse near the threshold starts its
  hold early on the rising edge, so the gains of the 2 fC pulse were not those that set the threshold,
  and the ``trip`` share, which takes what the gains leave, held the difference.

Fix
  The gains come from a pulse just under each temperature's threshold: one bisection resolution below
  it, stepping down to two, four and eight when the gain run's finer time step still fires. The shares
  then describe the threshold's own pulse, hold kick included.

Result with the baseline holder
-------------------------------

``make drift`` (``results/drift.txt``, schematic channel, extracted core), typical sample, in fC:

.. list-table::
   :header-rows: 1

   * - corner
     - change to -40 C
     - csa, shaper at -40 C
     - change to 125 C
     - csa, shaper at 125 C
   * - tt
     - +0.125
     - +0.051, +0.059
     - -0.086
     - -0.157, +0.092
   * - ss_cold
     - +0.156
     - +0.058, +0.090
     - -0.117
     - -0.189, +0.086
   * - ff_hot
     - +0.117
     - +0.048, +0.046
     - -0.063
     - -0.271, +0.217

The DAC, servo and trip shares stay within 0.025 fC. The term exceeds the budget's 0.15 fC at ss_cold
and -40 C, where before the holder it read +0.070 fC. At 125 C the CSA's step at the threshold rises by
4 to 7%, and the shaper's ratio of peak to step takes back 45 to 80% of it.

On 8 mismatch samples at tt (``signoff sim signoff/channel.toml drift --corner tt --samples 8``) the
term reads 0.055 to 0.258 fC on seven samples, the csa share the largest on six of them (up to
-0.310 fC), and 0.375 fC on sample 10008, whose hold comparator sits on its level at rest at 27 C
(failure note "Hold comparator on its level at rest"). The servo share stays within 0.108 fC.

Result with the self-cascoded servo
-----------------------------------

With the rebuilt hold cell, the servo of the failure note "Servo offset over temperature" and the
discriminator's loads of the failure note "Discriminator offset over temperature", ``make drift``
(``results/drift.txt``, schematic channel, extracted core) reads on the typical sample, in fC:

.. list-table::
   :header-rows: 1

   * - corner
     - change to -40 C
     - csa, shaper at -40 C
     - change to 125 C
     - csa, shaper at 125 C
   * - tt
     - +0.094
     - -0.008, +0.087
     - -0.031
     - +0.014, -0.024
   * - ss_cold
     - +0.133
     - +0.011, +0.113
     - -0.063
     - -0.019, -0.021
   * - ff_hot
     - +0.070
     - -0.026, +0.082
     - +0.016
     - +0.053, -0.023

The term is within 0.15 fC at every corner, and the shaper's gain at -40 C is its largest share. Over
40 mismatch samples at ff_hot (``make drift-mc``) the term spreads by 0.029 fC at -40 C and 0.038 fC at
125 C, the servo's share by 0.004 and 0.011 fC and the discriminator's by 0.010 fC at both ends.
