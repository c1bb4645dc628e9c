"""python -m agdomi.layout STICK.py [--mag FILE] [--gds FILE]"""
import argparse
import importlib.util
import sys
from pathlib import Path

from agdomi.layout.compiler import compile_stick
from agdomi.layout.gds import write_gds
from agdomi.layout.magic import write_mag


def load_stick(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no stick diagram {path}")
    spec = importlib.util.spec_from_file_location(f"stick_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "STICK"):
        raise ValueError(f"{path} defines no STICK")
    return module.STICK


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m agdomi.layout")
    parser.add_argument("stick")
    parser.add_argument("--mag")
    parser.add_argument("--gds")
    args = parser.parse_args(argv)
    layout = compile_stick(load_stick(args.stick))
    if args.mag:
        Path(args.mag).parent.mkdir(parents=True, exist_ok=True)
        write_mag(layout, args.mag, Path(args.stick).as_posix())
    if args.gds:
        Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        write_gds(layout, args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
