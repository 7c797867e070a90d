// noise as an input charge of rms enc_e on every pulse, so that the S-curve's width at the threshold is
// the ENC; the draw for the next pulse is made as the present one ends
module noise_model (
    input  logic   inject,
    input  bit     enabled,
    input  integer seed,
    input  real    enc_e,
    output real    noise_fc
);
  localparam real ELECTRON_FC = 1.602176634e-4;
  localparam int SCALE = 1000000;

  // at -O2, release 5.046 of Verilator drops the update of the seed by $dist_normal when nothing else reads
  // it, so every draw repeated the first; marked public, it is kept
  integer state /* verilator public */;

  function automatic real draw();
    return enabled ? enc_e * ELECTRON_FC * real'($dist_normal(state, 0, SCALE)) / SCALE : 0.0;
  endfunction

  initial begin
    noise_fc = 0.0;
    #1 state = seed;

    // the first draws of neighbouring seeds lie close together, so they are thrown away
    repeat (16) void'($dist_normal(state, 0, SCALE));
    noise_fc = draw();
  end

  always @(negedge inject) noise_fc = draw();
endmodule
