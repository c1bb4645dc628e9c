source [file join [file dirname [info script]] group.tcl]
protect_group
