# ============================================================================
# netlist.py                  writes the SPICE schematics of the cells
# ============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lcosc.primitives import SIZES
from lcosc.primitives.netlist import spice


def main():
    parser = argparse.ArgumentParser(description="write netlist/CELL.spice")
    parser.add_argument("--out", default="netlist")
    parser.add_argument("cells", nargs="*", default=list(SIZES))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in SIZES:
            sys.exit(f"netlist: no cell named {name!r}")
        (out / f"{name}.spice").write_text(spice(SIZES[name]))
        print(f"netlist: {out / name}.spice")


if __name__ == "__main__":
    main()
