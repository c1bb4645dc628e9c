# Routed block to SPEF, OpenRCX with the platform's rules
read_db $::env(WIRES_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(WIRES_SPEF)

# The flow's 6_final.v leaves out the antenna diodes that its SPEF still names, and
# OpenSTA warns on them. This netlist keeps every cell with a signal pin.
if { [info exists ::env(WIRES_VERILOG)] } {
  set supply_only {}
  foreach lib [[ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
      set signal 0
      foreach mterm [$master getMTerms] {
        if { [$mterm getSigType] == "SIGNAL" } {
          set signal 1
        }
      }
      if { !$signal } {
        lappend supply_only [$master getName]
      }
    }
  }
  write_verilog -remove_cells $supply_only $::env(WIRES_VERILOG)
}
