// ======================================================================
// whirl_refmon.sv  Reference monitor and reference-domain counter
// ======================================================================

module whirl_refmon (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic clk,
    input  logic rst_n,
    input  logic restart,
    output logic ref_edge,
    output logic ref_clean,
    output logic ref_present,
    output logic ref_lost
);

    localparam int GAP_CLEAN   = 3;
    localparam int LOST_CYCLES = 8;
    localparam int PRESENT_CYCLES = 32;

    // ------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------

    // Bit 1 toggles every second reference edge, so each level lasts 20 ns
    // and is caught by clk_div anywhere in the 90 to 110 MHz range.
    logic [1:0] ref_count;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ref_count <= '0;
        else            ref_count <= ref_count + 2'd1;
    end

    // ------------------------------------------------------------------
    // clk_div domain
    // ------------------------------------------------------------------

    logic toggle_sync;
    logic toggle_last;

    whirl_sync #(.WIDTH(1)) toggle_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (ref_count[1]),
        .q     (toggle_sync)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) toggle_last <= 1'b0;
        else        toggle_last <= toggle_sync;
    end

    assign ref_edge = toggle_sync ^ toggle_last;

    // Gap since the last toggle, and run of clean cycles
    logic [3:0] gap;
    logic [5:0] run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gap      <= 4'(LOST_CYCLES);
            run      <= '0;
            ref_lost <= 1'b1;
        end else if (restart) begin
            gap      <= '0;
            run      <= '0;
            ref_lost <= 1'b0;
        end else begin
            if (ref_edge)
                gap <= '0;
            else if (gap != 4'(LOST_CYCLES))
                gap <= gap + 4'd1;

            if (!ref_clean)
                run <= '0;
            else if (run != 6'(PRESENT_CYCLES))
                run <= run + 6'd1;

            if (!ref_edge && gap >= 4'(LOST_CYCLES - 1))
                ref_lost <= 1'b1;
            else if (ref_present)
                ref_lost <= 1'b0;
        end
    end

    assign ref_clean   = ref_edge || gap < 4'(GAP_CLEAN);
    assign ref_present = ref_clean && run == 6'(PRESENT_CYCLES);

endmodule
