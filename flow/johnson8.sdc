# johnson8 constraints, in ns and pF as in our Liberty

# 500 MHz, about twice the shortest period at ss
create_clock -name clk -period 2.0 [get_ports CLK]
set_propagated_clock [all_clocks]

# inputs come from a BUFX2 outside the block
set_driving_cell -lib_cell BUFX2 -pin X [get_ports {CLK RESET_B SET_B}]

# RESET_B and SET_B are released by flip-flops outside, on the same clock, so 20 % of the
# period goes to them
set_input_delay 0.4 -clock clk [get_ports {RESET_B SET_B}]

# Q feeds one flip-flop of a neighbouring block (a D pin is 5.5 fF), which keeps 20 % of the period
set_output_delay 0.4 -clock clk [get_ports {Q[*]}]
set_load 0.0055 [get_ports {Q[*]}]
