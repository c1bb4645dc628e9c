"""DP partition leaf: four folded legs on EP, the address inverters, keeper, precharge and the diode to E."""
from agdomi.layout.stick import (NFET, NFET_LVT, PFET_HVT, Break, Device, Diffusion, Gate, Pin,
                                 PolyContact, Stick, Wire, folded_leg)
from agdomi.records import load_cell

CELL = load_cell("agdomi__dpleaf4_1")

SMALL_N = Device(NFET, 0.42)
SMALL_P = Device(PFET_HVT, 0.42)
WEAK_P = Device(PFET_HVT, 0.42, 0.9)
DIODE = Device(NFET_LVT, 0.42)

# met1 heights above the channel, in um: A nets of the near leg, A nets of the far leg
NEAR = 1.55
FAR = 1.98
# EP runs on met1 just above the VGND rail, and leaves the PMOS drain low in its strip
BUS = 0.53
P_DRAIN = 2.18
# li1 height of the keeper's feedback, clear of the channel pads and the PMOS strips
FEEDBACK = 1.6


def leg(address, data):
    return folded_leg(address, data, "EP", SMALL_N)


SLOTS = [
    # A0's inverter at the cell edge, its gate poly shared with the next leg
    Diffusion("A0_N", "A0_N"), Gate("A0", n=SMALL_N, p=SMALL_P), Diffusion("VGND", "VPWR"),
    *leg("A0", "D0_N"), Diffusion("VGND"), *leg("A0_N", "D0"),
    Diffusion("VGND"), *leg("A1_N", "D1"), Diffusion("VGND"), *leg("A1", "D1_N"),
    Diffusion("VGND", "VPWR"), Gate("A1", n=SMALL_N, p=SMALL_P), Diffusion("A1_N", "A1_N"),
    Break(),
    # the keeper's own inverter, its source under the weak PMOS's gate tie
    Diffusion("keep_fb", "keep_fb"), Gate("EP", n=SMALL_N, p=SMALL_P), PolyContact("EP"),
    PolyContact("VGND"), Diffusion("VGND", "VPWR"),
    # diode from EP to E under the weak PMOS, switch and precharge of EP, at the cell's edge
    Gate("VGND", p=WEAK_P), Diffusion("EP", "keep_mid"),
    PolyContact("keep_fb"), Gate("keep_fb", p=SMALL_P),
    Gate("VP", n=DIODE), Diffusion("E", "EP"), PolyContact("VP"), Gate("VP", n=DIODE),
    Gate("CLK", p=SMALL_P), PolyContact("CLK"), Diffusion("EP", "VPWR"),
]


def slots_of(kind, net=None, row=None):
    found = []
    for index, slot in enumerate(SLOTS):
        if not isinstance(slot, kind):
            continue
        if net is None or getattr(slot, "net", None) == net or (row and getattr(slot, row, None) == net):
            found.append(index)
    return found


PADS = {net: slots_of(PolyContact, net) for net in ("A0", "A0_N", "A1", "A1_N", "D0", "D0_N", "D1", "D1_N",
                                                     "CLK", "keep_fb", "VGND", "EP", "VP")}
A0_N_OUT, A1_N_OUT = slots_of(Diffusion, "A0_N", "n")[0], slots_of(Diffusion, "A1_N", "n")[0]
KEEP_OUT = slots_of(Diffusion, "keep_fb", "n")[0]
EP_UP = slots_of(Diffusion, "EP", "p")[0]
EP_DOWN = slots_of(Diffusion, "EP", "n")
TIE = PADS["VGND"][0] + 1
OUT = slots_of(Diffusion, "E", "n")[0]


def jog(net, pad, height):
    return Wire("met1", net, (pad, "channel"), (pad, height))


def address_wires(net, pads, inverter, height):
    """Both leg pads up to one height and along it; the inverter's end is its output or a pad."""
    ends = sorted([*pads, inverter])
    wires = [jog(net, pad, height) for pad in pads]
    wires.append(Wire("met1", net, (ends[0], height), (ends[-1], height)))
    return wires


EP_PAD = PADS["EP"][0]
BUS_POINTS = sorted([*EP_DOWN, EP_PAD])

STICK = Stick(
    cell=CELL,
    sites=None,
    slots=SLOTS,
    nets=("EP", "A0_N", "A1_N", "keep_fb", "keep_mid"),
    wires=[
        # inverter outputs and the keeper's feedback node cross the channel
        Wire("li1", "A0_N", (A0_N_OUT, "n"), (A0_N_OUT, "p")),
        Wire("li1", "A1_N", (A1_N_OUT, "n"), (A1_N_OUT, "p")),
        Wire("li1", "keep_fb", (KEEP_OUT, "n"), (KEEP_OUT, "p")),
        # the weak keeper's gate is tied to VGND, and the output E rises into the channel
        Wire("li1", "VGND", (TIE, "n"), (TIE, "channel")),
        Wire("li1", "E", (OUT, "n"), (OUT, "channel")),
        # address lines: the far leg of each bit runs higher, over the near leg
        *address_wires("A0_N", PADS["A0_N"], A0_N_OUT, FAR),
        *[jog("A0", pad, NEAR) for pad in PADS["A0"]],
        Wire("met1", "A0", (PADS["A0"][0], NEAR), (PADS["A0"][-1], NEAR)),
        *address_wires("A1_N", PADS["A1_N"], A1_N_OUT, FAR),
        *[jog("A1", pad, NEAR) for pad in PADS["A1"]],
        Wire("met1", "A1", (PADS["A1"][0], NEAR), (PADS["A1"][-1], NEAR)),
        # keeper switch gate from the feedback inverter, on li1 between the channel and the PMOS
        Wire("li1", "keep_fb", (PADS["keep_fb"][0], "channel"), (PADS["keep_fb"][0], FEEDBACK)),
        Wire("li1", "keep_fb", (PADS["keep_fb"][0], FEEDBACK), (KEEP_OUT, FEEDBACK)),
        # precharge and keeper drain over to the inverter's gate, which drops to the EP bus
        Wire("met1", "EP", (EP_UP, P_DRAIN), (EP_UP, FAR)),
        Wire("met1", "EP", (EP_UP, FAR), (EP_PAD, FAR)),
        jog("EP", EP_PAD, BUS),
        jog("EP", EP_PAD, FAR),
        *[Wire("met1", "EP", (left, BUS), (right, BUS)) for left, right in zip(BUS_POINTS, BUS_POINTS[1:])],
    ],
    pins=[
        Pin("A0", (PADS["A0"][0], "channel")),
        Pin("A1", (PADS["A1"][-1], "channel")),
        Pin("D0", (PADS["D0"][0], "channel")),
        Pin("D0_N", (PADS["D0_N"][0], "channel")),
        Pin("D1", (PADS["D1"][0], "channel")),
        Pin("D1_N", (PADS["D1_N"][0], "channel")),
        Pin("CLK", (PADS["CLK"][0], "channel")),
        Pin("VP", (PADS["VP"][0], "channel")),
        Pin("E", (OUT, "channel")),
    ],
)
