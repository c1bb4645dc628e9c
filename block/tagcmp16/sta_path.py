"""The D to MISS path of the routed tagcmp16, in OpenSTA and in ngspice."""
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from agdomi import ngspice
from agdomi.bench import schedule
from agdomi.bench.decks import LOAD, check_ports, comparator, stimulus
from agdomi.records import ROOT
from agdomi.timing.reach import table_reach
from block.tagcmp16.dp_wires import read_include

BLOCK = ROOT / "build" / "block" / "tagcmp16"
# every cell with a signal pin, antenna diodes included, written by make block
NETLIST = BLOCK / "routed.v"
SPEF = BLOCK / "6_final.spef"
WIRES = BLOCK / "dp_wires.sp"
EXTRACTED = ROOT / "build" / "extracted"
SCRIPT = Path(__file__).with_name("sta_path.tcl")
CELLS = ("agdomi__dpleaf4_1", "agdomi__dpmerge_1", "agdomi__hsinv_4", "agdomi__pchbuf_8")

# The leg of D_N[0] conducts with A[0] high, which is the when condition of its arc.
START, END = "D_N[0]", "MISS"
CASE_PORT, CASE_VALUE = "A[0]", 1
ARCS = (("leaf0", "agdomi__dpleaf4_1", "D0_N", "E"), ("hsinv", "agdomi__hsinv_4", "A", "Y"))

# The deck's sources ramp linearly over EDGE, so their 20 to 80% time is 0.6 of it.
INPUT_SLEW = 0.6 * schedule.EDGE

# bit 0 mismatches on D_N and every other bit matches
CYCLE = schedule.Cycle("d0_n", schedule.ADDRESS, schedule.word(schedule.ADDRESS, {0}), evaluate=4.0)

NUMBER = r"-?\d+\.\d+"
COLUMNS = ("Cap", "Slew", "Delay", "Time")
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
RULE = re.compile(r"^-{10,}$")
PIN = re.compile(r"^ ([\^v]) (\S+) \(([^()\s]+)\)$")
EXTERNAL = re.compile(r"^ [\^v] input external delay$")
ARRIVAL = re.compile(rf"^\s+({NUMBER})\s+data arrival time$")
DCALC = re.compile(r"^dcalc (\S+) (\S+)$", re.M)
DCALC_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")

# Rounding of three figures at four digits, when a line's time is checked.
TIME_SLACK = 2e-4


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One pin line of the report, in ns and pF; cap is printed on drivers only."""
    name: str
    owner: str
    edge: str
    cap: float | None
    slew: float
    delay: float
    time: float

    @property
    def instance(self):
        return self.name.rsplit("/", 1)[0] if "/" in self.name else None

    @property
    def pin(self):
        return self.name.rsplit("/", 1)[1] if "/" in self.name else self.name


@dataclass(frozen=True)
class Arc:
    """A cell arc (instance set) or a wire; slew is at its input, load at a cell's output."""
    start: Point
    end: Point

    @property
    def instance(self):
        return self.start.instance if self.start.instance and self.start.instance == self.end.instance else None

    @property
    def cell(self):
        return self.end.owner if self.instance else None

    @property
    def delay(self):
        return self.end.delay

    @property
    def slew(self):
        return self.start.slew

    @property
    def load(self):
        return self.end.cap

    def __str__(self):
        if self.instance:
            return f"{self.instance} ({self.cell}) {self.start.pin} {self.start.edge} to {self.end.pin} {self.end.edge}"
        return f"wire {self.start.name} to {self.end.name}"


# OpenSTA

def liberty_files(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PathError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
    return [ROOT / "lib" / f"agdomi__{corner}.lib", kit]


def run_sta(corner, folder, timeout=300):
    """OpenSTA's log of the path and of each cell arc on it at one corner."""
    libraries = liberty_files(corner)
    for path in (*libraries, NETLIST, SPEF, SCRIPT):
        if not path.is_file():
            raise PathError(f"no {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ,
               STA_LIBERTY=" ".join(str(path) for path in libraries),
               STA_NETLIST=str(NETLIST), STA_SPEF=str(SPEF),
               STA_FROM=START, STA_TO=END, STA_INPUT_SLEW=f"{INPUT_SLEW:g}",
               STA_CASE_PORT=CASE_PORT, STA_CASE_VALUE=str(CASE_VALUE),
               STA_DCALC=" ".join(f"{instance}/{start} {instance}/{end}" for instance, _, start, end in ARCS))
    try:
        done = subprocess.run(["sta", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise PathError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"{folder}: sta ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    if done.returncode != 0:
        raise PathError(f"{folder}: sta exited with {done.returncode}, see sta.log")
    for line in log.splitlines():
        if line.startswith(("Error", "Warning")):
            raise PathError(f"{folder}/sta.log: {line}")
    for kind in ("unannotated", "partially unannotated"):
        if not re.search(rf"^Found 0 {kind} drivers\.$", log, re.M):
            raise PathError(f"{folder}/sta.log: the SPEF does not annotate every driver ({kind})")
    return log


def read_path(text, start=START, end=END):
    """Pin lines of the one path in a report_checks report, checked line by line."""
    lines = [line.rstrip() for line in text.splitlines()]

    starts = [line for line in lines if line.startswith("Startpoint:")]
    if len(starts) != 1:
        raise PathError(f"{len(starts)} paths in the report, expected one")
    if f"Startpoint: {start} (input port)" not in lines:
        raise PathError(f"the path does not start at input {start}: '{starts[0]}'")
    if f"Endpoint: {end} (output port)" not in lines:
        raise PathError(f"the path does not end at output {end}")

    headers = [number for number, line in enumerate(lines) if HEADER.match(line)]
    if len(headers) != 1:
        raise PathError(f"{len(headers)} column headers in the report, expected one")
    header = lines[headers[0]]
    right = {label: header.index(label) + len(label) for label in COLUMNS}
    if headers[0] + 1 >= len(lines) or not RULE.match(lines[headers[0] + 1]):
        raise PathError("no rule under the column header")

    rows = []
    for line in lines[headers[0] + 2:]:
        if ARRIVAL.match(line) or RULE.match(line):
            break
        rows.append(line)
    else:
        raise PathError("no data arrival time")
    arrival = ARRIVAL.match(line)
    if not arrival:
        raise PathError("no data arrival time")

    points, time = [], None
    for row in rows:
        figures, rest = row[:right["Time"]], row[right["Time"]:]
        values = {}
        for match in re.finditer(r"\S+", figures):
            columns = [label for label in COLUMNS if right[label] == match.end()]
            if not columns or not re.fullmatch(NUMBER, match.group()):
                raise PathError(f"cannot read path line '{row}'")
            values[columns[0]] = float(match.group())
        if EXTERNAL.match(rest) and time is None and set(values) == {"Delay", "Time"}:
            time = values["Time"]
            continue
        pin = PIN.match(rest)
        if not pin or time is None or not {"Slew", "Delay", "Time"} <= set(values):
            raise PathError(f"cannot read path line '{row}'")
        if abs(time + values["Delay"] - values["Time"]) > TIME_SLACK:
            raise PathError(f"times do not add up at '{row}'")
        time = values["Time"]
        points.append(Point(pin.group(2), pin.group(3), pin.group(1), values.get("Cap"),
                            values["Slew"], values["Delay"], values["Time"]))

    if not points or (points[0].name, points[0].owner) != (start, "in"):
        raise PathError(f"the first pin line is not input {start}")
    if (points[-1].name, points[-1].owner) != (end, "out"):
        raise PathError(f"the last pin line is not output {end}")
    if abs(float(arrival.group(1)) - time) > 1e-9:
        raise PathError(f"data arrival time {arrival.group(1)} is not the last line's time {time:.4f}")
    return points


def path_arcs(points):
    """Consecutive pin lines as arcs; a cell arc must print the load on its output."""
    arcs = [Arc(start, end) for start, end in zip(points, points[1:])]
    for arc in arcs:
        if arc.instance and arc.start.owner != arc.end.owner:
            raise PathError(f"{arc}: pins of one instance in cells {arc.start.owner} and {arc.end.owner}")
        if arc.instance and arc.load is None:
            raise PathError(f"{arc}: no load printed on {arc.end.name}")
    return arcs


def read_dcalc(text):
    """Delay of each arc that report_dcalc printed, by (from pin, edge, to pin, edge)."""
    parts = DCALC.split(text)
    found = {}
    for start, end, body in zip(parts[1::3], parts[2::3], parts[3::3]):
        instance = start.rsplit("/", 1)[0]
        arc = None
        for line in body.splitlines():
            match = DCALC_ARC.match(line.strip())
            if match:
                arc = (f"{instance}/{match.group(1)}", match.group(2), f"{instance}/{match.group(3)}", match.group(4))
                continue
            match = re.fullmatch(rf"Delay = ({NUMBER})", line.strip())
            if match:
                if arc is None or arc in found:
                    raise PathError(f"report_dcalc of {start} to {end}: a delay without its own arc")
                found[arc] = float(match.group(1))
    return found


# Liberty tables

def out_of_table(arcs, library):
    """One line for each table whose last index a cell arc's slew or load passes."""
    found = []
    for arc in arcs:
        if not arc.instance:
            continue
        for table, (slew, load) in table_reach(library, arc.cell, arc.start.pin, arc.end.pin, arc.end.edge).items():
            if arc.slew > slew:
                found.append(f"{arc}, {table}: input slew {arc.slew:.4f} ns past its last index {slew:g} ns")
            if arc.load > load:
                found.append(f"{arc}, {table}: load {arc.load * 1e3:.2f} fF past its last index {load * 1e3:g} fF")
    return found


# ngspice

def deck(corner, netlists, load_netlist, wires):
    """The comparator of the benches through one cycle in which the leg of D_N[0] fires."""
    check_ports({**{cell: netlists[cell] for cell in CELLS}, LOAD: load_netlist})

    vdd = corner.vdd
    rise = CYCLE.precharge + schedule.DATA_DELAY
    lines = ["* D_N[0] to MISS on the extracted comparator with the routed wire",
             *ngspice.header(corner)]
    lines += [f".include {netlists[cell]}" for cell in CELLS]
    lines += [f".include {load_netlist}", f".include {wires}", f".param vdd={vdd:g}", "vdd VDD 0 {vdd}",
              *comparator(), *stimulus([CYCLE]),
              # KLU solves the extracted comparator in less than half the default time
              ".option klu"]

    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    after = f"td={CYCLE.precharge:g}n"
    measures = {
        "e_before": f"find v(E) at={rise - 0.01:g}n",
        "miss_before": f"find v(MISS) at={rise - 0.01:g}n",
        "data_slew": f"trig v(D_N0) val={low:g} rise=1 {after} targ v(D_N0) val={high:g} rise=1 {after}",
        "path_delay": f"trig v(D_N0) val={half:g} rise=1 {after} targ v(MISS) val={half:g} rise=1 {after}",
        "leaf_delay": f"trig v(D_N0) val={half:g} rise=1 {after} targ v(E) val={half:g} fall=1 {after}",
        "inverter_delay": f"trig v(E) val={half:g} fall=1 {after} targ v(MISS) val={half:g} rise=1 {after}",
        "e_slew": f"trig v(E) val={high:g} fall=1 {after} targ v(E) val={low:g} fall=1 {after}",
        "miss_slew": f"trig v(MISS) val={low:g} rise=1 {after} targ v(MISS) val={high:g} rise=1 {after}",
        "miss_end": f"find v(MISS) at={CYCLE.length - 0.01:g}n",
    }
    control = [".control", f"tran 2p {CYCLE.length:g}n"]
    control += [f"meas tran figure{number} {how}" for number, how in enumerate(measures.values())]
    control += [f"echo {name} = $&figure{number}" for number, name in enumerate(measures)]
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control), list(measures)


def run_ngspice(corner, folder, load_netlist, timeout=600):
    """ngspice's figures of the D_N[0] cycle at one corner, in seconds and volts."""
    netlists = {cell: EXTRACTED / f"{cell}.spice" for cell in CELLS}
    for path in (*netlists.values(), WIRES):
        if not path.is_file():
            raise PathError(f"no {path}")
    read_include(WIRES)
    text, names = deck(corner, netlists, load_netlist, WIRES)
    return ngspice.run(text, folder, names, timeout)
