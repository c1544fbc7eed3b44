current_design adders

create_clock -name clk -period 3.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 0.6 -clock clk $inputs
set_output_delay 0.6 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]
