"""Design studies: plain ngspice decks in benches/, filled in for a corner of the limits file."""
import argparse
import re
import sys
from pathlib import Path

from agdomi import ngspice
from agdomi.records import ROOT, load_corners

HSINV_VT = ROOT / "benches" / "hsinv_vt.sp"
# the three corners of the delay budget
HSINV_VT_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def deck(template, corner):
    text = Path(template).read_text()
    for key, value in (("@MODELS@", ngspice.models()), ("@PROCESS@", corner.process),
                       ("@VDD@", f"{corner.vdd:g}"), ("@TEMP@", f"{corner.temp:g}")):
        text = text.replace(key, str(value))
    return text


def hsinv_vt(runs):
    corners = {corner.name: corner for corner in load_corners()}
    lines = []
    for name in HSINV_VT_CORNERS:
        corner = corners[name]
        log = ngspice.execute(deck(HSINV_VT, corner), Path(runs) / name)
        rows = re.findall(r"^wire .*$", log, re.M)
        if not rows:
            raise ngspice.SimulationError(f"{runs}/{name}: the study printed no rows")
        lines += [f"{corner.process} {row}" for row in rows]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agdomi.study")
    parser.add_argument("--runs", default="build/bench/hsinv_vt")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        lines = hsinv_vt(options.runs)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
