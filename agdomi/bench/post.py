"""Figures of the comparator benches from the waveforms their decks write.

signoff runs `python3 -m agdomi.bench.post BENCH` after each deck, in the project's root,
with the run folder in SIGNOFF_DIR and the corner's supply in SIGNOFF_VDD.
"""
import argparse
import math
import os
import sys
from pathlib import Path

from agdomi.bench import schedule
from agdomi.bench.schedule import EDGE, LEAVES

NS = 1e-9
PARTITIONS = tuple(f"xleaf{leaf}.ep" for leaf in range(LEAVES))


class WaveError(ValueError):
    pass


def read(path, names, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    names maps each name to the vector as the deck writes it, in the file's order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    wanted = [scale.lower(), *(vector.lower() for vector in names.values())]
    if not lines or lines[0].lower().split() != wanted:
        raise WaveError(f"{path}: header is not '{' '.join(wanted)}'")
    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}: line {number} is not numbers: {line.strip()[:60]}") from None
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}: line {number} has {len(fields)} fields or a value that is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise WaveError(f"{path}: {scale} goes back at line {number}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise WaveError(f"{path}: fewer than two points")
    times = columns[0]
    return {name: (times, column) for name, column in zip(names, columns[1:])}


def probes(vectors):
    """Names of comparator waveforms: the node, as the deck probes v(node)."""
    return {vector: f"v({vector})" for vector in vectors}


# window ends are sums of ns steps, so they may miss the run's own end by rounding
SLACK = 1e-15


def _check_window(times, start, stop):
    if not times[0] - SLACK <= start <= stop <= times[-1] + SLACK:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is outside the run, {times[0]:.4g} to {times[-1]:.4g} s")


def value_at(wave, when):
    times, values = wave
    _check_window(times, when, when)
    when = min(max(when, times[0]), times[-1])
    for index in range(1, len(times)):
        if times[index] >= when:
            before, after = times[index - 1], times[index]
            if after == before:
                return values[index]
            share = (when - before) / (after - before)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window(wave, start, stop):
    """(time, value) points of the wave from start to stop, both ends interpolated."""
    times, values = wave
    _check_window(times, start, stop)
    inside = [(time, value) for time, value in zip(times, values) if start < time < stop]
    return [(start, value_at(wave, start)), *inside, (stop, value_at(wave, stop))]


def minimum(wave, start, stop):
    return min(value for _, value in window(wave, start, stop))


def maximum(wave, start, stop):
    return max(value for _, value in window(wave, start, stop))


def first_crossing(wave, start, stop, level):
    """First time after start at which the wave rises past level; None if it stays under it until stop."""
    points = window(wave, start, stop)
    if points[0][1] > level:
        return start
    for (before, low), (after, high) in zip(points, points[1:]):
        if high > level:
            return before + (level - low) / (high - low) * (after - before)
    return None


def settled(wave, start, stop, level, above):
    """Time from which the wave stays on its side of level until stop; stop if it is not there at stop."""
    def good(value):
        return value > level if above else value < level

    points = window(wave, start, stop)
    if not good(points[-1][1]):
        return stop
    for index in range(len(points) - 1, 0, -1):
        (before, low), (after, high) = points[index - 1], points[index]
        if not good(low):
            if high == low:
                return after
            return before + (level - low) / (high - low) * (after - before)
    return start


def windows(cycles):
    """Precharge and evaluate windows of each cycle, in s, from the CLK input's 50% points."""
    begins, _ = schedule.starts(cycles)
    found = []
    for begin, cycle in zip(begins, cycles):
        fall = (begin + EDGE / 2) * NS if begin > 0 else 0.0
        rise = (begin + cycle.precharge + EDGE / 2) * NS
        found.append((fall, rise, (begin + cycle.length) * NS))
    return found


def isolation(waves, vdd, cycles=schedule.ISOLATION):
    figures, worst_min, worst_end, worst_e = {}, [], [], []
    for cycle, (_, rise, end) in zip(cycles, windows(cycles)):
        firing = schedule.firing_leaves(cycle)
        inactive = [PARTITIONS[leaf] for leaf in range(LEAVES) if leaf not in firing]
        if not firing or not inactive:
            raise WaveError(f"cycle {cycle.name} needs both firing and inactive partitions")
        low = min(minimum(waves[node], rise, end) for node in inactive) / vdd * 100
        last = min(value_at(waves[node], end) for node in inactive) / vdd * 100
        e_end = value_at(waves["E"], end) / vdd * 100
        figures |= {f"{cycle.name}_inactive_min_pct": low, f"{cycle.name}_inactive_end_pct": last,
                    f"{cycle.name}_e_end_pct": e_end}
        worst_min.append(low)
        worst_end.append(last)
        worst_e.append(e_end)
    return figures | {"inactive_min_pct": min(worst_min), "inactive_end_pct": min(worst_end),
                      "e_end_pct": max(worst_e)}


def precharge(waves, vdd, cycles=schedule.PRECHARGE):
    """Each cycle but the last is judged in the precharge of the one after it."""
    figures, worst = {}, []
    spans = windows(cycles)
    for cycle, (fall, rise, _) in zip(cycles[:-1], spans[1:]):
        ready = [settled(waves[node], fall, rise, 0.9 * vdd, above=True) for node in ("E", "VP", *PARTITIONS)]
        ready.append(settled(waves["MISS"], fall, rise, 0.1 * vdd, above=False))
        recover = (max(ready) - fall) * 1e12
        figures[f"{cycle.name}_recover_ps"] = recover
        worst.append(recover)
    return figures | {"recover_ps": max(worst)}


def keeper(waves, vdd, cycles=schedule.KEEPER):
    names = [cycle.name for cycle in cycles]
    if names != ["hold", "contention"]:
        raise WaveError(f"keeper cycles are {names}, not hold and contention")
    (_, hold_rise, hold_end), (_, _, contention_end) = windows(cycles)
    # CLK's edge first lifts VP and E by up to 0.1 V, and they settle within a few ns;
    # the droop is the loss from that settled level over the rest of the hold.
    start = hold_rise + schedule.HOLD_SETTLE * NS
    droops = {node: (value_at(waves[node], start) - minimum(waves[node], start, hold_end)) / vdd * 100
              for node in ("E", "VP", *PARTITIONS)}
    contention = [PARTITIONS[leaf] for leaf in schedule.firing_leaves(cycles[1])]
    if len(contention) != 1:
        raise WaveError(f"the contention cycle fires {len(contention)} partitions, not one")
    return {"hold_droop_e_pct": droops["E"], "hold_droop_vp_pct": droops["VP"],
            "hold_droop_pct": max(droops.values()),
            "contention_low_pct": value_at(waves[contention[0]], contention_end) / vdd * 100}


def sharing(waves, vdd, cycles=schedule.SHARING):
    """MISS's highest and E's lowest level over each all-match evaluate."""
    figures, worst_miss, worst_e = {}, [], []
    for cycle, (_, rise, end) in zip(cycles, windows(cycles)):
        if schedule.firing_leaves(cycle):
            raise WaveError(f"cycle {cycle.name} fires leaves {schedule.firing_leaves(cycle)}; sharing needs a match")
        miss = maximum(waves["MISS"], rise, end) / vdd * 100
        e_low = minimum(waves["E"], rise, end) / vdd * 100
        ep_low = min(minimum(waves[node], rise, end) for node in PARTITIONS) / vdd * 100
        figures |= {f"{cycle.name}_miss_max_pct": miss, f"{cycle.name}_e_min_pct": e_low,
                    f"{cycle.name}_ep_min_pct": ep_low}
        worst_miss.append(miss)
        worst_e.append(e_low)
    return figures | {"miss_max_pct": max(worst_miss), "e_min_pct": min(worst_e)}


def noise(waves, vdd, name="dp16"):
    """Share of VDD on the ramped inputs when MISS first rises past VDD/2."""
    start = schedule.NOISE_START * NS
    stop = schedule.NOISE_END * NS
    flip = first_crossing(waves["MISS"], start, stop, vdd / 2)
    if flip is None:
        raise WaveError(f"MISS stayed under VDD/2 with every input at VDD until {stop:.4g} s, so no noise level")
    level = value_at(waves["NOISE"], flip)
    return {f"{name}_flip_ns": flip / NS, f"{name}_level_v": level, f"{name}_ratio": level / vdd}


def iv(folder):
    read_at = schedule.IV_READ * NS
    names = dict(zip(("enhanced", "plain", "vp"), schedule.IV_PROBES))
    figures = {}
    for step, vac in enumerate(schedule.IV_CURVE):
        waves = read(Path(folder) / f"iv{step:02d}.txt", names)
        enhanced, plain = (value_at(waves[name], read_at) * 1e6 for name in ("enhanced", "plain"))
        label = f"{round(vac * 1000):04d}mv"
        figures |= {f"enhanced_ua_{label}": enhanced, f"plain_ua_{label}": plain,
                    f"vp_{label}": value_at(waves["vp"], read_at)}
    label = f"{round(schedule.IV_VAC * 1000):04d}mv"
    enhanced, plain = figures[f"enhanced_ua_{label}"], figures[f"plain_ua_{label}"]
    if plain <= 0:
        raise WaveError(f"the plain diode carries {plain:.4g} uA at {schedule.IV_VAC} V, so no ratio")
    return figures | {"enhanced_ua": enhanced, "plain_ua": plain, "vp": figures[f"vp_{label}"],
                      "ratio": enhanced / plain}


def figures(bench, folder, vdd):
    if bench == "iv":
        return iv(folder)
    if bench == "noise":
        return noise(read(Path(folder) / "noise.txt", probes(schedule.NOISE_PROBES)), vdd)
    measure = {"isolation": isolation, "precharge": precharge, "keeper": keeper, "sharing": sharing}.get(bench)
    if not measure:
        raise WaveError(f"no bench {bench!r}")
    return measure(read(Path(folder) / f"{bench}.txt", probes(schedule.PROBES)), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a comparator bench")
    parser.add_argument("bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    try:
        if not args.dir or not args.vdd:
            raise WaveError("no run folder or supply: set SIGNOFF_DIR and SIGNOFF_VDD, or --dir and --vdd")
        try:
            vdd = float(args.vdd)
        except ValueError:
            raise WaveError(f"supply {args.vdd!r} is not a number") from None
        if not vdd > 0:
            raise WaveError(f"supply {vdd:g} V")
        found = figures(args.bench, args.dir, vdd)
    except WaveError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
