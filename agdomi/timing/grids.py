"""Index grids and simulation windows of each characterised cell."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Grid:
    slews_ns: tuple
    loads_pf: tuple
    settle_ns: float
    settle_ns_per_pf: float

    def points(self):
        for i, slew in enumerate(self.slews_ns):
            for j, load in enumerate(self.loads_pf):
                yield i, j, slew, load


# MISS carries a few hd inv_1 gates and its wire (about 13 fF). The single pull-down
# is slow, so the window grows steeply with load. The high trip point bends the rise
# delay against input slew, which needs nine slews to stay within 5% or 2 ps between
# points. The slews go on past the leaf's slowest fall of E at every corner (1.9 ns at
# ss_100C_1v60 at the leaf's largest load), so STA never reads E's slope off the table.
HSINV_4 = Grid(
    slews_ns=(0.01, 0.025, 0.05, 0.09, 0.14, 0.21, 0.3, 0.42, 0.58, 0.8, 1.1, 1.6, 2.4),
    loads_pf=(0.0005, 0.004, 0.012, 0.025, 0.05),
    settle_ns=1.0,
    settle_ns_per_pf=250.0,
)

# Every precharge gate of one comparator is about 20 fF.
PCHBUF_8 = Grid(
    slews_ns=(0.01, 0.03, 0.07, 0.13, 0.22, 0.38, 0.65),
    loads_pf=(0.001, 0.01, 0.025, 0.05, 0.1),
    settle_ns=1.0,
    settle_ns_per_pf=30.0,
)

# The leaf's load index is the whole load that STA puts on E: the merge's and the eight
# leaves' E pins, hsinv_4's A pin and the routed wire. Its fixture takes those pins back
# out, so the least index is just above them (11.7 fF); tagcmp16 puts about 21 fF on E.
# The settle figures bound a run after the data edge; E passed 20% of VDD 1.5 ns after
# the edge at ss with 0.5 fF, and 2.3 ns with 30 fF.
DPLEAF4_1 = Grid(
    slews_ns=(0.02, 0.06, 0.15, 0.3, 0.6),
    loads_pf=(0.012, 0.021, 0.03, 0.04),
    settle_ns=2.5,
    settle_ns_per_pf=40.0,
)

# The merge's two outputs carry the same load in every run, as signoff's do. VP's enable
# bends between the slowest slews, 6% off at 0.49 ns with 0.38 and 0.6 alone at ff -40 C.
DPMERGE_1 = Grid(
    slews_ns=(0.02, 0.04, 0.06, 0.1, 0.16, 0.24, 0.34, 0.46, 0.6),
    loads_pf=(0.0005, 0.006, 0.015, 0.03),
    settle_ns=1.0,
    settle_ns_per_pf=60.0,
)

# E of the reference drives one nand4_2 input (4.4 fF) and its wire. With no diode
# in the way, E falls in a fraction of the leaf's time.
CDCMP4_1 = Grid(
    slews_ns=(0.02, 0.06, 0.15, 0.3, 0.6),
    loads_pf=(0.002, 0.006, 0.012, 0.025),
    settle_ns=1.5,
    settle_ns_per_pf=40.0,
)

# Datasheet operating point of each cell: input slew (ns) and load (pF)
POINTS = {
    "agdomi__hsinv_4": (0.05, 0.012),
    "agdomi__pchbuf_8": (0.05, 0.025),
}

# Datasheet point of the dynamic cells, which must be a grid point of each
DYNAMIC_POINTS = {
    "agdomi__dpleaf4_1": (0.06, 0.021),
    "agdomi__dpmerge_1": (0.06, 0.006),
    "agdomi__cdcmp4_1": (0.06, 0.006),
}

GRIDS = {
    "agdomi__hsinv_4": HSINV_4,
    "agdomi__pchbuf_8": PCHBUF_8,
    "agdomi__dpleaf4_1": DPLEAF4_1,
    "agdomi__dpmerge_1": DPMERGE_1,
    "agdomi__cdcmp4_1": CDCMP4_1,
}


def grid_for(cell):
    try:
        return GRIDS[cell]
    except KeyError:
        raise KeyError(f"{cell}: no characterisation grid") from None


def point_grid(cell):
    """The cell's grid cut down to its datasheet operating point."""
    grid = grid_for(cell)
    try:
        slew, load = POINTS[cell] if cell in POINTS else DYNAMIC_POINTS[cell]
    except KeyError:
        raise KeyError(f"{cell}: no datasheet point") from None
    return Grid((slew,), (load,), grid.settle_ns, grid.settle_ns_per_pf)


def point_index(cell, grid):
    """Indices of a dynamic cell's datasheet point in a grid."""
    slew, load = DYNAMIC_POINTS[cell]
    if slew not in grid.slews_ns or load not in grid.loads_pf:
        raise KeyError(f"{cell}: datasheet point ({slew} ns, {load} pF) is not a grid point")
    return grid.slews_ns.index(slew), grid.loads_pf.index(load)
