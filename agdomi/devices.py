"""Operating point of every device geometry in spice/ at every corner."""
import tempfile
from pathlib import Path

from . import ngspice
from .records import ROOT
from .spice import subckt_devices


def geometries(folder=ROOT / "spice"):
    found = set()
    for path in sorted(Path(folder).glob("*.spice")):
        for device in subckt_devices(path):
            found.add((device.model, device.w, device.l))
    if not found:
        raise ngspice.SimulationError(f"no devices under {folder}")
    return sorted(found)


def deck(corner, shapes):
    lines = [f"* device geometries at {corner.name}", *ngspice.header(corner),
             f"vdd vdd 0 {corner.vdd}"]
    names = []
    for index, (model, w, l) in enumerate(shapes):
        name = f"i{index}"
        names.append(name)
        # fully on, drain at the supply
        if "pfet" in model:
            lines.append(f"v{name} vdd s{index} 0")
            lines.append(f"x{name} 0 0 s{index} vdd {model} w={w} l={l}")
        else:
            lines.append(f"v{name} vdd d{index} 0")
            lines.append(f"x{name} d{index} vdd 0 0 {model} w={w} l={l}")
    lines += [".control", "op"]
    lines += [f"echo {name} = $&i(v{name})" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def on_currents(corner, shapes):
    text, names = deck(corner, shapes)
    with tempfile.TemporaryDirectory(prefix="agdomi-op-") as folder:
        values = ngspice.run(text, folder, names, timeout=120)
    return {shape: abs(values[name]) for shape, name in zip(shapes, names)}
