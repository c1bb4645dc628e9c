# hd16 for delay on sky130_fd_sc_hd, with the ABC recipe in $SYNTH_ABC_SCRIPT
yosys -import

set liberty $::env(SYNTH_LIBERTY)
set dont_use {}
foreach cell $::env(SYNTH_DONT_USE) {
  lappend dont_use -dont_use $cell
}

# the kit cells as blackboxes with directions, so check sees their drivers
read_liberty -lib $liberty
read_slang $::env(SYNTH_RTL)
hierarchy -check -top hd16
synth -flatten -top hd16

# ABC reads the driver and the load from this file, the load in fF
set constr [open $::env(SYNTH_OUT).constr w]
puts $constr "set_driving_cell sky130_fd_sc_hd__buf_2"
puts $constr "set_load 9.2"
close $constr
abc -liberty $liberty {*}$dont_use -constr $::env(SYNTH_OUT).constr -D 100 -script $::env(SYNTH_ABC_SCRIPT)
file delete $::env(SYNTH_OUT).constr

opt_clean -purge
check -assert
tee -q -o $::env(SYNTH_OUT).stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(SYNTH_OUT)
