"""Whether a receiving pin's tables reach the slowest edge that its driver's tables give."""
import numpy as np
from liberty.parser import parse_liberty

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReachError(ValueError):
    pass


def cell_group(library, cell):
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise ReachError(f"{len(found)} cells named {cell}")
    return found[0]


def pin_group(cell, name):
    found = cell.get_groups("pin", name)
    if len(found) != 1:
        raise ReachError(f"{cell.args[0]}: {len(found)} pins named {name}")
    return found[0]


def array(table, name):
    try:
        values = np.asarray(table.get_array(name), dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ReachError(f"{table.group_name}: cannot read {name}: {error}") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ReachError(f"{table.group_name}: {name} is empty or not finite")
    return values


def slowest(library, cell, pin, kind):
    """Largest value of every `kind` table of an output pin, in the library's time unit."""
    output = pin_group(cell_group(library, cell), pin)
    values = [array(table, "values").max() for timing in output.get_groups("timing")
              for table in timing.get_groups(kind)]
    if not values:
        raise ReachError(f"{cell}/{pin}: no {kind} table")
    return float(max(values))


def reach(library, cell, pin):
    """Largest input slew that every table of arcs from pin covers, and its max_transition."""
    group = cell_group(library, cell)
    ends = []
    for output in group.get_groups("pin"):
        for timing in output.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != pin:
                continue
            ends += [array(table, "index_1").max() for kind in DELAY_TABLES for table in timing.get_groups(kind)]
    if not ends:
        raise ReachError(f"{cell}: no table of an arc from {pin}")
    limit = pin_group(group, pin)["max_transition"]
    if limit is None:
        raise ReachError(f"{cell}/{pin}: no max_transition")
    return float(min(ends)), float(limit)


def check(text, driver, receiver, kind="fall_transition"):
    """driver and receiver are (cell, pin); returns (slowest edge, reach, max_transition)."""
    library = parse_liberty(text)
    edge = slowest(library, *driver, kind)
    end, limit = reach(library, *receiver)
    for name, value in (("last slew index", end), ("max_transition", limit)):
        if edge > value:
            raise ReachError(f"{driver[0]}/{driver[1]} {kind} reaches {edge:g}, past {receiver[0]}/"
                             f"{receiver[1]}'s {name} of {value:g}")
    return edge, end, limit
