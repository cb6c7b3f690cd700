// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv: unknown outputs of the sequencer from reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int  CYCLES = 17 * 50;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] row;
    logic       sel;
    logic       rst;
    logic       shs;
    logic       shr;
    logic       hold;

    cds_sequencer sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .row   (row),
        .sel   (sel),
        .rst   (rst),
        .shs   (shs),
        .shr   (shr),
        .hold  (hold)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Count of unknown bits
    // -------------------------------------------------------------------------
    // Outputs are read 1 ns after each clock edge, once the edge's own
    // updates are done.

    int unknown;
    int edges;

    always @(posedge clk or negedge clk) begin
        logic [8:0] outputs;
        #1;
        outputs = {row, sel, rst, shs, shr, hold};
        edges   = edges + 1;
        for (int k = 0; k < 9; k++) begin
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknown = unknown + 1;
                if (unknown <= 20)
                    $display("* unknown at %t, row sel rst shs shr hold %b",
                             $time, outputs);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // rst_n is low from time zero and rises 10 ns after the fourth rising
    // edge, then a frame and one row run.

    initial begin
        $timeformat(-9, 0, " ns", 0);
        repeat (4) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (CYCLES) @(posedge clk);
        #2;

        $display("* clock edges checked %0d", edges);
        $display("reset_unknown = %0d", unknown);
        if (unknown > 0)
            $fatal(1, "unknown sequencer outputs");
        $finish;
    end

endmodule
