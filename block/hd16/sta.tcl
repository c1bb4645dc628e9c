# D to MISS of hd16 at one corner, each bit alone
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design hd16
if {$::env(STA_SPEF) ne ""} {
  read_spef $::env(STA_SPEF)
  report_parasitic_annotation
}

# FO4 on MISS, four inv_1 input pins of this corner's Liberty
set inverter_pin [get_lib_pins */sky130_fd_sc_hd__inv_1/A]
set_load [expr {4 * [get_property $inverter_pin capacitance]}] [get_ports MISS]
set_input_transition $::env(STA_INPUT_SLEW) [all_inputs]
puts "load [get_property $inverter_pin capacitance] x 4"

# One bit mismatches and every other bit matches, so the XOR trees of the other
# bits are constant and the case analysis leaves only bit i's arcs. A[i] picks
# which D edge is the mismatch.
set address $::env(STA_ADDRESS)
for {set bit 0} {$bit < 16} {incr bit} {
  if {$bit > 0} {
    unset_case_analysis [get_ports "D\[$bit\]"]
  }
  foreach a {0 1} {
    for {set other 0} {$other < 16} {incr other} {
      set value [expr {$other == $bit ? $a : ($address >> $other) & 1}]
      set_case_analysis $value [get_ports "A\[$other\]"]
      if {$other != $bit} {
        set_case_analysis $value [get_ports "D\[$other\]"]
      }
    }
    foreach miss {rise fall} {
      set data [expr {($a == 0) == ($miss eq "rise") ? "rise" : "fall"}]
      puts "vector bit $bit a $a data $data miss $miss"
      report_checks -${data}_from [get_ports "D\[$bit\]"] -${miss}_to [get_ports MISS] \
        -unconstrained -path_delay max -digits 4
    }
  }
}
puts "vectors done"
