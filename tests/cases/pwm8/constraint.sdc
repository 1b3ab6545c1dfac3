create_clock -name pclk -period 20.0 [get_ports pclk]
set_clock_uncertainty 0.1 [get_clocks pclk]

set_input_delay 2.0 -clock pclk [get_ports {rst load duty[*]}]
set_driving_cell -lib_cell hvinv_x1 -pin Y [all_inputs]

set_output_delay -max 4.0 -clock pclk [all_outputs]
set_output_delay -min 0.0 -clock pclk [all_outputs]
set_load 0.025 [all_outputs]
