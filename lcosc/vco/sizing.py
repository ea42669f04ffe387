# ============================================================================
# sizing.py                   band tiling of the VCO tank
# ============================================================================

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..primitives.params import SIZES

# ----------------------------------------------------------------------------
# Band and limits
# ----------------------------------------------------------------------------

ISM_LOW_GHZ   = 2.400
ISM_HIGH_GHZ  = 2.4835
CENTRE_GHZ    = 2.44175
EDGE_MARGIN   = 0.01      # least margin at each ISM edge before layout, of the edge
MIN_TILE      = 1.1      # band width over the step to the next code
CODES         = 8
CELL          = SIZES["varactor_array_vb_n16"]   # the varactor cell whose C the table holds
VARACTOR_CELL = CELL.n_per_side
CELL_COUPLE_FF = CELL.couple_w_um ** 2 * kit.CMIM_F_PER_UM2 * 1e15
PAIR_CELL     = "nx8"
MIM_UNIT      = "c400"   # bank unit whose Con gives the MIM corner factor
LARGE_SIGNAL  = 0.02     # a large-signal C that differs by more replaces the small-signal one

# figures of the capacitance table, differential fF; the biased array with its own VB
VARACTOR_LO   = "varactor_vb.c_vt0_n16_ff"
VARACTOR_HI   = "varactor_vb.c_vt108_n16_ff"
FIGURES = ("pair.c_{pair}_ff", "bank.con_{unit}_ff", "bank.coff_{unit}_ff",
           "bank.con_" + MIM_UNIT + "_ff", VARACTOR_LO, VARACTOR_HI)

# ----------------------------------------------------------------------------
# Tank leads
# ----------------------------------------------------------------------------
# Two parallel TopMetal2 leads from the spiral's ports to the capacitors, in
# the floor plan of the VCO until it is drawn: the spiral's ring gap and ring,
# the space to the core and half the core's capacitor bus.

MU0           = 4e-7 * math.pi
LEAD_LENGTH_UM = 60.0
LEAD_PITCH_UM  = 20.0     # centre to centre
LEAD_WIDTH_UM  = 8.0
LEAD_THICK_UM  = 3.0      # TopMetal2


def mutual_nh(length_um, distance_um):
    """Mutual inductance of two parallel filaments of one length, side by side (Grover)."""
    if length_um <= 0 or distance_um <= 0:
        raise ValueError(f"filaments of length {length_um} um at {distance_um} um")
    ratio = distance_um / length_um
    value = MU0 / (2 * math.pi) * length_um * 1e-6 * (math.asinh(1 / ratio)
                                                       - math.sqrt(1 + ratio ** 2) + ratio)
    return value * 1e9


def lead_inductance_nh(length_um=LEAD_LENGTH_UM, pitch_um=LEAD_PITCH_UM, width_um=LEAD_WIDTH_UM,
                       thickness_um=LEAD_THICK_UM):
    """Loop inductance of the two leads: twice each bar's partial self inductance, the
    mutual inductance at its own geometric mean distance 0.2235 (w + t), less the
    mutual inductance of the pair."""
    if pitch_um <= width_um:
        raise ValueError(f"leads {width_um} um wide overlap at a pitch of {pitch_um} um")
    own = 0.2235 * (width_um + thickness_um)
    return 2 * (mutual_nh(length_um, own) - mutual_nh(length_um, pitch_um))


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Capacitance table
# ----------------------------------------------------------------------------

def read_table(path, positive=True):
    """Corner -> figure -> value, from a CSV of corner,figure,value with # comments;
    every value finite, and above zero where positive."""
    table = {}
    with open(path, newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle
                                          if line.strip() and not line.startswith("#"))]
    if not rows or rows[0] != ["corner", "figure", "value"]:
        raise TableError(f"{path}: no header corner,figure,value")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3:
            raise TableError(f"{path}: row {number} has {len(row)} fields")
        corner, figure, text = row
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: row {number}: {text!r} is not a number") from None
        if not math.isfinite(value) or (positive and value <= 0):
            raise TableError(f"{path}: row {number}: {figure} = {value} at {corner}")
        if figure in table.setdefault(corner, {}):
            raise TableError(f"{path}: {figure} twice at {corner}")
        table[corner][figure] = value
    if not table:
        raise TableError(f"{path}: no rows")
    return table


def corner_values(table, corner, unit, pair=PAIR_CELL, large_signal=None):
    """The tank's parts at one corner, differential fF, and the junction of one device.

    large_signal maps a corner to the ratio of the array's large-signal C to its
    small-signal C at each VTUNE end ({"lo": r, "hi": r}); a ratio further from 1
    than LARGE_SIGNAL scales the array's C at that end before the junction is taken."""
    for name in (corner, "tt"):
        if name not in table:
            raise TableError(f"no corner {name} in the capacitance table")
    raw = {}
    for template in FIGURES:
        figure = template.format(unit=unit, pair=pair)
        for name in (corner, "tt"):
            if figure not in table[name]:
                raise TableError(f"{figure} missing at {name}")
        raw[figure] = table[corner][figure]

    # large-signal capacitance where it differs by more than the limit
    applied = {}
    for end, figure in (("lo", VARACTOR_LO), ("hi", VARACTOR_HI)):
        ratio = (large_signal or {}).get(corner, {}).get(end)
        if ratio is None:
            continue
        if not math.isfinite(ratio) or ratio <= 0:
            raise TableError(f"large-signal ratio {ratio} at {corner}, VTUNE {end}")
        if abs(ratio - 1) > LARGE_SIGNAL:
            raw[figure] *= ratio
            applied[end] = ratio

    # MIM corner factor from the large unit's on state, against tt
    mim = raw["bank.con_" + MIM_UNIT + "_ff"] / table["tt"]["bank.con_" + MIM_UNIT + "_ff"]
    couple = CELL_COUPLE_FF * mim
    junction = {}
    for end, figure in (("lo", VARACTOR_LO), ("hi", VARACTOR_HI)):
        side = 2 * raw[figure]
        if side >= couple:
            raise TableError(f"{figure} = {raw[figure]} at {corner} exceeds its coupling capacitor")
        junction[end] = 1 / (1 / side - 1 / couple) / VARACTOR_CELL
    side_tt = 2 * table["tt"][VARACTOR_LO]
    junction_tt = 1 / (1 / side_tt - 1 / CELL_COUPLE_FF) / VARACTOR_CELL
    return {
        "large_signal": applied,
        "pair":        raw[f"pair.c_{pair}_ff"],
        "con":         raw[f"bank.con_{unit}_ff"],
        "coff":        raw[f"bank.coff_{unit}_ff"],
        "mim":         mim,
        "junction_lo": junction["lo"],
        "junction_hi": junction["hi"],
        "junction_tt": junction_tt,
    }


# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tank:
    l_nh:       float          # differential inductance, spiral and leads
    n_var:      int            # varactor devices a side
    unit:       str            # bank unit cell: c200 or c400
    lsb_units:  int            # units in bit 0
    couple:     float = 10.0   # coupling cap over the junctions at 0 V, tt
    load_ff:    float = 25.0   # 50 fF a side, differential
    wiring_ff:  float = 50.0   # estimate, 100 fF a side
    spiral_ff:  float = 40.0   # estimate, 80 fF a side

    def varactor_ff(self, values, vtune_high):
        """Differential C of the array: each side a coupling cap over n junctions."""
        junctions = self.n_var * values["junction_hi" if vtune_high else "junction_lo"]
        couple = self.couple * self.n_var * values["junction_tt"] * values["mim"]
        return 0.5 / (1 / junctions + 1 / couple)

    def bank_ff(self, values, code):
        bank = 0.0
        for bit in range(3):
            units = self.lsb_units * 2 ** bit
            bank += units * (values["con"] if code >> bit & 1 else values["coff"])
        return bank

    def capacitance_ff(self, values, code, vtune_high):
        return (self.load_ff + self.wiring_ff + self.spiral_ff + values["pair"]
                + self.bank_ff(values, code) + self.varactor_ff(values, vtune_high))


def frequency_ghz(l_nh, c_ff):
    """Resonance of L and C; takes numbers or numpy arrays."""
    return 1e-9 / (2 * math.pi * (l_nh * 1e-9 * c_ff * 1e-15) ** 0.5)


def bands(tank, values, l_scale=1.0, factors=None):
    """(f at vtune_lo, f at vtune_hi) for codes 0 to 7, GHz. factors maps (code, "lo" or
    "hi") to the large-signal factor of that point (transient over AC resonance, less 1),
    which raises the small-signal frequency; None leaves it small-signal."""
    result = []
    for code in range(CODES):
        ends = []
        for end, high in (("lo", False), ("hi", True)):
            f = frequency_ghz(tank.l_nh * l_scale, tank.capacitance_ff(values, code, high))
            ends.append(f * (1 + factors[code, end]) if factors is not None else f)
        result.append(tuple(ends))
    return result


def point_factors(points):
    """{(code, end): factor} for every code 0 to 7 from the measured points of one corner,
    each a (code, end, factor): linear between the nearest measured codes of the same VTUNE
    end, and held at the nearest measured code beyond them. A corner needs at least one
    point at each end, and a point measured twice fails."""
    measured = {"lo": {}, "hi": {}}
    for code, end, factor in points:
        if end not in measured:
            raise ValueError(f"VTUNE end {end!r} is neither lo nor hi")
        if not (isinstance(code, int) and 0 <= code < CODES):
            raise ValueError(f"code {code!r} outside 0 to {CODES - 1}")
        if not math.isfinite(factor):
            raise ValueError(f"factor {factor!r} at code {code}, {end} is not a number")
        if code in measured[end]:
            raise ValueError(f"code {code} at vtune_{end} measured twice")
        measured[end][code] = factor
    result = {}
    for end, known in measured.items():
        if not known:
            raise ValueError(f"no point at vtune_{end}")
        codes = sorted(known)
        for code in range(CODES):
            below = [c for c in codes if c <= code]
            above = [c for c in codes if c >= code]
            if not below:
                result[code, end] = known[above[0]]
            elif not above:
                result[code, end] = known[below[-1]]
            elif below[-1] == above[0]:
                result[code, end] = known[code]
            else:
                a, b = below[-1], above[0]
                result[code, end] = known[a] + (known[b] - known[a]) * (code - a) / (b - a)
    return result


# ----------------------------------------------------------------------------
# Tiling and span
# ----------------------------------------------------------------------------

def tile_ratios(band_list):
    """Width of code k+1 over its step to code k, for each neighbouring pair.

    Codes rise in capacitance, so code k+1 sits below code k; the two overlap
    where the top of code k+1 reaches the bottom of code k, which is a ratio
    of at least 1."""
    ratios = []
    for k in range(len(band_list) - 1):
        low_k = min(band_list[k])
        low_next, high_next = sorted(band_list[k + 1])
        step = low_k - low_next
        if step <= 0:
            raise ValueError(f"code {k + 1} is not below code {k}")
        ratios.append((high_next - low_next) / step)
    return ratios


def span_ghz(band_list, centre=CENTRE_GHZ):
    """Connected part of the union of the bands that holds the centre, or NaNs."""
    intervals = sorted(tuple(sorted(b)) for b in band_list)
    merged = []
    for low, high in intervals:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    return math.nan, math.nan


@dataclass
class CornerResult:
    corner:     str
    l_scale:    float
    bands:      list
    ratios:     list
    span:       tuple

    @property
    def worst_ratio(self):
        return min(self.ratios)

    @property
    def low_margin_mhz(self):
        return 1000 * (ISM_LOW_GHZ - self.span[0])

    @property
    def high_margin_mhz(self):
        return 1000 * (self.span[1] - ISM_HIGH_GHZ)

    @property
    def closes(self):
        return (self.worst_ratio >= MIN_TILE and self.low_margin_mhz >= 0
                and self.high_margin_mhz >= 0)


def l_scales(l_band, q_range):
    """Scales of L that give the frequency ends of the inductance band and Q range.

    A series loss of quality factor Q in the inductor pulls the resonance
    down by sqrt(1 - 1/Q^2), which equals a larger inductance."""
    if l_band < 0 or l_band >= 1:
        raise ValueError(f"inductance band {l_band} is not a fraction under 1")
    if not q_range or min(q_range) <= 1:
        raise ValueError(f"inductor Q range {q_range} must lie above 1")
    q_low, q_high = min(q_range), max(q_range)
    return [(1 - l_band) / (1 - 1 / q_high ** 2),
            1 / (1 - 1 / (q_low * q_high)),
            (1 + l_band) / (1 - 1 / q_low ** 2)]


def read_cover_factors(path):
    """{corner: point_factors} from the cover bench's point table (doc/vco_cover_points.csv:
    corner, code, end, factor_pct, ...); a missing column or file, an unparsed figure or a
    corner without both ends fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no cover point table")
    with path.open(newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        needed = {"corner", "code", "end", "factor_pct"}
        if rows.fieldnames is None or not needed <= set(rows.fieldnames):
            raise TableError(f"{path}: the header must hold {', '.join(sorted(needed))}")
        points = {}
        for number, row in enumerate(rows, 2):
            try:
                point = (int(row["code"]), row["end"], float(row["factor_pct"]) / 100)
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: not a number in {row}") from None
            points.setdefault(row["corner"], []).append(point)
    if not points:
        raise TableError(f"{path}: no point")
    factors = {}
    for corner, measured in points.items():
        try:
            factors[corner] = point_factors(measured)
        except ValueError as error:
            raise TableError(f"{path}: {corner}: {error}") from None
    return factors


def evaluate(tank, table, corners, l_band=0.0, q_range=(1e9,), large_signal=None, factors=None):
    """Every corner at the two frequency ends and the middle of the L and Q ranges; factors
    maps a corner to its point_factors, for the large-signal frequency."""
    results = []
    for corner in corners:
        values = corner_values(table, corner, tank.unit, large_signal=large_signal)
        for l_scale in l_scales(l_band, q_range):
            band_list = bands(tank, values, l_scale, None if factors is None else factors[corner])
            results.append(CornerResult(corner, l_scale, band_list, tile_ratios(band_list),
                                        span_ghz(band_list)))
    return results


def score(results):
    """Worst margin over all results, in units of the tile ratio (NaN span is -inf)."""
    worst = math.inf
    for r in results:
        if math.isnan(r.span[0]):
            return -math.inf
        worst = min(worst, r.worst_ratio - MIN_TILE,
                    r.low_margin_mhz / 100, r.high_margin_mhz / 100)
    return worst


@dataclass(frozen=True)
class Case:
    """A set of corners that must close at one inductance band and Q range."""
    name:    str
    corners: tuple
    l_band:  float
    q_range: tuple


def search(table, cases, l_values, n_values, units=("c200", "c400"), lsb=(1, 2, 3),
           couples=(10,), large_signal=None, factors=None, margin=0.0):
    """Best tank over a grid, by the worst score() of all cases; numpy over L and n. factors
    maps a corner to its point_factors (the large-signal frequency), and margin asks each
    span to pass each ISM edge by that fraction of the edge."""
    import numpy as np

    l_grid = np.asarray(l_values, dtype=float)[:, None]
    n_grid = np.asarray(n_values, dtype=float)[None, :]
    best = None
    for unit in units:
        for lsb_units in lsb:
            for couple in couples:
                probe = Tank(1.0, 1, unit, lsb_units, couple)
                worst = np.full((l_grid.size, n_grid.size), np.inf)
                for case in cases:
                    for corner in case.corners:
                        v = corner_values(table, corner, unit, large_signal=large_signal)
                        fixed = probe.load_ff + probe.wiring_ff + probe.spiral_ff + v["pair"]
                        var = [probe.varactor_ff(v, end) for end in (False, True)]
                        for scale in l_scales(case.l_band, case.q_range):
                            f = np.empty((CODES, 2) + worst.shape)
                            for code in range(CODES):
                                bank = probe.bank_ff(v, code)
                                for end in (0, 1):
                                    raise_by = 1.0 if factors is None else \
                                        1 + factors[corner][code, ("lo", "hi")[end]]
                                    f[code, end] = raise_by * frequency_ghz(
                                        l_grid * scale, fixed + bank + var[end] * n_grid)
                            width = f[1:, 1] - f[1:, 0]
                            step = f[:-1, 0] - f[1:, 0]
                            ratio = (width / step).min(axis=0)
                            low = 10 * (ISM_LOW_GHZ * (1 - margin) - f[CODES - 1, 0])
                            high = 10 * (f[0, 1] - ISM_HIGH_GHZ * (1 + margin))
                            worst = np.minimum(worst, np.minimum(ratio - MIN_TILE,
                                                                 np.minimum(low, high)))
                i, j = np.unravel_index(np.argmax(worst), worst.shape)
                tank = Tank(float(l_grid[i, 0]), int(n_grid[0, j]), unit, lsb_units, couple)
                if best is None or worst[i, j] > best[0]:
                    best = (float(worst[i, j]), tank)
    return best
