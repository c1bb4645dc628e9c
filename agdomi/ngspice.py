"""One ngspice batch run with strict reading of its printed figures."""
import os
import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FATAL = re.compile(r"\berror\b|fatal|not positive|singular|aborted|timestep too small", re.I)


class SimulationError(RuntimeError):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no models at {path}")
    return path


def header(corner):
    return [f".lib {models()} {corner.process}", f".temp {corner.temp}"]


def figures(output, names):
    """The figures in names from ngspice's output; any error line or gap raises."""
    values = {}
    for line in output.splitlines():
        if FATAL.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")
        match = VALUE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"ngspice printed {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return values


def run(deck, folder, names, timeout=600):
    """Write deck into folder, run ngspice on one thread, return the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} in {folder}:\n{output[-1500:]}")
    return figures(output, names)
