current_design pearl_correct

# CLOCK
create_clock -name clk_dig -period 50.0 [get_ports clk_dig]
set_clock_uncertainty -setup 0.20 [get_clocks clk_dig]
set_clock_uncertainty -hold 0.05 [get_clocks clk_dig]

# DERATE
# Every cell and net delay is 5 % slower on late paths and 5 % faster on early ones, at each corner.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# INPUTS
# The comparators latch their words well before clk_dig rises after phi2, and pd is released
# while the phase generator holds clk_dig low, so every input gets the same wide window.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay -clock clk_dig -max 20.0 $inputs
set_input_delay -clock clk_dig -min 1.0 $inputs

# OUTPUTS
set_load 0.01 [all_outputs]
set_output_delay -clock clk_dig -max 10.0 [all_outputs]
set_output_delay -clock clk_dig -min 0.0 [all_outputs]
