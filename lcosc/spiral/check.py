# ============================================================================
# check.py                    model L against the filament solve
# ============================================================================

import csv
import itertools
import math
from dataclasses import dataclass

from .model import FREQ, SIZES, ModelError, Spiral, inductance

AGREE = 0.03   # the tiling's band on the tank inductance

# the checked grid: it spans the sizing code's search
GRID_SHAPES  = ("octagon", "square")
GRID_TURNS   = (2, 3, 4)
GRID_WIDTHS  = (6.0, 9.0, 12.0)
GRID_SPACES  = (2.0, 3.0)
GRID_INNER   = (60.0, 100.0, 140.0, 180.0, 220.0, 260.0)
GRID_SCHEMES = ("single", "parallel")

FIELDS  = ("name", "shape", "turns", "width_um", "space_um", "inner_um", "scheme", "device",
           "shield", "split", "l_dc_nh", "l_ac_nh", "seconds")
NUMBERS = ("width_um", "space_um", "inner_um", "l_dc_nh", "l_ac_nh", "seconds")


class CheckError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def grid_name(spiral: Spiral):
    return (f"{spiral.shape[:3]}_{spiral.scheme[0]}{spiral.turns}_w{spiral.width_um:g}"
            f"_s{spiral.space_um:g}_d{spiral.inner_um:g}")


def grid():
    """Every geometry of the grid as (name, spiral), the generator's refusals included."""
    points = []
    for shape, scheme, turns, width, space, inner in itertools.product(
            GRID_SHAPES, GRID_SCHEMES, GRID_TURNS, GRID_WIDTHS, GRID_SPACES, GRID_INNER):
        spiral = Spiral(shape, turns, width, space, inner, scheme)
        points.append((grid_name(spiral), spiral))
    return points


def cells():
    """The signed-off spiral cells, as the solve takes them."""
    return list(SIZES.items())


def outside(spiral: Spiral):
    """Why a spiral lies outside the checked grid; empty inside it."""
    reasons = []
    if spiral.shape not in GRID_SHAPES:
        reasons.append(f"outline {spiral.shape} is not one of {', '.join(GRID_SHAPES)}")
    if spiral.scheme not in GRID_SCHEMES:
        reasons.append(f"scheme {spiral.scheme} is not one of {', '.join(GRID_SCHEMES)}")
    for label, value, values in (("turns", spiral.turns, GRID_TURNS),
                                 ("width", spiral.width_um, GRID_WIDTHS),
                                 ("space", spiral.space_um, GRID_SPACES),
                                 ("inner diameter", spiral.inner_um, GRID_INNER)):
        if not min(values) <= value <= max(values):
            reasons.append(f"{label} {value:g} lies outside {min(values):g} to {max(values):g}")
    return reasons


def require_inside(spiral: Spiral):
    reasons = outside(spiral)
    if reasons:
        raise CheckError(f"{spiral} lies outside the grid on which the model's L was checked "
                         f"against the filament solve: {'; '.join(reasons)}")


# ----------------------------------------------------------------------------
# The solve's table
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    name:    str
    spiral:  Spiral
    split:   str
    l_dc_nh: float
    l_ac_nh: float
    seconds: float


def read_table(path):
    """Points of the solve's CSV; a missing column, an unparsed figure, a repeated name or
    an L that is not positive fails."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = csv.DictReader(lines)
    if rows.fieldnames is None or not set(FIELDS) <= set(rows.fieldnames):
        missing = sorted(set(FIELDS) - set(rows.fieldnames or ()))
        raise CheckError(f"{path}: no column {', '.join(missing)}")
    points, names = [], set()
    for number, row in enumerate(rows, start=2):
        if row["name"] in names:
            raise CheckError(f"{path}:{number}: {row['name']} twice")
        names.add(row["name"])
        try:
            values = {field: float(row[field]) for field in NUMBERS}
            turns = int(row["turns"])
            shield = {"yes": True, "no": False}[row["shield"]]
            spiral = Spiral(row["shape"], turns, values["width_um"], values["space_um"],
                            values["inner_um"], row["scheme"], device=row["device"], shield=shield)
        except (TypeError, ValueError, KeyError, ModelError) as error:
            raise CheckError(f"{path}:{number}: {row['name']} not understood ({error})") from None
        if not all(math.isfinite(values[f]) and values[f] > 0 for f in ("l_dc_nh", "l_ac_nh")):
            raise CheckError(f"{path}:{number}: {row['name']} has an L that is not a positive number")
        points.append(Point(row["name"], spiral, row["split"], values["l_dc_nh"], values["l_ac_nh"],
                            values["seconds"]))
    if not points:
        raise CheckError(f"{path}: no point")
    return points


def write_table(path, rows, header):
    """rows as dicts of FIELDS; the header lines go first, each behind '# '."""
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, FIELDS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def table_row(name, spiral: Spiral, split, l_dc, l_ac, seconds):
    return {"name": name, "shape": spiral.shape, "turns": spiral.turns, "width_um": f"{spiral.width_um:g}",
            "space_um": f"{spiral.space_um:g}", "inner_um": f"{spiral.inner_um:g}", "scheme": spiral.scheme,
            "device": spiral.device, "shield": "yes" if spiral.shield else "no", "split": split,
            "l_dc_nh": f"{l_dc * 1e9:.5f}", "l_ac_nh": f"{l_ac * 1e9:.5f}", "seconds": f"{seconds:.1f}"}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    name:     str
    model_nh: float
    solve_nh: float

    @property
    def error(self):
        return self.model_nh / self.solve_nh - 1


def compare(points, stack, model_l=None):
    """The model's L at 2.44 GHz over the solve's, worst first; equal errors by name."""
    model_l = model_l or (lambda spiral: inductance(spiral, stack, FREQ))
    results = [Result(p.name, model_l(p.spiral) * 1e9, p.l_ac_nh) for p in points]
    return sorted(results, key=lambda r: (-abs(r.error), r.name))


def misses(results, tolerance=AGREE):
    """Results past the tolerance, worst first."""
    return [r for r in results if abs(r.error) > tolerance]
