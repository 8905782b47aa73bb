# Timing constraints of tia_ctrl
current_design tia_ctrl

set clk_period 4000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# pins driven and loaded by sg13g2_buf_2 buffers and their wires
set inputs [list [get_ports rst_n] [get_ports {range[*]}] [get_ports gain_cal] [get_ports cmp]]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max 1000 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 1000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# RANGE, GAIN_CAL and RST_N are asynchronous and meet only two-flop
# synchronisers. CMP is sampled at the end of a compare clock, microseconds
# after it settles. None of them has a hold relation to CLK.
set_false_path -hold -from $inputs
