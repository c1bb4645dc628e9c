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


NOISE_OUTPUTS = (("dp16", "MISS"), ("ref16", "MISS_REF"))


def noise(waves, vdd, outputs=NOISE_OUTPUTS):
    """Share of VDD on the ramped inputs when each comparator's MISS first rises past VDD/2."""
    start = schedule.NOISE_START * NS
    stop = schedule.NOISE_END * NS
    figures = {}
    for name, output in outputs:
        flip = first_crossing(waves[output], start, stop, vdd / 2)
        if flip is None:
            raise WaveError(f"{output} stayed under VDD/2 with every input at VDD until {stop:.4g} s, "
                            "so no noise level")
        level = value_at(waves["NOISE"], flip)
        figures |= {f"{name}_flip_ns": flip / NS, f"{name}_level_v": level, f"{name}_ratio": level / vdd}
    return figures


DELAY_OUTPUTS = tuple(zip(("dp16", "ref16", "hd16"), schedule.OUTPUTS))


def falling(wave):
    times, values = wave
    return times, [-value for value in values]


def delay(waves, vdd, cycles=schedule.COMPARES):
    """D to MISS of every single-bit mismatch, and hd16's MISS falling as the bit matches again.

    Every MISS must be low at the data edge and rise past VDD/2 within the evaluate, and
    none may rise in an all-match evaluate."""
    figures, worst = {}, {"dp16": [], "ref16": [], "hd16": []}
    begins, _ = schedule.starts(cycles)
    for index, (begin, cycle) in enumerate(zip(begins, cycles)):
        edge = (begin + cycle.precharge + schedule.DATA_DELAY + EDGE / 2) * NS
        end = (begin + cycle.length) * NS
        bits = schedule.mismatched_bits(cycle)
        for name, output in DELAY_OUTPUTS:
            if value_at(waves[output], edge) > vdd / 2:
                raise WaveError(f"{output} is above VDD/2 at the data edge of {cycle.name}")
            crossing = first_crossing(waves[output], edge, end, vdd / 2)
            if not bits:
                if crossing is not None:
                    raise WaveError(f"{output} rises in {cycle.name}, where every bit matches")
                continue
            if crossing is None:
                raise WaveError(f"{output} stays under VDD/2 in {cycle.name}, a mismatch")
            figures[f"{cycle.name}_{name}_ps"] = (crossing - edge) * 1e12
            worst[name].append(figures[f"{cycle.name}_{name}_ps"])
        if not bits:
            continue
        if index + 1 == len(cycles):
            raise WaveError(f"{cycle.name} mismatches and is the last cycle, so hd16 never matches again")
        after = cycles[index + 1]
        restore = (begins[index + 1] + EDGE / 2) * NS
        settle = (begins[index + 1] + after.precharge + schedule.DATA_DELAY + EDGE / 2) * NS
        crossing = first_crossing(falling(waves["MISS_HD"]), restore, settle, -vdd / 2)
        if crossing is None or crossing == restore:
            raise WaveError(f"MISS_HD does not fall between {cycle.name} and the next data edge")
        figures[f"{cycle.name}_hd16_fall_ps"] = (crossing - restore) * 1e12
        worst["hd16"].append(figures[f"{cycle.name}_hd16_fall_ps"])
    if not all(worst.values()):
        raise WaveError("no mismatch cycle among the compares")
    slowest = {name: max(values) for name, values in worst.items()}
    return figures | {f"{name}_ps": value for name, value in slowest.items()} | {
        "dp16_vs_hd16": slowest["dp16"] / slowest["hd16"], "dp16_vs_ref16": slowest["dp16"] / slowest["ref16"]}


ENERGY_SUPPLIES = (("dp16", "VDD_DP"), ("ref16", "VDD_REF"), ("hd16", "VDD_HD"))


def integral(wave, start, stop):
    points = window(wave, start, stop)
    return sum((after - before) * (low + high) / 2 for (before, low), (after, high) in zip(points, points[1:]))


def energy(waves, vdd, cycles=schedule.ENERGY_COMPARES):
    """Supply energy of each compare, from its CLK rise to the next: an evaluate and the
    precharge that restores it. The closing cycles hold the address change, and are left out."""
    begins, _ = schedule.starts(cycles)
    figures, matches, vectors = {}, {name: [] for name, _ in ENERGY_SUPPLIES}, {}
    for index, (begin, cycle) in enumerate(zip(begins, cycles)):
        if cycle.name.endswith("_close"):
            continue
        if index + 1 == len(cycles):
            raise WaveError(f"{cycle.name} is the last cycle, so its precharge is not in the run")
        start = (begin + cycle.precharge + EDGE / 2) * NS
        stop = (begins[index + 1] + cycles[index + 1].precharge + EDGE / 2) * NS
        for name, supply in ENERGY_SUPPLIES:
            # a source's current flows into its positive node, so a supply's is negative
            spent = -vdd * integral(waves[supply], start, stop) * 1e15
            figures[f"{cycle.name}_{name}_fj"] = spent
            if schedule.mismatched_bits(cycle):
                vectors.setdefault(cycle.name, {})[name] = spent
            else:
                matches[name].append(spent)
    if not vectors or not all(matches.values()):
        raise WaveError("the compares need both all-match and mismatch cycles")
    for name, _ in ENERGY_SUPPLIES:
        figures[f"{name}_match_fj"] = max(matches[name])
    for name in ("dp16", "ref16"):
        worst = max(vectors, key=lambda vector: vectors[vector][name])
        figures[f"{name}_worst_fj"] = vectors[worst][name]
        figures[f"{name}_worst_bit"] = schedule.mismatched_bits(cycles[[c.name for c in cycles].index(worst)])[0]
        if name == "dp16":
            figures["hd16_worst_fj"] = vectors[worst]["hd16"]
    figures["dp16_vs_ref16"] = figures["dp16_worst_fj"] / figures["ref16_worst_fj"]
    return figures | left_after_miss(waves, vdd, cycles)


# A compare counts for a comparator once its MISS holds this share of VDD over the whole
# window, so that the last of its edge adds little. At ss_100C_1v60 dp16's MISS holds 97.8%
# in its latest compare, and hd16's is still rising through 74 to 96% in every one.
SETTLED = 0.97


def left_after_miss(waves, vdd, cycles):
    """The evaluate that the energies hold for, and the supply current left at its end after a miss.

    Each comparator's current is the mean over the last MISS_TAIL ns of a mismatch evaluate
    in which its MISS has settled, the largest over those compares, whose number is printed
    too. Times VDD it is the energy of each extra ns of evaluate. A comparator whose MISS
    settles in no compare gets the count alone."""
    begins, _ = schedule.starts(cycles)
    counted = [(begin, cycle) for begin, cycle in zip(begins, cycles) if not cycle.name.endswith("_close")]
    evaluates = sorted({cycle.evaluate for _, cycle in counted})
    if len(evaluates) != 1:
        raise WaveError(f"the compares evaluate for {evaluates} ns, so their energies hold for no one evaluate")
    tail = schedule.MISS_TAIL * NS
    outputs = dict(DELAY_OUTPUTS)
    figures, currents, misses = {"evaluate_ns": evaluates[0]}, {name: [] for name, _ in ENERGY_SUPPLIES}, 0
    for begin, cycle in counted:
        if not schedule.mismatched_bits(cycle):
            continue
        misses += 1
        end = (begin + cycle.length) * NS
        if end - tail < (begin + cycle.precharge) * NS:
            raise WaveError(f"{cycle.name} evaluates for less than {schedule.MISS_TAIL} ns")
        for name, supply in ENERGY_SUPPLIES:
            if minimum(waves[outputs[name]], end - tail, end) < SETTLED * vdd:
                continue
            current = -integral(waves[supply], end - tail, end) / tail * 1e6
            figures[f"{cycle.name}_{name}_miss_current_ua"] = current
            currents[name].append(current)
    if not misses:
        raise WaveError("no mismatch compare, so no current after a miss")
    for name, _ in ENERGY_SUPPLIES:
        figures[f"{name}_miss_compares"] = len(currents[name])
        if currents[name]:
            # uA times V is fJ per ns
            figures |= {f"{name}_miss_current_ua": max(currents[name]),
                        f"{name}_miss_fj_per_ns": max(currents[name]) * vdd}
    return figures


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
    if bench == "noise_dp16":
        waves = read(Path(folder) / "noise_dp16.txt", probes(schedule.noise_probes(with_reference=False)))
        return noise(waves, vdd, NOISE_OUTPUTS[:1])
    if bench == "delay":
        return delay(read(Path(folder) / "delay.txt", probes(schedule.DELAY_PROBES)), vdd)
    if bench == "energy":
        names = {supply: f"i(v{supply.lower()})" for _, supply in ENERGY_SUPPLIES} | probes(schedule.OUTPUTS)
        return energy(read(Path(folder) / "energy.txt", names), vdd)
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
