// -----------------------------------------------------------------------------
// model_bench.sv: ramp, frame and gain rows on the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_bench;

    `include "fit.svh"

    localparam int  ROWS       = 16;
    localparam int  RAMP_STEPS = 256;
    localparam int  FRAMES     = 1 + RAMP_STEPS / ROWS + 2;
    localparam real READ_DELAY = 350.0;
    localparam real VRST       = 1.40;
    localparam real SENSE_CAP  = 74.3e-15;

    // Swings of the ramp
    localparam real RAMP_LOW   = 0.005;
    localparam real RAMP_HIGH  = 1.245;

    // Exposure of a read, from its row's read one frame earlier (tick 49) to
    // tick 10 of its own row, in ticks of 50 ns.
    localparam int  LIGHT_OFF  = 10;
    localparam real EXPOSURE   = (50 * ROWS - 49 + LIGHT_OFF) * 50e-9;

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

    column_model #(
        .VRST            (VRST),
        .RESET_DROP      (RESET_DROP),
        .SENSE_CAP       (SENSE_CAP),
        .BLOOM_CURRENT   (BLOOM_CURRENT),
        .BLOOM_SLOPE     (BLOOM_SLOPE),
        .FOOT_0          (FOOT_0),
        .FOOT_1          (FOOT_1),
        .FOOT_2          (FOOT_2),
        .FOOT_TAU_NS     (FOOT_TAU_NS),
        .FOOT_RISE       (FOOT_RISE),
        .FOOT_FALL       (FOOT_FALL),
        .COL_FLOOR       (COL_FLOOR),
        .ECLIPSE_FLOOR   (ECLIPSE_FLOOR),
        .ECLIPSE_HOLD_NS (ECLIPSE_HOLD_NS),
        .APERTURE_NS     (APERTURE_NS),
        .SWITCH_TAU_NS   (SWITCH_TAU_NS),
        .PEDESTAL_0      (PEDESTAL_0),
        .PEDESTAL_1      (PEDESTAL_1),
        .PEDESTAL_2      (PEDESTAL_2),
        .HOLD_MEMORY     (HOLD_MEMORY),
        .MEMORY_KNEE     (MEMORY_KNEE),
        .FEEDTHROUGH     (FEEDTHROUGH),
        .DROOP_0         (DROOP_0),
        .DROOP_1         (DROOP_1),
        .BUFFER_0        (BUFFER_0),
        .BUFFER_1        (BUFFER_1),
        .BUFFER_2        (BUFFER_2),
        .BUFFER_TAU_NS   (BUFFER_TAU_NS),
        .BUFFER_SLEW     (BUFFER_SLEW)
    ) model (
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

    // Swings of the frame's rows, bright and dark in turn
    function automatic real frame_swing(int row);
        case (row)
            0:  return 1.20;   1:  return 0.02;   2:  return 0.75;   3:  return 0.10;
            4:  return 0.95;   5:  return 0.30;   6:  return 0.60;   7:  return 0.45;
            8:  return 1.05;   9:  return 0.05;   10: return 0.85;   11: return 0.25;
            12: return 0.15;   13: return 1.15;   14: return 0.40;   default: return 0.65;
        endcase
    endfunction

    // Rows of the transistor gain bench, lit to 0.75 and 0.15 V with the
    // dark row after the bright one, and dark rows after them
    function automatic real gain_swing(int row);
        case (row)
            0:       return VRST - RESET_DROP - 0.75;
            1:       return VRST - RESET_DROP - 0.15;
            default: return 0.0;
        endcase
    endfunction

    // Swing wanted of each read: frame 0 is dark, frames 1 to 16 hold the
    // ramp, frame 17 the rows of frame_swing and the last frame those of
    // gain_swing.
    function automatic real wanted(int frame, int row);
        if (frame == 0)
            return 0.0;
        if (frame <= RAMP_STEPS / ROWS)
            return RAMP_LOW + (RAMP_HIGH - RAMP_LOW) * ((frame - 1) * ROWS + row) / (RAMP_STEPS - 1);
        if (frame == RAMP_STEPS / ROWS + 1)
            return frame_swing(row);
        return gain_swing(row);
    endfunction

    function automatic int selected_row();
        for (int k = 0; k < ROWS; k++)
            if (sel_line[k])
                return k;
        return -1;
    endfunction

    // Light
    // Each pixel is lit from its read to tick LIGHT_OFF of its next read,
    // so the read takes the swing wanted and both samples see a still sense
    // node, as in the transistor gain bench. The reads of frame 0 follow the
    // power-up reset and stay dark.
    int frame_of [16];
    initial
        for (int k = 0; k < ROWS; k++) begin
            frame_of[k] = 0;
            light[k]    = 0.0;
        end

    genvar g;
    generate
        for (g = 0; g < ROWS; g++) begin : lights
            always @(posedge sel_line[g])
                if (rst_n) begin
                    #(LIGHT_OFF * 50.0);
                    light[g] = 0.0;
                end
        end
    endgenerate

    // Reads
    // The swing is the sense node at the reset sample minus that at the
    // signal sample, and the CDS output is OUTR - OUTS READ_DELAY after the
    // reset sample.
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
            $fdisplay(table_file, "%0d %0d %.9f %.9f", frame_of[row], row,
                      reset_level - signal_level, outr - outs);
            light[row] = wanted(frame_of[row] + 1, row) * SENSE_CAP / EXPOSURE;
            frame_of[row] = frame_of[row] + 1;
            reads = reads + 1;
        end
    end

    initial begin
        if (!$value$plusargs("table=%s", table_name))
            table_name = "model.txt";
        table_file = $fopen(table_name, "w");
        if (table_file == 0) begin
            $display("model_bench: cannot write %s", table_name);
            $fatal(1);
        end
        $fdisplay(table_file, "frame row swing cds");

        #4000 init = 1'b0;
        #1000 rst_n = 1'b1;

        wait (reads == FRAMES * ROWS);
        $fclose(table_file);
        $display("model_bench: %0d reads in %0d frames", reads, FRAMES);
        $finish;
    end

    // Watchdog
    initial begin
        #(5000.0 + (FRAMES + 1) * ROWS * 2500.0);
        $display("model_bench: %0d reads of %0d when time ran out", reads, FRAMES * ROWS);
        $fatal(1);
    end

endmodule
