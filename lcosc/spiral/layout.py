# ============================================================================
# layout.py                   klayout.db drawing of the spiral inductors
# ============================================================================

import math

from .. import kit
from .model import Spiral

# the grid of draw.py, repeated so that the plan imports without klayout; draw() checks it
GRID = 5

# ----------------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------------

TOPVIA2_SIZE     = 900
TOPVIA2_SPACE    = 1060
TOPVIA2_ENC      = 600
TOPMETAL1_MIN    = 1640
TOPMETAL1_SPACE  = 1640
TOPMETAL2_MIN    = 2000
METAL1_MIN       = 160
METAL1_SPACE     = 180

LEAD          = 10000   # leads below the outer turn
IND_MARGIN    = 15000
PIN_HALF      = 1000
RING_GAP      = 5000    # substrate ring outside the IND outline
RING_WIDTH    = 2000
RING_CUT      = 4000    # opening of the ring, so it is no shorted turn
SHIELD_MARGIN = 5000    # shield beyond the outer turn
SHIELD_FRAME  = 3000


class LayoutError(ValueError):
    pass


def nm(um):
    return int(round(um * 1000))


def up(value):
    return GRID * math.ceil(value / GRID - 1e-9)


def near(value):
    return GRID * int(round(value / GRID))


def box_region(x1, y1, x2, y2):
    import klayout.db as db
    return db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# ----------------------------------------------------------------------------
# Outlines
# ----------------------------------------------------------------------------

def octagon_points(apothem, diagonal):
    """Corners of the octagon of sides x, y = +-apothem and x +- y = +-diagonal."""
    a, t = apothem, diagonal - apothem
    return [(a, t), (t, a), (-t, a), (-a, t), (-a, -t), (-t, -a), (t, -a), (a, -t)]


def octagon(apothem, diagonal):
    import klayout.db as db
    return db.Polygon([db.Point(x, y) for x, y in octagon_points(apothem, diagonal)])


def flip(shape, bottom):
    import klayout.db as db
    return shape.transformed(db.Trans(db.Trans.M0, 0, 0)) if bottom else shape


class Plan:
    """Turns, crossings and ports of one symmetric spiral, in nm."""

    def __init__(self, spiral: Spiral):
        self.spiral = spiral
        self.square = spiral.shape == "square"
        self.parallel = spiral.scheme == "parallel"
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
        if self.turns < 2:
            raise LayoutError("layout: a symmetric spiral needs 2 turns or more")

        # diagonal sides rounded outward, so none is narrower or closer than drawn straight
        self.apothem = [outer // 2 - k * self.pitch for k in range(self.turns)]
        self.diagonal = []
        outside = near(self.apothem[0] * math.sqrt(2))
        for k in range(self.turns):
            if self.square:
                self.diagonal.append((2 * self.apothem[k], 2 * (self.apothem[k] - self.width)))
                continue
            inside = outside - up(self.width * math.sqrt(2))
            self.diagonal.append((outside, inside))
            outside = inside - up(self.space * math.sqrt(2))

        # crossing: a 45 degree bar in each metal, ends landed on TopVia2 pads
        step = up((math.sqrt(2) - 1) * self.width)
        self.bar_low = near((-self.pitch - step) / 2)
        self.bar_high = self.bar_low + step
        # each pad clear of the other bar's diagonal edge: the first pad of the upper edge by
        # the drawn space, the second of the lower edge by TopMetal2's least space (TM2.b),
        # which the rounding of bar_low to the grid can otherwise take up to 4 nm from
        self.stub = up(max(self.bar_high + self.width + self.space * math.sqrt(2) + 1,
                           TOPMETAL2_MIN * math.sqrt(2) - self.space - self.bar_low + 1))
        self.reach = self.stub + self.width

        # LA and LB run in TopMetal1 from the inner turn, clear of bottom crossings
        clear = self.reach + TOPMETAL1_SPACE if self.turns > 2 else 0
        self.port = up(max(self.width / 2 + 2 * PIN_HALF, clear))

        # the shunts stop one TopMetal1 space short of crossings and leads, on straight sides
        margin = TOPMETAL1_SPACE if self.parallel else 0
        inner = self.turns - 1
        if self.port + self.width + margin > self.straight(inner, inside=True):
            raise LayoutError("layout: inner diameter too small for the port leads")
        for k in range(self.turns - 1):
            if self.reach + margin > self.straight(k + 1, inside=True):
                raise LayoutError("layout: inner diameter too small for the crossings")

    def straight(self, turn, inside=False):
        """Half length of a straight side of a turn."""
        if inside:
            return self.diagonal[turn][1] - (self.apothem[turn] - self.width)
        return self.diagonal[turn][0] - self.apothem[turn]

    def turn(self, k):
        import klayout.db as db
        a, w = self.apothem[k], self.width
        if self.square:
            return box_region(-a, -a, a, a) - box_region(-a + w, -a + w, a - w, a - w)
        outside = db.Region(octagon(a, self.diagonal[k][0]))
        inside = db.Region(octagon(a - w, self.diagonal[k][1]))
        return outside - inside

    def crossing_side(self, k):
        return k % 2 == 1

    def crossing_outline(self, k):
        """Crossing of turns k and k+1 as drawn on the top side, before the flip.

        Returns the TopMetal2 bar's corners (its mirror in x is the TopMetal1 bar), the two
        via pads as (x1, y1, x2, y2) and whether the crossing is flipped to the bottom."""
        top, w, p = self.apothem[k], self.width, self.pitch
        low, high, stub, reach = self.bar_low, self.bar_high, self.stub, self.reach
        upper = [(-reach, top), (high, top), (high + p, top - p), (reach, top - p),
                 (reach, top - p - w), (low + p, top - p - w), (low, top - w), (-reach, top - w)]
        pads = [(stub, top - w, reach, top), (-reach, top - p - w, -stub, top - p)]
        return upper, pads, self.crossing_side(k)

    def crossing(self, k):
        """TopMetal2, TopMetal1 and via pads of the crossing of turns k and k+1."""
        import klayout.db as db
        top, w, p, reach = self.apothem[k], self.width, self.pitch, self.reach
        upper, pads, bottom = self.crossing_outline(k)
        cut = db.Box(-reach, top - p - w, reach, top)
        bar2 = db.Polygon([db.Point(x, y) for x, y in upper])
        bar1 = db.Polygon([db.Point(-x, y) for x, y in upper])
        pads = [db.Box(*pad) for pad in pads]
        keep = db.Box(-reach - TOPMETAL1_SPACE, top - p - w, reach + TOPMETAL1_SPACE, top)
        return (flip(cut, bottom), flip(bar2, bottom), flip(bar1, bottom),
                [flip(pad, bottom) for pad in pads], flip(keep, bottom))

    def gap(self):
        """y range of the opening in the inner turn where LA and LB leave."""
        inner, w = self.turns - 1, self.width
        if self.turns % 2:
            return self.apothem[inner] - w, self.apothem[inner]
        return -self.apothem[inner], -self.apothem[inner] + w

    def leads(self, tapped):
        """Port leads to their pins as (x1, y1, x2, y2): LC in TopMetal2, LA and LB in TopMetal1."""
        w, outer = self.width, self.apothem[0]
        floor = self.floor()
        gap_high = self.gap()[1]
        half = near(w / 2)
        leads = {}
        if tapped:
            leads["LC"] = (-half, floor - PIN_HALF, w - half, -outer + w)
        for port, sign in (("LA", -1), ("LB", 1)):
            x1, x2 = sorted((sign * self.port, sign * (self.port + w)))
            leads[port] = (x1, floor - PIN_HALF, x2, gap_high)
        return leads

    def floor(self):
        """y of the pins' centres, below the outer turn."""
        return -self.apothem[0] - LEAD

    def sides(self, k):
        """Straight parts of turn k as boxes, for the via arrays."""
        import klayout.db as db
        a, w, s = self.apothem[k], self.width, self.straight(k, inside=True)
        return [db.Box(-a, -s, -a + w, s), db.Box(a - w, -s, a, s),
                db.Box(-s, a - w, s, a), db.Box(-s, -a, s, -a + w)]


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def via_fill(region):
    """TopVia2 cuts centred in each box of the region, where one fits."""
    import klayout.db as db
    from ..draw import cut_array
    cuts = []
    for polygon in region.merged().each():
        if polygon.is_box():
            b = polygon.bbox()
            cuts += [db.Box(*cut) for cut in cut_array(b.left, b.bottom, b.right, b.top, TOPVIA2_SIZE,
                                                       TOPVIA2_SPACE, TOPVIA2_ENC)]
    return cuts


def shunts(plan, metal2, keep_out, pads):
    """TopMetal1 under each turn, broken at crossings and leads, with its vias."""
    import klayout.db as db
    metal1 = db.Region()
    for k in range(plan.turns):
        metal1 += plan.turn(k)
    metal1 = (metal1 - keep_out).merged()

    # straight parts only: a box is what a via array fills
    straight = db.Region()
    for k in range(plan.turns):
        for side in plan.sides(k):
            straight.insert(side)
    landings = db.Region()
    for pad in pads:
        landings.insert(pad)
    cuts = via_fill((metal1 & metal2 & straight) - landings)
    vias = db.Region()
    for cut in cuts:
        vias.insert(cut)

    # a piece with no via is no branch
    metal1 = metal1.interacting(vias)
    narrow = metal1.width_check(TOPMETAL1_MIN)
    if not narrow.is_empty():
        raise LayoutError(f"layout: a shunt is narrower than {TOPMETAL1_MIN} nm near "
                          f"{narrow.bbox()}")
    return metal1, cuts


def shield(plan, pitch, slot):
    """Patterned Metal1 shield: four combs of strips normal to the turns, open frame."""
    half = plan.apothem[0] + SHIELD_MARGIN
    strip = pitch - slot
    inner = half - SHIELD_FRAME
    metal = box_region(-half, -half, half, half) - box_region(-inner, -inner, inner, inner)

    # strip j is centred on j pitch; the sectors keep a slot from the diagonals
    reach = inner // pitch + 1
    for j in range(-reach, reach + 1):
        y1, y2 = j * pitch - strip // 2, j * pitch + strip // 2
        end = max(abs(y1), abs(y2)) + slot
        if y1 < -inner or y2 > inner or inner - end < 2 * strip:
            continue
        for sign in (-1, 1):
            metal += box_region(sign * inner, y1, sign * end, y2)
            metal += box_region(y1, sign * inner, y2, sign * end)

    # the frame opens in the slot right of the bottom middle strip
    metal -= box_region(pitch // 2 - slot // 2, -half, pitch // 2 + slot // 2, -inner)
    return metal.merged(), half


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(layout, spiral: Spiral, name):
    """Symmetric spiral, inductor3 or inductor2, read by the kit's LVS deck."""
    import klayout.db as db
    from .. import draw as drawing
    if drawing.GRID != GRID:
        raise LayoutError(f"layout: grid {GRID} nm differs from draw.py's {drawing.GRID} nm")
    plan = Plan(spiral)
    cell = layout.create_cell(name)
    canvas = drawing.Canvas(layout, cell)
    w, outer = plan.width, plan.apothem[0]
    inner = plan.turns - 1
    tapped = spiral.device == "inductor3"

    # turns and crossings
    metal2 = db.Region()
    metal1 = db.Region()
    keep_out = db.Region()
    pads = []
    for k in range(plan.turns):
        metal2 += plan.turn(k)
    cuts = db.Region()
    bars = db.Region()
    for k in range(plan.turns - 1):
        cut, bar2, bar1, landing, keep = plan.crossing(k)
        cuts.insert(cut)
        bars.insert(bar2)
        metal1.insert(bar1)
        keep_out.insert(keep)
        for pad in landing:
            bars.insert(pad)
        pads += landing
    metal2 = (metal2 - cuts) + bars

    # ports: LA and LB in TopMetal1 from the gap in the inner turn, LC from the outer one
    floor = plan.floor()
    gap_low, gap_high = plan.gap()
    opening = db.Box(-plan.port, gap_low, plan.port, gap_high)
    metal2 -= db.Region(opening)
    keep_out.insert(opening)
    leads = {port: db.Box(*box) for port, box in plan.leads(tapped).items()}
    if tapped:
        metal2.insert(leads["LC"])
    # the leads pass under every bottom side, and land on the inner turn only
    bottom_top = -plan.apothem[inner] + (w if plan.turns % 2 else -plan.space)
    for port in ("LA", "LB"):
        x1, x2 = leads[port].left, leads[port].right
        metal1.insert(leads[port])
        pads.append(db.Box(x1, gap_low, x2, gap_high))
        keep_out.insert(db.Box(x1 - TOPMETAL1_SPACE, floor - PIN_HALF,
                               x2 + TOPMETAL1_SPACE, bottom_top + TOPMETAL1_SPACE))

    # parallel branch: TopMetal1 under TopMetal2 of the same outline
    if plan.parallel:
        shunt, shunt_cuts = shunts(plan, metal2.merged(), keep_out, pads)
        metal1 += shunt
    else:
        shunt_cuts = []

    for spec, region in ((kit.TOPMETAL2, metal2), (kit.TOPMETAL1, metal1)):
        cell.shapes(layout.layer(*spec)).insert(region.merged())
    for pad in pads:
        canvas.cuts(kit.TOPVIA2, pad.left, pad.bottom, pad.right, pad.top,
                    TOPVIA2_SIZE, TOPVIA2_SPACE, TOPVIA2_ENC)
    for cut in shunt_cuts:
        canvas.box(kit.TOPVIA2, cut.left, cut.bottom, cut.right, cut.top)

    # recognition: outline, port pins and texts
    span = outer + IND_MARGIN
    canvas.box(kit.IND, -span, floor, span, span)
    canvas.text(kit.TEXT, spiral.device, 0, 0)
    for port, lead in leads.items():
        centre = lead.center().x
        canvas.box(kit.IND_PIN, lead.left, floor - PIN_HALF, lead.right, floor + PIN_HALF)
        canvas.text(kit.IND_TXT, port, centre, floor + PIN_HALF // 2)
        label = kit.TOPMETAL2_TXT if port == "LC" else kit.TOPMETAL1_TXT
        canvas.text(label, port, centre, floor - PIN_HALF // 2)

    # substrate ring for B
    edge = span + RING_GAP + RING_WIDTH
    ring_bottom = floor - RING_GAP - RING_WIDTH
    # opened so that it is no shorted turn
    canvas.ptap_ring(-edge, ring_bottom, edge, edge, RING_WIDTH, RING_CUT)
    canvas.text(kit.METAL1_TXT, "B", -edge + RING_WIDTH // 2, edge - RING_WIDTH // 2)

    # shield tied to the ring by one strap at the top
    if spiral.shield:
        pitch, slot = nm(spiral.shield_pitch_um), nm(spiral.shield_slot_um)
        if pitch % (2 * GRID) or slot % (2 * GRID):
            raise LayoutError("layout: shield pitch and slot must be whole numbers of 10 nm")
        if pitch - slot < 2 * METAL1_MIN or slot < METAL1_SPACE:
            raise LayoutError("layout: shield strips or slots below the Metal1 rules")
        metal, top = shield(plan, pitch, slot)
        strap = pitch - slot
        metal += box_region(-strap // 2, top - SHIELD_FRAME, strap // 2, edge - RING_WIDTH)
        cell.shapes(layout.layer(*kit.METAL1)).insert(metal.merged())
    return cell
