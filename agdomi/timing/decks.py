"""ngspice decks that run one cell at one corner over its whole grid."""
from dataclasses import dataclass
from pathlib import Path

from agdomi import ngspice

LOWER, UPPER = 0.2, 0.8
DELAY_LEVEL = 0.5
START_NS = 0.05
# The largest step is a share of the input ramp, and of the whole window at heavy loads,
# where the output moves slowly. hsinv_4's deck then took 27 s at tt against 55 s, and
# there every delay and slew moved by at most 0.2 ps, every energy by at most 0.3%.
RAMP_STEPS = 20
WINDOW_SHARE = 0.0003
WAVE_NAMES = ("v(a)", "v(out)", "i(vpwr)", "i(vpb)", "i(va)")


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    """One grid point: the input rises at rise_ns and falls at fall_ns."""
    i: int
    j: int
    slew_ns: float
    load_pf: float
    ramp_ns: float
    rise_ns: float
    fall_ns: float
    stop_ns: float
    step_ns: float

    @property
    def name(self):
        return f"point_{self.i}_{self.j}"


def ramp_for(slew_ns):
    """Full 0 to 100% ramp whose 20 to 80% time is the index slew."""
    return slew_ns / (UPPER - LOWER)


def windows(grid):
    result = []
    for i, j, slew, load in grid.points():
        # Keep times on round values: ngspice stopped with "timestep too small" at a
        # tstop that sat a rounding error away from a source breakpoint.
        ramp = round(ramp_for(slew), 7)
        settle = grid.settle_ns + grid.settle_ns_per_pf * load
        half = round(ramp + settle, 3)
        rise = START_NS
        fall = rise + half
        stop = fall + half
        step = round(max(min(0.002, max(0.0002, ramp / RAMP_STEPS)), settle * WINDOW_SHARE), 7)
        result.append(Window(i, j, slew, load, ramp, rise, fall, stop, step))
    return result


def single_input(cell):
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise DeckError(f"{cell.name}: only cells with one input and one output are characterised")
    return inputs[0], outputs[0]


def node_for(cell, pin):
    source, sink = single_input(cell)
    if pin.name == source.name:
        return "a"
    if pin.name == sink.name:
        return "out"
    return pin.name.lower()


def deck(cell, corner, netlist, grid, models=None):
    """Deck text for one cell at one corner; waveforms are written beside it."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise DeckError(f"{netlist}: no netlist for {cell.name}")
    vdd = corner.vdd
    nodes = " ".join(node_for(cell, pin) for pin in cell.pins)
    lines = [
        f"* {cell.name} at {corner.name}",
        *ngspice.header(corner, models),
        f".include {netlist}",
        f"vpwr vpwr 0 {vdd:g}",
        f"vpb vpb 0 {vdd:g}",
        "vgnd vgnd 0 0",
        "vnb vnb 0 0",
        f"va a 0 pulse(0 {vdd:g} {START_NS:.12g}n 1n 1n 1n 10n)",
        f"xcell {nodes} {cell.name}",
        "cload out 0 1f",
        ".option klu",
        ".control",
        "set num_threads=1",
    ]

    # Grid, one transient per point
    waves = " ".join(WAVE_NAMES)
    for window in windows(grid):
        high = window.fall_ns - window.rise_ns - window.ramp_ns
        lines += [
            f"alter cload = {window.load_pf:.12g}p",
            f"alter @va[pulse] = [ 0 {vdd:g} {window.rise_ns:.12g}n {window.ramp_ns:.12g}n "
            f"{window.ramp_ns:.12g}n {high:.12g}n {2 * window.stop_ns:.12g}n ]",
            f"tran {window.step_ns:.12g}n {window.stop_ns:.12g}n 0 {window.step_ns:.12g}n",
            f"wrdata {window.name}.txt {waves}",
            "destroy all",
        ]

    # Leakage, input low then high
    for state, level in (("low", 0.0), ("high", vdd)):
        lines += [
            f"alter @va[pulse] = [ {level:g} {level:g} 0 1n 1n 1n 10n ]",
            "op",
            f"let leak_{state} = -{vdd:g} * (i(vpwr) + i(vpb))",
            f"print leak_{state}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
