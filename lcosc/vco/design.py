# ============================================================================
# design.py                   sizing of the VCO core around its tank
# ============================================================================

import math
from dataclasses import dataclass

from ..spiral import model
from ..spiral.model import Spiral

FREQ        = 2.44e9
K_OVER_Q    = 8.617333e-5    # Boltzmann over the charge, V/K
IDD_ROW_MA  = 5.0
SWING_ROW   = 0.4            # differential, Vpp
START_GAIN  = 3.0            # gm Rp / 2 at the worst corner
TAIL_FILTER = 10.0           # tail node resistance over the filter's reactance at 2 f0
TEMPS       = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 125.0, "ff_cold": -40.0, "ff_hot": 125.0}


class DesignError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Loss table of the extracted cells
# ----------------------------------------------------------------------------

def read_loss(path):
    """Corner -> figure -> value from doc/cell_loss.csv, whose ratio errors may be negative;
    a gap, a repeat or a non-number fails."""
    from .sizing import TableError, read_table
    try:
        return read_table(path, positive=False)
    except TableError as error:
        raise DesignError(str(error)) from None


def figure(table, corner, name):
    try:
        return table[corner][name]
    except KeyError:
        raise DesignError(f"no {name} at {corner}") from None


# ----------------------------------------------------------------------------
# Spiral
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SpiralChoice:
    spiral:  Spiral
    l_nh:    float
    q_hot:   float     # at 125 C, the worst corner of the metal
    q_tt:    float
    rs_hot:  float
    area_um2: float


def checked(spiral):
    """The spiral, or a DesignError where it lies outside the grid on which the model's L
    was checked against the filament solve."""
    from ..spiral.check import CheckError, require_inside
    try:
        require_inside(spiral)
    except CheckError as error:
        raise DesignError(str(error)) from None
    return spiral


def inner_for(turns, width, space, l_nh, stack, scheme="parallel", shape="octagon"):
    """Inner diameter, on a 0.01 um step, whose model L at 2.44 GHz is nearest l_nh; None if
    no diameter of the checked grid reaches it. Turns, width and space outside the grid
    are refused."""
    from ..spiral.check import GRID_INNER
    checked(Spiral(shape, turns, width, space, min(GRID_INNER), scheme))

    # steps of 10 nm, where the generator can draw the outline and the model sees its joints
    def l_of(step):
        return model.inductance(Spiral(shape, turns, width, space, step / 100, scheme), stack, FREQ) * 1e9

    low, high = round(min(GRID_INNER) * 100), round(max(GRID_INNER) * 100)
    if not l_of(low) <= l_nh <= l_of(high):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if l_of(middle) < l_nh else (low, middle)
    return min((low, high), key=lambda step: abs(l_of(step) - l_nh)) / 100


# 3 turns are left out: there the model's L lies up to 5.6 % over the filament solve
# (doc/spiral_inductance_check.rst)
SEARCH_TURNS  = (2, 4)
SEARCH_WIDTHS = (6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0)
SEARCH_SPACES = (2.0, 2.5, 3.0)


def spiral_choices(l_nh, stack, budget_um2, turns=SEARCH_TURNS, widths=SEARCH_WIDTHS,
                   spaces=SEARCH_SPACES):
    """Every parallel octagon of the search that reaches l_nh, that the generator can draw
    and whose outline fits the budget, with its Q at 2.44 GHz at 27 C and 125 C."""
    choices = []
    for n in turns:
        for w in widths:
            for s in spaces:
                inner = inner_for(n, w, s, l_nh, stack)
                if inner is None:
                    continue
                spiral = checked(Spiral("octagon", n, w, s, inner, "parallel"))
                if model.joints_of(spiral) is None:
                    continue
                area = spiral.outer_um ** 2
                if area > budget_um2:
                    continue
                hot = model.evaluate(spiral, stack, FREQ, 125.0)
                cool = model.evaluate(spiral, stack, FREQ, 27.0)
                choices.append(SpiralChoice(spiral, hot.l_h * 1e9, hot.q, cool.q, hot.rs, area))
    return choices


def best_spiral(choices):
    """Highest Q at 125 C; on a tie, the smaller outline."""
    if not choices:
        raise DesignError("no spiral of the grid reaches the inductance inside the budget")
    return max(choices, key=lambda c: (round(c.q_hot, 6), -c.area_um2))


# ----------------------------------------------------------------------------
# Tank loss, tail current and start-up
# ----------------------------------------------------------------------------

def parallel_ohm(q, c_ff, freq=FREQ):
    """Parallel resistance of a capacitance of quality q, ohm."""
    if q <= 0 or c_ff <= 0:
        raise DesignError(f"Q {q} and C {c_ff} fF must be positive")
    return q / (2 * math.pi * freq * c_ff * 1e-15)


def tank_rp(spiral, stack, corner, loss, caps, units, devices, code):
    """Differential parallel resistance of the tank at a corner and band code, ohm: the
    spiral at the corner's temperature, the bank units on or off, and the varactor arrays
    (with their bias feed) at VTUNE = 0 V and 1.08 V, the lower of the two.

    caps maps corner -> figure -> fF (doc/cell_capacitance.csv); loss the same for Q."""
    if corner not in TEMPS:
        raise DesignError(f"no temperature for corner {corner}")
    w = 2 * math.pi * FREQ
    result = model.evaluate(spiral, stack, FREQ, TEMPS[corner])
    branches = [result.q * w * result.l_h]

    unit = "c200"
    for bit in range(3):
        state = "on" if code >> bit & 1 else "off"
        c_ff = figure(caps, corner, f"bank.c{state}_{unit}_ff")
        q = figure(loss, corner, f"bank.q_{state}_{unit}")
        branches += [parallel_ohm(q, c_ff)] * (units * 2 ** bit)

    # the array's Q with its coupling caps and bias feed, scaled from the 16-device cell
    worst = None
    for end in ("vt0", "vt108"):
        c_ff = figure(caps, corner, f"varactor_vb.c_{end}_n16_ff") / 16 * devices
        r = parallel_ohm(figure(loss, corner, f"varactor_vb.q_{end}_n16"), c_ff)
        worst = r if worst is None else min(worst, r)
    branches.append(worst)
    return 1 / sum(1 / r for r in branches)


def swing_vpp(tail_a, rp_ohm):
    """Differential peak to peak of a fully switched pair: the fundamental of a square
    current of +-I/2 a side, (4 / pi) I Rp / 2 in amplitude, twice that."""
    return 4 / math.pi * tail_a * rp_ohm


def start_gain(tail_a, rp_ohm, temp_c):
    """gm Rp / 2 at balance, each device at I/2: gm = I / (2 VT)."""
    vt = K_OVER_Q * (temp_c + 273.15)
    return tail_a / (2 * vt) * rp_ohm / 2


def worst_corner(values):
    """The corner of the least value; every corner named."""
    if not values:
        raise DesignError("no corner to compare")
    return min(values, key=lambda c: (values[c], c))


def tail_current(rp_by_corner, swing_wanted_vpp, gain_wanted=START_GAIN):
    """Least tail current that gives the swing and the start-up gain at every corner, A."""
    needs = {}
    for corner, rp in rp_by_corner.items():
        vt = K_OVER_Q * (TEMPS[corner] + 273.15)
        needs[corner] = max(swing_wanted_vpp * math.pi / (4 * rp), gain_wanted * 4 * vt / rp)
    corner = max(needs, key=lambda c: (needs[c], c))
    return needs[corner], corner


def supply_ma(tail_a, ibias_a, bias_ua):
    """Current of the core at 1.2 V: tail, reference and the VB branch."""
    return (tail_a + ibias_a) * 1e3 + bias_ua * 1e-3


def check_supply(tail_a, ibias_a, bias_ua, limit_ma=IDD_ROW_MA):
    total = supply_ma(tail_a, ibias_a, bias_ua)
    if total > limit_ma:
        raise DesignError(f"supply {total:.3f} mA over the {limit_ma} mA row")
    return total


def check_gain(tail_a, rp_ohm, temp_c, least=START_GAIN):
    gain = start_gain(tail_a, rp_ohm, temp_c)
    if gain < least:
        raise DesignError(f"gm Rp / 2 = {gain:.3f} under {least}")
    return gain


# ----------------------------------------------------------------------------
# Mirror output resistance and tail filter
# ----------------------------------------------------------------------------

def mirror_rout(err_low_pct, err_high_pct, tail_a, v_low=0.15, v_high=0.6):
    """Output resistance of the mirror from its ratio error at two output voltages, ohm."""
    change = (err_high_pct - err_low_pct) / 100 * tail_a
    if change <= 0:
        raise DesignError(f"mirror current does not rise from {v_low} V to {v_high} V")
    return (v_high - v_low) / change


def tail_cap_pf(rout_ohm, f0=FREQ, ratio=TAIL_FILTER):
    """Least capacitance whose reactance at 2 f0 is rout / ratio, pF."""
    if rout_ohm <= 0:
        raise DesignError(f"tail node resistance {rout_ohm} ohm")
    return ratio / (2 * math.pi * 2 * f0 * rout_ohm) * 1e12


# ----------------------------------------------------------------------------
# Tail current window, pair and mirror
# ----------------------------------------------------------------------------

SWING_LEAST = 1.5 * SWING_ROW   # the worst corner's swing, with room for the pair's losses
SWING_MOST  = 1.0               # differential Vpp at which the B-C junctions open (0.5 V peak)
IKF_SHARE   = 0.25              # tail current over the pair device's forward knee current
IKF_A       = 2.25e-3           # npn13G2 knee current a stripe (kit model: ikf = 9 mA Nx / 4)


def tail_window(rp_least, rp_most, least_vpp=SWING_LEAST, most_vpp=SWING_MOST, gain=START_GAIN):
    """(least, most) tail current: the least gives least_vpp and the start-up gain at every
    corner on its least Rp over the codes, the most keeps the swing at most_vpp at the
    corner and code of the highest Rp."""
    low, low_corner = tail_current(rp_least, least_vpp, gain)
    high_corner = max(rp_most, key=lambda c: (rp_most[c], c))
    high = most_vpp * math.pi / (4 * rp_most[high_corner])
    if low > high:
        raise DesignError(f"no tail current gives {least_vpp} Vpp at {low_corner} and stays under "
                          f"{most_vpp} Vpp at {high_corner}")
    return (low, low_corner), (high, high_corner)


def least_nx(tail_a, share=IKF_SHARE, knee_a=IKF_A):
    """Least Nx whose knee current holds the whole tail current at the given share."""
    if tail_a <= 0:
        raise DesignError(f"tail current {tail_a} A")
    return max(1, math.ceil(tail_a / (share * knee_a)))


def reference(tail_a, ratio, step_a=1e-6):
    """IBIAS on a 1 uA step that gives at least tail_a through a mirror of the ratio."""
    if ratio < 1:
        raise DesignError(f"mirror ratio {ratio}")
    return math.ceil(tail_a / ratio / step_a - 1e-9) * step_a


def cap_side_um(c_pf, per_um2=1.5e-15, grid_um=0.005):
    """Side of the least square cap_cmim of at least c_pf, on the 5 nm grid."""
    side = math.sqrt(c_pf * 1e-12 / per_um2)
    return math.ceil(side / grid_um - 1e-9) * grid_um


# ----------------------------------------------------------------------------
# Tail gate after EN
# ----------------------------------------------------------------------------

EPS_OX   = 3.9 * 8.854e-12   # F/m
TOX_LV   = 2.2404e-9         # sg13_lv_nmos oxide (the kit's PSP toxo), m
V_GATE   = 0.45              # mirror gate at the tail current, upper estimate, V
GATE_NS  = 20.0              # the mirror gate's settling, well inside the start-up row


def gate_charge_ns(mirror, ibias_a):
    """Time for IBIAS to charge every gate of the mirror (reference and output units) from
    VSS to V_GATE when EN closes its switch, ns: the slowest part of the start-up."""
    if ibias_a <= 0:
        raise DesignError(f"IBIAS {ibias_a} A")
    area_m2 = (mirror.n_ref + mirror.n_out) * mirror.unit_w_um * mirror.l_um * 1e-12
    return EPS_OX / TOX_LV * area_m2 * V_GATE / ibias_a * 1e9


def choose_mirror(mirrors, tail_a, most_a=None, limit_ns=GATE_NS, step_a=1e-6):
    """The mirror of the highest ratio whose gates charge within limit_ns, with its IBIAS;
    on equal ratios the first named. IBIAS is the least on its step that gives tail_a, raised
    where the gates ask more to charge in time, as long as the tail stays at most most_a."""
    fits = []
    for mirror in mirrors:
        ibias = reference(tail_a, mirror.ratio, step_a)
        if gate_charge_ns(mirror, ibias) > limit_ns and most_a is not None:
            needed = gate_charge_ns(mirror, 1.0) / limit_ns
            ibias = max(ibias, math.ceil(needed / step_a - 1e-9) * step_a)
            if ibias * mirror.ratio > most_a:
                continue
        if gate_charge_ns(mirror, ibias) <= limit_ns:
            fits.append((mirror, ibias))
    if not fits:
        raise DesignError(f"no mirror charges its gates within {limit_ns} ns")
    return max(fits, key=lambda f: f[0].ratio)
