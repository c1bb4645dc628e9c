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


# Units, energy and the kit

LEVELS = """
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
"""

TEMPLATES = """
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("1, 2"); index_2 ("1, 2");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time; variable_2 : total_output_net_capacitance;
    index_1 ("1, 2"); index_2 ("1, 2");
  }
  power_lut_template (energy_load_first) {
    variable_1 : total_output_net_capacitance; variable_2 : input_transition_time;
    index_1 ("1, 2"); index_2 ("1, 2");
  }
"""


def header(time="1ns", capacitance="1, pf", voltage="1V", leakage="1nW"):
    return (f'library (t) {{ time_unit : "{time}"; voltage_unit : "{voltage}"; leakage_power_unit : "{leakage}"; '
            f"capacitive_load_unit ({capacitance}); " + LEVELS + TEMPLATES)


def grid_table(kind, template, first, second, rows):
    return (f'{kind} ({template}) {{ index_1 ("{", ".join(map(str, first))}"); '
            f'index_2 ("{", ".join(map(str, second))}"); '
            f'values ({", ".join(chr(34) + ", ".join(map(str, row)) + chr(34) for row in rows)}); }}')


def one_input_cell(slews, loads, time_scale, cap_scale, energy_scale, leak_scale, power_template="energy_2x2"):
    """Inverter c with fixed figures in ns, pF, pJ and nW, written in the library's units."""
    delay = [[0.02, 0.05], [0.04, 0.09]]
    energy = [[0.010, 0.012], [0.011, 0.016]]
    scaled = [[value * time_scale for value in row] for row in delay]
    rise = [[value * energy_scale for value in row] for row in energy]
    fall = [[-value / 2 * energy_scale for value in row] for row in energy]
    if power_template == "energy_load_first":
        first, second = loads, slews
        rise, fall = [list(row) for row in zip(*rise)], [list(row) for row in zip(*fall)]
    else:
        first, second = slews, loads
    return (f"cell (c) {{ area : 2.5; cell_leakage_power : {2 * leak_scale}; "
            f"pin (A) {{ direction : input; capacitance : {0.005 * cap_scale}; }} "
            f'pin (Y) {{ direction : output; function : "!A"; '
            f'timing () {{ related_pin : "A"; timing_type : combinational; '
            + grid_table("cell_rise", "delay_2x2", slews, loads, scaled)
            + grid_table("cell_fall", "delay_2x2", slews, loads, scaled)
            + '} internal_power () { related_pin : "A"; '
            + grid_table("rise_power", power_template, first, second, rise)
            + grid_table("fall_power", power_template, first, second, fall)
            + "} } }")


def base_library(power_template="energy_2x2"):
    return parse_liberty(header() + one_input_cell((0.01, 0.1), (0.001, 0.01), 1, 1, 1, 1, power_template) + "}")


def figures_at(library, slew, load):
    from agdomi.datasheet import library_units, point_figures
    return point_figures(library, library_units(library, "t"), "c", "A", "Y", slew, load, "t")


def test_energy_at_and_between_grid_points():
    assert figures_at(base_library(), 0.01, 0.001)["rise_fj"] == pytest.approx(10.0)
    assert figures_at(base_library(), 0.1, 0.01)["rise_fj"] == pytest.approx(16.0)
    assert figures_at(base_library(), 0.1, 0.01)["fall_fj"] == pytest.approx(-8.0)
    middle = figures_at(base_library(), 0.055, 0.0055)
    assert middle["rise_fj"] == pytest.approx((10 + 12 + 11 + 16) / 4)
    assert middle["cycle_fj"] == pytest.approx((10 + 12 + 11 + 16) / 8)


def test_energy_table_indexed_load_first_reads_the_same():
    ours, swapped = figures_at(base_library(), 0.03, 0.004), figures_at(base_library("energy_load_first"), 0.03, 0.004)
    assert swapped["rise_fj"] == pytest.approx(ours["rise_fj"])
    assert swapped["fall_fj"] == pytest.approx(ours["fall_fj"])
    assert ours["rise_fj"] != pytest.approx(ours["fall_fj"])


@pytest.mark.parametrize("slew, load", [(0.101, 0.005), (0.05, 0.0101), (0.0099, 0.005), (0.05, 0.00099)])
def test_energy_just_outside_the_table_fails(slew, load):
    with pytest.raises(VerilogError, match="outside"):
        figures_at(base_library(), slew, load)


def test_library_in_other_units_is_scaled():
    # ps, fF, mV and pW: energy comes in fF times mV squared, 1e-6 fJ, so 1 pJ is 1e9 of them
    scaled = parse_liberty(header("1ps", "1, ff", "1mV", "1pW")
                           + one_input_cell((10, 100), (1, 10), 1000, 1000, 1e9, 1000) + "}")
    ours, theirs = figures_at(base_library(), 0.055, 0.0055), figures_at(scaled, 0.055, 0.0055)
    for key in ("cap_ff", "rise_ps", "fall_ps", "rise_fj", "fall_fj", "leak_nw"):
        assert theirs[key] == pytest.approx(ours[key]), key


@pytest.mark.parametrize("change, message", [
    (dict(time="1us"), "time_unit 1us"),
    (dict(capacitance="1, nf"), "capacitive_load_unit"),
    (dict(voltage="1kV"), "voltage_unit 1kV"),
    (dict(leakage="1W"), "leakage_power_unit 1W"),
])
def test_library_in_units_we_do_not_read_is_refused(change, message):
    library = parse_liberty(header(**change) + one_input_cell((0.01, 0.1), (0.001, 0.01), 1, 1, 1, 1) + "}")
    with pytest.raises(VerilogError, match=message):
        figures_at(library, 0.05, 0.005)


def test_library_without_a_unit_is_refused():
    from agdomi.datasheet import library_units
    library = parse_liberty('library (t) { time_unit : "1ns"; capacitive_load_unit (1, pf); '
                            'leakage_power_unit : "1nW"; }')
    with pytest.raises(VerilogError, match="no voltage_unit"):
        library_units(library, "t")


@pytest.mark.parametrize("values", ['"0.02, 0.05", "0.04, x"', '"0.02, 0.05", "0.04"', '"0.02, 0.05"'])
def test_garbled_table_fails(values):
    library = parse_liberty("library (t) {" + TABLE.replace('"0.02, 0.05", "0.04, 0.09"', values) + "}")
    with pytest.raises(VerilogError):
        interpolate(library.get_groups("cell_rise")[0], 0.05, 0.005)


def test_missing_energy_table_fails():
    text = header() + one_input_cell((0.01, 0.1), (0.001, 0.01), 1, 1, 1, 1) + "}"
    start = text.index("fall_power")
    library = parse_liberty(text[:start] + text[text.index("}", start) + 1:])
    with pytest.raises(VerilogError, match="no fall_power"):
        figures_at(library, 0.05, 0.005)


@pytest.mark.parametrize("cut, message", [
    ("capacitance : 0.005; ", "capacitance None, not a number"),
    ("area : 2.5; ", "area None, not a number"),
])
def test_missing_cell_figure_fails(cut, message):
    text = header() + one_input_cell((0.01, 0.1), (0.001, 0.01), 1, 1, 1, 1) + "}"
    with pytest.raises(VerilogError, match=message):
        figures_at(parse_liberty(text.replace(cut, "")), 0.05, 0.005)


def test_hsinv_energy_at_tt_matches_the_table_by_hand():
    # lib/agdomi__tt_025C_1v80.lib, hsinv_4 A to Y, third slew (0.05 ns) and third load (0.012 pF):
    # rise_power 0.01735 pJ and fall_power -0.00484426 pJ. Both are far from C*VDD^2/2 = 19.4 fJ at 12 fF,
    # because the characteriser takes the load's C*VDD^2 out of the rise.
    path = "lib/agdomi__tt_025C_1v80.lib"
    figures = cell_figures(read_library(path), path, "agdomi__hsinv_4")
    assert figures["rise_fj"] == pytest.approx(17.35, rel=0.005)
    assert figures["fall_fj"] == pytest.approx(-4.844, rel=0.005)
    assert figures["cycle_fj"] == pytest.approx(12.51, rel=0.005)


def kit_cells(*names):
    from agdomi.datasheet import kit_liberty, read_cells
    return read_cells(kit_liberty(), names)


def test_kit_splits_the_load_energy_across_edges_and_ours_does_not():
    # the premise for comparing energy per rise and fall: between the two largest loads the kit's
    # rise_power grows by C*VDD^2/2 and its fall_power falls by as much, while ours stays flat
    from agdomi.datasheet import named
    vdd = 1.8
    for library, cell, pin, share in ((kit_cells("sky130_fd_sc_hd__inv_4"), "sky130_fd_sc_hd__inv_4", "Y", 0.5),
                                      (read_library("lib/agdomi__tt_025C_1v80.lib"), "agdomi__hsinv_4", "Y", 0.0)):
        power = named(named(library.get_groups("cell"), cell, "cells").get_groups("pin"), pin, "pins") \
            .get_groups("internal_power")[0]
        for kind, sign in (("rise_power", 1), ("fall_power", -1)):
            table = power.get_groups(kind)[0]
            loads, values = table.get_array("index_2").ravel(), table.get_array("values")
            slope = (values[2, -1] - values[2, -2]) / (loads[-1] - loads[-2])
            assert slope == pytest.approx(sign * share * vdd ** 2, abs=0.05 * vdd ** 2), (cell, kind)


def test_kit_cell_missing_fails(tmp_path):
    from agdomi.datasheet import kit_figures
    kit = tmp_path / "kit.lib"
    kit.write_text(header() + 'cell ("sky130_fd_sc_hd__buf_8") { area : 1; } }\n')
    with pytest.raises(VerilogError, match="no cell sky130_fd_sc_hd__inv_4"):
        kit_figures("lib", kit)
    with pytest.raises(VerilogError, match="no Liberty file"):
        kit_figures("lib", tmp_path / "absent.lib")


def test_kit_pin_missing_fails():
    from agdomi.datasheet import library_units, named, point_figures
    library = kit_cells("sky130_fd_sc_hd__inv_4")
    cell = named(library.get_groups("cell"), "sky130_fd_sc_hd__inv_4", "cells")
    cell.groups = [group for group in cell.groups if not (group.group_name == "pin" and "Y" in str(group.args[0]))]
    with pytest.raises(VerilogError, match="pins of sky130_fd_sc_hd__inv_4: 0 named Y"):
        point_figures(library, library_units(library, "kit"), "sky130_fd_sc_hd__inv_4", "A", "Y", 0.05, 0.012, "kit")


def test_kit_without_pdk_root_fails(monkeypatch):
    from agdomi.datasheet import kit_liberty
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(VerilogError, match="PDK_ROOT"):
        kit_liberty()


@pytest.mark.parametrize("text, message", [
    (header() + 'cell ("sky130_fd_sc_hd__inv_4") { area : 1; pin ("A") { direction : input; }\n', "not closed"),
    ('library (kit) { time_unit : ; cell ("sky130_fd_sc_hd__inv_4") { area : 1; } }\n', "kit.lib"),
    ("library (kit) { time_unit : \"1ns\"; }\n", "no cell groups"),
])
def test_garbled_kit_liberty_fails(tmp_path, text, message):
    from agdomi.datasheet import read_cells
    kit = tmp_path / "kit.lib"
    kit.write_text(text)
    with pytest.raises(VerilogError, match=message):
        read_cells(kit, ["sky130_fd_sc_hd__inv_4"])


def test_kit_cells_are_cut_out_whole():
    library = kit_cells("sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__xor2_1")
    assert [str(cell.args[0]).strip('"') for cell in library.get_groups("cell")] == [
        "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__xor2_1"]
    assert float(library.get_groups("cell")[0]["area"]) == pytest.approx(6.256)


def test_kit_measured_at_other_levels_fails():
    from agdomi.datasheet import same_levels, thresholds
    ours = thresholds(base_library(), "ours")
    other = parse_liberty(header().replace("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10")
                          + "}")
    with pytest.raises(VerilogError, match="slew_lower_threshold_pct_rise"):
        same_levels(ours, thresholds(other, "kit"), "ours", "kit")
    with pytest.raises(VerilogError, match="no slew_derate_from_library"):
        thresholds(parse_liberty(header().replace("slew_derate_from_library : 1;", "") + "}"), "kit")


# Picks of the slowest and the nearest

def constant(kind, value):
    return grid_table(kind, "delay_2x2", (0.01, 1), (0.0005, 0.1), [[value, value], [value, value]])


def arc(related, rise, fall, slope=0.05):
    return (f'timing () {{ related_pin : "{related}"; timing_type : combinational; '
            + constant("cell_rise", rise) + constant("cell_fall", fall)
            + constant("rise_transition", slope) + constant("fall_transition", slope) + "}")


def group_library(xor_rise, nor_fall, nor=None, slope=0.05, nor_capacitance=0.002):
    """xor2_1 and a nor with one input per entry of nor_fall, in ns and pF of constant tables."""
    from agdomi.datasheet import NOR, XOR
    pins = "ABCD"[:len(nor_fall)]
    return parse_liberty(
        header()
        + f'cell ("{XOR}") {{ area : 8; pin (A) {{ direction : input; capacitance : 0.004; }} '
          f'pin (B) {{ direction : input; capacitance : 0.004; }} pin (X) {{ direction : output; '
        + arc("A", xor_rise[0], 0.05, slope) + arc("B", xor_rise[1], 0.05, slope) + "} } "
        + f'cell ("{nor or NOR}") {{ area : 4; '
        + "".join(f"pin ({pin}) {{ direction : input; capacitance : {nor_capacitance}; }} " for pin in pins)
        + "pin (Y) { direction : output; "
        + "".join(arc(pin, 0.3, fall) for pin, fall in zip(pins, nor_fall)) + "} } }")


@pytest.mark.parametrize("xor_rise, nor_fall, path, total", [
    ((0.2, 0.1), (0.03, 0.03), "xor2_1 A to X rise, nor2_1 A to Y fall", 230.0),
    ((0.1, 0.2), (0.03, 0.03), "xor2_1 B to X rise, nor2_1 A to Y fall", 230.0),
    ((0.1, 0.1), (0.03, 0.06), "xor2_1 A to X rise, nor2_1 B to Y fall", 160.0),
    ((0.1, 0.1), (0.06, 0.03), "xor2_1 A to X rise, nor2_1 A to Y fall", 160.0),
])
def test_group_takes_its_slowest_path(xor_rise, nor_fall, path, total):
    from agdomi.datasheet import compare_group, library_units
    library = group_library(xor_rise, nor_fall)
    area, slowest = compare_group(library, library_units(library, "kit"), 0.06, 0.016, "kit")
    assert area == pytest.approx(20.0)
    assert slowest["fall"] == (pytest.approx(total), path)
    assert slowest["rise"][0] == pytest.approx(350.0)


# The reference beside four xor2_1 and a nor4

def four_bit_group(xor_rise=(0.1, 0.1), nor_fall=(0.03, 0.03, 0.03, 0.03), **change):
    from agdomi.datasheet import NOR4_DRIVES
    return group_library(xor_rise, nor_fall, NOR4_DRIVES[0], **change)


def four_bit_slowest(library, slew=0.06, load=0.006):
    from agdomi.datasheet import NOR4_DRIVES, NOR4_PINS, compare_group, library_units
    return compare_group(library, library_units(library, "kit"), slew, load, "kit", NOR4_DRIVES[0], NOR4_PINS)


@pytest.mark.parametrize("xor_rise, nor_fall, path, total", [
    ((0.2, 0.1), (0.03, 0.03, 0.03, 0.03), "xor2_1 A to X rise, nor4_1 A to Y fall", 230.0),
    ((0.1, 0.2), (0.03, 0.03, 0.03, 0.03), "xor2_1 B to X rise, nor4_1 A to Y fall", 230.0),
    ((0.1, 0.1), (0.03, 0.03, 0.03, 0.06), "xor2_1 A to X rise, nor4_1 D to Y fall", 160.0),
    ((0.1, 0.1), (0.06, 0.03, 0.03, 0.03), "xor2_1 A to X rise, nor4_1 A to Y fall", 160.0),
    ((0.1, 0.1), (0.03, 0.03, 0.06, 0.03), "xor2_1 A to X rise, nor4_1 C to Y fall", 160.0),
])
def test_four_bit_group_takes_its_slowest_path(xor_rise, nor_fall, path, total):
    area, slowest = four_bit_slowest(four_bit_group(xor_rise, nor_fall))
    assert area == pytest.approx(4 * 8 + 4)
    assert slowest["fall"] == (pytest.approx(total), path)
    assert slowest["rise"][0] == pytest.approx(350.0)


@pytest.mark.parametrize("change, point", [
    ({}, dict(load=0.1001)),
    (dict(slope=1.001), {}),
])
def test_four_bit_group_just_past_the_nor_table_fails(change, point):
    # The tables reach 0.1 pF and 1 ns, and the xor2_1's transition is the nor4's input slew.
    assert four_bit_slowest(four_bit_group(slope=1.0), load=0.1)[1]["fall"][0] == pytest.approx(130.0)
    with pytest.raises(VerilogError, match="outside"):
        four_bit_slowest(four_bit_group(**change), **point)


def test_four_bit_group_with_a_nor_arc_missing_fails():
    library = four_bit_group()
    nor = library.get_groups("cell")[1]
    (out,) = [pin for pin in nor.get_groups("pin") if str(pin.args[0]) == "Y"]
    out.groups = [group for group in out.groups if str(group.get("related_pin")).strip('"') != "C"]
    with pytest.raises(VerilogError, match="0 timing groups from C"):
        four_bit_slowest(library)


def test_four_bit_group_with_a_table_missing_fails():
    library = four_bit_group()
    timing = library.get_groups("cell")[1].get_groups("pin")[-1].get_groups("timing")[2]
    timing.groups = [group for group in timing.groups if group.group_name != "cell_fall"]
    with pytest.raises(VerilogError, match="cell_fall table is missing"):
        four_bit_slowest(library)


def test_four_bit_group_with_a_garbled_nor_capacitance_fails():
    with pytest.raises(VerilogError, match="capacitance x, not a number"):
        four_bit_slowest(four_bit_group(nor_capacitance="x"))


def drives_library(capacitances, first_pin="A"):
    """The kit's nor4 drives with the given input capacitance in pF on all four pins."""
    from agdomi.datasheet import NOR4_DRIVES
    cells = ""
    for drive, capacitance in zip(NOR4_DRIVES, capacitances):
        pins = "".join(f"pin ({pin}) {{ direction : input; capacitance : {capacitance}; }} "
                       for pin in first_pin + "BCD")
        cells += f'cell ("{drive}") {{ area : 1; {pins}}} '
    return parse_liberty(header() + cells + "}")


@pytest.mark.parametrize("target_ff, pick", [(2.99, 0), (3.0, 0), (3.01, 1), (5.99, 1), (6.01, 2), (0.5, 0),
                                             (20.0, 2)])
def test_nearest_nor4_drive_in_both_orders(target_ff, pick):
    from agdomi.datasheet import NOR4_DRIVES, library_units, nearest_drive
    library = drives_library((0.002, 0.004, 0.008))
    units = library_units(library, "kit")
    for drives in (NOR4_DRIVES, NOR4_DRIVES[::-1]):
        chosen, loads = nearest_drive(library, units, target_ff, "kit", drives)
        assert chosen == NOR4_DRIVES[pick], drives
        assert loads == {drive: pytest.approx(value) for drive, value in zip(NOR4_DRIVES, (2.0, 4.0, 8.0))}


@pytest.mark.parametrize("library, message", [
    (lambda: drives_library((0.002, 0.004)), "0 named sky130_fd_sc_hd__nor4_4"),
    (lambda: drives_library((0.002, "x", 0.008)), "capacitance x, not a number"),
    (lambda: drives_library((0.002, 0.004, 0.008), first_pin="E"), "0 named A"),
])
def test_nearest_nor4_drive_with_a_drive_missing_or_garbled_fails(library, message):
    from agdomi.datasheet import library_units, nearest_drive
    library = library()
    with pytest.raises(VerilogError, match=message):
        nearest_drive(library, library_units(library, "kit"), 1.0, "kit")


def test_reference_data_pins_missing_or_garbled_fail():
    from agdomi.datasheet import REFERENCE, input_capacitance, library_units
    library = parse_liberty(header() + f'cell ({REFERENCE}) {{ pin (D0) {{ direction : input; capacitance : ; }} '
                            "pin (D1) { direction : input; capacitance : 0.001; } } }")
    units = library_units(library, "ours")
    assert input_capacitance(library, units, REFERENCE, ["D1"], "ours") == pytest.approx(1.0)
    with pytest.raises(VerilogError, match="not a number"):
        input_capacitance(library, units, REFERENCE, ["D0", "D1"], "ours")
    with pytest.raises(VerilogError, match="0 named D2"):
        input_capacitance(library, units, REFERENCE, ["D1", "D2"], "ours")
    with pytest.raises(VerilogError, match="no input pins"):
        input_capacitance(library, units, REFERENCE, [], "ours")


def test_kit_four_bit_group_is_four_xor2_1_and_nor4_1():
    # the reference's data pins take about 1.1 fF, and the kit's nor4_1 2.4 fF, nor4_2 4.4 fF, nor4_4 8.6 fF
    from agdomi.datasheet import NOR4_DRIVES, NOR4_PINS, XOR, compare_group, library_units, nearest_drive
    library = kit_cells(XOR, *NOR4_DRIVES)
    units = library_units(library, "kit")
    chosen, loads = nearest_drive(library, units, 1.09, "kit")
    assert chosen == "sky130_fd_sc_hd__nor4_1"
    assert loads["sky130_fd_sc_hd__nor4_1"] == pytest.approx(2.412)
    area, slowest = compare_group(library, units, 0.06, 0.006, "kit", chosen, NOR4_PINS)
    assert area == pytest.approx(4 * 8.7584 + 6.256)
    assert slowest["rise"][0] > slowest["fall"][0] > 0


def test_kit_without_a_nor4_drive_fails(tmp_path):
    from agdomi.datasheet import kit_figures, kit_liberty
    kit = tmp_path / "kit.lib"
    kit.write_text(kit_liberty().read_text().replace('cell ("sky130_fd_sc_hd__nor4_2")',
                                                     'cell ("sky130_fd_sc_hd__nor4_2_gone")'))
    with pytest.raises(VerilogError, match="no cell sky130_fd_sc_hd__nor4_2"):
        kit_figures("lib", kit)


def test_slowest_data_arc_leaves_out_the_clock():
    from agdomi.datasheet import slowest_data_arc
    rows = [("D0 to E", "fall", 220.0, 800.0, None), ("D1 to E", "fall", 225.0, 800.0, None),
            ("CLK to E", "rise", 300.0, 260.0, None)]
    assert slowest_data_arc(rows) == (225.0, "D1 to E")
    rows[0], rows[1] = ("D0 to E", "fall", 225.5, 800.0, None), ("D1 to E", "fall", 220.0, 800.0, None)
    assert slowest_data_arc(rows) == (225.5, "D0 to E")
    with pytest.raises(VerilogError, match="no data arc"):
        slowest_data_arc(rows[2:])


def test_nearer_in_both_orders():
    from agdomi.datasheet import nearer
    ours = {"area": 10.0, "cap_ff": 5.0, "rise_ps": 100.0, "fall_ps": 100.0, "cycle_fj": 50.0}
    first = {"area": 10.0, "cap_ff": 4.0, "rise_ps": 120.0, "fall_ps": 101.0, "cycle_fj": 40.0}
    second = {"area": 12.0, "cap_ff": 7.0, "rise_ps": 110.0, "fall_ps": 80.0, "cycle_fj": 51.0}
    assert nearer(ours, first, second) == (["area", "input capacitance", "falling delay"],
                                           ["rising delay", "energy"])
    assert nearer(ours, second, first) == (["rising delay", "energy"],
                                           ["area", "input capacitance", "falling delay"])
