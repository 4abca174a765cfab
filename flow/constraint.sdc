# BURL sequencer constraints
current_design burl_seq

# Sleep clock
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# Port environment
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# rst_n must be released in step with clk because the block has no reset
# synchroniser, so its recovery and removal are timed like en.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 1000.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 1000.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
