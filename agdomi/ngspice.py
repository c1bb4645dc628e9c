"""ngspice batch runs, with strict reading of the log and the printed figures."""
import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURES = ("error", "fatal", "failed", "aborted", "not available", "not positive",
            "timestep too small", "singular matrix", "could not find", "unknown")

# The kit's models expect HSPICE-compatible parsing, which only .spiceinit can select;
# without it the leakage at ff 100 C came out up to 27% off.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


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


def header(corner, library=None):
    """Model and temperature lines of a corner; library overrides the kit's models."""
    return [f".lib {library or models()} {corner.process}", f".temp {corner.temp:g}"]


def check_log(text, source="ngspice"):
    for number, line in enumerate(text.splitlines(), 1):
        lower = line.lower()
        if any(word in lower for word in FAILURES):
            raise SimulationError(f"{source}: line {number}: {line.strip()}")


def read_printed(text, names, source="ngspice"):
    """Values of `name = value` lines; every name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise SimulationError(f"{source}: {name} printed twice")
        if not re.fullmatch(NUMBER, match.group(2)):
            raise SimulationError(f"{source}: {name} is {match.group(2)!r}, not a number")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found


def execute(deck, folder, timeout=600):
    """Write deck.sp into folder, run ngspice on one thread, return its checked log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {done.returncode}, see ngspice.log")
    check_log(log, source=str(folder / "ngspice.log"))
    return log


def run(deck, folder, names, timeout=600):
    """Run a deck and return the figures it prints under names."""
    log = execute(deck, folder, timeout)
    return read_printed(log, names, source=f"{folder}/ngspice.log")
