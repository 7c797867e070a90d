Discriminator offset over temperature
=====================================

The discriminator compares ``sh_out`` with ``vth``, so the change of its input offset from 27 C adds to
the trimmed threshold's temperature term. The plan allows 0.5 mV to either end at 3 sigma.

Failure
  With loads ``m3`` and ``m4`` of 8/4 um (nfet_01v8_lvt) and the second stage ``m7`` of 8/4 um, the
  offset changed from 27 C to -40 C by +0.039 mV (sd 0.164 mV) at ss_cold over 40 samples, so the 3-sigma
  end reached 0.531 mV, and 0.502 mV at tt. The change to 125 C stayed within 0.47 mV.

Cause
  The pair's mismatch is a threshold shift in the kit's models and reaches the input one to one at
  every temperature, so it does not change. The loads' mismatch reaches the input through gm3/gm1,
  which falls from 0.92 at -40 C to 0.84 at 27 C and 0.74 at 125 C, and carries nearly all of the
  change: 0.151 and 0.141 mV rms predicted from that ratio against 0.155 and 0.137 mV measured at tt.
  The second stage against its bias adds a few microvolts.

Fix
  The loads are 16/4 um (64 um2 each), drawn as two ABBA parts of four fingers with a p-tap between
  them, since one row of eight fingers left n-diffusion more than 15 um from a tap (rule LU.2). ``m7``
  is 8/2 um, the same W/L as the loads, which keeps ``out1`` lightly loaded. It adds about 0.45 mV of
  systematic offset, which the trim takes out, and that part changes by at most 27 uV over temperature.
  The pair, the tail, ``m6``, the hysteresis devices and the core's area are unchanged.

Result
  The change to either end is within 0.35 mV at 3 sigma at every corner, in mV:

  .. list-table::
     :header-rows: 1

     * - corner
       - to -40 C, mean (sd)
       - to 125 C, mean (sd)
       - largest at 3 sigma
     * - tt
       - +0.036 (0.092)
       - -0.022 (0.095)
       - 0.31
     * - ss_cold
       - +0.045 (0.099)
       - -0.033 (0.091)
       - 0.34
     * - ff_hot
       - +0.025 (0.083)
       - -0.000 (0.097)
       - 0.29

  ``signoff run signoff/tcore.toml`` signs the redrawn core off (DRC, LVS, no decision error on any
  sample), and ``pulse`` reads the same gains and flags at the three corners, with the delay from
  ``vth`` to ``hit`` on a 20 fC pulse 7 to 12 ns shorter.

Bench
  The figures come from a scratch DC bench of the ``disc`` schematic alone at 1.8 V over samples 10001
  to 10040, with ``ib`` and ``vth`` set at each corner and temperature to what the bias block and the
  extracted core give at code 15 with ``rnd`` 1, and ``inp`` swept upward in 0.5 uV steps around the
  trip. The hysteresis switches ``m9`` and ``m16`` are held in their state for ``hit`` low in a copy of
  the netlist, because a plain DC sweep of the real one jumps to the high branch early through ``m9``'s
  feedback and reads a trip that depends on the step. The bench is not committed.
