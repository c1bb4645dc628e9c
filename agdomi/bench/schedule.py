"""Cycles of the comparator benches, shared by the deck writer and the figures."""
from dataclasses import dataclass, field

BITS = 16
LEAVES = BITS // 2
ADDRESS = 0b1001_0110_1100_0011

# ns from the start of a cycle
EDGE = 0.05
ADDRESS_FLIP = 0.2
DATA_DELAY = 0.5


@dataclass(frozen=True)
class Cycle:
    """One precharge and one evaluate. rails maps a bit to the rail that rises in evaluate."""
    name: str
    address: int
    rails: dict = field(default_factory=dict)
    precharge: float = 2.0
    evaluate: float = 100.0
    # The complement address first, so every leg whose address transistor will be
    # off has its inner node discharged when its data transistor turns on.
    flip: bool = True

    @property
    def length(self):
        return self.precharge + self.evaluate


def matching_rail(address, bit):
    return "D" if address >> bit & 1 else "D_N"


def mismatching_rail(address, bit):
    return "D_N" if address >> bit & 1 else "D"


def word(address, firing, mismatched=1):
    """Rails of a whole word: bits of the firing leaves mismatch, all others match."""
    rails = {}
    for bit in range(BITS):
        leaf, low = divmod(bit, 2)
        wrong = leaf in firing and (low == 0 or mismatched == 2)
        rails[bit] = mismatching_rail(address, bit) if wrong else matching_rail(address, bit)
    return rails


def starts(cycles):
    """Start time of each cycle in ns, and the end of the run."""
    times, now = [], 0.0
    for cycle in cycles:
        times.append(now)
        now += cycle.length
    return times, now


def firing_leaves(cycle):
    """Leaves with a mismatched bit in the cycle."""
    return sorted({bit // 2 for bit, rail in cycle.rails.items() if rail == mismatching_rail(cycle.address, bit)})


# Isolation: 1, 2, 4 and 7 leaves firing, with one and with two mismatched bits each
ISOLATION = tuple(
    Cycle(f"fire{count}_bits{mismatched}", ADDRESS, word(ADDRESS, range(count), mismatched))
    for count in (1, 2, 4, 7) for mismatched in (1, 2)
)

# Precharge: every leaf fired on both bits, then one leaf on one bit; each is
# measured in the precharge of the cycle after it
PRECHARGE_WINDOW = 5.0
PRECHARGE = (
    Cycle("fire8", ADDRESS, word(ADDRESS, range(LEAVES), 2), evaluate=10.0),
    Cycle("fire1", ADDRESS, word(ADDRESS, [0], 1), precharge=PRECHARGE_WINDOW, evaluate=10.0),
    Cycle("after", ADDRESS, {}, precharge=PRECHARGE_WINDOW, evaluate=2.0),
)

# Keeper: every leg off for 1 us, then one leg of leaf 0 on. The hold droop is read
# from HOLD_SETTLE ns after CLK rises.
HOLD_SETTLE = 10.0
KEEPER = (
    Cycle("hold", ADDRESS, {}, evaluate=1000.0),
    Cycle("contention", ADDRESS, {0: mismatching_rail(ADDRESS, 0)}, evaluate=100.0),
)

# Sharing: every bit matches, with the inner node of each leg whose data transistor
# turns on discharged by the complement address in precharge. The partition nodes are
# lowest about 200 ps after D rises, and the keeper row covers the hold after that.
SHARING = (Cycle("match", ADDRESS, word(ADDRESS, []), evaluate=6.0),)

# Noise: CLK rises, then every D and D_N ramps from 0 to VDD together over
# NOISE_RAMP ns from NOISE_START, and is held for NOISE_HOLD ns
NOISE_CLOCK = 2.0
NOISE_START = NOISE_CLOCK + DATA_DELAY
NOISE_RAMP = 1000.0
NOISE_HOLD = 10.0
NOISE_END = NOISE_START + NOISE_RAMP + NOISE_HOLD

# Delay and energy: every single-bit mismatch on both legs. The first half runs
# under ADDRESS and the second under its complement, so each bit's other leg fires
# there. Each half opens and closes with an all-match cycle, and the complement
# address is set in the precharge of the second half's first cycle. A compare's
# energy is spent from its CLK rise to the next one, so the closing cycles keep the
# address change out of every other cycle's energy. The address is not flipped
# before each cycle, as it is in the benches above.
COMPARE_PRECHARGE = 1.5
COMPARE_EVALUATE = 1.5
COMPLEMENT = ~ADDRESS & (1 << BITS) - 1


def compares():
    def cycle(name, address, mismatched=None):
        rails = {bit: matching_rail(address, bit) for bit in range(BITS)}
        if mismatched is not None:
            rails[mismatched] = mismatching_rail(address, mismatched)
        return Cycle(name, address, rails, COMPARE_PRECHARGE, COMPARE_EVALUATE, flip=False)

    cycles = []
    for half, address in (("a", ADDRESS), ("b", COMPLEMENT)):
        cycles.append(cycle(f"{half}_match", address))
        cycles += [cycle(f"{half}_bit{bit:02d}", address, bit) for bit in range(BITS)]
        cycles.append(cycle(f"{half}_close", address))
    return tuple(cycles)


COMPARES = compares()
# Both halves gave the same energy per compare to 0.5% at tt, so the energy deck runs
# the first half alone
ENERGY_COMPARES = COMPARES[:BITS + 2]

# After a miss, dp16's inactive keepers keep feeding the firing leg through the diodes, so
# its energy grows with the evaluate. The current left is read over the last MISS_TAIL ns
# of each mismatch evaluate, and the energy deck puts time points at the window's start
# and TAIL_LEAD ns before it.
MISS_TAIL = 0.1
TAIL_LEAD = 0.05


def mismatched_bits(cycle):
    return [bit for bit, rail in cycle.rails.items() if rail == mismatching_rail(cycle.address, bit)]


# Waveforms that the comparator benches write, in this order after time
PROBES = ("CLK", "E", "VP", "MISS", *(f"xleaf{leaf}.ep" for leaf in range(LEAVES)))
NOISE_PROBES = ("NOISE", *PROBES, "MISS_REF")
OUTPUTS = ("MISS", "MISS_REF", "MISS_HD")
DELAY_PROBES = ("CLK", *OUTPUTS)


def noise_probes(with_reference=True):
    return NOISE_PROBES if with_reference else NOISE_PROBES[:-1]


# iv: CLK releases VP at RELEASE, and the currents are read one ns later
IV_RELEASE = 2.0
IV_READ = IV_RELEASE + EDGE / 2 + 1.0
IV_END = IV_READ + 0.5
IV_VAC = 0.9
IV_CURVE = tuple(sorted({round(0.2 * step, 1) for step in range(10)} | {IV_VAC}))
IV_PROBES = ("i(vcathode)", "i(vplain)", "v(VP)")
