// ======================================================================
// whirl_lockdet.sv  Lock and loss-of-lock detector
// ======================================================================

module whirl_lockdet (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic wide,
    output logic lock,
    output logic lock_lost
);

    localparam int QUIET_CYCLES = 64;
    localparam int LOSS_WINDOW  = 16;

    logic [6:0] quiet;
    logic [3:0] since_wide;
    logic       second_wide;

    // Two wide cycles at most 15 cycles apart fall in one window of 16
    assign second_wide = wide && since_wide <= 4'(LOSS_WINDOW - 2);
    assign lock_lost   = enable && lock && second_wide;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            quiet      <= '0;
            since_wide <= 4'(LOSS_WINDOW - 1);
        end else if (!enable) begin
            lock       <= 1'b0;
            quiet      <= '0;
            since_wide <= 4'(LOSS_WINDOW - 1);
        end else begin
            if (wide) begin
                quiet      <= '0;
                since_wide <= '0;
            end else begin
                if (quiet != 7'(QUIET_CYCLES))
                    quiet <= quiet + 7'd1;
                if (since_wide != 4'(LOSS_WINDOW - 1))
                    since_wide <= since_wide + 4'd1;
            end

            if (second_wide)
                lock <= 1'b0;
            else if (!wide && quiet == 7'(QUIET_CYCLES - 1))
                lock <= 1'b1;
        end
    end

endmodule
