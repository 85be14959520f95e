current_design fuse_sequencer

# clock
# The flow takes synthesis's delay target from the line "set clk_period", so keep its name.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# ports
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
