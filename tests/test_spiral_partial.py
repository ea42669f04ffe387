# ============================================================================
# test_spiral_partial.py      partial-inductance sum over bars and spirals
# ============================================================================

import dataclasses
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lcosc.spiral import model
from lcosc.spiral.layout import LayoutError, Plan
from lcosc.spiral.model import SIZES, Spiral
from lcosc.spiral.partial import (FAR, JOINT_UM, Bar, Path, PartialError, gmd_rectangle, log_gmd,
                                  mutual_inductance, path_of, self_inductance)

MU0 = 4e-7 * math.pi
KIT = Spiral("octagon", 2, 2.0, 2.1, 25.84, "single")


@pytest.fixture(scope="module")
def stack():
    return model.read_stack()


def polygon(sides, radius, side, name="side"):
    """Regular polygon, corners on the circle, bars of a square section."""
    corners = [(radius * math.cos(2 * math.pi * k / sides), radius * math.sin(2 * math.pi * k / sides))
               for k in range(sides + 1)]
    return Path([Bar(p, q, side, side, 0.0, f"{name} {k}") for k, (p, q) in enumerate(zip(corners, corners[1:]))])


# ----------------------------------------------------------------------------
# Geometric mean distances
# ----------------------------------------------------------------------------

def test_gmd_of_a_square_and_a_strip():
    # Rosa: a square of side a, 0.44705 a; a strip w wide and t << w thick,
    # w exp(-3/2 + pi t / 3 w) to first order, 8 exp(-1.5 + 1.309e-4) = 1.785275 um
    assert gmd_rectangle(1.0, 1.0) == pytest.approx(0.44705, abs=1e-5)
    assert gmd_rectangle(8.0, 0.001) == pytest.approx(1.785275, abs=1e-6)
    assert math.exp(log_gmd(0.0, 0.0, 3.0, 3.0, 3.0, 3.0)) == pytest.approx(0.44705 * 3, rel=1e-5)


def test_gmd_of_two_strips_side_by_side():
    # strips 8 um wide, centres 10.5 um apart, in one plane (Grover):
    # ln g = -3/2 + [(d+w)^2 ln(d+w) + (d-w)^2 ln(d-w) - 2 d^2 ln d] / (2 w^2)
    #      = -1.5 + [342.25 * 2.917771 + 6.25 * 0.916291 - 220.5 * 2.351375] / 128
    #      = -1.5 + (998.6071 + 5.7268 - 518.4782) / 128 = 2.295748, g = 9.93185 um
    assert math.exp(log_gmd(10.5, 0.0, 8.0, 0.001, 8.0, 0.001)) == pytest.approx(9.93185, abs=1e-4)


@pytest.mark.parametrize("dz", [0.0, 1.3])
def test_gmd_corner_sum_meets_its_series_at_the_switch(dz):
    # 1 nm either side of FAR sizes between the centres: one method each side
    size = 8.0
    across = math.sqrt((FAR * size) ** 2 - dz ** 2)
    near = log_gmd(across - 0.001, dz, 8.0, 3.0, 6.0, 2.0)
    far = log_gmd(across + 0.001, dz, 8.0, 3.0, 6.0, 2.0)
    assert far - near == pytest.approx(0.002 * across / (FAR * size) ** 2, abs=2e-6)


def test_too_thin_a_section_fails():
    with pytest.raises(PartialError, match="too thin"):
        gmd_rectangle(8.0, 1e-5)
    with pytest.raises(PartialError, match="too thin"):
        log_gmd(10.0, 0.0, 8.0, 1e-5, 8.0, 3.0)


# ----------------------------------------------------------------------------
# Bars
# ----------------------------------------------------------------------------

def test_one_bar_against_grovers_bar_formula():
    # 100 um long, 8 x 3 um: L = 0.002 l [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l] uH, l in cm
    #   = 2e-5 uH * [ln(200 / 11) + 0.5 + 0.2235 * 11 / 100]
    #   = 20 pH * (2.900422 + 0.5 + 0.024585) = 68.500 pH
    # the code takes the exact GMD, 2.4601 um against 0.2235 (w + t) = 2.4585 um, and
    # the exact filament form where Grover rounds ln(1 / 0.2235) - 1 to 1/2
    bar = Bar((0.0, 0.0), (100.0, 0.0), 8.0, 3.0, 0.0, "bar")
    assert self_inductance(bar) * 1e12 == pytest.approx(68.500, rel=1e-3)


def test_two_parallel_bars_against_grovers_filaments():
    # 100 um long, 10 um apart: M = mu0 / 2 pi l [asinh(l / d) - sqrt(1 + d^2 / l^2) + d / l]
    #   = 2e-7 * 100e-6 * (2.998223 - 1.004988 + 0.1) = 2e-11 * 2.093235 = 41.865 pH
    # 1 x 1 um sections, whose GMD is the centre distance to 1e-6
    a = Bar((0.0, 0.0), (100.0, 0.0), 1.0, 1.0, 0.0, "a")
    b = Bar((0.0, 10.0), (100.0, 10.0), 1.0, 1.0, 0.0, "b")
    assert mutual_inductance(a, b) * 1e12 == pytest.approx(41.865, abs=0.001)


def test_a_bar_split_in_two_on_its_line_sums_to_the_whole():
    # self(a + b) = self(a) + self(b) + 2 M(a, b): one Neumann integral, cut in two
    whole = Bar((0.0, 0.0), (100.0, 0.0), 8.0, 3.0, 0.0, "whole")
    first = Bar((0.0, 0.0), (37.0, 0.0), 8.0, 3.0, 0.0, "first")
    second = Bar((37.0, 0.0), (100.0, 0.0), 8.0, 3.0, 0.0, "second")
    parts = self_inductance(first) + self_inductance(second) + 2 * mutual_inductance(first, second)
    assert parts == pytest.approx(self_inductance(whole), rel=1e-9)


def test_filaments_of_a_bar_agree_with_its_gmd():
    # GMDs compose exactly, so the split differs only by the bar's finite length
    bar = Bar((0.0, 0.0), (100.0, 0.0), 8.0, 3.0, 0.0, "bar")
    assert self_inductance(bar.split(8, 4)) == pytest.approx(self_inductance(bar), rel=3e-3)
    other = Bar((0.0, 10.5), (100.0, 10.5), 8.0, 3.0, 0.0, "other")
    assert mutual_inductance(bar.split(4, 2), other.split(4, 2)) == pytest.approx(
        mutual_inductance(bar, other), rel=1e-3)


@pytest.mark.parametrize("degrees", [45.0, 60.0, 135.0])
def test_oblique_filaments_meeting_at_a_point_against_grover(degrees):
    # two filaments of 50 and 80 um leaving one point at an angle e (Grover):
    # M = mu0 / 4 pi * 2 cos e [l atanh(m / (l + R)) + m atanh(l / (m + R))], R^2 = l^2 + m^2 - 2 l m cos e
    l, m, e = 50.0, 80.0, math.radians(degrees)
    r = math.sqrt(l * l + m * m - 2 * l * m * math.cos(e))
    hand = 1e-13 * 2 * math.cos(e) * (l * math.atanh(m / (l + r)) + m * math.atanh(l / (m + r)))
    a = Bar((0.0, 0.0), (l, 0.0), 0.01, 0.01, 0.0, "a")
    b = Bar((0.0, 0.0), (m * math.cos(e), m * math.sin(e)), 0.01, 0.01, 0.0, "b")
    assert mutual_inductance(a, b) == pytest.approx(hand, rel=1e-6)
    assert mutual_inductance(a.reversed(), b) == pytest.approx(-hand, rel=1e-6)


def test_perpendicular_bars_have_no_mutual():
    a = Bar((0.0, 0.0), (50.0, 0.0), 8.0, 3.0, 0.0, "a")
    b = Bar((50.0, 0.0), (50.0, 40.0), 8.0, 3.0, 5.0, "b")
    assert mutual_inductance(a, b) == 0.0


def test_a_reversed_current_flips_its_mutuals_and_keeps_its_self():
    a = Bar((0.0, 0.0), (60.0, 0.0), 8.0, 3.0, 12.73, "a")
    b = Bar((0.0, 10.5), (45.0, 10.5), 6.0, 2.0, 7.43, "b")
    c = Bar((70.0, 5.0), (100.0, 35.0), 8.0, 3.0, 12.73, "c")
    flipped = b.reversed()
    assert self_inductance(flipped) == self_inductance(b)
    assert mutual_inductance(a, flipped) == pytest.approx(-mutual_inductance(a, b), rel=1e-12)
    assert mutual_inductance(flipped, c) == pytest.approx(-mutual_inductance(b, c), rel=1e-12)
    assert mutual_inductance(a, c) != 0


@pytest.mark.parametrize("pair", ["parallel", "oblique"])
def test_mutuals_of_unequal_bars_in_both_orders(pair):
    a = Bar((0.0, 0.0), (60.0, 0.0), 8.0, 3.0, 12.73, "a")
    if pair == "parallel":
        b = Bar((-20.0, 12.0), (25.0, 12.0), 6.0, 2.0, 7.43, "b")
    else:
        b = Bar((70.0, 5.0), (90.0, 45.0), 6.0, 2.0, 7.43, "b")
    assert mutual_inductance(a, b) == pytest.approx(mutual_inductance(b, a), rel=1e-9)


# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sides", [64, 128])
@pytest.mark.parametrize("current", ["surface", "uniform"])
def test_polygon_against_a_circular_loop(sides, current):
    # R = 1000 um, wire radius a = 1 um: L = mu0 R (ln(8 R / a) - 2) with the current on the
    # wire's surface, whose GMD is a, and - 7/4 with uniform current, GMD a exp(-1/4).
    # A square section of side s has GMD 0.44705 s: s = a / 0.44705 = 2.2369 um for the
    # surface and s = 0.77880 a / 0.44705 = 1.7421 um for uniform current.
    # mu0 R (ln 8000 - 2) = 1.2566e-9 * 6.98720 = 8.7804 nH; with - 7/4, 9.0945 nH
    radius, wire = 1000.0, 1.0
    own = wire * (1.0 if current == "surface" else math.exp(-0.25))
    hand = {"surface": 8.7804e-9, "uniform": 9.0945e-9}[current]
    loop = polygon(sides, radius, own / gmd_rectangle(1.0, 1.0))
    assert loop.inductance().total == pytest.approx(hand, rel=5e-3)


@pytest.mark.xfail(strict=True, reason="adjacent bars that meet at a small angle are taken as "
                                       "centre-line filaments, which over-count each joint by "
                                       "about the section's GMD; 256 sides give +0.57 %")
def test_polygon_of_many_sides_against_a_circular_loop():
    loop = polygon(256, 1000.0, 1.0 / gmd_rectangle(1.0, 1.0))
    assert loop.inductance().total == pytest.approx(8.7804e-9, rel=5e-3)


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

def chain(*points, width=8.0):
    return [Bar(p, q, width, 3.0, 0.0, f"bar {k}") for k, (p, q) in enumerate(zip(points, points[1:]))]


def test_path_sums_every_term():
    bars = chain((0.0, 0.0), (50.0, 0.0), (50.0, 40.0), (0.0, 40.0))
    total = Path(bars).inductance()
    own = sum(self_inductance(bar) for bar in bars)
    mutual = 2 * mutual_inductance(bars[0], bars[2])
    assert total.own == pytest.approx(own, rel=1e-12)
    assert total.mutual == pytest.approx(mutual, rel=1e-12)
    assert total.total == pytest.approx(own + mutual, rel=1e-12)
    # the U's facing sides carry opposite currents
    assert total.mutual < 0


@pytest.mark.parametrize("gap, joined", [(JOINT_UM - 1e-4, True), (JOINT_UM + 1e-4, False)])
def test_gap_in_a_path(gap, joined):
    bars = chain((0.0, 0.0), (50.0, 0.0)) + chain((50.0 + gap, 0.0), (50.0 + gap, 40.0))
    if joined:
        Path(bars)
        return
    with pytest.raises(PartialError, match=r"bar 1 'bar 0' starts 0\.0011 um from the end of bar 0"):
        Path(bars)


@pytest.mark.parametrize("length, valid", [(JOINT_UM + 1e-4, True), (JOINT_UM - 1e-4, False)])
def test_zero_length_bar(length, valid):
    if valid:
        Path([Bar((0.0, 0.0), (length, 0.0), 8.0, 3.0, 0.0, "stub")])
        return
    with pytest.raises(PartialError, match="bar 'stub' has zero length"):
        Path([Bar((0.0, 0.0), (50.0, 0.0), 8.0, 3.0, 0.0, "first"),
              Bar((50.0, 0.0), (50.0 + length, 0.0), 8.0, 3.0, 0.0, "stub")])


@pytest.mark.parametrize("changes, message", [({"width": 0.0}, "positive"),
                                              ({"thickness": -1.0}, "positive"),
                                              ({"z": math.nan}, "finite"),
                                              ({"end": (50.0,)}, r"\(x, y\)"),
                                              ({"nw": 0}, "filament counts")])
def test_bad_bar_fails(changes, message):
    values = dict(start=(0.0, 0.0), end=(50.0, 0.0), width=8.0, thickness=3.0, z=0.0, name="bad")
    with pytest.raises(PartialError, match=message):
        Bar(**dict(values, **changes))


def test_empty_path_and_overlapping_bars_fail():
    with pytest.raises(PartialError, match="at least one bar"):
        Path([])
    there, back = chain((0.0, 0.0), (50.0, 0.0), (20.0, 0.0))
    with pytest.raises(PartialError, match="overlap on one line"):
        Path([there, back]).inductance()


# ----------------------------------------------------------------------------
# Spiral cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(SIZES) + ["kit"])
def test_spiral_path_runs_from_la_to_lb(name, stack):
    # the winding's centre line is the model's turns, plus 2 p (sqrt 2 - 1) at each
    # crossing, whose two 45 degree bars run p across and p down, less the inner turn's gap
    # between the lead centres; octagon diagonals fall on the 5 nm grid, 1e-4 at most
    spiral = KIT if name == "kit" else SIZES[name]
    plan = Plan(spiral)
    path = path_of(spiral, stack=stack)
    pins = plan.leads(spiral.device == "inductor3")
    floor = plan.floor() / 1000
    assert path.bars[0].start == pytest.approx(((pins["LA"][0] + pins["LA"][2]) / 2000, floor))
    assert path.bars[-1].end == pytest.approx(((pins["LB"][0] + pins["LB"][2]) / 2000, floor))

    winding = sum(bar.length for bar in path.bars if " lead" not in bar.name)
    pitch = plan.pitch / 1000
    expected = (spiral.length_um + (spiral.turns - 1) * 2 * pitch * (math.sqrt(2) - 1)
                - (2 * plan.port + plan.width) / 1000)
    assert winding == pytest.approx(expected, rel=1e-4)
    assert sorted({bar.z for bar in path.bars}) == pytest.approx(
        sorted({(m.height + m.thickness / 2) * 1e6 for m in (stack["TopMetal1"], stack["TopMetal2"])}))


def test_spiral_path_in_both_orders(stack):
    spiral = SIZES["spiral_n3"]
    there = path_of(spiral, stack=stack).inductance().total
    back = path_of(spiral, ends=("LB", "LA"), stack=stack).inductance().total
    assert back == pytest.approx(there, rel=1e-9)


def test_centre_tap_halves(stack):
    # the two halves of inductor3 are mirror images through x = 0 but for the crossings
    spiral = SIZES["spiral_n3"]
    whole = path_of(spiral, stack=stack).inductance().total
    first = path_of(spiral, ends=("LA", "LC"), stack=stack).inductance().total
    second = path_of(spiral, ends=("LC", "LB"), stack=stack).inductance().total
    assert first == pytest.approx(second, rel=5e-3)
    assert first + second < whole


def test_thinner_metal_gives_more_l(stack):
    # the kit's 3 um and 2 um, then both metals 0.1 um and 0.001 um
    spiral = SIZES["spiral_n2"]
    values = [path_of(spiral, stack=stack, thickness_um=t).inductance().total for t in (None, 0.1, 0.001)]
    assert values[0] < values[1] < values[2]


def test_tank_leads(stack):
    spiral = SIZES["spiral_n2"]
    bare = path_of(spiral, stack=stack)
    led = path_of(spiral, stack=stack, leads_um=60.0, lead_pitch_um=20.0)
    # spiral_n2's pins are 20 um apart: the leads go straight on, with no jog
    assert len(led.bars) == len(bare.bars) + 2
    assert led.bars[0].length == pytest.approx(60.0) and led.bars[-1].length == pytest.approx(60.0)
    assert led.inductance().total > bare.inductance().total

    # the kit's pins are 8 um apart: a 6 um jog on each side
    jogged = path_of(KIT, stack=stack, leads_um=60.0, lead_pitch_um=20.0)
    assert [bar.length for bar in jogged.bars[:2]] == pytest.approx([60.0, 6.0])


@pytest.mark.parametrize("spiral, options, message", [
    (SIZES["spiral_two_n3"], {"ends": ("LA", "LC")}, "not two of LA, LB"),
    (SIZES["spiral_n3"], {"ends": ("LA", "LA")}, "not two of"),
    (SIZES["spiral_n3"], {"ends": ("LA", "LX")}, "not two of"),
    (SIZES["spiral_n3"], {"ends": ("LA", "LC"), "leads_um": 60.0}, "LA and LB only"),
    (SIZES["spiral_n3"], {"leads_um": 60.0, "lead_pitch_um": 8.0}, "overlap at a pitch"),
])
def test_bad_path_requests_fail(spiral, options, message, stack):
    with pytest.raises(PartialError, match=message):
        path_of(spiral, stack=stack, **options)


def test_spiral_the_generator_refuses_fails(stack):
    with pytest.raises(LayoutError, match="inner diameter too small"):
        path_of(Spiral("octagon", 3, 8.0, 2.5, 20.0, "single"), stack=stack)


@pytest.mark.xfail(strict=True, reason="a parallel spiral is taken as its TopMetal2 path; its "
                                       "TopMetal1 shunt, which thickens the conductor, is left out")
def test_parallel_spiral_counts_its_shunt(stack):
    single = dataclasses.replace(SIZES["spiral_p2"], scheme="single")
    assert path_of(SIZES["spiral_p2"], stack=stack).inductance().total < \
        path_of(single, stack=stack).inductance().total


@pytest.mark.xfail(strict=True, reason="the path changes metal at each TopVia2 pad without the "
                                       "vias' own height, about 5 um a via")
def test_path_counts_the_via_drops(stack):
    path = path_of(SIZES["spiral_n2"], stack=stack)
    bottom = max(path.bars, key=lambda bar: bar.z).z - min(path.bars, key=lambda bar: bar.z).z
    assert path.length == pytest.approx(sum(bar.length for bar in path.bars) + 4 * bottom)
    assert any(np.isclose(bar.direction[2], 1.0) for bar in path.bars)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def test_flow_table(tmp_path):
    out = tmp_path / "table.rst"
    done = subprocess.run([sys.executable, "flow/spiral_partial.py", "--rst", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    # model, sheet and Wheeler, three sums with their split, the leads, then the verdict
    rows = {line.split()[0]: [float(v) for v in line.split()[1:14]]
            for line in done.stdout.splitlines() if line.split() and line.split()[0] in
            set(SIZES) | {"kit_inductor3"}}
    assert set(rows) == set(SIZES) | {"kit_inductor3"}
    for name, values in rows.items():
        sheet = values[1]
        partial = values[3:12]
        for total, own, mutual in zip(partial[0::3], partial[1::3], partial[2::3]):
            assert total == pytest.approx(own + mutual, abs=0.0015)
        spiral = KIT if name == "kit_inductor3" else SIZES[name]
        assert sheet == pytest.approx(model.inductance_sheet(spiral) * 1e9, abs=5e-4)
        # thinner metal, more L
        assert partial[0] < partial[3] <= partial[6]
    assert "kit_inductor3" in out.read_text() and "221.5 pH" in out.read_text()


# ----------------------------------------------------------------------------
# The model against the sum, and the generated tables
# ----------------------------------------------------------------------------

ODD_TURNS = {"spiral_n3", "spiral_two_n3"}


# the parallel cells' L is checked against the filament solve with both metals
# (tests/test_spiral_check.py), since this sum follows the TopMetal2 path alone
@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(
    strict=True, reason="3-turn cell: the model stands 3.8 % above the sum, an open item "
                        "(lcosc:model:spiral_inductance_odd_turns)")) if name in ODD_TURNS else name
    for name, spiral in model.SIZES.items() if spiral.scheme == "single"])
def test_model_within_three_percent_of_the_sum(name):
    stack = model.read_stack()
    spiral = model.SIZES[name]
    total = path_of(spiral, stack=stack).inductance().total
    assert model.inductance(spiral, stack) == pytest.approx(total, rel=0.03)


def test_inductance_tables_are_current(tmp_path):
    rst, grid = tmp_path / "cells.rst", tmp_path / "grid.rst"
    done = subprocess.run([sys.executable, "flow/spiral_partial.py", "--rst", str(rst), "--grid", str(grid)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert rst.read_text() == (ROOT / "doc" / "spiral_inductance.rst").read_text()
    assert grid.read_text() == (ROOT / "doc" / "spiral_inductance_grid.rst").read_text()
