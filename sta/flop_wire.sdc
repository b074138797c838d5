create_clock -name clk -period 1000 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 40 [all_inputs]
set_load 0.72 [all_outputs]
