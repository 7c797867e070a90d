// charge on Cf decays through Rf with csa_decay_ns; the output follows with a first-order rise
module csa_model (
    input  logic step,
    input  real  step_ns,
    input  logic inject,
    input  real  charge_fc,
    input  real  current_na,   // leakage less the sink, into the input
    input  real  switched_fc,  // charge of the hold switches in this step
    input  real  gain_mv_fc,
    input  real  rise_ns,
    input  real  decay_ns,
    output real  out_mv        // below the rest level for positive charge
);
  real held_fc = 0.0, pending_fc = 0.0;
  real ideal_mv;
  real decay, rise;

  // charge enters at the next step, within 10 ns of the edge
  always @(posedge inject) pending_fc += charge_fc;

  always @(posedge step) begin
    decay = $exp(-step_ns / decay_ns);
    rise = $exp(-step_ns * $ln(9.0) / rise_ns);

    // 1 nA is 1e-3 fC/ns
    held_fc = held_fc * decay + current_na * 1e-3 * decay_ns * (1.0 - decay) + pending_fc + switched_fc;
    pending_fc = 0.0;
    ideal_mv = -gain_mv_fc * held_fc;
    out_mv <= ideal_mv + (out_mv - ideal_mv) * rise;
  end

  initial out_mv = 0.0;
endmodule
