// ======================================================================
// whirl_regs.sv  APB3 register block in the pclk domain
// ======================================================================

module whirl_regs (
    input  logic       pclk,
    input  logic       presetn,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,

    // Fields towards the controller, still in the pclk domain
    output logic       ctrl_enable,
    output logic       ctrl_standby,
    output logic       recal_request,
    output logic       ctrl_manual,
    output logic [1:0] ctrl_icp,
    output logic [1:0] ctrl_itail,
    output logic [3:0] band_manual,
    output logic       pump_step,
    output logic       timeout_recal,

    // Status from the clk_div domain
    input  logic       recal_ack,
    input  logic       locked,
    input  logic       lock_lost_toggle,
    input  logic       timeout_toggle,
    input  logic       ref_lost,
    input  logic       calibrated,
    input  logic       failed,
    input  logic       vt_out,
    input  logic       output_on,
    input  logic       standby,
    input  logic [3:0] band_cal,
    input  logic [7:0] count_error,
    input  logic [5:0] vtune_code,
    input  logic       vtune_valid,
    input  logic [1:0] icp_used
);

    // ------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------

    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_BAND    = 4'h1;
    localparam logic [3:0] ADDR_STATUS  = 4'h2;
    localparam logic [3:0] ADDR_COUNT   = 4'h3;
    localparam logic [3:0] ADDR_VTUNE   = 4'h4;
    localparam logic [3:0] ADDR_PUMP    = 4'h5;
    localparam logic [3:0] ADDR_TIMEOUT = 4'h6;

    localparam int STATUS_WIDTH = 30;

    // ------------------------------------------------------------------
    // Status crossing
    // ------------------------------------------------------------------

    logic [STATUS_WIDTH-1:0] status_raw;
    logic [STATUS_WIDTH-1:0] status_sync;
    logic [STATUS_WIDTH-1:0] status_last;
    logic [STATUS_WIDTH-1:0] status;

    assign status_raw = {timeout_toggle, icp_used, vtune_valid, vtune_code, count_error, band_cal,
                         standby, output_on, vt_out, failed, calibrated,
                         ref_lost, lock_lost_toggle, locked};

    whirl_sync #(.WIDTH(STATUS_WIDTH)) status_synchroniser (
        .clk   (pclk),
        .rst_n (presetn),
        .d     (status_raw),
        .q     (status_sync)
    );

    // A word is taken only when two samples agree, so a bus caught while
    // it changes is never read as a mix of old and new bits.
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            status_last <= '0;
            status      <= '0;
        end else begin
            status_last <= status_sync;
            if (status_sync == status_last)
                status <= status_sync;
        end
    end

    logic       status_locked;
    logic       status_lost_toggle;
    logic       status_ref_lost;
    logic       status_calibrated;
    logic       status_failed;
    logic       status_vt_out;
    logic       status_output_on;
    logic       status_standby;
    logic [3:0] status_band;
    logic [7:0] status_count;
    logic [5:0] status_vtune;
    logic       status_valid;
    logic [1:0] status_icp;
    logic       status_timeout_toggle;

    assign {status_timeout_toggle, status_icp, status_valid, status_vtune, status_count, status_band,
            status_standby, status_output_on, status_vt_out, status_failed,
            status_calibrated, status_ref_lost, status_lost_toggle,
            status_locked} = status;

    // ------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------

    logic write;
    logic read_setup;
    logic lost_toggle_last;
    logic lock_lost_sticky;
    logic vt_out_sticky;
    logic timeout_toggle_last;
    logic timeout_sticky;
    logic recal_wanted;
    logic recal_ack_sync;
    logic primed;

    // The acknowledge has its own synchroniser, because the request must
    // see it return low before it can be raised again.
    whirl_sync #(.WIDTH(1)) acknowledge_synchroniser (
        .clk   (pclk),
        .rst_n (presetn),
        .d     (recal_ack),
        .q     (recal_ack_sync)
    );

    assign write      = psel && penable && pwrite;
    assign read_setup = psel && !penable && !pwrite;
    assign pready     = 1'b1;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ctrl_enable      <= 1'b1;
            ctrl_standby     <= 1'b0;
            recal_request    <= 1'b0;
            recal_wanted     <= 1'b0;
            ctrl_manual      <= 1'b0;
            ctrl_icp         <= 2'b01;
            ctrl_itail       <= 2'b01;
            band_manual      <= 4'b1000;
            pump_step        <= 1'b1;
            timeout_recal    <= 1'b0;
            lost_toggle_last    <= 1'b0;
            lock_lost_sticky    <= 1'b0;
            vt_out_sticky       <= 1'b0;
            timeout_toggle_last <= 1'b0;
            timeout_sticky      <= 1'b0;
            primed              <= 1'b0;
        end else begin
            // The toggles' last values are loaded with the first status word
            // taken after a bus reset, so a bus reset alone never looks like
            // an event.
            primed <= primed || status_sync == status_last;
            if (primed) begin
                lost_toggle_last    <= status_lost_toggle;
                timeout_toggle_last <= status_timeout_toggle;
            end else begin
                lost_toggle_last    <= status_sync[1];
                timeout_toggle_last <= status_sync[STATUS_WIDTH-1];
            end

            // Sticky flags, cleared by writing 1
            if (primed && status_lost_toggle != lost_toggle_last)
                lock_lost_sticky <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[1])
                lock_lost_sticky <= 1'b0;

            if (status_vt_out)
                vt_out_sticky <= 1'b1;
            else if (write && paddr == ADDR_STATUS && pwdata[5])
                vt_out_sticky <= 1'b0;

            if (primed && status_timeout_toggle != timeout_toggle_last)
                timeout_sticky <= 1'b1;
            else if (write && paddr == ADDR_TIMEOUT && pwdata[4])
                timeout_sticky <= 1'b0;

            if (write && paddr == ADDR_CTRL) begin
                ctrl_enable  <= pwdata[0];
                ctrl_standby <= pwdata[1];
                ctrl_manual  <= pwdata[3];
                ctrl_icp     <= pwdata[5:4];
                ctrl_itail   <= pwdata[7:6];
            end

            // Recalibration request and acknowledge. A bus reset drops the
            // request without a rising edge, so it never restarts the loop,
            // and a write that comes while the acknowledge is still high
            // waits for it to fall.
            if (recal_request && recal_ack_sync) begin
                recal_request <= 1'b0;
            end else if (!recal_request && !recal_ack_sync && recal_wanted) begin
                recal_request <= 1'b1;
                recal_wanted  <= 1'b0;
            end
            if (write && paddr == ADDR_CTRL && pwdata[2])
                recal_wanted <= 1'b1;

            if (write && paddr == ADDR_BAND)
                band_manual <= pwdata[3:0];

            if (write && paddr == ADDR_PUMP)
                pump_step <= pwdata[0];

            if (write && paddr == ADDR_TIMEOUT)
                timeout_recal <= pwdata[0];
        end
    end

    // ------------------------------------------------------------------
    // Read data
    // ------------------------------------------------------------------

    logic [7:0] read_word;

    always_comb begin
        case (paddr)
            ADDR_CTRL:    read_word = {ctrl_itail, ctrl_icp, ctrl_manual, 1'b0,
                                       ctrl_standby, ctrl_enable};
            ADDR_BAND:    read_word = {status_band, band_manual};
            ADDR_STATUS:  read_word = {status_standby, status_output_on, vt_out_sticky,
                                       status_failed, status_calibrated, status_ref_lost,
                                       lock_lost_sticky, status_locked};
            ADDR_COUNT:   read_word = status_count;
            ADDR_VTUNE:   read_word = {status_valid, 1'b0, status_vtune};
            ADDR_PUMP:    read_word = {2'b00, status_icp, 3'b000, pump_step};
            ADDR_TIMEOUT: read_word = {3'b000, timeout_sticky, 3'b000, timeout_recal};
            default:      read_word = '0;
        endcase
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn)
            prdata <= '0;
        else if (read_setup)
            prdata <= read_word;
    end

endmodule
