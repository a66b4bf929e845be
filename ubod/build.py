"""Build the views of the ub cells: python3 -m ubod.build gds|lef CELL... """
import argparse
import importlib
import sys
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parent.parent


def schematic(cell):
    return netlist.read(ROOT / "cells" / cell / f"{cell}.cdl", cell)


def gds(cell, out):
    module = importlib.import_module(f"ubod.cells.{cell}")
    drawing = module.build(schematic(cell))
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    parser.add_argument("--lef-dir", type=Path, default=None,
                        help="where LEF files go (default: beside each cell's CDL)")
    args = parser.parse_args(argv)
    for cell in args.cells:
        if args.view == "gds":
            gds(cell, args.out / "gds" / f"{cell}.gds")
        else:
            from . import lef
            folder = args.lef_dir or ROOT / "cells" / cell
            lef.write(cell, args.out / "gds" / f"{cell}.gds", schematic(cell), folder / f"{cell}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
