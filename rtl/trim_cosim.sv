// single vectors because vlnggen reorders the ports of the top module
module trim_cosim #(
    parameter int N_PULSES = 1,
    parameter int GAP_CYCLES = 100,
    parameter int WAIT_CYCLES = 100
) (
    input  logic [10:0] pins_in,
    output logic [7:0]  pins_out
);

    logic       tp;
    logic [4:0] code;
    logic       rnd;
    logic       done;

    trim #(
        .N_PULSES(N_PULSES),
        .GAP_CYCLES(GAP_CYCLES),
        .WAIT_CYCLES(WAIT_CYCLES)
    ) core (
        .clk(pins_in[0]),
        .rst_n(pins_in[1]),
        .trim_start(pins_in[2]),
        .hit(pins_in[3]),
        .force_en(pins_in[4]),
        .force_code(pins_in[9:5]),
        .tp(tp),
        .code(code),
        .rnd(rnd),
        .done(done)
    );

    // d_cosim starts every run of one ngspice process with its outputs at zero, but
    // reports only values that differ from the end of the previous run. The bench
    // inverts the outputs for the first 20 ns of each run, so every one is sent.
    assign pins_out = {{done, rnd, code} ^ {7{pins_in[10]}}, tp};

endmodule
