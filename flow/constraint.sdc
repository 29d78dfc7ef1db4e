# Sequencer constraints

set period 62.5
set input_budget 12.5
set output_budget 12.5

# Clock at 16 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Inputs from the chip
set synchronous_inputs [get_ports {rst_n start len512 test}]
set_input_delay -max $input_budget -clock clk $synchronous_inputs
set_input_delay -min 0.5 -clock clk $synchronous_inputs

# The comparator latches on the falling edge, so cmp has half a period less
set_input_delay -max 12.0 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports cmp]

# Controls and results
set_output_delay -max $output_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
