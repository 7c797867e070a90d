`timescale 1ns / 1ps

// the trim logic's search around the model at +target_fc; prints sh_out and the hold's baseline before
// every test pulse, each step's hits, and the code
module trim_model_tb;
  parameter int GAP_CYCLES = 5000;
  localparam int N_PULSES = 64;
  localparam int WAIT_CYCLES = 10000;

  logic clk = 0;
  logic rst_n = 0;
  logic trim_start = 0;
  logic tp, rnd, done, hit;
  logic [4:0] code;
  real target_fc = 0.0, leakage_na = 10.0;

  always #50 clk = ~clk;

  trim #(.N_PULSES(N_PULSES), .GAP_CYCLES(GAP_CYCLES), .WAIT_CYCLES(WAIT_CYCLES)) dut (
      .clk, .rst_n, .trim_start, .hit, .force_en(1'b0), .force_code(5'd0), .tp, .code, .rnd, .done);

  channel_model channel (.inject(tp), .charge_fc(target_fc), .leakage_na, .code, .rnd, .hit);

  // tp rises on a clock edge and the charge enters at the model's next step, so this is just before it
  always @(posedge tp)
    $display("before %.1f %.6f %.6f %0d %0d %.6f", $realtime, channel.shaper_mv, channel.holder.base_mv, channel.hold,
             code, channel.noise_fc);

  always @(posedge clk)
    if (dut.state == 2'd3) $display("step code %0d hits %0d", code, dut.hits);

  initial begin
    if (!$value$plusargs("target_fc=%f", target_fc)) $fatal(1, "trim_model_tb: no +target_fc=FC");
    void'($value$plusargs("leakage_na=%f", leakage_na));
    $display("gap_cycles = %0d", GAP_CYCLES);

    // quiet baseline with rnd 1, before the search
    repeat (20) @(negedge clk);
    rst_n = 1;
    repeat (200) @(negedge clk);
    $display("shaper_gain_mv_fc = %.6f", channel.shaper_gain_mv_fc);
    $display("quiet %.1f %.6f %.6f %0d", $realtime, channel.shaper_mv, channel.holder.base_mv, channel.hold);

    trim_start = 1;
    repeat (4) @(negedge clk);
    trim_start = 0;
    wait (done);
    #1;
    $display("code = %0d", code);
    $finish;
  end

  // runaway guard
  initial begin
    #1s;
    $fatal(1, "trim_model_tb: search still running at 1 s");
  end
endmodule
