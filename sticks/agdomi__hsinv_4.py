"""High-skew inverter: nine low-Vt PMOS fingers against one small NMOS."""
from agdomi.layout.stick import (NFET, PFET_LVT, Device, Diffusion, Gate, Pin, PolyContact,
                                 Stick, Wire, fingers)
from agdomi.records import load_cell

CELL = load_cell("agdomi__hsinv_4")

PMOS = Device(PFET_LVT, 0.67, 0.35)
NMOS = Device(NFET, 0.42, 0.15)

SLOTS = [
    Diffusion("VGND", "VPWR"),
    PolyContact("A"),
    Gate("A", n=NMOS, p=PMOS),
    Diffusion("Y", "Y"),
    *fingers(Gate("A", p=PMOS), 8, inner=Diffusion(p="VPWR"), outer=Diffusion(p="Y")),
]
DRAINS = [index for index, slot in enumerate(SLOTS) if isinstance(slot, Diffusion) and slot.p == "Y"]

STICK = Stick(
    cell=CELL,
    sites=None,
    slots=SLOTS,
    wires=[
        Wire("li1", "Y", (DRAINS[0], "n"), (DRAINS[0], "p")),
        *[Wire("li1", "Y", (drain, "channel"), (drain, "p")) for drain in DRAINS[1:]],
        Wire("li1", "Y", (DRAINS[0], "channel"), (DRAINS[-1], "channel")),
    ],
    pins=[Pin("A", (1, "channel")), Pin("Y", (DRAINS[0], "channel"))],
)
