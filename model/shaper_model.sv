// pole-zero network and CR-RC shaper with its clamp, and the baseline servo that is held during pulses
module shaper_model (
    input  logic step,
    input  real  step_ns,
    input  real  in_mv,
    input  logic hold,
    input  bit   stopped,       // servo stopped for good
    input  real  scale,         // peak of out_mv per fC of csa charge, over the csa gain; set by the top
    input  real  tau_ns,
    input  real  pz_ns,
    input  real  clip_mv,
    input  real  baseline_mv,
    input  real  servo_tau_ns,
    input  real  servo_slew_mv_us,
    output real  out_mv         // sh_out - vref_sh
);
  real differentiated = 0.0, network = 0.0, shaped = 0.0, servo = 0.0;
  real shaping, level, error, largest;

  always @(posedge step) begin
    shaping = $exp(-step_ns / tau_ns);

    // pole-zero: (s.tau + tau/pz) / (1 + s.tau), so the csa's decay cancels when pz equals it
    differentiated = in_mv + (differentiated - in_mv) * shaping;
    network = in_mv - (1.0 - tau_ns / pz_ns) * differentiated;

    // integrating stage, inverting
    shaped = -scale * network + (shaped + scale * network) * shaping;

    level = shaped - servo + baseline_mv;

    // servo: an integrator on the error from the held baseline, limited by its tail current
    if (!hold && !stopped) begin
      error = level - baseline_mv;
      largest = servo_slew_mv_us * step_ns * 1e-3;
      error = error * (1.0 - $exp(-step_ns / servo_tau_ns));
      servo = servo + (error > largest ? largest : error < -largest ? -largest : error);
    end

    out_mv <= level > clip_mv ? clip_mv : level;
  end

  initial out_mv = 0.0;
endmodule
