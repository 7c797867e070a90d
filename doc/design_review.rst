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
     - Logic side: the ``GAP_CYCLES`` parameter, run in ``typ``, ``func`` and ``thr``. ``make model-trim``
       (the model): 64 pulses a step 0.5 ms apart give code 13 with the loops active and frozen when
       noiseless and on three of four noise seeds; the fourth ends on 13 and 14 (listed in
       ``signoff/pending``). ``make spacing``: the transistor pulse train at the silicon spacing.
   * - 2
     - A zero-TC DAC current makes the threshold follow res_high_po, 0.57 fC in the worst sum.
     - Risks the trimmed threshold
     - I_LSB = V_BG / R_REF, with R_REF res_high_po of the width of R_TH.
     - ``dac`` (run by ``make test`` at every corner) prints the code 31 step at -40, 27 and 125 C and its
       largest drift from 27 C on the schematic: 0.26% at tt, 0.16% at ss_cold and 0.25% at ff_hot, after
       the vref buffer was mended (failure note "DAC step drift at ff_hot"). ``make drift`` at every
       corner splits the trimmed threshold's change with temperature into its shares.
       ``thr`` at -40 and 125 C at every corner.
   * - 3
     - A forced code had no rounding bit, so a code applied through the pins was a whole LSB off.
     - Risks the trimmed threshold
     - ``rnd`` is 0 only while the search runs. Reset gives code 15, ``rnd`` 1 and ``done`` 0.
     - ``thr`` checks ``rnd`` at the end of the search and the code and ``rnd`` that reach the DAC under
       force in every bisection run. ``make trim`` probes the register-held code 0.01 fC either side of
       the forced threshold: both probes fired, a listed miss caused by the sag of the search's own test
       pulses. The ``logic`` bench checks the reset values, ``rnd`` at every test pulse and after the search,
       and the override before, during and after a search and in reset, and its Icarus test counts unknown
       outputs after reset.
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

Review of the first channel
---------------------------

The first channel was read as a design review, with its netlists and the figures of a clean-clone CI
run. The faults below changed the plan (the baseline holder, the centred DAC and the drift split).

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Both slow loops held the mean of the signal. A train of 200 fC pulses every 10 us, which the
       specification allows, moved the threshold by up to 30 fC once the loops settled, and 5 fC pulses
       by 1 fC. Benches that start from the operating point never showed it.
     - Blocks the function and threshold rows in normal use
     - The shaper servo and the leakage loop are held while a pulse is present
       ("Baseline holder").
     - ``func`` at every corner: 200 fC and 3.5 fC trains every 10 us from the loops' periodic steady
       state, with probes 0.5 fC either side of the threshold counted in ``func.errors``, and the loops'
       share of the baseline printed for each train.
   * - 11
     - The untrimmed threshold at code 15 averaged 2.7 fC, and the searched codes ran from 15 to 27, so a
       3-sigma sample ran out of codes.
     - Risks the trimmed threshold in ``make mc``
     - Four always-on pedestal units centre code 15 with ``rnd`` near 4 fC. The vref buffer and the
       discriminator pair were enlarged to cut the spread.
     - ``make mc SEEDS=40``, codes recorded with ``code_ok``.
   * - 12
     - A hold released by ``sh_out`` alone let the leakage loop integrate the CSA tail, and the overshoot
       on release could hold both loops for good.
     - Blocks the threshold rows after bursts
     - ``freeze`` holds the leakage loop for near 16 us after the shaper's hold, the longest time above the
       level is near 25 us, and the level follows the held baseline ``base``.
     - ``func``: the baseline over the first millisecond after a 200 fC burst (``burst_return_fc``).
       ``make model-burst`` (the model): within 0.1 fC 0.02 ms after the last pulse and within 0.001 fC
       over the rest of 100 ms.
   * - 13
     - A level of 1 fC alone left the tail of a 3.5 fC pulse visible to the servo.
     - Risks the trimmed threshold in use
     - An extension after the tail falls under the level. It is near 13 us at tt (10 us at ff_hot) rather
       than 4 us, because a 200 fC pulse leaves a tail near 0.5 fC for about 10 us.
     - ``func``: the 3.5 fC train.
   * - 14
     - The rule "drift per period below 0.01 fC" accepts a start far from the steady state of a slow loop.
     - False pass of the load rows
     - The shots measure the Jacobian of the map over two periods by perturbing each integrator, and stop
       on the predicted remaining error, with abstol 1e-15, vntol 1e-9 and reltol 1e-5. A loop held
       through the whole train has no fixed point, so its drift per millisecond is printed instead.
     - ``func`` prints the contraction of each loop per period and the predicted error. ``make
       model-rate`` runs the 3.5 fC train for 200 ms on the model (loops' share -0.0021 fC) beside
       ``func``'s shift at tt (0.0025 fC, with the hold asserted for the whole train).
   * - 15
     - The temperature term of the trimmed threshold was at least 0.27 fC against a budget line of 0.15 fC.
     - Risks the trimmed threshold
     - ``drift`` splits the change from 27 C into the shares of the CSA and shaper gains, the DAC voltage,
       the servo offset and the discriminator's trip point. A third of the CSA bias now follows the
       bandgap over R_REF, which holds the charge gain.
     - ``make drift`` at every corner (``results/drift.txt``), with its gains taken just under each
       threshold (failure note "Temperature drift of the trimmed threshold"), and ``make mc SEEDS=40``.
   * - 16
     - A switch on a 50 pF integrator leaks near 46 pA at ff and 125 C, which rails a held servo when hot.
     - Blocks the load rows at 125 C if built that way
     - No switch sits on an integrator with voltage across it. Each held transconductor drives a dummy
       node kept at the integrator's voltage by a follower.
     - ``func`` at ff_hot: the loops' share of the baseline with 3.5 fC trains whose hold duty is near 37
       and 92%, against none (``duty_spread_fc``).
   * - 17
     - The CSA gave 0.776 mV/fC against 1 mV/fC, so the charge gain rested on its open-loop gain and rise
       time, and the ENC breakdown showed secondary sources near 1900 e in quadrature.
     - Risks the temperature term, holds the stretch ENC out of reach
     - The CSA's gain and rise time are reported at each corner. The secondary noise sources are left
       until the stretch rows are taken up.
     - ``drift`` and ``noise``.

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
   * - 18
     - The trimmed threshold is judged on schematics only, so layout coupling into ``vth`` could move it
       unseen.
     - Risks the trimmed threshold
     - ``thr`` runs on the whole channel with the extracted core in place, at the same corners,
       temperatures and samples, held to 0.5 fC.
     - ``thr`` in ``signoff run`` with the extracted core at every corner: at most 0.465 fC over 48 runs
       (ff_hot, 125 C, sample 6; clean-clone CI run of 2026-12-23).
   * - 19
     - A trim started soon after power-up decides its first bit while the baseline is still settling, and
       ``done`` rises with a wrong code.
     - Risks the trimmed threshold
     - With the loops held during pulses the servo runs near 1 kHz, and the baseline is ready 17.1 to 18.2 ms
       after a 1 us supply ramp (``make powerup``, schematic). ``trim`` waits ``WAIT_CYCLES`` of 1,000,000
       cycles (100 ms at 10 MHz) after ``trim_start``, and ``hit`` is valid after the same time from
       power-up.
     - ``make powerup`` at every corner, recorded in ``results/powerup.txt``.
   * - 20
     - The operating point of the channel with the hold logic failed its direct Newton iterations, because
       an expired timer node was defined only by leakage, and a run started from ``.ic`` failed in a piped
       ngspice session.
     - Voids runs, and made each ``thr`` run six times slower
     - Keepers tie the expired timers to the supply. Each shooting run is its own batch ngspice, and every
       load run checks that it starts with the loops tracking.
     - ``func`` at every corner (design note "Operating point under .ic in a piped ngspice session").
   * - 21
     - The hold logic's first inverter, driven by the slow output of the hold comparator, drew a crowbar
       current of up to 34 uA while a pulse rose. Through the supply's 0.5 Ohm it moved ``vdd_fe``, which
       the CSA's input device takes as charge on the 100 pF detector, and the trimmed threshold at tt
       moved by -0.25 fC from 27 to 125 C.
     - Breaks the temperature term, risks the trimmed threshold
     - A 2 uA footer on that inverter, headers on the timers' and freeze inverters (design note "Hold
       logic pulling the front end's supply").
     - ``make drift`` (``results/drift.txt``) and ``thr`` at -40 and 125 C in ``signoff run``.
   * - 22
     - Every operating point of the whole channel needed gmin stepping, near ten times the time of a
       4.5 us transient, so ``thr`` with its 48 runs no longer fitted the CI time.
     - Slows CI past its aim
     - The bisections restart ngspice once with the operating point at their conditions as
       ``.nodeset``, and check that the restarted process finds the same point (the same mismatch
       sample), or go on without a guess when it does not. The two runs of a sample share its search.
       ``thr`` at tt and 125 C gave the same errors as the runs without the guess on the 5 samples that
       both finished.
     - The unit tests of the operating point parser, and ``thr`` in ``signoff run``.
   * - 23
     - The hold comparator's level, near 10 mV above the held baseline by design, spreads with mismatch
       by 8.8 mV (one standard deviation) at tt and -40 C, so near one sample in ten trips at rest: its
       holder times out, and the inverter after the comparator draws a standing supply current that
       falls as a pulse rises, which the shared supply turns into charge at the CSA input.
     - Voids the baseline holder on those samples, risks the trimmed threshold
     - Not mended yet. Larger comparator devices with a 2 uA tail cut the spread to 3.6 mV, but left the
       shooting of the 3.5 fC train at ff_hot without a steady state (failure note "Hold comparator on
       its level at rest").
     - ``make hold-level`` (``results/hold_level.txt``, 40 mismatch samples a corner); listed in
       ``signoff/pending``.

Review of the corners, the drawn core and the model
---------------------------------------------------

The channel that signed off with the first drawn core and the model was read as a design review, with
its records in ``results/`` and two trains put through the shooting code, and the plan's sections on
the baseline under load and on accuracy over mismatch and temperature were rewritten. The rebuilt
baseline holder, the separate front-end supply and the hold cell without latch are in the channel; the
front end with a follower and passive poles and the flat-offset servo are not. What was built and run
for each is in the failure notes named, and each case still open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - At the specified spacing the loops never track: both 10 us trains hold them for the whole period
       at every corner, and the held integrators walk 0.006 to 0.027 fC per ms.
     - Blocks the threshold under load, false pass of the load figures
     - An RC extension of the shaper's device types, a leakage loop held by the servo's own hold, and
       a servo of five times the transconductance on five times the integrator, so that the charge of
       each release moves the baseline a fifth as far in a short window (failure notes "Loops held
       through every train" and "Baseline moved in short tracking windows"). No probe error at any
       corner; the 3.5 fC trains move the baseline by -0.051 to -0.004 fC, the 200 fC train at ss_cold
       holds the loops for good and drifts 0.0032 fC per ms.
     - ``func`` with 3.5, 20 and 200 fC every 10 us and the ff_hot spacings from 11 to 30 us
       (``signoff sim signoff/channel.toml func``, schematic channel, extracted core); what is left is
       in ``signoff/pending`` (``short_window_charge``, ``held_loop_drift``).
   * - 25
     - The hold's edges put 0.21 to 2.18 fC on the CSA input.
     - Risks the trimmed threshold
     - ``vdd_fe`` on its own source and bond in the testbench, and a hold cell with no latch: the kick
       fit reads -0.0036 to -0.0019 fC, and the release edge moves the baseline by at most 0.0047 fC.
     - The model bench's kick fit (``make model-check``, ``results/model_check.txt``) and
       ``release_edge_fc`` of ``func``.
   * - 26
     - The trimmed threshold's change with temperature differs between samples, and 3 of 34 samples at
       ff_hot miss 0.5 fC at 125 C, because the servo's offset changes with temperature.
     - Fails the trimmed threshold over mismatch
     - The servo's mirrors and turn-around are self-cascodes of two L=20 segments, which keep its
       offset's change within 0.45 mV at 3 sigma at every corner, against 1.90 mV before (failure note
       "Servo offset over temperature"). The discriminator's loads are 16/4 um, which keep its change
       within 0.35 mV (failure note "Discriminator offset over temperature").
     - ``make servo-offset`` (``results/servo_offset.txt``, 40 samples a corner) and ``make drift-mc``
       over 40 samples at ff_hot: the change from 27 to 125 C spreads by 0.038 fC (0.056 fC before),
       the servo's share by 0.011 fC (0.032 fC before) and the discriminator's by 0.010 fC. ``make mc`` is not run again.
   * - 27
     - The CSA's open-loop gain, loaded by the pole-zero network, is 57.8 dB.
     - Risks the trimmed threshold
     - A cascoded CSA with a native follower reached 76 to 77.5 dB (same failure note).
     - ``drift`` prints the open-loop and charge gains at -40, 27 and 125 C.
   * - 28
     - The shaper has no feedback capacitor, so its peaking runs from 0.84 to 1.41 us, and the kit lumps
       its 6 MOhm resistor's capacitance at the ends.
     - Risks the trimmed threshold and the 1 us peaking
     - Both poles passive with a 1.5 MOhm feedback in eight segments (same failure note).
     - ``pulse`` and ``drift`` at every corner.
   * - 29
     - The hold comparator's level spreads by 8.8 mV with mismatch.
     - Fails the trimmed threshold on some samples
     - A comparator of larger devices, part of the rebuilt holder: 1.12 to 1.22 mV of spread, no sample
       at rest (failure note "Hold comparator on its level at rest").
     - ``make hold-level`` (``results/hold_level.txt``, 40 samples a corner).
   * - 30
     - Five of 40 seeds fail their operating point at tt and at ff_hot, four of them the same seeds.
     - Fails the trimmed threshold over mismatch
     - Cause found (failure note "Mismatch samples held at power-up"); with the rebuilt hold cell every
       one of the seven samples ends its power-up tracking, ready after 15.2 to 26.8 ms. A hold left at
       the comparator's balance no longer stops both timers (failure note "Hold held at the comparator's
       balance").
     - ``make powerup-seeds`` (``results/powerup_seeds.txt``) at tt and ff_hot, and scratch transients
       from a railed start at every corner.
   * - 31
     - CI takes 33 to 35 minutes against 30.
     - Slows every change
     - Not yet.
     - The CI time in README.
   * - 32 to 36
     - The shift of the shaper's edges and of a fixed extension, the leakage loop's own hold, ``vth``
       on the held baseline, and the distributed capacitance of long resistors (the plan's sections on
       the baseline under load and on accuracy).
     - Blocks or risks the load rows
     - The edges, the fixed extension and the leakage loop's own hold are mended by the rebuilt
       holder; ``vth`` stays on ``vref_sh``; the eight-segment resistors are in the channel, the 1.5 MOhm
       feedback with its capacitor is not (``front_end_follower``).
     - ``func``, ``loops``, ``pulse`` and ``make drift``.
   * - 37
     - Sustained 200 fC trains every 10 us walk the baseline past 1 fC.
     - Fails the recovery row
     - Servo held on its own sample, leakage integrator five times larger (failure note "Baseline
       walked under a sustained train of large pulses").
     - ``make sustained``.
   * - 38
     - The datasheet gave fixed-point shares as the threshold's shift under trains, and ``vdd_fe`` tied to
       the board's ``vdd``.
     - Misleads the user
     - Sustained-train figures given; ``vdd_fe`` on its own quiet pad.
     - ``results/sustained.txt``.
