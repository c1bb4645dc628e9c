# Pre-placement of the DP group and the MISS load
#
# A cell placed over a tap column makes tapcell skip that tap, and the
# diffusion around it then fails the latch-up rules (LU.2, LU.3), so
# place_group_rows stops on any cell that covers a column tapcell will fill.
#
# The leaves sit in rows 9 to 12 at sites 32-59 and 61-88, inside the only
# spans clear of taps in two adjacent rows (31-59 and 61-89), against the
# channel. Their E, VP and CLK pins are on the
# right edge, so the right column is mirrored and every leaf faces site 60,
# which is the channel for the E, VP and PCLK trunks. The merge straddles the
# channel in row 8, an R0 row without a tap at site 60.
source [file join [file dirname [info script]] place_group.tcl]

# row index, first site, instances from left to right
set group_rows {
  12 32 {leaf6}
  12 61 {{leaf7 mirrored}}
  11 32 {leaf4}
  11 61 {{leaf5 mirrored}}
  10 32 {leaf2}
  10 61 {{leaf3 mirrored}}
  9  32 {leaf0}
  9  61 {{leaf1 mirrored}}
  8  40 {pchbuf merge hsinv load0 load1 load2 load3}
}

place_group_rows $group_rows $::env(TAPCELL_TCL) $::env(TAP_CELL_NAME)
