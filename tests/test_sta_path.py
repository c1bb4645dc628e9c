from pathlib import Path

import pytest

from agdomi.bench.schedule import matching_rail
from agdomi.records import ROOT, load_corners
from block.tagcmp16 import sta_path
from block.tagcmp16.dp_wires import NETS, REF_NETS, read_include, read_spef
from agdomi.timing.reach import ReachError, table_reach
from agdomi.timing.verilog_writer import VerilogError, read_library
from block.tagcmp16.sta_path import (ARCS, INPUT_SLEW, Arc, PathError, Point, out_of_table, path_arcs, read_dcalc,
                                     read_path, run_ngspice, run_sta)

CASES = Path(__file__).parent / "cases" / "sta_path"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# In ngspice the leaf's arc is 58 to 68% of the path and the inverter's the rest,
# so a missing arc or a delay off by a factor of 2 lands far outside 10%.
TOLERANCE = 0.10

# report_dcalc and report_checks print the same lookup to the last of four digits
DIGIT = 1.5e-4


@pytest.fixture(scope="module", params=CORNERS)
def corner(request):
    return {corner.name: corner for corner in load_corners()}[request.param]


@pytest.fixture(scope="module")
def sta(corner, tmp_path_factory):
    log = run_sta(corner.name, tmp_path_factory.mktemp(f"sta_{corner.name}"))
    return path_arcs(read_path(log)), read_dcalc(log)


@pytest.fixture(scope="module")
def library(corner):
    return read_library(ROOT / "lib" / f"agdomi__{corner.name}.lib")


@pytest.fixture(scope="module")
def simulated(corner, tmp_path_factory, kit_load):
    return run_ngspice(corner, tmp_path_factory.mktemp(f"ngspice_{corner.name}") / "run", kit_load)


def cell_arcs(arcs):
    return [arc for arc in arcs if arc.instance]


def figures(corner, arcs, simulated):
    """STA and ngspice side by side, in ps: the leaf to the inverter's input, the inverter, the path."""
    _, inverter = cell_arcs(arcs)
    at_inverter = inverter.start.time
    rows = [("D_N[0] to E", at_inverter, simulated["leaf_delay"]),
            ("E to MISS", arcs[-1].end.time - at_inverter, simulated["inverter_delay"]),
            ("E slew", inverter.slew, simulated["e_slew"]),
            ("MISS slew", arcs[-1].end.slew, simulated["miss_slew"]),
            ("D_N[0] to MISS", arcs[-1].end.time, simulated["path_delay"])]
    lines = [f"{corner.name}: STA against ngspice"]
    for name, sta_ns, spice_s in rows:
        lines.append(f"  {name:15} {sta_ns * 1e3:7.1f} {spice_s * 1e12:7.1f} ps {sta_ns / (spice_s * 1e9) - 1:+7.1%}")
    for arc in arcs:
        load = f" {arc.load * 1e3:.2f} fF" if arc.instance else ""
        lines.append(f"  {arc}: {arc.delay * 1e3:.1f} ps, input slew {arc.slew * 1e3:.1f} ps{load}")
    return "\n".join(lines)


# OpenSTA on the routed block

def test_path_runs_through_the_leg_and_the_inverter(sta):
    arcs, _ = sta
    found = [(arc.instance, arc.cell, arc.start.pin, arc.end.pin) for arc in cell_arcs(arcs)]
    assert found == list(ARCS)
    assert [(arc.start.edge, arc.end.edge) for arc in cell_arcs(arcs)] == [("^", "v"), ("v", "^")]
    assert arcs[0].start.slew == pytest.approx(INPUT_SLEW, abs=1e-4)


def test_no_arc_past_its_table(sta, library):
    arcs, _ = sta
    found = out_of_table(arcs, library)
    assert not found, "looked up past the table:\n" + "\n".join(found)


def test_path_arcs_take_their_own_table_delay(sta):
    # OpenSTA times a net with several output drivers as parallel gates, and
    # divides the load part of each driver's delay among them. Only one leaf
    # pulls E in a compare, so the path must carry the leaf's own delay.
    arcs, single = sta
    wrong = []
    for arc in cell_arcs(arcs):
        key = (arc.start.name, arc.start.edge, arc.end.name, arc.end.edge)
        assert key in single, f"no report_dcalc of {arc}"
        if abs(arc.delay - single[key]) > DIGIT:
            wrong.append(f"{arc}: {arc.delay:.4f} ns on the path, {single[key]:.4f} ns from its own table")
    assert not wrong, "\n".join(wrong)


# ngspice on the extracted cells

def test_ngspice_runs_the_stated_vector(corner, simulated):
    vdd = corner.vdd
    assert simulated["e_before"] > 0.9 * vdd
    assert simulated["miss_before"] < 0.1 * vdd
    assert simulated["miss_end"] > 0.9 * vdd
    assert simulated["data_slew"] * 1e9 == pytest.approx(INPUT_SLEW, rel=0.01)


def test_wire_include_matches_the_spef():
    # STA reads 6_final.spef and ngspice the include, which is extracted apart
    # from it; the include rounds to 1 aF.
    include = read_include(sta_path.WIRES)
    nets = {node: net for net, node, _ in NETS + REF_NETS}
    spef = read_spef(sta_path.SPEF, [nets[node] for node in include])
    assert include == pytest.approx({node: spef[nets[node]] for node in include}, abs=1e-3)


def test_sta_within_tolerance_of_ngspice(corner, sta, simulated):
    arcs, _ = sta
    report = figures(corner, arcs, simulated)
    print("\n" + report)
    error = arcs[-1].end.time / (simulated["path_delay"] * 1e9) - 1
    assert abs(error) <= TOLERANCE, f"path off by {error:+.1%}\n{report}"


# Path report reader

def case(tmp_path, old=None, new=None, count=1):
    text = (CASES / "path.rpt").read_text()
    if old is not None:
        assert text.count(old) == count, old
        text = text.replace(old, new)
    path = tmp_path / "path.rpt"
    path.write_text(text)
    return path.read_text()


def test_reads_every_arc_of_the_case(tmp_path):
    arcs = path_arcs(read_path(case(tmp_path)))
    assert [str(arc) for arc in arcs] == [
        "wire D_N[0] to leaf0/D0_N",
        "leaf0 (agdomi__dpleaf4_1) D0_N ^ to E v",
        "wire leaf0/E to hsinv/A",
        "hsinv (agdomi__hsinv_4) A v to Y ^",
        "wire hsinv/Y to MISS"]
    leaf, inverter = cell_arcs(arcs)
    assert (leaf.delay, leaf.slew, leaf.load) == (0.25, 0.0302, 0.015)
    assert (inverter.delay, inverter.slew, inverter.load) == (0.15, 0.9, 0.012)
    assert arcs[-1].end.time == 0.401


def test_reads_each_dcalc_arc_of_the_case(tmp_path):
    assert read_dcalc(case(tmp_path)) == {
        ("leaf0/D0_N", "^", "leaf0/E", "v"): 0.25,
        ("hsinv/A", "^", "hsinv/Y", "v"): 0.21,
        ("hsinv/A", "v", "hsinv/Y", "^"): 0.15}


@pytest.mark.parametrize("old, new, message", [
    ("0.1200    0.2500", "0.1200    0.25x0", "cannot read path line"),
    ("   0.0150    0.1200", "  0.0150     0.1200", "cannot read path line"),
    ("   0.0150    0.1200    0.2500", "   0.0150    0.1200          ", "cannot read path line"),
    ("             0.9000    0.0005    0.2507 v hsinv/A", "             0.9000    0.0005    0.2507 v hsinv/A extra",
     "cannot read path line"),
    ("0.2000    0.1500    0.4007 ^ hsinv/Y (agdomi__hsinv_4)\n",
     "0.2000    0.1500    0.4007 ^ hsinv/Y (agdomi__hsinv_4)\n   clock reconvergence pessimism\n",
     "cannot read path line"),
    ("    0.1500    0.4007", "    0.1600    0.4007", "times do not add up"),
    ("                                 0.4010   data arrival time\n", "", "no data arrival time"),
    ("0.4010   data arrival time", "0.4011   data arrival time", "data arrival time 0.4011"),
    ("      Cap      Slew     Delay      Time   Description\n", "", "0 column headers"),
    ("Startpoint: D_N[0] (input port)", "Startpoint: D[0] (input port)", "does not start at input D_N"),
    ("Endpoint: MISS (output port)", "Endpoint: MISS_N[0] (output port)", "does not end at output MISS"),
    ("                       0.0000    0.0000 ^ input external delay\n", "", "cannot read path line"),
    ("   0.0120    0.2000    0.1500", "             0.2000    0.1500", "no load printed on hsinv/Y"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    with pytest.raises(PathError, match=message):
        path_arcs(read_path(case(tmp_path, old, new)))


def test_report_of_two_paths_fails(tmp_path):
    text = case(tmp_path)
    with pytest.raises(PathError, match="2 paths in the report"):
        read_path(text + text)


def test_dcalc_delay_without_its_arc_fails(tmp_path):
    with pytest.raises(PathError, match="a delay without its own arc"):
        read_dcalc(case(tmp_path, "D0_N ^ -> E v\n", ""))


# Table reach

def probe_arc(slew, load, edge="^"):
    start = Point("probe/A", "agdomi__probe_1", "v" if edge == "^" else "^", None, slew, 0.0, 0.1)
    end = Point("probe/Y", "agdomi__probe_1", edge, load, 0.05, 0.1, 0.2)
    return Arc(start, end)


def test_reach_follows_the_template_axes_and_a_table_index():
    library = read_library(CASES / "reach.lib")
    assert table_reach(library, "agdomi__probe_1", "A", "Y", "^") == {
        "cell_rise": (0.58, 0.05), "rise_transition": (0.42, 0.05)}


def test_slew_and_load_at_the_last_index_pass():
    library = read_library(CASES / "reach.lib")
    assert out_of_table([probe_arc(0.58, 0.05, "v"), probe_arc(0.42, 0.05)], library) == []


def test_slew_or_load_just_past_the_last_index_fails():
    library = read_library(CASES / "reach.lib")
    assert out_of_table([probe_arc(0.5801, 0.05, "v")], library) == [
        "probe (agdomi__probe_1) A ^ to Y v, cell_fall: input slew 0.5801 ns past its last index 0.58 ns",
        "probe (agdomi__probe_1) A ^ to Y v, fall_transition: input slew 0.5801 ns past its last index 0.58 ns"]
    assert out_of_table([probe_arc(0.4201, 0.0501)], library) == [
        "probe (agdomi__probe_1) A v to Y ^, cell_rise: load 50.10 fF past its last index 50 fF",
        "probe (agdomi__probe_1) A v to Y ^, rise_transition: input slew 0.4201 ns past its last index 0.42 ns",
        "probe (agdomi__probe_1) A v to Y ^, rise_transition: load 50.10 fF past its last index 50 fF"]


def test_arc_of_an_unknown_cell_or_pin_fails():
    library = read_library(CASES / "reach.lib")
    with pytest.raises(ReachError, match="0 cells agdomi__other_1"):
        table_reach(library, "agdomi__other_1", "A", "Y", "^")
    with pytest.raises(ReachError, match="no cell_rise or rise_transition table from B to Y"):
        table_reach(library, "agdomi__probe_1", "B", "Y", "^")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError, match="no Liberty file"):
        read_library(tmp_path / "absent.lib")


# The vector

def test_vector_fires_the_leg_of_the_path():
    cycle = sta_path.CYCLE
    assert cycle.address >> 0 & 1 == sta_path.CASE_VALUE
    assert cycle.rails[0] == "D_N" and sta_path.START == "D_N[0]"
    assert [bit for bit, rail in cycle.rails.items() if rail != matching_rail(cycle.address, bit)] == [0]
