# CLK drives only the two precharge buffers, and both are dont_touch. CTS
# would stop on disconnecting them (ODB-0370) to put a tree in front of them,
# so CLK is left out of CTS. The comparators take CLK straight, as the benches do.
set_cts_config -skip_nets CLK
