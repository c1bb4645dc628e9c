from agdomi.layout.stick import NFET, PFET_HVT, Device, Diffusion, Gate, PolyContact, Stick
from agdomi.records import load_cell

STICK = Stick(
    cell=load_cell("agdomi__hsinv_4"),
    sites=10.5,
    slots=[Diffusion("VGND", "VPWR"), PolyContact("A"),
           Gate("A", n=Device(NFET, 0.42), p=Device(PFET_HVT, 1.0)), Diffusion("Y", "Y")],
)
