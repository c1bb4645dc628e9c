# Pre-placement of the DP and reference groups and their loads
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
#
# The reference group sits in rows 2 to 6, with row 7 left empty between it
# and the DP group. A cdcmp4_1 is 43 sites wide with its E and CLK pins at its
# right end. It sits plain at 31-73 in the R0 rows and mirrored at 61-103 in
# the MX rows, against the taps at 30 and 60, so every E pin lies within
# sites 62 to 72. The nand4 in row 4 then takes each E_REF from the row above
# or below on the input under its pin.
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
  6  31 {ref0}
  5  61 {{ref2 mirrored}}
  4  51 {pchbuf_ref nand_ref ref_load0 ref_load1 ref_load2 ref_load3}
  3  61 {{ref3 mirrored}}
  2  31 {ref1}
}

place_group_rows $group_rows $::env(TAPCELL_TCL) $::env(TAP_CELL_NAME)
