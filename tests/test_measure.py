import numpy as np
import pytest

from agdomi.timing import characterise, decks, measure
from agdomi.timing.grids import Grid


def ramp(time, start, length, low, high):
    share = np.clip((time - start) / length, 0, 1)
    return low + (high - low) * share


# Crossings

def test_crossing_inside_window():
    time = np.linspace(0, 1e-9, 101)
    wave = ramp(time, 0.2e-9, 0.5e-9, 0, 1.8)
    assert measure.crossing(time, wave, 0.9, True) == pytest.approx(0.45e-9)


def test_crossing_just_past_window_fails():
    time = np.linspace(0, 1e-9, 101)
    wave = ramp(time, 0.2e-9, 0.8e-9, 0, 1.8)
    with pytest.raises(measure.MeasureError, match="no rising crossing of 1.8"):
        measure.crossing(time, wave, 1.8 + 1e-6, True)


def test_crossing_of_wrong_direction_fails():
    time = np.linspace(0, 1e-9, 101)
    wave = ramp(time, 0.2e-9, 0.5e-9, 0, 1.8)
    with pytest.raises(measure.MeasureError, match="no falling crossing"):
        measure.crossing(time, wave, 0.9, False)


def test_crossing_before_start_is_not_taken():
    time = np.linspace(0, 1e-9, 101)
    wave = ramp(time, 0.1e-9, 0.2e-9, 0, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, wave, 0.9, True, after=0.5e-9)


def test_slew_whose_upper_threshold_is_not_reached_fails():
    time = np.linspace(0, 1e-9, 101)
    wave = ramp(time, 0.2e-9, 0.5e-9, 0, 1.4)
    with pytest.raises(measure.MeasureError):
        measure.transition(time, wave, 0.36, 1.44, True)


def test_integral_outside_window_fails():
    time = np.linspace(0, 1e-9, 11)
    wave = np.ones_like(time)
    assert measure.integral(time, wave, 0.1e-9, 0.6e-9) == pytest.approx(0.5e-9)
    with pytest.raises(measure.MeasureError, match="outside the window"):
        measure.integral(time, wave, 0.5e-9, 1.1e-9)


# Worst of several values

@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
def test_worst_picks_greatest_in_any_order(values):
    assert measure.worst(values) == 3.0
    assert measure.worst(values, key=min) == 1.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


# ngspice output

def test_printed_values_are_read():
    text = "No. of Data Rows : 1\nleak_low = 3.295195e-12\nleak_high = 3.249225e-08\n"
    assert measure.read_printed(text, ("leak_low", "leak_high")) == {
        "leak_low": 3.295195e-12, "leak_high": 3.249225e-08}


@pytest.mark.parametrize("text", [
    "leak_low = 3.2e-12\n",
    "leak_low = 3.2e-12\nleak_high = 3.2e-1x2\n",
    "leak_low = 3.2e-12\nleak_high = nan\n",
])
def test_missing_or_garbled_printed_value_fails(text):
    with pytest.raises(measure.MeasureError, match="leak_high"):
        measure.read_printed(text, ("leak_low", "leak_high"))


def test_value_printed_twice_fails():
    with pytest.raises(measure.MeasureError, match="printed twice"):
        measure.read_printed("a = 1\na = 2\n", ("a",))


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.5e-09",
    "tran simulation(s) aborted",
    " meas tran bad trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1 failed!",
    "Error: no such vector leak_low",
])
def test_failure_in_log_is_caught(line):
    with pytest.raises(measure.MeasureError):
        measure.check_log("Circuit: deck\n" + line + "\nngspice-45 done\n")


def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def test_wrdata_is_read(tmp_path):
    path = tmp_path / "point.txt"
    write_wave(path, [(t, t * 2, t, t * 3) for t in (0.0, 1e-12, 2e-12, 3e-12)])
    waves = measure.read_wrdata(path, ("v(a)", "v(y)"))
    assert list(waves["v(y)"]) == pytest.approx([0, 3e-12, 6e-12, 9e-12])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.txt", ("v(a)",))


@pytest.mark.parametrize("bad", ["0.3e-12 x 0.3e-12 1\n", "0.3e-12 1 0.3e-12\n", "4e-12 1 5e-12 1\n"])
def test_garbled_wrdata_fails(tmp_path, bad):
    path = tmp_path / "point.txt"
    write_wave(path, [(t, 1.0, t, 1.0) for t in (0.0, 1e-12, 2e-12)])
    path.write_text(path.read_text() + bad)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ("v(a)", "v(y)"))


# One grid point from made-up waveforms

def inverter_waves(window, vdd, delay_s, output_ramp_s):
    time = np.linspace(0, window.stop_ns * 1e-9, 20001)
    rise, fall, length = window.rise_ns * 1e-9, window.fall_ns * 1e-9, window.ramp_ns * 1e-9
    source = ramp(time, rise, length, 0, vdd) - ramp(time, fall, length, 0, vdd)
    out_fall = rise + length / 2 + delay_s - output_ramp_s / 2
    out_rise = fall + length / 2 + 2 * delay_s - output_ramp_s / 2
    out = vdd - ramp(time, out_fall, output_ramp_s, 0, vdd) + ramp(time, out_rise, output_ramp_s, 0, vdd)
    zero = np.zeros_like(time)
    return {"time": time, "v(a)": source, "v(out)": out, "i(vpwr)": zero, "i(vpb)": zero, "i(va)": zero}


def test_point_keeps_edges_apart():
    grid = Grid(slews_ns=(0.06,), loads_pf=(0.01,), settle_ns=1.0, settle_ns_per_pf=0.0)
    window = decks.windows(grid)[0]
    waves = inverter_waves(window, 1.8, 50e-12, 100e-12)
    figures = characterise.measure_point(waves, window, 1.8, True, 0.0)
    assert figures["delay_fall"] == pytest.approx(50e-12, abs=0.2e-12)
    assert figures["delay_rise"] == pytest.approx(100e-12, abs=0.2e-12)
    assert figures["slew_fall"] == pytest.approx(60e-12, abs=0.2e-12)
    assert figures["energy_rise"] == pytest.approx(-0.01e-12 * 1.8 ** 2)


def test_point_that_does_not_settle_fails():
    grid = Grid(slews_ns=(0.06,), loads_pf=(0.01,), settle_ns=1.0, settle_ns_per_pf=0.0)
    window = decks.windows(grid)[0]
    waves = inverter_waves(window, 1.8, 50e-12, 3e-9)
    with pytest.raises(measure.MeasureError, match="not within"):
        characterise.measure_point(waves, window, 1.8, True, 0.0)


def test_input_ramp_gives_index_slew():
    assert decks.ramp_for(0.12) * 0.6 == pytest.approx(0.12)


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    from agdomi.records import load_cell, load_corners
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt agdomi__hsinv_4 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="not on PATH"):
        characterise.run_deck(load_cell("agdomi__hsinv_4"), load_corners()[0], netlist,
                              tmp_path / "run", models=netlist)


def test_bad_worker_count_fails(monkeypatch):
    monkeypatch.setenv("AGDOMI_WORKERS", "eight")
    with pytest.raises(characterise.CharacteriseError, match="whole number"):
        characterise.workers()
    monkeypatch.setenv("AGDOMI_WORKERS", "0")
    with pytest.raises(characterise.CharacteriseError, match="at least 1"):
        characterise.workers()


# Cell records and decks

def test_timing_sense_from_function():
    from agdomi.records import load_cell
    assert characterise.output_levels(load_cell("agdomi__hsinv_4")) == [True, False]
    assert characterise.output_levels(load_cell("agdomi__pchbuf_8")) == [False, True]


def test_constant_function_fails():
    from agdomi.records import Cell, Pin
    cell = Cell("agdomi__probe_1", (Pin("A", "input", "signal"), Pin("Y", "output", "signal", "A & !A")))
    with pytest.raises(characterise.CharacteriseError):
        characterise.output_levels(cell)


def test_deck_sets_corner_and_one_thread(tmp_path):
    from agdomi.records import load_cell, load_corners
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    corner = load_corners()[1]
    text = decks.deck(load_cell("agdomi__hsinv_4"), corner, netlist, Grid((0.1,), (0.01,), 1.0, 0.0),
                      models=tmp_path / "models.spice")
    assert f" {corner.process}\n" in text.splitlines()[1] + "\n"
    assert f".temp {corner.temp:g}" in text
    assert f"vpwr vpwr 0 {corner.vdd:g}" in text
    assert "set num_threads=1" in text
    assert "xcell a vgnd vnb vpb vpwr out agdomi__hsinv_4" in text


@pytest.mark.parametrize("load_pf, step_ns", [(0.0005, 0.0008333), (0.05, 0.00405)])
def test_step_follows_the_ramp_or_the_window(load_pf, step_ns):
    # a light load keeps the ramp's twentieth, a heavy one a share of its long window
    grid = Grid(slews_ns=(0.01,), loads_pf=(load_pf,), settle_ns=1.0, settle_ns_per_pf=250.0)
    assert decks.windows(grid)[0].step_ns == pytest.approx(step_ns)


def test_step_stays_inside_its_bounds():
    fast = Grid(slews_ns=(0.001,), loads_pf=(0.0,), settle_ns=0.1, settle_ns_per_pf=0.0)
    slow = Grid(slews_ns=(2.4,), loads_pf=(0.0,), settle_ns=1.0, settle_ns_per_pf=0.0)
    assert decks.windows(fast)[0].step_ns == pytest.approx(0.0002)
    assert decks.windows(slow)[0].step_ns == pytest.approx(0.002)
