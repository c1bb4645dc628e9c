# RTL against a netlist of kit cells, their functions from the kit Liberty
yosys -import

# Cells whose outputs have no function (clock gates, for one) come in empty, so any
# use of them leaves an output undriven and fails the proof below.
read_liberty -ignore_miss_func -ignore_miss_dir -ignore_miss_data_latch $::env(EQUIV_LIBERTY)
read_verilog $::env(EQUIV_NETLIST)
hierarchy -check -top hd16
# rename and proc are Tcl's own commands, so they go through the yosys command
yosys rename hd16 gate

read_slang $::env(EQUIV_RTL)
yosys rename hd16 gold
yosys proc

flatten gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
# Undefined bits count as a mismatch, so an undriven net cannot pass.
sat -verify -prove-asserts -enable_undef -set-def-inputs -show-ports miter
