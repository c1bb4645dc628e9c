"""Characterisation of the dynamic cells, the leaf in its fixture and the merge, arc by arc."""
import re
import time
import tomllib
from dataclasses import replace
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from agdomi import ngspice
from agdomi.records import ROOT
from agdomi.timing import measure, runs
from agdomi.timing.decks import ramp_for
from agdomi.timing.grids import grid_for, point_index
from agdomi.timing.runs import Charge, Delay, Edge, Level, Pull, PullCharge, Release, Run, Slew, Start, hold, tidy, wave

CONFIG = ROOT / "signoff" / "agdomi.toml"
TIMEOUT_S = 1800

# Edges that only set a state up, and the time between them
SETUP_SLEW_NS = 0.05
START_NS = 0.1
GAP_NS = 0.3


class DynamicError(RuntimeError):
    pass


QUOTES = "\"'"


def fixture_lines(cell_name, config=CONFIG, root=ROOT):
    """The fixture that signoff puts around a cell, from its configuration, with each
    .include made absolute. signoff finds a relative include from the project's root."""
    path = Path(config)
    if not path.is_file():
        raise DynamicError(f"{path}: no signoff configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DynamicError(f"{path}: {error}") from None
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == cell_name]
    if len(entries) > 1:
        raise DynamicError(f"{path}: {cell_name} has {len(entries)} [[cell]] entries")
    text = entries[0].get("fixture") if entries else None
    if text is None:
        text = data.get("library", {}).get("fixture", "")
    lines = []
    for line in (line.strip() for line in text.splitlines()):
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise DynamicError(f"fixture line {line!r} is not one .include of one file")
            line = f".include {Path(root) / fields[1].strip(QUOTES)}"
        if line:
            lines.append(line)
    return lines


def included_subcircuits(fixture):
    """Names, in lower case, of the subcircuits that the fixture's own includes define."""
    paths = runs.fixture_includes(fixture)
    for path in paths:
        if not Path(path).is_file():
            raise DynamicError(f"{path}: included by the fixture and missing, run make extract first")
    return list(runs.subcircuit_bodies(paths))


FEMTO = {"f": 1.0, "a": 1e-3, "p": 1e3}


def femtofarads(line, text):
    text = text.lower()
    if not text or text[-1] not in FEMTO:
        raise DynamicError(f"fixture line {line!r}: give the value in f, a or p")
    try:
        return float(text[:-1]) * FEMTO[text[-1]]
    except ValueError:
        raise DynamicError(f"fixture line {line!r}: cannot read {text!r}") from None


def elements(fixture, letter):
    """Fields of the fixture's elements of one kind, by name."""
    return {line.split()[0].lower(): (line, line.split()) for line in fixture
            if line.split()[0].lower().startswith(letter)}


def injections(fixture, node):
    """(line, gain, far node) of each CCCS that feeds node the current of a 0 V source."""
    found = []
    for line, fields in elements(fixture, "f").values():
        if fields[1] != node:
            continue
        if len(fields) != 5:
            raise DynamicError(f"fixture line {line!r} is not a current-controlled current source")
        try:
            gain = float(fields[4])
        except ValueError:
            raise DynamicError(f"fixture line {line!r}: cannot read the gain {fields[4]!r}") from None
        sense = elements(fixture, "v").get(fields[3].lower())
        if not sense or len(sense[1]) != 4:
            raise DynamicError(f"fixture line {line!r}: no sensing source {fields[3]}")
        found.append((line, gain, sense[1][2]))
    return found


def instances_on(fixture, node):
    return [fields for _, fields in elements(fixture, "x").values() if node in fields[1:-1]]


def pin_taken_out(fixture, node="E"):
    """Capacitance in fF that the fixture adds to node, negative where it takes a pin out:
    a plain capacitor on node, or a capacitor whose current a CCCS feeds into node. A CCCS
    that feeds in a subcircuit's current is a pin load, which pin_loads gives."""
    plain = [(line, fields) for line, fields in elements(fixture, "c").values() if node in fields[1:3]]
    injected = [entry for entry in injections(fixture, node) if not instances_on(fixture, entry[2])]
    if len(plain) + len(injected) != 1:
        raise DynamicError(f"the fixture puts {len(plain)} capacitors and {len(injected)} current "
                           f"sources on {node}, not one of either")
    if plain:
        line, fields = plain[0]
        if len(fields) != 4:
            raise DynamicError(f"fixture line {line!r} is not a two-node capacitor")
        return femtofarads(line, fields[3])

    line, gain, far = injected[0]
    loads = [entry for entry in elements(fixture, "c").values() if far in entry[1][1:3]]
    if len(loads) != 1 or len(loads[0][1]) != 4:
        raise DynamicError(f"{line.split()[3]} senses {len(loads)} capacitors on {far}, not one")
    return gain * femtofarads(loads[0][0], loads[0][1][3])


def pin_loads(fixture, node="E"):
    """Instances whose current a CCCS feeds into node inverted, as {instance: (subcircuit,
    its nodes)}: a copy of node drives them, so the fixture takes their load back out."""
    found = {}
    for line, gain, far in injections(fixture, node):
        instances = instances_on(fixture, far)
        if not instances:
            continue
        if len(instances) != 1 or gain != -1:
            raise DynamicError(f"fixture line {line!r} feeds {len(instances)} instances back "
                               f"with gain {gain:g}, not one with gain -1")
        fields = instances[0]
        found[fields[0].lower()] = (fields[-1], fields[1:-1])
    return found


def check_pin_taken_out(fixture, pin_ff, tolerance_ff, node="E"):
    """The fixture takes out of node a pin capacitance that STA adds back, for each
    corner's value in pin_ff; returns the worst difference in fF."""
    value = pin_taken_out(fixture, node)
    if not pin_ff:
        raise DynamicError("no pin capacitance to compare")
    worst = max(pin_ff.items(), key=lambda item: abs(item[1] + value))
    difference = abs(worst[1] + value)
    if difference > tolerance_ff:
        raise DynamicError(f"the fixture takes {-value:g} fF off {node}, and the pin is "
                           f"{worst[1]:g} fF at {worst[0]}, {difference:.3f} fF apart")
    return difference


def subcircuits(fixture):
    """Names of the subcircuits that the fixture's instances use."""
    names = []
    for line in fixture:
        fields = line.split()
        if fields[0].lower().startswith("x"):
            if len(fields) < 3:
                raise DynamicError(f"fixture line {line!r} has no subcircuit")
            if fields[-1] not in names:
                names.append(fields[-1])
    return names


def setup_ramp():
    return ramp_for(SETUP_SLEW_NS)


def steady(level):
    return wave(bool(level), ())


def settle_ns(grid, load_pf):
    return grid.settle_ns + grid.settle_ns_per_pf * load_pf


def table(figures, key, grid):
    """A slews by loads table of one quantity, every entry measured."""
    values = []
    for i in range(len(grid.slews_ns)):
        line = []
        for j in range(len(grid.loads_pf)):
            if (*key, i, j) not in figures:
                raise DynamicError(f"no figure for {key} at slew {i}, load {j}")
            line.append(figures[(*key, i, j)])
        values.append(line)
    return values


def mean_of(figures, key):
    values = [value for name, value in figures.items() if name[:len(key)] == key]
    if not values:
        raise DynamicError(f"no figures for {key}")
    return sum(values) / len(values)


def slowest_side(delays, chosen, tolerance):
    """Check that the characterised side state is the slowest, within tolerance."""
    if chosen not in delays:
        raise DynamicError(f"side state {chosen} was not simulated")
    worst = measure.worst(delays.values())
    if delays[chosen] < worst * (1 - tolerance):
        slower = max(delays, key=delays.get)
        raise DynamicError(
            f"side state {slower} is {worst * 1e12:.2f} ps, slower than the characterised "
            f"{chosen} at {delays[chosen] * 1e12:.2f} ps by more than {tolerance:.0%}")
    return worst


class Leaf:
    """Data to E with the leg's address held, and the precharge of E after a miss."""
    fixture_needed = True
    # data pin, the address that enables its leg and its level, the other bit's address
    LEGS = (("D0", "A0", 0, "A1"), ("D0_N", "A0", 1, "A1"), ("D1", "A1", 0, "A0"), ("D1_N", "A1", 1, "A0"))
    OUTPUT = "E"
    CLOCK = "CLK"
    MISS = ("D0", "A0", 0)
    HOLD_SIEMENS = 1e-2
    HOLD_NS = 0.5
    # Every side state is simulated at the datasheet point, and the one characterised
    # (the other bit's address low) must be within this share of the slowest.
    SIDE_TOLERANCE = 0.01
    SIDE_LEVEL = 0
    # Data arrives 3 ns after CLK rises, as from a tag read. E settles from the CLK
    # edge's coupling for about that long; with 0.3 ns, D0 to E was 4 ps (1.7%) slower.
    DATA_WAIT_NS = 3.0
    # E falls over hundreds of picoseconds, and rises over tens
    FALL_STEP_NS = 0.025
    RISE_STEP_NS = 0.01
    # Each run ends once E is past its far slew level, 15% of VDD from the rail it goes
    # to; the settle times of the grid only bound it.
    UNTIL_SHARE = 0.15
    # The data and precharge runs begin this long before their edge, from the state that
    # one start run per address state and load reaches there. The starts take a step of
    # 100 ps, and at tt VP and E came within 0.42 mV of a whole run at 25 ps at the edge.
    LEAD_NS = 0.1
    START_STEP_NS = 0.1

    def __init__(self, cell, grid, netlist):
        self.cell, self.grid = cell, grid
        self.probes = {}
        self.check_record()

    def check_record(self):
        """The legs above against the record's function: each data pin pulls E low only
        with its own address level and CLK high."""
        function = self.cell.pin(self.OUTPUT).function
        expression = parse_boolean_function(function)
        symbols = {symbol.name: symbol for symbol in expression.free_symbols}
        expected = {leg[0] for leg in self.LEGS} | {leg[1] for leg in self.LEGS} | {self.CLOCK}
        if set(symbols) != expected:
            raise DynamicError(f"{self.cell.name}: function {function!r} is not of {sorted(expected)}")
        for data, address, level, side in self.LEGS:
            for clock, address_level, fires in ((1, level, True), (1, 1 - level, False), (0, level, False)):
                for side_level in (0, 1):
                    values = {name: False for name in symbols}
                    values.update({self.CLOCK: bool(clock), address: bool(address_level), side: bool(side_level)})
                    before = bool(expression.subs({symbols[k]: v for k, v in values.items()}))
                    values[data] = True
                    after = bool(expression.subs({symbols[k]: v for k, v in values.items()}))
                    if not before or after == fires:
                        raise DynamicError(f"{self.cell.name}: {data} with {address}={address_level}, "
                                           f"CLK={clock} does not match the function {function!r}")

    @staticmethod
    def when(address, level):
        return address if level else f"!{address}"

    def levels(self, **given):
        levels = {pin: 0 for pin in self.cell.inputs}
        levels.update(given)
        return levels

    def data_start(self, levels, j):
        """CLK rising with the addresses held and the data low, up to just before the edge."""
        load = self.grid.loads_pf[j]
        edge = START_NS + setup_ramp() + self.DATA_WAIT_NS
        waves = {pin: steady(levels.get(pin, 0)) for pin in self.cell.inputs}
        waves[self.CLOCK] = wave(False, [Edge(START_NS, setup_ramp(), True)])
        name = "evaluate_" + "".join(f"{pin.lower()}{levels.get(pin, 0)}" for pin in self.addresses())
        return Start(f"{name}_{j}", waves, load, tidy(edge - self.LEAD_NS), self.START_STEP_NS)

    def data_run(self, name, data, address, level, side, side_level, i, j, keyed=True):
        slew, load = self.grid.slews_ns[i], self.grid.loads_pf[j]
        levels = {address: level, side: side_level}
        edge = self.LEAD_NS
        ramp = ramp_for(slew)
        stop = edge + ramp + settle_ns(self.grid, load)
        waves = {pin: steady(levels.get(pin, 0)) for pin in self.cell.inputs}
        waves.update({self.CLOCK: steady(1), data: wave(False, [Edge(edge, ramp, True)])})
        out = self.OUTPUT
        if keyed:
            measures = (
                Level(out, 1.0, 0.05, edge, f"{out} precharged before {data} rises"),
                Delay((out, data, "cell_fall", i, j), data, True, out, False, edge),
                Slew((out, data, "fall_transition", i, j), out, False, edge),
            )
        else:
            measures = (Delay(("side", data, f"{side}={side_level}"), data, True, out, False, edge),)
        return Run(name, waves, load, stop, self.FALL_STEP_NS, measures, until=(out, False, self.UNTIL_SHARE, edge),
                   start=self.data_start(levels, j))

    def precharge_start(self, j):
        """A miss, the data back low, and E held at 0 V, up to just before CLK falls. E is
        held from the miss on, as a long evaluate leaves it. Left alone after the data falls,
        E rises through the idle leaves' diodes (by 47 mV in 50 ps on the schematic at tt)."""
        data, address, level = self.MISS
        miss = START_NS + setup_ramp() + GAP_NS
        held = miss + setup_ramp() + GAP_NS
        drop = held + self.HOLD_NS
        edge = drop + setup_ramp() + GAP_NS
        waves = {pin: steady(0) for pin in self.cell.inputs}
        waves.update({
            address: steady(level),
            self.CLOCK: wave(False, [Edge(START_NS, setup_ramp(), True)]),
            data: wave(False, [Edge(miss, setup_ramp(), True), Edge(drop, setup_ramp(), False)]),
        })
        stop = tidy(edge - self.LEAD_NS)
        pull = Pull(((0.0, 0.0), (tidy(held), 0.0), (tidy(held + 0.03), self.HOLD_SIEMENS)))
        return Start(f"miss_{j}", waves, self.grid.loads_pf[j], stop, self.START_STEP_NS, {self.OUTPUT: pull})

    def precharge_run(self, i, j):
        """CLK falling after a miss, with E held at 0 V until it starts to fall."""
        slew, load = self.grid.slews_ns[i], self.grid.loads_pf[j]
        data, address, level = self.MISS
        edge = self.LEAD_NS
        ramp = ramp_for(slew)
        stop = edge + ramp + settle_ns(self.grid, load)
        waves = {pin: steady(0) for pin in self.cell.inputs}
        waves.update({address: steady(level), self.CLOCK: wave(True, [Edge(edge, ramp, False)])})
        out = self.OUTPUT
        measures = (
            Level(out, 0.0, 0.02, edge, f"{out} at 0 V before {self.CLOCK} falls"),
            Delay((out, self.CLOCK, "cell_rise", i, j), self.CLOCK, False, out, True, edge),
            Slew((out, self.CLOCK, "rise_transition", i, j), out, True, edge),
        )
        pull = Pull(((0.0, self.HOLD_SIEMENS), (tidy(edge - 0.03), self.HOLD_SIEMENS), (edge, 0.0)))
        return Run(f"precharge_{i}_{j}", waves, load, stop, self.RISE_STEP_NS, measures, {out: pull},
                   until=(out, True, 1 - self.UNTIL_SHARE, edge), start=self.precharge_start(j))

    def pins_run(self):
        """Every input's edges in two cycles with no miss, for their capacitance. Each data
        pin moves while CLK is high and its own address disables its leg."""
        at = START_NS
        edges = {pin: [] for pin in self.cell.inputs}
        measures = []

        def pulse(pin):
            nonlocal at
            edges[pin] += [Edge(at, setup_ramp(), True), Edge(at + GAP_NS, setup_ramp(), False)]
            measures.extend([Charge(("capacitance", pin, "rise"), pin, True, at, at + GAP_NS),
                             Charge(("capacitance", pin, "fall"), pin, False, at + GAP_NS, at + 2 * GAP_NS)])
            at += 2 * GAP_NS

        for pin in self.addresses():
            pulse(pin)
        for address_level in (0, 1):
            if address_level:
                for pin in self.addresses():
                    edges[pin].append(Edge(at, setup_ramp(), True))
                at += GAP_NS
            edges[self.CLOCK].append(Edge(at, setup_ramp(), True))
            if not address_level:
                measures.append(Charge(("capacitance", self.CLOCK, "rise"), self.CLOCK, True, at, at + GAP_NS))
            at += GAP_NS
            for data, _, level, _ in self.LEGS:
                if level != address_level:
                    pulse(data)
            edges[self.CLOCK].append(Edge(at, setup_ramp(), False))
            if not address_level:
                measures.append(Charge(("capacitance", self.CLOCK, "fall"), self.CLOCK, False, at, at + GAP_NS))
            at += GAP_NS
        measures.append(Level(self.OUTPUT, 1.0, 0.05, at, f"{self.OUTPUT} high after cycles with no miss"))
        waves = {pin: wave(False, pin_edges) for pin, pin_edges in edges.items()}
        return Run("pins", waves, self.grid.loads_pf[0], at, self.FALL_STEP_NS, tuple(measures))

    # E and VP carry the merge and the idle leaves in the fixture, so their own capacitance
    # is taken on the bare leaf from stiff drives. CLK is high after a precharge and every
    # leg is off. VP swings with E at VDD, then E with VP at 0 V, so the diode stays off.
    DIODE_GATE = "VP"
    OWN_SIEMENS = 0.1
    OWN_LOAD_PF = 1e-4
    OWN_STEP_NS = 0.002

    def own_pins(self, vdd):
        """The bare leaf's run for E and VP: the source line that drives VP, the run and
        the vectors it reads; None for a cell with no such pins."""
        if not self.DIODE_GATE:
            return None
        gate, out = self.DIODE_GATE, self.OUTPUT
        swing = 2 * GAP_NS
        gate_down = tidy(START_NS + setup_ramp() + GAP_NS)
        out_down = gate_down + swing
        out_up = out_down + swing
        gate_up = out_up + swing
        stop = gate_up + swing

        drive = wave(True, [Edge(gate_down, setup_ramp(), False), Edge(gate_up, setup_ramp(), True)])
        points = " ".join(f"{time_ns:g}n {share * vdd:g}" for time_ns, share in drive)
        line = f"{runs.source(gate)} {runs.node(gate)} 0 pwl({points})"
        waves = {pin: steady(0) for pin in self.cell.inputs}
        waves[self.CLOCK] = wave(False, [Edge(START_NS, setup_ramp(), True)])
        target = wave(True, [Edge(out_down, setup_ramp(), False), Edge(out_up, setup_ramp(), True)])
        measures = (
            Level(out, 1.0, 0.02, gate_down, f"{out} held at VDD before {gate} falls"),
            Charge(("capacitance", gate, "fall"), gate, False, gate_down, out_down),
            PullCharge(("capacitance", out, "fall"), out, False, out_down, out_up, self.OWN_LOAD_PF),
            PullCharge(("capacitance", out, "rise"), out, True, out_up, gate_up, self.OWN_LOAD_PF),
            Charge(("capacitance", gate, "rise"), gate, True, gate_up, stop),
        )
        run = Run("own_pins", waves, self.OWN_LOAD_PF, stop, self.OWN_STEP_NS, measures,
                  {out: Pull(((0.0, self.OWN_SIEMENS),), target)})
        return [line], run, (f"i({runs.source(gate)})",)

    def own_capacitance(self, figures, pin):
        return measure.worst((figures[("capacitance", pin, "rise")], figures[("capacitance", pin, "fall")])) * 1e12

    def addresses(self):
        return list(dict.fromkeys(leg[1] for leg in self.LEGS))

    def runs(self):
        result = [self.pins_run()]
        for data, address, level, side in self.LEGS:
            for i in range(len(self.grid.slews_ns)):
                for j in range(len(self.grid.loads_pf)):
                    result.append(self.data_run(f"{data.lower()}_{i}_{j}", data, address, level, side,
                                                self.SIDE_LEVEL, i, j))
        i, j = point_index(self.cell.name, self.grid)
        for data, address, level, side in self.LEGS:
            result.append(self.data_run(f"side_{data.lower()}", data, address, level, side,
                                        1 - self.SIDE_LEVEL, i, j, keyed=False))
        for i in range(len(self.grid.slews_ns)):
            for j in range(len(self.grid.loads_pf)):
                result.append(self.precharge_run(i, j))
        return result

    # The leakage points with CLK high found E low, the keeper's other stable state, where
    # the copy of the leaves' E pins draws their diodes' leakage out of E (12.3 against
    # 3.5 nW at ff_100C_1v95), unless every piece of E is set high, as the precharge leaves it.
    HELD = {"E": 1}
    # With E alone held, one leakage point at ff_n40C_1v95 found E at -0.16 V with the
    # merge's Kw off (683 against 93 pW at the others), so Kw's gate is held low as well.
    FIXTURE_HELD = {"xmerge": {"kw_fb": 0}}

    def nodeset(self, netlist, vdd, fixture=()):
        """.nodeset lines that keep the leakage points on the precharged side."""
        text = Path(netlist).read_text()
        values = []
        for net, high in self.HELD.items():
            pieces = sorted(set(re.findall(rf"\b{net}(?:__\w+)?\b", text)))
            if not pieces:
                raise DynamicError(f"{netlist}: no net {net} to hold for the leakage points")
            for piece in pieces:
                name = runs.node(piece) if piece in self.cell.ports else f"xcell.{piece}"
                values.append(f"v({name})={vdd if high else 0:g}")
        placed = elements(fixture, "x")
        for instance, nets in self.FIXTURE_HELD.items():
            if instance not in placed:
                raise DynamicError(f"the fixture has no {instance} to hold for the leakage points")
            other = Path(netlist).with_name(f"{placed[instance][1][-1]}.spice")
            if not other.is_file():
                raise DynamicError(f"{other}: missing, run signoff extract first")
            other_text = other.read_text()
            for net, high in nets.items():
                if not re.search(rf"\b{net}\b", other_text):
                    raise DynamicError(f"{other}: no net {net} to hold for the leakage points")
                values.append(f"v({instance}.{net})={vdd if high else 0:g}")
        return [".nodeset " + " ".join(values)]

    def leakage_states(self):
        """Precharge and evaluate with no data high, every address."""
        addresses = self.addresses()
        states = []
        for clock in (0, 1):
            for first in (0, 1):
                for second in (0, 1):
                    when = self.CLOCK if clock else f"!{self.CLOCK}"
                    states.append((when, self.levels(**{self.CLOCK: clock, addresses[0]: first,
                                                        addresses[1]: second})))
        return states

    def result(self, figures, leakage):
        grid, out = self.grid, self.OUTPUT
        i, j = point_index(self.cell.name, self.grid)
        side = {}
        for data, address, level, other in self.LEGS:
            delays = {f"{other}={self.SIDE_LEVEL}": figures[(out, data, "cell_fall", i, j)],
                      f"{other}={1 - self.SIDE_LEVEL}": figures[("side", data, f"{other}={1 - self.SIDE_LEVEL}")]}
            slowest_side(delays, f"{other}={self.SIDE_LEVEL}", self.SIDE_TOLERANCE)
            side[data] = delays

        inputs = {}
        for pin in self.cell.inputs:
            inputs[pin] = {"rise_pf": mean_of(figures, ("capacitance", pin, "rise")) * 1e12,
                           "fall_pf": mean_of(figures, ("capacitance", pin, "fall")) * 1e12}
        arcs = []
        for data, address, level, _ in self.LEGS:
            arcs.append(arc(out, data, "combinational", "negative_unate", self.when(address, level), grid, {
                "cell_fall": table(figures, (out, data, "cell_fall"), grid),
                "fall_transition": table(figures, (out, data, "fall_transition"), grid),
            }))
        arcs.append(arc(out, self.CLOCK, "combinational", "negative_unate", None, grid, {
            "cell_rise": table(figures, (out, self.CLOCK, "cell_rise"), grid),
            "rise_transition": table(figures, (out, self.CLOCK, "rise_transition"), grid),
        }))
        result = {
            "inputs": inputs,
            "outputs": {out: {"function": self.cell.pin(out).function}},
            "arcs": arcs,
            "leakage": leakage,
            "side_states": side,
        }
        if self.DIODE_GATE:
            result["outputs"][out]["capacitance_pf"] = self.own_capacitance(figures, out)
            result["passive"] = {self.DIODE_GATE: {"capacitance_pf": self.own_capacitance(figures, self.DIODE_GATE)}}
        return result


class Merge:
    """Enable of E and VP as CLK falls, each from 0 V, and their release as CLK rises."""
    fixture_needed = False
    CLOCK = "CLK"
    # An ideal pull holds an output at 0 V for the enable runs, and is let go just
    # before CLK falls, so the output starts at 0 V with no junction of a real switch.
    HOLD_SIEMENS = 1e-3
    HOLD_NS = 1.5
    RELEASE_GAP_NS = 0.05
    # The disable runs hold both outputs near 0 V through a stiff pull, and an output is
    # let go once its precharge PMOS carries 1% of its on current.
    CLAMP_SIEMENS = 1e-2
    RELEASE_SHARE = 0.01
    # The drive falls a hundredfold within picoseconds of a fast edge
    RELEASE_STEP_NS = 0.0005

    def __init__(self, cell, grid, netlist):
        self.cell, self.grid = cell, grid
        self.probes = {pin: runs.drivers(netlist, self.CLOCK, pin, "VPWR") for pin in cell.outputs}
        for pin in cell.outputs:
            if cell.pin(pin).three_state != self.CLOCK or cell.pin(pin).function != "1":
                raise DynamicError(f"{cell.name}: {pin} is not a precharged output that lets go "
                                   f"while {self.CLOCK} is high")

    def enable_run(self, pin, i, j):
        slew, load = self.grid.slews_ns[i], self.grid.loads_pf[j]
        clock_up = START_NS
        held = clock_up + setup_ramp() + GAP_NS
        released = held + self.HOLD_NS
        edge = released + self.RELEASE_GAP_NS
        ramp = ramp_for(slew)
        stop = edge + ramp + settle_ns(self.grid, load)
        waves = {self.CLOCK: wave(False, [Edge(clock_up, setup_ramp(), True), Edge(edge, ramp, False)])}
        measures = (
            Level(pin, 0.0, 0.05, edge, f"{pin} held at 0 V before {self.CLOCK} falls"),
            Delay((pin, self.CLOCK, "cell_rise", i, j), self.CLOCK, False, pin, True, edge),
            Slew((pin, self.CLOCK, "rise_transition", i, j), pin, True, edge),
        )
        return Run(f"enable_{pin.lower()}_{i}_{j}", waves, load, stop, self.step(slew), measures,
                   {pin: hold(held, released, self.HOLD_SIEMENS)})

    def disable_run(self, i):
        """CLK rises with both outputs held near 0 V, watching each precharge PMOS."""
        slew = self.grid.slews_ns[i]
        edge = START_NS + GAP_NS
        ramp = ramp_for(slew)
        stop = edge + ramp + GAP_NS
        waves = {self.CLOCK: wave(False, [Edge(edge, ramp, True)])}
        measures = tuple(Release((pin, self.CLOCK, "disable", i), self.CLOCK, self.probes[pin], edge,
                                 self.RELEASE_SHARE) for pin in self.cell.outputs)
        pulls = {pin: Pull(((0.0, self.CLAMP_SIEMENS),)) for pin in self.cell.outputs}
        return Run(f"disable_{i}", waves, self.grid.loads_pf[0], stop, self.RELEASE_STEP_NS, measures, pulls)

    def pins_run(self):
        rise, fall = START_NS, START_NS + 2 * GAP_NS
        stop = fall + 2 * GAP_NS
        waves = {self.CLOCK: wave(False, [Edge(rise, setup_ramp(), True), Edge(fall, setup_ramp(), False)])}
        measures = (Charge(("capacitance", self.CLOCK, "rise"), self.CLOCK, True, rise, fall),
                    Charge(("capacitance", self.CLOCK, "fall"), self.CLOCK, False, fall, stop))
        return Run("pins", waves, self.grid.loads_pf[0], stop, self.step(SETUP_SLEW_NS), measures)

    def output_run(self, pin):
        """The output swung down and up by a stiff pull while CLK is high and the driver off."""
        load = self.grid.loads_pf[0]
        clock_up = START_NS
        grip = tidy(clock_up + setup_ramp() + GAP_NS)
        down = grip + GAP_NS
        up = down + 2 * GAP_NS
        stop = up + 2 * GAP_NS
        target = wave(True, [Edge(down, setup_ramp(), False), Edge(up, setup_ramp(), True)])
        pull = Pull(((0.0, 0.0), (grip, 0.0), (grip + 0.03, 10 * self.CLAMP_SIEMENS)), target)
        waves = {self.CLOCK: wave(False, [Edge(clock_up, setup_ramp(), True)])}
        measures = (PullCharge(("capacitance", pin, "fall"), pin, False, down, up, load),
                    PullCharge(("capacitance", pin, "rise"), pin, True, up, stop, load))
        return Run(f"output_{pin.lower()}", waves, load, stop, self.step(SETUP_SLEW_NS), measures, {pin: pull})

    @staticmethod
    def step(slew_ns):
        return round(min(0.005, max(0.001, ramp_for(slew_ns) / 20)), 6)

    def runs(self):
        result = [self.pins_run()] + [self.output_run(pin) for pin in self.cell.outputs]
        for pin in self.cell.outputs:
            for i in range(len(self.grid.slews_ns)):
                for j in range(len(self.grid.loads_pf)):
                    result.append(self.enable_run(pin, i, j))
        result += [self.disable_run(i) for i in range(len(self.grid.slews_ns))]
        return result

    def nodeset(self, netlist, vdd, fixture=()):
        """.nodeset lines for the leakage points; none unless a plan must hold a node."""
        return []

    def own_pins(self, vdd):
        return None

    def leakage_states(self):
        return [(f"!{self.CLOCK}", {self.CLOCK: 0}), (self.CLOCK, {self.CLOCK: 1})]

    def result(self, figures, leakage):
        grid = self.grid
        outputs, arcs = {}, []
        for pin in self.cell.outputs:
            capacitance = measure.worst((figures[("capacitance", pin, "rise")],
                                         figures[("capacitance", pin, "fall")]))
            outputs[pin] = {"function": "1", "three_state": self.CLOCK, "capacitance_pf": capacitance * 1e12}
            arcs.append(arc(pin, self.CLOCK, "three_state_enable", "negative_unate", None, grid, {
                "cell_rise": table(figures, (pin, self.CLOCK, "cell_rise"), grid),
                "rise_transition": table(figures, (pin, self.CLOCK, "rise_transition"), grid),
            }))
            # The held output does not see the load, so every load shares the one run,
            # and an output that lets go makes no transition of its own.
            release = [[figures[(pin, self.CLOCK, "disable", i)]] * len(grid.loads_pf)
                       for i in range(len(grid.slews_ns))]
            arcs.append(arc(pin, self.CLOCK, "three_state_disable", "positive_unate", None, grid, {
                "cell_fall": release,
                "fall_transition": 0.0,
            }))
        inputs = {self.CLOCK: {"rise_pf": figures[("capacitance", self.CLOCK, "rise")] * 1e12,
                               "fall_pf": figures[("capacitance", self.CLOCK, "fall")] * 1e12}}
        return {"inputs": inputs, "outputs": outputs, "arcs": arcs, "leakage": leakage}


def arc(pin, related, kind, sense, when, grid, tables):
    return {"pin": pin, "related": related, "type": kind, "sense": sense, "when": when,
            "slews_ns": list(grid.slews_ns), "loads_pf": list(grid.loads_pf), "tables": tables}


class Reference(Leaf):
    """The complex-domino reference: eight legs of the leaf's kind on its own E, no fixture."""
    fixture_needed = False
    LEGS = tuple((data, f"A{bit}", level, f"A{bit ^ 1}")
                 for bit in range(4) for data, level in ((f"D{bit}", 0), (f"D{bit}_N", 1)))
    # The leakage points with CLK high found E between its keeper's two stable states
    # (7 uW at ff_n40C_1v95, against 28 pW held high) unless every RC piece of E and of
    # the keeper's gate is set, as the precharge leaves them.
    HELD = {"E": 1, "keep_fb": 0}
    FIXTURE_HELD = {}
    BITS = 4
    DIODE_GATE = None

    # A tag arrives as a whole word, so the other bits' matching rails rise with the data
    # pin. Their legs' inner nodes were charged through D by the same word in the compare
    # before, which adds their capacitance to E without any charge to share. signoff's arcs
    # check drives its slowest side state that way, and with the other rails low, or with
    # the inner nodes discharged by the complement address, the tables came out up to 17%
    # fast.
    @staticmethod
    def matching_rail(bit, level):
        return f"D{bit}" if level else f"D{bit}_N"

    def word_levels(self, address, level, side, side_level):
        return {f"A{bit}": 0 for bit in range(self.BITS)} | {address: level, side: side_level}

    def other_rails(self, levels, data):
        firing = int(data[1:].removesuffix("_N"))
        return [self.matching_rail(bit, levels.get(f"A{bit}", 0)) for bit in range(self.BITS) if bit != firing]

    def data_start(self, levels, j, data=None):
        """One compare of the word with the data pin low, its precharge, and CLK rising again,
        up to just before the edge."""
        load = self.grid.loads_pf[j]
        rails = START_NS + setup_ramp() + GAP_NS
        drop = rails + setup_ramp() + GAP_NS
        clock = drop + setup_ramp() + GAP_NS
        edge = clock + setup_ramp() + self.DATA_WAIT_NS
        waves = {pin: steady(levels.get(pin, 0)) for pin in self.cell.inputs}
        waves[self.CLOCK] = wave(False, [Edge(START_NS, setup_ramp(), True), Edge(drop, setup_ramp(), False),
                                         Edge(clock, setup_ramp(), True)])
        for rail in self.other_rails(levels, data) if data else ():
            waves[rail] = wave(False, [Edge(rails, setup_ramp(), True), Edge(drop, setup_ramp(), False)])
        name = "word_" + "".join(f"{pin.lower()}{levels.get(pin, 0)}" for pin in self.addresses())
        name += f"_{data.lower()}" if data else ""
        return Start(f"{name}_{j}", waves, load, tidy(edge - self.LEAD_NS), self.START_STEP_NS)

    def data_run(self, name, data, address, level, side, side_level, i, j, keyed=True):
        run = super().data_run(name, data, address, level, side, side_level, i, j, keyed)
        levels = self.word_levels(address, level, side, side_level)
        waves = dict(run.waves)
        for bit in range(self.BITS):
            waves[f"A{bit}"] = steady(levels[f"A{bit}"])
        for rail in self.other_rails(levels, data):
            waves[rail] = waves[data]
        return replace(run, waves=waves, start=self.data_start(levels, j, data))

    # After a miss the whole word is high, and its rails fall with CLK, so E recharges the
    # matching legs' inner nodes while their D transistors are still on.
    def precharge_start(self, j):
        """A miss of the whole word, with E held at 0 V, up to just before CLK falls."""
        data, address, level = self.MISS
        levels = self.word_levels(address, level, address, level)
        miss = START_NS + setup_ramp() + GAP_NS
        held = miss + setup_ramp() + GAP_NS
        edge = held + self.HOLD_NS + setup_ramp() + GAP_NS
        waves = {pin: steady(levels.get(pin, 0)) for pin in self.cell.inputs}
        waves[self.CLOCK] = wave(False, [Edge(START_NS, setup_ramp(), True)])
        for rail in (data, *self.other_rails(levels, data)):
            waves[rail] = wave(False, [Edge(miss, setup_ramp(), True)])
        pull = Pull(((0.0, 0.0), (tidy(held), 0.0), (tidy(held + 0.03), self.HOLD_SIEMENS)))
        return Start(f"word_miss_{j}", waves, self.grid.loads_pf[j], tidy(edge - self.LEAD_NS), self.START_STEP_NS,
                     {self.OUTPUT: pull})

    def precharge_run(self, i, j):
        run = super().precharge_run(i, j)
        data, address, level = self.MISS
        levels = self.word_levels(address, level, address, level)
        waves = dict(run.waves)
        for pin, value in levels.items():
            waves[pin] = steady(value)
        for rail in (data, *self.other_rails(levels, data)):
            waves[rail] = wave(True, [Edge(self.LEAD_NS, ramp_for(self.grid.slews_ns[i]), False)])
        return replace(run, waves=waves)

    def leakage_states(self):
        """Precharge and evaluate with no data high, every address."""
        states = []
        for clock in (0, 1):
            for address in range(1 << self.BITS):
                levels = {f"A{bit}": address >> bit & 1 for bit in range(self.BITS)}
                states.append((self.CLOCK if clock else f"!{self.CLOCK}", self.levels(**{self.CLOCK: clock},
                                                                                       **levels)))
        return states


PLANS = {"agdomi__dpleaf4_1": Leaf, "agdomi__dpmerge_1": Merge, "agdomi__cdcmp4_1": Reference}


def is_dynamic(cell):
    return cell.name in PLANS


def plan_for(cell, netlist, grid=None):
    try:
        kind = PLANS[cell.name]
    except KeyError:
        raise DynamicError(f"{cell.name}: not a dynamic cell") from None
    return kind(cell, grid or grid_for(cell.name), netlist)


def own_pin_figures(cell, corner, netlist, folder, own, models, known):
    """Capacitances of the bare cell's shared pins, from their own deck."""
    fixture, run, probes = own
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    ngspice.execute(runs.deck(cell, corner, [netlist], fixture, [run], [], models, probes), folder, TIMEOUT_S)
    figures = runs.measure_all(cell, [run], folder, corner.vdd, probes)
    twice = set(figures) & set(known)
    if twice:
        raise DynamicError(f"{cell.name}: {sorted(twice)} measured in the fixture and on the bare cell")
    return figures


def characterise(cell, corner, netlist_folder, folder, config=CONFIG, models=None, grid=None):
    """Run one deck of a dynamic cell and return its figures as a JSON-ready dictionary."""
    started = time.monotonic()
    fixture = fixture_lines(cell.name, config)
    netlist_folder = Path(netlist_folder)
    own = included_subcircuits(fixture)
    names = [cell.name] + [name for name in subcircuits(fixture) if name != cell.name and name.lower() not in own]
    netlists = [netlist_folder / f"{name}.spice" for name in names]
    for path in netlists:
        if not path.is_file():
            raise DynamicError(f"{path}: missing, run signoff extract first")
    plan = plan_for(cell, netlists[0], grid)
    if plan.fixture_needed and not fixture:
        raise DynamicError(f"{config}: {cell.name} needs a fixture and has none")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    run_list = plan.runs()
    states = plan.leakage_states()
    probes = tuple(probe for pin in cell.outputs for probe in plan.probes.get(pin, ()))
    held = plan.nodeset(netlists[0], corner.vdd, fixture)
    text = runs.deck(cell, corner, netlists, fixture, run_list, [levels for _, levels in states], models, probes,
                     held)
    log = ngspice.execute(text, folder, TIMEOUT_S)

    printed = measure.read_printed(log, [f"leak_{index}" for index in range(len(states))],
                                   source=f"{folder}/ngspice.log")
    by_state = {}
    for index, (when, _) in enumerate(states):
        value = printed[f"leak_{index}"]
        if value < 0:
            raise DynamicError(f"{folder}: leakage in state {index} ({when}) is negative ({value:g} W)")
        by_state.setdefault(when, []).append(value)
    leakage = [{"when": when, "watts": sum(values) / len(values)} for when, values in by_state.items()]

    figures = runs.measure_all(cell, run_list, folder, corner.vdd, probes)
    own = plan.own_pins(corner.vdd)
    if own is not None:
        figures.update(own_pin_figures(cell, corner, netlists[0], folder / "own_pins", own, models, figures))
    result = {
        "cell": cell.name,
        "corner": corner.name,
        "netlist": str(netlists[0]),
        "fixture": fixture,
        "vdd": corner.vdd,
    }
    result.update(plan.result(figures, leakage))
    passive = [pin.name for pin in cell.pins if pin.direction == "inout" and not pin.supply]
    if sorted(result.get("passive", {})) != sorted(passive):
        raise DynamicError(f"{cell.name}: inout pins {passive}, with a capacitance {sorted(result.get('passive', {}))}")
    for name, output in result["outputs"].items():
        output["direction"] = cell.pin(name).view_direction
    result["seconds"] = time.monotonic() - started
    return result
