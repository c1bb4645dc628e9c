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


# MISS carries a few hd inv_1 gates and its wire (about 10 fF). The 0.42 um pull-down
# is slow, so the window grows steeply with load. The high trip point bends the rise
# delay against input slew, which needs nine slews to stay within 5% or 2 ps between points.
HSINV_4 = Grid(
    slews_ns=(0.01, 0.025, 0.05, 0.09, 0.14, 0.21, 0.3, 0.42, 0.58),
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

# Datasheet operating point of each cell: input slew (ns) and load (pF)
POINTS = {
    "agdomi__hsinv_4": (0.05, 0.012),
    "agdomi__pchbuf_8": (0.05, 0.025),
}

GRIDS = {
    "agdomi__hsinv_4": HSINV_4,
    "agdomi__pchbuf_8": PCHBUF_8,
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
        slew, load = POINTS[cell]
    except KeyError:
        raise KeyError(f"{cell}: no datasheet point") from None
    return Grid((slew,), (load,), grid.settle_ns, grid.settle_ns_per_pf)
