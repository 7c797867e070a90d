Servo offset over temperature
=============================

The shaper's servo compares the low-passed shaper output with ``vref_sh``, so its input offset sits in
the baseline and in the threshold. The trim takes out the offset at 27 C, and what is left is its
change with temperature. The plan allows 0.5 mV from 27 C to either end at 3 sigma.

Failure
  The servo of the rebuilt holder had a pfet pair of W=4 L=4 on a tail near 10 nA, one-to-one nfet
  mirrors of W=4 L=8 and a pfet turn-around of W=4 L=8. On the ``servo_offset`` bench (``make
  servo-offset`` on that servo, 40 samples a corner, schematic, output held at 0.92 V) its offset
  changed from 27 C as follows, in mV:

  .. list-table::
     :header-rows: 1

     * - corner
       - to -40 C, mean (sd)
       - to 125 C, mean (sd)
       - largest at 3 sigma
     * - tt
       - -0.87 (0.12)
       - +0.89 (0.27)
       - 1.70
     * - ss_cold
       - -1.00 (0.14)
       - +1.11 (0.26)
       - 1.90
     * - ff_hot
       - -0.77 (0.10)
       - +0.69 (0.25)
       - 1.45

  In ``make drift-mc`` at ff_hot its share of the trimmed threshold's change to 125 C spread by 0.032 fC
  (sd), the largest share.

Cause
  Most of the change is the same on every sample. The diodes of the mirrors sit at their own gate
  voltage while the copies sit at the output level, so each copy ratio follows the difference of the
  drain voltages through the devices' output conductance. The pair runs in weak inversion, where that
  ratio error maps onto the input through n.kT/q, and the diodes' gate voltage itself moves with
  temperature.

Fix
  Every mirror and the turn-around is a self-cascode: a W=24 L=1 device over two W=12 L=20 segments. The
  lower segments stay near 0.1 V whatever the drain does, so the copy ratios no longer follow the output
  level or the temperature. Two segments of L=20 are used because the kit's model bins end at L=20. The
  pair, the tail, the switches and the 100 pF integrator are unchanged, so the crossover stays near
  1 kHz.

Result
  On the same bench the change is within 0.5 mV at 3 sigma at every corner (``results/servo_offset.txt``):

  .. list-table::
     :header-rows: 1

     * - corner
       - to -40 C, mean (sd)
       - to 125 C, mean (sd)
       - largest at 3 sigma
     * - tt
       - -0.04 (0.05)
       - +0.04 (0.12)
       - 0.41
     * - ss_cold
       - -0.07 (0.05)
       - +0.06 (0.13)
       - 0.45
     * - ff_hot
       - -0.03 (0.04)
       - +0.03 (0.12)
       - 0.38

  The offset at 27 C spreads by 1.97 mV (sd) in place of 2.76 mV. ``loops`` reads 76.2, 77.9 and 70.7
  degrees at 850, 808 and 915 Hz (tt, ss_cold, ff_hot), ``func`` counts no error at the three corners,
  and ``noise`` at ff_hot reads 2493 e (``signoff sim``, schematic channel, extracted core, run on the
  same circuit before the merge).

Bench
  The bench holds the bias block's other outputs at 1 V. A first scratch deck of the same blocks at
  ss_cold aborted on a BSIM4 fatal error (Pclm below zero in the bias block). That deck was not kept, so
  what it did differently is not known, and the committed bench runs every sample at ss_cold.

Earlier attempts
  A servo of long devices behind a Miller integrator kept the change within 0.32 mV, but left its
  integrating node railed in the shooting of ``func`` and raised ENC at ff_hot to 2617 e (failure note
  "Front end with an output follower and a passive shaper").
