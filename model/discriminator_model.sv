// preamplifier as one pole, then a comparator that trips disc_trip_mv above vth and releases
// disc_hysteresis_mv below that
module discriminator_model (
    input  logic step,
    input  real  step_ns,
    input  real  shaper_mv,
    input  real  level_mv,
    input  real  trip_mv,
    input  real  hysteresis_mv,
    input  real  tau_ns,
    output logic hit
);
  real amplified_mv = 0.0, difference;
  bit started = 0;

  always @(posedge step) begin
    difference = shaper_mv - level_mv;
    if (!started || tau_ns <= 0.0) amplified_mv = difference;
    else amplified_mv = difference + (amplified_mv - difference) * $exp(-step_ns / tau_ns);
    started = 1;

    if (!hit && amplified_mv > trip_mv) hit <= 1;
    else if (hit && amplified_mv < trip_mv - hysteresis_mv) hit <= 0;
  end

  initial hit = 0;
endmodule
