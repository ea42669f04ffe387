# ============================================================================
# layout.py                   klayout -zz -r entry: writes the cells' GDS
# ============================================================================
# Run as: klayout -zz -r flow/layout.py -rd out=build/gds [-rd cells="a b"]

import sys
from pathlib import Path

import klayout.db as db

# run from the project's root; KLayout's exit code is 1 only on an exception
sys.path.insert(0, str(Path.cwd()))

from lcosc.primitives import SIZES
from lcosc.primitives.layout import draw
from lcosc.spiral import model as spiral_model
from lcosc.spiral.layout import inductor3

out = Path(globals().get("out", "build/gds"))
names = globals().get("cells", "").split() or list(SIZES)
out.mkdir(parents=True, exist_ok=True)

for name in names:
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if name in SIZES:
        top = draw(layout, SIZES[name])
    elif name in spiral_model.SIZES:
        top = inductor3(layout, spiral_model.SIZES[name], name)
    else:
        raise RuntimeError(f"layout: no cell named {name!r}")
    layout.write(str(out / f"{name}.gds"))
    print(f"layout: {out / name}.gds  {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
