// leakage loop: senses the voltage across Rf through a 2 us copy, frozen with the hold, and integrates
// the sink current toward the leakage
module leakage_loop_model (
    input  logic step,
    input  real  step_ns,
    input  real  csa_mv,
    input  logic freeze,
    input  bit   stopped,     // sink stopped for good
    input  real  leakage_na,
    input  real  rf_mohm,
    input  real  tau_ns,
    input  real  sense_ns,
    input  real  slew_na_us,
    input  real  kick_fc,
    input  real  kick_ns,
    output real  sink_na,
    output real  switched_fc
);
  real sink = 0.0, sense_mv = 0.0, error, largest;
  bit started = 0;
  logic frozen = 0;
  real kick_left = -1.0;

  // the loop starts settled on the leakage that is present at its first step
  initial switched_fc = 0.0;

  assign sink_na = started ? sink : leakage_na;

  always @(posedge step) begin
    // the hold's edges couple a charge onto the input, which leaves it again kick_ns later
    if (freeze && !frozen) begin
      switched_fc <= kick_fc;
      kick_left = kick_ns;
    end else if (kick_left >= 0.0 && kick_left < step_ns) begin
      switched_fc <= -kick_fc;
      kick_left = -1.0;
    end else begin
      switched_fc <= 0.0;
      if (kick_left >= 0.0) kick_left = kick_left - step_ns;
    end
    frozen <= freeze;

    if (!started) begin
      sink <= leakage_na;
      started <= 1;
    end else if (!freeze) begin
      sense_mv = csa_mv + (sense_mv - csa_mv) * $exp(-step_ns / sense_ns);
      error = -sense_mv / rf_mohm * (1.0 - $exp(-step_ns / tau_ns));
      largest = slew_na_us * step_ns * 1e-3;
      if (!stopped) sink <= sink + (error > largest ? largest : error < -largest ? -largest : error);
    end
  end
endmodule
