// ======================================================================
// whirl_bandcal.sv  Binary band search and closed-loop vtune check
// ======================================================================

module whirl_bandcal #(
    // The window is judged at the end of gear. The slow pole of the loop in
    // gear (R1 C1 / 3 = 0.32 us at tt, 0.42 us at ss) has a time constant
    // of 32 to 42 cycles, so C1 has then settled to within 4 to 9 % of its
    // pull-in. The check is kept shorter than the acquisition's gear, so a
    // calibration with two band steps still locks inside 25 us. A check of
    // 32 cycles once left vtune 0.13 V short, with the pump's proportional
    // term holding it past the window's edge.
    parameter int CHECK_CYCLES = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       manual,
    input  logic [3:0] manual_band,
    input  logic       ref_edge,
    input  logic       vt_lo,
    input  logic       vt_hi,
    input  logic       seed_done,
    output logic [3:0] band,
    output logic       loop_closed,
    output logic       realign,
    output logic       seed,
    output logic       vt_steady,
    output logic       done,
    output logic       failed,
    output logic [7:0] count_error
);

    // The follower sinks only 24 uA, so a restore from 1.3 V takes up to
    // 4.23 us to bring vtune within 5 mV of the middle tap with C1 of
    // 200 pF (hold bench, ss). 556 cycles are 1.25 times that with clk_div
    // 5 % above the reference. The search starts 0.76 us after reset,
    // which leaves the room.
    localparam logic [3:0] BAND_RESET     = 4'b1000;
    localparam int         SETTLE_CYCLES  = 4;
    localparam int         RESTORE_CYCLES = 556;
    localparam int         CHECK_STEPS    = 2;
    localparam int         STEADY_SAMPLES = 4;
    localparam int         TIMER_WIDTH    = $clog2((CHECK_CYCLES > RESTORE_CYCLES ?
                                                    CHECK_CYCLES : RESTORE_CYCLES) + 1);

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        ALIGN,
        COUNT,
        DECIDE,
        CHECK_OPEN,
        CHECK_WAIT,
        CHECK_RESTORE,
        PASSED,
        FAILED,
        CHECK_SEED
    } state_t;

    state_t                 state;
    logic [2:0]             step;
    logic [3:0]             trial_bit;
    logic [TIMER_WIDTH-1:0] timer;
    logic [7:0]             edges;
    logic [9:0]             count;
    logic [1:0]             check_steps;
    logic [3:0]             best_band;
    logic [9:0]             best_distance;
    logic [2:0]             low_run;
    logic [2:0]             high_run;

    // ------------------------------------------------------------------
    // Window of each step
    // ------------------------------------------------------------------

    // Toggle edges come every second reference cycle, so a window of
    // 64 reference cycles is 32 edges.
    logic [7:0] window_edges;
    logic [9:0] target;

    always_comb begin
        case (step)
            3'd0, 3'd1: window_edges = 8'd32;
            3'd2:       window_edges = 8'd64;
            default:    window_edges = 8'd128;
        endcase
    end

    assign target = {1'b0, window_edges, 1'b0};

    // Signed error of the finished window
    logic [10:0] error;
    logic        fast;
    logic [9:0]  distance;

    assign error    = {1'b0, count} - {1'b0, target};
    assign fast     = !error[10];
    assign distance = fast ? error[9:0] : 10'(-error);

    // ------------------------------------------------------------------
    // Window flags
    // ------------------------------------------------------------------

    // A flag counts only when it held for the last few samples, because the
    // pump's ripple on vtune can toggle a comparator once a cycle while the
    // loop pulls in.
    logic low_steady;
    logic high_steady;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_run  <= '0;
            high_run <= '0;
        end else begin
            low_run  <= !vt_lo ? '0 : low_run + 3'(low_run != 3'(STEADY_SAMPLES));
            high_run <= !vt_hi ? '0 : high_run + 3'(high_run != 3'(STEADY_SAMPLES));
        end
    end

    assign low_steady  = low_run == 3'(STEADY_SAMPLES);
    assign high_steady = high_run == 3'(STEADY_SAMPLES);
    assign vt_steady   = low_steady || high_steady;

    // ------------------------------------------------------------------
    // Search and check
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            band          <= BAND_RESET;
            step          <= '0;
            trial_bit     <= 4'b1000;
            timer         <= '0;
            edges         <= '0;
            count         <= '0;
            check_steps   <= '0;
            best_band     <= BAND_RESET;
            best_distance <= '1;
            loop_closed   <= 1'b0;
            realign       <= 1'b0;
            count_error   <= '0;
        end else if (abort) begin
            state       <= IDLE;
            band        <= BAND_RESET;
            loop_closed <= 1'b0;
            realign     <= 1'b0;
        end else begin
            realign <= 1'b0;

            case (state)
                IDLE: if (start) begin
                    if (manual) begin
                        band  <= manual_band;
                        state <= PASSED;
                    end else begin
                        band        <= BAND_RESET;
                        trial_bit   <= 4'b1000;
                        step        <= '0;
                        check_steps <= '0;
                        timer       <= '0;
                        state       <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(SETTLE_CYCLES - 1))
                        state <= ALIGN;
                end

                ALIGN: if (ref_edge) begin
                    edges <= '0;
                    count <= '0;
                    state <= COUNT;
                end

                COUNT: begin
                    if (count != '1)
                        count <= count + 10'd1;
                    if (ref_edge) begin
                        edges <= edges + 8'd1;
                        if (edges == window_edges - 8'd1)
                            state <= DECIDE;
                    end
                end

                DECIDE: begin
                    count_error <= error[10:7] == 4'b0000 ? {1'b0, error[6:0]} :
                                   error[10:7] == 4'b1111 ? {1'b1, error[6:0]} :
                                   error[10] ? 8'h80 : 8'h7f;
                    timer <= '0;
                    state <= SETTLE;

                    if (step < 3'd3) begin
                        // A higher code lowers the frequency, so a fast
                        // count keeps the trial bit
                        band <= (fast ? band : band & ~trial_bit) | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        step <= step + 3'd1;
                    end else if (step == 3'd3) begin
                        best_band     <= band;
                        best_distance <= distance;
                        step          <= 3'd4;
                        if (!fast)
                            band <= band & ~trial_bit;
                        else if (band != 4'b1111)
                            band <= band + 4'd1;
                        else
                            state <= CHECK_OPEN;
                    end else begin
                        // Neighbour compare, ties to the code counted first
                        if (distance >= best_distance)
                            band <= best_band;
                        state <= CHECK_OPEN;
                    end
                end

                // Closed-loop vtune check
                CHECK_OPEN: begin
                    loop_closed <= 1'b1;
                    realign     <= 1'b1;
                    timer       <= '0;
                    state       <= CHECK_WAIT;
                end

                CHECK_WAIT: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(CHECK_CYCLES - 1)) begin
                        timer <= '0;
                        if (!low_steady && !high_steady) begin
                            state <= CHECK_SEED;
                        end else if ((high_steady && band == 4'b0000) ||
                                     (!high_steady && band == 4'b1111)) begin
                            loop_closed <= 1'b0;
                            state       <= FAILED;
                        end else if (check_steps == 2'(CHECK_STEPS)) begin
                            state <= CHECK_SEED;
                        end else begin
                            // vtune high asks for a faster band, a lower code
                            band        <= high_steady ? band - 4'd1 : band + 4'd1;
                            check_steps <= check_steps + 2'd1;
                            loop_closed <= 1'b0;
                            state       <= CHECK_RESTORE;
                        end
                    end
                end

                CHECK_RESTORE: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(RESTORE_CYCLES - 1))
                        state <= CHECK_OPEN;
                end

                // The tracking's approximation of the lock point, with the
                // loop still closed, seeds the committed code, so a loss of
                // reference before the first tracking commit holds the lock
                // point rather than the middle tap.
                CHECK_SEED: if (seed_done)
                    state <= PASSED;

                PASSED, FAILED: ;

                default: state <= IDLE;
            endcase
        end
    end

    assign done   = state == PASSED;
    assign failed = state == FAILED;
    assign seed   = state == CHECK_SEED;

endmodule
