current_design ophlna_seq

set period 38.4615
set io_delay [expr {0.2 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay $io_delay -clock clk [get_ports {en rst_n hold_cycles[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Hold and removal checks from en and rst_n are cut, because both are asynchronous. A
# release near a clock edge can upset only the clock gate's latch and sync[0], whose D is 1.
# At that edge the D of every other flop still equals its reset value.
set_false_path -hold -from [get_ports {en rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
