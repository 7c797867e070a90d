// threshold dac: vth - vref_sh from the pedestal, the binary step and the half-step rounding cell
module dac_model (
    input  logic [4:0] code,
    input  logic       rnd,
    input  real        pedestal_mv,
    input  real        step_mv,
    input  real        half_mv,
    output real        level_mv
);
  assign level_mv = pedestal_mv + step_mv * real'(code) + half_mv * (rnd ? 1.0 : 0.0);
endmodule
