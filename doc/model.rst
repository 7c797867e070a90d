Real-number model
=================

The model of the channel is plain SystemVerilog with ``real`` signals in ``model/``, one block a file.
Every block steps on a fixed 10 ns clock with exact exponential updates, in mV, ns, fC and nA. The top
module ``channel_model`` takes the tester's charge on each rising edge of ``inject`` and raises ``hit``.

.. list-table::
   :header-rows: 1
   :widths: 14 8 50

   * - port
     - type
     - description
   * - ``inject``
     - in
     - each rising edge puts ``charge_fc`` into the input within 10 ns
   * - ``charge_fc``
     - real
     - test charge in fC
   * - ``leakage_na``
     - real
     - detector leakage in nA
   * - ``code``, ``rnd``
     - in
     - DAC code and rounding bit
   * - ``hit``
     - out
     - hit flag

Blocks
------

``csa_model``
  The charge on Cf decays with Rf.Cf (``csa_decay_ns``) and is read out at ``csa_gain_mv_fc`` through
  a first-order rise whose 10-90% time is ``csa_rise_ns``. The leakage less the sink current flows
  into the same node.

``shaper_model``
  The pole-zero network (s.tau + tau/tau_pz)/(1 + s.tau) is followed by one integrating stage with the
  same tau (``shaper_tau_ns``), so the chain is CR-RC when ``shaper_pz_ns`` equals the CSA's decay. The
  top scales the stage so that the chain's peak is ``shaper_gain_mv_fc`` per fC. The output clips at
  ``shaper_clip_mv``. The servo integrates the error from ``baseline_mv`` with ``servo_tau_ns``,
  limited to ``servo_slew_mv_us``, and stops while the hold is asserted.

``hold_model``
  The held baseline follows ``sh_out`` with ``hold_base_ns`` while the loops track. The hold is
  asserted when ``sh_out`` is ``hold_level_mv`` above it, and lasts until ``sh_out`` is back under the
  level plus ``hold_extension_ns``. Time above the level beyond ``hold_longest_ns`` releases the hold
  until the next crossing. ``freeze`` follows the hold and lasts ``freeze_extension_ns`` longer.

``leakage_loop_model``
  The voltage across Rf is sensed through a ``lcc_sense_ns`` copy, held while frozen, and the sink
  current integrates toward the leakage with ``lcc_tau_ns``, limited to ``lcc_slew_na_us``. The hold's
  onset couples ``hold_kick_fc`` onto the input, which leaves again ``hold_kick_ns`` later.

``dac_model``
  vth - vref_sh is ``dac_pedestal_mv`` + code x ``dac_step_mv`` + rnd x ``dac_half_mv``.

``discriminator_model``
  The preamplifier is one pole (``disc_tau_ns``). ``hit`` rises ``disc_trip_mv`` above vth and falls
  ``disc_hysteresis_mv`` below that.

``noise_model``
  Each pulse gets an input charge drawn by ``$dist_normal`` with an rms of ``enc_e``, so the S-curve's
  width at the threshold is the ENC. ``+model_seed=N`` seeds it and ``+model_noise_off`` turns it off.

``+model_loops_frozen`` stops the servo and the leakage loop's sink from integrating for the whole run.
Everything else, the hold, the kick and the sense copy included, runs as without it. Both loops start
settled on the quiet state, so a frozen run shows the chain without any loop action.

Noiseless, the threshold of a pulse that starts no hold, with no preamplifier lag, is
(vth - vref_sh - ``baseline_mv`` + ``disc_trip_mv``) / ``shaper_gain_mv_fc``, which the tests check to
0.02 fC.

Parameters
----------

The parameters are read at time 0 from the file named by ``+model_params=PATH``, one ``name value`` a
line, with ``#`` starting a comment. A missing file, a missing, repeated or unknown name, or a line that
does not parse ends the run with ``$fatal``. ``scripts/model.py`` fits them at the run's corner from the
blocks that signoff gives (schematic blocks, extracted ``tcore``). ``model/typical.params`` is the tt fit.

.. list-table::
   :header-rows: 1
   :widths: 22 50

   * - parameters
     - source
   * - CSA gain, rise and decay, shaper peak gain and peaking time, baseline
     - the channel with its code pins driven (trim logic replaced by 2 kOhm drivers) at code 16 with
       ``rnd`` 1, a 1 fC pulse that starts no hold, 14 us transient
   * - ``shaper_tau_ns``
     - the model's own chain, bisected to the measured peaking time
   * - ``shaper_pz_ns``
     - the CSA's decay, because Rpz is made of the Rf unit
   * - ``hold_kick_fc``, ``hold_kick_ns``
     - the CSA output of a pulse at 0.9 of the threshold that the fitted levels and gain give without
       kick or lag, less the 1 fC pulse's scaled to the same charge, fitted over 0.6 us from the hold's
       edge
   * - DAC pedestal, step and half step
     - vth - vref_sh at the channel's operating point at code 0 rnd 0, code 15 rnd 0 and code 0 rnd 1
   * - ``disc_trip_mv``, ``disc_hysteresis_mv``
     - the drawn core alone on ``benches/core.sp``'s circuit, a 0.5 mV/us ramp at code 0 rnd 0
   * - ``disc_tau_ns``
     - the shift of the rising trip point between that ramp and a 24 mV/us ramp
   * - ``enc_e``, ``hold_level_mv``
     - the ``noise`` bench's ``.noise`` run and gain pulse
   * - clip, servo, hold timers, leakage loop
     - design values of the schematics (``DESIGN`` in ``scripts/model.py``), not fitted yet

A 2 fC pulse starts a hold near its peak. The hold's switching couples near 0.5 fC onto the CSA input
for about 0.3 us, so the gains of that pulse read 14% high at tt. The gains therefore come from 1 fC,
and the kick is a parameter of its own. A pulse at the threshold starts its hold on the rising edge,
where the kick adds to the peak and lowers the threshold. The kick also depends on how fast ``sh_out``
crosses the hold level. At ff_hot it moves the CSA output by 1.4 mV for 2 fC, where the hold trips
near the peak, and by 0.55 mV for 3.85 fC, so it is fitted on a pulse just under the threshold.

Model bench
-----------

The ``model`` command bench fits the parameters, writes ``model.params`` in its run folder, and bisects
the model's threshold at code 16 with ``rnd`` 1 (noise off, 0.002 fC) and the transistors' threshold at
the same code and corner (``thr``'s bisection, 0.008 fC). It prints ``err_fc``, the distance between the
two, held by ``model_agreement`` to 0.3 fC, with both thresholds and every fitted parameter. Code 16 is
used because the DAC step is fitted on bits 0 to 3, so a fault of the top bit in the drawn core shows
as a disagreement.

The kick's pulse runs with the code at 31, where a pulse near the threshold at code 16 cannot raise
``hit``, so no fault of the DAC can make the fit fail instead of the comparison.

The planted fault ``tests/faults/top_bit_short.patch`` draws the top bit with the unit count of bit 3.
With it, ``signoff sim signoff/channel.toml model --corner tt`` gave a transistor threshold of
2.687 fC against the model's 4.589 fC, an ``err_fc`` of 1.903 fC, and ``model_agreement`` missed.

``make model-check`` runs the bench at the three corners one at a time and writes
``results/model_check.txt``. ``scripts/model_run.py`` builds the pulse harness ``model/pulse_tb.sv``
once under ``build/model/`` (``make model``) and bisects the model's threshold.

Results
-------

From ``make model-check`` (``results/model_check.txt``, schematic blocks with the extracted core) and
``make model-scurve`` (``results/model_scurve.txt``, the model with the tt fit).

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 12 14 14 14

   * - corner
     - model (fC)
     - transistors (fC)
     - ``err_fc``
     - kick pulse (fC)
     - ``hold_kick_fc``
     - ``disc_tau_ns``
   * - tt
     - 4.599
     - 4.526
     - 0.073
     - 4.02
     - 0.21 (500 ns)
     - 267
   * - ss_cold
     - 5.345
     - 5.259
     - 0.086
     - 4.68
     - 0.15 (550 ns)
     - 300
   * - ff_hot
     - 3.920
     - 3.917
     - 0.003
     - 3.48
     - 2.18 (80 ns)
     - 230

With the kick taken from a 2 fC pulse instead, the errors are 0.041, 0.073 and 0.182 fC.
At each corner the model without the kick lies 0.14 to 0.17 fC above the transistors, and without the
kick and the preamplifier's lag 0.05 to 0.06 fC below them.

The model's own search at 4 fC with 64 pulses a step ends on code 14 at tt, the code of the
transistors' search on the typical sample (``make drift``). Its S-curve at that code with ``rnd`` 1
has a width of 0.334 fC against an ENC of 0.334 fC, centred at 4.17 fC against the noiseless 4.14 fC.

Long records
------------

Three targets run the model with ``model/typical.params`` for tens to hundreds of milliseconds,
noiseless unless stated, at 10 nA of leakage. ``scripts/model_load.py`` runs them and writes the
records. The loop constants (servo, hold timers, leakage loop, clamp) in that file are design values of
the schematics, not fits, so these records show the loops as drawn, not as measured. The shift is
``sh_out`` just before a pulse against its quiet level, over the shaper gain, so a negative shift raises
the threshold.

``make model-trim`` (``results/model_trim.txt``) runs the trim logic (``rtl/trim.sv``, 64 pulses a step)
around the model at a 4 fC target, with the loops active and with ``+model_loops_frozen``, built by
``model/trim_model_tb.sv`` with ``GAP_CYCLES`` 5000 (0.5 ms, the silicon spacing) and 200 (20 us).

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 16 18

   * - spacing
     - noise
     - active
     - frozen
     - threshold (fC)
     - shift, last step (fC)
   * - 0.5 ms
     - off
     - 13
     - 13
     - 3.904
     - -0.0000
   * - 0.5 ms
     - seeds 1 to 4
     - 13, 13, 13, 13
     - 14, 13, 13, 13
     - 3.904, 4.136
     - -0.0001
   * - 20 us
     - off, seed 1
     - 13, 13
     - 13, 13
     - 3.904
     - -0.061

The threshold is the model's at the final code with ``rnd`` 1. At the silicon spacing the test pulses
move the baseline by 0.0001 fC, and the noiseless searches end on the same code. At 20 us they sag
the baseline by 0.061 fC in the last step, which lowers the hits at code 14 from 24 to 19 of 64 with
seed 1. With noise, the step at code 14 decides on an occupancy near one half. The loops' integration
on the leading edge of each pulse, before the hold is asserted, raises a single pulse's threshold at
code 14 with ``rnd`` 0 from 4.0216 to 4.0240 fC, and with seed 1 two of its 64 draws fall in that gap,
so the active and frozen searches part at that step. The other three seeds agree.

``make model-rate`` (``results/model_rate.txt``, ``doc/model-rate.png``) runs periodic trains of 4, 20
and 200 fC from 1 to 100 kHz for 40 ms each, well past the leakage loop's 3.2 ms, and checks that the
mean over the last 5 ms has stopped moving. Each train is run again with the loops frozen, which leaves
only the tails of earlier pulses, so the loops' share is the difference.

.. image:: model-rate.png

The loops' share is largest where the hold is released for a few microseconds between pulses, with
-0.067 fC at 50 kHz for 4 fC and -0.046 fC for 20 fC. Above about 70 kHz the 13 us extension keeps the
hold asserted from one pulse to the next, the loops never integrate, and the shift is the tail of the
pulse before (0.25 fC for 200 fC at 100 kHz). A 3.5 fC train every 10 us run for 200 ms is held the
whole time and ends with a loops' share of -0.0021 fC. The transistors' ``func`` bench at tt gives
0.0025 fC for the same train from its periodic steady state, also with a hold duty of 1, so both lie
far inside 0.05 fC. That bench also prints a drift of the held integrators of 0.011 fC/ms, which the
model does not have, because its held loops do not move. A train that keeps the hold asserted for
milliseconds can therefore move the transistors' baseline more than the model shows.

``make model-burst`` (``results/model_burst.txt``) runs 100 pulses of 200 fC every 10 us, then 100 ms
of quiet sampled every 10 us. The hold stays asserted through the burst, so the loops do not take up
any of its signal. The baseline is back within 0.1 fC 0.02 ms after the last pulse, where the last
pulse's own tail (0.25 fC at 10 us) has decayed, and stays within 0.001 fC from 0.05 ms on.
