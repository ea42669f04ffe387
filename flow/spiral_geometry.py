# ============================================================================
# spiral_geometry.py          klayout -zz -r entry: spiral geometry check
# ============================================================================
# Run as: klayout -zz -r flow/spiral_geometry.py -rd gds=FILE.gds -rd params=FILE.json
#         [-rd centre=x,y] [-rd out=report.txt]
#     or: klayout -zz -r flow/spiral_geometry.py -rd cells="a b" [-rd dir=build/gds]
#         [-rd centre=x,y] [-rd out=report.txt]

import sys
from pathlib import Path

# run from the project's root; KLayout's exit code is 1 only on an exception
sys.path.insert(0, str(Path.cwd()))

from lcosc.spiral.geometry import GeometryError, check_files

settings = globals()


def fail(text):
    print(f"spiral_geometry: {text}")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

if "cells" in settings:
    folder = Path(settings.get("dir") or "build/gds")
    jobs = [(folder / f"{name}.gds", folder / f"{name}.json") for name in settings["cells"].split()]
elif "gds" in settings and "params" in settings:
    jobs = [(Path(settings["gds"]), Path(settings["params"]))]
else:
    fail("give -rd gds=FILE -rd params=FILE, or -rd cells=\"a b\" [-rd dir=DIR]")
if not jobs:
    fail("no cells given")

try:
    centre = tuple(float(part) for part in settings.get("centre", "0,0").split(","))
except ValueError:
    centre = ()
if len(centre) != 2:
    fail(f"centre {settings.get('centre')!r} is not x,y in um")

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

lines = []
passed = True
for gds, params in jobs:
    try:
        line, verdict = check_files(gds, params, centre)
    except GeometryError as error:
        line, verdict = f"{gds.stem}  FAIL: {error}", False
    except Exception as error:
        line, verdict = f"{gds.stem}  FAIL: {type(error).__name__}: {error}", False
    print(line)
    lines.append(line)
    passed = passed and verdict

if settings.get("out"):
    Path(settings["out"]).write_text("\n".join(lines) + "\n")
if not passed:
    sys.exit(1)
