# Pre-placement of the row cells and the MISS load
#
# A cell placed over a tap column makes tapcell skip that tap, and the
# diffusion around it then fails the latch-up rules (LU.2, LU.3), so
# place_group_rows stops on any cell that covers a column tapcell will fill.
source [file join [file dirname [info script]] place_group.tcl]

# row index, first site, instances from left to right
set group_rows {
  8  31 {pchbuf}
  9  31 {hsinv}
  10 31 {load0 load1 load2 load3}
}

place_group_rows $group_rows $::env(TAPCELL_TCL) $::env(TAP_CELL_NAME)
