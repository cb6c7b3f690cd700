# ------------------------------------------------------------------------------
# constraint.sdc: 20 MHz timing of cds_sequencer
# ------------------------------------------------------------------------------

current_design cds_sequencer

set clk_period 50.0
set io_share   0.2

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
# rst_n comes from the 1.2 V timing logic on the same clock, so its release
# is timed like any input and gets recovery and removal checks.
set inputs [all_inputs -no_clocks]
set_input_delay  [expr {$clk_period * $io_share}] -clock clk $inputs
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
