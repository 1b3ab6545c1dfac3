create_clock -name clk -period 5 [get_ports clk]
set_input_transition 0.1 [get_ports {clk din}]
set_input_delay 1 -clock clk [get_ports din]
