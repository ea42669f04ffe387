# ============================================================================
# layout.py                   klayout.db drawing of the spiral inductors
# ============================================================================

import math

import klayout.db as db

from .. import kit
from ..draw import GRID, Canvas
from .model import Spiral

# ----------------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------------

TOPVIA2_SIZE     = 900
TOPVIA2_SPACE    = 1060
TOPVIA2_ENC      = 600
TOPMETAL1_SPACE  = 1640
TOPMETAL2_MIN    = 2000

LEAD        = 10000   # leads below the outer turn
IND_MARGIN  = 15000
PIN_HALF    = 1000
RING_GAP    = 5000    # substrate ring outside the IND outline
RING_WIDTH  = 2000


class LayoutError(ValueError):
    pass


def nm(um):
    return int(round(um * 1000))


def up(value):
    return GRID * math.ceil(value / GRID - 1e-9)


def near(value):
    return GRID * int(round(value / GRID))


# ----------------------------------------------------------------------------
# Outlines
# ----------------------------------------------------------------------------

def octagon(apothem, diagonal):
    """Octagon of sides x, y = +-apothem and x +- y = +-diagonal."""
    a, t = apothem, diagonal - apothem
    points = [(a, t), (t, a), (-t, a), (-a, t), (-a, -t), (-t, -a), (t, -a), (a, -t)]
    return db.Polygon([db.Point(x, y) for x, y in points])


def flip(shape, bottom):
    return shape.transformed(db.Trans(db.Trans.M0, 0, 0)) if bottom else shape


class Plan:
    """Turns, crossings and ports of one symmetric spiral, in nm."""

    def __init__(self, spiral: Spiral):
        if spiral.shape != "octagon" or spiral.scheme != "single":
            raise LayoutError("layout: only the single octagon inductor3 is drawn")
        self.turns = spiral.turns
        self.width = nm(spiral.width_um)
        self.space = nm(spiral.space_um)
        self.pitch = self.width + self.space
        outer = nm(spiral.outer_um)
        for value in (self.width, self.space):
            if value % GRID:
                raise LayoutError(f"layout: {value} nm is off the {GRID} nm grid")
        if outer % (2 * GRID):
            raise LayoutError(f"layout: outer size {outer} nm is not a whole number of 10 nm")
        if min(self.width, self.space) < TOPMETAL2_MIN:
            raise LayoutError("layout: width and space must be 2 um or more (TM2.a, TM2.b)")

        # diagonal sides rounded outward, so none is narrower or closer than drawn straight
        self.apothem = [outer // 2 - k * self.pitch for k in range(self.turns)]
        self.diagonal = []
        outside = near(self.apothem[0] * math.sqrt(2))
        for _ in range(self.turns):
            inside = outside - up(self.width * math.sqrt(2))
            self.diagonal.append((outside, inside))
            outside = inside - up(self.space * math.sqrt(2))

        # crossing: a 45 degree bar in each metal, ends landed on TopVia2 pads
        step = up((math.sqrt(2) - 1) * self.width)
        self.bar_low = near((-self.pitch - step) / 2)
        self.bar_high = self.bar_low + step
        self.stub = up(self.bar_high + self.width + self.space * math.sqrt(2) + 1)
        self.reach = self.stub + self.width

        # LA and LB run in TopMetal1 from the inner turn, clear of bottom crossings
        clear = self.reach + TOPMETAL1_SPACE if self.turns > 2 else 0
        self.port = up(max(self.width / 2 + 2 * PIN_HALF, clear))

        inner = self.turns - 1
        if self.port + self.width > self.straight(inner, inside=True):
            raise LayoutError("layout: inner diameter too small for the port leads")
        for k in range(self.turns - 1):
            if self.reach > self.straight(k + 1, inside=True):
                raise LayoutError("layout: inner diameter too small for the crossings")

    def straight(self, turn, inside=False):
        """Half length of a straight side of a turn."""
        if inside:
            return self.diagonal[turn][1] - (self.apothem[turn] - self.width)
        return self.diagonal[turn][0] - self.apothem[turn]

    def turn(self, k):
        outside = db.Region(octagon(self.apothem[k], self.diagonal[k][0]))
        inside = db.Region(octagon(self.apothem[k] - self.width, self.diagonal[k][1]))
        return outside - inside

    def crossing(self, k):
        """TopMetal2, TopMetal1 and via pads of the crossing of turns k and k+1."""
        top, w, p = self.apothem[k], self.width, self.pitch
        low, high, stub, reach = self.bar_low, self.bar_high, self.stub, self.reach
        bottom = k % 2 == 1
        cut = db.Box(-reach, top - p - w, reach, top)
        upper = [(-reach, top), (high, top), (high + p, top - p), (reach, top - p),
                 (reach, top - p - w), (low + p, top - p - w), (low, top - w), (-reach, top - w)]
        bar2 = db.Polygon([db.Point(x, y) for x, y in upper])
        bar1 = db.Polygon([db.Point(-x, y) for x, y in upper])
        pads = [db.Box(stub, top - w, reach, top), db.Box(-reach, top - p - w, -stub, top - p)]
        return (flip(cut, bottom), flip(bar2, bottom), flip(bar1, bottom),
                [flip(pad, bottom) for pad in pads])


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def inductor3(layout, spiral: Spiral, name):
    """Symmetric octagonal spiral with centre tap, read by the kit's LVS deck."""
    plan = Plan(spiral)
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    w, outer = plan.width, plan.apothem[0]
    inner = plan.turns - 1

    # turns and crossings
    metal2 = db.Region()
    metal1 = db.Region()
    pads = []
    for k in range(plan.turns):
        metal2 += plan.turn(k)
    cuts = db.Region()
    bars = db.Region()
    for k in range(plan.turns - 1):
        cut, bar2, bar1, landing = plan.crossing(k)
        cuts.insert(cut)
        bars.insert(bar2)
        metal1.insert(bar1)
        for pad in landing:
            bars.insert(pad)
        pads += landing
    metal2 = (metal2 - cuts) + bars

    # ports: LA and LB in TopMetal1 from the gap in the inner turn, LC from the outer one
    floor = -outer - LEAD
    if plan.turns % 2:
        # odd turns open the inner turn at the top; its leads cross the hole
        gap_low, gap_high = plan.apothem[inner] - w, plan.apothem[inner]
    else:
        gap_low, gap_high = -plan.apothem[inner], -plan.apothem[inner] + w
    metal2 -= db.Region(db.Box(-plan.port, gap_low, plan.port, gap_high))
    half = near(w / 2)
    leads = {"LC": db.Box(-half, floor - PIN_HALF, w - half, -outer + w)}
    for port, sign in (("LA", -1), ("LB", 1)):
        x1, x2 = sorted((sign * plan.port, sign * (plan.port + w)))
        leads[port] = db.Box(x1, floor - PIN_HALF, x2, gap_high)
        metal1.insert(leads[port])
        pads.append(db.Box(x1, gap_low, x2, gap_high))
    metal2.insert(leads["LC"])

    for spec, region in ((kit.TOPMETAL2, metal2), (kit.TOPMETAL1, metal1)):
        cell.shapes(layout.layer(*spec)).insert(region.merged())
    for pad in pads:
        canvas.cuts(kit.TOPVIA2, pad.left, pad.bottom, pad.right, pad.top,
                    TOPVIA2_SIZE, TOPVIA2_SPACE, TOPVIA2_ENC)

    # recognition: outline, port pins and texts
    span = outer + IND_MARGIN
    canvas.box(kit.IND, -span, floor, span, span)
    canvas.text(kit.TEXT, "inductor3", 0, 0)
    for port, lead in leads.items():
        centre = lead.center().x
        canvas.box(kit.IND_PIN, lead.left, floor - PIN_HALF, lead.right, floor + PIN_HALF)
        canvas.text(kit.IND_TXT, port, centre, floor + PIN_HALF // 2)
        label = kit.TOPMETAL2_TXT if port == "LC" else kit.TOPMETAL1_TXT
        canvas.text(label, port, centre, floor - PIN_HALF // 2)

    # substrate ring for B
    edge = span + RING_GAP + RING_WIDTH
    canvas.ptap_ring(-edge, floor - RING_GAP - RING_WIDTH, edge, edge, RING_WIDTH)
    canvas.text(kit.METAL1_TXT, "B", -edge + RING_WIDTH // 2, 0)
    return cell
