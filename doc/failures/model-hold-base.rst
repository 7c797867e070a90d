Model's hold reference following the leading edge
=================================================

With the rebuilt holder's constants in ``model/typical.params`` (``make model-check`` at tt), the logic
bench counted two failures (``signoff sim signoff/channel.toml logic``): with 64 pulses a step 500 us
apart, a charge halfway between the thresholds of codes 9 and 10 was trimmed to code 10, and with the
noise on no step saw an occupancy near one half.

Cause
  The model's hold compares ``sh_out`` with a baseline that follows it while the loops track, over
  ``hold_base_ns``. The design value given to it was the 0.3 us of the servo's low-pass, but the hold
  comparator's reference in ``shaper_hold`` is ``held``, 1 MOhm into 8 pF. A reference that follows in
  0.3 us rises with a small pulse's leading edge, so the model's hold tripped late or not at all near
  the threshold, its servo took in those pulses, and the threshold during the search sat lower than the
  single-pulse threshold of the quiet characterisation.

Fix
  ``hold_base_ns`` is 8 us, the held baseline's own time constant; the logic bench then counts no
  failure with the rest of the refitted parameters. The model's servo has no low-pass of its own and
  integrates the shaper output directly.
