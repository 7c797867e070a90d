Hit held at low codes
=====================

On the extracted core at tt (mismatch sample 1 of the ``core`` bench, with ``inp`` ramped up and down
over 5 us each), ``hit`` rose 5 mV above the DAC level and fell 16 mV below its rising point. With the DAC
of that time, which had no pedestal, the falling point lay below ``vref`` at codes 0 to 5. Once ``hit``
had risen there, it stayed high while ``inp`` rested on the baseline.

Cause
  Two effects were read together as a 16 mV hysteresis. At the bench's 24 mV/us the comparator's delay
  moves the rising point up by about 4 mV and the falling point down by about 5 mV. The hysteresis set by
  ``m8`` at W 0.9 um and L 4 um read 7.3 mV at tt on a 1 mV/us ramp (schematic, without mismatch). With
  the centred DAC, code 0 with ``rnd`` 0 sits on the four pedestal units (8.7 mV), so the static falling
  point of code 0 is the pedestal plus the trip offset minus the hysteresis. On the same ramp that put it
  1.6 mV above the baseline at tt and 0.7 mV at ff_hot. The spread of the rising point at code 0 is about
  2 mV rms, so some samples fell below the baseline.

  A hysteresis of 1 fC (10 mV) is larger than the pedestal. ``m8`` at W 1.6 um gave 11.3 mV, and three
  windows (code 0 with ``rnd`` 0 and 1, code 1 with ``rnd`` 0) held ``hit`` at tt on sample 1 (schematic).

Fix
  ``m8`` is W 0.6 um, L 4 um. The static hysteresis on the extracted core is 5.1 to 5.6 mV at tt, 4.4 to
  5.0 mV at ss_cold and 6.0 to 6.4 mV at ff_hot (0.50 to 0.55 fC at tt, at 10.2 mV/fC). Over four
  samples at each corner the falling point of code 0 lies 0.3 to 7.6 mV above the baseline, and ``hit``
  falls at every code with ``rnd`` 0 and 1 (``signoff run signoff/tcore.toml``, extracted layout).

  The ``core`` bench now brings the ramp back down to rest on the baseline in every window. A window
  whose ``hit`` is still high at the end of that rest counts as held, an error of ``core_function``. A
  slow ramp at code 0 gives the static hysteresis and the falling point of code 0.

Open
  The margin at code 0 is small. Over the four samples its mean is 2.7 mV at ff_hot, and a normal spread
  of 2 mV rms would put roughly one sample in ten at ff_hot below the baseline at code 0 (an estimate,
  not a run). A search toward 4 fC never reaches codes 0 and 1, but a forced code can. The plan's 1 fC of
  hysteresis needs a pedestal near 16 mV (seven or eight units), which is 10 mV plus three times that
  spread, or a lowest code in ``trim``. A smaller hysteresis is not the way out, because the ENC of up to
  2409 e (0.39 fC) is close to the 0.5 fC of hysteresis, which leaves little room against a second flag
  on the falling edge of a pulse near the threshold.
