// ======================================================================
// whirl_seq.sv  Start-up, standby and reference-loss sequencer
// ======================================================================

module whirl_seq #(
    parameter int GEAR_CYCLES = 130
) (
    input  logic clk,
    input  logic rst_n,

    // Requests
    input  logic sleep_request,
    input  logic cold,
    input  logic recal,
    input  logic timeout_recal,
    input  logic standby_flop,

    // Reference monitor
    input  logic ref_clean,
    input  logic ref_present,
    input  logic ref_lost,
    input  logic ref_edge,

    // Band calibration
    input  logic cal_done,
    input  logic cal_failed,
    input  logic cal_loop_closed,
    input  logic cal_realign,

    // Lock and tracking
    input  logic lock_in,
    input  logic track_valid,
    input  logic hold_done,

    output logic cal_start,
    output logic cal_abort,
    output logic refmon_restart,
    output logic lockdet_enable,
    output logic mode_track,
    output logic mode_hold,
    output logic track_clear,
    output logic cold_clear,
    output logic standby_set,
    output logic amplitude_done,
    output logic timeout_event,

    output logic gate_en,
    output logic cp_en,
    output logic preset,
    output logic gear,
    output logic div_sync,
    output logic lock,
    output logic calibrated,
    output logic failed
);

    // The search counts with vtune held by the preset, so START waits for
    // the preset of the middle tap from 0 V as well as for the amplitude.
    // A preset from 0 V into C1 of 200 pF takes up to 0.510 us (hold bench,
    // tap 63 at ss), and 68 cycles leave a quarter of margin with clk_div
    // 5 % above the reference, so the preset sets the wait.
    localparam int AMPLITUDE_CYCLES = 64;
    localparam int PRESET_CYCLES    = 68;
    localparam int START_CYCLES     = PRESET_CYCLES > AMPLITUDE_CYCLES ?
                                      PRESET_CYCLES : AMPLITUDE_CYCLES;
    localparam int GATE_CYCLES      = 2;
    localparam int EXIT_CYCLES      = 8;
    localparam int FLUSH_CYCLES     = 3;
    localparam int GEAR_WIDTH       = $clog2(GEAR_CYCLES + 1);
    localparam int TIMER_WIDTH      = $clog2(START_CYCLES + 1);

    // Acquisition time-out. The slowest acquisition that ends in lock in
    // the logic bench takes 115 reference cycles (a 9 ns phase step in lock,
    // on the model at tt), about 150 with the bandwidth of ss. The count
    // leaves 3.4 times that, and 3.1 times with clk_div 10 % fast.
    localparam int ACQUIRE_CYCLES   = 512;
    localparam int ACQUIRE_WIDTH    = $clog2(ACQUIRE_CYCLES + 1);

    typedef enum logic [3:0] {
        START,
        CAL,
        REALIGN,
        ACQUIRE,
        LOCKED,
        NOREF,
        ENTRY,
        CLOSE,
        STOP,
        STANDBY,
        EXIT_WAIT,
        FAIL
    } state_t;

    state_t                   state;
    logic [TIMER_WIDTH-1:0]   timer;
    logic                     loop_closed;
    logic                     hold_needed;
    logic                     toggled;
    logic                     recal_pending;
    logic [GEAR_WIDTH-1:0]    gear_count;
    logic [ACQUIRE_WIDTH-1:0] acquire_count;

    // ------------------------------------------------------------------
    // Requests seen by every running state
    // ------------------------------------------------------------------

    logic request;
    logic recal_now;
    logic acquire_expired;

    assign request         = sleep_request || cold;
    assign recal_now       = recal || recal_pending;
    assign acquire_expired = acquire_count == ACQUIRE_WIDTH'(ACQUIRE_CYCLES);

    // ------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= START;
            timer         <= '0;
            loop_closed   <= 1'b0;
            hold_needed   <= 1'b0;
            toggled       <= 1'b0;
            recal_pending <= 1'b0;
            calibrated    <= 1'b0;
            failed        <= 1'b0;
        end else begin
            if (recal)
                recal_pending <= 1'b1;

            case (state)
                START: begin
                    calibrated    <= 1'b0;
                    failed        <= 1'b0;
                    loop_closed   <= 1'b0;
                    recal_pending <= 1'b0;
                    if (timer != TIMER_WIDTH'(START_CYCLES))
                        timer <= timer + TIMER_WIDTH'(1);
                    if (sleep_request) begin
                        timer <= '0;
                        state <= ENTRY;
                    end else if (timer == TIMER_WIDTH'(START_CYCLES) && ref_present && !cold) begin
                        state <= CAL;
                    end
                end

                CAL: begin
                    loop_closed <= cal_loop_closed;
                    if (request) begin
                        timer <= '0;
                        state <= ENTRY;
                    end else if (recal_now || !ref_clean) begin
                        timer <= '0;
                        state <= START;
                    end else if (cal_failed) begin
                        failed      <= 1'b1;
                        loop_closed <= 1'b0;
                        state       <= FAIL;
                    end else if (cal_done) begin
                        calibrated <= 1'b1;
                        if (cal_loop_closed) state <= ACQUIRE;
                        else                 state <= REALIGN;
                    end
                end

                REALIGN: begin
                    loop_closed <= 1'b1;
                    state       <= ACQUIRE;
                end

                ACQUIRE, LOCKED: begin
                    if (request) begin
                        timer <= '0;
                        state <= ENTRY;
                    end else if (recal_now) begin
                        timer <= '0;
                        state <= START;
                    end else if (ref_lost) begin
                        loop_closed <= 1'b0;
                        state       <= NOREF;
                    end else if (state == ACQUIRE && acquire_expired && timeout_recal) begin
                        timer <= '0;
                        state <= START;
                    end else if (state == ACQUIRE && lock_in) begin
                        state <= LOCKED;
                    end else if (state == LOCKED && !lock_in) begin
                        state <= ACQUIRE;
                    end
                end

                NOREF: begin
                    if (request) begin
                        timer <= '0;
                        state <= ENTRY;
                    end else if (recal_now) begin
                        timer <= '0;
                        state <= START;
                    end else if (ref_present) begin
                        state <= REALIGN;
                    end
                end

                // Standby entry: gate first, then the hold, then the VCO
                ENTRY: begin
                    if (timer == '0)
                        hold_needed <= loop_closed && calibrated && !track_valid;
                    if (timer != TIMER_WIDTH'(GATE_CYCLES))
                        timer <= timer + TIMER_WIDTH'(1);
                    if (timer == TIMER_WIDTH'(GATE_CYCLES) && (!hold_needed || hold_done)) begin
                        hold_needed <= 1'b0;
                        loop_closed <= 1'b0;
                        timer       <= '0;
                        state       <= CLOSE;
                    end
                end

                CLOSE: begin
                    timer <= timer + TIMER_WIDTH'(1);
                    if (timer == TIMER_WIDTH'(1))
                        state <= STOP;
                end

                STOP: state <= STANDBY;

                STANDBY: if (!standby_flop) begin
                    timer   <= '0;
                    toggled <= 1'b0;
                    state   <= EXIT_WAIT;
                end

                // The synchronisers still hold what they saw before the
                // clock stopped, so the first cycles of the wait are ignored.
                EXIT_WAIT: begin
                    timer <= timer + TIMER_WIDTH'(1);
                    if (timer >= TIMER_WIDTH'(FLUSH_CYCLES) && ref_edge)
                        toggled <= 1'b1;
                    if (timer >= TIMER_WIDTH'(FLUSH_CYCLES - 1) && sleep_request) begin
                        timer <= '0;
                        state <= ENTRY;
                    end else if (timer == TIMER_WIDTH'(EXIT_CYCLES - 1)) begin
                        timer <= '0;
                        // A failed calibration is held until a recalibration,
                        // a cold start or a reset
                        if (cold || recal_now)
                            state <= START;
                        else if (failed)
                            state <= FAIL;
                        else if (!calibrated)
                            state <= START;
                        else if (toggled || ref_edge)
                            state <= REALIGN;
                        else
                            state <= NOREF;
                    end
                end

                FAIL: begin
                    if (request) begin
                        timer <= '0;
                        state <= ENTRY;
                    end else if (recal_now) begin
                        timer <= '0;
                        state <= START;
                    end
                end

                default: state <= START;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Controls of the other modules
    // ------------------------------------------------------------------

    assign cal_start      = state == START && timer == TIMER_WIDTH'(START_CYCLES) &&
                            ref_present && !cold && !sleep_request;
    assign cal_abort      = (state == START && !cal_start) || (state == CAL && (request || recal_now || !ref_clean));
    assign track_clear    = state == START;
    assign cold_clear     = state == START;
    assign lockdet_enable = state == ACQUIRE || state == LOCKED;
    assign mode_track     = state == LOCKED;
    assign mode_hold      = state == ENTRY && hold_needed && timer != '0;
    assign standby_set    = state == STOP;
    assign amplitude_done = state == START && timer >= TIMER_WIDTH'(AMPLITUDE_CYCLES);
    assign refmon_restart = state == EXIT_WAIT && timer == TIMER_WIDTH'(EXIT_CYCLES - 1);

    // ------------------------------------------------------------------
    // Registered analog controls
    // ------------------------------------------------------------------

    logic closed_now;
    logic realign_now;

    assign closed_now  = state == CAL ? cal_loop_closed :
                         state == REALIGN || state == ACQUIRE || state == LOCKED ||
                         ((state == ENTRY) && loop_closed);
    assign realign_now = state == REALIGN || (state == CAL && cal_realign);

    // The pump stays off while div_sync is high and until the divided edge
    // after it, so the UP pulse that the releasing reference edge may set
    // before the PFD clear resets it never reaches vtune. The preset opens
    // and gear starts with div_sync as before.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_en       <= 1'b0;
            cp_en         <= 1'b0;
            preset        <= 1'b1;
            gear          <= 1'b0;
            div_sync      <= 1'b0;
            lock          <= 1'b0;
            gear_count    <= '0;
            acquire_count <= '0;
            timeout_event <= 1'b0;
        end else begin
            gate_en  <= state == LOCKED && lock_in && !request;
            cp_en    <= closed_now && !realign_now && !div_sync;
            preset   <= !closed_now;
            div_sync <= realign_now;
            lock     <= state == LOCKED && lock_in;

            if (realign_now)
                gear_count <= GEAR_WIDTH'(GEAR_CYCLES);
            else if (gear_count != '0)
                gear_count <= gear_count - 1'b1;
            gear <= closed_now && (realign_now || gear_count > GEAR_WIDTH'(1));

            // Each stay in ACQUIRE is counted from its start
            if (state != ACQUIRE)
                acquire_count <= '0;
            else if (!acquire_expired)
                acquire_count <= acquire_count + 1'b1;
            timeout_event <= state == ACQUIRE && acquire_count == ACQUIRE_WIDTH'(ACQUIRE_CYCLES - 1);
        end
    end

endmodule
