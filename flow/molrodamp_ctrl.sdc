# molrodamp_ctrl constraints

current_design molrodamp_ctrl

# Clock at 50 MHz
create_clock -name clk -period 20 [get_ports clk]

# Budget a fifth of the period outside the block
set inputs [list [get_ports rst_n] [get_ports test_en]]
set_input_delay 4 -clock clk $inputs
set_output_delay 4 -clock clk [all_outputs]

# Derate every delay by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05
