create_clock -name clk -period 10 [get_ports clk]
set_input_delay 2 -clock clk [get_ports {en d}]
set_output_delay 3 -clock clk [get_ports q]
