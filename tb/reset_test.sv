// ======================================================================
// reset_test.sv  Unknown-output test of whirl_ctrl through reset
// ======================================================================
`timescale 1ns / 1ps

module reset_test;

    localparam int OUTPUT_BITS = 31;

    logic       clk_div = 1'b0;
    logic       ref_clock = 1'b0;
    logic       pclk = 1'b0;
    logic       rst_n;
    logic       presetn;

    wire  [7:0] prdata;
    wire        pready;
    wire  [3:0] band;
    wire  [1:0] itail;
    wire  [1:0] icp;
    wire  [5:0] vt_code;
    wire        gear;
    wire        cp_en;
    wire        preset;
    wire        vco_en;
    wire        div_sync;
    wire        gate_en;
    wire        lock;
    wire        tail_fast;

    // Clocks run through reset, slightly apart as in the loop
    always #5.2  clk_div   = !clk_div;
    always #5.0  ref_clock = !ref_clock;
    always #10.0 pclk      = !pclk;

    whirl_ctrl dut (
        .clk_div   (clk_div),
        .\ref      (ref_clock),
        .rst_n     (rst_n),
        .en        (1'b1),
        .stby      (1'b0),
        .wide      (1'b0),
        .vt_lo     (1'b0),
        .vt_hi     (1'b0),
        .vt_above  (1'b0),
        .pclk      (pclk),
        .presetn   (presetn),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (4'h0),
        .pwdata    (8'h00),
        .prdata    (prdata),
        .pready    (pready),
        .band      (band),
        .itail     (itail),
        .icp       (icp),
        .vt_code   (vt_code),
        .gear      (gear),
        .cp_en     (cp_en),
        .preset    (preset),
        .vco_en    (vco_en),
        .div_sync  (div_sync),
        .gate_en   (gate_en),
        .lock      (lock),
        .tail_fast (tail_fast)
    );

    wire [OUTPUT_BITS-1:0] outputs = {prdata, pready, band, itail, icp, vt_code,
                                      gear, cp_en, preset, vco_en, div_sync,
                                      gate_en, lock, tail_fast};

    // ------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     samples = 0;

    task automatic sample();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
        samples++;
    endtask

    int count;

    // Assigned at time 0, not declared with a value, so that the
    // asynchronous resets see an edge
    initial begin
        rst_n   = 1'b0;
        presetn = 1'b0;
    end

    initial begin
        // During reset, from the first picosecond
        #0.001;
        repeat (400) begin
            sample();
            #0.5;
        end

        rst_n   = 1'b1;
        presetn = 1'b1;

        // Just after release
        repeat (1000) begin
            sample();
            #0.5;
        end

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i])
                count++;
        $display("samples = %0d", samples);
        $display("unknown_mask = %b", unknown);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
