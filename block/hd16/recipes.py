"""One ABC recipe for hd16: cells, area and the worst D to MISS at tt without wires."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from agdomi.records import ROOT
from block.hd16.vectors import VectorError, liberty, ranked, read_report, run_sta, worst

RTL = ROOT / "block" / "hd16" / "hd16.v"
SYNTH = ROOT / "block" / "hd16" / "synth.tcl"
RUNS = ROOT / "build" / "block" / "hd16-recipes"
# the platform's list, which ABC must not pick either
DONT_USE = "sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_*"
STAT = re.compile(r"^\s+(\d+)\s+(\d+\.\d+) cells$", re.M)


def synthesise(script, out, timeout=300):
    """Netlist of hd16 mapped with the ABC script, and its cell count and area in um2."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb.
    env = dict(os.environ, TMPDIR="/tmp", SYNTH_LIBERTY=str(liberty("tt_025C_1v80")), SYNTH_DONT_USE=DONT_USE,
               SYNTH_RTL=str(RTL), SYNTH_ABC_SCRIPT=str(Path(script).resolve()), SYNTH_OUT=str(out.resolve()))
    log = out.with_suffix(".log")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["yosys", "-q", "-l", str(log.with_suffix(".yosys.log")), "-c", str(SYNTH)],
                                  env=env, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise VectorError(f"yosys ran past {timeout} s on {script}") from None
    if done.returncode != 0 or not out.is_file():
        raise VectorError(f"yosys failed on {script}, see {log}")
    stat = STAT.search(Path(f"{out}.stat").read_text())
    if not stat:
        raise VectorError(f"no cell count in {out}.stat")
    return int(stat.group(1)), float(stat.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.hd16.recipes")
    parser.add_argument("script", nargs="+", help="ABC scripts")
    args = parser.parse_args(argv)

    try:
        for script in args.script:
            folder = RUNS / Path(script).stem
            cells, area = synthesise(script, folder / "hd16.v")
            rows = ranked(read_report(run_sta("tt_025C_1v80", folder / "hd16.v", None, folder)))
            rise, fall = worst(rows, "rise"), worst(rows, "fall")
            print(f"{script}: {cells} cells, {area:.1f} um2, worst D to MISS at tt "
                  f"{rise['arrival_ns'] * 1e3:.1f} ps rising, {fall['arrival_ns'] * 1e3:.1f} ps falling")
    except VectorError as error:
        print(f"hd16 recipes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
