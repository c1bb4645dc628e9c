# Pre-placement of the row cells and the MISS load
#
# tapcell -distance 14 puts a tap column every 30 sites from the core's left
# edge, alternating between even and odd rows. A cell placed over a column
# makes tapcell skip that tap, and the diffusion around it then fails the
# latch-up rules (LU.2, LU.3), so every row here stays within one gap.
set tap_pitch_sites 30

# row index, first site, instances from left to right
set group_rows {
  8  31 {pchbuf}
  9  31 {hsinv}
  10 31 {load0 load1 load2 load3}
}

set block [ord::get_db_block]
set rows [$block getRows]
set dbu [$block getDbUnitsPerMicron]

foreach {row_index first_site names} $group_rows {
  set row [lindex $rows $row_index]
  set site_width [[$row getSite] getWidth]
  set origin [$row getOrigin]
  set site $first_site

  foreach name $names {
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      utl::error FLW 901 "Pre-placement: no instance $name in the netlist"
    }

    set last_site [expr { $site + [[$inst getMaster] getWidth] / $site_width - 1 }]
    if { $site % $tap_pitch_sites == 0 || $site / $tap_pitch_sites != $last_site / $tap_pitch_sites } {
      utl::error FLW 902 "Pre-placement: $name at sites $site to $last_site of row $row_index covers a tap column"
    }

    set x [expr { double([lindex $origin 0] + $site * $site_width) / $dbu }]
    set y [expr { double([lindex $origin 1]) / $dbu }]
    place_inst -name $name -location [list $x $y] -orientation [$row getOrient] -status FIRM
    set site [expr { $last_site + 1 }]
  }
}
