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
# Sub-ADC1 and sub-ADC3 latch at the end of phi1 and clk_dig rises at least 1.85 ns after phi2
# starts, so their words are given until 1.5 ns before the edge. Sub-ADC2 and the flash latch
# half a cycle earlier. pd is released while the phase generator holds clk_dig low, and the first
# edge follows through the same lag. No input changes sooner than 1 ns after an edge.
set late_inputs [get_ports {stage1[*] stage3[*] pd}]
set early_inputs [get_ports {stage2[*] flash[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_input_delay -clock clk_dig -max 48.5 $late_inputs
set_input_delay -clock clk_dig -max 25.0 $early_inputs
set_input_delay -clock clk_dig -min 1.0 [all_inputs -no_clocks]

# OUTPUTS
set_load 0.01 [all_outputs]
set_output_delay -clock clk_dig -max 10.0 [all_outputs]
set_output_delay -clock clk_dig -min 0.0 [all_outputs]
