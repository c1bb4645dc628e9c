import csv
import json
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from agdomi import ngspice
from agdomi.bench import decks, kit, post
from agdomi.bench.decks import LOAD, NAND, NOISE, REFERENCE, instance, leaf_nodes
from agdomi.bench.post import WaveError
from agdomi.bench.schedule import (ADDRESS, BITS, EDGE, HOLD_SETTLE, ISOLATION, IV_VAC, KEEPER, LEAVES, SHARING,
                                   matching_rail, mismatching_rail, starts)
from agdomi.bench.schedule import COMPARES, ENERGY_COMPARES, mismatched_bits
from agdomi.records import LIMITS, ROOT, load_corners
from block.tagcmp16 import sta_path
from agdomi.spice import NetlistError, logical_lines

CORNER = "tt_025C_1v80"
BENCHES = ("iv", "isolation", "precharge", "keeper", "noise", "sharing", "delay", "energy")
CONFIG = "signoff/agdomi.toml"
PENDING = ROOT / "signoff" / "pending"
# Spec rows on these benches whose figure nothing prints yet; signoff sim exits 1 for them
UNMEASURED = {}
EXTRACTED = ROOT / "build" / "extracted"
WIRES = ROOT / "build" / "block" / "tagcmp16" / "dp_wires.sp"
VECTORS = ROOT / "build" / "block" / "hd16" / "worst_vectors.json"
CELLS = ("agdomi__dpleaf4_1", "agdomi__dpmerge_1", "agdomi__hsinv_4", "agdomi__pchbuf_8")
LEAF, MERGE = CELLS[:2]
LVT = "sky130_fd_pr__nfet_01v8_lvt"
IDLE = {"A0": "0", "A1": "0", "D0": "0", "D0_N": "0", "D1": "0", "D1_N": "0"}

# diode read 1 ns after CLK releases VP, as the spec row says
READ_DELAY = 1e-9


class CheckError(ValueError):
    pass


# files the benches leave

def read_figures(path):
    """Figures of a post.log, where every line is `name = number`."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({ngspice.NUMBER})\s*", line)
        if not match:
            raise CheckError(f"{path}: line {number} is not 'name = number': {line.strip()[:60]}")
        if match.group(1) in found:
            raise CheckError(f"{path}: {match.group(1)} printed twice")
        found[match.group(1)] = float(match.group(2))
    if not found:
        raise CheckError(f"{path}: no figures")
    return found


def read_values(path, corner):
    """Spec rows of a values.csv at one corner."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise CheckError(f"{path}: no row, where and value columns")
    found = {}
    for row in rows:
        if row["where"] != corner:
            continue
        if not re.fullmatch(ngspice.NUMBER, row["value"] or ""):
            raise CheckError(f"{path}: row {row['row']} has value {row['value']!r}")
        found[row["row"]] = float(row["value"])
    if not found:
        raise CheckError(f"{path}: no rows at {corner}")
    return found


def pending_rows(path=PENDING):
    """Spec rows that signoff/pending lists."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no {path}")
    return {line.split()[0].removeprefix("agdomi:spec:") for line in path.read_text().splitlines()
            if line.startswith("agdomi:spec:")}


def read_waves(path):
    """Every column of a wrdata file, by lower-case vector name, read by the benches' own reader."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no {path}")
    header = path.read_text().splitlines()[:1]
    names = header[0].lower().split() if header else []
    if len(names) < 2 or len(set(names)) != len(names):
        raise CheckError(f"{path}: no header of distinct names")
    try:
        waves = post.read(path, {name: name for name in names[1:]}, scale=names[0])
    except WaveError as error:
        raise CheckError(str(error)) from None
    times = np.array(waves[names[1]][0])
    return {names[0]: times} | {name: np.array(values) for name, (_, values) in waves.items()}


def column(waves, name):
    if name.lower() not in waves:
        raise CheckError(f"no vector {name}; there are {', '.join(waves)}")
    return waves[name.lower()]


def level_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise CheckError(f"{when:.4g} s is outside the wave, {times[0]:.4g} to {times[-1]:.4g} s")
    return float(np.interp(when, times, values))


def crossings(times, values, level, rising):
    """Times where the wave passes level in one direction, between samples by straight lines."""
    above = np.asarray(values) > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        if above[index + 1] != rising:
            continue
        (start, stop), (low, high) = times[index:index + 2], values[index:index + 2]
        found.append(start + (level - low) / (high - low) * (stop - start))
    return found


# extracted netlists

def subckts(text):
    """Lines of each subcircuit, by name, without comments and with a bare .ends."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name or len(words) < 2:
                raise CheckError(f"a .subckt inside {name} or without a name: {line[:60]}")
            name = words[1]
            found[name] = [line]
        elif keyword == ".ends":
            if not name:
                raise CheckError(".ends outside a subcircuit")
            found[name].append(".ends")
            name = None
        elif name:
            found[name].append(line)
    if name:
        raise CheckError(f"{name} has no .ends")
    return found


def pieces(body, net):
    """A net and its RC pieces (NET__*) in an extracted subcircuit."""
    found = sorted({token for line in body[1:] for token in line.split()
                    if re.fullmatch(rf"{net}(?:__\w+)?", token)})
    if not found:
        raise CheckError(f"{body[0].split()[1]}: no net {net}")
    return found


def diode_fingers(body):
    """(w, l) of each lvt device gated by VP."""
    found = []
    for line in body[1:]:
        words = line.split()
        if words[0][0].lower() != "x" or LVT not in words or len(words) < 6:
            continue
        if re.fullmatch(r"VP(?:__\w+)?", words[2]):
            size = dict(re.findall(rf"\b([wl])=({ngspice.NUMBER})", line))
            if set(size) != {"w", "l"}:
                raise CheckError(f"no w or l in {line[:60]}")
            found.append((float(size["w"]), float(size["l"])))
    if not found:
        raise CheckError(f"{body[0].split()[1]}: no {LVT} gated by VP")
    if len(set(found)) != 1:
        raise CheckError(f"{body[0].split()[1]}: diode fingers of differing size {sorted(set(found))}")
    return found


# decks

@dataclass(frozen=True)
class Cells:
    netlists: dict
    bodies: dict

    def ports(self, cell):
        return self.bodies[cell][0].split()[2:]

    def place(self, name, cell, nodes):
        return instance(name, cell, nodes, self.ports(cell))

    def comparator(self, clock=None, data=None):
        """The benches' DP comparator on these netlists; clock is CLK's source, None where the
        body brings its own, and data one node for every D and D_N."""
        decks.check_ports(self.netlists)
        return ([f"vclk CLK 0 {clock}"] if clock else []) + decks.comparator(data)

    def output_stage(self):
        """hsinv_4 and the FO4 load on E, as the iv bench has them, so MISS's wire is driven."""
        decks.check_ports(self.netlists)
        return decks.output_stage()

    def nodeset(self, firing, vdd, vp=False):
        """E, each partition node and their keepers' gates on the side the bench leaves them;
        with vp, VP at VDD too, for a deck that leaves it free."""
        # An operating point lands on whichever side of each keeper it meets first unless
        # every RC piece of the node and of the keeper's gate is set; one piece per net is not enough.
        def inner(prefix, cell, net, low):
            return [f"v({prefix}.{piece})={0 if low else vdd:g}" for piece in pieces(self.bodies[cell], net)
                    if piece not in self.ports(cell)]

        discharged = bool(firing)
        values = [f"v(E)={0 if discharged else vdd:g}", *inner("xmerge", MERGE, "E", discharged),
                  *inner("xmerge", MERGE, "kw_fb", not discharged)]
        if vp:
            values += [f"v(VP)={vdd:g}", *inner("xmerge", MERGE, "VP", False)]
        lines = [".nodeset " + " ".join(values)]
        for leaf in range(LEAVES):
            values = inner(f"xleaf{leaf}", LEAF, "E", discharged)
            if vp:
                values += inner(f"xleaf{leaf}", LEAF, "VP", False)
            values += inner(f"xleaf{leaf}", LEAF, "ep", leaf in firing)
            values += inner(f"xleaf{leaf}", LEAF, "keep_fb", leaf not in firing)
            lines.append(".nodeset " + " ".join(values))
        return lines

    def deck(self, title, corner, body, control):
        lines = [f"* {title}", *ngspice.header(corner), *(f".include {path}" for path in self.netlists.values()),
                 f".include {WIRES}", f"vdd VDD 0 {corner.vdd:g}", *body,
                 ".option klu", ".control", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"


def address(vdd):
    """A at the benches' address, held."""
    return decks.address_sources(f"{vdd:g}")


def inputs(rails, vdd):
    """A at the benches' address and the named D rails high, held."""
    lines = []
    for bit, source in enumerate(address(vdd)):
        lines.append(source)
        for rail in ("D", "D_N"):
            lines.append(f"v{rail.lower()}{bit} {rail}{bit} 0 {vdd if rails.get(bit) == rail else 0:g}")
    return lines


def echoes(names):
    return [f"echo {name} = $&{vector}" for name, vector in names.items()]


def near(value, reference, share, floor=0.0):
    return abs(value - reference) <= max(share * abs(reference), floor)


# fixtures

@pytest.fixture(scope="module")
def corner():
    found = [corner for corner in load_corners() if corner.name == CORNER]
    assert found, f"{LIMITS}: no corner {CORNER}"
    return found[0]


@pytest.fixture(scope="module")
def cells(kit_load, kit_nand):
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in (*CELLS, REFERENCE)}
    for path in netlists.values():
        assert path.is_file(), f"no {path}; run make extract first"
    assert WIRES.is_file(), f"no {WIRES}; run make block first"
    netlists[LOAD] = kit_load
    netlists[NAND] = kit_nand
    bodies = {}
    for cell, path in netlists.items():
        found = subckts(path.read_text())
        assert cell in found, f"{path}: no .subckt {cell}"
        bodies[cell] = found[cell]
    return Cells(netlists, bodies)


@dataclass(frozen=True)
class Bench:
    folder: Path

    def run(self, name):
        return self.folder / "spec" / name / CORNER

    def figure(self, name, figure):
        figures = read_figures(self.run(name) / "post.log")
        if figure not in figures:
            raise CheckError(f"{name}: post printed no {figure}")
        return figures[figure]

    def waves(self, name, file):
        return read_waves(self.run(name) / file)


# make test runs signoff first and names its run here, so the benches are not simulated
# twice; a run of pytest alone simulates them at tt itself.
SIGNOFF_RUN = "AGDOMI_SIGNOFF_RUN"


def signoff_run(folder):
    """A whole signoff run's benches, which must hold the spec check and every bench at tt."""
    folder = Path(folder)
    report = folder / "report.json"
    if not report.is_file():
        raise CheckError(f"{folder} holds no report.json")
    try:
        checks = json.loads(report.read_text()).get("checks", {})
    except json.JSONDecodeError as error:
        raise CheckError(f"{report}: {error}") from None
    if "spec" not in checks:
        raise CheckError(f"{report}: no spec check")
    missing = [name for name in BENCHES if not (folder / "spec" / name / CORNER / "post.log").is_file()]
    if missing:
        raise CheckError(f"{folder}: no {CORNER} run of {', '.join(missing)}")
    return Bench(folder)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if os.environ.get(SIGNOFF_RUN):
        return signoff_run(ROOT / os.environ[SIGNOFF_RUN])
    folder = tmp_path_factory.mktemp("crosscheck_signoff")
    # the mismatch samples run in signoff's own run, not here
    done = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "--corner", CORNER, "-j", "1", "--samples", "0",
                           "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=1200)
    verdicts = dict(re.findall(r"^row (\w+), ([\w ]+):", done.stdout, re.MULTILINE))
    unmeasured = {row for row, verdict in verdicts.items() if verdict == "not measured"}
    stretch = {row["name"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row.get("stretch")}
    others = {row: verdict for row, verdict in verdicts.items()
              if row not in UNMEASURED and row not in stretch and verdict != "met"}
    expected = done.returncode == 0 or (done.returncode == 1 and unmeasured and unmeasured <= set(UNMEASURED))
    assert expected and verdicts and not others, (done.stdout + done.stderr)[-4000:]
    return Bench(folder)


# the benches against their spec rows and our cells

def test_bench_simulated_the_extracted_cells(bench, cells):
    for name in BENCHES:
        simulated = subckts((bench.run(name) / "cells.spice").read_text())
        for cell in ((LEAF, MERGE, "agdomi__hsinv_4") if name == "iv" else CELLS):
            assert simulated.get(cell) == cells.bodies[cell], f"{name}: {cell} differs from {EXTRACTED}"


# signoff puts its own capacitance-only netlist in place of a cell named like a kit cell,
# and keeps ours, so the runs must hold no such cell and our RC netlists as the tests have them
def test_bench_simulated_the_tests_kit_cells(bench, cells):
    for name in BENCHES:
        supplied = [cell for cell in subckts((bench.run(name) / "cells.spice").read_text()) if kit.KIT_NAME.match(cell)]
        assert not supplied, f"{name}: signoff supplied {', '.join(supplied)}"
        simulated = subckts((bench.run(name) / "run.sp").read_text())
        for cell in (LOAD, NAND):
            assert simulated.get(cell) == cells.bodies[cell], f"{name}: {cell} differs from the tests' kit cells"


def test_spec_rows_carry_the_printed_figures(bench):
    values = read_values(bench.folder / "spec" / "values.csv", CORNER)
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["figure"].split(".")[0] in BENCHES]
    assert rows, f"{LIMITS}: no rows on {', '.join(BENCHES)}"
    for row in rows:
        if row["name"] not in values and row["name"] in UNMEASURED:
            continue
        assert row["name"] in values, f"values.csv has no row {row['name']}"
        printed = bench.figure(*row["figure"].split("."))
        assert values[row["name"]] == pytest.approx(printed, rel=1e-5), row["name"]


def test_unmeasured_rows_are_pending():
    listed = pending_rows()
    for row, reason in UNMEASURED.items():
        assert row in listed, f"{PENDING} does not list {row}, which is not measured: {reason}"


# iv

@pytest.fixture(scope="module")
def diode_point(bench, cells, corner, tmp_path_factory):
    """Both diodes at Vac with VP pinned where the bench read it."""
    vp = bench.figure("iv", "vp")
    fingers = diode_fingers(cells.bodies[LEAF])
    (width, length), count = fingers[0], len(fingers)
    body = [f"vclk PCLK 0 {corner.vdd:g}",
            cells.place("merge", MERGE, {"CLK": "PCLK", "E": "E", "VP": "VP"}),
            cells.place("leaf0", LEAF, leaf_nodes(0) | IDLE), *cells.output_stage(),
            f"vanode E 0 {IV_VAC:g}", f"vgate VP 0 {vp:.8g}", "vcathode xleaf0.ep 0 0",
            # plain device of the leaf's finger size
            f"xplain anode anode cathode 0 {LVT} w={width:g} l={length:g} m={count}",
            f"vplainanode anode 0 {IV_VAC:g}", "vplain cathode 0 0"]
    names = {"enhanced": "i(vcathode)", "plain": "i(vplain)"}
    text = cells.deck("diodes at Vac with VP pinned", corner, body, ["op", *echoes(names)])
    found = ngspice.run(text, tmp_path_factory.mktemp("crosscheck_diodes"), list(names))
    return {name: value * 1e6 for name, value in found.items()}


# VP falls about 40 mV/ns at the read, and through about 2 fF of diode gate that is
# 0.1 uA of displacement current in 249 uA; a 2% band is model and solver noise.
def test_enhanced_current_matches_an_operating_point(bench, diode_point):
    printed = bench.figure("iv", "enhanced_ua")
    assert near(printed, diode_point["enhanced"], 0.02), (printed, diode_point["enhanced"])


def test_plain_current_matches_a_lone_device(bench, diode_point):
    printed = bench.figure("iv", "plain_ua")
    assert near(printed, diode_point["plain"], 0.01), (printed, diode_point["plain"])


def test_ratio_matches_the_operating_points(bench, diode_point):
    printed = bench.figure("iv", "ratio")
    expected = diode_point["enhanced"] / diode_point["plain"]
    assert near(printed, expected, 0.03), (printed, expected)


def test_vp_matches_a_second_transient(bench, cells, corner, tmp_path_factory):
    # released at 1 ns, not 2: VP starts from the same balance of its precharge and the merge's diode
    vdd = corner.vdd
    body = [f"vclk PCLK 0 pwl(0 0 1n 0 {1 + EDGE:g}n {vdd:g})",
            cells.place("merge", MERGE, {"CLK": "PCLK", "E": "E", "VP": "VP"}),
            *(cells.place(f"leaf{leaf}", LEAF, leaf_nodes(leaf) | IDLE) for leaf in range(LEAVES)),
            *cells.output_stage(), f"vanode E 0 {IV_VAC:g}", "vcathode xleaf0.ep 0 0"]
    # a find measure prints itself, so it is echoed under another name
    control = ["tran 5p 2.2n", f"meas tran release when v(PCLK)={vdd / 2:g} rise=1",
               f"let read = release + {READ_DELAY:g}", "meas tran at_read find v(VP) at=$&read",
               "echo vp_read = $&at_read"]
    text = cells.deck("VP after the release", corner, body, control)
    found = ngspice.run(text, tmp_path_factory.mktemp("crosscheck_release"), ["vp_read"])
    printed = bench.figure("iv", "vp")
    # 0.5% is 8 mV, or about 200 ps of VP's fall at the read
    assert near(printed, found["vp_read"], 0.005), (printed, found["vp_read"])


# isolation

def end_state(cells, corner, folder, rails, firing, vp):
    """Operating point of the comparator with CLK high, the rails held and VP pinned."""
    vdd = corner.vdd
    body = [*cells.comparator(f"{vdd:g}"), *inputs(rails, vdd), f"vpin VP 0 {vp:.8g}",
            *cells.nodeset(firing, vdd)]
    names = {"e": "v(E)"} | {f"ep{leaf}": f"v(xleaf{leaf}.ep)" for leaf in range(LEAVES)}
    text = cells.deck("end of evaluate", corner, body, ["op", *echoes(names)])
    found = ngspice.run(text, folder, list(names))
    for leaf in range(LEAVES):
        if leaf not in firing and found[f"ep{leaf}"] < vdd / 2:
            raise CheckError(f"operating point discharged the inactive partition of leaf {leaf}")
    return found


def end_of_evaluate(waves, vdd, index):
    """Time an evaluate ends: an edge before CLK's falling 50% point, or the end of the run."""
    # D falls with CLK, and its feedthrough moves VP by 20 mV within the edge
    times, clock = column(waves, "time"), column(waves, "v(CLK)")
    falls = crossings(times, clock, vdd / 2, rising=False)
    return falls[index] - EDGE * 1e-9 if index < len(falls) else times[-1]


# VP has no path to a rail but leakage, so 100 ns into evaluate it is still 0.3 V above its
# DC level; it is pinned where the bench left it, and the rest is then in steady state.
@pytest.fixture(scope="module")
def isolation_end(bench, cells, corner, tmp_path_factory):
    rails = {bit: matching_rail(ADDRESS, bit) for bit in range(BITS)} | {0: mismatching_rail(ADDRESS, 0)}
    assert (ISOLATION[0].name, ISOLATION[0].rails) == ("fire1_bits1", rails), "the first isolation case moved"
    waves = bench.waves("isolation", "isolation.txt")
    end = end_of_evaluate(waves, corner.vdd, 0)
    vp = level_at(column(waves, "time"), column(waves, "v(VP)"), end)
    return end_state(cells, corner, tmp_path_factory.mktemp("crosscheck_isolation"), rails, {0}, vp)


def test_e_at_the_end_of_evaluate(bench, corner, isolation_end):
    expected = isolation_end["e"] / corner.vdd * 100
    # one partition firing leaves E highest, so it is also the worst case
    for name in ("fire1_bits1_e_end_pct", "e_end_pct"):
        printed = bench.figure("isolation", name)
        assert near(printed, expected, 0.05), (name, printed, expected)


def test_inactive_partitions_at_the_end_of_evaluate(bench, corner, isolation_end):
    lowest = min(isolation_end[f"ep{leaf}"] for leaf in range(1, LEAVES))
    expected = (corner.vdd - lowest) / corner.vdd * 100
    # compared as the drop from VDD, which is what a factor of 2 would change
    for name in ("fire1_bits1_inactive_end_pct", "inactive_end_pct"):
        printed = bench.figure("isolation", name)
        assert near(100 - printed, expected, 0.25), (name, printed, 100 - expected)


# keeper

@pytest.fixture(scope="module")
def hold_state(bench, cells, corner, tmp_path_factory):
    """Every leg off with CLK high: E under VDD, and VP's leakage and capacitance at its settled level."""
    vdd = corner.vdd
    waves = bench.waves("keeper", "keeper.txt")
    start, _ = hold_window(waves, vdd)
    vp = level_at(column(waves, "time"), column(waves, "v(VP)"), start)
    body = [*cells.comparator(f"{vdd:g}"), *inputs({}, vdd), f"vpin VP 0 dc {vp:.6g} ac 1",
            *cells.nodeset(set(), vdd)]
    names = {"e_drop": "e_drop", "vp_current": "i(vpin)"}
    control = ["op", "let e_drop = v(VDD) - v(E)", *echoes(names), "ac lin 1 1meg 1meg",
               "let vp_capacitance = -imag(i(vpin)) / (2 * pi * 1e6)", "echo vp_capacitance = $&vp_capacitance"]
    text = cells.deck("hold", corner, body, control)
    found = ngspice.run(text, tmp_path_factory.mktemp("crosscheck_hold"), [*names, "vp_capacitance"])
    assert found["vp_capacitance"] > 0, found
    return found


def hold_window(waves, vdd):
    """From the settled level after CLK rises to CLK falling."""
    times, clock = column(waves, "time"), column(waves, "v(CLK)")
    rise = crossings(times, clock, vdd / 2, rising=True)[0]
    fall = next(time for time in crossings(times, clock, vdd / 2, rising=False) if time > rise)
    return rise + HOLD_SETTLE * 1e-9, fall


# VP has no keeper and nothing brings it back in 1 us, so its droop is the charge that
# leaks off it over the hold. E and the partition nodes sit on keepers that settle in a
# few ns, so theirs is the keeper against the leakage, an operating point.
def test_hold_droop_of_vp_is_its_leakage(bench, corner, hold_state):
    waves = bench.waves("keeper", "keeper.txt")
    rise, fall = hold_window(waves, corner.vdd)
    leakage = -hold_state["vp_current"]
    expected = leakage * (fall - rise) / hold_state["vp_capacitance"] / corner.vdd * 100
    assert expected > 0, f"VP leaks {leakage:.3g} A, up"
    # where the bench found VP lowest
    times, vp = column(waves, "time"), column(waves, "v(VP)")
    inside = (times > rise) & (times < fall)
    lowest = times[inside][np.argmin(vp[inside])]
    # The band is wider than for the operating points, because the leakage moves as VP
    # falls over the hold.
    for name in ("hold_droop_vp_pct", "hold_droop_pct"):
        printed = bench.figure("keeper", name)
        assert 0.6 <= printed / expected <= 1.6, (
            f"{name} = {printed:.4g}%, leakage over the hold gives {expected:.4g}%; "
            f"VP is lowest {(lowest - rise) * 1e9:.1f} ns into the hold")


def test_hold_droop_of_e_is_the_keeper_balance(bench, corner, hold_state):
    expected = hold_state["e_drop"] / corner.vdd * 100
    printed = bench.figure("keeper", "hold_droop_e_pct")
    # 0.01% of VDD is the step noise of a 500 ps print step on a held node
    assert near(printed, expected, 0.5, floor=0.01), (
        f"hold_droop_e_pct = {printed:.4g}%, the keeper holds E {expected:.1e}% under VDD")


def test_contention_level_matches_an_operating_point(bench, cells, corner, tmp_path_factory):
    rails = {0: mismatching_rail(ADDRESS, 0)}
    assert (KEEPER[1].name, KEEPER[1].rails) == ("contention", rails), "the contention cycle moved"
    waves = bench.waves("keeper", "keeper.txt")
    end = end_of_evaluate(waves, corner.vdd, 1)
    vp = level_at(column(waves, "time"), column(waves, "v(VP)"), end)
    found = end_state(cells, corner, tmp_path_factory.mktemp("crosscheck_contention"), rails, {0}, vp)
    expected = found["ep0"] / corner.vdd * 100
    printed = bench.figure("keeper", "contention_low_pct")
    assert near(printed, expected, 0.1), (printed, expected)


# precharge

@pytest.fixture(scope="module")
def precharge_estimate(cells, corner, tmp_path_factory):
    """CLK to PCLK, and E charged from 0 V to 90% by the merge's precharge device, in ps."""
    vdd, top = corner.vdd, 0.9 * corner.vdd
    clock = f"pwl(0 0 0.2n 0 {0.2 + EDGE:g}n {vdd:g} 1.2n {vdd:g} {1.2 + EDGE:g}n 0)"
    # VP and the partition nodes rise with E, so one source drives them all and only
    # E's own current is read: the capacitance E sees to what stays put.
    body = [*cells.comparator(clock), *inputs({}, vdd), "vsweep sweep 0 dc 0 ac 1", "ve sweep E 0",
            "vvp sweep VP 0", *(f"vep{leaf} sweep xleaf{leaf}.ep 0" for leaf in range(LEAVES))]
    levels = np.round(np.arange(0, top + 0.1, 0.2), 2)
    control, names = [], []
    # At 1 MHz the merge keeper's loop swells C fourfold near its trip point; 1 GHz is about
    # the rate of the precharge edge, and there the loop adds half again at that one point.
    for index, level in enumerate(levels):
        control += [f"alter vsweep dc={level:g}", "ac lin 1 1g 1g",
                    "let capacitance = imag(i(ve)) / (2 * pi * 1e9)", f"echo capacitance{index} = $&capacitance"]
        names.append(f"capacitance{index}")
    # current over the swing
    control += ["alter vsweep dc=0", f"dc vsweep 0 {top:g} {top / 32:g}",
                "set wr_singlescale", "set wr_vecnames", "wrdata charge.txt i(ve)"]
    # CLK to PCLK
    control += ["tran 5p 1.8n",
                f"meas tran delay trig v(CLK) val={vdd / 2:g} fall=1 targ v(PCLK) val={vdd / 2:g} fall=1",
                "echo buffer = $&delay"]
    folder = tmp_path_factory.mktemp("crosscheck_precharge")
    text = cells.deck("E charged by its precharge device", corner, body, control)
    found = ngspice.run(text, folder, [*names, "buffer"])
    capacitance = np.array([found[name] for name in names])
    assert np.all(capacitance > 0), capacitance
    charge = read_waves(folder / "charge.txt")
    swept, current = column(charge, "v-sweep"), -column(charge, "i(ve)")
    assert swept[0] == 0 and swept[-1] == pytest.approx(top), f"the sweep ran {swept[0]:g} to {swept[-1]:g} V"
    assert np.all(current > 0), "the precharge device does not charge E over the whole swing"
    charging = np.trapezoid(np.interp(swept, levels, capacitance) / current, swept)
    return {"buffer": found["buffer"] * 1e12, "charging": charging * 1e12,
            "capacitance": (capacitance.min() * 1e15, capacitance.max() * 1e15),
            "current": (current.min() * 1e6, current.max() * 1e6)}


def test_recovery_against_e_charged_by_its_precharge_device(bench, precharge_estimate):
    estimate = precharge_estimate
    expected = estimate["buffer"] + estimate["charging"]
    printed = bench.figure("precharge", "recover_ps")
    (smallest, largest), (weakest, strongest) = estimate["capacitance"], estimate["current"]
    # The estimate leaves out MISS, which trails E by hsinv's fall and makes the bench
    # longer, and the current that reaches E from VP and the partitions through the
    # diodes, which makes it shorter.
    assert 0.8 <= printed / expected <= 1.4, (
        f"recover_ps = {printed:.4g}, estimate {expected:.4g}: CLK to PCLK {estimate['buffer']:.4g} and "
        f"E to 90% {estimate['charging']:.4g}, {smallest:.3g} to {largest:.3g} fF on {strongest:.3g} "
        f"falling to {weakest:.3g} uA")


# noise

# Under ngbehavior=hsa a DC point of the comparator takes about 30 Newton steps, not 3, so a
# 1 mV sweep from 0 to VDD would run 13 minutes. A coarse sweep from 0 to VDD finds the step
# in which MISS flips, and a 1 mV sweep across that step reads the level.
NOISE_COARSE = 0.05
NOISE_FINE = 0.001


def noise_sweep(cells, corner, folder, start, stop, step):
    """The level on every D and D_N, MISS and VP of a DC sweep from start to stop, from the precharged side."""
    vdd = corner.vdd
    body = [*cells.comparator(f"{vdd:g}", data=NOISE), *address(vdd), f"vnoise {NOISE} 0 0",
            *cells.nodeset((), vdd, vp=True)]
    control = [f"dc vnoise {start:.6g} {stop:.6g} {step:g}", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=8", "wrdata sweep.txt v(MISS) v(VP)"]
    ngspice.execute(cells.deck("every D and D_N on one DC source", corner, body, control), folder)
    waves = read_waves(Path(folder) / "sweep.txt")
    swept, miss = column(waves, "v-sweep"), column(waves, "v(MISS)")
    if not (swept[0] == pytest.approx(start, abs=1e-9) and swept[-1] == pytest.approx(stop, abs=1e-9)):
        raise CheckError(f"the sweep ran {swept[0]:.6g} to {swept[-1]:.6g} V, not {start:.6g} to {stop:.6g} V")
    high = miss > vdd / 2
    if high[0] or not high[-1] or np.count_nonzero(high[1:] != high[:-1]) != 1:
        raise CheckError(f"MISS does not rise past VDD/2 once from {start:.6g} to {stop:.6g} V: "
                         f"{miss[0]:.3g} V at the start, {miss[-1]:.3g} V at the end")
    return swept, miss, column(waves, "v(VP)")


@pytest.fixture(scope="module")
def noise_level(cells, corner, tmp_path_factory):
    """Level on every D and D_N at which MISS passes VDD/2 in DC, and VP before it flips."""
    vdd = corner.vdd
    swept, miss, _ = noise_sweep(cells, corner, tmp_path_factory.mktemp("crosscheck_noise_coarse"),
                                 0.0, vdd, NOISE_COARSE)
    flip = int(np.argmax(miss > vdd / 2))
    swept, miss, vp = noise_sweep(cells, corner, tmp_path_factory.mktemp("crosscheck_noise_fine"),
                                  swept[flip - 1], swept[flip], NOISE_FINE)
    return {"level": crossings(swept, miss, vdd / 2, rising=True)[0], "vp": vp[0]}


# VP is held by charge near 1.9 V in the ramp and by leakage near 0.6 V in DC, so in the
# ramp the diodes conduct before the partition nodes collapse and E's keeper helps hold
# them up. That and MISS's lag behind the ramp put the bench 13 mV above DC at tt.
def test_noise_level_matches_a_dc_sweep(bench, noise_level):
    printed = bench.figure("noise", "dp16_level_v")
    level = noise_level["level"]
    assert 0 <= printed - level <= 0.025, (
        f"dp16_level_v = {printed:.4g} V, DC sweep {level:.4g} V with VP at {noise_level['vp']:.3g} V")


# sharing

def sharing_extremes(cells, corner, folder, cycles, step):
    """MISS's highest, E's lowest and each partition node's lowest over the first evaluate, in % of VDD."""
    vdd = corner.vdd
    _, end = starts(cycles)
    body = [f".param vdd={vdd:g}", *cells.comparator(), *decks.stimulus(cycles)]
    window = f"from=$&rise to={end:g}n"
    names = {"miss": "miss_max", "e": "e_min"} | {f"ep{leaf}": f"ep{leaf}_min" for leaf in range(LEAVES)}
    control = [f"tran {step} {end:g}n", f"meas tran rise when v(CLK)={vdd / 2:g} rise=1",
               f"meas tran miss_max max v(MISS) {window}", f"meas tran e_min min v(E) {window}",
               *(f"meas tran ep{leaf}_min min v(xleaf{leaf}.ep) {window}" for leaf in range(LEAVES)),
               *echoes({f"{name}_v": vector for name, vector in names.items()})]
    text = cells.deck("all-match cycle", corner, body, control)
    found = ngspice.run(text, folder, [f"{name}_v" for name in names])
    return {name: found[f"{name}_v"] / vdd * 100 for name in names}


@pytest.fixture(scope="module")
def sharing_second(cells, corner, tmp_path_factory):
    assert [cycle.name for cycle in SHARING] == ["match"], "the sharing bench is no longer one all-match cycle"
    return sharing_extremes(cells, corner, tmp_path_factory.mktemp("crosscheck_sharing"), SHARING, "2p")


def partition_dip(extremes):
    return 100 - min(extremes[f"ep{leaf}"] for leaf in range(LEAVES))


# MISS's peak and E's dip come from CLK's edge, not from the inner nodes, and are 1.4 and
# 2.8 mV at tt, so each is also allowed 0.005% of VDD. The bench's 5 ps step against 2 ps
# here leaves E's dip 3% and the partition nodes' 0.6% apart.
def test_sharing_matches_a_second_transient(bench, sharing_second):
    miss = bench.figure("sharing", "miss_max_pct")
    assert near(miss, sharing_second["miss"], 0.05, floor=0.005), (miss, sharing_second["miss"])
    e_dip = 100 - bench.figure("sharing", "e_min_pct")
    assert near(e_dip, 100 - sharing_second["e"], 0.1, floor=0.005), (e_dip, 100 - sharing_second["e"])
    dip = 100 - bench.figure("sharing", f"{SHARING[0].name}_ep_min_pct")
    assert near(dip, partition_dip(sharing_second), 0.02), (dip, partition_dip(sharing_second))


# a swapped sense reads the rise over VDD; a missing flip is the next test's
def test_partition_dip_is_a_dip_of_a_few_percent(bench):
    dip = 100 - bench.figure("sharing", f"{SHARING[0].name}_ep_min_pct")
    assert 0 < dip < 20, f"the partition nodes dip {dip:.3g}% of VDD under VDD"


# at the bench's step, so that both dips carry the same step error
def test_sharing_cycle_discharges_the_inner_nodes(bench, cells, corner, tmp_path_factory):
    held = [replace(cycle, flip=False) for cycle in SHARING]
    extremes = sharing_extremes(cells, corner, tmp_path_factory.mktemp("crosscheck_sharing_held"), held, "5p")
    dip = 100 - bench.figure("sharing", f"{SHARING[0].name}_ep_min_pct")
    assert partition_dip(extremes) < dip, (
        f"without the complement address the partition nodes dip {partition_dip(extremes):.3g}%, "
        f"with it {dip:.3g}%")


# delay

# STA was 4% above ngspice on this path at tt (tests/test_sta_path.py), and a factor
# of 2 or MISS's falling edge lands far outside 10%.
def test_dp16_delay_matches_sta_on_the_routed_block(bench, tmp_path_factory):
    cycle = COMPARES[1]
    assert cycle.name == "a_bit00" and mismatched_bits(cycle) == [0], "the first vector is no longer bit 0"
    assert cycle.address & 1 == sta_path.CASE_VALUE and cycle.rails[0] == "D_N" and sta_path.START == "D_N[0]"
    log = sta_path.run_sta(CORNER, tmp_path_factory.mktemp("crosscheck_sta"))
    arrival = sta_path.path_arcs(sta_path.read_path(log))[-1].end.time * 1e3
    printed = bench.figure("delay", "a_bit00_dp16_ps")
    assert near(printed, arrival, 0.10), f"a_bit00_dp16_ps = {printed:.1f} ps, OpenSTA {arrival:.1f} ps"


def hd16_cycle(bit, address_bit):
    """The compare in which hd16's bit goes from match to mismatch with A[bit] at address_bit."""
    half = "a" if ADDRESS >> bit & 1 == address_bit else "b"
    return f"{half}_bit{bit:02d}"


def ranked_vectors(corner):
    if not VECTORS.is_file():
        raise CheckError(f"no {VECTORS}; run make hd16 first")
    corners = json.loads(VECTORS.read_text()).get("corners", {})
    if corner not in corners or len(corners[corner]) < 4:
        raise CheckError(f"{VECTORS}: fewer than four vectors at {corner}")
    return corners[corner]


def test_compares_hold_openstas_worst_hd16_vectors_at_every_corner():
    names = {cycle.name: cycle for cycle in COMPARES}
    for corner in load_corners():
        for vector in ranked_vectors(corner.name)[:4]:
            cycle = names[hd16_cycle(vector["bit"], vector["a"])]
            assert mismatched_bits(cycle) == [vector["bit"]]
            assert cycle.address >> vector["bit"] & 1 == vector["a"]


# ngspice's hd16 was 17% slower than OpenSTA with the kit's Liberty on one vector when
# it was built, so the band is wide; the slower MISS edge must be the same in both.
def test_hd16_delay_matches_openstas_ranking(bench):
    ranked = ranked_vectors(CORNER)
    for vector in ranked[:4]:
        name = hd16_cycle(vector["bit"], vector["a"])
        figure = f"{name}_hd16_ps" if vector["miss_edge"] == "rise" else f"{name}_hd16_fall_ps"
        printed = bench.figure("delay", figure)
        sta = vector["arrival_ns"] * 1e3
        assert 0.9 <= printed / sta <= 1.4, f"{figure} = {printed:.1f} ps, OpenSTA {sta:.1f} ps"
    falls = [bench.figure("delay", f"{cycle.name}_hd16_fall_ps") for cycle in COMPARES if mismatched_bits(cycle)]
    assert (max(falls) == bench.figure("delay", "hd16_ps")) == (ranked[0]["miss_edge"] == "fall")


# energy

# The first three compares again at a 20 ps step, each supply's charge taken by ngspice's
# own integral between CLK's rises; the bench's 500 ps step came within 1% of 20 ps.
@pytest.fixture(scope="module")
def compare_energy(cells, corner, tmp_path_factory):
    cycles = COMPARES[:3]
    vdd = corner.vdd
    _, end = starts(cycles)
    decks.check_ports(cells.netlists)
    body = [f".param vdd={vdd:g}", f"vvdd_dp VDD_DP 0 {vdd:g}", f"vvdd_ref VDD_REF 0 {vdd:g}",
            *decks.comparator(supply="VDD_DP"), *decks.reference(supply="VDD_REF"), *decks.stimulus(cycles)]
    control = [f"tran 20p {end:g}n", f"meas tran first when v(CLK)={vdd / 2:g} rise=2",
               f"meas tran second when v(CLK)={vdd / 2:g} rise=3",
               "meas tran dp integ i(vvdd_dp) from=$&first to=$&second",
               "meas tran ref integ i(vvdd_ref) from=$&first to=$&second",
               *echoes({"dp_c": "dp", "ref_c": "ref"})]
    text = cells.deck("the first three compares, dp16 and ref16", corner, body, control)
    found = ngspice.run(text, tmp_path_factory.mktemp("crosscheck_energy"), ["dp_c", "ref_c"])
    return {name: -found[f"{name}_c"] * vdd * 1e15 for name in ("dp", "ref")}


def test_energy_matches_a_second_transient(bench, compare_energy):
    assert COMPARES[1].name == "a_bit00"
    for name, figure in (("dp", "a_bit00_dp16_fj"), ("ref", "a_bit00_ref16_fj")):
        printed = bench.figure("energy", figure)
        assert near(printed, compare_energy[name], 0.03), f"{figure} = {printed:.1f} fJ, second run {compare_energy[name]:.1f} fJ"


# dp16 alone through the miss with the most current left, once as the bench runs it and once
# with EXTRA_EVALUATE ns more of evaluate, at compare_energy's step and with its integral.
# The current decays after the evaluate that the bench states, so the extension is kept
# short: at tt 0.5, 1 and 2 ns more cost 0.95, 0.78 and 0.60 of the printed fJ per ns.
EXTRA_EVALUATE = 0.5


@pytest.fixture(scope="module")
def longer_evaluate(bench, cells, corner, tmp_path_factory):
    """The compare, its energy as the bench runs it, and the energy that each extra ns of its
    evaluate cost dp16, in fJ."""
    printed = read_figures(bench.run("energy") / "post.log")
    currents = {cycle.name: printed[f"{cycle.name}_dp16_miss_current_ua"] for cycle in ENERGY_COMPARES
                if f"{cycle.name}_dp16_miss_current_ua" in printed}
    if not currents:
        raise CheckError("energy printed no compare's current left after a miss for dp16")
    name = max(currents, key=currents.get)
    assert currents[name] == bench.figure("energy", "dp16_miss_current_ua"), "the largest is no compare's own"
    cycle = next(cycle for cycle in ENERGY_COMPARES if cycle.name == name)
    longer = replace(cycle, name=f"{name}_longer", evaluate=cycle.evaluate + EXTRA_EVALUATE)
    cycles = (COMPARES[0], cycle, longer, COMPARES[BITS + 1])
    assert not mismatched_bits(cycles[0]) and not mismatched_bits(cycles[-1])
    vdd = corner.vdd
    _, end = starts(cycles)
    decks.check_ports(cells.netlists)
    body = [f".param vdd={vdd:g}", f"vvdd_dp VDD_DP 0 {vdd:g}", *decks.comparator(supply="VDD_DP"),
            *decks.stimulus(cycles)]
    control = [f"tran 20p {end:g}n",
               *(f"meas tran rise{index} when v(CLK)={vdd / 2:g} rise={index}" for index in (2, 3, 4)),
               "meas tran normal integ i(vvdd_dp) from=$&rise2 to=$&rise3",
               "meas tran extended integ i(vvdd_dp) from=$&rise3 to=$&rise4",
               *echoes({"normal_c": "normal", "extended_c": "extended"})]
    text = cells.deck(f"dp16 through {name}, then with {EXTRA_EVALUATE:g} ns more of evaluate", corner, body,
                      control)
    found = ngspice.run(text, tmp_path_factory.mktemp("crosscheck_evaluate"), ["normal_c", "extended_c"])
    return (name, -found["normal_c"] * vdd * 1e15,
            -(found["extended_c"] - found["normal_c"]) * vdd * 1e15 / EXTRA_EVALUATE)


# 0.8 to 1.2 leaves room for that decay, and a factor of 2 either way falls outside it. The
# compare itself must first be the bench's, as in test_energy_matches_a_second_transient.
def test_current_left_after_a_miss_matches_a_longer_evaluate(bench, longer_evaluate):
    name, energy, per_ns = longer_evaluate
    assert near(energy, bench.figure("energy", f"{name}_dp16_fj"), 0.03), (name, energy)
    printed = bench.figure("energy", "dp16_miss_fj_per_ns")
    assert 0.8 <= per_ns / printed <= 1.2, (
        f"dp16_miss_fj_per_ns = {printed:.1f}, and {EXTRA_EVALUATE:g} ns more of {name}'s evaluate "
        f"cost {per_ns:.1f} fJ per ns")


# A mismatch costs a match's energy and at least the C·VDD² of MISS, which carries four
# inv_1 inputs (2.4 fF each) and 3.6 to 4.1 fF of wire: 13.5 fF, or 44 fJ at 1.8 V.
def test_a_mismatch_costs_more_than_a_match(bench):
    for name in ("dp16", "ref16"):
        assert bench.figure("energy", f"{name}_worst_fj") > bench.figure("energy", f"{name}_match_fj") + 44


# helpers

def test_signoff_run_needs_its_report_the_spec_check_and_every_bench(tmp_path):
    with pytest.raises(CheckError, match="no report.json"):
        signoff_run(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(CheckError, match="report.json"):
        signoff_run(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"drc": {}}}))
    with pytest.raises(CheckError, match="no spec check"):
        signoff_run(tmp_path)
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {}}}))
    for name in BENCHES[1:]:
        run = tmp_path / "spec" / name / CORNER
        run.mkdir(parents=True)
        (run / "post.log").write_text("x = 1\n")
    with pytest.raises(CheckError, match=f"no {CORNER} run of {BENCHES[0]}$"):
        signoff_run(tmp_path)
    run = tmp_path / "spec" / BENCHES[0] / CORNER
    run.mkdir(parents=True)
    (run / "post.log").write_text("x = 1\n")
    assert signoff_run(tmp_path).figure(BENCHES[0], "x") == 1


def test_figures_read_and_refused(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("ratio = 4.32844\nvp = 1.57244\n\n")
    assert read_figures(path) == {"ratio": 4.32844, "vp": 1.57244}
    for text, says in (("ratio = 4.3\nratio = 4.4\n", "twice"), ("ratio = nan\n", "line 1"),
                       ("iv: no run folder\n", "line 1"), ("\n", "no figures")):
        path.write_text(text)
        with pytest.raises(CheckError, match=says):
            read_figures(path)
    with pytest.raises(CheckError, match="no "):
        read_figures(tmp_path / "absent.log")


def test_pending_rows_read_and_refused(tmp_path):
    path = tmp_path / "pending"
    path.write_text("agdomi:spec:noise_ref16   not built\nbuild:bench:delay   not written\n")
    assert pending_rows(path) == {"noise_ref16"}
    with pytest.raises(CheckError, match="no "):
        pending_rows(tmp_path / "absent")


def test_values_read_and_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndiode_forward,tt_025C_1v80,4.32844,x,layout\n"
                    "diode_forward,ss_100C_1v60,5.42032,x,layout\n")
    assert read_values(path, CORNER) == {"diode_forward": 4.32844}
    with pytest.raises(CheckError, match="no rows at nokit_corner"):
        read_values(path, "nokit_corner")
    for text, says in (("row,value\nx,1\n", "columns"), ("row,where,value\nx,tt_025C_1v80,fail\n", "'fail'")):
        path.write_text(text)
        with pytest.raises(CheckError, match=says):
            read_values(path, CORNER)
    with pytest.raises(CheckError, match="no "):
        read_values(tmp_path / "absent.csv", CORNER)


def test_waves_read_and_refused(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(CLK) v(VP)\n 0 0 1.8\n 1e-9 1.8 1.7\n")
    waves = read_waves(path)
    assert list(column(waves, "v(VP)")) == [1.8, 1.7]
    with pytest.raises(CheckError, match="no vector v\\(E\\)"):
        column(waves, "v(E)")
    # a DC sweep's scale is its source
    path.write_text(" v(v-sweep) i(ve)\n 0 -9e-5\n 1.6 -2e-5\n")
    assert list(column(read_waves(path), "v(v-sweep)")) == [0.0, 1.6]
    for text, says in (("time v(e)\n0 1\n1 1 1\n", "line 3 has 3 fields"),
                       ("time v(e)\n0 1\n1 oops\n", "not numbers"), ("time v(e)\n2 1\n1 1\n", "goes back"),
                       ("time v(e)\n0 1\n", "fewer than two"), ("", "no header"),
                       ("time time\n0 0\n1 1\n", "no header")):
        path.write_text(text)
        with pytest.raises(CheckError, match=says):
            read_waves(path)
    with pytest.raises(CheckError, match="no "):
        read_waves(tmp_path / "absent.txt")


def test_levels_and_crossings():
    times, values = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 2.0, 2.0, 0.0])
    assert level_at(times, values, 0.5) == pytest.approx(1.0)
    assert crossings(times, values, 1.0, rising=True) == [pytest.approx(0.5)]
    assert crossings(times, values, 1.0, rising=False) == [pytest.approx(2.5)]
    with pytest.raises(CheckError, match="outside the wave"):
        level_at(times, values, 3.5)


LEAF_TEXT = f"""* a leaf, extracted
.subckt {LEAF} VP E VGND
X0 E__label8xt0 VP__label7xt1 ep__a_277_47t6 VGND {LVT} ad=0.1 w=0.42 l=0.15
X1 ep__a_277_47t7 VP__label7xt0 E__label8xt1 VGND {LVT} w=0.42
+ l=0.15
X2 ep keep_fb keep_mid VGND sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Rw0 ep ep__a_277_47t6 10
.ends {LEAF}
"""


def test_subcircuits_pieces_and_diode_fingers():
    body = subckts(LEAF_TEXT)[LEAF]
    assert body[0].split()[2:] == ["VP", "E", "VGND"] and body[-1] == ".ends"
    assert pieces(body, "ep") == ["ep", "ep__a_277_47t6", "ep__a_277_47t7"]
    assert pieces(body, "keep_fb") == ["keep_fb"]
    assert diode_fingers(body) == [(0.42, 0.15), (0.42, 0.15)]
    with pytest.raises(CheckError, match="no net vp_n"):
        pieces(body, "vp_n")


def test_netlists_that_cannot_serve_fail():
    with pytest.raises(CheckError, match="no .ends"):
        subckts(f".subckt {LEAF} A\nX0 a b c d {LVT} w=1 l=1\n")
    with pytest.raises(CheckError, match="outside"):
        subckts(".ends\n")
    with pytest.raises(NetlistError, match="continuation"):
        subckts("+ w=1\n")
    body = subckts(LEAF_TEXT.replace("w=0.42\n+ l=0.15", "w=0.84 l=0.15"))[LEAF]
    with pytest.raises(CheckError, match="differing size"):
        diode_fingers(body)
    body = subckts(LEAF_TEXT.replace(LVT, "nokit__nfet"))[LEAF]
    with pytest.raises(CheckError, match="no sky130_fd_pr__nfet_01v8_lvt gated by VP"):
        diode_fingers(body)


def test_held_inputs_fire_only_the_named_rail():
    lines = inputs({0: mismatching_rail(ADDRESS, 0)}, 1.8)
    high = [line.split()[0] for line in lines if not line.endswith(" 0")]
    assert [name for name in high if name.startswith("vd")] == [f"v{mismatching_rail(ADDRESS, 0).lower()}0"]
    assert len([name for name in high if name.startswith("va")]) == bin(ADDRESS).count("1")
