current_design seq

# 2 kHz frame clock
set clk_period 500000
create_clock -name clk -period $clk_period [get_ports clk]

# Settings change only between frames, and cmp is sampled half a cycle after
# the lclk edge that starts its compare, so a fifth of the period each way
# leaves room.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
