`timescale 1ns/1ps

module trim_tb;

    logic clk = 1'b0;

    always #50 clk = ~clk;

    // one test pulse a step for the range, the full 64 pulses, and hits driven by the bench; the 64 pulses
    // keep the silicon spacing of 0.5 ms, because at 20 us the channel's loops move the threshold by
    // several tenths of an lsb over a step
    trim_channel #(.N_PULSES(1), .GAP_CYCLES(200), .WAIT_CYCLES(200)) fast (.clk(clk));
    trim_channel #(.N_PULSES(64), .GAP_CYCLES(5000), .WAIT_CYCLES(200)) wide (.clk(clk));
    trim_channel #(.N_PULSES(64), .GAP_CYCLES(16), .WAIT_CYCLES(4), .MODEL(1'b0)) bare (.clk(clk));

    real threshold_fc [32];
    int failures = 0;

    function automatic void fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endfunction

    // a target between the thresholds of code k and k + 1, or half a step beyond either end
    function automatic real between(input int k);
        if (k < 0)
            return threshold_fc[0] - 0.5 * (threshold_fc[1] - threshold_fc[0]);
        if (k > 30)
            return threshold_fc[31] + 0.5 * (threshold_fc[31] - threshold_fc[30]);
        return 0.5 * (threshold_fc[k] + threshold_fc[k + 1]);
    endfunction

    function automatic void expect_code(input string what, input logic [4:0] result, input int want);
        if (result !== 5'(want))
            fail($sformatf("%s: code %0d, %0d expected", what, result, want));
    endfunction

    // the threshold of every code with rnd 0, through the pins, written for the noisy run
    task automatic characterise(input string path);
        int file;
        foreach (threshold_fc[k]) begin
            fast.threshold(1'b1, 5'(k), 1'b0, threshold_fc[k]);
            $display("code %0d: threshold %.4f fC", k, threshold_fc[k]);
            if (k > 0 && !(threshold_fc[k] > threshold_fc[k - 1]))
                fail($sformatf("threshold of code %0d not above that of code %0d", k, k - 1));
        end
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        foreach (threshold_fc[k])
            $fdisplay(file, "%0d %.6f", k, threshold_fc[k]);
        $fclose(file);
    endtask

    task automatic read_thresholds(input string path);
        int file;
        int code;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", path);
        foreach (threshold_fc[k]) begin
            if ($fscanf(file, "%d %f", code, value) != 2 || code != k)
                $fatal(1, "%s: no threshold of code %0d", path, k);
            threshold_fc[k] = value;
        end
        $fclose(file);
    endtask

    // each code between its own threshold and the next, and one target beyond either end
    task automatic range();
        logic [4:0] result;
        real trimmed;
        real step;
        for (int k = -1; k <= 31; k++) begin
            int want;
            want = k < 0 ? 0 : k;
            fast.charge_fc = between(k);
            fast.search(result);
            expect_code($sformatf("target %.3f fC", between(k)), result, want);
            if (k == 0 || k == 15 || k == 31) begin
                step = k < 31 ? threshold_fc[k + 1] - threshold_fc[k] : threshold_fc[31] - threshold_fc[30];
                fast.threshold(1'b0, 5'd0, 1'b1, trimmed);
                $display("target %.4f fC: code %0d, trimmed threshold %.4f fC", between(k), result, trimmed);
                if (trimmed - between(k) > 0.5 * step || between(k) - trimmed > 0.5 * step)
                    fail($sformatf("trimmed threshold %.4f fC more than half a step from %.4f fC", trimmed,
                                   between(k)));
            end
        end
    endtask

    task automatic override();
        logic [4:0] held;
        logic [4:0] result;
        int forced [4] = '{0, 31, 10, 21};

        // after a search
        fast.charge_fc = between(20);
        fast.search(held);
        expect_code("before the override", held, 20);
        foreach (forced[i]) begin
            fast.force_code = 5'(forced[i]);
            fast.force_en = 1'b1;
            #1;
            expect_code("forced after a search", fast.code, forced[i]);
            if (fast.rnd !== 1'b1 || fast.done !== 1'b1)
                fail("rnd or done moved with the override");
        end
        fast.force_en = 1'b0;
        #1;
        expect_code("released after a search", fast.code, 20);

        // through a whole search, so the channel sees the forced code and every bit goes the same way
        fast.force_code = 5'd25;
        fast.force_en = 1'b1;
        fast.search(result);
        expect_code("forced through a search", result, 25);
        fast.force_en = 1'b0;
        #1;
        expect_code("released after a search forced above the target", fast.code, 0);
        fast.force_code = 5'd5;
        fast.force_en = 1'b1;
        fast.search(result);
        fast.force_en = 1'b0;
        #1;
        expect_code("released after a search forced below the target", fast.code, 31);

        // over the third step alone, which then drops its bit
        fast.press();
        wait (fast.pulses == 2);
        repeat (100) @(negedge clk);
        fast.force_code = 5'd31;
        fast.force_en = 1'b1;
        wait (fast.pulses == 3);
        repeat (100) @(negedge clk);
        fast.force_en = 1'b0;
        fast.finish(result);
        expect_code("forced over the third step", result, 19);

        // in reset
        @(negedge clk);
        fast.force_code = 5'd7;
        fast.force_en = 1'b1;
        fast.reset();
        fast.force_en = 1'b0;
        #1;
        expect_code("released after reset", fast.code, 15);
    endtask

    task automatic restart();
        logic [4:0] result;

        // during the first wait and after the second pulse
        fast.charge_fc = between(12);
        fast.press();
        repeat (20) @(posedge clk);
        fast.press();
        wait (fast.pulses == 2);
        repeat (100) @(posedge clk);
        fast.press();
        fast.finish(result);
        expect_code("start pressed twice during the search", result, 12);

        // held past the end of the search
        @(negedge clk);
        fast.trim_start = 1'b1;
        repeat (4) @(posedge clk);
        if (fast.done !== 1'b0)
            fail("held start did not start a search");
        fast.finish(result);
        expect_code("start held through the search", result, 12);
        repeat (600) begin
            @(posedge clk);
            if (fast.tp || !fast.done)
                fail("a held start began a second search");
        end
        fast.trim_start = 1'b0;
        fast.search(result);
        expect_code("start pressed again after the search", result, 12);

        // reset during the third step
        fast.charge_fc = between(20);
        fast.press();
        wait (fast.pulses == 3);
        repeat (50) @(posedge clk);
        fast.reset();
        fast.search(result);
        expect_code("search after a reset in the middle of one", result, 20);
    endtask

    // 32 and 31 hits of 64 decide a bit either way, and a second hit in a window is not counted
    task automatic occupancy();
        int low_first [5] = '{32, 31, 0, 64, 33};
        int high_first [5] = '{31, 32, 64, 0, 32};
        logic [4:0] result;
        fork
            bare.drive(low_first, 1'b0);
            bare.search(result);
        join
        expect_code("hits 32 31 0 64 33 of 64", result, 19);
        fork
            bare.drive(high_first, 1'b1);
            bare.search(result);
        join
        expect_code("hits 31 32 64 0 32 of 64, two a window", result, 13);
    endtask

    task automatic quiet(input string path);
        logic [4:0] result;
        characterise(path);
        range();
        override();
        restart();
        occupancy();
        wide.charge_fc = between(9);
        wide.search(result);
        expect_code("64 pulses a step", result, 9);
    endtask

    // targets on a code's own threshold, so that its step sees an occupancy near one half
    task automatic noisy(input string path);
        logic [4:0] result;
        int codes [5] = '{16, 8, 24, 4, 28};
        read_thresholds(path);
        foreach (codes[i]) begin
            wide.charge_fc = threshold_fc[codes[i]];
            wide.search(result);
            $display("target %.4f fC with noise: code %0d", threshold_fc[codes[i]], result);
            if (int'(result) < codes[i] - 1 || int'(result) > codes[i] + 1)
                fail($sformatf("target %.4f fC with noise: code %0d, %0d expected within one",
                               threshold_fc[codes[i]], result, codes[i]));
        end
        $display("steps just above one half = %0d", wide.near_kept);
        $display("steps just below one half = %0d", wide.near_dropped);
        if (wide.near_kept == 0 || wide.near_dropped == 0)
            fail("no step with an occupancy just above and just below one half");
    endtask

    initial begin
        string cases;
        string path;
        $timeformat(-6, 3, " us", 0);
        if (!$value$plusargs("cases=%s", cases))
            $fatal(1, "+cases=quiet or +cases=noisy missing");
        if (!$value$plusargs("thresholds=%s", path))
            $fatal(1, "+thresholds=PATH missing");
        fork
            fast.reset();
            wide.reset();
            bare.reset();
        join
        if (cases == "quiet")
            quiet(path);
        else if (cases == "noisy")
            noisy(path);
        else
            $fatal(1, "unknown +cases=%s", cases);
        $display("failures = %0d", failures + fast.failures + wide.failures + bare.failures);
        $finish;
    end

    // runaway guard
    initial begin
        #1s;
        $fatal(1, "bench still running at 1 s");
    end

endmodule
