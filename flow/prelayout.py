# ============================================================================
# prelayout.py                writes the VCO's pre-layout view
# ============================================================================
# Run as: python flow/prelayout.py [--schematic netlist/vco.spice]
#             --extracted DIR --out build/prelayout/vco.spice
# DIR holds CELL.spice for each primitive of the VCO, as `signoff run
# signoff/primitives.toml` leaves them in build/signoff/primitives/netlists,
# or as `signoff extract signoff/primitives.toml CELL ...` writes them to
# build/extracted (the tail_half fault's build, whose patched mirror must reach
# the view). Fails on a missing or garbled netlist.

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lcosc.vco import netlist as vco_netlist
from lcosc.vco.prelayout import ViewError, view


def main():
    parser = argparse.ArgumentParser(description="write the VCO's pre-layout view")
    parser.add_argument("--schematic", default="netlist/vco.spice")
    parser.add_argument("--extracted", metavar="DIR")
    parser.add_argument("--out")
    parser.add_argument("--cells", action="store_true",
                        help="print the primitive cells of the VCO and stop")
    args = parser.parse_args()

    cells = [p.name for p in vco_netlist.parts(vco_netlist.current())]
    if args.cells:
        print(*cells)
        return 0
    if not args.extracted or not args.out:
        parser.error("--extracted and --out are needed to write the view")
    extracted = {}
    for cell in cells:
        path = Path(args.extracted) / f"{cell}.spice"
        if not path.is_file():
            print(f"prelayout: no extracted netlist {path}", file=sys.stderr)
            return 1
        extracted[cell] = path.read_text()
    try:
        text = view(Path(args.schematic).read_text(), extracted, cells,
                    note=f"from {args.extracted}")
    except (OSError, ViewError) as error:
        print(f"prelayout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"prelayout: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
