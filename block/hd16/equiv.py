"""Proof that a netlist of kit cells computes hd16's RTL, by Yosys's SAT solver."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from agdomi.records import ROOT

RTL = ROOT / "block" / "hd16" / "hd16.v"
SCRIPT = ROOT / "block" / "hd16" / "equiv.tcl"
PROVED = "SAT proof finished - no model found: SUCCESS!"


class EquivError(ValueError):
    pass


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EquivError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def prove(netlist, log, rtl=RTL, timeout=300):
    """Raise EquivError unless Yosys proves the netlist equal to the RTL."""
    liberty = kit_liberty()
    for path in (netlist, rtl, liberty, SCRIPT):
        if not Path(path).is_file():
            raise EquivError(f"no {path}")
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", EQUIV_LIBERTY=str(liberty), EQUIV_RTL=str(rtl),
               EQUIV_NETLIST=str(netlist))
    try:
        done = subprocess.run(["yosys", "-c", str(SCRIPT)], env=env, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise EquivError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise EquivError(f"yosys ran past {timeout} s on {netlist}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or PROVED not in text.splitlines():
        errors = [line for line in text.splitlines() if "ERROR" in line or "FAIL" in line]
        raise EquivError(f"{netlist} is not proved equal to {rtl}: "
                         f"{errors[-1].strip() if errors else f'yosys exited with {done.returncode}'}; see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.hd16.equiv")
    parser.add_argument("netlist")
    parser.add_argument("--log", required=True)
    args = parser.parse_args(argv)
    try:
        prove(args.netlist, args.log)
    except EquivError as error:
        print(f"hd16 equiv: {error}", file=sys.stderr)
        return 1
    print(f"hd16 equiv: {args.netlist} equals {RTL.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
