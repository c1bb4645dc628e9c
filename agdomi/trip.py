"""Switching threshold of a one-input cell: input level where the output crosses VDD/2."""
import argparse
from pathlib import Path

from . import ngspice
from .records import ROOT, load_cell, load_corners

RAMP_NS = 1000


def deck(cell, corner, netlist):
    record = load_cell(cell)
    (inp,), (out,) = record.inputs, record.outputs
    nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", inp: "a", out: "y"}
    ports = " ".join(nets[p] for p in record.ports)
    vdd = corner.vdd
    return "\n".join([
        f"* trip point of {cell} at {corner.name}",
        *ngspice.header(corner),
        f".include {netlist}",
        f"vdd vpwr 0 {vdd}",
        f"va a 0 pwl(0 0 {RAMP_NS}n {vdd})",
        f"xdut {ports} {cell}",
        ".control",
        "let half = " + str(vdd / 2),

        # static sweep
        f"dc va 0 {vdd} 0.0005",
        "meas dc trip find v(a) when v(y)=half",
        "echo trip_dc = $&trip",

        # slow ramp, as the noise bench drives its inputs
        f"tran 0.5n {RAMP_NS}n",
        "meas tran ramp find v(a) when v(y)=half",
        "echo trip_ramp = $&ramp",
        ".endc", ".end", ""])


def trip(cell, corner, netlist, folder):
    return ngspice.run(deck(cell, corner, Path(netlist).resolve()), folder,
                       ["trip_dc", "trip_ramp"], timeout=300)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--out", default="build/trip")
    args = parser.parse_args()
    netlist = args.netlist or ROOT / "build/extracted" / f"{args.cell}.spice"
    for corner in load_corners():
        values = trip(args.cell, corner, netlist, Path(args.out) / args.cell / corner.name)
        print(f"{args.cell} {corner.name} trip_v = {values['trip_dc']:.4f} "
              f"share = {values['trip_dc'] / corner.vdd:.4f}")


if __name__ == "__main__":
    main()
