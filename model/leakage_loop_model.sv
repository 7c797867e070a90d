// leakage loop: senses the voltage across Rf through a 2 us copy, frozen with the hold, and integrates
// the sink current toward the leakage
module leakage_loop_model (
    input  logic step,
    input  real  step_ns,
    input  real  csa_mv,
    input  logic freeze,
    input  real  leakage_na,
    input  real  rf_mohm,
    input  real  tau_ns,
    input  real  sense_ns,
    input  real  slew_na_us,
    output real  sink_na
);
  real sink = 0.0, sense_mv = 0.0, error, largest;
  bit started = 0;

  // the loop starts settled on the leakage that is present at its first step
  assign sink_na = started ? sink : leakage_na;

  always @(posedge step) begin
    if (!started) begin
      sink <= leakage_na;
      started <= 1;
    end else if (!freeze) begin
      sense_mv = csa_mv + (sense_mv - csa_mv) * $exp(-step_ns / sense_ns);
      error = -sense_mv / rf_mohm * (1.0 - $exp(-step_ns / tau_ns));
      largest = slew_na_us * step_ns * 1e-3;
      sink <= sink + (error > largest ? largest : error < -largest ? -largest : error);
    end
  end
endmodule
