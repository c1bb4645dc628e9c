from dataclasses import replace

import pytest

from agdomi.bench import post, schedule
from agdomi.bench.post import WaveError
from agdomi.bench.schedule import ADDRESS, Cycle, word

VDD = 1.8
NS = 1e-9


def flat(level, end, points=()):
    """Wave at level from 0 to end (s), through extra (s, V) points."""
    steps = sorted({(0.0, level), *points, (end, level)})
    return [time for time, _ in steps], [value for _, value in steps]


def comparator_waves(cycles, changes=None):
    """Every probe of a comparator bench held at a level, with changes[probe] as extra points."""
    _, end = schedule.starts(cycles)
    levels = {"CLK": VDD, "E": VDD, "VP": VDD, "MISS": 0.0}
    waves = {}
    for probe in schedule.PROBES:
        waves[probe] = flat(levels.get(probe, VDD), end * NS, (changes or {}).get(probe, ()))
    return waves


def dip(cycle_index, cycles, level, at=10.0):
    """A point `at` ns into the evaluate of a cycle."""
    begins, _ = schedule.starts(cycles)
    cycle = cycles[cycle_index]
    return ((begins[cycle_index] + cycle.precharge + at) * NS, level)


def held_dip(level, at):
    """A hold node at VDD until the droop window opens, then down to level `at` ns into the hold."""
    cycles = schedule.KEEPER
    return [dip(0, cycles, VDD, at=schedule.HOLD_SETTLE + 1.0), dip(0, cycles, level, at=at)]


def write(path, header, rows):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def write_waves(path, waves, names):
    """Waves on one time scale, as a bench's wrdata file with names in that order."""
    times = sorted({time for name in names for time in waves[name][0]})
    rows = [(time, *(post.value_at(waves[name], time) for name in names)) for time in times]
    write(path, "time " + " ".join(f"v({name})" for name in names), rows)


# reading wrdata files

def test_read_by_name(tmp_path):
    path = tmp_path / "w.txt"
    write(path, " time            v(e)            v(vp)", [(0, 1.8, 1.7), (1e-9, 0.2, 1.1)])
    waves = post.read(path, {"E": "v(E)", "VP": "v(VP)"})
    assert waves["E"] == ([0.0, 1e-9], [1.8, 0.2])
    assert waves["VP"][1] == [1.7, 1.1]


@pytest.mark.parametrize("header, rows, says", [
    ("time v(vp) v(e)", [(0, 1, 1), (1, 1, 1)], "header"),
    ("time v(e)", [(0, 1), (1, 1)], "header"),
    ("time v(e) v(vp)", [(0, 1, 1), (1, 1)], "fields"),
    ("time v(e) v(vp)", [(0, 1, 1), (1, 1, float("nan"))], "not finite"),
    ("time v(e) v(vp)", [(2, 1, 1), (1, 1, 1)], "time goes back"),
    ("time v(e) v(vp)", [(0, 1, 1)], "fewer than two"),
])
def test_read_refuses_a_garbled_file(tmp_path, header, rows, says):
    path = tmp_path / "w.txt"
    write(path, header, rows)
    with pytest.raises(WaveError, match=says):
        post.read(path, {"E": "v(E)", "VP": "v(VP)"})


def test_read_refuses_words_and_a_missing_file(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(e)\n0 1.8\n1e-9 oops\n")
    with pytest.raises(WaveError, match="line 3 is not numbers"):
        post.read(path, {"E": "v(E)"})
    with pytest.raises(WaveError, match="cannot read"):
        post.read(tmp_path / "absent.txt", {"E": "v(E)"})


# measures over a window

def test_value_between_points_and_outside_the_run():
    wave = ([0.0, 1.0, 2.0], [0.0, 1.0, 3.0])
    assert post.value_at(wave, 1.5) == pytest.approx(2.0)
    with pytest.raises(WaveError, match="outside the run"):
        post.value_at(wave, 2.5)


def test_minimum_reads_the_window_edges():
    wave = ([0.0, 1.0, 2.0, 3.0], [1.0, 0.2, 0.8, 0.0])
    assert post.minimum(wave, 1.5, 2.5) == pytest.approx(0.4)
    assert post.minimum(wave, 0.5, 2.0) == pytest.approx(0.2)
    with pytest.raises(WaveError, match="outside the run"):
        post.minimum(wave, -1.0, 1.0)


def test_maximum_reads_the_window_edges():
    wave = ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.2, 2.0])
    assert post.maximum(wave, 1.5, 2.5) == pytest.approx(1.1)
    assert post.maximum(wave, 0.5, 2.0) == pytest.approx(1.0)
    with pytest.raises(WaveError, match="outside the run"):
        post.maximum(wave, 2.0, 3.5)


def test_first_crossing_between_samples():
    wave = ([0.0, 1.0, 2.0, 3.0], [0.0, 0.4, 1.2, 1.2])
    assert post.first_crossing(wave, 0.0, 3.0, 0.8) == pytest.approx(1.5)
    # from a window start between samples
    assert post.first_crossing(wave, 0.5, 3.0, 0.8) == pytest.approx(1.5)


def test_first_crossing_takes_the_first_of_two():
    wave = ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 1.0])
    assert post.first_crossing(wave, 0.0, 4.0, 0.5) == pytest.approx(0.5)
    assert post.first_crossing(wave, 1.5, 4.0, 0.5) == pytest.approx(2.5)


def test_first_crossing_already_above_gives_the_window_start():
    wave = ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0])
    assert post.first_crossing(wave, 0.8, 2.0, 0.5) == 0.8


def test_first_crossing_that_never_comes_is_none():
    wave = ([0.0, 1.0, 2.0], [0.0, 0.49, 0.3])
    assert post.first_crossing(wave, 0.0, 2.0, 0.5) is None
    # a crossing after the window
    assert post.first_crossing(([0.0, 1.0, 2.0], [0.0, 0.0, 1.0]), 0.0, 1.0, 0.5) is None


@pytest.mark.parametrize("start, stop", [(-1.0, 1.0), (1.0, 2.5), (2.5, 3.0)])
def test_first_crossing_refuses_a_window_outside_the_run(start, stop):
    with pytest.raises(WaveError, match="outside the run"):
        post.first_crossing(([0.0, 1.0, 2.0], [0.0, 1.0, 1.0]), start, stop, 0.5)


def test_settled_from_the_last_crossing():
    rising = ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.5, 1.0, 1.0])
    assert post.settled(rising, 0.0, 4.0, 0.9, above=True) == pytest.approx(2.8)
    falling = ([0.0, 1.0, 2.0], [1.0, 0.0, 0.0])
    assert post.settled(falling, 0.0, 2.0, 0.1, above=False) == pytest.approx(0.9)


def test_settled_never_there_gives_the_window_end():
    wave = ([0.0, 1.0, 2.0], [0.0, 0.5, 0.89])
    assert post.settled(wave, 0.0, 2.0, 0.9, above=True) == 2.0


def test_settled_always_there_gives_the_window_start():
    wave = ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    assert post.settled(wave, 0.5, 2.0, 0.9, above=True) == 0.5


# isolation

def isolation_waves(inactive_low, e_end=0.1 * VDD, inactive_end=VDD, where=(0, 7)):
    """One inactive node of one cycle dips to inactive_low and ends at inactive_end."""
    cycles = schedule.ISOLATION
    index, leaf = where
    assert leaf not in schedule.firing_leaves(cycles[index])
    begins, end = schedule.starts(cycles)
    ends = [(begin + cycle.length) * NS for begin, cycle in zip(begins, cycles)]
    node = f"xleaf{leaf}.ep"
    changes = {node: [dip(index, cycles, inactive_low), (ends[index] - 1e-12, inactive_end),
                      (ends[index], inactive_end)]}
    changes["E"] = [point for stop in ends for point in ((stop - 90 * NS, e_end), (stop, e_end))]
    return comparator_waves(cycles, changes)


def test_isolation_just_under_each_bound():
    figures = post.isolation(isolation_waves(0.499 * VDD, e_end=0.201 * VDD, inactive_end=0.899 * VDD), VDD)
    assert figures["inactive_min_pct"] == pytest.approx(49.9)
    assert figures["inactive_end_pct"] == pytest.approx(89.9)
    assert figures["e_end_pct"] == pytest.approx(20.1)


@pytest.mark.parametrize("levels", [(0.6, 0.7), (0.7, 0.6)])
def test_isolation_takes_the_lowest_inactive_node_in_either_order(levels):
    cycles = schedule.ISOLATION
    changes = {"xleaf7.ep": [dip(0, cycles, levels[0] * VDD)], "xleaf6.ep": [dip(2, cycles, levels[1] * VDD)]}
    assert post.isolation(comparator_waves(cycles, changes), VDD)["inactive_min_pct"] == pytest.approx(60.0)


def test_isolation_ignores_a_firing_partition():
    cycles = schedule.ISOLATION
    waves = comparator_waves(cycles, {"xleaf0.ep": [dip(0, cycles, 0.0)]})
    assert post.isolation(waves, VDD)["inactive_min_pct"] == pytest.approx(100.0)


def test_isolation_takes_the_highest_e_at_the_end():
    cycles = schedule.ISOLATION
    begins, _ = schedule.starts(cycles)
    ends = [(begin + cycle.length) * NS for begin, cycle in zip(begins, cycles)]
    for high, low in ((0, 5), (5, 0)):
        points = [(stop, 0.05 * VDD) for stop in ends]
        points[high] = (ends[high], 0.15 * VDD)
        points[low] = (ends[low], 0.08 * VDD)
        waves = comparator_waves(cycles, {"E": points})
        assert post.isolation(waves, VDD)["e_end_pct"] == pytest.approx(15.0)


# precharge

def precharge_waves(late):
    """Every node back at once except the named ones, which settle `late` ps after CLK falls."""
    cycles = schedule.PRECHARGE
    windows = post.windows(cycles)
    changes = {}
    for node, (index, delay) in late.items():
        fall = windows[index][0]
        if node == "MISS":
            changes[node] = [(fall - 1e-12, 0.0), (fall, VDD), (fall + delay * 1e-12, 0.1 * VDD)]
        else:
            changes[node] = [(fall - 1e-12, VDD), (fall, 0.0), (fall + delay * 1e-12, 0.9 * VDD)]
    return comparator_waves(cycles, changes)


def test_precharge_just_over_the_bound():
    figures = post.precharge(precharge_waves({"E": (1, 1001.0)}), VDD)
    assert figures["recover_ps"] == pytest.approx(1001.0)
    assert figures["fire8_recover_ps"] == pytest.approx(1001.0)


@pytest.mark.parametrize("late", [
    {"E": (1, 300.0), "MISS": (1, 700.0)},
    {"E": (1, 700.0), "MISS": (1, 300.0)},
    {"VP": (1, 300.0), "xleaf5.ep": (2, 700.0)},
    {"VP": (2, 700.0), "xleaf5.ep": (1, 300.0)},
])
def test_precharge_takes_the_slowest_node(late):
    assert post.precharge(precharge_waves(late), VDD)["recover_ps"] == pytest.approx(700.0)


def test_precharge_that_never_recovers_gives_the_window():
    cycles = schedule.PRECHARGE
    fall = post.windows(cycles)[1][0]
    waves = comparator_waves(cycles, {"E": [(fall, 0.0), (fall + 4e-9, 0.5 * VDD)]})
    waves["E"] = (waves["E"][0], [value if time < fall else min(value, 0.5 * VDD)
                                  for time, value in zip(*waves["E"])])
    rise = post.windows(cycles)[1][1]
    assert post.precharge(waves, VDD)["recover_ps"] == pytest.approx((rise - fall) * 1e12)


# keeper

def test_keeper_just_over_each_bound():
    cycles = schedule.KEEPER
    _, rise, end = post.windows(cycles)[1]
    waves = comparator_waves(cycles, {"VP": held_dip(0.899 * VDD, 900.0),
                                      "xleaf0.ep": [(rise, VDD), (end - 1e-9, 0.101 * VDD), (end, 0.101 * VDD)]})
    figures = post.keeper(waves, VDD)
    assert figures["hold_droop_pct"] == pytest.approx(10.1)
    assert figures["contention_low_pct"] == pytest.approx(10.1)


def test_keeper_droop_is_from_the_settled_level():
    cycles = schedule.KEEPER
    begins, _ = schedule.starts(cycles)
    rise = begins[0] + cycles[0].precharge + schedule.EDGE / 2
    settled = rise + schedule.HOLD_SETTLE
    # an edge dip before the settled level, then VP above VDD losing 0.05 of VDD
    vp = [((rise + 0.1) * NS, 0.9 * VDD), ((rise + 1.0) * NS, 1.06 * VDD), (settled * NS, 1.05 * VDD),
          ((settled + 500.0) * NS, 1.0 * VDD), ((settled + 900.0) * NS, 1.0 * VDD)]
    figures = post.keeper(comparator_waves(cycles, {"VP": vp}), VDD)
    assert figures["hold_droop_vp_pct"] == pytest.approx(5.0)
    assert figures["hold_droop_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("first, second", [("E", "xleaf3.ep"), ("xleaf3.ep", "E")])
def test_keeper_takes_the_largest_droop(first, second):
    cycles = schedule.KEEPER
    waves = comparator_waves(cycles, {first: held_dip(0.95 * VDD, 500.0), second: held_dip(0.97 * VDD, 500.0)})
    assert post.keeper(waves, VDD)["hold_droop_pct"] == pytest.approx(5.0)


# sharing

def match(name="match"):
    return Cycle(name, ADDRESS, word(ADDRESS, []), evaluate=20.0)


def pulse(cycle_index, cycles, level, base, at):
    """A 0.2 ns pulse to level `at` ns into a cycle, from and back to base."""
    begins, _ = schedule.starts(cycles)
    start = (begins[cycle_index] + at) * NS
    return [(start - 0.1 * NS, base), (start, level), (start + 0.1 * NS, base)]


def test_sharing_reads_the_evaluate_only():
    cycles = schedule.SHARING
    # in precharge
    changes = {"MISS": pulse(0, cycles, VDD, 0.0, 1.0), "E": pulse(0, cycles, 0.0, VDD, 1.0),
               "xleaf3.ep": pulse(0, cycles, 0.0, VDD, 1.0)}
    figures = post.sharing(comparator_waves(cycles, changes), VDD)
    assert figures["miss_max_pct"] == pytest.approx(0.0)
    assert figures["e_min_pct"] == pytest.approx(100.0)
    assert figures["match_ep_min_pct"] == pytest.approx(100.0)


def test_sharing_just_past_each_bound():
    cycles = schedule.SHARING
    changes = {"MISS": [dip(0, cycles, 0.101 * VDD, at=2.0)], "E": [dip(0, cycles, 0.699 * VDD, at=2.0)]}
    figures = post.sharing(comparator_waves(cycles, changes), VDD)
    assert figures["miss_max_pct"] == pytest.approx(10.1)
    assert figures["e_min_pct"] == pytest.approx(69.9)
    assert figures["match_miss_max_pct"] == pytest.approx(10.1)


def test_sharing_refuses_a_cycle_that_fires():
    cycles = (Cycle("fire", ADDRESS, word(ADDRESS, [2]), evaluate=20.0),)
    with pytest.raises(WaveError, match=r"fires leaves \[2\]"):
        post.sharing(comparator_waves(cycles), VDD, cycles)


@pytest.mark.parametrize("misses, lows", [((0.05, 0.08), (0.8, 0.75)), ((0.08, 0.05), (0.75, 0.8))])
def test_sharing_takes_the_worst_cycle(misses, lows):
    cycles = (match("first"), match("second"))
    at = cycles[0].precharge + 10.0
    changes = {"MISS": [], "E": []}
    for index, (miss, low) in enumerate(zip(misses, lows)):
        changes["MISS"] += pulse(index, cycles, miss * VDD, 0.0, at)
        changes["E"] += pulse(index, cycles, low * VDD, VDD, at)
    figures = post.sharing(comparator_waves(cycles, changes), VDD, cycles)
    assert figures["miss_max_pct"] == pytest.approx(8.0)
    assert figures["e_min_pct"] == pytest.approx(75.0)
    assert figures["first_miss_max_pct"] == pytest.approx(misses[0] * 100)
    assert figures["second_e_min_pct"] == pytest.approx(lows[1] * 100)


@pytest.mark.parametrize("first, second", [("xleaf2.ep", "xleaf5.ep"), ("xleaf5.ep", "xleaf2.ep")])
def test_sharing_takes_the_lowest_partition_node(first, second):
    cycles = schedule.SHARING
    changes = {first: [dip(0, cycles, 0.9 * VDD, at=2.0)], second: [dip(0, cycles, 0.95 * VDD, at=2.0)]}
    assert post.sharing(comparator_waves(cycles, changes), VDD)["match_ep_min_pct"] == pytest.approx(90.0)


# noise

RAMP_START = schedule.NOISE_START * NS
RAMP_STOP = (schedule.NOISE_START + schedule.NOISE_RAMP) * NS


def through(points):
    """Wave through (s, V) points as given."""
    return [time for time, _ in points], [value for _, value in points]


def flipping(ratio, low, end):
    """A MISS at low that rises through VDD/2 as the ramp passes ratio of VDD."""
    if ratio is None:
        return flat(low, end)
    flip = RAMP_START + ratio * (RAMP_STOP - RAMP_START)
    return through([(0.0, low), (flip - 0.5 * NS, low), (flip + 0.5 * NS, VDD), (end, VDD)])


def noise_waves(ratio=None, miss=0.0, end=schedule.NOISE_END * NS, ref_ratio=0.35):
    """Every probe of the noise bench with the ramp on NOISE, MISS flipping at ratio and
    MISS_REF at ref_ratio."""
    waves = {probe: flat(VDD, end) for probe in schedule.NOISE_PROBES}
    waves["NOISE"] = through([(0.0, 0.0), (RAMP_START, 0.0), (RAMP_STOP, VDD), (end, VDD)])
    waves["MISS"] = flipping(ratio, miss, end)
    waves["MISS_REF"] = flipping(ref_ratio, 0.0, end)
    return waves


def test_noise_level_at_the_flip():
    figures = post.noise(noise_waves(0.4), VDD)
    assert figures["dp16_ratio"] == pytest.approx(0.4)
    assert figures["dp16_level_v"] == pytest.approx(0.4 * VDD)
    assert figures["dp16_flip_ns"] == pytest.approx(schedule.NOISE_START + 0.4 * schedule.NOISE_RAMP)


@pytest.mark.parametrize("ratio", [0.249, 0.251])
def test_noise_either_side_of_the_bound(ratio):
    assert post.noise(noise_waves(ratio), VDD)["dp16_ratio"] == pytest.approx(ratio)


def test_noise_with_miss_high_from_the_start_is_zero():
    figures = post.noise(noise_waves(miss=VDD), VDD)
    assert figures["dp16_ratio"] == 0.0
    assert figures["dp16_flip_ns"] == pytest.approx(schedule.NOISE_START)


def test_noise_ignores_miss_before_the_ramp():
    waves = noise_waves(0.3)
    times, values = waves["MISS"]
    early = [(0.0, 0.0), (0.5 * NS, 0.0), (1.0 * NS, VDD), (1.5 * NS, 0.0)]
    waves["MISS"] = through([*early, *zip(times[1:], values[1:])])
    assert post.noise(waves, VDD)["dp16_ratio"] == pytest.approx(0.3)


@pytest.mark.parametrize("dp16, ref16", [(0.3, 0.4), (0.4, 0.3)])
def test_noise_of_each_comparator_from_its_own_output(dp16, ref16):
    figures = post.noise(noise_waves(dp16, ref_ratio=ref16), VDD)
    assert figures["dp16_ratio"] == pytest.approx(dp16)
    assert figures["ref16_ratio"] == pytest.approx(ref16)


@pytest.mark.parametrize("ratio", [0.249, 0.251])
def test_noise_ref16_either_side_of_the_bound(ratio):
    assert post.noise(noise_waves(0.4, ref_ratio=ratio), VDD)["ref16_ratio"] == pytest.approx(ratio)


def test_noise_refuses_miss_ref_that_never_flips():
    with pytest.raises(WaveError, match="MISS_REF stayed under VDD/2"):
        post.noise(noise_waves(0.4, ref_ratio=None), VDD)


def test_noise_refuses_miss_that_never_flips():
    with pytest.raises(WaveError, match="MISS stayed under VDD/2"):
        post.noise(noise_waves(), VDD)


def test_noise_refuses_a_run_that_stops_early():
    with pytest.raises(WaveError, match="outside the run"):
        post.noise(noise_waves(0.4, end=(schedule.NOISE_END - 1.0) * NS), VDD)


# iv

def write_iv(folder, enhanced, plain, skip=None):
    read = schedule.IV_READ * NS
    for step, vac in enumerate(schedule.IV_CURVE):
        if step == skip:
            continue
        rows = [(0.0, 0.0, 0.0, 1.8), (read, enhanced * vac * 1e-6, plain * vac * 1e-6, 1.5),
                (schedule.IV_END * NS, 0.0, 0.0, 1.4)]
        write(folder / f"iv{step:02d}.txt", "time i(vcathode) i(vplain) v(vp)", rows)


def test_iv_ratio_just_under_the_bound(tmp_path):
    write_iv(tmp_path, 2.27, 1.0)
    figures = post.iv(tmp_path)
    assert figures["ratio"] == pytest.approx(2.27)
    assert figures["enhanced_ua"] == pytest.approx(2.27 * 0.9)
    assert figures["vp"] == pytest.approx(1.5)
    assert figures["enhanced_ua_1800mv"] == pytest.approx(2.27 * 1.8)


def test_iv_ratio_is_enhanced_over_plain(tmp_path):
    write_iv(tmp_path, 1.0, 4.0)
    assert post.iv(tmp_path)["ratio"] == pytest.approx(0.25)


def test_iv_refuses_a_plain_diode_without_current(tmp_path):
    write_iv(tmp_path, 1.0, 0.0)
    with pytest.raises(WaveError, match="no ratio"):
        post.iv(tmp_path)


def test_iv_refuses_a_missing_point(tmp_path):
    write_iv(tmp_path, 3.0, 1.0, skip=4)
    with pytest.raises(WaveError, match="iv04.txt"):
        post.iv(tmp_path)


# command line

def test_main_prints_figures(tmp_path, capsys):
    write_iv(tmp_path, 3.0, 1.0)
    assert post.main(["iv", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert "ratio = 3\n" in capsys.readouterr().out


def test_main_prints_noise_and_sharing_figures(tmp_path, capsys):
    write_waves(tmp_path / "noise.txt", noise_waves(0.4), schedule.NOISE_PROBES)
    cycles = schedule.SHARING
    write_waves(tmp_path / "sharing.txt", comparator_waves(cycles, {"MISS": [dip(0, cycles, 0.101 * VDD, at=2.0)]}),
                schedule.PROBES)
    assert post.main(["noise", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert "dp16_ratio = 0.4\n" in capsys.readouterr().out
    assert post.main(["sharing", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert "miss_max_pct = 10.1\n" in capsys.readouterr().out


@pytest.mark.parametrize("ratio", [0.249, 0.251])
def test_main_prints_dp16_alone_from_the_noise_dp16_run(tmp_path, capsys, ratio):
    probes = schedule.noise_probes(with_reference=False)
    write_waves(tmp_path / "noise_dp16.txt", noise_waves(ratio), probes)
    assert post.main(["noise_dp16", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert f"dp16_ratio = {ratio:g}\n" in out
    assert "ref16" not in out


def test_noise_dp16_refuses_miss_that_never_flips(tmp_path, capsys):
    write_waves(tmp_path / "noise_dp16.txt", noise_waves(), schedule.noise_probes(with_reference=False))
    assert post.main(["noise_dp16", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert "MISS stayed under VDD/2" in capsys.readouterr().err


@pytest.mark.parametrize("bench, probes, tail, says", [
    ("noise_dp16", schedule.NOISE_PROBES, "", "header is not"),
    ("noise", schedule.PROBES, "", "header is not"),
    ("noise", schedule.NOISE_PROBES, "1e-6 oops\n", "not numbers"),
    ("sharing", schedule.NOISE_PROBES, "", "header is not"),
    ("sharing", schedule.PROBES, "1e-6 1.8\n", "2 fields"),
])
def test_main_fails_on_a_garbled_file(tmp_path, capsys, bench, probes, tail, says):
    path = tmp_path / f"{bench}.txt"
    write_waves(path, noise_waves(0.4), probes)
    path.write_text(path.read_text() + tail)
    assert post.main([bench, "--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert says in capsys.readouterr().err


@pytest.mark.parametrize("args, says", [
    (["iv", "--vdd", "1.8"], "no run folder"),
    (["iv", "--vdd", "high"], "not a number"),
    (["iv", "--vdd", "0"], "supply 0"),
    (["nokit"], "no bench"),
    (["isolation"], "cannot read"),
    (["noise"], "cannot read"),
    (["noise_dp16"], "cannot read"),
    (["sharing"], "cannot read"),
])
def test_main_fails_on_bad_input(tmp_path, monkeypatch, capsys, args, says):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if "--vdd" not in args:
        args = [*args, "--vdd", "1.8"]
    if args[0] != "iv" or "high" in args or "0" in args:
        args = [*args, "--dir", str(tmp_path)]
    assert post.main(args) == 1
    assert says in capsys.readouterr().err


# delay

COMPARES = schedule.COMPARES
BEGINS, COMPARES_END = schedule.starts(COMPARES)


def data_edge(index):
    return (BEGINS[index] + COMPARES[index].precharge + schedule.DATA_DELAY + schedule.EDGE / 2) * NS


def restore_edge(index):
    return (BEGINS[index] + schedule.EDGE / 2) * NS


def pulses(times_ps):
    """A MISS that rises times_ps[index] after each listed cycle's data edge, as a 1 ps ramp
    centred there, and is low again 1 ns later."""
    points = [(0.0, 0.0)]
    for index, delay_ps in sorted(times_ps.items()):
        middle = data_edge(index) + delay_ps * 1e-12
        points += [(middle - 0.5e-12, 0.0), (middle + 0.5e-12, VDD), (middle + 1 * NS, VDD),
                   (middle + 1 * NS + 1e-12, 0.0)]
    points.append((COMPARES_END * NS, 0.0))
    return through(points)


def hd_pulses(rise_ps, fall_ps):
    points = [(0.0, 0.0)]
    for index, delay_ps in sorted(rise_ps.items()):
        up = data_edge(index) + delay_ps * 1e-12
        down = restore_edge(index + 1) + fall_ps.get(index, 100.0) * 1e-12
        points += [(up - 0.5e-12, 0.0), (up + 0.5e-12, VDD), (down - 0.5e-12, VDD), (down + 0.5e-12, 0.0)]
    points.append((COMPARES_END * NS, 0.0))
    return through(points)


MISMATCHES = [index for index, cycle in enumerate(COMPARES) if schedule.mismatched_bits(cycle)]


def compare_waves(dp=None, ref=None, hd=None, hd_fall=None):
    """Delay bench waves with every mismatch at 300, 200 and 250 ps unless given."""
    def each(value, given):
        return {index: value for index in MISMATCHES} | (given or {})

    return {"CLK": flat(VDD, COMPARES_END * NS), "MISS": pulses(each(300.0, dp)),
            "MISS_REF": pulses(each(200.0, ref)), "MISS_HD": hd_pulses(each(250.0, hd), hd_fall or {})}


def test_compares_cover_both_legs_of_every_bit():
    legs = {(bit, cycle.rails[bit]) for cycle in COMPARES for bit in schedule.mismatched_bits(cycle)}
    assert legs == {(bit, rail) for bit in range(schedule.BITS) for rail in ("D", "D_N")}
    assert all(len(schedule.mismatched_bits(cycle)) <= 1 for cycle in COMPARES)


def test_delay_figures():
    figures = post.delay(compare_waves(), VDD)
    assert figures["dp16_ps"] == pytest.approx(300.0, abs=0.01)
    assert figures["ref16_ps"] == pytest.approx(200.0, abs=0.01)
    assert figures["hd16_ps"] == pytest.approx(250.0, abs=0.01)
    assert figures["dp16_vs_hd16"] == pytest.approx(1.2, abs=1e-4)
    assert figures["dp16_vs_ref16"] == pytest.approx(1.5, abs=1e-4)
    assert figures["a_bit03_hd16_fall_ps"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("slow", [MISMATCHES[0], MISMATCHES[-1]])
def test_delay_takes_the_slowest_vector_wherever_it_is(slow):
    figures = post.delay(compare_waves(dp={slow: 320.0}, ref={slow: 210.0}, hd={slow: 260.0}), VDD)
    assert figures["dp16_ps"] == pytest.approx(320.0, abs=0.01)
    assert figures["ref16_ps"] == pytest.approx(210.0, abs=0.01)
    assert figures["hd16_ps"] == pytest.approx(260.0, abs=0.01)


def test_delay_hd16_counts_its_falling_miss():
    figures = post.delay(compare_waves(hd_fall={MISMATCHES[5]: 400.0}), VDD)
    assert figures["hd16_ps"] == pytest.approx(400.0, abs=0.01)
    assert figures["dp16_vs_hd16"] == pytest.approx(0.75, abs=1e-4)


@pytest.mark.parametrize("dp, ratio", [(250.5, 1.002), (249.5, 0.998)])
def test_delay_ratio_either_side_of_one(dp, ratio):
    waves = compare_waves(dp={index: dp for index in MISMATCHES})
    assert post.delay(waves, VDD)["dp16_vs_hd16"] == pytest.approx(ratio, abs=1e-4)


def test_delay_refuses_a_miss_in_an_all_match_cycle():
    waves = compare_waves()
    waves["MISS_REF"] = pulses({index: 200.0 for index in MISMATCHES} | {0: 200.0})
    with pytest.raises(WaveError, match="MISS_REF rises in a_match"):
        post.delay(waves, VDD)


def test_delay_refuses_a_mismatch_that_never_rises():
    waves = compare_waves()
    waves["MISS"] = pulses({index: 300.0 for index in MISMATCHES[1:]})
    with pytest.raises(WaveError, match="MISS stays under VDD/2 in a_bit00"):
        post.delay(waves, VDD)


def test_delay_refuses_miss_high_at_the_data_edge():
    waves = compare_waves()
    waves["MISS_HD"] = flat(VDD, COMPARES_END * NS)
    with pytest.raises(WaveError, match="MISS_HD is above VDD/2 at the data edge of a_match"):
        post.delay(waves, VDD)


def test_delay_refuses_hd16_that_stays_high():
    waves = compare_waves(hd_fall={MISMATCHES[2]: 2100.0})
    with pytest.raises(WaveError, match="does not fall between a_bit02"):
        post.delay(waves, VDD)


# energy

def energy_waves(charges_fc, left_ua=None, left_from=1.0, miss=None):
    """Supply currents as one 100 ps pulse per cycle, 0.5 ns into its evaluate, carrying
    charges_fc[supply][index] fC out of the supply (1 fC where none is given), and
    left_ua[supply][index] uA from left_from ns into the evaluate to its end. Each MISS
    rises to VDD 0.8 ns into every mismatch evaluate, or as miss[output][index] gives
    (ns into the evaluate, level), and falls with CLK."""
    waves = {}
    for _, supply in post.ENERGY_SUPPLIES:
        points = [(0.0, 0.0)]
        for index, begin in enumerate(BEGINS):
            charge = charges_fc.get(supply, {}).get(index, 1.0) * 1e-15
            start = (begin + COMPARES[index].precharge + 0.5) * NS
            points += [(start, 0.0), (start + 1e-12, -charge / 100e-12), (start + 101e-12, -charge / 100e-12),
                       (start + 102e-12, 0.0)]
            left = (left_ua or {}).get(supply, {}).get(index)
            if left:
                after = (begin + COMPARES[index].precharge + left_from) * NS
                end = (begin + COMPARES[index].length) * NS
                points += [(after, 0.0), (after + 1e-13, -left * 1e-6), (end, -left * 1e-6), (end + 1e-12, 0.0)]
        points.append((COMPARES_END * NS, 0.0))
        waves[supply] = through(points)
    for output in schedule.OUTPUTS:
        points = [(0.0, 0.0)]
        for index in MISMATCHES:
            evaluate = BEGINS[index] + COMPARES[index].precharge
            at, level = (miss or {}).get(output, {}).get(index, (0.8, VDD))
            end = (BEGINS[index] + COMPARES[index].length) * NS
            points += [((evaluate + 0.6) * NS, 0.0), ((evaluate + at) * NS, level), (end, level),
                       (end + 50e-12, 0.0)]
        points.append((COMPARES_END * NS, 0.0))
        waves[output] = through(points)
    return waves


def cycle_index(name):
    return [cycle.name for cycle in COMPARES].index(name)


def test_energy_is_charge_times_supply():
    figures = post.energy(energy_waves({"VDD_DP": {cycle_index("a_bit04"): 50.0}}), VDD)
    assert figures["a_bit04_dp16_fj"] == pytest.approx(50.0 * VDD * 1.0101, rel=0.01)
    assert figures["dp16_worst_fj"] == figures["a_bit04_dp16_fj"]
    assert figures["dp16_worst_bit"] == 4


@pytest.mark.parametrize("first, second", [("a_bit01", "a_bit14"), ("a_bit14", "a_bit01")])
def test_energy_worst_vector_in_either_order(first, second):
    charges = {"VDD_DP": {cycle_index(first): 30.0, cycle_index(second): 20.0},
               "VDD_REF": {cycle_index(first): 10.0, cycle_index(second): 40.0},
               "VDD_HD": {cycle_index(first): 7.0, cycle_index(second): 9.0}}
    figures = post.energy(energy_waves(charges), VDD)
    assert figures["dp16_worst_fj"] == pytest.approx(figures[f"{first}_dp16_fj"])
    assert figures["ref16_worst_fj"] == pytest.approx(figures[f"{second}_ref16_fj"])
    assert figures["hd16_worst_fj"] == pytest.approx(figures[f"{first}_hd16_fj"])
    assert figures["dp16_vs_ref16"] == pytest.approx(30.0 / 40.0, rel=1e-3)


def test_energy_runs_the_first_half_of_the_compares():
    assert [cycle.name for cycle in schedule.ENERGY_COMPARES] == [
        "a_match", *(f"a_bit{bit:02d}" for bit in range(schedule.BITS)), "a_close"]
    figures = post.energy(energy_waves({"VDD_DP": {cycle_index("b_bit03"): 900.0}}), VDD)
    assert "b_bit03_dp16_fj" not in figures and figures["dp16_worst_fj"] < 5.0


def test_energy_leaves_out_the_closing_cycles():
    figures = post.energy(energy_waves({"VDD_DP": {cycle_index("a_close"): 500.0}}), VDD)
    assert "a_close_dp16_fj" not in figures
    assert figures["dp16_worst_fj"] < 5.0
    assert figures["dp16_match_fj"] == pytest.approx(VDD, rel=0.02)


def test_energy_ratio_either_side_of_one():
    for dp, ratio in ((40.1, 1.0025), (39.9, 0.9975)):
        charges = {"VDD_DP": {cycle_index("a_bit07"): dp}, "VDD_REF": {cycle_index("a_bit09"): 40.0}}
        assert post.energy(energy_waves(charges), VDD)["dp16_vs_ref16"] == pytest.approx(ratio, rel=1e-3)


def write_energy(path, waves, outputs=schedule.OUTPUTS):
    names = [supply for _, supply in post.ENERGY_SUPPLIES]
    times = sorted({time for name in [*names, *outputs] for time in waves[name][0]})
    rows = [(time, *(post.value_at(waves[name], time) for name in [*names, *outputs])) for time in times]
    header = [f"i(v{name.lower()})" for name in names] + [f"v({output})" for output in outputs]
    write(path, "time " + " ".join(header), rows)


def test_main_prints_delay_and_energy(tmp_path, capsys):
    write_waves(tmp_path / "delay.txt", compare_waves(), schedule.DELAY_PROBES)
    write_energy(tmp_path / "energy.txt", energy_waves({}))
    assert post.main(["delay", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert "dp16_vs_ref16 = 1.5\n" in capsys.readouterr().out
    assert post.main(["energy", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert "dp16_vs_ref16 = 1\n" in capsys.readouterr().out


@pytest.mark.parametrize("bench, tail, says", [
    ("delay", "1e-6 oops 1 1 1\n", "not numbers"),
    ("delay", "", "no such file"),
    ("energy", "1e-6 1 1\n", "3 fields"),
])
def test_main_fails_on_a_garbled_compare_file(tmp_path, capsys, bench, tail, says):
    if says != "no such file":
        path = tmp_path / f"{bench}.txt"
        if bench == "delay":
            write_waves(path, compare_waves(), schedule.DELAY_PROBES)
        else:
            write_energy(path, energy_waves({}))
        path.write_text(path.read_text() + tail)
    assert post.main([bench, "--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert says in capsys.readouterr().err.lower()


# current left after a miss

WINDOW_OPENS = schedule.COMPARE_EVALUATE - schedule.MISS_TAIL


def test_current_left_after_a_miss_and_its_energy_per_ns():
    figures = post.energy(energy_waves({}, left_ua={"VDD_DP": {cycle_index("a_bit04"): 30.0}}), VDD)
    assert figures["evaluate_ns"] == schedule.COMPARE_EVALUATE
    assert figures["a_bit04_dp16_miss_current_ua"] == pytest.approx(30.0)
    assert figures["dp16_miss_current_ua"] == pytest.approx(30.0)
    assert figures["dp16_miss_fj_per_ns"] == pytest.approx(54.0)
    # the 1 fC pulse early in every evaluate is outside the window
    assert figures["ref16_miss_current_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["hd16_miss_fj_per_ns"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("left_from, share", [(WINDOW_OPENS - 0.001, 1.0),
                                               (WINDOW_OPENS + 0.001, 1 - 0.001 / schedule.MISS_TAIL)])
def test_current_left_either_side_of_the_window_start(left_from, share):
    waves = energy_waves({}, left_ua={"VDD_REF": {cycle_index("a_bit09"): 10.0}}, left_from=left_from)
    figures = post.energy(waves, VDD)
    assert figures["ref16_miss_current_ua"] == pytest.approx(10.0 * share, rel=1e-3)


@pytest.mark.parametrize("first, second", [("a_bit01", "a_bit14"), ("a_bit14", "a_bit01")])
def test_current_left_takes_the_largest_in_either_order(first, second):
    left = {"VDD_DP": {cycle_index(first): 30.0, cycle_index(second): 20.0},
            "VDD_REF": {cycle_index(first): 2.0, cycle_index(second): 4.0},
            "VDD_HD": {cycle_index(first): 1.0, cycle_index(second): 0.5}}
    figures = post.energy(energy_waves({}, left_ua=left), VDD)
    assert figures["dp16_miss_current_ua"] == pytest.approx(30.0)
    assert figures["ref16_miss_current_ua"] == pytest.approx(4.0)
    assert figures["hd16_miss_current_ua"] == pytest.approx(1.0)
    assert figures["ref16_miss_fj_per_ns"] == pytest.approx(4.0 * VDD)
    assert figures[f"{second}_dp16_miss_current_ua"] == pytest.approx(20.0)


def test_current_left_ignores_an_all_match_compare():
    figures = post.energy(energy_waves({}, left_ua={"VDD_DP": {cycle_index("a_match"): 500.0}}), VDD)
    assert "a_match_dp16_miss_current_ua" not in figures
    assert figures["dp16_miss_current_ua"] == pytest.approx(0.0, abs=1e-9)


def test_current_left_refuses_compares_without_a_miss():
    cycles = (COMPARES[0], COMPARES[schedule.BITS + 1])
    assert not any(schedule.mismatched_bits(cycle) for cycle in cycles)
    with pytest.raises(WaveError, match="no mismatch compare"):
        post.left_after_miss(energy_waves({}), VDD, cycles)
    with pytest.raises(WaveError, match="need both all-match and mismatch"):
        post.energy(energy_waves({}), VDD, cycles)


@pytest.mark.parametrize("level, counted", [(0.971, True), (0.969, False)])
def test_current_left_either_side_of_the_settled_level(level, counted):
    waves = energy_waves({}, left_ua={"VDD_HD": {cycle_index("a_bit07"): 5.0}},
                         miss={"MISS_HD": {cycle_index("a_bit07"): (0.8, level * VDD)}})
    figures = post.energy(waves, VDD)
    assert ("a_bit07_hd16_miss_current_ua" in figures) == counted
    assert figures["hd16_miss_compares"] == (16 if counted else 15)
    assert figures["hd16_miss_current_ua"] == pytest.approx(5.0 if counted else 0.0, abs=1e-9)
    assert figures["dp16_miss_compares"] == 16


def test_current_left_leaves_out_miss_still_rising_in_the_window():
    waves = energy_waves({}, left_ua={"VDD_DP": {cycle_index("a_bit12"): 90.0, cycle_index("a_bit13"): 40.0}},
                         miss={"MISS": {cycle_index("a_bit12"): (WINDOW_OPENS + 0.05, VDD)}})
    figures = post.energy(waves, VDD)
    assert "a_bit12_dp16_miss_current_ua" not in figures
    assert figures["dp16_miss_current_ua"] == pytest.approx(40.0)
    assert figures["dp16_miss_compares"] == 15


def test_current_left_of_a_comparator_that_never_settles_is_its_count_alone():
    late = {index: (schedule.COMPARE_EVALUATE, VDD) for index in MISMATCHES}
    figures = post.energy(energy_waves({}, miss={"MISS_REF": late}), VDD)
    assert figures["ref16_miss_compares"] == 0
    assert not [name for name in figures if name.startswith("ref16_miss_") and name != "ref16_miss_compares"]
    assert figures["dp16_miss_compares"] == figures["hd16_miss_compares"] == 16


def test_current_left_refuses_compares_of_unequal_or_short_evaluates():
    cycles = list(schedule.ENERGY_COMPARES)
    cycles[3] = replace(cycles[3], evaluate=cycles[3].evaluate + 2.0)
    with pytest.raises(WaveError, match=r"evaluate for \[1.5, 3.5\] ns"):
        post.left_after_miss(energy_waves({}), VDD, cycles)
    short = [replace(cycle, evaluate=0.05) for cycle in schedule.ENERGY_COMPARES]
    with pytest.raises(WaveError, match="a_bit00 evaluates for less than 0.1 ns"):
        post.left_after_miss(energy_waves({}), VDD, short)


def test_main_prints_the_evaluate_and_the_current_left(tmp_path, capsys):
    left = {"VDD_DP": {cycle_index("a_bit05"): 40.0}}
    write_energy(tmp_path / "energy.txt", energy_waves({}, left_ua=left))
    assert post.main(["energy", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "evaluate_ns = 1.5\n" in out
    assert "dp16_miss_current_ua = 40\n" in out and "dp16_miss_fj_per_ns = 72\n" in out
    assert "a_bit05_dp16_miss_current_ua = 40\n" in out and "hd16_miss_compares = 16\n" in out


@pytest.mark.parametrize("outputs, tail, says", [
    ((), "", "header is not"),
    (schedule.OUTPUTS[:2], "", "header is not"),
    (schedule.OUTPUTS, "1e-6 1 1 1 1 oops\n", "not numbers"),
    (schedule.OUTPUTS, "1e-6 1 1 1 1 1 nan\n", "not finite"),
])
def test_main_fails_on_missing_or_garbled_outputs(tmp_path, capsys, outputs, tail, says):
    path = tmp_path / "energy.txt"
    write_energy(path, energy_waves({}), outputs)
    path.write_text(path.read_text() + tail)
    assert post.main(["energy", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    assert says in capsys.readouterr().err


def test_current_left_refuses_a_run_that_stops_early():
    waves = energy_waves({})
    last = schedule.ENERGY_COMPARES[-2]
    begins, _ = schedule.starts(schedule.ENERGY_COMPARES)
    stop = (begins[-2] + last.length - 0.1) * NS
    cut = {name: through([(time, value) for time, value in zip(*wave) if time <= stop] + [(stop, 0.0)])
           for name, wave in waves.items()}
    with pytest.raises(WaveError, match="outside the run"):
        post.left_after_miss(cut, VDD, schedule.ENERGY_COMPARES)
