// ======================================================================
// whirl_ctrl.sv  WHIRL controller top level
// ======================================================================

module whirl_ctrl #(
    parameter int GEAR_CYCLES   = 130,
    parameter int CHECK_CYCLES  = 100,
    parameter int ICP_STEP_UP   = 36,
    parameter int ICP_STEP_DOWN = 32
) (
    input  logic       clk_div,
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       en,
    input  logic       stby,
    input  logic       wide,
    input  logic       vt_lo,
    input  logic       vt_hi,
    input  logic       vt_above,

    input  logic       pclk,
    input  logic       presetn,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    output logic [3:0] band,
    output logic [1:0] itail,
    output logic [1:0] icp,
    output logic [5:0] vt_code,
    output logic       gear,
    output logic       cp_en,
    output logic       preset,
    output logic       vco_en,
    output logic       div_sync,
    output logic       gate_en,
    output logic       lock,
    output logic       tail_fast
);

    // ------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------

    logic       ctrl_enable;
    logic       ctrl_standby;
    logic       recal_request;
    logic       recal_ack;
    logic       ctrl_manual;
    logic [1:0] ctrl_icp;
    logic [1:0] ctrl_itail;
    logic [3:0] band_manual;
    logic       pump_step;
    logic       timeout_recal;

    logic       lock_lost_toggle;
    logic       timeout_toggle;
    logic       ref_lost;
    logic       calibrated;
    logic       failed;
    logic       vt_out;
    logic       standby_flop;
    logic [7:0] count_error;
    logic [5:0] committed;
    logic       valid;

    whirl_regs registers (
        .pclk             (pclk),
        .presetn          (presetn),
        .psel             (psel),
        .penable          (penable),
        .pwrite           (pwrite),
        .paddr            (paddr),
        .pwdata           (pwdata),
        .prdata           (prdata),
        .pready           (pready),
        .ctrl_enable      (ctrl_enable),
        .ctrl_standby     (ctrl_standby),
        .recal_request    (recal_request),
        .ctrl_manual      (ctrl_manual),
        .ctrl_icp         (ctrl_icp),
        .ctrl_itail       (ctrl_itail),
        .band_manual      (band_manual),
        .pump_step        (pump_step),
        .timeout_recal    (timeout_recal),
        .recal_ack        (recal_ack),
        .locked           (lock),
        .lock_lost_toggle (lock_lost_toggle),
        .timeout_toggle   (timeout_toggle),
        .ref_lost         (ref_lost),
        .calibrated       (calibrated),
        .failed           (failed),
        .vt_out           (vt_out),
        .output_on        (gate_en),
        .standby          (standby_flop),
        .band_cal         (band),
        .count_error      (count_error),
        .vtune_code       (committed),
        .vtune_valid      (valid),
        .icp_used         (icp)
    );

    // ------------------------------------------------------------------
    // Reset, cold start and standby flip-flop
    // ------------------------------------------------------------------

    logic rst_sync_n;

    whirl_sync #(.WIDTH(1)) reset_synchroniser (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (rst_sync_n)
    );

    // Both flops act asynchronously, because clk_div is stopped while the
    // VCO is in standby and only these requests can start it again.
    logic enabled;
    logic cold_set_n;
    logic standby_clear_n;
    logic cold;
    logic cold_clear;
    logic standby_set;

    assign enabled         = en && ctrl_enable;
    assign cold_set_n      = enabled && rst_n;
    assign standby_clear_n = rst_n && (stby || ctrl_standby || !enabled);

    always_ff @(posedge clk_div or negedge cold_set_n) begin
        if (!cold_set_n)     cold <= 1'b1;
        else if (cold_clear) cold <= 1'b0;
    end

    always_ff @(posedge clk_div or negedge standby_clear_n) begin
        if (!standby_clear_n) standby_flop <= 1'b0;
        else                  standby_flop <= standby_flop || standby_set;
    end

    assign vco_en = !standby_flop;

    // The tail source's filter resistor is shorted from reset, or en low,
    // until the amplitude wait ends, so the tail reaches its current within
    // the wait. It is set with the cold-start flop.
    logic amplitude_done;

    always_ff @(posedge clk_div or negedge cold_set_n) begin
        if (!cold_set_n)         tail_fast <= 1'b1;
        else if (amplitude_done) tail_fast <= 1'b0;
    end

    // ------------------------------------------------------------------
    // Inputs into clk_div
    // ------------------------------------------------------------------

    // The loop flags each get their own synchroniser, straight on the port
    logic       wide_sync;
    logic       vt_lo_sync;
    logic       vt_hi_sync;
    logic       vt_above_sync;

    whirl_sync #(.WIDTH(1)) wide_synchroniser (
        .clk (clk_div), .rst_n (rst_sync_n), .d (wide), .q (wide_sync));
    whirl_sync #(.WIDTH(1)) vt_lo_synchroniser (
        .clk (clk_div), .rst_n (rst_sync_n), .d (vt_lo), .q (vt_lo_sync));
    whirl_sync #(.WIDTH(1)) vt_hi_synchroniser (
        .clk (clk_div), .rst_n (rst_sync_n), .d (vt_hi), .q (vt_hi_sync));
    whirl_sync #(.WIDTH(1)) vt_above_synchroniser (
        .clk (clk_div), .rst_n (rst_sync_n), .d (vt_above), .q (vt_above_sync));

    // Requests and register fields
    localparam int FIELD_WIDTH = 17;

    logic [FIELD_WIDTH-1:0] fields_raw;
    logic [FIELD_WIDTH-1:0] fields_sync;

    logic       stby_sync;
    logic       en_sync;
    logic       cold_sync;
    logic       ctrl_enable_sync;
    logic       ctrl_standby_sync;
    logic       recal_request_sync;
    logic       ctrl_manual_sync;
    logic [3:0] band_manual_sync;
    logic [1:0] icp_base;
    logic       pump_step_sync;
    logic       timeout_recal_sync;

    assign fields_raw = {timeout_recal, pump_step, band_manual, ctrl_itail, ctrl_icp, ctrl_manual,
                         recal_request, ctrl_standby, ctrl_enable, cold, en, stby};

    whirl_sync #(
        .WIDTH       (FIELD_WIDTH),
        .RESET_VALUE ({1'b0, 1'b1, 4'b1000, 2'b01, 2'b01, 1'b0, 1'b0,
                       1'b0, 1'b1, 1'b1, 1'b1, 1'b0})
    ) field_synchroniser (
        .clk   (clk_div),
        .rst_n (rst_sync_n),
        .d     (fields_raw),
        .q     (fields_sync)
    );

    assign {timeout_recal_sync, pump_step_sync, band_manual_sync, itail, icp_base,
            ctrl_manual_sync, recal_request_sync, ctrl_standby_sync, ctrl_enable_sync,
            cold_sync, en_sync, stby_sync} = fields_sync;

    // Recalibration: the acknowledge follows the request, and only a rising
    // request starts a search, so a request dropped by a bus reset is not one
    logic sleep_request;
    logic recal;

    assign sleep_request = stby_sync || ctrl_standby_sync || !en_sync || !ctrl_enable_sync;
    assign recal         = recal_request_sync && !recal_ack;

    always_ff @(posedge clk_div or negedge rst_sync_n) begin
        if (!rst_sync_n) recal_ack <= 1'b0;
        else             recal_ack <= recal_request_sync;
    end

    // ------------------------------------------------------------------
    // Reference monitor
    // ------------------------------------------------------------------

    logic refmon_restart;
    logic ref_edge;
    logic ref_clean;
    logic ref_present;

    whirl_refmon reference_monitor (
        .ref_clk     (\ref ),
        .ref_rst_n   (rst_n),
        .clk         (clk_div),
        .rst_n       (rst_sync_n),
        .restart     (refmon_restart),
        .ref_edge    (ref_edge),
        .ref_clean   (ref_clean),
        .ref_present (ref_present),
        .ref_lost    (ref_lost)
    );

    // ------------------------------------------------------------------
    // Band calibration
    // ------------------------------------------------------------------

    logic cal_start;
    logic cal_abort;
    logic cal_loop_closed;
    logic cal_realign;
    logic cal_done;
    logic cal_failed;
    logic cal_seed;
    logic cal_vt_steady;
    logic hold_done;

    whirl_bandcal #(.CHECK_CYCLES(CHECK_CYCLES)) band_calibration (
        .clk         (clk_div),
        .rst_n       (rst_sync_n),
        .start       (cal_start),
        .abort       (cal_abort),
        .manual      (ctrl_manual_sync),
        .manual_band (band_manual_sync),
        .ref_edge    (ref_edge),
        .vt_lo       (vt_lo_sync),
        .vt_hi       (vt_hi_sync),
        .seed_done   (hold_done),
        .band        (band),
        .loop_closed (cal_loop_closed),
        .realign     (cal_realign),
        .seed        (cal_seed),
        .vt_steady   (cal_vt_steady),
        .done        (cal_done),
        .failed      (cal_failed),
        .count_error (count_error)
    );

    // ------------------------------------------------------------------
    // Lock detector
    // ------------------------------------------------------------------

    logic lockdet_enable;
    logic lock_detected;
    logic lock_lost;

    whirl_lockdet lock_detector (
        .clk       (clk_div),
        .rst_n     (rst_sync_n),
        .enable    (lockdet_enable),
        .wide      (wide_sync),
        .lock      (lock_detected),
        .lock_lost (lock_lost)
    );

    always_ff @(posedge clk_div or negedge rst_sync_n) begin
        if (!rst_sync_n)    lock_lost_toggle <= 1'b0;
        else if (lock_lost) lock_lost_toggle <= !lock_lost_toggle;
    end

    // Flagged whenever the loop is closed outside calibration, in lock or
    // not. The flags must hold for the check's 4 samples, because the pump's
    // ripple can trip a window comparator once a cycle during a pull-in.
    assign vt_out = lockdet_enable && cal_vt_steady;

    logic timeout_event;

    always_ff @(posedge clk_div or negedge rst_sync_n) begin
        if (!rst_sync_n)        timeout_toggle <= 1'b0;
        else if (timeout_event) timeout_toggle <= !timeout_toggle;
    end

    // ------------------------------------------------------------------
    // Tune-voltage tracking
    // ------------------------------------------------------------------

    logic mode_track;
    logic mode_hold;
    logic track_clear;

    whirl_track tracking (
        .clk        (clk_div),
        .rst_n      (rst_sync_n),
        .mode_track (mode_track),
        .mode_hold  (mode_hold || cal_seed),
        .clear      (track_clear),
        .band       (band),
        .ref_clean  (ref_clean),
        .wide       (wide_sync),
        .vt_above   (vt_above_sync),
        .vt_code    (vt_code),
        .committed  (committed),
        .valid      (valid),
        .hold_done  (hold_done)
    );

    // ------------------------------------------------------------------
    // Pump current step
    // ------------------------------------------------------------------

    // The pump steps up to code 00 while the committed tap is high, where
    // the varactor's gain falls. The step moves only while
    // locked and out of gear, so calibration and every acquisition run at
    // the state they started with, and the hysteresis keeps a dithering
    // tap from toggling it.
    logic       icp_stepped;
    logic       step_allowed;
    logic [1:0] icp_raised;

    // The pump runs at code 01 and steps to code 00, whatever CTRL.icp
    // holds: with four times the current, every other base code takes the
    // loop bandwidth past 4 MHz at ff, and its step past 1.5 dB of peaking
    // at ss (the model's linear loop at every window point).
    logic [1:0] icp_limited;

    assign step_allowed = mode_track && !gear && valid;
    assign icp_limited  = (icp_base == 2'b01) ? icp_base : 2'b01;
    assign icp_raised   = 2'b00;

    always_ff @(posedge clk_div or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            icp_stepped <= 1'b0;
            icp         <= 2'b01;
        end else begin
            if (!valid || !pump_step_sync)
                icp_stepped <= 1'b0;
            else if (step_allowed && committed >= 6'(ICP_STEP_UP))
                icp_stepped <= 1'b1;
            else if (step_allowed && committed <= 6'(ICP_STEP_DOWN))
                icp_stepped <= 1'b0;
            icp <= icp_stepped ? icp_raised : icp_limited;
        end
    end

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------

    whirl_seq #(.GEAR_CYCLES(GEAR_CYCLES)) sequencer (
        .clk             (clk_div),
        .rst_n           (rst_sync_n),
        .sleep_request   (sleep_request),
        .cold            (cold_sync),
        .recal           (recal),
        .timeout_recal   (timeout_recal_sync),
        .standby_flop    (standby_flop),
        .ref_clean       (ref_clean),
        .ref_present     (ref_present),
        .ref_lost        (ref_lost),
        .ref_edge        (ref_edge),
        .cal_done        (cal_done),
        .cal_failed      (cal_failed),
        .cal_loop_closed (cal_loop_closed),
        .cal_realign     (cal_realign),
        .lock_in         (lock_detected),
        .track_valid     (valid),
        .hold_done       (hold_done),
        .cal_start       (cal_start),
        .cal_abort       (cal_abort),
        .refmon_restart  (refmon_restart),
        .lockdet_enable  (lockdet_enable),
        .mode_track      (mode_track),
        .mode_hold       (mode_hold),
        .track_clear     (track_clear),
        .cold_clear      (cold_clear),
        .standby_set     (standby_set),
        .amplitude_done  (amplitude_done),
        .timeout_event   (timeout_event),
        .gate_en         (gate_en),
        .cp_en           (cp_en),
        .preset          (preset),
        .gear            (gear),
        .div_sync        (div_sync),
        .lock            (lock),
        .calibrated      (calibrated),
        .failed          (failed)
    );

endmodule
