`timescale 1ns/1ps

module trim_channel #(
    parameter int N_PULSES = 1,
    parameter int GAP_CYCLES = 200,
    parameter int WAIT_CYCLES = 200,
    parameter bit MODEL = 1'b1
) (
    input logic clk
);

    localparam int SEARCH_CYCLES = WAIT_CYCLES + 5 * (N_PULSES * (GAP_CYCLES + 2) + GAP_CYCLES + 4) + 100;

    logic rst_n = 1'b1;
    logic trim_start = 1'b0;
    logic force_en = 1'b0;
    logic [4:0] force_code = '0;
    logic bench_hit = 1'b0;
    logic probe = 1'b0;
    logic rnd_low = 1'b0;
    real charge_fc = 0.0;

    logic tp;
    logic rnd;
    logic done;
    logic hit;
    logic [4:0] code;

    int failures = 0;

    trim #(
        .N_PULSES(N_PULSES),
        .GAP_CYCLES(GAP_CYCLES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) dut (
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

    // the bench is the tester, so every test pulse injects the target charge
    if (MODEL) begin : channel
        channel_model model (
            .inject(tp | probe),
            .charge_fc(charge_fc),
            .leakage_na(0.0),
            .code(code),
            .rnd(rnd && !rnd_low),
            .hit(hit)
        );
    end else begin : pattern
        assign hit = bench_hit;
    end

    function automatic void fail(input string what);
        failures++;
        $display("FAIL %m at %0t: %s", $realtime, what);
    endfunction

    // scoreboard
    logic [4:0] expected = 5'd15;
    logic [4:0] mask = 5'b10000;
    logic window_hit = 1'b0;
    int pulses = 0;
    int hits = 0;
    int step = 0;
    int near_kept = 0;
    int near_dropped = 0;

    always @(negedge rnd) begin
        expected = 5'b10000;
        mask = 5'b10000;
        window_hit = 1'b0;
        pulses = 0;
        hits = 0;
        step = 0;
    end

    always @(posedge hit)
        if (!rnd)
            window_hit = 1'b1;

    function automatic void close_window();
        hits += int'(window_hit);
        window_hit = 1'b0;
    endfunction

    function automatic void decide();
        bit keep;
        keep = 2 * hits >= N_PULSES;
        if (N_PULSES > 1) begin
            $display("%m step %0d, code %0d: %0d of %0d pulses hit, bit %s", step, expected, hits, N_PULSES,
                     keep ? "kept" : "dropped");
            if (keep && 2 * hits <= N_PULSES + 8)
                near_kept++;
            if (!keep && 2 * hits >= N_PULSES - 8)
                near_dropped++;
        end
        if (!keep)
            expected &= ~mask;
        mask >>= 1;
        expected |= mask;
        hits = 0;
        step++;
    endfunction

    // inputs change at falling edges and are checked at rising ones
    always @(posedge tp) begin
        if (pulses > 0)
            close_window();
        if (pulses > 0 && pulses % N_PULSES == 0)
            decide();
        pulses++;
    end

    always @(posedge clk) begin
        if (tp && rnd)
            fail("test pulse with rnd high");
        // follow the logic after a wrong step, so that later steps are judged on their own
        if (tp && !force_en && code !== expected) begin
            fail($sformatf("code %0d on a test pulse, %0d expected", code, expected));
            expected = code;
        end
        if (done && !rnd)
            fail("done with rnd low");
        if (force_en && code !== force_code)
            fail($sformatf("code %0d with force_code %0d", code, force_code));
    end

    always @(posedge done) begin
        close_window();
        decide();
        if (pulses != 5 * N_PULSES)
            fail($sformatf("%0d test pulses in a search, %0d expected", pulses, 5 * N_PULSES));
    end

    // reset values
    task automatic check_idle(input string when);
        if (code !== (force_en ? force_code : 5'd15))
            fail($sformatf("code %0d %s", code, when));
        if (rnd !== 1'b1)
            fail($sformatf("rnd %b %s", rnd, when));
        if (done !== 1'b0)
            fail($sformatf("done %b %s", done, when));
        if (tp !== 1'b0)
            fail($sformatf("tp %b %s", tp, when));
    endtask

    task automatic reset(input int cycles = 4);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_idle("in reset");
        repeat (cycles) @(negedge clk);
        rst_n = 1'b1;
        repeat (2 * GAP_CYCLES) begin
            @(posedge clk);
            if (tp)
                fail("test pulse after reset");
        end
        check_idle("after reset");
    endtask

    task automatic press();
        @(negedge clk);
        trim_start = 1'b1;
        repeat (4) @(negedge clk);
        trim_start = 1'b0;
    endtask

    task automatic finish(output logic [4:0] result);
        int cycles = 0;
        while (!done && cycles < SEARCH_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (!done)
            fail("search did not end");
        #1;
        result = code;
        if (rnd !== 1'b1)
            fail("rnd low after the search");
        if (!force_en && code !== expected)
            fail($sformatf("search ended on code %0d, the hits counted give %0d", code, expected));
    endtask

    task automatic search(output logic [4:0] result);
        press();
        if (done !== 1'b0 || rnd !== 1'b0)
            fail("search did not start");
        finish(result);
    endtask

    // single probes at the forced or the held code, spaced as the test pulses of a search with one pulse a step
    logic probe_hit = 1'b0;

    always @(posedge hit)
        probe_hit = 1'b1;

    task automatic fires(input real charge, output bit fired);
        charge_fc = charge;
        probe_hit = 1'b0;
        @(negedge clk);
        probe = 1'b1;
        @(negedge clk);
        probe = 1'b0;
        repeat (2 * GAP_CYCLES) @(posedge clk);
        fired = probe_hit;
    endtask

    // rnd reaches the channel as the logic drives it, or held low by the bench
    task automatic threshold(input bit forced, input logic [4:0] at_code, input bit round, output real charge);
        real low = -1.0;
        real high = 12.0;
        bit fired;
        @(negedge clk);
        force_en = forced;
        force_code = at_code;
        rnd_low = !round;
        fires(low, fired);
        if (fired)
            fail($sformatf("code %0d fires at %.2f fC", code, low));
        fires(high, fired);
        if (!fired)
            fail($sformatf("code %0d misses %.2f fC", code, high));
        for (int i = 0; i < 18; i++) begin
            charge = 0.5 * (low + high);
            fires(charge, fired);
            if (fired)
                high = charge;
            else
                low = charge;
        end
        charge = 0.5 * (low + high);
        @(negedge clk);
        force_en = 1'b0;
        rnd_low = 1'b0;
    endtask

    // hits from the bench in the first pattern[step] windows of each step, at a clock phase that moves
    // by 7.3 ns a window; a second hit in the same window must not count
    task automatic drive(input int pattern [5], input bit twice);
        for (int w = 0; w < 5 * N_PULSES; w++) begin
            realtime delay;
            @(posedge tp);
            if (w % N_PULSES < pattern[w / N_PULSES]) begin
                delay = 100.0 * (1 + w % 3) + real'((w * 73) % 1000) / 10.0;
                #(delay);
                bench_hit = 1'b1;
                #150;
                bench_hit = 1'b0;
                if (twice) begin
                    #300;
                    bench_hit = 1'b1;
                    #150;
                    bench_hit = 1'b0;
                end
            end
        end
    endtask

endmodule
