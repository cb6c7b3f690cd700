// -----------------------------------------------------------------------------
// cds_sequencer.sv: row counter and CDS phase timing
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cds_sequencer #(
    parameter int ROWS        = 16,
    parameter int ROW_TICKS   = 50,
    parameter int SHS_OPEN    = 20,
    parameter int RST_RISE    = 22,
    parameter int RST_FALL    = 33,
    parameter int SHR_OPEN    = 42
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] row,
    output logic       sel,
    output logic       rst,
    output logic       shs,
    output logic       shr,
    output logic       hold
);

    localparam int TICK_BITS = $clog2(ROW_TICKS);

    logic [TICK_BITS-1:0] tick;
    logic [TICK_BITS-1:0] tick_next;
    logic [3:0]           row_next;
    logic                 row_end;
    logic                 started;

    assign row_end   = (tick == TICK_BITS'(ROW_TICKS - 1));
    assign tick_next = row_end ? '0 : tick + 1'b1;
    assign row_next  = !started                  ? 4'd0 :
                       !row_end                  ? row  :
                       (row == 4'(ROWS - 1))     ? 4'd0 : row + 4'd1;

    // Counters
    // Reset parks the tick on the last of a row, so the first edge after
    // rst_n starts row 0 with a full signal phase.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick    <= TICK_BITS'(ROW_TICKS - 1);
            row     <= 4'd0;
            started <= 1'b0;
        end else begin
            tick    <= tick_next;
            row     <= row_next;
            started <= 1'b1;
        end
    end

    // Phase outputs
    // Each output is decoded from the next tick, so it changes on the same
    // edge as the counter and comes straight from a flip-flop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel  <= 1'b1;
            shs  <= 1'b0;
            shr  <= 1'b0;
            rst  <= 1'b0;
            hold <= 1'b0;
        end else begin
            sel  <= 1'b1;
            shs  <= (tick_next < TICK_BITS'(SHS_OPEN));
            rst  <= (tick_next >= TICK_BITS'(RST_RISE)) && (tick_next < TICK_BITS'(RST_FALL));
            shr  <= (tick_next >= TICK_BITS'(RST_RISE)) && (tick_next < TICK_BITS'(SHR_OPEN));
            hold <= (tick_next >= TICK_BITS'(SHR_OPEN));
        end
    end

endmodule
