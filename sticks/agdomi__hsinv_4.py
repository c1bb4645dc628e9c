"""High-skew inverter: five standard-Vt PMOS fingers against one small NMOS."""
from agdomi.layout.stick import (NFET, PFET_SVT, Device, Diffusion, Gate, Pin, PolyContact,
                                 Stick, Wire)
from agdomi.records import load_cell

CELL = load_cell("agdomi__hsinv_4")

PMOS = Device(PFET_SVT, 0.67, 0.15)
NMOS = Device(NFET, 0.65, 0.15)
FINGERS = 5

# A poly contact under every inner diffusion ties the gate bar to an li1 strap along the
# channel. The NMOS shares the last finger, and Y joins the PMOS drains on met1.
SLOTS = [Diffusion(p="VPWR"), PolyContact("A")]
for finger in range(FINGERS - 1):
    SLOTS += [Gate("A", p=PMOS), Diffusion(p="VPWR" if finger % 2 else "Y"), PolyContact("A")]
SLOTS[-2] = Diffusion("VGND", SLOTS[-2].p)
SLOTS += [Gate("A", n=NMOS, p=PMOS), Diffusion("Y", "Y")]

OUTPUT = len(SLOTS) - 1
STRAPS = [index for index, slot in enumerate(SLOTS) if isinstance(slot, PolyContact)]
DRAINS = [index for index, slot in enumerate(SLOTS) if isinstance(slot, Diffusion) and slot.p == "Y"]

STICK = Stick(
    cell=CELL,
    sites=None,
    slots=SLOTS,
    wires=[
        Wire("li1", "A", (STRAPS[0], "channel"), (STRAPS[-1], "channel")),
        Wire("li1", "Y", (OUTPUT, "n"), (OUTPUT, "p")),
        *[Wire("met1", "Y", (left, "p"), (right, "p")) for left, right in zip(DRAINS, DRAINS[1:])],
    ],
    pins=[Pin("A", (STRAPS[0], "channel")), Pin("Y", (OUTPUT, "channel"))],
)
