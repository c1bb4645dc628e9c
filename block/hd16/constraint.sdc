current_design hd16

# A virtual clock of 1 ns from every input to MISS. The path takes about 0.5 ns at tt,
# so the resizer has nothing to repair and the routed netlist stays ours.
create_clock -name vclk -period 1.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# the driver and the FO4 load that ABC mapped against
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.0092 [get_ports MISS]
