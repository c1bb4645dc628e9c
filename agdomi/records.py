"""Cell records (cells/CELL.toml) and the corner table of the locked limits file."""
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "agdomi.limits.toml"

DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground", "clock")


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    function: str | None = None
    three_state: str | None = None
    wired: bool = False

    @property
    def supply(self):
        return self.use in ("power", "ground")

    @property
    def view_direction(self):
        """Direction in Liberty, Verilog and LEF. A wired output shares its net with other
        drivers that never switch with it, so it is an inout there, and OpenSTA then times
        each driver alone rather than as one of a set of parallel gates."""
        return "inout" if self.wired else self.direction


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise RecordError(f"{self.name}: no pin {name}")

    @property
    def ports(self):
        return [pin.name for pin in self.pins]

    @property
    def inputs(self):
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def outputs(self):
        return [p.name for p in self.pins if p.direction == "output"]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_cell(name, folder=CELLS):
    path = Path(folder) / f"{name}.toml"
    if not path.is_file():
        raise RecordError(f"no cell record {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.get("name") != name:
        raise RecordError(f"{path}: name is {data.get('name')!r}, expected {name!r}")
    pins = []
    known = set(Pin.__dataclass_fields__)
    for entry in data.get("pins", []):
        unknown = sorted(set(entry) - known)
        if unknown or not {"name", "direction", "use"} <= set(entry):
            raise RecordError(f"{path}: pin entry {entry} has unknown keys {unknown} or lacks name, "
                              "direction or use")
        pin = Pin(**entry)
        if not isinstance(pin.wired, bool):
            raise RecordError(f"{path}: pin {pin.name} has wired = {pin.wired!r}, not true or false")
        if pin.direction not in DIRECTIONS:
            raise RecordError(f"{path}: pin {pin.name} has direction {pin.direction!r}")
        if pin.use not in USES:
            raise RecordError(f"{path}: pin {pin.name} has use {pin.use!r}")
        if pin.direction == "output" and not pin.function:
            raise RecordError(f"{path}: output {pin.name} has no function")
        if pin.three_state and pin.direction != "output":
            raise RecordError(f"{path}: pin {pin.name} is three-state but not an output")
        if pin.wired and (pin.direction != "output" or pin.three_state):
            raise RecordError(f"{path}: pin {pin.name} is wired but not a plain output")
        pins.append(pin)
    if not pins:
        raise RecordError(f"{path}: no pins")
    names = [p.name for p in pins]
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: a pin is listed twice")
    return Cell(name=name, pins=tuple(pins))


def cell_names(folder=CELLS):
    return sorted(p.stem for p in Path(folder).glob("*.toml"))


def load_corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
               for c in data.get("corner", [])]
    if not corners:
        raise RecordError(f"{path}: no corners")
    return corners
