# ============================================================================
# spiral_layout.py            klayout -zz -r entry: writes the spirals' GDS
# ============================================================================
# Run as: klayout -zz -r flow/spiral_layout.py -rd out=build/gds [-rd cells="a b"]

import sys
from pathlib import Path

import klayout.db as db

# run from the project's root; KLayout's exit code is 1 only on an exception
sys.path.insert(0, str(Path.cwd()))

from lcosc.spiral.layout import inductor3
from lcosc.spiral.model import Spiral

# ----------------------------------------------------------------------------
# Named sizes
# ----------------------------------------------------------------------------

SIZES = {
    "spiral_n2": Spiral("octagon", 2, 8.0, 2.5, 120.0, "single"),
    "spiral_n3": Spiral("octagon", 3, 8.0, 2.5, 130.0, "single"),
    "spiral_n4": Spiral("octagon", 4, 6.0, 2.5, 140.0, "single"),
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

out = Path(globals().get("out", "build/gds"))
names = globals().get("cells", "").split() or list(SIZES)
out.mkdir(parents=True, exist_ok=True)

for name in names:
    if name not in SIZES:
        raise RuntimeError(f"spiral_layout: no spiral named {name!r}")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = inductor3(layout, SIZES[name], name)
    layout.write(str(out / f"{name}.gds"))
    print(f"spiral_layout: {out / name}.gds  {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
