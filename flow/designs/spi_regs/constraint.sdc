# 50 MHz system clock; sclk is at most clk/8 (the design's README)
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set inputs [get_ports {rst_n sclk cs_n mosi}]
set_input_delay 0.0 -clock clk $inputs
set_driving_cell -lib_cell hvinv_x1 -pin Y [all_inputs]

# rst_n and the SPI pins are asynchronous to clk and each enters through two flops
set_false_path -from $inputs

set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.025 [all_outputs]
