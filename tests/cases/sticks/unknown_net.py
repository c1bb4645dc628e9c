from agdomi.layout.stick import NFET, PFET_HVT, Device, Diffusion, Gate, PolyContact, Stick, Wire
from agdomi.records import load_cell

STICK = Stick(
    cell=load_cell("agdomi__hsinv_4"),
    sites=None,
    slots=[Diffusion("VGND", "VPWR"), PolyContact("A"),
           Gate("A", n=Device(NFET, 0.42), p=Device(PFET_HVT, 1.0)), Diffusion("Y", "Y")],
    wires=[Wire("li1", "Z", (3, "n"), (3, "p"))],
)
