// -----------------------------------------------------------------------------
// ramp_bench.sv: exposure ramp past full scale on the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ramp_bench;

    localparam int  ROWS       = 16;
    localparam int  RAMP_STEPS = 256;
    localparam int  FRAMES     = 1 + RAMP_STEPS / ROWS;
    localparam real READ_DELAY = 350.0;
    localparam real SENSE_CAP  = 74.3e-15;
    localparam real FULL_SCALE = 1.2;

    // Exposure is counted in full scales: the swing that a light would give
    // over one frame of 16 rows at 2.5 us on SENSE_CAP, over FULL_SCALE.
    localparam real FRAME_TIME = ROWS * 2.5e-6;
    localparam real TOP        = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        init = 1'b1;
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

    always #25 clk = ~clk;

    column_logic logic_block (
        .clk      (clk),
        .rst_n    (rst_n),
        .init     (init),
        .shs      (shs),
        .shr      (shr),
        .hold     (hold),
        .sel_line (sel_line),
        .rst_line (rst_line)
    );

    column_model model (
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

    function automatic real exposure(int frame, int row);
        if (frame == 0)
            return 0.0;
        return TOP * ((frame - 1) * ROWS + row) / (RAMP_STEPS - 1);
    endfunction

    function automatic int selected_row();
        for (int k = 0; k < ROWS; k++)
            if (sel_line[k])
                return k;
        return -1;
    endfunction

    // Light
    // Each pixel's light is set after its read and stays on through its
    // next read, reset phase included, as a still scene would.
    int frame_of [16];
    initial
        for (int k = 0; k < ROWS; k++) begin
            frame_of[k] = 0;
            light[k]    = 0.0;
        end

    // Reads
    integer table_file;
    string  table_name;
    real    signal_level;
    real    reset_level;
    int     row;
    int     reads = 0;

    always @(negedge shs) begin
        row = rst_n ? selected_row() : -1;
        if (row >= 0)
            signal_level = sense[row];
    end

    always @(negedge shr) begin
        if (row >= 0) begin
            reset_level = sense[row];
            #(READ_DELAY);
            $fdisplay(table_file, "%0d %0d %.6f %.9f %.9f", frame_of[row], row,
                      exposure(frame_of[row], row), reset_level - signal_level, outr - outs);
            light[row] = exposure(frame_of[row] + 1, row) * FULL_SCALE * SENSE_CAP / FRAME_TIME;
            frame_of[row] = frame_of[row] + 1;
            reads = reads + 1;
        end
    end

    initial begin
        if (!$value$plusargs("table=%s", table_name))
            table_name = "ramp.txt";
        table_file = $fopen(table_name, "w");
        if (table_file == 0) begin
            $display("ramp_bench: cannot write %s", table_name);
            $fatal(1);
        end
        $fdisplay(table_file, "frame row exposure swing cds");

        #4000 init = 1'b0;
        #1000 rst_n = 1'b1;

        wait (reads == FRAMES * ROWS);
        $fclose(table_file);
        $display("ramp_bench: %0d reads in %0d frames", reads, FRAMES);
        $finish;
    end

    // Watchdog
    initial begin
        #(5000.0 + (FRAMES + 1) * ROWS * 2500.0);
        $display("ramp_bench: %0d reads of %0d when time ran out", reads, FRAMES * ROWS);
        $fatal(1);
    end

endmodule
