# Instance list against the netlist
set listing $::env(REPORTS_DIR)/instances_before_route.txt
set out [open $listing w]
foreach inst [[ord::get_db_block] getInsts] {
  puts $out "[$inst getName] [[$inst getMaster] getName]"
}
close $out

set script [file join [file dirname [info script]] check_instances.py]
if { [catch { exec $::env(BLOCK_PYTHON) $script $::env(BLOCK_NETLIST) $listing 2>@1 } result] } {
  puts $result
  utl::error FLW 903 "The placed block differs from $::env(BLOCK_NETLIST), see the lines above"
}
puts $result
