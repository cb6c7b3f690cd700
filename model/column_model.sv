// -----------------------------------------------------------------------------
// column_model.sv: real-number model of the Tsuru column
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Parameter defaults are the block-run fit at tt of signoff sim model on
// commit a70cb4c, written from its fit.svh
module column_model #(
    parameter real STEP_NS         = 2.0,

    // Pixel
    parameter real VRST            = 1.40,
    parameter real RESET_DROP      = 0.006978912,
    parameter real RESET_TAU_NS    = 5.0,
    parameter real SENSE_CAP       = 74.3e-15,

    // Reset device with its line low at vab, BLOOM_CURRENT exp(-v / BLOOM_SLOPE)
    // from VRST into a sense node at v
    parameter real BLOOM_CURRENT   = 5.028755e-09,
    parameter real BLOOM_SLOPE     = 0.02683179,

    // Column foot, col = FOOT_0 + FOOT_1 v + FOOT_2 v^2 of the selected sense node
    parameter real FOOT_0          = -8.752199e-06,
    parameter real FOOT_1          = 0.9998424,
    parameter real FOOT_2          = 4.465928e-05,
    parameter real FOOT_TAU_NS     = 32.53604,
    parameter real FOOT_RISE       = 5.204623,
    parameter real FOOT_FALL       = 5.850013,
    parameter real COL_OPEN        = 1.9,
    parameter real COL_FLOOR       = 0.0233641,

    // Anti-eclipse clamp, enabled with the reset channel's switch and held
    // ECLIPSE_HOLD_NS after it opens
    parameter real ECLIPSE_FLOOR   = 1.27879,
    parameter real ECLIPSE_HOLD_NS = 81.89872,

    // Switch and sampling capacitor
    parameter real APERTURE_NS     = 1.935166,
    parameter real SWITCH_TAU_NS   = 5.983751,
    parameter real SHARE           = 1.0 / 3.0,
    parameter real PEDESTAL_0      = -0.00183238,
    parameter real PEDESTAL_1      = 5.190142e-05,
    parameter real PEDESTAL_2      = -5.745353e-05,

    // Held-sample error per volt of upward step beyond the knee, which the
    // buffer is still settling from when the switch opens
    parameter real HOLD_MEMORY     = 2.88088e-05,
    parameter real MEMORY_KNEE     = 0.91,
    parameter real FEEDTHROUGH     = -1.120281e-05,
    parameter real DROOP_0         = 4.591422e-08,
    parameter real DROOP_1         = -3.288703e-06,

    // Buffer, out = BUFFER_0 + BUFFER_1 v + BUFFER_2 v^2 of the held sample
    parameter real BUFFER_0        = -2.636003e-06,
    parameter real BUFFER_1        = 0.9999708,
    parameter real BUFFER_2        = 1.144972e-05,
    parameter real BUFFER_TAU_NS   = 29.49497,
    parameter real BUFFER_SLEW     = 2.239701
) (
    input  logic [15:0] sel_line,
    input  logic [15:0] rst_line,
    input  logic        shs,
    input  logic        shr,
    input  real         light [16],
    output real         sense [16],
    output real         col,
    output real         outs,
    output real         outr
);

    // Slew and droop rates are in V/us
    localparam real STEP_US = STEP_NS / 1000.0;
    localparam real STEP_S  = STEP_NS * 1e-9;

    // The reset device's current is left out above BLOOM_LEVEL, where it is
    // under exp(-25) of BLOOM_CURRENT, because the exponential of every
    // pixel at every step costs a fifth of the model's run time.
    localparam real BLOOM_LEVEL = 25.0 * BLOOM_SLOPE;
    localparam real BLOOM_STEP  = BLOOM_CURRENT * STEP_S / SENSE_CAP;

    real  held [2];
    real  start [2];
    real  out [2];
    logic closed [2];
    logic closed_last [2];
    logic reset_last [16];
    real  col_last;

    // The switch opens and closes an aperture delay after its phase, the
    // level shifter's and the boot switch's turn-off time.
    logic shs_switch;
    logic shr_switch;
    always @(shs) shs_switch <= #(APERTURE_NS) shs;
    always @(shr) shr_switch <= #(APERTURE_NS) shr;

    // The clamp's enable rises with the reset channel's switch drive and
    // falls ECLIPSE_HOLD_NS after it.
    logic eclipse_held;
    logic eclipse;
    always @(shr_switch) eclipse_held <= #(ECLIPSE_HOLD_NS) shr_switch;
    assign eclipse = shr_switch === 1'b1 || eclipse_held === 1'b1;

    function automatic real toward(real value, real target, real tau_ns, real rise, real fall);
        real step;
        step = (target - value) * (1.0 - $exp(-STEP_NS / tau_ns));
        if (step > rise * STEP_US)
            step = rise * STEP_US;
        if (step < -fall * STEP_US)
            step = -fall * STEP_US;
        return value + step;
    endfunction

    function automatic real foot(real v);
        real level;
        level = FOOT_0 + FOOT_1 * v + FOOT_2 * v * v;
        return level < COL_FLOOR ? COL_FLOOR : level;
    endfunction

    function automatic real pedestal(real v);
        return PEDESTAL_0 + PEDESTAL_1 * v + PEDESTAL_2 * v * v;
    endfunction

    function automatic real memory(real step);
        return step > MEMORY_KNEE ? HOLD_MEMORY * (step - MEMORY_KNEE) : 0.0;
    endfunction

    function automatic real buffer(real v);
        return BUFFER_0 + BUFFER_1 * v + BUFFER_2 * v * v;
    endfunction

    // Initial state
    // Every sense node starts at VRST and the column closed on it, as after
    // a power-up with all reset lines high.
    initial begin
        for (int k = 0; k < 16; k++) begin
            sense[k]      = VRST;
            reset_last[k] = 1'b1;
        end
        col      = foot(VRST);
        col_last = col;
        for (int c = 0; c < 2; c++) begin
            held[c]        = col;
            start[c]       = col;
            out[c]         = buffer(col);
            closed[c]      = 1'b0;
            closed_last[c] = 1'b0;
        end
        outs = out[0];
        outr = out[1];
    end

    always begin
        real  input_level;
        real  target;
        logic selected;

        #(STEP_NS);

        // Pixels
        // A node lit far past full scale stops where its reset device
        // carries the photocurrent.
        for (int k = 0; k < 16; k++) begin
            if (rst_line[k])
                sense[k] = sense[k] + (VRST - sense[k]) * (1.0 - $exp(-STEP_NS / RESET_TAU_NS));
            else begin
                if (reset_last[k])
                    sense[k] = sense[k] - RESET_DROP;
                sense[k] = sense[k] - light[k] * STEP_S / SENSE_CAP;
                if (sense[k] < BLOOM_LEVEL)
                    sense[k] = sense[k] + BLOOM_STEP * $exp(-sense[k] / BLOOM_SLOPE);
            end
            reset_last[k] = rst_line[k];
        end

        // Column foot
        // Two selected input devices share the tail, and the lower gate takes
        // most of it, so the column follows the lower sense node. The enabled
        // clamp holds the column at or above its floor.
        selected    = 1'b0;
        input_level = 0.0;
        for (int k = 0; k < 16; k++) begin
            if (sel_line[k] && (!selected || sense[k] < input_level)) begin
                input_level = sense[k];
                selected    = 1'b1;
            end
        end
        target = selected ? foot(input_level) : COL_OPEN;
        if (eclipse && target < ECLIPSE_FLOOR)
            target = ECLIPSE_FLOOR;
        col_last = col;
        col = toward(col, target, FOOT_TAU_NS, FOOT_RISE, FOOT_FALL);

        // Sample-and-hold channels
        // Closing shares charge between the held sample and the column line.
        // Opening leaves the pedestal of the tracked level, and the memory
        // term of a large upward step since closing. The open switch then
        // passes a share of each column step and droops.
        closed[0] = shs_switch;
        closed[1] = shr_switch;
        for (int c = 0; c < 2; c++) begin
            if (closed[c] && !closed_last[c]) begin
                start[c] = held[c];
                col      = col + SHARE * (held[c] - col);
                held[c]  = col;
            end else if (closed[c])
                held[c] = held[c] + (col - held[c]) * (1.0 - $exp(-STEP_NS / SWITCH_TAU_NS));
            else if (closed_last[c])
                held[c] = held[c] + pedestal(held[c]) + memory(held[c] - start[c]);
            else
                held[c] = held[c] + FEEDTHROUGH * (col - col_last) + (DROOP_0 + DROOP_1 * held[c]) * STEP_US;
            closed_last[c] = closed[c];
        end

        // Buffers
        for (int c = 0; c < 2; c++)
            out[c] = toward(out[c], buffer(held[c]), BUFFER_TAU_NS, BUFFER_SLEW, BUFFER_SLEW);
        outs = out[0];
        outr = out[1];
    end

endmodule
