# ============================================================================
# bases.py                    settled varactor bases under the tank's swing
# ============================================================================
# The varactor's base-collector junctions are driven forward on signal peaks,
# and the rectified current sinks each base group until the mean junction
# current over a period equals the current that the base rppd feeds from VB
# (architecture, section 2.4.2). For an exponential junction
#     I(v) = Is (exp(v / (n VT)) - 1)
# driven at v = V + A cos(theta), the mean over a period is
#     Is (exp(V / (n VT)) I0(A / (n VT)) - 1)
# with I0 the modified Bessel function of order 0. Is and n VT come from the
# kit's model at the corner, as a fit of the junction's DC current (the cover
# bench takes it from an operating point sweep of one device). VB is the
# generator's output, which falls with the current drawn from it through its
# output resistance. Standard library only.

import math
from dataclasses import dataclass

BISECTIONS = 200


class BasesError(ValueError):
    """A settled state that cannot be computed from what was given."""


def bessel_i0_scaled(x):
    """exp(-x) I0(x) for x >= 0, by its series below 100 and its asymptotic form above."""
    if x < 0 or not math.isfinite(x):
        raise BasesError(f"I0 of {x!r}: the argument must be finite and not negative")
    if x < 100:
        term, total, k = 1.0, 1.0, 0
        while term > 1e-17 * total:
            k += 1
            term *= (x / 2) ** 2 / k ** 2
            total += term
        return total * math.exp(-x)
    # Abramowitz and Stegun 9.7.1
    inv = 1 / (8 * x)
    return (1 + inv + 9 * inv ** 2 / 2 + 225 * inv ** 3 / 6) / math.sqrt(2 * math.pi * x)


@dataclass(frozen=True)
class Junction:
    """I = is_a (exp(v / nvt_v) - 1) for one device, amperes and volts."""
    is_a:   float
    nvt_v:  float

    def __post_init__(self):
        if not (self.is_a > 0 and math.isfinite(self.is_a)):
            raise BasesError(f"saturation current {self.is_a!r} A is not positive")
        if not (0.005 < self.nvt_v < 0.2):
            raise BasesError(f"n VT of {self.nvt_v!r} V lies outside 5 mV to 200 mV")

    def current(self, v):
        return self.is_a * math.expm1(v / self.nvt_v)

    def mean_current(self, v, amplitude):
        """Mean of the current over a period of v + amplitude cos(theta)."""
        if amplitude < 0 or not math.isfinite(amplitude):
            raise BasesError(f"amplitude {amplitude!r} V is not a finite value of at least 0")
        x = amplitude / self.nvt_v
        return self.is_a * (math.exp(v / self.nvt_v + x) * bessel_i0_scaled(x) - 1)


def fit_junction(volts, amps):
    """Is and n VT from DC points of one junction's forward current, by a straight line
    through ln I against V; every point must be forward and carry a positive current."""
    points = [(float(v), float(i)) for v, i in zip(volts, amps)]
    if len(points) < 2 or len(points) != len(volts) or len(points) != len(amps):
        raise BasesError("a junction fit needs two or more (V, I) points of equal count")
    if any(not (math.isfinite(v) and math.isfinite(i)) for v, i in points):
        raise BasesError("NaN or infinite junction point")
    if any(i <= 0 for _, i in points):
        raise BasesError("a junction point without forward current")
    if len({v for v, _ in points}) != len(points):
        raise BasesError("two junction points at one voltage")
    n = len(points)
    mx = sum(v for v, _ in points) / n
    my = sum(math.log(i) for _, i in points) / n
    sxx = sum((v - mx) ** 2 for v, _ in points)
    sxy = sum((v - mx) * (math.log(i) - my) for v, i in points)
    slope = sxy / sxx
    if slope <= 0:
        raise BasesError("the junction current does not rise with voltage")
    return Junction(math.exp(my - slope * mx), 1 / slope)


@dataclass(frozen=True)
class Group:
    """One base group: `devices` junctions fed from VB through `r_ohm`."""
    devices: int
    r_ohm:   float


@dataclass(frozen=True)
class Settled:
    vb_v:    float      # VB under the load of every group
    base_v:  float      # mean base voltage of each group
    drawn_a: float      # current that the groups draw from VB in all


def settle(junction, group, groups, vtune, amplitude, vb_op, base_op, r_out_ohm):
    """Settled mean base voltage and VB for a base swing of `amplitude` (V, single-ended
    at the base), every group alike.

    At the operating point (no swing) the bases stand at base_op and VB at vb_op. With the
    swing, each group's rppd feeds (VB - base) / r_ohm = devices x the junction's mean
    current at base - vtune, and VB falls from vb_op by r_out_ohm times the extra current
    that the groups draw. Solved by bisection on the base voltage; fails where no
    solution lies between VB + 0.1 V and VB - 1 V."""
    if not (group.devices >= 1 and group.r_ohm > 0 and groups >= 1):
        raise BasesError(f"{groups} groups of {group.devices} devices behind "
                         f"{group.r_ohm} ohm: nothing to settle")
    if r_out_ohm < 0 or not math.isfinite(r_out_ohm):
        raise BasesError(f"VB's output resistance {r_out_ohm!r} ohm is not a finite value of at least 0")
    drawn_op = groups * (vb_op - base_op) / group.r_ohm

    def vb_of(base):
        # VB with the groups' current at this base voltage: VB = vb_op - r_out (I - I_op),
        # I = groups (VB - base) / r, solved for VB
        k = groups * r_out_ohm / group.r_ohm
        return (vb_op + r_out_ohm * drawn_op + k * base) / (1 + k)

    def excess(base):
        vb = vb_of(base)
        return (vb - base) / group.r_ohm - group.devices * junction.mean_current(base - vtune, amplitude)

    high = vb_op + 0.1
    low = vb_op - 1.0
    if excess(high) > 0 or excess(low) < 0:
        raise BasesError(f"no settled base between {low:.3f} V and {high:.3f} V")
    for _ in range(BISECTIONS):
        mid = (low + high) / 2
        if excess(mid) > 0:
            low = mid
        else:
            high = mid
        if high - low < 1e-9:
            break
    base = (low + high) / 2
    vb = vb_of(base)
    return Settled(vb, base, groups * (vb - base) / group.r_ohm)
