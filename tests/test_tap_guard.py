import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block" / "tagcmp16"
FLOORPLAN = ROOT / "build" / "block" / "tagcmp16" / "2_1_floorplan.odb"
ROWS = Path(__file__).parent / "cases" / "tagcmp16" / "tap_guard_rows.txt"

# Tcl buffers stdout on a pipe, so the driver sets it line buffered; otherwise
# the logger's error lines fall outside their "== case" section.
DRIVER = r"""
fconfigure stdout -buffering line
read_db $::env(GUARD_FLOORPLAN)
source $::env(GUARD_PLACE)
set block [ord::get_db_block]
set rows [$block getRows]

proc row_of { y } {
  set index 0
  foreach row $::rows {
    if { [lindex [$row getOrigin] 1] == $y } {
      return $index
    }
    incr index
  }
  return none
}

# 2_1_floorplan.odb already holds the hook's FIRM placement, which place_inst
# refuses to move. Unplace the group first, as it is when the flow runs the hook.
proc unplace_group {} {
  foreach name {pchbuf hsinv load0 load1 load2 load3} {
    [$::block findInst $name] setPlacementStatus NONE
  }
}

puts "== product"
unplace_group
if { [catch { source $::env(GUARD_HOOK) } message] } {
  puts "stopped: $message"
} else {
  foreach name {pchbuf hsinv load0 load1 load2 load3} {
    set inst [$block findInst $name]
    lassign [$inst getLocation] x y
    set row [lindex $rows [row_of $y]]
    set site [expr { ($x - [lindex [$row getOrigin] 0]) / [[$row getSite] getWidth] }]
    puts "$name row [row_of $y] site $site"
  }
}

puts "== guard columns"
set distance [tap_distance $::env(TAPCELL_TCL)]
set master [tap_master $::env(TAP_CELL_NAME)]
for { set index 0 } { $index < [llength $rows] } { incr index } {
  set sites {}
  foreach tap [tap_columns $rows $index $master $distance] {
    lappend sites [lindex $tap 0]
  }
  puts "$index: $sites"
}

puts "== tapcell columns"
suppress_message TAP 5
source $::env(TAPCELL_TCL)
set taps {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == $::env(TAP_CELL_NAME) } {
    lassign [$inst getLocation] x y
    set row [lindex $rows [row_of $y]]
    dict lappend taps [row_of $y] [expr { ($x - [lindex [$row getOrigin] 0]) / [[$row getSite] getWidth] }]
  }
}
for { set index 0 } { $index < [llength $rows] } { incr index } {
  set sites {}
  if { [dict exists $taps $index] } {
    set sites [lsort -integer [dict get $taps $index]]
  }
  puts "$index: $sites"
}

set channel [open $::env(GUARD_ROWS)]
foreach line [split [read $channel] "\n"] {
  set line [string trim $line]
  if { $line == "" || [string index $line 0] == "#" } {
    continue
  }
  set names [lassign $line case row_index first_site]
  puts "== $case"
  unplace_group
  set group_rows [list $row_index $first_site $names]
  if { [catch { place_group_rows $group_rows $::env(TAPCELL_TCL) $::env(TAP_CELL_NAME) } message] } {
    puts "stopped: $message"
  } else {
    puts placed
  }
}
close $channel
"""

STOPS = {
    "row8_ends_on_30": "pchbuf at sites 20 to 30 of row 8",
    "row8_starts_on_30": "pchbuf at sites 30 to 40 of row 8",
    "row9_ends_on_60": "hsinv at sites 55 to 60 of row 9",
    "row9_starts_on_60": "hsinv at sites 60 to 65 of row 9",
    "row17_ends_on_30": "hsinv at sites 25 to 30 of row 17",
    "row10_fourth_load_on_30": "load3 at sites 30 to 32 of row 10",
}

PASSES = [
    "row8_ends_short_of_30",
    "row8_starts_after_30",
    "row9_ends_short_of_60",
    "row9_starts_after_60",
    "row8_over_60",
    "row9_over_30",
]


def tap_cell_name(platform):
    config = (platform / "config.mk").read_text()
    match = re.search(r"^export TAP_CELL_NAME\s*=\s*(\S+)", config, re.MULTILINE)
    assert match, f"no TAP_CELL_NAME in {platform / 'config.mk'}"
    return match.group(1)


def sections(text):
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = found.setdefault(line[3:], [])
        elif current is not None:
            current.append(line)
    return found


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    assert FLOORPLAN.is_file(), f"no {FLOORPLAN}; build the block first"
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd"
    driver = tmp_path_factory.mktemp("tap_guard") / "driver.tcl"
    driver.write_text(DRIVER)
    env = dict(
        os.environ,
        GUARD_FLOORPLAN=str(FLOORPLAN),
        GUARD_PLACE=str(BLOCK / "place_group.tcl"),
        GUARD_HOOK=str(BLOCK / "post_floorplan.tcl"),
        GUARD_ROWS=str(ROWS),
        TAPCELL_TCL=str(platform / "tapcell.tcl"),
        TAP_CELL_NAME=tap_cell_name(platform),
    )
    run = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(driver)],
        env=env, capture_output=True, text=True, timeout=120,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return sections(run.stdout)


def test_product_placement_passes(outcomes):
    assert outcomes["product"] == [
        "pchbuf row 8 site 31",
        "hsinv row 9 site 31",
        "load0 row 10 site 31",
        "load1 row 10 site 34",
        "load2 row 10 site 37",
        "load3 row 10 site 40",
    ]


def test_guard_columns_are_tapcell_columns(outcomes):
    assert outcomes["guard columns"] == outcomes["tapcell columns"]


@pytest.mark.parametrize("case, where", STOPS.items())
def test_cover_by_one_site_stops(outcomes, case, where):
    assert outcomes[case] == [
        f"[ERROR FLW-0902] Pre-placement: {where} covers a tap column",
        "stopped: FLW-0902",
    ]


@pytest.mark.parametrize("case", PASSES)
def test_clear_of_columns_passes(outcomes, case):
    assert outcomes[case] == ["placed"]
