# Timing constraints of the routed block (Library specification, §10).
# The block has no clock port: clk is a virtual clock.
create_clock -name clk -period 10.0
set_clock_uncertainty 0.10 [get_clocks clk]
# Every data port, against clk.
set_input_delay 2.0 -clock clk [all_inputs]
set_output_delay 2.0 -clock clk [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_max_transition 1.5 [current_design]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell ir_inv_1 -pin Y [all_inputs]
