`timescale 1ns / 1ps

// a periodic train of +charge_fc, then quiet; prints sh_out and the hold's baseline before every pulse
// and at every sample_ns of the quiet that follows
module train_tb;
  localparam real SETTLE_NS = 20000.0;
  localparam real WIDTH_NS = 100.0;

  logic inject = 0;
  real charge_fc = 0.0, leakage_na = 10.0, spacing_ns = 10000.0, quiet_ns = 0.0, sample_ns = 10000.0;
  logic [4:0] code = 5'd16;
  logic rnd = 1;
  logic hit;
  int code_value = 16, rnd_value = 1, pulses = 0, hits = 0;

  channel_model channel (.inject, .charge_fc, .leakage_na, .code, .rnd, .hit);

  always @(posedge hit) hits++;

  function automatic void sample(input string kind);
    $display("%s %.1f %.6f %.6f %0d", kind, $realtime, channel.shaper_mv, channel.holder.base_mv, channel.hold);
  endfunction

  initial begin
    if (!$value$plusargs("charge_fc=%f", charge_fc)) $fatal(1, "train_tb: no +charge_fc=FC");
    if (!$value$plusargs("pulses=%d", pulses)) $fatal(1, "train_tb: no +pulses=N");
    void'($value$plusargs("spacing_ns=%f", spacing_ns));
    void'($value$plusargs("quiet_ns=%f", quiet_ns));
    void'($value$plusargs("sample_ns=%f", sample_ns));
    void'($value$plusargs("leakage_na=%f", leakage_na));
    void'($value$plusargs("code=%d", code_value));
    void'($value$plusargs("rnd=%d", rnd_value));
    if (code_value < 0 || code_value > 31 || rnd_value < 0 || rnd_value > 1)
      $fatal(1, "train_tb: code %0d or rnd %0d out of range", code_value, rnd_value);
    if (pulses < 0 || spacing_ns < 2.0 * WIDTH_NS || sample_ns < 10.0 || quiet_ns < 0.0)
      $fatal(1, "train_tb: pulses, spacing, quiet or sample out of range");
    code = code_value[4:0];
    rnd = rnd_value[0];

    // samples fall 10 ns before the edge, ahead of the step that takes the charge
    #(SETTLE_NS - 10.0);
    $display("shaper_gain_mv_fc = %.6f", channel.shaper_gain_mv_fc);
    sample("quiet");
    #(10.0);
    repeat (pulses) begin
      inject = 1;
      #(WIDTH_NS) inject = 0;
      #(spacing_ns - WIDTH_NS - 10.0);
      sample("before");
      #(10.0);
    end
    repeat (int'(quiet_ns / sample_ns)) begin
      #(sample_ns);
      sample("sample");
    end
    $display("hits = %0d", hits);
    $finish;
  end
endmodule
