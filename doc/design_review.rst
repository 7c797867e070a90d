Design review
=============

The plan was reviewed before design work by working concrete cases through it. The table keeps each fault
that was shown, the fix, and the bench or run that covers it. Figures in the failing cases are hand
calculations from the plan and the kit's model files, not simulations. Measured figures name their bench
and come from the schematic. "Not yet" names the part of the specification
that will bring the cover. The second part holds cases found later by reading the plan and the specification.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The leakage loop and the shaper servo remove the mean signal, so 64 test pulses of 4 fC every 10 us
       lower the baseline by up to 0.9 fC in the last search step, and the search trims that error in.
     - Blocks the trimmed threshold in silicon
     - Test pulses at least 0.5 ms apart in silicon: ``GAP_CYCLES`` of ``trim`` is 5000 clock cycles by
       default and 100 in transistor benches, where one pulse a step gives 20 us between pulses.
     - Logic side: the ``GAP_CYCLES`` parameter, run in ``typ``, ``func`` and ``thr``. Not yet: the model
       trim with loops active and frozen (the model), and the transistor pulse train at the silicon
       spacing (a recorded make target).
   * - 2
     - A zero-TC DAC current makes the threshold follow res_high_po, 0.57 fC in the worst sum.
     - Risks the trimmed threshold
     - I_LSB = V_BG / R_REF, with R_REF res_high_po of the width of R_TH.
     - ``dac`` (run by ``make test`` at every corner) prints the code 31 step at -40, 27 and 125 C and its
       largest drift from 27 C on the schematic: 0.26% at tt, 0.16% at ss_cold and 0.25% at ff_hot, after
       the vref buffer was mended (failure note "DAC step drift at ff_hot"). ``drift`` (run by ``make test``
       at every corner) splits the trimmed threshold's change with temperature into its shares.
       ``thr`` at -40 and 125 C at every corner.
   * - 3
     - A forced code had no rounding bit, so a code applied through the pins was a whole LSB off.
     - Risks the trimmed threshold
     - ``rnd`` is 0 only while the search runs. Reset gives code 15, ``rnd`` 1 and ``done`` 0.
     - ``thr`` checks ``rnd`` at the end of the search and the code and ``rnd`` that reach the DAC under
       force in every bisection run. ``make trim`` probes the register-held code 0.01 fC either side of
       the forced threshold: both probes fired, a listed miss caused by the sag of the search's own test
       pulses. Not yet: the logic bench case on reset and force.
   * - 4
     - A bias that never starts has flat outputs and read as settled at once.
     - Risks bias start-up (false pass)
     - Settling is judged against the started state, a bias that never starts reads the whole transient,
       and the supply ramps in 1 us and in 1 ms.
     - ``startup`` at every corner, and the planted fault that leaves out the start-up device.
   * - 5
     - PTAT bias took the CSA input below 80 uA at ss_cold.
     - Breaks a block requirement
     - 120 uA nominal input current.
     - ``noise`` prints ``input_ua`` at every corner.
   * - 6
     - The quantisation budget assumed the nominal MIM capacitance.
     - Minor
     - LSB near 0.27 fC nominal, budgeted at the largest LSB.
     - ``thr`` prints ``lsb_fc`` at every corner and sample.
   * - 7
     - The ENC budget was a 27 C figure with a 1/f term too low.
     - Risks ENC
     - Budget at ff_hot with about 2000 um2 of input gate.
     - ``noise`` prints each device's share at every corner.
   * - 8
     - The folding-source noise and the ss_cold swing could not both hold with Cf of 0.5 pF.
     - Risks recovery and ENC
     - Cf 1 pF, Rf 4 MOhm, sink overdrive near 0.35 V.
     - ``recov`` prints the smallest vds - vdsat of the CSA's signal devices during 200 fC.
   * - 9
     - The shaper cannot carry 200 fC at 1.62 V and clipped without a designed recovery.
     - Risks recovery at ss_cold
     - A stated linear range and a designed recovery from clipping.
     - ``recov`` with 50, 100 and 200 fC at every corner.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A train of 200 fC pulses every 10 us, which the specification allows, sags the baseline by tens of fC
       once the slow loops reach their steady state, so a 10 fC pulse in the train raises no flag.
       Transients that start from the operating point never show it.
     - Blocks the trimmed threshold under load
     - Still open: the servo and the leakage loop must follow the baseline only between pulses.
     - Not yet. Listed as open.
   * - 11
     - The trimmed threshold is judged on schematics only, so layout coupling into ``vth`` could move it
       unseen.
     - Risks the trimmed threshold
     - ``thr`` runs on the whole channel with the extracted core in place, at the same corners,
       temperatures and samples, held to 0.5 fC.
     - ``thr`` at tt with the extracted core: at most 0.371 fC over 16 runs (-40 C, sample 7), against
       0.379 fC on the schematic. Not yet: ss_cold and ff_hot. Listed as open.
   * - 12
     - A trim started soon after power-up decides its first bit while the servo baseline is still settling,
       and ``done`` rises with a wrong code.
     - Risks the trimmed threshold
     - The servo crossover is held between 2 and 10 Hz (4.7 to 6.7 Hz in ``loops`` over the three corners, ``signoff run``, schematic), and ``trim`` waits
       ``WAIT_CYCLES`` (1.5 s at 10 MHz) after ``trim_start`` before its first test pulse. ``hit`` is valid
       after the same wait from power-up. Still open: the servo integrator (50 pF) slews at tens of pA from
       power-up, which can take seconds, so the wait is not yet shown to be long enough.
     - ``WAIT_CYCLES`` of ``trim``, shortened in ``typ`` and ``thr``, and ``loops``. Not yet: a transient
       from power-up. Listed as open.
