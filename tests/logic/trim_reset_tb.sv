`timescale 1ns/1ps

module trim_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic trim_start = 1'b0;
    logic hit = 1'b0;
    logic force_en = 1'b0;
    logic [4:0] force_code = '0;
    logic tp;
    logic [4:0] code;
    logic rnd;
    logic done;
    int unknowns = 0;

    trim dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_start(trim_start),
        .hit(hit),
        .force_en(force_en),
        .force_code(force_code),
        .tp(tp),
        .code(code),
        .rnd(rnd),
        .done(done)
    );

    task automatic read(input string when);
        logic [7:0] outputs;
        outputs = {tp, rnd, done, code};
        $display("%s: tp %b rnd %b done %b code %b", when, tp, rnd, done, code);
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknowns++;
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
    endtask

    // rst_n starts unknown, as at power-up, and no clock edge comes before the first read
    initial begin
        #10 rst_n = 1'b0;
        #10 read("in reset, before any clock edge");
        cycles(3);
        read("in reset, clocked");
        rst_n = 1'b1;
        cycles(5);
        read("after reset");
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
