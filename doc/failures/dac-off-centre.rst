Threshold DAC off centre
========================

``thr`` at tt (``signoff sim``, 8 samples, schematic) read the untrimmed threshold, code 15 with ``rnd``, at
2.9 fC on average instead of 4 fC, with a spread of 0.76 fC rms, and the search ended on codes 16 to 25. A
3-sigma sample at ff_hot, where the LSB is smallest, would run out of codes.

Cause
  The untrimmed threshold is ``(vth - vref_sh) + trip - (sh_out - vref_sh)`` over the shaper gain. Its
  spread was split on mismatch seeds 1 to 40 at tt, from operating points of ``bias``, ``tdac`` and
  ``shaper`` and a slow ramp across the input of ``disc`` (schematic, in mV at ``sh_out``):

  .. list-table::
     :header-rows: 1

     * - source
       - first cut (mV rms)
       - now (mV rms)
     * - servo offset, ``sh_out`` baseline minus ``vref_sh``
       - 4.4
       - 4.4
     * - vref buffer offset, ``vb`` minus ``vref_sh``
       - 4.3
       - 1.3
     * - discriminator input offset
       - 3.4
       - 1.7
     * - DAC voltage at code 15 with ``rnd`` (4.9% rms, almost all from the bandgap voltage)
       - 1.6
       - 2.1
     * - sum in squares
       - 8.5
       - 5.3

  The buffer's mirror load (nfet, 4 um2) and the discriminator's input pair (pfet_01v8_lvt, 40 um2, whose
  threshold matching is the kit's poorest) dominated among the blocks of the core. The unit currents, the
  reference diodes and R_TH add less than 0.3 mV each. The servo offset belongs to the shaper. The mean
  was low because the DAC gave only 15.5 LSB of threshold against about 18 LSB needed on the typical
  sample.

Fix
  The buffer pair is 16/16 um and its mirror 4/8 um, and the discriminator pair 160/1 um with loads
  8/4 um (``m7`` follows ``m4``; the loads are now 16/4 um and ``m7`` 8/2 um, failure note
  "Discriminator offset over temperature"). Four always-on ``tdac_unit`` cells add a pedestal of four LSB. Code 15
  with ``rnd`` now sits at 3.94 fC on the typical sample at tt, and the LSB is 0.216 fC there and
  0.249 fC at ss_cold and -40 C (the charge bisection of ``thr`` on the typical sample, schematic).

  The longer buffer pair also keeps its drain-source voltage at ff and 125 C (0.18 V against 0.16 V),
  and the output sink runs at the density of the mirror (m6 178/5 um for 35.5 units), so the buffer
  offset stays below 0.1 mV at every corner and temperature. This mended the DAC drift described in
  "DAC step drift at ff_hot". The larger Miller capacitor (32/32 um) keeps the buffer's phase margin at 80
  degrees or more in ``loops``.

  The trim search at 27 C on mismatch seeds 1 to 40 ended on codes 11 to 21 at tt, 10 to 19 at ss_cold
  and 13 to 23 at ff_hot, inside the 2 to 29 that the architecture asks for (the search of ``thr`` alone,
  schematic, run with the DAC sizes above and before a third of the CSA bias was taken from the bandgap,
  which raised the chain's gain by 0.5%).
