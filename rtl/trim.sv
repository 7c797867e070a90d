module trim #(
    parameter int N_PULSES = 64,
    parameter int GAP_CYCLES = 5000,
    parameter int WAIT_CYCLES = 1000000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic       hit,
    input  logic       force_en,
    input  logic [4:0] force_code,
    output logic       tp,
    output logic [4:0] code,
    output logic       rnd,
    output logic       done
);

    localparam int COUNT_WIDTH = $clog2(N_PULSES + 1);
    localparam int TIMER_WIDTH = $clog2((WAIT_CYCLES > GAP_CYCLES ? WAIT_CYCLES : GAP_CYCLES) + 1);

    typedef enum logic [1:0] {IDLE, SETTLE, PULSE, DECIDE} state_t;

    state_t state;
    logic [1:0] hit_sync;
    logic [1:0] start_sync;
    logic start_seen;
    logic [4:0] result;
    logic [4:0] bit_mask;
    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] pulses;
    logic [COUNT_WIDTH-1:0] hits;
    logic window_hit;
    logic running;

    // asynchronous inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_sync <= 2'b00;
            start_sync <= 2'b00;
            start_seen <= 1'b0;
        end else begin
            hit_sync <= {hit_sync[0], hit};
            start_sync <= {start_sync[0], trim_start};
            start_seen <= start_sync[1];
        end
    end

    // binary search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            result <= 5'd15;
            bit_mask <= 5'b10000;
            timer <= '0;
            pulses <= '0;
            hits <= '0;
            window_hit <= 1'b0;
            tp <= 1'b0;
            running <= 1'b0;
            done <= 1'b0;
        end else begin
            tp <= 1'b0;
            case (state)
                IDLE: begin
                    if (start_sync[1] && !start_seen) begin
                        state <= SETTLE;
                        result <= 5'b10000;
                        bit_mask <= 5'b10000;
                        timer <= TIMER_WIDTH'(WAIT_CYCLES);
                        pulses <= '0;
                        hits <= '0;
                        running <= 1'b1;
                        done <= 1'b0;
                    end
                end

                // the first wait covers the servo settling after power-up, later ones the dac
                SETTLE: begin
                    if (timer == '0) begin
                        state <= PULSE;
                        timer <= TIMER_WIDTH'(GAP_CYCLES);
                        window_hit <= 1'b0;
                        tp <= 1'b1;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // one hit at most is counted in each test-pulse window
                PULSE: begin
                    if (hit_sync[1])
                        window_hit <= 1'b1;
                    if (timer == '0) begin
                        hits <= hits + COUNT_WIDTH'(window_hit | hit_sync[1]);
                        pulses <= pulses + 1'b1;
                        if (pulses + 1'b1 == COUNT_WIDTH'(N_PULSES)) begin
                            state <= DECIDE;
                        end else begin
                            timer <= TIMER_WIDTH'(GAP_CYCLES);
                            window_hit <= 1'b0;
                            tp <= 1'b1;
                        end
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // keep the bit when the occupancy is at least half
                DECIDE: begin
                    logic keep;
                    keep = 2 * int'(hits) >= N_PULSES;
                    pulses <= '0;
                    hits <= '0;
                    if (bit_mask == 5'b00001) begin
                        result <= keep ? result : result & ~bit_mask;
                        state <= IDLE;
                        running <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        result <= (keep ? result : result & ~bit_mask) | (bit_mask >> 1);
                        bit_mask <= bit_mask >> 1;
                        timer <= TIMER_WIDTH'(GAP_CYCLES);
                        state <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // pin override and rounding
    assign code = force_en ? force_code : result;
    assign rnd = !running;

endmodule
