current_design ready_logic

# 10 ns. The lowest codes run faster than 100 MHz with fast transistors and passives (109.0 MHz at
# fc 0 in records/model/fc_transistors.csv); the setup slack at slow covers that period.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# the specification's 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n is asynchronous and only reaches the synchroniser's reset pins
set_false_path -from [get_ports rst_n]

set_output_delay 2.0 -clock clk [get_ports ready]
set_load 0.05 [get_ports ready]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
