// output noise of the shaper, rms enc_e times the peak gain, correlated over the shaping time so that
// the S-curve's width at the threshold is the ENC
module noise_model (
    input  logic step,
    input  real  step_ns,
    input  bit   enabled,
    input  integer seed,
    input  real  enc_e,
    input  real  gain_mv_fc,
    input  real  tau_ns,
    output real  noise_mv
);
  localparam real ELECTRON_FC = 1.602176634e-4;
  localparam int SCALE = 1000000;

  integer state;
  bit seeded = 0;
  real sigma_mv, memory, normal;

  always @(posedge step) begin
    if (!seeded) state = seed;
    sigma_mv = enc_e * ELECTRON_FC * gain_mv_fc;
    normal = real'($dist_normal(state, 0, SCALE)) / SCALE;
    memory = $exp(-step_ns / tau_ns);

    // exact update of a first-order process: the rms stays sigma_mv
    if (!enabled) noise_mv <= 0.0;
    else if (!seeded) noise_mv <= sigma_mv * normal;
    else noise_mv <= noise_mv * memory + sigma_mv * $sqrt(1.0 - memory * memory) * normal;
    seeded = 1;
  end

  initial noise_mv = 0.0;
endmodule
