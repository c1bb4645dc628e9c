"""Compare the placed instances of a block with its structural netlist."""
import argparse
import re
import sys
from pathlib import Path

# Kinds the flow may add on its own: the well tap, the filler cells, the tie
# cell and the antenna diode of sky130hd. Anything else is a change to the design.
FLOW_CELLS = (
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__fill_1",
    "sky130_fd_sc_hd__fill_2",
    "sky130_fd_sc_hd__fill_4",
    "sky130_fd_sc_hd__fill_8",
    "sky130_fd_sc_hd__conb_1",
    "sky130_fd_sc_hd__diode_2",
)

DECLARATIONS = ("input", "output", "inout", "wire", "supply0", "supply1")
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*|\\\S+"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)


class CheckError(Exception):
    pass


def read_netlist(path):
    """Instance name to cell name, from a flat structural Verilog module."""
    text = _read(path)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise CheckError(f"{path}: expected one module, found {len(modules)}")

    body = modules[0].partition(";")[2]
    if not body.strip():
        raise CheckError(f"{path}: module has no body")

    instances = {}
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(statement)
        if not match or statement.count("(") != statement.count(")"):
            raise CheckError(f"{path}: cannot read statement '{statement}'")
        _add(instances, match.group(2), match.group(1), path)
    return _filled(instances, path)


def read_placed(path):
    """Instance name to cell name, from lines of 'name cell'."""
    instances = {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise CheckError(f"{path}:{number}: expected 'instance cell', got '{line}'")
        _add(instances, *fields, f"{path}:{number}")
    return _filled(instances, path)


def compare(netlist, placed, allowed=FLOW_CELLS):
    """Messages for every missing, added or changed instance; empty when they agree."""
    problems = []
    for name in sorted(netlist):
        if name not in placed:
            problems.append(f"missing: {name} ({netlist[name]})")
        elif placed[name] != netlist[name]:
            problems.append(f"changed: {name} is {placed[name]}, netlist has {netlist[name]}")
    for name in sorted(placed):
        if name not in netlist and placed[name] not in allowed:
            problems.append(f"added: {name} ({placed[name]})")
    return problems


def _add(instances, name, cell, where):
    if name in instances:
        raise CheckError(f"{where}: instance {name} appears twice")
    instances[name] = cell


def _filled(instances, path):
    if not instances:
        raise CheckError(f"{path}: no instances")
    return instances


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="structural Verilog of the block")
    parser.add_argument("placed", help="placed instances, one 'name cell' a line")
    args = parser.parse_args(argv)

    try:
        netlist = read_netlist(args.netlist)
        placed = read_placed(args.placed)
    except CheckError as error:
        print(f"instance check: {error}", file=sys.stderr)
        return 2

    problems = compare(netlist, placed)
    if problems:
        for problem in problems:
            print(f"instance check: {problem}", file=sys.stderr)
        print(f"instance check: FAIL, {len(problems)} differences from {args.netlist}", file=sys.stderr)
        return 1

    extra = len(placed) - len(netlist)
    print(f"instance check: PASS, {len(netlist)} netlist instances placed, {extra} flow cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
