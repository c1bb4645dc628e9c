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

proc site_of { inst } {
  lassign [$inst getLocation] x y
  set row [lindex $::rows [row_of $y]]
  return [expr { ($x - [lindex [$row getOrigin] 0]) / [[$row getSite] getWidth] }]
}

# 2_1_floorplan.odb already holds the hook's FIRM placement, which place_inst
# refuses to move. Unplace the group first, as it is when the flow runs the hook.
proc unplace_group {} {
  foreach name $::env(GUARD_GROUP) {
    [$::block findInst $name] setPlacementStatus NONE
  }
}

puts "== product"
unplace_group
if { [catch { source $::env(GUARD_HOOK) } message] } {
  puts "stopped: $message"
} else {
  foreach name $::env(GUARD_GROUP) {
    set inst [$block findInst $name]
    lassign [$inst getLocation] x y
    puts "$name row [row_of $y] site [site_of $inst] [$inst getOrient]"
  }
}

# distance in um of each leaf pin from the middle of site 60
puts "== channel"
set row [lindex $rows 0]
set middle [expr { [lindex [$row getOrigin] 0] + 60.5 * [[$row getSite] getWidth] }]
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] != "agdomi__dpleaf4_1" } {
    continue
  }
  foreach pin {E VP CLK} {
    set box [[$inst findITerm $pin] getBBox]
    set centre [expr { ([$box xMin] + [$box xMax]) / 2.0 }]
    puts [format "%s %s %.3f" [$inst getName] $pin [expr { abs($centre - $middle) / 1000.0 }]]
  }
}

puts "== orientation"
foreach orientation {R0 MX R90} {
  if { [catch { puts "$orientation [mirrored_orientation $orientation]" } message] } {
    puts "stopped: $message"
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
    foreach entry $names {
      set inst [$block findInst [lindex $entry 0]]
      puts "[$inst getName] [site_of $inst] [$inst getOrient]"
    }
  }
}
close $channel
"""

GROUP = ["leaf0", "leaf1", "leaf2", "leaf3", "leaf4", "leaf5", "leaf6", "leaf7", "merge",
         "pchbuf", "hsinv", "load0", "load1", "load2", "load3",
         "ref0", "ref1", "ref2", "ref3", "nand_ref", "pchbuf_ref",
         "ref_load0", "ref_load1", "ref_load2", "ref_load3"]
LEAF_WIDTH = 12.88

STOPS = {
    "row8_ends_on_30": "pchbuf at sites 20 to 30 of row 8",
    "row8_starts_on_30": "pchbuf at sites 30 to 40 of row 8",
    "row9_ends_on_60": "hsinv at sites 55 to 60 of row 9",
    "row9_starts_on_60": "hsinv at sites 60 to 65 of row 9",
    "row17_ends_on_30": "hsinv at sites 25 to 30 of row 17",
    "row10_fourth_load_on_30": "load3 at sites 30 to 32 of row 10",
    "row9_mirrored_leaf_starts_on_60": "leaf1 at sites 60 to 87 of row 9",
    "row10_leaf_ends_on_30": "leaf2 at sites 3 to 30 of row 10",
    "row10_mirrored_leaf_ends_on_90": "leaf3 at sites 63 to 90 of row 10",
    "row9_merge_over_60": "merge at sites 51 to 64 of row 9",
    "row5_mirrored_ref_starts_on_60": "ref2 at sites 60 to 102 of row 5",
    "row6_ref_starts_on_30": "ref0 at sites 30 to 72 of row 6",
    "row6_ref_ends_on_90": "ref0 at sites 48 to 90 of row 6",
    "row0_ref_between_edge_taps": "ref1 at sites 31 to 73 of row 0",
    "row4_nand_ends_on_30": "nand_ref at sites 21 to 30 of row 4",
}

# placed instances: name, first site, orientation
PASSES = {
    "row8_ends_short_of_30": ["pchbuf 19 R0"],
    "row8_starts_after_30": ["pchbuf 31 R0"],
    "row9_ends_short_of_60": ["hsinv 54 MX"],
    "row9_starts_after_60": ["hsinv 61 MX"],
    "row8_over_60": ["pchbuf 55 R0"],
    "row9_over_30": ["hsinv 25 MX"],
    "row9_mirrored_leaf_starts_after_60": ["leaf1 61 R180"],
    "row10_leaf_ends_short_of_30": ["leaf2 2 R0"],
    "row10_mirrored_leaf_ends_short_of_90": ["leaf3 62 MY"],
    "row10_plain_then_mirrored": ["leaf2 32 R0", "leaf3 60 MY"],
    "row8_merge_over_60": ["merge 51 R0"],
    "row5_mirrored_ref_starts_after_60": ["ref2 61 R180"],
    "row6_ref_ends_short_of_90": ["ref0 47 R0"],
    "row3_mirrored_ref_left_of_60": ["ref3 17 R180"],
    "row4_nand_over_60": ["nand_ref 55 R0"],
}

PRODUCT = [
    "leaf0 row 9 site 32 MX",
    "leaf1 row 9 site 61 R180",
    "leaf2 row 10 site 32 R0",
    "leaf3 row 10 site 61 MY",
    "leaf4 row 11 site 32 MX",
    "leaf5 row 11 site 61 R180",
    "leaf6 row 12 site 32 R0",
    "leaf7 row 12 site 61 MY",
    "merge row 8 site 51 R0",
    "pchbuf row 8 site 40 R0",
    "hsinv row 8 site 65 R0",
    "load0 row 8 site 71 R0",
    "load1 row 8 site 74 R0",
    "load2 row 8 site 77 R0",
    "load3 row 8 site 80 R0",
    "ref0 row 6 site 31 R0",
    "ref1 row 2 site 31 R0",
    "ref2 row 5 site 61 R180",
    "ref3 row 3 site 61 R180",
    "nand_ref row 4 site 62 R0",
    "pchbuf_ref row 4 site 51 R0",
    "ref_load0 row 4 site 72 R0",
    "ref_load1 row 4 site 75 R0",
    "ref_load2 row 4 site 78 R0",
    "ref_load3 row 4 site 81 R0",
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
        GUARD_GROUP=" ".join(GROUP),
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
    assert outcomes["product"] == PRODUCT


def test_group_is_off_the_edge_rows(outcomes):
    last = len(outcomes["guard columns"]) - 1
    rows = {int(line.split()[2]) for line in outcomes["product"]}
    assert last == 17 and rows and not rows & {0, last}


def test_leaf_pins_face_the_channel(outcomes):
    distances = {tuple(line.split()[:2]): float(line.split()[2]) for line in outcomes["channel"]}
    assert len(distances) == 8 * 3
    # each pin on the channel side of its leaf; a leaf facing away puts them near 12 um
    assert max(distances.values()) < LEAF_WIDTH / 2, distances


def test_mirrored_orientations(outcomes):
    assert outcomes["orientation"] == [
        "R0 MY",
        "MX R180",
        "[ERROR FLW-0905] Pre-placement: no mirrored orientation for a row in R90",
        "stopped: FLW-0905",
    ]


def test_guard_columns_are_tapcell_columns(outcomes):
    assert outcomes["guard columns"] == outcomes["tapcell columns"]


@pytest.mark.parametrize("case, where", STOPS.items())
def test_cover_by_one_site_stops(outcomes, case, where):
    assert outcomes[case] == [
        f"[ERROR FLW-0902] Pre-placement: {where} covers a tap column",
        "stopped: FLW-0902",
    ]


@pytest.mark.parametrize("case, placed", PASSES.items())
def test_clear_of_columns_passes(outcomes, case, placed):
    assert outcomes[case] == ["placed"] + placed


def test_unknown_word_in_entry_stops(outcomes):
    assert outcomes["row9_unknown_word"] == [
        "[ERROR FLW-0906] Pre-placement: cannot read instance entry 'leaf1 flipped'",
        "stopped: FLW-0906",
    ]
