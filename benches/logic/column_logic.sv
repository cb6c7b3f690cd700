// -----------------------------------------------------------------------------
// column_logic.sv: sequencer with the sensor's row decoder, for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module column_logic #(
    parameter int ROWS      = 16,
    parameter int ROW_TICKS = 50,
    parameter int SHS_OPEN  = 20,
    parameter int RST_RISE  = 22,
    parameter int RST_FALL  = 33,
    parameter int SHR_OPEN  = 42
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        init,
    output logic        shs,
    output logic        shr,
    output logic        hold,
    output logic [15:0] sel_line,
    output logic [15:0] rst_line
);

    logic [3:0] row;
    logic       sel;
    logic       rst;

    cds_sequencer #(
        .ROWS      (ROWS),
        .ROW_TICKS (ROW_TICKS),
        .SHS_OPEN  (SHS_OPEN),
        .RST_RISE  (RST_RISE),
        .RST_FALL  (RST_FALL),
        .SHR_OPEN  (SHR_OPEN)
    ) sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .row   (row),
        .sel   (sel),
        .rst   (rst),
        .shs   (shs),
        .shr   (shr),
        .hold  (hold)
    );

    // Row drivers
    // init stands for the sensor holding every reset line high while the
    // supply ramps.
    always_comb begin
        for (int k = 0; k < 16; k++) begin
            sel_line[k] = sel && (row == 4'(k));
            rst_line[k] = init || (rst && (row == 4'(k)));
        end
    end

endmodule
