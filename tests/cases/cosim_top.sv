// ======================================================================
// cosim_top.sv  Fixed controls around the model, for the closure test
// ======================================================================
`timescale 1ns/1ps

module cosim_top #(
    parameter logic [3:0] BAND    = 4'd7,
    parameter logic [5:0] VT_CODE = 6'd28
) (
    input  logic       ref_clk,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       wide,
    input  logic       vt_lo,
    input  logic       vt_hi,
    input  logic       vt_above,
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
    output logic [15:0] div_count,
    output logic [15:0] ref_count,
    output logic [15:0] wide_count
);

    // ---- Sequence on clk_div ------------------------------------------
    // Preset for 64 cycles, then one realignment and the pump in gear
    // for 160 cycles, then the pump alone.

    logic [15:0] step;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            step     <= '0;
            preset   <= 1'b1;
            cp_en    <= 1'b0;
            gear     <= 1'b0;
            div_sync <= 1'b0;
        end else begin
            step     <= step + 16'd1;
            div_sync <= (step == 16'd64);
            if (step == 16'd64) begin
                preset <= 1'b0;
                cp_en  <= 1'b1;
                gear   <= 1'b1;
            end
            if (step == 16'd224)
                gear <= 1'b0;
        end
    end

    assign band    = BAND;
    assign vt_code = VT_CODE;
    assign itail   = 2'b01;
    assign icp     = 2'b01;
    assign vco_en  = 1'b1;
    assign gate_en = 1'b0;

    // ---- Counters ----------------------------------------------------

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            div_count  <= '0;
            wide_count <= '0;
        end else begin
            div_count  <= div_count + 16'd1;
            wide_count <= wide_count + {15'd0, wide};
        end

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_count <= '0;
        else        ref_count <= ref_count + 16'd1;

endmodule
