# ============================================================================
# test_vco_bases.py           settled varactor bases under the tank's swing
# ============================================================================

import math

import numpy as np
import pytest

from lcosc.vco.bases import (BasesError, Group, Junction, bessel_i0_scaled, fit_junction,
                             settle)

JUNCTION = Junction(is_a=2e-17, nvt_v=0.0262)
GROUP = Group(devices=14, r_ohm=21000.0)


@pytest.mark.parametrize("x", [0.0, 0.5, 3.0, 15.0, 40.0, 99.9, 100.1, 300.0])
def test_i0_against_numpy(x):
    assert bessel_i0_scaled(x) == pytest.approx(np.i0(x) * math.exp(-x), rel=1e-6)


def test_i0_of_a_bad_argument_fails():
    with pytest.raises(BasesError):
        bessel_i0_scaled(-1.0)
    with pytest.raises(BasesError):
        bessel_i0_scaled(float("inf"))


@pytest.mark.parametrize("v, amplitude", [(0.3, 0.0), (0.2, 0.1), (0.1, 0.4)])
def test_mean_current_against_the_average_over_a_period(v, amplitude):
    theta = np.linspace(0, 2 * math.pi, 20001)[:-1]
    mean = np.mean(JUNCTION.is_a * np.expm1((v + amplitude * np.cos(theta)) / JUNCTION.nvt_v))
    assert JUNCTION.mean_current(v, amplitude) == pytest.approx(mean, rel=1e-6)


def test_fit_recovers_the_junction():
    volts = [0.45, 0.50, 0.55, 0.60]
    amps = [JUNCTION.is_a * math.exp(v / JUNCTION.nvt_v) for v in volts]
    fit = fit_junction(volts, amps)
    assert fit.is_a == pytest.approx(JUNCTION.is_a, rel=1e-6)
    assert fit.nvt_v == pytest.approx(JUNCTION.nvt_v, rel=1e-9)
    # the points in the other order give the same junction
    again = fit_junction(volts[::-1], amps[::-1])
    assert again.is_a == pytest.approx(fit.is_a, rel=1e-9)


@pytest.mark.parametrize("volts, amps, message", [
    ([0.5], [1e-9], "two or more"),
    ([0.5, 0.6], [1e-9], "two or more"),
    ([0.5, 0.6], [1e-9, 0.0], "without forward current"),
    ([0.5, 0.6], [1e-9, float("nan")], "NaN"),
    ([0.5, 0.5], [1e-9, 2e-9], "one voltage"),
    ([0.5, 0.6], [2e-9, 1e-9], "does not rise"),
])
def test_garbled_junction_points_fail(volts, amps, message):
    with pytest.raises(BasesError, match=message):
        fit_junction(volts, amps)


def test_junction_outside_its_range_fails():
    with pytest.raises(BasesError, match="n VT"):
        Junction(1e-17, 0.3)
    with pytest.raises(BasesError, match="saturation"):
        Junction(0.0, 0.026)


def operating_base(vb, vtune):
    # the base with no swing: (vb - base) / r = devices I(base - vtune), by bisection
    low, high = vb - 1, vb
    for _ in range(200):
        mid = (low + high) / 2
        if (vb - mid) / GROUP.r_ohm > GROUP.devices * JUNCTION.current(mid - vtune):
            low = mid
        else:
            high = mid
    return (low + high) / 2


def test_no_swing_keeps_the_operating_point():
    base_op = operating_base(0.3, 0.0)
    result = settle(JUNCTION, GROUP, 18, 0.0, 0.0, 0.3, base_op, 800.0)
    assert result.base_v == pytest.approx(base_op, abs=1e-6)
    assert result.vb_v == pytest.approx(0.3, abs=1e-6)


def test_swing_sinks_the_base_and_balances_the_feed():
    base_op = operating_base(0.3, 0.0)
    result = settle(JUNCTION, GROUP, 18, 0.0, 0.4, 0.3, base_op, 800.0)
    assert result.base_v < base_op
    # the feed through the rppd equals the devices' mean current at the settled base
    feed = (result.vb_v - result.base_v) / GROUP.r_ohm
    assert feed == pytest.approx(GROUP.devices * JUNCTION.mean_current(result.base_v, 0.4), rel=1e-5)
    # VB falls by r_out times the extra current the 18 groups draw
    extra = result.drawn_a - 18 * (0.3 - base_op) / GROUP.r_ohm
    assert 0.3 - result.vb_v == pytest.approx(800.0 * extra, rel=1e-6)


def test_a_larger_swing_sinks_further_and_a_stiff_vb_stays():
    base_op = operating_base(0.3, 0.0)
    small = settle(JUNCTION, GROUP, 18, 0.0, 0.2, 0.3, base_op, 0.0)
    large = settle(JUNCTION, GROUP, 18, 0.0, 0.5, 0.3, base_op, 0.0)
    assert large.base_v < small.base_v
    assert small.vb_v == large.vb_v == pytest.approx(0.3)


def test_reverse_biased_junctions_stay_at_vb():
    # VTUNE = 1.08 V: the junction stays reverse biased over a 0.4 V swing
    base_op = operating_base(0.3, 1.08)
    result = settle(JUNCTION, GROUP, 18, 1.08, 0.4, 0.3, base_op, 800.0)
    assert result.base_v == pytest.approx(0.3, abs=1e-4)


def test_swing_beyond_any_balance_fails():
    with pytest.raises(BasesError, match="no settled base"):
        settle(JUNCTION, GROUP, 18, 0.0, 2.5, 0.3, 0.3, 800.0)


@pytest.mark.parametrize("args, message", [
    ((JUNCTION, Group(0, 21000.0), 18, 0.0, 0.4, 0.3, 0.3, 800.0), "nothing to settle"),
    ((JUNCTION, GROUP, 0, 0.0, 0.4, 0.3, 0.3, 800.0), "nothing to settle"),
    ((JUNCTION, GROUP, 18, 0.0, 0.4, 0.3, 0.3, -1.0), "output resistance"),
    ((JUNCTION, GROUP, 18, 0.0, -0.1, 0.3, 0.3, 800.0), "amplitude"),
])
def test_bad_inputs_fail(args, message):
    with pytest.raises(BasesError, match=message):
        settle(*args)
