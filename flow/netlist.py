# ============================================================================
# netlist.py                  writes the SPICE schematics of the cells
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lcosc.primitives import SIZES
from lcosc.primitives.netlist import spice
from lcosc.spiral import model as spiral_model
from lcosc.spiral import netlist as spiral_netlist


def main():
    parser = argparse.ArgumentParser(description="write netlist/CELL.spice")
    parser.add_argument("--out", default="netlist")
    parser.add_argument("--extracted", metavar="DIR",
                        help="also write the extracted netlists of the spirals to DIR")
    parser.add_argument("cells", nargs="*", default=list(SIZES) + list(spiral_model.SIZES))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for name in args.cells:
        if name in SIZES:
            (out / f"{name}.spice").write_text(spice(SIZES[name]))
        elif name in spiral_model.SIZES:
            (out / f"{name}.spice").write_text(spiral_netlist.schematic(name, spiral_model.SIZES[name]))
        else:
            sys.exit(f"netlist: no cell named {name!r}")
        print(f"netlist: {out / name}.spice")

    # one model of the kit devices serves every spiral cell
    spirals = [name for name in args.cells if name in spiral_model.SIZES]
    if spirals:
        (out / "inductors.spice").write_text(spiral_netlist.library(spiral_model.read_stack()))
        print(f"netlist: {out / 'inductors.spice'}")

    # extraction output stays out of the repository
    if args.extracted:
        folder = Path(args.extracted)
        folder.mkdir(parents=True, exist_ok=True)
        stack = spiral_model.read_stack()
        for name in spirals:
            text = spiral_netlist.extracted(name, spiral_model.SIZES[name], stack)
            (folder / f"{name}.spice").write_text(text)
            print(f"netlist: {folder / name}.spice (extracted)")


if __name__ == "__main__":
    main()
