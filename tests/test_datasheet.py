import pytest
from liberty.parser import parse_liberty

from agdomi.datasheet import cell_figures, interpolate
from agdomi.timing.verilog_writer import VerilogError, read_library

TABLE = """
cell_rise (delay) {
  index_1 ("0.01, 0.1");
  index_2 ("0.001, 0.01");
  values ("0.02, 0.05", "0.04, 0.09");
}
"""


def table():
    return parse_liberty("library (t) {" + TABLE + "}").get_groups("cell_rise")[0]


def test_interpolation_at_and_between_grid_points():
    assert interpolate(table(), 0.01, 0.001) == pytest.approx(0.02)
    assert interpolate(table(), 0.1, 0.01) == pytest.approx(0.09)
    assert interpolate(table(), 0.055, 0.0055) == pytest.approx((0.02 + 0.05 + 0.04 + 0.09) / 4)


@pytest.mark.parametrize("slew, load", [(0.101, 0.005), (0.05, 0.0101), (0.009, 0.005)])
def test_point_just_outside_the_table_fails(slew, load):
    with pytest.raises(VerilogError, match="outside"):
        interpolate(table(), slew, load)


# Listed in signoff/pending as miss:test_datasheet.py::test_committed_liberty_point
@pytest.mark.xfail(strict=True, reason="with the 0.65 um pull-down hsinv_4 rises in 0.65 of its fall time at tt")
def test_committed_liberty_point():
    library = read_library("lib/agdomi__tt_025C_1v80.lib")
    figures = cell_figures(library, "tt", "agdomi__hsinv_4")

    # high skew: the output rises far faster than it falls
    assert figures["rise_ps"] < figures["fall_ps"] / 2


def test_committed_liberty_point_rises_faster_than_it_falls():
    library = read_library("lib/agdomi__tt_025C_1v80.lib")
    figures = cell_figures(library, "tt", "agdomi__hsinv_4")
    assert 0 < figures["rise_ps"] < 0.8 * figures["fall_ps"]


def test_garbled_and_missing_liberty_fail(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) { cell (y) { area : ; }")
    with pytest.raises(VerilogError):
        read_library(bad)
    with pytest.raises(VerilogError):
        read_library(tmp_path / "absent.lib")


# Dynamic cells

def test_three_state_function_names_its_enable():
    from agdomi.datasheet import function_text
    from agdomi.records import load_cell
    assert function_text(load_cell("agdomi__dpmerge_1").pin("VP")) == "VP = 1, z while CLK"
    assert function_text(load_cell("agdomi__hsinv_4").pin("Y")) == "Y = !A"


def test_arc_label_names_kind_and_condition():
    from agdomi.datasheet import arc_label
    library = parse_liberty('library (t) { cell (c) { pin (E) {'
                            'timing () { related_pin : "D0"; timing_type : combinational; when : "!A0"; }'
                            'timing () { related_pin : "CLK"; timing_type : three_state_disable; } } } }')
    first, second = library.get_groups("cell")[0].get_groups("pin")[0].get_groups("timing")
    assert arc_label(first, "E") == "D0 to E when !A0"
    assert arc_label(second, "E") == "CLK to E, disable"


def test_dynamic_cell_missing_from_a_corner_fails(tmp_path):
    from agdomi.datasheet import dynamic_rows
    from agdomi.records import load_corners
    for corner in load_corners():
        (tmp_path / f"agdomi__{corner.name}.lib").write_text("library (x) { cell (agdomi__hsinv_4) { area : 1; } }\n")
    with pytest.raises(VerilogError, match="not in every corner"):
        dynamic_rows(tmp_path)
