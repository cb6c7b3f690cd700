// -----------------------------------------------------------------------------
// sequencer_tb.sv: self-checking bench of the sequencer and column model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    // -------------------------------------------------------------------------
    // Timing table
    // -------------------------------------------------------------------------
    // The bench keeps its own copy of the row timing and leaves the sequencer's
    // parameters at their defaults, so a slip in the RTL shows as a failure.

    localparam int  ROWS      = 16;
    localparam int  ROW_TICKS = 50;
    localparam int  SHS_OPEN  = 20;
    localparam int  RST_RISE  = 22;
    localparam int  RST_FALL  = 33;
    localparam int  SHR_OPEN  = 42;
    localparam real PERIOD    = 50.0;

    // -------------------------------------------------------------------------
    // Frame of known lights
    // -------------------------------------------------------------------------
    // Row k is given a swing of 0.05 V plus 70 mV times (7 k mod 16), so
    // neighbouring rows differ by at least 0.49 V and any two rows by 70 mV.
    // The light is steady, and the swing integrates from RST falling to SHS
    // opening one frame later, less RST falling to SHR opening.
    //
    // The CDS output may miss the swing by 2% of it, the width of the
    // column gain window, plus 5 mV for pedestals and the column's lag
    // behind a falling sense node. That stays under half the 70 mV step
    // between rows, and under the 0.1 V that a wrong sign costs.

    localparam int  EXPOSURE   = ROWS * ROW_TICKS - (RST_FALL - SHS_OPEN) - (SHR_OPEN - RST_FALL);
    localparam int  READ_TICK  = 48;
    localparam real GAIN_ERROR = 0.02;
    localparam real OFFSET     = 5e-3;

    // -------------------------------------------------------------------------
    // Sequencer and column model
    // -------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  row;
    logic        sel;
    logic        rst;
    logic        shs;
    logic        shr;
    logic        hold;
    logic [15:0] sel_line;
    logic [15:0] rst_line;
    real         light [16];
    real         sense [16];
    real         col;
    real         outs;
    real         outr;
    real         cds;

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

    // Row drivers of the sensor
    always_comb begin
        for (int k = 0; k < 16; k++) begin
            sel_line[k] = sel && (row == 4'(k));
            rst_line[k] = rst && (row == 4'(k));
        end
    end

    column_model column (
        .sel_line (sel_line),
        .rst_line (rst_line),
        .shs      (shs),
        .shr      (shr),
        .light    (light),
        .sense    (sense),
        .col      (col),
        .outs     (outs),
        .outr     (outr)
    );

    assign cds = outr - outs;

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference counters
    // -------------------------------------------------------------------------
    // The first clock edge after rst_n rises starts tick 0 of row 0.

    int  ref_row;
    int  ref_tick;
    int  ref_frame;
    bit  running;
    bit  pulsed;
    int  failures;
    int  phase_checks;
    int  phase_failures;
    int  cds_checks;
    int  cds_failures;
    real cds_worst;
    real swing [0:ROWS-1];

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running = 1'b0;
        end else if (!running) begin
            running   = 1'b1;
            ref_row   = 0;
            ref_tick  = 0;
            ref_frame = 0;
        end else if (ref_tick == ROW_TICKS - 1) begin
            ref_tick = 0;
            if (ref_row == ROWS - 1) begin
                ref_row   = 0;
                ref_frame = ref_frame + 1;
            end else begin
                ref_row = ref_row + 1;
            end
        end else begin
            ref_tick = ref_tick + 1;
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic report(input string what, input logic [3:0] got, input int expected);
        failures = failures + 1;
        if (failures <= 20)
            $display("* fail at %t, row %0d tick %0d: %s is %0d, expected %0d",
                     $time, ref_row, ref_tick, what, got, expected);
    endtask

    task automatic check_bit(input string what, input logic got, input bit expected);
        phase_checks = phase_checks + 1;
        if (got !== expected) begin
            phase_failures = phase_failures + 1;
            report(what, got, expected);
        end
    endtask

    task automatic check_phases;
        if (!running) begin
            phase_checks = phase_checks + 1;
            if (row !== 4'd0) begin
                phase_failures = phase_failures + 1;
                report("row in reset", row, 0);
            end
            check_bit("sel in reset", sel, 1'b1);
            check_bit("shs in reset", shs, 1'b0);
            check_bit("shr in reset", shr, 1'b0);
            check_bit("rst in reset", rst, 1'b0);
            check_bit("hold in reset", hold, 1'b0);
        end else begin
            phase_checks = phase_checks + 1;
            if (row !== 4'(ref_row)) begin
                phase_failures = phase_failures + 1;
                report("row", row, ref_row);
            end
            check_bit("sel", sel, 1'b1);
            check_bit("shs", shs, ref_tick < SHS_OPEN);
            check_bit("rst", rst, ref_tick >= RST_RISE && ref_tick < RST_FALL);
            check_bit("shr", shr, ref_tick >= RST_RISE && ref_tick < SHR_OPEN);
            check_bit("hold", hold, ref_tick >= SHR_OPEN);
        end
    endtask

    // Frame 0 is skipped because its signal sample follows no reset. The
    // test is written so that a NaN fails.
    task automatic check_cds;
        real error;
        real tolerance;
        cds_checks = cds_checks + 1;
        error     = cds - swing[ref_row];
        tolerance = GAIN_ERROR * swing[ref_row] + OFFSET;
        if (error > cds_worst || -error > cds_worst)
            cds_worst = error > 0.0 ? error : -error;
        if (!(error <= tolerance && error >= -tolerance)) begin
            cds_failures = cds_failures + 1;
            failures     = failures + 1;
            if (failures <= 20)
                $display("* fail at %t, frame %0d row %0d: cds %.4f V, expected %.4f V",
                         $time, ref_frame, ref_row, cds, swing[ref_row]);
        end
    endtask

    always @(negedge clk) begin
        check_phases();
        if (running && !pulsed && ref_frame >= 1 && ref_frame <= 2 && ref_tick == READ_TICK)
            check_cds();
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic wait_for(input int row_index, input int tick);
        do @(negedge clk); while (!(running && ref_row == row_index && ref_tick == tick));
    endtask

    // rst_n moves 10 ns after a clock edge, away from the next one, and the
    // outputs must be in their reset state 1 ns after it falls.
    task automatic pulse_reset;
        #10 rst_n = 1'b0;
        pulsed = 1'b1;
        #1 check_phases();
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        for (int k = 0; k < ROWS; k++) begin
            swing[k] = 0.05 + 0.07 * ((7 * k) % ROWS);
            light[k] = swing[k] * column.SENSE_CAP / (EXPOSURE * PERIOD * 1e-9);
        end

        // three frames from reset, then wrap into a fourth
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        do @(negedge clk); while (!(running && ref_frame == 3));
        wait_for(1, 0);

        // rst_n pulses in mid-row: signal, reset and hold phases
        wait_for(5, 10);
        pulse_reset();
        wait_for(9, 30);
        pulse_reset();
        wait_for(3, 45);
        pulse_reset();
        wait_for(15, 49);
        wait_for(0, 49);

        $display("* phase checks %0d, failed %0d", phase_checks, phase_failures);
        $display("* cds checks %0d, failed %0d", cds_checks, cds_failures);
        $display("* cds largest error %.2f mV", 1e3 * cds_worst);
        if (cds_checks != 2 * ROWS) begin
            failures = failures + 1;
            $display("* fail: %0d cds checks, %0d expected", cds_checks, 2 * ROWS);
        end
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
