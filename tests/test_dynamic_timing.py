import numpy as np
import pytest
from liberty.parser import parse_liberty

from agdomi.records import ROOT, Cell, Pin, load_cell, load_corners
from agdomi.timing import dynamic, liberty_writer, measure, runs, verilog_writer
from agdomi.timing.grids import Grid, grid_for, point_index
from agdomi.timing.runs import Edge

from pathlib import Path

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def ramp(time, start, length, low, high):
    return low + (high - low) * np.clip((time - start) / length, 0, 1)


# Waveforms of the runs

def test_wave_points():
    points = runs.wave(False, [Edge(0.1, 0.05, True), Edge(0.5, 0.1, False)])
    assert points == ((0.0, 0.0), (0.1, 0.0), (0.15, 1.0), (0.5, 1.0), (0.6, 0.0))
    assert runs.wave(True, ()) == ((0.0, 1.0),)


@pytest.mark.parametrize("edges", [
    [Edge(0.1, 0.05, True), Edge(0.5, 0.05, True)],
    [Edge(0.1, 0.05, True), Edge(0.149, 0.05, False)],
    [Edge(0.1, 0.0, True)],
])
def test_edge_that_repeats_or_overlaps_fails(edges):
    with pytest.raises(runs.RunError):
        runs.wave(False, edges)


def test_times_land_on_the_tenth_of_a_picosecond():
    points = runs.wave(False, [Edge(0.1 + 1 / 12, 1 / 12, True)])
    assert points[1][0] == 0.1833 and points[2][0] == 0.2667


def test_hold_just_longer_than_its_ramps():
    assert runs.hold(1.0, 1.061, 1e-3).siemens[3] == (1.031, 1e-3)
    with pytest.raises(runs.RunError, match="too short"):
        runs.hold(1.0, 1.03, 1e-3)


# Devices that drive an output

def test_drivers_are_found_by_their_nets():
    found = runs.drivers(CASES / "timing_merge.spice", "CLK", "E", "VPWR")
    assert found == ("@m.xcell.x1.msky130_fd_pr__pfet_01v8_hvt[id]", "@m.xcell.x2.msky130_fd_pr__pfet_01v8_hvt[id]")
    assert runs.drivers(CASES / "timing_merge.spice", "CLK", "VP", "VPWR") == (
        "@m.xcell.x0.msky130_fd_pr__pfet_01v8_hvt[id]",)


def test_output_with_no_driver_fails():
    with pytest.raises(runs.RunError, match="no pfet from VP to VGND"):
        runs.drivers(CASES / "timing_merge.spice", "CLK", "VP", "VGND")


# Deck text

def probe_cell():
    return Cell("agdomi__probe_1", (Pin("CLK", "input", "signal"), Pin("VGND", "inout", "ground"),
                                    Pin("VPWR", "inout", "power"), Pin("E", "output", "signal", "1", "CLK")))


def probe_run(**changes):
    fields = dict(name="one", waves={"CLK": runs.wave(False, [Edge(0.1, 0.05, True)])}, load_pf=0.002,
                  stop_ns=1.0, step_ns=0.01, measures=())
    fields.update(changes)
    return runs.Run(**fields)


def test_deck_holds_fixture_probes_and_one_thread(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    corner = load_corners()[1]
    text = runs.deck(probe_cell(), corner, [netlist], ["cwire_e E VGND 5f"], [probe_run()],
                     [{"CLK": 0}, {"CLK": 1}], models=tmp_path / "models.spice", probes=("@m.xcell.x1.mp[id]",))
    assert "set num_threads=1" in text
    assert "xcell clk vgnd vpwr e agdomi__probe_1" in text
    assert "cwire_e E VGND 5f" in text
    assert "save all @m.xcell.x1.mp[id]" in text
    assert "alter cload_e = 0.002p" in text
    assert f"alter @vclk[pwl] = [ 0 {corner.vdd:g} 1 {corner.vdd:g} ]" in text
    assert text.count("\nop\n") == 2


def test_run_that_ends_on_its_output_clears_the_stop(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    text = runs.deck(probe_cell(), load_corners()[0], [netlist], [], [probe_run(until=("E", True, 0.85, 0.5))],
                     [], models=netlist)
    lines = text.splitlines()
    assert lines[lines.index("stop when time > 5e-10 when v(e) > 1.53") + 1].startswith("tran ")
    assert lines[lines.index("wrdata one.txt " + " ".join(runs.vectors(probe_cell()))) + 2] == "delete all"


def test_deck_with_missing_netlist_wave_or_state_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    with pytest.raises(runs.RunError, match="no netlist"):
        runs.deck(probe_cell(), load_corners()[0], [netlist], [], [probe_run()], [])
    netlist.write_text("* empty\n")
    with pytest.raises(runs.RunError, match="no wave for CLK"):
        runs.deck(probe_cell(), load_corners()[0], [netlist], [], [probe_run(waves={})], [], models=netlist)
    with pytest.raises(runs.RunError, match="does not set every input"):
        runs.deck(probe_cell(), load_corners()[0], [netlist], [], [probe_run()], [{}], models=netlist)


PROBE_NETLIST = """.subckt agdomi__probe_1 CLK VGND VPWR E
R0 CLK CLK__a_1 10
C0 CLK__a_1 VGND 1f
R1 E E__a_2 10
C1 E__a_2 VGND 1f
X0 E__a_2 CLK__a_1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends agdomi__probe_1
"""


def test_state_is_every_node_but_those_sources_drive(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(PROBE_NETLIST)
    fixture = ["cwire_e E VGND 5f", "esense sense VGND E VGND 1", "rsense sense filtered 1k"]
    nodes = runs.state_nodes(probe_cell(), [netlist], fixture)
    assert nodes == ["e", "xcell.e__a_2", "filtered"]


def test_runs_from_one_start_share_its_transient(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(PROBE_NETLIST)
    start = runs.Start("up", {"CLK": runs.wave(False, [Edge(0.1, 0.05, True)])}, 0.002, 2.0, 0.1)
    waves = {"CLK": runs.wave(True, [Edge(0.1, 0.05, False)])}
    plan = [probe_run(name="first", waves=waves, start=start), probe_run(),
            probe_run(name="second", waves=waves, start=start)]
    text = runs.deck(probe_cell(), load_corners()[0], [netlist], [], plan, [], models=netlist)
    assert ".ic v(xcell.e__a_2)={state_1}" in text
    assert text.count("alterparam state_1 = $&xcell.e__a_2") == 3
    assert text.count("\nreset\n") == 3
    lines = text.splitlines()
    trans = [line for line in lines if line.startswith("tran ")]
    assert trans == ["tran 0.01n 1n 0 0.01n", "tran 0.1n 2n 1.99999n 0.1n", "tran 0.01n 1n 0 0.01n",
                     "tran 0.01n 1n 0 0.01n"]
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["one.txt", "first.txt", "second.txt"]
    other = runs.Start("up", start.waves, 0.004, 2.0, 0.1)
    with pytest.raises(runs.RunError, match="another start is named up"):
        runs.deck(probe_cell(), load_corners()[0], [netlist], [],
                  [probe_run(start=start), probe_run(name="two", start=other)], [], models=netlist)


# Measures on made-up waveforms

def falling_output(delay_s, slew_s):
    time = np.linspace(0, 2e-9, 4001)
    source = ramp(time, 0.5e-9, 0.1e-9, 0, VDD)
    start = 0.55e-9 + delay_s - slew_s / 0.6 / 2
    out = ramp(time, start, slew_s / 0.6, VDD, 0)
    return {"time": time, "v(d0)": source, "v(e)": out}


def test_delay_and_slew_of_a_falling_output():
    waves = falling_output(200e-12, 300e-12)
    delay = runs.Delay(("k",), "D0", True, "E", False, 0.4).figure(waves, VDD)
    slew = runs.Slew(("k",), "E", False, 0.4).figure(waves, VDD)
    assert delay == pytest.approx(200e-12, abs=0.5e-12)
    assert slew == pytest.approx(300e-12, abs=0.5e-12)


def test_delay_with_the_output_edge_reversed_fails():
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        runs.Delay(("k",), "D0", True, "E", True, 0.4).figure(falling_output(200e-12, 300e-12), VDD)


def charge_waves(charge):
    time = np.linspace(0, 1e-9, 1001)
    current = np.where((time > 0.2e-9) & (time < 0.3e-9), -charge / 0.1e-9, 0.0)
    return {"time": time, "i(vd0)": current}


def test_charge_over_swing():
    capacitance = runs.Charge(("k",), "D0", True, 0.1, 0.5).figure(charge_waves(1.8e-15), VDD)
    assert capacitance == pytest.approx(1e-15, rel=2e-3)


def test_charge_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        runs.Charge(("k",), "D0", False, 0.1, 0.5).figure(charge_waves(1.8e-15), VDD)


def pulled(charge, siemens=0.1):
    """An output held by its pull while the target falls by VDD, drawing charge."""
    time = np.linspace(0, 1e-9, 1001)
    current = np.where((time > 0.2e-9) & (time < 0.3e-9), charge / 0.1e-9, 0.0)
    return {"time": time, "v(pull_e)": np.full_like(time, siemens), "v(e)": current / siemens,
            "v(aim_e)": np.zeros_like(time)}


def test_pull_charge_less_the_load():
    capacitance = runs.PullCharge(("k",), "E", False, 0.1, 0.5, 0.001).figure(pulled(5.4e-15), VDD)
    assert capacitance == pytest.approx(2e-15, rel=2e-3)


def test_pull_charge_below_the_load_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        runs.PullCharge(("k",), "E", False, 0.1, 0.5, 0.0031).figure(pulled(5.4e-15), VDD)


def releasing(off_s, before=100e-6):
    """CLK rising from 0.5 ns over 0.1 ns, and a device current that decays after it."""
    time = np.linspace(0, 1.5e-9, 15001)
    clock = ramp(time, 0.5e-9, 0.1e-9, 0, VDD)
    current = before * np.where(time < 0.5e-9, 1.0, np.exp(-(time - 0.5e-9) / ((off_s + 0.05e-9) / np.log(100))))
    return {"time": time, "v(clk)": clock, "@m.x[id]": current}


def test_release_at_one_percent():
    release = runs.Release(("k",), "CLK", ("@m.x[id]",), 0.5, 0.01)
    assert release.figure(releasing(20e-12), VDD) == pytest.approx(20e-12, abs=0.2e-12)
    # shares just above and just below what is left at the end of the window
    waves = releasing(20e-12)
    left = waves["@m.x[id]"][-1] / waves["@m.x[id]"][0]
    runs.Release(("k",), "CLK", ("@m.x[id]",), 0.5, left * 1.01).figure(waves, VDD)
    with pytest.raises(measure.MeasureError, match="no falling crossing"):
        runs.Release(("k",), "CLK", ("@m.x[id]",), 0.5, left * 0.99).figure(waves, VDD)


def test_release_before_the_input_midpoint_fails():
    with pytest.raises(measure.MeasureError, match="not be positive"):
        runs.Release(("k",), "CLK", ("@m.x[id]",), 0.5, 0.01).figure(releasing(-1e-12), VDD)


def test_release_of_an_idle_or_unwatched_output_fails():
    with pytest.raises(measure.MeasureError, match="do not drive"):
        runs.Release(("k",), "CLK", ("@m.x[id]",), 0.5, 0.01).figure(releasing(20e-12, before=0.9e-6), VDD)
    with pytest.raises(measure.MeasureError, match="no devices"):
        runs.Release(("k",), "CLK", (), 0.5, 0.01).figure(releasing(20e-12), VDD)


def test_level_just_past_its_tolerance_fails():
    waves = falling_output(200e-12, 300e-12)
    runs.Level("E", 1.0, 0.05, 0.4, "high").figure(waves, VDD)
    waves["v(e)"] = waves["v(e)"] - 0.0901
    with pytest.raises(measure.MeasureError, match="high"):
        runs.Level("E", 1.0, 0.05, 0.4, "high").figure(waves, VDD)


def test_run_names_the_failed_measure_and_refuses_a_key_twice():
    waves = falling_output(200e-12, 300e-12)
    run = probe_run(measures=(runs.Slew(("k",), "E", True, 0.4),))
    with pytest.raises(measure.MeasureError, match="^one: "):
        runs.measure_run(run, waves, VDD)
    run = probe_run(measures=(runs.Slew(("k",), "E", False, 0.4), runs.Slew(("k",), "E", False, 0.4)))
    with pytest.raises(runs.RunError, match="twice"):
        runs.measure_run(run, waves, VDD)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        runs.measure_all(probe_cell(), [probe_run()], tmp_path, VDD)


# Fixture from the signoff configuration

CONFIG = """
[library]
cells = ["agdomi__dpleaf4_1"]
[[cell]]
name = "agdomi__dpleaf4_1"
fixture = \"\"\"
xmerge CLK VGND VNB VPB VPWR E VP agdomi__dpmerge_1

cwire_e E VGND 5f
\"\"\"
"""


def test_fixture_is_read_from_the_configuration(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    fixture = dynamic.fixture_lines("agdomi__dpleaf4_1", path)
    assert fixture == ["xmerge CLK VGND VNB VPB VPWR E VP agdomi__dpmerge_1", "cwire_e E VGND 5f"]
    assert dynamic.subcircuits(fixture) == ["agdomi__dpmerge_1"]
    assert dynamic.fixture_lines("agdomi__dpmerge_1", path) == []


def test_project_fixture_loads_seven_idle_leaves_and_eight_leaf_pins():
    fixture = dynamic.fixture_lines("agdomi__dpleaf4_1")
    assert dynamic.subcircuits(fixture) == ["agdomi__dpmerge_1", "dpleaf4_1_idle7", "dpleaf4_1_pins8"]
    includes = [line.split()[1] for line in fixture if line.startswith(".include")]
    assert includes == [str(ROOT / "build" / "extracted" / f"{name}.spice")
                        for name in ("dpleaf4_1_idle7", "dpleaf4_1_pins8")]
    assert [line.split()[-1] for line in fixture if line.startswith("xidle")] == ["dpleaf4_1_idle7"]


def test_project_fixture_gives_the_merge_and_idle_leaves_a_copy_of_clk():
    fixture = dynamic.fixture_lines("agdomi__dpleaf4_1")
    clocks = {line.split()[0]: line.split()[1:-1] for line in fixture if line.startswith(("xmerge", "xidle"))}
    assert clocks["xmerge"][0] == "clk_copy" and clocks["xidle"][2] == "clk_copy"
    # a current source that copies CLK into 1 Ohm draws nothing from the pin
    assert "gclk_copy VGND clk_copy CLK VGND 1" in fixture and "rclk_copy clk_copy VGND 1" in fixture
    assert not [line for line in fixture if line.split()[0][0] in "vf" and "CLK" in line.split()[1:3]]


def test_fixture_include_is_made_absolute_and_read(tmp_path):
    (tmp_path / "idle.spice").write_text(".subckt idle A\nc1 A 0 1f\n.ends\n")
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.replace("cwire_e", ".include 'idle.spice'\ncwire_e"))
    fixture = dynamic.fixture_lines("agdomi__dpleaf4_1", path, root=tmp_path)
    assert fixture[1] == f".include {tmp_path / 'idle.spice'}"
    assert dynamic.included_subcircuits(fixture) == ["idle"]


@pytest.mark.parametrize("line, message", [
    (".include", "not one .include"),
    (".include a.spice b.spice", "not one .include"),
    (".include missing.spice", "missing, run make extract"),
])
def test_bad_or_missing_fixture_include_fails(tmp_path, line, message):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.replace("cwire_e", f"{line}\ncwire_e"))
    with pytest.raises(dynamic.DynamicError, match=message):
        dynamic.included_subcircuits(dynamic.fixture_lines("agdomi__dpleaf4_1", path, root=tmp_path))


@pytest.mark.parametrize("text, message", [
    (None, "no signoff configuration"),
    ("[[cell]\nname = 1", "Expected"),
    ('[[cell]]\nname = "agdomi__dpleaf4_1"\n[[cell]]\nname = "agdomi__dpleaf4_1"\n', "2 \\[\\[cell\\]\\] entries"),
])
def test_missing_or_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "config.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(dynamic.DynamicError, match=message):
        dynamic.fixture_lines("agdomi__dpleaf4_1", path)


def test_fixture_instance_without_subcircuit_fails():
    with pytest.raises(dynamic.DynamicError, match="no subcircuit"):
        dynamic.subcircuits(["xmerge CLK"])


# Side states

@pytest.mark.parametrize("other", [200.0, 201.9])
def test_characterised_side_state_within_tolerance_passes(other):
    delays = {"A1=0": 200e-12, "A1=1": other * 1e-12}
    assert dynamic.slowest_side(delays, "A1=0", 0.01) == max(delays.values())


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slower_side_state_fails(order):
    values = [200e-12, 202.1e-12]
    delays = {"A1=0": values[order[0]], "A1=1": values[order[1]]}
    chosen = "A1=0" if delays["A1=0"] < delays["A1=1"] else "A1=1"
    with pytest.raises(dynamic.DynamicError, match="slower than the characterised"):
        dynamic.slowest_side(delays, chosen, 0.01)


def test_side_state_missing_or_garbled_fails():
    with pytest.raises(dynamic.DynamicError, match="not simulated"):
        dynamic.slowest_side({"A1=1": 200e-12}, "A1=0", 0.01)
    with pytest.raises(measure.MeasureError):
        dynamic.slowest_side({"A1=0": 200e-12, "A1=1": float("nan")}, "A1=0", 0.01)


# Plans of the two cells

def test_table_with_a_missing_point_fails():
    grid = Grid((0.1, 0.2), (0.001, 0.002), 1.0, 0.0)
    figures = {("E", "D0", "cell_fall", i, j): 1e-10 for i in range(2) for j in range(2)}
    assert dynamic.table(figures, ("E", "D0", "cell_fall"), grid) == [[1e-10, 1e-10], [1e-10, 1e-10]]
    del figures[("E", "D0", "cell_fall", 1, 0)]
    with pytest.raises(dynamic.DynamicError, match="slew 1, load 0"):
        dynamic.table(figures, ("E", "D0", "cell_fall"), grid)


def test_leaf_plan_against_its_record():
    leaf = dynamic.plan_for(load_cell("agdomi__dpleaf4_1"), CASES / "timing_merge.spice")
    grid = grid_for("agdomi__dpleaf4_1")
    plan = leaf.runs()
    names = [run.name for run in plan]
    assert len(names) == len(set(names))
    points = len(grid.slews_ns) * len(grid.loads_pf)
    assert len(plan) == 1 + 5 * points + 4
    assert len(leaf.leakage_states()) == 8
    assert len(grid.slews_ns) > 2 and len(grid.loads_pf) > 2
    # the datasheet point is a grid point
    i, j = point_index("agdomi__dpleaf4_1", grid)
    assert grid.slews_ns[i] == 0.06


def test_leaf_data_run_rises_after_the_clock_with_its_leg_enabled():
    leaf = dynamic.plan_for(load_cell("agdomi__dpleaf4_1"), CASES / "timing_merge.spice")
    run = leaf.data_run("probe", "D0_N", "A0", 1, "A1", 0, 2, 1)
    start = run.start
    assert run.waves["A0"] == start.waves["A0"] == ((0.0, 1.0),)
    assert run.waves["CLK"] == ((0.0, 1.0),)
    assert start.load_pf == run.load_pf
    clock_high = start.waves["CLK"][2][0]
    edge = run.waves["D0_N"][1][0]
    assert start.stop_ns + edge == pytest.approx(clock_high + leaf.DATA_WAIT_NS, abs=1e-4)
    assert start.waves["D0_N"] == ((0.0, 0.0),)
    ramp = grid_for("agdomi__dpleaf4_1").slews_ns[2] / 0.6
    assert run.waves["D0_N"][2][0] - edge == pytest.approx(ramp, abs=1e-4)
    assert run.until[:3] == ("E", False, 0.15)
    assert run.until[3] == pytest.approx(edge, abs=1e-4)


def test_leaf_data_runs_share_a_start_by_address_state_and_load():
    leaf = dynamic.plan_for(load_cell("agdomi__dpleaf4_1"), CASES / "timing_merge.spice")
    starts = {}
    for run in leaf.runs():
        if run.start is not None:
            assert starts.setdefault(run.start.name, run.start) == run.start
    loads = len(grid_for("agdomi__dpleaf4_1").loads_pf)
    # three address states over the grid, both addresses high at the datasheet load,
    # and the miss before each precharge run
    assert len(starts) == 3 * loads + 1 + loads
    assert leaf.data_run("a", "D0", "A0", 0, "A1", 0, 0, 1).start == leaf.data_run("b", "D1", "A1", 0, "A0", 0, 4, 1).start


def test_leaf_precharge_run_holds_e_until_the_clock_falls():
    leaf = dynamic.plan_for(load_cell("agdomi__dpleaf4_1"), CASES / "timing_merge.spice")
    run = leaf.precharge_run(1, 1)
    start = run.start
    clock_falls = run.waves["CLK"][1][0]
    assert run.pulls["E"].siemens[0] == (0.0, leaf.HOLD_SIEMENS)
    assert run.pulls["E"].siemens[-1] == (clock_falls, 0.0)
    assert run.waves["D0"] == ((0.0, 0.0),)
    data_falls = start.waves["D0"][3][0]
    assert data_falls < start.stop_ns
    assert start.pulls["E"].siemens[-1] == (pytest.approx(start.pulls["E"].siemens[1][0] + 0.03), leaf.HOLD_SIEMENS)


def test_leaf_with_a_swapped_leg_fails():
    record = load_cell("agdomi__dpleaf4_1")
    function = record.pin("E").function.replace("(!A0 & D0)", "(A0 & D0)").replace("(A0 & D0_N)", "(!A0 & D0_N)")
    pins = tuple(Pin(p.name, p.direction, p.use, function if p.name == "E" else p.function) for p in record.pins)
    with pytest.raises(dynamic.DynamicError, match="does not match the function"):
        dynamic.plan_for(Cell(record.name, pins), CASES / "timing_merge.spice")


def test_merge_plan_watches_each_precharge_pmos():
    merge = dynamic.plan_for(load_cell("agdomi__dpmerge_1"), CASES / "timing_merge.spice")
    assert merge.probes["VP"] == ("@m.xcell.x0.msky130_fd_pr__pfet_01v8_hvt[id]",)
    plan = merge.runs()
    grid = grid_for("agdomi__dpmerge_1")
    assert len(plan) == 3 + 2 * len(grid.slews_ns) * len(grid.loads_pf) + len(grid.slews_ns)


def test_merge_with_another_enable_fails():
    record = load_cell("agdomi__dpmerge_1")
    pins = tuple(Pin(p.name, p.direction, p.use, p.function, "!CLK" if p.three_state else None)
                 for p in record.pins)
    with pytest.raises(dynamic.DynamicError, match="lets go"):
        dynamic.plan_for(Cell(record.name, pins), CASES / "timing_merge.spice")


def test_static_cell_has_no_plan():
    with pytest.raises(dynamic.DynamicError, match="not a dynamic cell"):
        dynamic.plan_for(load_cell("agdomi__hsinv_4"), CASES / "timing_merge.spice")


# Liberty and Verilog of a dynamic cell

SLEWS, LOADS = [0.02, 0.1, 0.6], [0.001, 0.01, 0.03]


def grid_of(base):
    return [[base * (1 + i) * (1 + j) for j in range(3)] for i in range(3)]


def dynamic_result(corner, three_state_cap=0.004):
    arcs = [
        {"pin": "E", "related": "CLK", "type": "three_state_enable", "sense": "negative_unate", "when": None,
         "slews_ns": SLEWS, "loads_pf": LOADS,
         "tables": {"cell_rise": grid_of(50e-12), "rise_transition": grid_of(60e-12)}},
        {"pin": "E", "related": "CLK", "type": "three_state_disable", "sense": "positive_unate", "when": None,
         "slews_ns": SLEWS, "loads_pf": LOADS, "tables": {"cell_fall": grid_of(10e-12), "fall_transition": 0.0}},
        {"pin": "Y", "related": "D", "type": "combinational", "sense": "negative_unate", "when": "!S",
         "slews_ns": SLEWS, "loads_pf": LOADS, "tables": {"cell_fall": grid_of(100e-12)}},
    ]
    return {
        "cell": "agdomi__probe_1", "corner": corner.name, "vdd": corner.vdd,
        "inputs": {"CLK": {"rise_pf": 0.002, "fall_pf": 0.0021}, "D": {"rise_pf": 0.001, "fall_pf": 0.001},
                   "S": {"rise_pf": 0.001, "fall_pf": 0.001}},
        "outputs": {"E": {"function": "1", "three_state": "CLK", "capacitance_pf": three_state_cap},
                    "Y": {"function": "!(D & !S)"}},
        "arcs": arcs,
        "leakage": [{"when": "!CLK", "watts": 1e-11}, {"when": "CLK", "watts": 3e-11}],
    }


def dynamic_library(corner, **changes):
    result = dynamic_result(corner)
    result.update(changes)
    return parse_liberty(liberty_writer.liberty_text(corner, [result], {"agdomi__probe_1": 5.0}))


def test_dynamic_cell_round_trip():
    corner = load_corners()[0]
    cell = dynamic_library(corner).get_group("cell", "agdomi__probe_1")
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.02)
    assert float(cell.get_group("pin", "CLK")["capacitance"]) == pytest.approx(0.0021)
    pin = cell.get_group("pin", "E")
    assert str(pin["three_state"]).strip('"') == "CLK"
    assert float(pin["capacitance"]) == pytest.approx(0.004)
    disable = [t for t in pin.get_groups("timing") if str(t["timing_type"]) == "three_state_disable"][0]
    assert str(disable["timing_sense"]) == "positive_unate"
    assert disable.get_groups("fall_transition")[0].args == ["scalar"]
    timing = cell.get_group("pin", "Y").get_group("timing")
    assert str(timing["when"]).strip('"') == "!S"
    assert timing.get_group("cell_fall").get_array("values")[2][2] == pytest.approx(0.9)


def test_passive_pin_is_kept_without_timing_and_with_its_capacitance():
    corner = load_corners()[0]
    cell = dynamic_library(corner, passive={"VP": {"capacitance_pf": 0.00097}}).get_group("cell", "agdomi__probe_1")
    pin = cell.get_group("pin", "VP")
    assert str(pin["direction"]) == "inout"
    assert float(pin["capacitance"]) == pytest.approx(0.00097)
    assert not pin.get_groups("timing")
    assert not dynamic_library(corner).get_group("cell", "agdomi__probe_1").get_groups("pin", "VP")


def test_wired_output_carries_its_capacitance():
    corner = load_corners()[0]
    result = dynamic_result(corner)
    result["outputs"]["Y"].update({"direction": "inout", "capacitance_pf": 0.00065})
    cell = parse_liberty(liberty_writer.liberty_text(corner, [result], {"agdomi__probe_1": 5.0})).get_group(
        "cell", "agdomi__probe_1")
    pin = cell.get_group("pin", "Y")
    assert str(pin["direction"]) == "inout" and float(pin["capacitance"]) == pytest.approx(0.00065)
    assert cell.get_group("pin", "E")["capacitance"] is not None


@pytest.mark.parametrize("cap", [0.0, None])
def test_three_state_output_without_capacitance_fails(cap):
    corner = load_corners()[0]
    result = dynamic_result(corner)
    result["outputs"]["E"]["capacitance_pf"] = cap
    with pytest.raises(liberty_writer.LibertyError, match="three-state output pin E has no positive capacitance"):
        liberty_writer.liberty_text(corner, [result], {"agdomi__probe_1": 5.0})


@pytest.mark.parametrize("cap", [0.0, -1e-4, None])
def test_inout_pin_without_capacitance_fails(cap):
    corner = load_corners()[0]
    passive = dynamic_result(corner)
    passive["passive"] = {"VP": {} if cap is None else {"capacitance_pf": cap}}
    wired = dynamic_result(corner)
    wired["outputs"]["Y"]["direction"] = "inout"
    if cap is not None:
        wired["outputs"]["Y"]["capacitance_pf"] = cap
    for result, pin in ((passive, "VP"), (wired, "Y")):
        with pytest.raises(liberty_writer.LibertyError, match=f"inout pin {pin} has no positive capacitance"):
            liberty_writer.liberty_text(corner, [result], {"agdomi__probe_1": 5.0})


def test_dynamic_cell_with_missing_pieces_fails():
    corner = load_corners()[0]
    for change, message in (({"leakage": []}, "no leakage states"),
                            ({"inputs": {"D": {"rise_pf": 0.0, "fall_pf": 0.001}}}, "not positive")):
        result = dynamic_result(corner)
        result.update(change)
        with pytest.raises(liberty_writer.LibertyError, match=message):
            liberty_writer.liberty_text(corner, [result], {"agdomi__probe_1": 5.0})
    result = dynamic_result(corner)
    result["arcs"] = result["arcs"][:2]
    with pytest.raises(liberty_writer.LibertyError, match="output Y has no arcs"):
        liberty_writer.liberty_text(corner, [result], {"agdomi__probe_1": 5.0})


@pytest.mark.parametrize("order", [(0.5, 0.6), (0.6, 0.5)])
def test_default_max_transition_with_a_dynamic_cell(order):
    corner = load_corners()[0]
    dynamic_cell = dynamic_result(corner)
    for arc in dynamic_cell["arcs"]:
        arc["slews_ns"] = [0.02, 0.1, order[0]]
    static = {"cell": "agdomi__probe_2", "slews_ns": [0.01, 0.1, order[1]], "loads_pf": [0.001]}
    assert liberty_writer.max_transition([dynamic_cell, static]) == pytest.approx(0.5)


def test_specify_paths_of_a_dynamic_cell(tmp_path):
    corner = load_corners()[0]
    path = tmp_path / "probe.lib"
    path.write_text(liberty_writer.liberty_text(corner, [dynamic_result(corner)], {"agdomi__probe_1": 5.0}))
    delays = verilog_writer.arc_delays([(path, verilog_writer.read_library(path))], "agdomi__probe_1")
    assert verilog_writer.path_line("CLK", "E", delays) == "    (CLK => E) = (0.200, 0.040, 0.040);"
    assert verilog_writer.path_line("D", "Y", delays) == "    (D => Y) = (0.400);"


def test_three_state_path_without_its_disable_fails():
    delays = {("CLK", "E", "three_state_enable"): {"cell_rise": 0.1}}
    with pytest.raises(verilog_writer.VerilogError, match="enable and a disable"):
        verilog_writer.path_line("CLK", "E", delays)
    delays[("CLK", "E", "three_state_disable")] = {"cell_rise": 0.02}
    with pytest.raises(verilog_writer.VerilogError, match="let go from high"):
        verilog_writer.path_line("CLK", "E", delays)


def test_corners_with_different_arcs_fail(tmp_path):
    tt, ss = load_corners()[:2]
    paths = []
    for corner, arcs in ((tt, 3), (ss, 2)):
        result = dynamic_result(corner)
        result["arcs"] = result["arcs"][:arcs]
        if arcs == 2:
            result["outputs"].pop("Y")
        paths.append(tmp_path / f"{corner.name}.lib")
        paths[-1].write_text(liberty_writer.liberty_text(corner, [result], {"agdomi__probe_1": 5.0}))
    libraries = [(path, verilog_writer.read_library(path)) for path in paths]
    with pytest.raises(verilog_writer.VerilogError, match="differs from the first corner"):
        verilog_writer.arc_delays(libraries, "agdomi__probe_1")


def test_dynamic_module_drives_z_while_clock_is_high():
    record = load_cell("agdomi__dpmerge_1")
    delays = {("CLK", pin, kind): values for pin in ("E", "VP") for kind, values in
              (("three_state_enable", {"cell_rise": 0.1}), ("three_state_disable", {"cell_fall": 0.02}))}
    text = verilog_writer.dynamic_module_text(record, delays)
    assert "assign E = (CLK) ? 1'bz : (1);" in text
    assert text.index("(CLK => E)") < text.index("(CLK => VP)")
    # the merge lets go of both: the leaves' weak 1 stands for Kw
    assert "weak" not in text


def test_wired_leaf_pulls_low_until_its_clock_falls():
    record = load_cell("agdomi__dpleaf4_1")
    delays = {(pin, "E", "combinational"): {"cell_fall": 0.3} for pin in ("D0", "D0_N", "D1", "D1_N")}
    delays[("CLK", "E", "combinational")] = {"cell_rise": 0.2}
    text = verilog_writer.dynamic_module_text(record, delays)
    assert "  assign E_low = ~CLK ? 1'b0 : ~(~(CLK & ((~A0 & D0) | (A0 & D0_N) | (~A1 & D1) | (A1 & D1_N)))) " \
           "? 1'b1 : E_low;" in text
    assert "  assign (strong0, weak1) E = E_low ? 1'b0 : 1'b1;" in text
    assert "  inout E;" in text


@pytest.mark.parametrize("function, found", [("!(CLK & (A | B))", "CLK"), ("!(CLK & A)", None),
                                             ("!(A & CLK) | !B", None), ("!(Q & (A | B))", None)])
def test_wired_pin_finds_its_one_precharge_input(function, found):
    cell = Cell("agdomi__probe_1", (Pin("A", "input", "signal"), Pin("B", "input", "signal"),
                                    Pin("CLK", "input", "signal"),
                                    Pin("E", "output", "signal", function, wired=True)))
    if found:
        assert verilog_writer.precharge_input(cell, cell.pin("E")) == found
    else:
        with pytest.raises(verilog_writer.VerilogError, match="needs one input that precharges it"):
            verilog_writer.precharge_input(cell, cell.pin("E"))


# Waveform files with repeated times

def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def test_repeated_time_is_dropped_only_when_asked(tmp_path):
    path = tmp_path / "run.txt"
    write_rows(path, [(t, v, t, v) for t, v in ((0.0, 0.0), (1e-12, 1.0), (1e-12, 1.1), (2e-12, 2.0))])
    waves = measure.read_wrdata(path, ("v(a)", "v(b)"), drop_repeats=True)
    assert list(waves["v(a)"]) == [0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.read_wrdata(path, ("v(a)", "v(b)"))


def test_time_that_goes_back_fails_even_with_repeats_dropped(tmp_path):
    path = tmp_path / "run.txt"
    write_rows(path, [(t, 0.0, t, 0.0) for t in (0.0, 2e-12, 1e-12, 3e-12)])
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.read_wrdata(path, ("v(a)", "v(b)"), drop_repeats=True)


# Datasheet points, which the own benches read without interpolation

def test_datasheet_points_are_grid_points():
    from agdomi.timing.grids import DYNAMIC_POINTS
    for name in DYNAMIC_POINTS:
        grid = grid_for(name)
        i, j = point_index(name, grid)
        assert (grid.slews_ns[i], grid.loads_pf[j]) == DYNAMIC_POINTS[name]


def test_datasheet_point_off_the_grid_fails():
    grid = Grid((0.02, 0.061), (0.0005, 0.006), 1.0, 0.0)
    with pytest.raises(KeyError, match="not a grid point"):
        point_index("agdomi__dpmerge_1", grid)


# reference comparator

REFERENCE_NETLIST = """.subckt agdomi__cdcmp4_1 A0 A1 A2 A3 CLK D0 D0_N D1 D1_N D2 D2_N D3 D3_N VGND VNB VPB VPWR E
R0 E E__a1 1.0
R1 keep_fb keep_fb__b2 2.0
X0 E__a1 keep_fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
"""


def test_reference_holds_every_piece_of_e_high_and_its_keeper_gate_low(tmp_path):
    path = tmp_path / "agdomi__cdcmp4_1.spice"
    path.write_text(REFERENCE_NETLIST)
    cell = load_cell("agdomi__cdcmp4_1")
    plan = dynamic.plan_for(cell, path, grid_for(cell.name))
    (line,) = plan.nodeset(path, 1.8)
    assert line.split()[1:] == ["v(e)=1.8", "v(xcell.E__a1)=1.8", "v(xcell.keep_fb)=0", "v(xcell.keep_fb__b2)=0"]


LEAF_FIXTURE = ["xmerge clk_copy VGND VNB VPB VPWR E VP agdomi__dpmerge_1"]
MERGE_NETLIST = """.subckt agdomi__dpmerge_1 CLK VGND VNB VPB VPWR E VP
X0 kw_mid kw_fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
"""


def test_leaf_holds_every_piece_of_e_high_and_the_merge_keeper_gate_low(tmp_path):
    path = tmp_path / "agdomi__dpleaf4_1.spice"
    path.write_text(REFERENCE_NETLIST.replace("agdomi__cdcmp4_1 A0 A1 A2 A3 CLK D0 D0_N D1 D1_N D2 D2_N D3 D3_N",
                                              "agdomi__dpleaf4_1 A0 A1 CLK D0 D0_N D1 D1_N VP"))
    (tmp_path / "agdomi__dpmerge_1.spice").write_text(MERGE_NETLIST)
    cell = load_cell("agdomi__dpleaf4_1")
    plan = dynamic.plan_for(cell, path, grid_for(cell.name))
    (line,) = plan.nodeset(path, 1.95, LEAF_FIXTURE)
    assert line.split()[1:] == ["v(e)=1.95", "v(xcell.E__a1)=1.95", "v(xmerge.kw_fb)=0"]
    with pytest.raises(dynamic.DynamicError, match="no xmerge"):
        plan.nodeset(path, 1.95, [LEAF_FIXTURE[0].replace("xmerge", "xother")])
    (tmp_path / "agdomi__dpmerge_1.spice").write_text(MERGE_NETLIST.replace("kw_fb", "kfb"))
    with pytest.raises(dynamic.DynamicError, match="no net kw_fb"):
        plan.nodeset(path, 1.95, LEAF_FIXTURE)
    (tmp_path / "agdomi__dpmerge_1.spice").unlink()
    with pytest.raises(dynamic.DynamicError, match="missing"):
        plan.nodeset(path, 1.95, LEAF_FIXTURE)
    path.write_text(REFERENCE_NETLIST.replace("E", "Q"))
    with pytest.raises(dynamic.DynamicError, match="no net E"):
        plan.nodeset(path, 1.95, LEAF_FIXTURE)


def test_reference_without_its_keeper_gate_fails(tmp_path):
    path = tmp_path / "agdomi__cdcmp4_1.spice"
    path.write_text(REFERENCE_NETLIST.replace("keep_fb", "kfb"))
    cell = load_cell("agdomi__cdcmp4_1")
    plan = dynamic.plan_for(cell, path, grid_for(cell.name))
    with pytest.raises(dynamic.DynamicError, match="no net keep_fb"):
        plan.nodeset(path, 1.8)


def test_reference_legs_match_its_function():
    cell = load_cell("agdomi__cdcmp4_1")
    plan = dynamic.plan_for(cell, Path("unused"), grid_for(cell.name))
    assert [leg[0] for leg in plan.LEGS] == [f"D{bit}{rail}" for bit in range(4) for rail in ("", "_N")]
