# D to MISS path of the routed block at one corner
foreach liberty $::env(STA_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(STA_NETLIST)
link_design tagcmp16
read_spef $::env(STA_SPEF)
report_parasitic_annotation

# the input edge of the ngspice deck, and the A level of the leg's when condition
set_input_transition $::env(STA_INPUT_SLEW) [get_ports $::env(STA_FROM)]
set_case_analysis $::env(STA_CASE_VALUE) [get_ports $::env(STA_CASE_PORT)]

report_checks -from [get_ports $::env(STA_FROM)] -to [get_ports $::env(STA_TO)] -unconstrained \
  -path_delay max -fields {slew cap input_pins} -digits 4

# each cell arc alone, for the delay its own table gives
foreach {from to} $::env(STA_DCALC) {
  puts "dcalc $from $to"
  report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 4
}
