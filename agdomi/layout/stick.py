"""Stick diagrams: a cell as slots along x, each crossing the N row, the channel and the P row."""
from dataclasses import dataclass, field

from agdomi.records import Cell

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET_SVT = "sky130_fd_pr__pfet_01v8"

# Grid points sit on a slot and a track: the N strip, the channel of poly contacts, the
# P strip, or a height in um for wires that run between them.
TRACKS = ("n", "channel", "p")


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float = 0.15


@dataclass(frozen=True)
class Gate:
    net: str
    n: Device | None = None
    p: Device | None = None


@dataclass(frozen=True)
class Diffusion:
    n: str | None = None
    p: str | None = None


@dataclass(frozen=True)
class PolyContact:
    net: str


@dataclass(frozen=True)
class Break:
    pass


@dataclass(frozen=True)
class Wire:
    layer: str
    net: str
    start: tuple
    end: tuple


@dataclass(frozen=True)
class Pin:
    net: str
    at: tuple
    layer: str = "li1"


@dataclass
class Stick:
    cell: Cell
    sites: float | None
    slots: list
    wires: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    nets: tuple = ()
    # um that the drawing sits right of the middle of the cell (left if negative)
    shift: float = 0.0


def fingers(gate, count, inner, outer):
    """Slots of a folded device that starts after an outer diffusion: gate, inner, gate, outer, ..."""
    slots = []
    for index in range(count):
        slots.append(gate)
        slots.append(inner if index % 2 == 0 else outer)
    return slots


def folded_leg(address, data, node, device):
    """A footless leg as two stacks VGND-A-D-node folded about node; the D fingers share one poly contact."""
    return [
        PolyContact(address), Gate(address, n=device), Gate(data, n=device),
        Diffusion(node), PolyContact(data),
        Gate(data, n=device), PolyContact(address), Gate(address, n=device),
    ]


def index_of(slots, predicate, start=0):
    for index in range(start, len(slots)):
        if predicate(slots[index]):
            return index
    raise ValueError("no slot matches")
