// ======================================================================
// whirl_track.sv  Tune-voltage tracking for the whirl_vtdac hold
// ======================================================================

module whirl_track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode_track,
    input  logic       mode_hold,
    input  logic       clear,
    input  logic [3:0] band,
    input  logic       ref_clean,
    input  logic       wide,
    input  logic       vt_above,
    output logic [5:0] vt_code,
    output logic [5:0] committed,
    output logic       valid,
    output logic       hold_done
);

    localparam logic [5:0] CODE_RESET     = 6'd32;
    localparam int         SETTLE_CYCLES  = 8;
    localparam int         INTERVAL       = 16;
    localparam int         CONFIRM_CYCLES = 8;

    typedef enum logic [2:0] {
        IDLE,
        APPROX,
        RUN,
        DONE
    } state_t;

    state_t     state;
    logic       in_hold;
    logic [2:0] bit_index;
    logic [2:0] settle;
    logic [5:0] result;
    logic [3:0] interval;
    logic       unclean;
    logic       pending;
    logic [5:0] pending_code;
    logic       candidate;
    logic [5:0] candidate_code;
    logic [2:0] confirm;
    logic [3:0] band_last;

    // ------------------------------------------------------------------
    // Conditions
    // ------------------------------------------------------------------

    // Wide is ignored for the hold approximation, because the loop may
    // still be settling when standby is requested before lock.
    logic clean_now;
    logic mode_now;
    logic band_changed;
    logic tick;
    logic [5:0] step_code;
    logic [5:0] held_code;

    assign clean_now    = ref_clean && (in_hold || !wide);
    assign mode_now     = in_hold ? mode_hold : mode_track;
    assign band_changed = band != band_last;
    assign tick         = interval == 4'(INTERVAL - 1);
    assign held_code    = valid ? committed : CODE_RESET;

    always_comb begin
        if (vt_above)
            step_code = vt_code == 6'd63 ? vt_code : vt_code + 6'd1;
        else
            step_code = vt_code == 6'd0 ? vt_code : vt_code - 6'd1;
    end

    // ------------------------------------------------------------------
    // Approximation, stepping and commit
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            in_hold        <= 1'b0;
            bit_index      <= '0;
            settle         <= '0;
            result         <= '0;
            interval       <= '0;
            unclean        <= 1'b0;
            pending        <= 1'b0;
            pending_code   <= CODE_RESET;
            candidate      <= 1'b0;
            candidate_code <= CODE_RESET;
            confirm        <= '0;
            band_last      <= 4'b1000;
            vt_code        <= CODE_RESET;
            committed      <= CODE_RESET;
            valid          <= 1'b0;
        end else begin
            band_last <= band;

            if (clear || band_changed) begin
                valid     <= 1'b0;
                committed <= CODE_RESET;
                pending   <= 1'b0;
                candidate <= 1'b0;
                vt_code   <= CODE_RESET;
                state     <= IDLE;
            end else if (state != IDLE && !mode_now) begin
                pending   <= 1'b0;
                candidate <= 1'b0;
                vt_code   <= held_code;
                state     <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        vt_code <= held_code;
                        if (mode_hold || mode_track) begin
                            in_hold   <= mode_hold;
                            bit_index <= 3'd5;
                            settle    <= '0;
                            result    <= '0;
                            unclean   <= 1'b0;
                            vt_code   <= 6'b100000;
                            state     <= APPROX;
                        end
                    end

                    APPROX: begin
                        if (!clean_now)
                            unclean <= 1'b1;
                        settle <= settle + 3'd1;
                        if (settle == 3'(SETTLE_CYCLES - 1)) begin
                            settle <= '0;
                            if (vt_above)
                                result[bit_index] <= 1'b1;
                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                vt_code   <= (result | (vt_above ? 6'(1) << bit_index : 6'd0))
                                             | 6'(6'(1) << (bit_index - 3'd1));
                            end else begin
                                vt_code      <= result | (vt_above ? 6'd1 : 6'd0);
                                pending_code <= result | (vt_above ? 6'd1 : 6'd0);
                                interval     <= '0;
                                if (in_hold) begin
                                    candidate      <= !unclean && clean_now;
                                    candidate_code <= result | (vt_above ? 6'd1 : 6'd0);
                                    confirm        <= '0;
                                    pending        <= 1'b0;
                                end else begin
                                    pending <= 1'b1;
                                end
                                state <= RUN;
                            end
                        end
                    end

                    RUN: begin
                        interval <= interval + 4'd1;
                        if (!clean_now)
                            unclean <= 1'b1;

                        // A confirmed step waits a few cycles more, so that
                        // a reference stopping just before the tick is seen
                        // through the toggle synchroniser first.
                        if (candidate) begin
                            if (!clean_now) begin
                                candidate <= 1'b0;
                            end else if (confirm == 3'(CONFIRM_CYCLES - 1)) begin
                                committed <= candidate_code;
                                valid     <= 1'b1;
                                candidate <= 1'b0;
                            end else begin
                                confirm <= confirm + 3'd1;
                            end
                        end

                        if (in_hold) begin
                            if (!candidate || !clean_now)
                                state <= DONE;
                        end else if (tick) begin
                            unclean <= 1'b0;
                            pending <= 1'b0;
                            if (!unclean && clean_now) begin
                                if (pending) begin
                                    candidate      <= 1'b1;
                                    candidate_code <= pending_code;
                                    confirm        <= '0;
                                end
                                pending      <= 1'b1;
                                pending_code <= step_code < vt_code ? step_code : vt_code;
                                vt_code      <= step_code;
                            end else if (valid) begin
                                vt_code <= held_code;
                            end else begin
                                // Approximation spoilt, run it again
                                vt_code <= held_code;
                                state   <= IDLE;
                            end
                        end
                    end

                    DONE: vt_code <= held_code;

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign hold_done = state == DONE;

endmodule
