"""Decks built from a list of transient runs, each with its own input waveforms and measures."""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from agdomi import ngspice
from agdomi.timing import measure
from agdomi.timing.decks import DELAY_LEVEL, LOWER, UPPER

SUPPLY_SOURCES = (("vvpwr", "VPWR", True), ("vvpb", "VPB", True), ("vvgnd", "VGND", False), ("vvnb", "VNB", False))
# The leakage states are solved with a gmin far below ngspice's default, which on its
# own puts about 3 pW on every node and swamps the fixture's real leakage.
LEAKAGE_GMIN = 1e-15
KEEP_LAST_NS = 1e-5


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    at_ns: float
    ramp_ns: float
    rising: bool


def tidy(time_ns):
    """A time on a 0.1 ps grid: ngspice stopped with "timestep too small" on a breakpoint
    that sat a rounding error away from a multiple of the time step."""
    return round(time_ns, 4)


def wave(start_high, edges):
    """Piecewise-linear points (ns, share of VDD) of a pin that starts low or high."""
    level = 1.0 if start_high else 0.0
    points = [(0.0, level)]
    last = 0.0
    for edge in edges:
        if edge.rising == (level == 1.0):
            raise RunError(f"edge at {edge.at_ns} ns does not change the level")
        if edge.at_ns <= last or edge.ramp_ns <= 0:
            raise RunError(f"edge at {edge.at_ns} ns overlaps the one before it")
        points.append((tidy(edge.at_ns), level))
        level = 1.0 if edge.rising else 0.0
        last = edge.at_ns + edge.ramp_ns
        points.append((tidy(last), level))
    return tuple(points)


@dataclass(frozen=True)
class Pull:
    """An ideal conductance from an output to a target level, with no junction of its own."""
    siemens: tuple  # (ns, S) points
    target: tuple = ((0.0, 0.0),)  # (ns, share of VDD) points


def hold(on_ns, off_ns, siemens, ramp_ns=0.03):
    """A pull to ground that is switched on and off with short ramps."""
    if off_ns <= on_ns + ramp_ns:
        raise RunError(f"pull from {on_ns} to {off_ns} ns is too short")
    return Pull(((0.0, 0.0), (tidy(on_ns), 0.0), (tidy(on_ns + ramp_ns), siemens),
                 (tidy(off_ns - ramp_ns), siemens), (tidy(off_ns), 0.0)))


@dataclass(frozen=True)
class Start:
    """A transient whose end state is where runs begin, so that the time they would each
    spend reaching it is spent once."""
    name: str
    waves: dict  # input pin -> wave points
    load_pf: float
    stop_ns: float
    step_ns: float
    pulls: dict = field(default_factory=dict)  # output pin -> Pull


@dataclass(frozen=True)
class Run:
    name: str
    waves: dict  # input pin -> wave points
    load_pf: float
    stop_ns: float
    step_ns: float
    measures: tuple
    pulls: dict = field(default_factory=dict)  # output pin -> Pull
    until: tuple = None  # (pin, rising, share of VDD, ns): the run ends once the pin passes it after then
    start: Start = None  # the run begins where this ends; without it, at its own operating point


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def drivers(netlist, gate, output, supply, kind="pfet"):
    """Drain-current vectors of the devices of one kind that connect output to supply
    under gate, found in a flat netlist whose wire pieces are named NET__*."""
    found = []
    for line in joined_lines(Path(netlist).read_text()):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or kind not in fields[5]:
            continue
        drain, gate_net, source_net = (field.split("__")[0].upper() for field in fields[1:4])
        if gate_net == gate.upper() and {drain, source_net} == {output.upper(), supply.upper()}:
            found.append(f"@m.xcell.{fields[0].lower()}.m{fields[5].lower()}[id]")
    if not found:
        raise RunError(f"{netlist}: no {kind} from {output} to {supply} under {gate}")
    return tuple(found)


def node(pin):
    return pin.lower()


def element_nodes(fields):
    """Nodes of a netlist element of the kinds that extraction and the fixtures use."""
    kind = fields[0][0].lower()
    if kind in "rcvlbf":
        return fields[1:3]
    if kind in "eg":
        return fields[1:5]
    if kind == "x":
        named = [field for field in fields[1:] if "=" not in field]
        return named[:-1]
    raise RunError(f"no nodes known for element {fields[0]}")


def subcircuit_bodies(netlists):
    """Ports and element lines of every subcircuit in the netlists, by lower-case name."""
    bodies = {}
    for path in netlists:
        current = None
        for line in joined_lines(Path(path).read_text()):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1].lower()
                bodies[current] = ([port.lower() for port in fields[2:]], [])
            elif keyword == ".ends":
                current = None
            elif current and not keyword.startswith("."):
                bodies[current][1].append(fields)
    return bodies


def fixture_includes(fixture):
    """Files that the fixture's own .include lines bring in."""
    return [line.split()[1] for line in fixture if line.split()[0].lower() == ".include"]


def state_nodes(cell, netlists, fixture):
    """Every node whose voltage a run's state is, by its flat name: the nodes of the
    fixture and the output loads, and those inside each of our cells. Left out are the
    nodes that a source drives and the wire pieces NET__* of their nets inside a cell,
    which sit at the source's level once the inputs are still."""
    bodies = subcircuit_bodies([*netlists, *fixture_includes(fixture)])
    driven = {"0"} | {node(pin) for pin in cell.inputs} | {pin.lower() for _, pin, _ in SUPPLY_SOURCES}
    driven |= {f"{kind}_{node(pin)}" for pin in cell.outputs for kind in ("pull", "aim")}
    top = [["xcell", *(node(pin) for pin in cell.ports), cell.name]]
    top += [line.split() for line in fixture if not line.startswith(".")]
    for fields in top:
        if fields[0][0].lower() in "ve":
            driven.update(name.lower() for name in element_nodes(fields)[:2])
    found = [node(pin) for pin in cell.outputs]
    for fields in top:
        nodes = [name.lower() for name in element_nodes(fields)]
        found += nodes
        if fields[0][0].lower() != "x":
            continue
        instance, body = fields[0].lower(), bodies.get(fields[-1].lower())
        if body is None:
            raise RunError(f"no subcircuit {fields[-1]} for {fields[0]}")
        ports, elements = body
        if len(ports) != len(nodes):
            raise RunError(f"{fields[0]} has {len(nodes)} nodes and {fields[-1]} {len(ports)} ports")
        still = {port for port, outer in zip(ports, nodes) if outer in driven}
        for inner in elements:
            for name in (name.lower() for name in element_nodes(inner)):
                if name not in ports and name != "0" and name.split("__")[0] not in still:
                    found.append(f"{instance}.{name}")
    return [name for name in dict.fromkeys(found) if name not in driven]


def source(pin):
    return f"v{pin.lower()}"


def pwl(points, scale, stop_ns):
    values = []
    for time_ns, value in points:
        values += [f"{time_ns * 1e-9:.12g}", f"{value * scale:.12g}"]
    values += [f"{2 * tidy(stop_ns) * 1e-9:.12g}", f"{points[-1][1] * scale:.12g}"]
    return "[ " + " ".join(values) + " ]"


def vectors(cell, probes=()):
    names = [f"v({node(pin)})" for pin in cell.inputs + cell.outputs]
    names += [f"i({source(pin)})" for pin in cell.inputs]
    for pin in cell.outputs:
        names += [f"v(pull_{node(pin)})", f"v(aim_{node(pin)})"]
    return tuple(names) + tuple(probes)


def deck(cell, corner, netlists, fixture, runs, leakage, models=None, probes=(), held=()):
    """Deck text: every run is a transient written to RUN.txt, then one op per leakage state.
    Probes are device vectors saved beside the nodes. Runs that begin from a start state
    come after the others, grouped by their start. held are .nodeset lines that keep a
    dynamic node on its precharged side."""
    vdd = corner.vdd
    for path in netlists:
        if not Path(path).is_file():
            raise RunError(f"{path}: no netlist")
    for run in runs:
        missing = set(cell.inputs) - set(run.waves)
        if missing:
            raise RunError(f"{run.name}: no wave for {', '.join(sorted(missing))}")
    starts = {}
    for run in runs:
        if run.start is not None and starts.setdefault(run.start.name, run.start) != run.start:
            raise RunError(f"{run.name}: another start is named {run.start.name}")
    lines = [f"* {cell.name} at {corner.name}", *ngspice.header(corner, models)]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f"{name} {pin} 0 {vdd if high else 0:g}" for name, pin, high in SUPPLY_SOURCES]
    lines += [f"{source(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines.append(f"xcell {' '.join(node(pin) for pin in cell.ports)} {cell.name}")
    # KLU runs the leaf's RC fixture twice as fast as the default solver. More Newton
    # iterations before gmin stepping, which at ff -40 C failed on that fixture before
    # true gmin stepping found the point.
    lines.append(".option klu itl1=1000")
    lines += list(fixture)
    lines += list(held)
    for pin in cell.outputs:
        out = node(pin)
        lines += [
            f"cload_{out} {out} 0 1f",
            f"vpull_{out} pull_{out} 0 pwl(0 0 1 0)",
            f"vaim_{out} aim_{out} 0 pwl(0 0 1 0)",
            f"bpull_{out} {out} 0 i=v(pull_{out})*(v({out})-v(aim_{out}))",
        ]
    # A run's state is an initial condition on every node. Without uic it also reaches the
    # wire pieces between the named nodes, and the transient's operating point is solved
    # around it, so a node that only its charge holds starts where the state left it.
    nodes = state_nodes(cell, netlists, fixture) if starts else []
    lines += [f".param state_{number}=0" for number in range(len(nodes))]
    lines += [f".ic v({name})={{state_{number}}}" for number, name in enumerate(nodes)]
    # Twelve digits in the waveform files, which sub-picosecond steps need
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    saving = [f"save all {' '.join(probes)}"] if probes else []
    lines += saving

    def take_state():
        """Every node's voltage in a plot of one point into the initial conditions, to the
        six digits that $& prints. A reset brings them into the circuit and forgets every
        alter and save."""
        taken = [f"alterparam state_{number} = $&{name}" for number, name in enumerate(nodes)]
        return taken + ["destroy all", "reset", *saving]

    def transient(item, step_ns, stop_ns, until=None, start_ns=0.0):
        for pin in cell.inputs:
            lines.append(f"alter @{source(pin)}[pwl] = {pwl(item.waves[pin], vdd, item.stop_ns)}")
        for pin in cell.outputs:
            pull = item.pulls.get(pin, Pull(((0.0, 0.0),)))
            out = node(pin)
            lines.extend([
                f"alter @vpull_{out}[pwl] = {pwl(pull.siemens, 1.0, item.stop_ns)}",
                f"alter @vaim_{out}[pwl] = {pwl(pull.target, vdd, item.stop_ns)}",
                f"alter cload_{out} = {item.load_pf:.12g}p",
            ])
        if until:
            pin, rising, share, after_ns = until
            lines.append(f"stop when time > {after_ns * 1e-9:.12g} "
                         f"when v({node(pin)}) {'>' if rising else '<'} {share * vdd:.6g}")
        if step_ns is None:
            lines.append("op")
        else:
            kept = f"{start_ns:.12g}n" if start_ns else "0"
            lines.append(f"tran {step_ns:.12g}n {tidy(stop_ns):.12g}n {kept} {step_ns:.12g}n")

    # Runs, every source set afresh
    saved = " ".join(vectors(cell, probes))
    begun = None
    order = list(starts)
    for run in sorted(runs, key=lambda run: -1 if run.start is None else order.index(run.start.name)):
        # With initial conditions in the deck, a run with no start needs its own operating
        # point in them.
        if nodes and run.start is None:
            transient(run, None, None)
            lines += take_state()
        elif run.start is not None and run.start.name != begun:
            start = run.start
            transient(start, None, None)
            lines += take_state()
            # The start keeps only its last point, because $& takes a whole vector and no index
            transient(start, start.step_ns, start.stop_ns, start_ns=tidy(start.stop_ns) - KEEP_LAST_NS)
            lines += take_state()
            begun = start.name
        transient(run, run.step_ns, run.stop_ns, run.until)
        lines += [f"wrdata {run.name}.txt {saved}", "destroy all"]
        if run.until:
            lines.append("delete all")

    # Leakage, every source included
    lines.append(f"option gmin={LEAKAGE_GMIN:g}")
    for pin in cell.outputs:
        lines.append(f"alter @vpull_{node(pin)}[pwl] = [ 0 0 1 0 ]")
    for index, levels in enumerate(leakage):
        if set(levels) != set(cell.inputs):
            raise RunError(f"leakage state {index} does not set every input")
        terms = [f"{vdd:g} * i({name})" for name, _, high in SUPPLY_SOURCES if high]
        for pin in cell.inputs:
            level = vdd * levels[pin]
            lines.append(f"alter @{source(pin)}[pwl] = [ 0 {level:g} 1 {level:g} ]")
            if levels[pin]:
                terms.append(f"{level:g} * i({source(pin)})")
        lines += ["op", f"let leak_{index} = -({' + '.join(terms)})", f"print leak_{index}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Measures on one run's waveforms; each returns (key, value) or checks a level

@dataclass(frozen=True)
class Delay:
    """From the input's 50% crossing to the output's, both searched from after_ns."""
    key: tuple
    source: str
    source_rising: bool
    pin: str
    rising: bool
    after_ns: float

    def figure(self, waves, vdd):
        time, after = waves["time"], self.after_ns * 1e-9
        start = measure.crossing(time, waves[f"v({node(self.source)})"], DELAY_LEVEL * vdd,
                                 self.source_rising, after)
        end = measure.crossing(time, waves[f"v({node(self.pin)})"], DELAY_LEVEL * vdd, self.rising, after)
        return end - start


@dataclass(frozen=True)
class Slew:
    key: tuple
    pin: str
    rising: bool
    after_ns: float

    def figure(self, waves, vdd):
        return measure.transition(waves["time"], waves[f"v({node(self.pin)})"], LOWER * vdd,
                                  UPPER * vdd, self.rising, self.after_ns * 1e-9)


@dataclass(frozen=True)
class Charge:
    """Capacitance of an input: charge from its source over one edge, over the swing."""
    key: tuple
    pin: str
    rising: bool
    start_ns: float
    stop_ns: float

    def figure(self, waves, vdd):
        charge = measure.integral(waves["time"], -waves[f"i({source(self.pin)})"],
                                  self.start_ns * 1e-9, self.stop_ns * 1e-9)
        capacitance = charge / vdd if self.rising else -charge / vdd
        if capacitance <= 0:
            raise measure.MeasureError(f"{self.pin}: charge over swing is {capacitance:.4g} F, not positive")
        return capacitance


def pull_current(waves, pin):
    """Current that the pull draws out of an output."""
    out = node(pin)
    return waves[f"v(pull_{out})"] * (waves[f"v({out})"] - waves[f"v(aim_{out})"])


@dataclass(frozen=True)
class PullCharge:
    """Capacitance of an output swung by its pull, less the load on it."""
    key: tuple
    pin: str
    rising: bool
    start_ns: float
    stop_ns: float
    load_pf: float

    def figure(self, waves, vdd):
        charge = measure.integral(waves["time"], -pull_current(waves, self.pin),
                                  self.start_ns * 1e-9, self.stop_ns * 1e-9)
        capacitance = (charge / vdd if self.rising else -charge / vdd) - self.load_pf * 1e-12
        if capacitance <= 0:
            raise measure.MeasureError(f"{self.pin}: charge over swing less the load is "
                                       f"{capacitance:.4g} F, not positive")
        return capacitance


@dataclass(frozen=True)
class Release:
    """From the input's 50% rise until the channel current of the devices that drive an
    output falls below share of its value at edge_ns. The pin current is no measure of
    this, because the edge couples into the output through the devices' gates."""
    key: tuple
    source: str
    probes: tuple  # vectors of the devices' drain currents
    edge_ns: float
    share: float
    least_a: float = 1e-6

    def figure(self, waves, vdd):
        if not self.probes:
            raise measure.MeasureError("no devices to watch")
        time = waves["time"]
        current = sum(waves[probe] for probe in self.probes)
        before = float(np.interp(self.edge_ns * 1e-9, time, current))
        if abs(before) < self.least_a:
            raise measure.MeasureError(f"the devices carry {before:.3g} A before the edge, so they do not drive")
        start = measure.crossing(time, waves[f"v({node(self.source)})"], DELAY_LEVEL * vdd, True,
                                 self.edge_ns * 1e-9)
        end = measure.crossing(time, current / before, self.share, False, self.edge_ns * 1e-9)
        if end <= start:
            raise measure.MeasureError(
                f"the drive falls below {self.share:.0%} {(start - end) * 1e12:.2f} ps before "
                f"{self.source} reaches 50%, so the delay would not be positive")
        return end - start


@dataclass(frozen=True)
class Level:
    """A check that a pin sits within tolerance of a level (shares of VDD) at one time."""
    pin: str
    share: float
    tolerance: float
    at_ns: float
    label: str
    key: tuple = None

    def figure(self, waves, vdd):
        measure.settled(waves["time"], waves[f"v({node(self.pin)})"], self.share * vdd,
                        self.tolerance * vdd, self.at_ns * 1e-9, self.label)
        return None


def measure_run(run, waves, vdd):
    """Figures of one run as {key: value}; any failed check or measure raises."""
    figures = {}
    for item in run.measures:
        try:
            value = item.figure(waves, vdd)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{run.name}: {error}") from None
        if item.key is not None:
            if item.key in figures:
                raise RunError(f"{run.name}: {item.key} is measured twice")
            figures[item.key] = value
    return figures


def measure_all(cell, runs, folder, vdd, probes=()):
    figures = {}
    names = vectors(cell, probes)
    for run in runs:
        waves = measure.read_wrdata(Path(folder) / f"{run.name}.txt", names, drop_repeats=True)
        for key, value in measure_run(run, waves, vdd).items():
            if key in figures:
                raise RunError(f"{key} is measured in two runs")
            figures[key] = value
    return figures
