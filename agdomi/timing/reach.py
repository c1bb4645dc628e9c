"""How far a cell's Liberty tables reach, and whether they reach the edges that drive them."""
from liberty.parser import parse_liberty

TABLES = {"^": ("cell_rise", "rise_transition"), "v": ("cell_fall", "fall_transition")}
AXES = {"input_net_transition": "slew", "total_output_net_capacitance": "load"}


class ReachError(ValueError):
    pass


def _text(value):
    return str(value).strip('"')


def _named(groups, name, what):
    found = [group for group in groups if _text(group.args[0]) == name]
    if len(found) != 1:
        raise ReachError(f"{len(found)} {what} {name}, expected one")
    return found[0]


def _array(group, name, where):
    try:
        values = group.get_array(name)
    except (KeyError, TypeError, ValueError) as error:
        raise ReachError(f"{where}: cannot read {name}: {error}") from None
    if values.size == 0:
        raise ReachError(f"{where}: {name} is empty")
    return values


def table_reach(library, cell, related, pin, edge):
    """Last slew and last load index of each table that an arc reads, by table name.
    The axes come from each table's template, so a load-by-slew table reads right too."""
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template")}
    cell_group = _named(library.get_groups("cell"), cell, "cells")
    pin_group = _named(cell_group.get_groups("pin"), pin, f"pins of {cell} named")

    reach = {}
    for timing in pin_group.get_groups("timing"):
        if _text(timing["related_pin"]) != related:
            continue
        when = timing.get("when")
        for name in TABLES[edge]:
            for table in timing.get_groups(name):
                template = templates.get(_text(table.args[0]))
                if template is None:
                    raise ReachError(f"{cell} {related} to {pin} {name}: no template {table.args[0]}")
                last = {}
                for number in (1, 2):
                    variable = _text(template.get(f"variable_{number}"))
                    if variable not in AXES:
                        raise ReachError(f"template {table.args[0]}: variable_{number} is {variable}")
                    source = table if table.get(f"index_{number}") is not None else template
                    last[AXES[variable]] = float(_array(source, f"index_{number}", f"{cell} {name}").max())
                label = f"{name} when {_text(when)}" if when is not None else name
                reach[label] = (last["slew"], last["load"])
    if not reach:
        raise ReachError(f"{cell}: no {' or '.join(TABLES[edge])} table from {related} to {pin}")
    return reach


def slowest(library, cell, pin, kind):
    """Largest value of every `kind` table of an output pin, in the library's time unit."""
    output = _named(_named(library.get_groups("cell"), cell, "cells").get_groups("pin"), pin,
                    f"pins of {cell} named")
    values = [_array(table, "values", f"{cell}/{pin} {kind}").max() for timing in output.get_groups("timing")
              for table in timing.get_groups(kind)]
    if not values:
        raise ReachError(f"{cell}/{pin}: no {kind} table")
    return float(max(values))


def reach(library, cell, pin):
    """Largest input slew that every table of every arc from pin covers, and pin's max_transition."""
    group = _named(library.get_groups("cell"), cell, "cells")
    ends = []
    for output in group.get_groups("pin"):
        name = _text(output.args[0])
        if not any(_text(timing["related_pin"]) == pin for timing in output.get_groups("timing")):
            continue
        for edge in TABLES:
            ends += [slew for slew, _ in table_reach(library, cell, pin, name, edge).values()]
    if not ends:
        raise ReachError(f"{cell}: no table of an arc from {pin}")
    limit = _named(group.get_groups("pin"), pin, f"pins of {cell} named")["max_transition"]
    if limit is None:
        raise ReachError(f"{cell}/{pin}: no max_transition")
    return min(ends), float(limit)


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
