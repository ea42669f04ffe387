# ============================================================================
# test_spiral_check.py        model L against the filament solve
# ============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from lcosc.spiral import check, model
from lcosc.spiral.check import CheckError, Point, Result
from lcosc.spiral.model import SIZES, Spiral
from lcosc.spiral.solve import solve_parallel, solve_spiral
from lcosc.vco import design
from lcosc.vco.chosen import CHOSEN
from lcosc.vco.design import DesignError

sys.path.insert(0, str(ROOT / "flow"))
import spiral_check  # noqa: E402

TABLE = ROOT / "doc" / "spiral_inductance_solve.csv"
HEADER = ",".join(check.FIELDS)
N2 = Spiral("octagon", 2, 8.0, 2.5, 120.0, "single")


@pytest.fixture(scope="module")
def stack():
    return model.read_stack()


@pytest.fixture(scope="module")
def table():
    return check.read_table(TABLE)


def line(name="a", shape="octagon", turns="2", width="8", l_dc="1.0", l_ac="0.99", scheme="single"):
    return f"{name},{shape},{turns},{width},2.5,120,{scheme},inductor3,no,6x3,{l_dc},{l_ac},1.0"


def point(name, solve_nh):
    return Point(name, N2, "6x3", solve_nh, solve_nh, 1.0)


# ----------------------------------------------------------------------------
# Comparison: limit, order, input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error, missed", [(0.0299, False), (0.0301, True), (-0.0299, False), (-0.0301, True)])
def test_just_inside_and_just_past_three_percent(stack, error, missed):
    results = check.compare([point("a", 1.0)], stack, model_l=lambda s: (1 + error) * 1e-9)
    assert (check.misses(results) == results) is missed


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_first_in_both_orders(stack, order):
    solves = {"a": 1 / 1.02, "b": 1 / 0.965}
    results = check.compare([point(name, solves[name]) for name in order], stack, model_l=lambda s: 1e-9)
    assert [r.name for r in results] == ["b", "a"]
    assert results[0].error == pytest.approx(-0.035)
    assert [r.name for r in check.misses(results)] == ["b"]


def test_equal_errors_keep_the_name_order(stack):
    results = check.compare([point("b", 1.0), point("a", 1.0)], stack, model_l=lambda s: 1.05e-9)
    assert [r.name for r in results] == ["a", "b"]


def test_table_reads(tmp_path):
    path = tmp_path / "solve.csv"
    path.write_text(f"# a comment\n{HEADER}\n{line('a')}\n{line('b', scheme='parallel')}\n")
    points = check.read_table(path)
    assert [p.name for p in points] == ["a", "b"]
    assert points[1].spiral == Spiral("octagon", 2, 8.0, 2.5, 120.0, "parallel")
    assert points[0].l_ac_nh == 0.99


@pytest.mark.parametrize("text, message", [
    ("", "no column"),
    ("name,shape,turns\na,octagon,2\n", "no column"),
    (f"{HEADER}\n", "no point"),
    (f"{HEADER}\n{line(l_ac='x')}\n", "not understood"),
    (f"{HEADER}\n{line(l_ac='')}\n", "not understood"),
    (f"{HEADER}\n{line(turns='2.5')}\n", "not understood"),
    (f"{HEADER}\n{line(shape='circle')}\n", "not understood"),
    (f"{HEADER}\n{line(l_ac='-0.9')}\n", "not a positive"),
    (f"{HEADER}\n{line(l_ac='nan')}\n", "not a positive"),
    (f"{HEADER}\n{line('a')}\n{line('a')}\n", "twice"),
    (f"{HEADER}\n{line()[:-4]}\n", "not understood"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "solve.csv"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        check.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        check.read_table(tmp_path / "nokit.csv")
    done = subprocess.run([sys.executable, "flow/spiral_check.py", "--table", str(tmp_path / "nokit.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "No such file" in done.stdout


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def test_a_miss_needs_its_pending_row():
    results = [Result("oct_s3_w9_s2_d140", 1.05, 1.0), Result("oct_s2_w9_s2_d140", 1.01, 1.0)]
    assert spiral_check.judge(results, ["oct_?3_*"]) == ([], [])
    unlisted, stale = spiral_check.judge(results, ["squ_?3_*"])
    assert [r.name for r in unlisted] == ["oct_s3_w9_s2_d140"] and stale == ["squ_?3_*"]


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# note\nlcosc:model:spiral_inductance_odd_turns:oct_?3_*  up to 5 %\n"
                    "lcosc:row:area  no layout\n")
    assert spiral_check.listed_patterns(path) == ["oct_?3_*"]


def test_committed_table_against_the_pending_list():
    done = subprocess.run([sys.executable, "flow/spiral_check.py", "--pending", "signoff/pending"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# The committed table
# ----------------------------------------------------------------------------

def test_table_holds_every_cell_and_grid_point(table):
    names = {p.name for p in table}
    assert set(SIZES) <= names
    grid = {name for name, _ in check.grid()}
    assert names - set(SIZES) <= grid
    # every grid point that the generator draws was solved
    drawn = {name for name, spiral in check.grid() if model.joints_of(spiral) is not None}
    assert drawn <= names


def test_every_cell_and_the_vcos_spiral_within_three_percent(stack, table):
    results = {r.name: r for r in check.compare(table, stack)}
    assert abs(results["spiral_vco"].error) <= check.AGREE
    for name, spiral in SIZES.items():
        if spiral.turns != 3:
            assert abs(results[name].error) <= check.AGREE, name


def test_committed_comparison_is_current(tmp_path):
    rst = tmp_path / "check.rst"
    done = subprocess.run([sys.executable, "flow/spiral_check.py", "--rst", str(rst)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert rst.read_text() == (ROOT / "doc" / "spiral_inductance_check.rst").read_text()


@pytest.mark.parametrize("name", ["spiral_p2", "squ_s2_w6_s3_d60"])
def test_solve_of_the_table_again(stack, table, name):
    figures = {p.name: p for p in table}[name]
    spiral = figures.spiral
    solver = solve_parallel if spiral.scheme == "parallel" else solve_spiral
    dc, ac = solver(spiral, stack, freqs=(0.0, 2.44e9), split=(6, 3))
    assert dc.l * 1e9 == pytest.approx(figures.l_dc_nh, rel=1e-4)
    assert ac.l * 1e9 == pytest.approx(figures.l_ac_nh, rel=1e-4)


# ----------------------------------------------------------------------------
# The shunt term by hand
# ----------------------------------------------------------------------------

def gmd_stacked(width, t_low, t_high, dz, cells=(60, 8)):
    """GMD of two bars of one width, one above the other, centres dz apart: the mean of
    ln r over pairs of midpoints of cells x cells sub-rectangles."""
    nw, nt = cells
    x = (np.arange(nw) + 0.5) / nw * width
    low = (np.arange(nt) + 0.5) / nt * t_low - t_low / 2
    high = (np.arange(nt) + 0.5) / nt * t_high - t_high / 2 + dz
    xa, za = (a.ravel() for a in np.meshgrid(x, low))
    xb, zb = (a.ravel() for a in np.meshgrid(x, high))
    r = np.hypot(xa[:, None] - xb[None, :], za[:, None] - zb[None, :])
    return math.exp(np.log(r).mean())


def test_shunt_of_a_composite_section_by_hand(stack):
    # TopMetal1 under the whole winding (a geometry the generator does not draw), at DC:
    # the section's partial self inductance per um is mu0 / 2 pi (ln 2l - 1 - ln g), with
    # ln g = a^2 ln g1 + b^2 ln g2 + 2 a b ln g12 for the shares a of TopMetal1 and b of
    # TopMetal2, split by their sheet resistances; the shunt term is its change from b = 1
    spiral = Spiral("octagon", 2, 10.0, 2.0, 40.0, "parallel")
    assert model.joints_of(spiral) is None
    top1, top2 = stack["TopMetal1"], stack["TopMetal2"]
    t1, t2 = top1.thickness * 1e6, top2.thickness * 1e6
    dz = (top2.height + top2.thickness / 2 - top1.height - top1.thickness / 2) * 1e6
    a = top2.rsh / (top1.rsh + top2.rsh)
    b = 1 - a
    g1, g2 = 0.2235 * (10.0 + t1), 0.2235 * (10.0 + t2)
    g12 = gmd_stacked(10.0, t1, t2, dz)
    log_g = a * a * math.log(g1) + b * b * math.log(g2) + 2 * a * b * math.log(g12)
    hand = 2e-7 * 1e-6 * spiral.length_um * (math.log(g2) - log_g)
    own, _ = model.shunt_inductance(spiral, stack, 0.0)
    assert own == pytest.approx(hand, rel=0.01)
    # the metals swapped move it by over 2 %
    swapped = a * a * math.log(g2) + b * b * math.log(g1) + 2 * a * b * math.log(g12)
    assert abs(own / (2e-7 * 1e-6 * spiral.length_um * (math.log(g2) - swapped)) - 1) > 0.02


def test_shunt_term_against_the_solve_at_dc(stack):
    # both metals against TopMetal2 alone, by the filament solve of spiral_p2
    spiral = SIZES["spiral_p2"]
    both = solve_parallel(spiral, stack, freqs=(0.0,), split=(6, 3))[0].l
    path = solve_spiral(dataclass_single(spiral), stack, freqs=(0.0,), split=(6, 3))[0].l
    own, mutual = model.shunt_inductance(spiral, stack, 0.0)
    assert own + mutual == pytest.approx(both - path, rel=0.05)


def dataclass_single(spiral):
    import dataclasses
    return dataclasses.replace(spiral, scheme="single")


def test_single_spiral_has_no_shunt_term(stack):
    assert model.shunt_inductance(N2, stack) == (0.0, 0.0)
    with pytest.raises(model.ModelError, match="negative"):
        model.shunt_inductance(SIZES["spiral_p2"], stack, -1.0)


# ----------------------------------------------------------------------------
# The sizing code inside the grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    (dict(turns=5), "turns 5 lies outside 2 to 4"),
    (dict(width_um=12.5), "width 12.5 lies outside 6 to 12"),
    (dict(width_um=5.5), "width 5.5 lies outside 6 to 12"),
    (dict(space_um=3.5), "space 3.5 lies outside 2 to 3"),
    (dict(inner_um=260.01), "inner diameter 260.01 lies outside 60 to 260"),
    (dict(inner_um=59.99), "inner diameter 59.99 lies outside 60 to 260"),
])
def test_sizing_refuses_a_spiral_outside_the_grid(changes, message):
    import dataclasses
    spiral = dataclasses.replace(CHOSEN.spiral, **changes)
    with pytest.raises(DesignError, match=message):
        design.checked(spiral)


def test_sizing_grid_edges_are_inside():
    for spiral in (Spiral("octagon", 2, 6.0, 2.0, 60.0, "parallel"),
                   Spiral("square", 4, 12.0, 3.0, 260.0, "single")):
        assert design.checked(spiral) is spiral


def test_inner_diameter_search_refuses_outside_the_grid(stack):
    with pytest.raises(DesignError, match="width 13"):
        design.inner_for(2, 13.0, 2.0, 2.0, stack)


def test_search_stays_inside_the_grid():
    assert set(design.SEARCH_TURNS) <= set(check.GRID_TURNS)
    assert min(design.SEARCH_WIDTHS) >= min(check.GRID_WIDTHS)
    assert max(design.SEARCH_WIDTHS) <= max(check.GRID_WIDTHS)
    assert min(design.SEARCH_SPACES) >= min(check.GRID_SPACES)
    assert max(design.SEARCH_SPACES) <= max(check.GRID_SPACES)


def test_the_vcos_spiral_is_the_chosen_one():
    assert SIZES["spiral_vco"] == CHOSEN.spiral
