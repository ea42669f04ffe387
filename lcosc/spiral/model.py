# ============================================================================
# model.py                    closed-form model of the spiral inductors
# ============================================================================

import functools
import math
import re
from dataclasses import dataclass

from .. import kit

MU0      = 4e-7 * math.pi
EPS0     = 8.854e-12
TNOM     = 27.0
# bulk aluminium; the kit's files give no temperature coefficient for the metals
TCR_AL   = 3.9e-3

# substrate per unit area under the trace (Yue and Wong's lumped model)
SUB_C_F_PER_M2 = 1e-3 * 1e-15 / 1e-12
SUB_G_S_PER_M2 = 1e-7 / 1e-12

# current-sheet coefficients c1..c4 and modified Wheeler K1, K2 (Mohan et al.)
SHEET   = {"square": (1.27, 2.07, 0.18, 0.13), "octagon": (1.07, 2.29, 0.00, 0.19)}
WHEELER = {"square": (2.34, 2.75), "octagon": (2.25, 3.55)}
PERIMETER = {"square": 4.0, "octagon": 8 * math.tan(math.pi / 8)}
SIDES     = {"square": 4, "octagon": 8}
FREQ      = 2.44e9
GMD_BAR   = 0.2235   # geometric mean distance of a rectangle over its width plus thickness (Grover)

# The current sheet lies above Greenhouse's sum over closed concentric turns of thin metal
# by 1.1 % to 1.6 % (octagon) and 0.2 % to 1.0 % (square) on the model's check grid;
# the model takes it off.
SHEET_BIAS = {"square": 0.005, "octagon": 0.014}
# share of L that crowding takes, A u / (B + u), u = (f / f_crit)^2
ROLLOFF_GAIN = 0.0315
ROLLOFF_KNEE = 25.0


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Metal stack of the kit
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Metal:
    name:      str
    rsh:       float   # ohm/sq at 27 C
    thickness: float   # m
    height:    float   # bottom above the substrate, m
    er:        float   # relative permittivity below it


def read_stack(path=None):
    """Metals of the kit's ITF file, with their height over the substrate."""
    path = path or kit.kit_root() / "libs.tech/parasitics/itf/sg13g2_typ.itf"
    entries = []
    for line in open(path, encoding="latin-1"):
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", line)
        if match:
            fields = dict(re.findall(r"(\w+)\s*=\s*([-+.\w]+)", match.group(3)))
            entries.append((match.group(1), match.group(2), fields))
    metals = {}
    for index, (kind, name, fields) in enumerate(entries):
        if kind != "CONDUCTOR" or "RPSQ" not in fields:
            continue
        below = [f for k, n, f in entries[index + 1:] if k == "DIELECTRIC" and n != "Trench"]
        try:
            height = sum(float(f["THICKNESS"]) for f in below) * 1e-6
            er = float(below[0]["ER"]) if below else 1.0
            metals[name] = Metal(name, float(fields["RPSQ"]), float(fields["THICKNESS"]) * 1e-6,
                                 height, er)
        except (KeyError, ValueError) as error:
            raise ModelError(f"{path}: {name} not understood ({error})") from None
    for needed in ("TopMetal1", "TopMetal2"):
        if needed not in metals:
            raise ModelError(f"{path}: no CONDUCTOR {needed}")
    return metals


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spiral:
    shape:    str      # square or octagon
    turns:    int
    width_um: float
    space_um: float
    inner_um: float    # inner diameter, side to side
    scheme:   str      # single (TopMetal2) or parallel (TopMetal2 over TopMetal1)
    device:   str   = "inductor3"   # inductor3 (centre tap) or inductor2 (two-port)
    shield:   bool  = False         # patterned Metal1 ground shield
    shield_pitch_um: float = 4.0    # strip pitch of the shield
    shield_slot_um:  float = 1.0    # slot between its strips

    def __post_init__(self):
        if self.shape not in SHEET:
            raise ModelError(f"shape {self.shape!r} is not square or octagon")
        if self.scheme not in ("single", "parallel"):
            raise ModelError(f"scheme {self.scheme!r} is not single or parallel")
        if self.device not in ("inductor2", "inductor3"):
            raise ModelError(f"device {self.device!r} is not inductor2 or inductor3")
        if not isinstance(self.turns, int) or self.turns < 1:
            raise ModelError(f"turns must be a whole number of at least 1, got {self.turns!r}")
        if min(self.width_um, self.space_um, self.inner_um) <= 0:
            raise ModelError("width, space and inner diameter must be positive")
        if not 0 < self.shield_slot_um < self.shield_pitch_um:
            raise ModelError("the shield slot must be positive and narrower than its pitch")

    @property
    def outer_um(self):
        return self.inner_um + 2 * self.turns * self.width_um + 2 * (self.turns - 1) * self.space_um

    @property
    def mean_um(self):
        return (self.outer_um + self.inner_um) / 2

    @property
    def fill(self):
        return (self.outer_um - self.inner_um) / (self.outer_um + self.inner_um)

    @property
    def length_um(self):
        """Centre-line length: one mean perimeter a turn."""
        return self.turns * PERIMETER[self.shape] * self.mean_um


# ----------------------------------------------------------------------------
# Inductance
# ----------------------------------------------------------------------------

def inductance_sheet(s: Spiral):
    c1, c2, c3, c4 = SHEET[s.shape]
    rho = s.fill
    return MU0 * s.turns ** 2 * s.mean_um * 1e-6 * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)


def thickness_term(s: Spiral, thickness_um):
    """Change of L from thin sides to bars of the drawn thickness.

    Grover's bar (Inductance Calculations, chapter on straight conductors) gives a side
    of length l, width w and thickness t the partial self inductance
    mu0 l / (2 pi) (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l). Each side's change from
    t = 0 to the drawn t, summed over the winding, is added to the current-sheet L; the
    mutual terms between turns move far less with t and are left as the sheet gives them."""
    if thickness_um < 0:
        raise ModelError(f"metal thickness {thickness_um} um is negative")
    w, t = s.width_um, thickness_um
    sides = SIDES[s.shape] * s.turns
    return MU0 / (2 * math.pi) * 1e-6 * (s.length_um * math.log(w / (w + t)) + sides * GMD_BAR * t)


def shunt_inductance(s: Spiral, stack, freq=FREQ):
    """Change of L from the TopMetal1 shunt of a parallel spiral, H, as (own, mutual).

    own: along each shunt stretch the two metals carry the current as two coupled
    branches tied at the drawn via joins (ladder() of the Rs), and the imaginary part of
    the stretch's drop, less that of TopMetal2 alone, is the change of the partial self
    inductance of the composite section. At DC the split follows the sheet resistances,
    and at the frequency the branches' reactances as well. mutual: where two turns both
    carry the shunt, each metal of one turn sees the other metal of the next at
    sqrt(d^2 + dz^2) instead of d, so the pair's mutual per unit length falls by
    mu0 / (2 pi) Re(c1 conj c2) ln(1 + dz^2 / d^2), with c1 and c2 the two metals' shares
    of the current and d the turns' distance across; the shunted length of the inner turn
    of the pair is the overlap. 0 Hz is taken at 1 kHz, where the split is the DC one."""
    if s.scheme != "parallel":
        return 0.0, 0.0
    if freq < 0:
        raise ModelError(f"frequency {freq} Hz is negative")
    freq = max(freq, 1e3)
    omega = 2 * math.pi * freq
    top2, top1 = stack["TopMetal2"], stack["TopMetal1"]
    r2 = sheet(top2, freq) / s.width_um
    r1 = sheet(top1, freq) / s.width_um
    x1, x2 = stacked_reactance(s, stack, freq)
    a1, a2 = complex(r1, x1), complex(r2, x2)

    # own: the stretches as drawn, or TopMetal1 under the whole winding
    joints = joints_of(s)
    if joints:
        stretches = shunt_stretches(s)
        shunted = sum(stretch.positions[-1] for stretch in stretches)
        drop = sum(ladder(a1, a2, stretch.positions, [TOPVIA2_OHM / c for c in stretch.cuts],
                          stretch.lead_at) for stretch in stretches)
        own = (drop.imag - x2 * shunted) / omega
        winding = s.length_um - joints.replaced
    else:
        shunted = winding = s.length_um
        own = shunted * ((a1 * a2 / (a1 + a2)).imag - x2) / omega

    # mutual: each pair of turns over the inner turn's shunted length
    c1, c2 = a2 / (a1 + a2), a1 / (a1 + a2)
    dz = (top2.height + top2.thickness / 2 - top1.height - top1.thickness / 2) * 1e6
    pitch = s.width_um + s.space_um
    share = shunted / winding
    total = 0.0
    for outer in range(s.turns):
        for inner in range(outer + 1, s.turns):
            perimeter = PERIMETER[s.shape] * (s.outer_um - 2 * inner * pitch - s.width_um)
            distance = (inner - outer) * pitch
            total += share * perimeter * math.log1p((dz / distance) ** 2)
    mutual = -2 * MU0 / (2 * math.pi) * 1e-6 * (c1 * c2.conjugate()).real * total
    return own, mutual


def crowding_fcrit(s: Spiral, rsh):
    """Kuhn and Ibrahim's critical frequency of the winding, rsh its sheet resistance."""
    if rsh <= 0:
        raise ModelError(f"sheet resistance {rsh} is not positive")
    w, pitch = s.width_um * 1e-6, (s.width_um + s.space_um) * 1e-6
    return CROWDING_FCRIT / (2 * math.pi * MU0) * pitch * rsh / w ** 2


def winding_sheet(s: Spiral, stack, temp=TNOM):
    """DC sheet resistance of the winding: TopMetal2, or both metals side by side."""
    top2 = sheet(stack["TopMetal2"], 0.0, temp)
    if s.scheme != "parallel":
        return top2
    return 1 / (1 / top2 + 1 / sheet(stack["TopMetal1"], 0.0, temp))


def crowding_drop(s: Spiral, stack, freq=FREQ):
    """Share of L that current crowding takes at the frequency, A u / (B + u) with
    u = (f / f_crit)^2. The crowded current moves toward the trace edges, which lowers each
    trace's own inductance toward a limit; A and B are set from the project's filament
    solve of the 2- and 4-turn points of the check grid (u from 5 to 88), single and parallel."""
    if freq <= 0:
        return 0.0
    u = (freq / crowding_fcrit(s, winding_sheet(s, stack))) ** 2
    return ROLLOFF_GAIN * u / (ROLLOFF_KNEE + u)


def inductance(s: Spiral, stack, freq=FREQ):
    """The model's L at the frequency: the current-sheet expression less its bias, the
    thickness of TopMetal2 and, in a parallel spiral, the TopMetal1 shunt's share of the
    current, all lowered by the crowding of the current at the frequency."""
    own, mutual = shunt_inductance(s, stack, freq)
    low = (inductance_sheet(s) * (1 - SHEET_BIAS[s.shape])
           + thickness_term(s, stack["TopMetal2"].thickness * 1e6) + own + mutual)
    return low * (1 - crowding_drop(s, stack, freq))


def inductance_wheeler(s: Spiral):
    k1, k2 = WHEELER[s.shape]
    return k1 * MU0 * s.turns ** 2 * s.mean_um * 1e-6 / (1 + k2 * s.fill)


# ----------------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------------

# ohm a TopVia2 cut, the RPV of TopVia2 in the kit's typical ITF; the Magic extraction
# deck of the kit gives the same 1100 mohm
TOPVIA2_OHM = 1.1
# Kuhn and Ibrahim's critical frequency and the coefficient of its square
CROWDING_FCRIT = 3.1
CROWDING_GAIN  = 0.1
# share of that rise a turn takes for each half turn it lies in from the outer edge
CROWDING_SHARE = 1 / 8


@dataclass(frozen=True)
class Joints:
    """What the generator draws between the winding and the pins, in um.

    replaced: centre line of the winding that the crossing bars and the lead opening
    take out; bar: length of one crossing bar, pad centre to pad centre, one in each
    metal a crossing; leads: both TopMetal1 port leads, pin centre to pad centre; cuts
    and lead_cuts: TopVia2 cuts of each pad of the crossings and of the leads, all in
    series on the path from LA to LB."""
    replaced:  float
    bar:       float
    crossings: int
    leads:     float
    cuts:      tuple
    lead_cuts: tuple


def metals_of(s: Spiral, stack):
    return [stack["TopMetal2"]] + ([stack["TopMetal1"]] if s.scheme == "parallel" else [])


def plane_factor(x):
    """R / Rdc of a wide plane conductor fed from both faces, x its thickness over delta.

    The plane-conductor solution, (x / 2) (sinh x + sin x) / (cosh x - cos x), with the
    numerator and denominator multiplied by 2 exp(-x) so that it holds for a large x.
    Below x = 0.01 its series 1 + x^4 / 180 is used, where the difference cancels."""
    if x < 0:
        raise ModelError(f"thickness over skin depth {x} is negative")
    if x < 0.01:
        return 1 + x ** 4 / 180
    decay = math.exp(-x)
    top = 1 + 2 * decay * math.sin(x) - decay ** 2
    bottom = 1 - 2 * decay * math.cos(x) + decay ** 2
    return x / 2 * top / bottom


def skin(metal: Metal, freq=0.0, temp=TNOM):
    """Resistivity, skin depth and the thickness that carries the current.

    The thickness is the metal's over the plane-conductor factor of a bar fed from both
    faces, delta from the resistivity at the temperature."""
    rho = metal.rsh * metal.thickness * (1 + TCR_AL * (temp - TNOM))
    if freq <= 0:
        return rho, math.inf, metal.thickness
    delta = math.sqrt(rho / (math.pi * freq * MU0))
    return rho, delta, metal.thickness / plane_factor(metal.thickness / delta)


def sheet(metal: Metal, freq=0.0, temp=TNOM):
    """ohm/sq of the metal at the frequency and temperature."""
    rho, _, thick = skin(metal, freq, temp)
    return rho / thick


def crowding(s: Spiral, rsh, freq):
    """R / Rdc of the winding from current crowding, rsh its sheet resistance at DC.

    Kuhn and Ibrahim (Analysis of current crowding effects in multiturn spiral
    inductors, IEEE Trans. MTT, 2001) give the rise 1 + (1/10) (f / f_crit)^2 with
    f_crit = 3.1 / (2 pi mu0) (w + s) rsh / w^2. Here turn k, counted from the outer edge,
    takes (k + 1/2) CROWDING_SHARE of the rise (1/10) (f / f_crit)^2, and the turns are
    weighted by their centre-line length. The share grows by one step a turn inward, as
    the field normal to the winding does; its size, 1/8, is set from the project's
    filament solve of spiral_n3 (8 um trace) and spiral_n4 (6 um) at 2.44 GHz, which asked
    0.126 and 0.121. At 2.44 GHz these traces are 2.4 to 3.4 f_crit, past the range where
    the authors checked their quadratic, and the share is what carries it there."""
    if freq <= 0:
        return 1.0
    f_crit = crowding_fcrit(s, rsh)
    rise = CROWDING_GAIN * (freq / f_crit) ** 2
    lengths = [s.outer_um - 2 * k * (s.width_um + s.space_um) - s.width_um for k in range(s.turns)]
    shares = [(k + 0.5) * CROWDING_SHARE for k in range(s.turns)]
    return 1 + rise * sum(l * g for l, g in zip(lengths, shares)) / sum(lengths)


def cut_count(x1, y1, x2, y2):
    """TopVia2 cuts that the generator's cut_array puts in a pad, corners in nm."""
    from .layout import TOPVIA2_ENC, TOPVIA2_SIZE, TOPVIA2_SPACE
    pitch = TOPVIA2_SIZE + TOPVIA2_SPACE
    nx = (abs(x2 - x1) - 2 * TOPVIA2_ENC + TOPVIA2_SPACE) // pitch
    ny = (abs(y2 - y1) - 2 * TOPVIA2_ENC + TOPVIA2_SPACE) // pitch
    return max(nx, 0) * max(ny, 0)


@functools.lru_cache(maxsize=1024)
def joints_of(s: Spiral):
    """Crossings, port leads and their TopVia2 pads as the generator draws them.

    None where the generator cannot draw the spiral (its plan refuses it, or a pad holds
    no cut): such a geometry, like the kit's own 2 um form, is drawn by the kit's PCell,
    whose joints the model does not know, and its Rs is the winding alone."""
    from .layout import LayoutError, Plan
    try:
        plan = Plan(s)
    except LayoutError:
        return None
    crossings = plan.turns - 1

    # pads of each crossing, then those of LA and LB on the inner turn
    pads = []
    for k in range(crossings):
        pads += plan.crossing_outline(k)[1]
    gap_low, gap_high = plan.gap()
    leads = plan.leads(tapped=False)
    pads += [(lead[0], gap_low, lead[2], gap_high) for lead in (leads["LA"], leads["LB"])]
    cuts = tuple(cut_count(*pad) for pad in pads)
    if min(cuts) == 0:
        return None

    # each bar runs along a turn from its pad and steps one pitch at 45 degrees
    reach = plan.stub + plan.reach
    bar = reach + (math.sqrt(2) - 1) * plan.pitch
    opening = 2 * plan.port + plan.width
    lead = (gap_low + gap_high) / 2 - plan.floor()
    return Joints(replaced=(2 * crossings * reach + opening) / 1000, bar=bar / 1000,
                  crossings=crossings, leads=2 * lead / 1000, cuts=cuts[:-2], lead_cuts=cuts[-2:])


@dataclass(frozen=True)
class Stretch:
    """A TopMetal1 shunt piece between its first and last join: the joins' positions
    along it (um, the first at 0), the TopVia2 cuts of each, and which ends meet a port
    lead in TopMetal1, where the current comes in or leaves on TopMetal1."""
    positions: tuple
    cuts:      tuple
    lead_at:   tuple   # (first end, last end)


@functools.lru_cache(maxsize=1024)
def shunt_stretches(s: Spiral):
    """TopMetal1 stretches of a parallel spiral that carry current, as the generator draws
    them. The shunt under each turn is broken at the crossings and the leads; along a
    piece, each via box on a straight side joins the two metals, taken as two joins at the
    box's ends with half its cuts each, as the filament solve takes them. A piece that
    ends on the pad of LA or LB runs into that TopMetal1 lead, and the pad's cuts are the
    join there. A piece carries current only between its first and last join."""
    from .layout import Plan
    from .partial import project
    from .solve import shunt_geometry
    plan = Plan(s)
    pieces, vias = shunt_geometry(s)
    joins = [(point, count / 2, False) for low, high, count in vias for point in (low, high)]
    gap_low, gap_high = plan.gap()
    pads = [(x1, gap_low, x2, gap_high) for x1, _, x2, _ in
            (plan.leads(tapped=False)[port] for port in ("LA", "LB"))]

    def lead_pad(point):
        for x1, y1, x2, y2 in pads:
            if x1 <= point[0] <= x2 and y1 <= point[1] <= y2:
                return cut_count(x1, y1, x2, y2)
        return 0

    stretches = []
    for points, _ in pieces:
        ends = [(points[0], lead_pad(points[0])), (points[-1], lead_pad(points[-1]))]
        found, along = {}, 0.0
        for p, q in zip(points, points[1:]):
            length = math.dist(p, q)
            candidates = joins + [(point, cuts, True) for point, cuts in ends if cuts]
            for j, cuts, lead in candidates:
                step, off = project(p, q, j, length)
                if off < 1 and -1 < step < length + 1:
                    found[j] = (along + step, cuts, lead)
            along += length
        if len(found) < 2:
            raise ModelError(f"a shunt piece of {s} holds {len(found)} via joins, not two or more")
        found = sorted(found.values())
        if any(lead for _, _, lead in found[1:-1]):
            raise ModelError(f"a shunt piece of {s} meets a lead between its ends")
        stretches.append(Stretch(tuple((x - found[0][0]) / 1000 for x, _, _ in found),
                                 tuple(c for _, c, _ in found), (found[0][2], found[-1][2])))
    return tuple(stretches)


def ladder(a1, a2, positions, ohms, lead_at=(False, False)):
    """Drop over a stretch of two coupled branches for a unit current, ohm.

    Branch 2 is TopMetal2 and branch 1 TopMetal1; a1 and a2 are R_i + j omega (L_i - M) a
    unit length, and the common j omega M of the pair, a pure reactance, is left out
    (the pair carries the whole current along every section). At each position a join of
    the given resistance ties the branches. The current comes in at the first position
    and leaves at the last, on branch 2, or on branch 1 at an end that meets a lead.
    The nodes are the two branches at each join, solved by their admittance matrix."""
    import numpy as np
    if len(positions) != len(ohms) or len(positions) < 2:
        raise ModelError("a stretch needs a join at each end and an ohm figure at each join")
    if any(b <= a for a, b in zip(positions, positions[1:])) or min(ohms) <= 0:
        raise ModelError("joins must lie in order along the stretch with positive resistance")
    n = len(positions)
    admittance = np.zeros((2 * n, 2 * n), complex)

    def branch(i, j, z):
        admittance[i, i] += 1 / z
        admittance[j, j] += 1 / z
        admittance[i, j] -= 1 / z
        admittance[j, i] -= 1 / z

    for i, length in enumerate(np.diff(positions)):
        branch(i, i + 1, a2 * length)
        branch(n + i, n + i + 1, a1 * length)
    for i, ohm in enumerate(ohms):
        branch(i, n + i, ohm)
    enter = n if lead_at[0] else 0
    leave = 2 * n - 1 if lead_at[1] else n - 1
    keep = [i for i in range(2 * n) if i != leave]
    current = np.zeros(2 * n - 1, complex)
    current[keep.index(enter)] = 1
    return complex(np.linalg.solve(admittance[np.ix_(keep, keep)], current)[keep.index(enter)])


def stacked_reactance(s: Spiral, stack, freq):
    """omega (L1 - M) and omega (L2 - M) of TopMetal1 and TopMetal2 stacked under one
    another, ohm per um: for long parallel bars, L_i - M = mu0 / (2 pi) ln(g12 / g_i),
    with g_i the GMD of bar i from itself (Rosa) and g12 that of the two bars (the exact
    corner sum of partial.py)."""
    from .partial import gmd_rectangle, log_gmd
    top2, top1 = stack["TopMetal2"], stack["TopMetal1"]
    t2, t1, w = top2.thickness * 1e6, top1.thickness * 1e6, s.width_um
    dz = (top2.height + top2.thickness / 2 - top1.height - top1.thickness / 2) * 1e6
    if dz <= (t1 + t2) / 2:
        raise ModelError("TopMetal2 does not lie above TopMetal1")
    log12 = float(log_gmd(0.0, dz, w, t2, w, t1))
    scale = 2 * math.pi * freq * MU0 / (2 * math.pi) * 1e-6
    return (scale * (log12 - math.log(gmd_rectangle(w, t1))),
            scale * (log12 - math.log(gmd_rectangle(w, t2))))


def resistance_terms(s: Spiral, stack, freq=0.0, temp=TNOM):
    """Series resistance from LA to LB in five terms, ohm.

    winding: the centre line, less what the joints replace, at the plane-conductor sheet
    resistance of TopMetal2, times the crowding factor. In a parallel scheme, the stretches
    of shunt_stretches carry TopMetal1 beside TopMetal2 as two coupled branches, each
    R + j omega (L - M) a unit length, tied at the drawn via joins and solved by ladder();
    the real part of each stretch's drop is its resistance, and the rest of the winding is
    TopMetal2 alone. The crowding factor of a parallel scheme takes f_crit from the two
    metals' DC sheets in parallel. bars: one TopMetal2 and one TopMetal1 bar a crossing,
    each at its metal's sheet resistance with skin effect. vias: TOPVIA2_OHM over the cut
    count of each crossing pad, in series. leads and lead_vias: the TopMetal1 port leads
    and their pads on the inner turn, alike; a pad that a shunt stretch meets is a join of
    its ladder and leaves lead_vias. Every term carries TCR_AL; the kit gives no
    coefficient for the vias, so they take it."""
    width = s.width_um
    joints = joints_of(s)
    scale = 1 + TCR_AL * (temp - TNOM)
    top2, top1 = stack["TopMetal2"], stack["TopMetal1"]

    winding_um = s.length_um - (joints.replaced if joints else 0.0)
    if winding_um <= 0:
        raise ModelError("the joints take more than the whole winding")
    r2 = sheet(top2, freq, temp) / width
    winding, absorbed = r2 * winding_um, 0
    if s.scheme == "parallel" and joints:
        r1 = sheet(top1, freq, temp) / width
        x1, x2 = stacked_reactance(s, stack, freq)
        a1, a2 = complex(r1, x1), complex(r2, x2)
        ohm = TOPVIA2_OHM * scale
        stretches = shunt_stretches(s)
        shunted = sum(stretch.positions[-1] for stretch in stretches)
        if shunted > winding_um:
            raise ModelError("the shunt stretches are longer than the winding")
        drop = sum(ladder(a1, a2, stretch.positions, [ohm / c for c in stretch.cuts],
                          stretch.lead_at).real for stretch in stretches)
        # a pad that a stretch meets is one of its joins, and leaves the lead_vias term
        absorbed = sum(stretch.lead_at.count(True) for stretch in stretches)
        winding = r2 * (winding_um - shunted) + drop
    elif s.scheme == "parallel":
        # no drawn joints: TopMetal1 in parallel under the whole winding
        r1 = sheet(top1, freq, temp) / width
        winding = winding_um / (1 / r1 + 1 / r2)
    terms = {"winding": winding * crowding(s, winding_sheet(s, stack, temp), freq),
             "bars": 0.0, "vias": 0.0, "leads": 0.0, "lead_vias": 0.0}
    if joints:
        terms["bars"] = joints.crossings * joints.bar / width * (sheet(top2, freq, temp)
                                                                 + sheet(top1, freq, temp))
        terms["leads"] = joints.leads / width * sheet(top1, freq, temp)
        terms["vias"] = TOPVIA2_OHM * scale * sum(1 / count for count in joints.cuts)
        terms["lead_vias"] = TOPVIA2_OHM * scale * sum(1 / count for count in joints.lead_cuts)
        if absorbed:
            if absorbed != len(joints.lead_cuts):
                raise ModelError(f"the shunt meets {absorbed} of the {len(joints.lead_cuts)} lead pads")
            terms["lead_vias"] = 0.0
    return terms


def resistance(s: Spiral, stack, freq=0.0, temp=TNOM):
    """Series resistance from LA to LB: the sum of resistance_terms."""
    return sum(resistance_terms(s, stack, freq, temp).values())


# ----------------------------------------------------------------------------
# Capacitance, substrate and Q
# ----------------------------------------------------------------------------

def trace_area(s: Spiral):
    """Area of the trace under the centre line, m2."""
    return s.width_um * s.length_um * 1e-12


def oxide_capacitance(s: Spiral, stack):
    """Capacitance of the winding to the substrate or the shield.

    The gaps between turns are small against the height over the plane, so the winding
    is taken as one strip as wide as its turns and gaps, along the mean perimeter, and
    Sakurai and Tamaru's line over a plane (IEEE Trans. Electron Devices, 1983) gives
    plate and edge fringe, C = eps P (1.15 W / h + 2.80 (t / h)^0.222). The shield's
    slotted strips are taken as a solid plane at the top of Metal1. The dielectric is
    that just under the lowest spiral metal (every oxide from Metal1 to TopMetal2 is 4.1
    in the kit's ITF)."""
    metals = metals_of(s, stack)
    lowest = metals[-1]
    gap = lowest.height
    if s.shield:
        if "Metal1" not in stack:
            raise ModelError("a shielded spiral needs Metal1 in the stack")
        shield = stack["Metal1"]
        # to 1 pm, so that a Metal1 flush with the spiral reads as no gap
        gap = round(lowest.height - shield.height - shield.thickness, 12)
        if gap <= 0:
            raise ModelError(f"Metal1 does not lie under {lowest.name}")
    thick = metals[0].height + metals[0].thickness - lowest.height
    band = (s.outer_um - s.inner_um) / 2 * 1e-6
    perimeter = PERIMETER[s.shape] * s.mean_um * 1e-6
    return EPS0 * lowest.er * perimeter * (1.15 * band / gap + 2.80 * (thick / gap) ** 0.222)


def substrate(s: Spiral):
    """Substrate capacitance and resistance of one end of the pi model."""
    area = trace_area(s)
    return area * SUB_C_F_PER_M2 / 2, 2 / (area * SUB_G_S_PER_M2)


def shunt(cox, csub, rsub, w):
    """Shunt branch of one end, Cox in series with Rsub // Csub, as Rp // Cp."""
    if rsub == 0:
        return math.inf, cox
    rp = 1 / (w ** 2 * cox ** 2 * rsub) + rsub * (cox + csub) ** 2 / cox ** 2
    cp = cox * (1 + w ** 2 * (cox + csub) * csub * rsub ** 2) / (1 + w ** 2 * (cox + csub) ** 2 * rsub ** 2)
    return rp, cp


@dataclass(frozen=True)
class Result:
    l_h:      float
    rs:       float
    cox:      float   # one end of the pi model, half the trace
    csub:     float   # one end; 0 under a shield
    rsub:     float   # one end; 0 under a shield, where Cox goes straight to B
    rp:       float   # one end as Rp // Cp at the frequency
    cp:       float
    q:        float
    q_metal:  float   # the three factors of the VCO paper's equation (1)
    q_sub:    float
    q_self:   float


def evaluate(s: Spiral, stack, freq=2.44e9, temp=TNOM, l_h=None, rs=None):
    """The model's figures at a frequency and temperature. l_h and rs, when given, stand
    in for the model's L and Rs (a second calculation's), with the model's shunt paths."""
    l_h = inductance(s, stack, freq) if l_h is None else l_h
    rs = resistance(s, stack, freq, temp) if rs is None else rs
    if l_h <= 0 or rs <= 0:
        raise ModelError(f"L {l_h} H and Rs {rs} ohm must be positive")
    cox = oxide_capacitance(s, stack) / 2
    # a shield ties Cox to B with no substrate between; its slots stop eddy currents,
    # so it leaves L and Rs alone
    csub, rsub = (0.0, 0.0) if s.shield else substrate(s)
    w = 2 * math.pi * freq
    rp, cp = shunt(cox, csub, rsub, w)

    # no interwinding capacitance in this model (Cs = 0)
    cs = 0.0
    q_metal = w * l_h / rs
    q_sub = 1.0 if math.isinf(rp) else rp / (rp + ((w * l_h / rs) ** 2 + 1) * rs)
    q_self = 1 - rs ** 2 * (cs + cp) / l_h - w ** 2 * l_h * (cs + cp)
    return Result(l_h, rs, cox, csub, rsub, rp, cp, q_metal * q_sub * q_self,
                  q_metal, q_sub, q_self)


# ----------------------------------------------------------------------------
# Built sizes
# ----------------------------------------------------------------------------

SIZES = {
    "spiral_n2":        Spiral("octagon", 2, 8.0, 2.5, 120.0, "single"),
    "spiral_n3":        Spiral("octagon", 3, 8.0, 2.5, 130.0, "single"),
    "spiral_n4":        Spiral("octagon", 4, 6.0, 2.5, 140.0, "single"),
    "spiral_p2":        Spiral("octagon", 2, 8.0, 2.5, 120.0, "parallel"),
    "spiral_p3":        Spiral("octagon", 3, 8.0, 2.5, 140.0, "parallel"),
    "spiral_p3_shield": Spiral("octagon", 3, 8.0, 2.5, 140.0, "parallel", shield=True),
    "spiral_sq3":       Spiral("square", 3, 8.0, 2.5, 110.0, "single"),
    "spiral_two_n3":    Spiral("octagon", 3, 8.0, 2.5, 130.0, "single", device="inductor2"),
    # the VCO's tank spiral, as lcosc/vco/chosen.py gives it
    "spiral_vco":       Spiral("octagon", 2, 8.0, 2.0, 259.12, "parallel"),
}
