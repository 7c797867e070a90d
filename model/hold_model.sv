// baseline holder: the hold level above the held baseline, the extension, the longest time and the
// leakage loop's longer freeze
module hold_model (
    input  logic step,
    input  real  step_ns,
    input  real  shaper_mv,
    input  real  level_mv,
    input  real  base_ns,
    input  real  extension_ns,
    input  real  longest_ns,
    input  real  freeze_extension_ns,
    output logic hold,
    output logic freeze
);
  real base_mv = 0.0, above_ns = 0.0, extension_left = 0.0, freeze_left = 0.0;
  bit started = 0, above, timed_out;

  always @(posedge step) begin
    if (!started) base_mv = shaper_mv;
    started = 1;

    above = shaper_mv - base_mv > level_mv;
    above_ns = above ? above_ns + step_ns : 0.0;
    timed_out = above_ns >= longest_ns;

    // a timed-out hold stays released until the next crossing
    if (timed_out) extension_left = 0.0;
    else if (above) extension_left = extension_ns;
    else extension_left = extension_left > step_ns ? extension_left - step_ns : 0.0;

    hold <= (above || extension_left > 0.0) && !timed_out;
    freeze_left = hold ? freeze_extension_ns : freeze_left > step_ns ? freeze_left - step_ns : 0.0;
    freeze <= hold || freeze_left > 0.0;

    // the baseline follows sh_out while the loops track
    if (!hold) base_mv = shaper_mv + (base_mv - shaper_mv) * $exp(-step_ns / base_ns);
  end

  initial begin
    hold = 0;
    freeze = 0;
  end
endmodule
