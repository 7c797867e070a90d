`timescale 1ns / 1ps

// one pulse of +charge_fc after the loops have settled; prints whether hit rose and when
module pulse_tb;
  localparam real SETTLE_NS = 3000.0;
  localparam real AFTER_NS = 8000.0;

  logic inject = 0;
  real charge_fc = 0.0, leakage_na = 10.0;
  logic [4:0] code = 5'd16;
  logic rnd = 1;
  logic hit;
  int code_value = 16, rnd_value = 1, edges = 0, early = 0;
  real first_ns = -1.0;

  channel_model channel (.inject, .charge_fc, .leakage_na, .code, .rnd, .hit);

  always @(posedge hit) begin
    if ($realtime < SETTLE_NS) early++;
    else begin
      if (edges == 0) first_ns = $realtime - SETTLE_NS;
      edges++;
    end
  end

  initial begin
    if (!$value$plusargs("charge_fc=%f", charge_fc)) $fatal(1, "pulse_tb: no +charge_fc=FC");
    void'($value$plusargs("leakage_na=%f", leakage_na));
    void'($value$plusargs("code=%d", code_value));
    void'($value$plusargs("rnd=%d", rnd_value));
    if (code_value < 0 || code_value > 31 || rnd_value < 0 || rnd_value > 1)
      $fatal(1, "pulse_tb: code %0d or rnd %0d out of range", code_value, rnd_value);
    code = code_value[4:0];
    rnd = rnd_value[0];

    #(SETTLE_NS) inject = 1;
    #(100.0) inject = 0;
    #(AFTER_NS - 100.0);
    $display("early = %0d", early);
    $display("hits = %0d", edges);
    $display("first_ns = %.1f", first_ns);
    $finish;
  end
endmodule
