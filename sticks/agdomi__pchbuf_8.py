"""Precharge driver: a two-finger stage drives the eight-finger output stage through AN."""
from agdomi.layout.stick import (NFET, PFET_HVT, Device, Diffusion, Gate, Pin, PolyContact,
                                 Stick, Wire, fingers)
from agdomi.records import load_cell

CELL = load_cell("agdomi__pchbuf_8")

PMOS = Device(PFET_HVT, 1.0, 0.15)
NMOS = Device(NFET, 0.65, 0.15)
SUPPLY = Diffusion("VGND", "VPWR")

SLOTS = [
    SUPPLY,
    PolyContact("A"),
    *fingers(Gate("A", n=NMOS, p=PMOS), 2, inner=Diffusion("AN", "AN"), outer=SUPPLY),
    PolyContact("AN"),
    *fingers(Gate("AN", n=NMOS, p=PMOS), 8, inner=Diffusion("X", "X"), outer=SUPPLY),
]
INNER = 3
STAGE_CONTACT = 6
DRAINS = [index for index, slot in enumerate(SLOTS) if isinstance(slot, Diffusion) and slot.p == "X"]

STICK = Stick(
    cell=CELL,
    sites=None,
    slots=SLOTS,
    nets=("AN",),
    wires=[
        Wire("li1", "AN", (INNER, "n"), (INNER, "p")),
        Wire("li1", "AN", (INNER, "channel"), (STAGE_CONTACT, "channel")),
        *[Wire("li1", "X", (drain, "n"), (drain, "p")) for drain in DRAINS],
        Wire("li1", "X", (DRAINS[0], "channel"), (DRAINS[-1], "channel")),
    ],
    pins=[Pin("A", (1, "channel")), Pin("X", (DRAINS[1], "channel"))],
)
