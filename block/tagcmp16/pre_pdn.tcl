# Global connections skip dont_touch instances, which would leave our cells
# without supplies, so the flags are lifted for the power grid only.
source [file join [file dirname [info script]] group.tcl]
release_group
