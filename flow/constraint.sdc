current_design cuedrive_ctrl

set clk_period 20.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORTS
# gain_i and rst_n are asynchronous and enter through synchronisers. They get the same 20 % budget
# as a synchronous input, which bounds the wire to the first flop.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.05 [all_outputs]  ;# wire to the level shifters, as in the analog benches

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
