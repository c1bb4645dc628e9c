"""Complex-domino reference: eight folded legs on E in two groups of two bits, with keeper and precharge."""
from agdomi.layout.stick import (NFET, PFET_HVT, Break, Device, Diffusion, Gate, Pin, PolyContact, Stick,
                                 Wire, folded_leg)
from agdomi.records import load_cell

CELL = load_cell("agdomi__cdcmp4_1")

SMALL_N = Device(NFET, 0.42)
SMALL_P = Device(PFET_HVT, 0.42)
SWITCH_P = Device(PFET_HVT, 0.6)
WEAK_P = Device(PFET_HVT, 0.6, 0.3)
PRECHARGE_P = Device(PFET_HVT, 0.84)

# met1 heights: A nets of the near leg, A_N nets of the far leg, the E bus. A is 20 nm
# higher than in the leaf, to make room for a met1 landing on each D pad.
NEAR = 1.57
FAR = 1.98
BUS = 0.53
P_DRAIN = 2.18
FEEDBACK = 1.6


def leg(address, data):
    return folded_leg(address, data, "E", SMALL_N)


def pair(low, high):
    """Two bits with their address inverters at the ends, as in the leaf."""
    return [
        Diffusion(f"A{low}_N", f"A{low}_N"), Gate(f"A{low}", n=SMALL_N, p=SMALL_P), Diffusion("VGND", "VPWR"),
        *leg(f"A{low}", f"D{low}_N"), Diffusion("VGND"), *leg(f"A{low}_N", f"D{low}"),
        Diffusion("VGND"), *leg(f"A{high}_N", f"D{high}"), Diffusion("VGND"), *leg(f"A{high}", f"D{high}_N"),
        Diffusion("VGND", "VPWR"), Gate(f"A{high}", n=SMALL_N, p=SMALL_P), Diffusion(f"A{high}_N", f"A{high}_N"),
    ]


SLOTS = [
    *pair(0, 1),
    Break(),
    *pair(2, 3),
    Break(),
    # the keeper's inverter, then weak PMOS, switch and precharge on the P row
    Diffusion("keep_fb", "keep_fb"), Gate("E", n=SMALL_N, p=SMALL_P), PolyContact("E"),
    PolyContact("VGND"), Diffusion("VGND", "VPWR"),
    Gate("VGND", p=WEAK_P), Diffusion(p="keep_mid"),
    PolyContact("keep_fb"), Gate("keep_fb", p=SWITCH_P), Diffusion(p="E"),
    Gate("CLK", p=PRECHARGE_P), PolyContact("CLK"), Diffusion(p="VPWR"),
]


def slots_of(kind, net=None, row=None):
    found = []
    for index, slot in enumerate(SLOTS):
        if not isinstance(slot, kind):
            continue
        if net is None or getattr(slot, "net", None) == net or (row and getattr(slot, row, None) == net):
            found.append(index)
    return found


NETS = ["A0", "A0_N", "A1", "A1_N", "A2", "A2_N", "A3", "A3_N",
        "D0", "D0_N", "D1", "D1_N", "D2", "D2_N", "D3", "D3_N", "CLK", "keep_fb", "VGND", "E"]
PADS = {net: slots_of(PolyContact, net) for net in NETS}
INVERTER_OUT = {bit: slots_of(Diffusion, f"A{bit}_N", "n")[0] for bit in range(4)}
KEEP_OUT = slots_of(Diffusion, "keep_fb", "n")[0]
E_UP = slots_of(Diffusion, "E", "p")[0]
E_DOWN = slots_of(Diffusion, "E", "n")
TIE = PADS["VGND"][0] + 1
E_PAD = PADS["E"][0]
BUS_POINTS = sorted([*E_DOWN, E_PAD])


def jog(net, pad, height):
    return Wire("met1", net, (pad, "channel"), (pad, height))


def address_wires(bit):
    """The far leg of each bit runs higher, over the near leg; A_N starts at its inverter."""
    inverted, plain = f"A{bit}_N", f"A{bit}"
    ends = sorted([*PADS[inverted], INVERTER_OUT[bit]])
    return [
        Wire("li1", inverted, (INVERTER_OUT[bit], "n"), (INVERTER_OUT[bit], "p")),
        *[jog(inverted, pad, FAR) for pad in PADS[inverted]],
        Wire("met1", inverted, (ends[0], FAR), (ends[-1], FAR)),
        *[jog(plain, pad, NEAR) for pad in PADS[plain]],
        Wire("met1", plain, (PADS[plain][0], NEAR), (PADS[plain][-1], NEAR)),
    ]


STICK = Stick(
    cell=CELL,
    sites=None,
    slots=SLOTS,
    # left of the middle, where the tagcmp16 route passes m1.2 and li.3 (doc/design.rst)
    shift=-0.05,
    nets=("A0_N", "A1_N", "A2_N", "A3_N", "keep_fb", "keep_mid"),
    wires=[
        *[wire for bit in range(4) for wire in address_wires(bit)],
        # met1 on every D pad, over to the next D finger for met1's minimum area: without
        # it the router found no access point on one D pin in its pocket between A's
        # legs, A's bar and the E bus, whichever pair it was in
        *[Wire("met1", data, (PADS[data][0], "channel"), (PADS[data][0] + 1, "channel"))
          for data in (f"D{bit}{rail}" for bit in range(4) for rail in ("", "_N"))],
        # keeper feedback and the weak PMOS's gate tie
        Wire("li1", "keep_fb", (KEEP_OUT, "n"), (KEEP_OUT, "p")),
        Wire("li1", "VGND", (TIE, "n"), (TIE, "channel")),
        Wire("li1", "keep_fb", (PADS["keep_fb"][0], "channel"), (PADS["keep_fb"][0], FEEDBACK)),
        Wire("li1", "keep_fb", (PADS["keep_fb"][0], FEEDBACK), (KEEP_OUT, FEEDBACK)),
        # precharge drain over to the keeper inverter's gate, which drops to the E bus
        Wire("met1", "E", (E_UP, P_DRAIN), (E_UP, FAR)),
        Wire("met1", "E", (E_UP, FAR), (E_PAD, FAR)),
        jog("E", E_PAD, BUS),
        jog("E", E_PAD, FAR),
        *[Wire("met1", "E", (left, BUS), (right, BUS)) for left, right in zip(BUS_POINTS, BUS_POINTS[1:])],
    ],
    pins=[
        *[Pin(f"A{bit}", (PADS[f"A{bit}"][0 if bit % 2 == 0 else -1], "channel")) for bit in range(4)],
        *[Pin(f"D{bit}", (PADS[f"D{bit}"][0], "channel")) for bit in range(4)],
        *[Pin(f"D{bit}_N", (PADS[f"D{bit}_N"][0], "channel")) for bit in range(4)],
        Pin("CLK", (PADS["CLK"][0], "channel")),
        Pin("E", (E_PAD, "channel")),
    ],
)
