# The floorplan's dead-logic removal keeps only one driver of a wired net
# unless the group is protected first. The flag is saved in the odb.
source [file join [file dirname [info script]] group.tcl]
protect_group
