# ============================================================================
# test_spiral_model.py        spiral model against second calculations
# ============================================================================

import dataclasses
import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, klayout
from lcosc.spiral import model
from lcosc.spiral.model import SIZES, Metal, ModelError, Spiral
from lcosc.spiral.solve import SolveError, read_solve
from lcosc.spiral.netlist import (KIT_FORM, extracted, library, schematic, temperature_fit,
                                   values)

sys.path.insert(0, str(ROOT / "flow"))
import spirals_deck  # noqa: E402

TANK   = Spiral("octagon", 3, 8.0, 2.5, 120.0, "single")
SHIELD = Spiral("octagon", 3, 8.0, 2.5, 140.0, "parallel", shield=True)
N3     = Spiral("octagon", 3, 8.0, 2.5, 130.0, "single")


@pytest.fixture(scope="module")
def stack():
    return model.read_stack()


# ----------------------------------------------------------------------------
# Kit stack
# ----------------------------------------------------------------------------

def test_stack_of_the_kit(stack):
    assert stack["TopMetal2"].rsh == 0.011 and stack["TopMetal1"].rsh == 0.018
    assert stack["TopMetal2"].height > stack["TopMetal1"].height > stack["Metal5"].height


@pytest.mark.parametrize("case, message", [("itf_no_topmetal2.itf", "no CONDUCTOR TopMetal2"),
                                           ("itf_garbled.itf", "TopMetal2 not understood")])
def test_bad_stacks_fail(case, message):
    with pytest.raises(ModelError, match=message):
        model.read_stack(CASES / case)


def test_missing_stack_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_stack(tmp_path / "nokit.itf")


@pytest.mark.parametrize("changes, message", [({"shape": "hexagon"}, "shape"),
                                              ({"scheme": "triple"}, "scheme"),
                                              ({"turns": 0}, "turns"),
                                              ({"width_um": 0.0}, "positive"),
                                              ({"device": "inductor4"}, "device"),
                                              ({"shield_slot_um": 4.0}, "slot"),
                                              ({"shield_slot_um": 0.0}, "slot")])
def test_bad_geometry_fails(changes, message):
    values = dict(shape="octagon", turns=3, width_um=8.0, space_um=2.5, inner_um=120.0,
                  scheme="single")
    values.update(changes)
    with pytest.raises(ModelError, match=message):
        Spiral(**values)


def test_shield_slot_just_inside_its_pitch():
    assert Spiral("octagon", 3, 8.0, 2.5, 120.0, "single", shield=True,
                  shield_pitch_um=4.0, shield_slot_um=3.999).shield


# ----------------------------------------------------------------------------
# Inductance and resistance by hand
# ----------------------------------------------------------------------------

def test_inductance_against_wheeler():
    for shape in ("square", "octagon"):
        s = Spiral(shape, 3, 8.0, 2.5, 120.0, "single")
        assert model.inductance_sheet(s) == pytest.approx(model.inductance_wheeler(s), rel=0.05)


def test_inductance_by_hand():
    # octagon, 3 turns: d_out 178 um, d_in 120 um, d_avg 149 um, fill 0.1946;
    # 4 pi 1e-7 * 9 * 149e-6 * 1.07 / 2 * (ln(2.29 / 0.1946) + 0.19 * 0.1946^2) = 2.229 nH
    assert model.inductance_sheet(TANK) * 1e9 == pytest.approx(2.229, abs=0.002)


def test_dc_resistance_by_hand(stack):
    # the generator cannot draw TANK (no room for the port leads), so it has no joints;
    # centre line: 3 turns of 8 tan(22.5 deg) * 149 um = 1481.2 um; 185.15 squares of 0.011 ohm
    assert model.resistance(TANK, stack) == pytest.approx(2.037, abs=0.002)
    # TopMetal1 under it in parallel: 0.011 // 0.018 ohm/sq = 0.006828
    both = Spiral("octagon", 3, 8.0, 2.5, 120.0, "parallel")
    assert model.resistance(both, stack) == pytest.approx(185.15 * 0.006828, abs=0.002)


def test_skin_and_temperature_by_hand(stack):
    # TopMetal2 3 um, rho 3.3e-8 ohm m: delta 1.8509 um at 2.44 GHz and 27 C, x = 1.6208;
    # sinh 2.4298, sin 0.9987, cosh 2.6275, cos -0.0500: 0.8104 * 3.4285 / 2.6775 = 1.03772.
    # Crowding: f_crit = 3.1 / (2 pi 4 pi 1e-7) * 10.5e-6 * 0.011 / (8e-6)^2 = 0.70856 GHz,
    # 0.1 * (2.44 / 0.70856)^2 = 1.18584; turns of 170, 149 and 128 um take 1/16, 3/16 and
    # 5/16 of it: (10.625 + 27.9375 + 40) / 447 = 0.175755, so 1 + 1.18584 * 0.175755 = 1.208419.
    # R = 2.0367 * 1.03772 * 1.208419 = 2.55402 ohm.
    # At 125 C rho is 1.3822 times higher: delta 2.1760 um, x = 1.3786; sinh 1.8588, sin
    # 0.9816, cosh 2.1107, cos 0.1910: 0.6893 * 2.8404 / 1.9197 = 1.01990. f_crit rises
    # by 1.3822, so 1.18584 / 1.3822^2 = 0.62070 and 1 + 0.62070 * 0.175755 = 1.109091.
    # R = 2.0367 * 1.3822 * 1.01990 * 1.109091 = 3.18437 ohm.
    assert model.resistance(TANK, stack, 2.44e9, 27) == pytest.approx(2.55402, rel=1e-4)
    assert model.resistance(TANK, stack, 2.44e9, 125) == pytest.approx(3.18437, rel=1e-4)


def test_thickness_term_by_hand():
    # TANK: 1481.23 um of 8 um sides in 24 sides; 2e-7 H/m * (1481.23e-6 * ln(8 / 11)
    # + 24 * 0.2235 * 3e-6) = 2e-7 * (-4.7170e-4 + 1.6092e-5) = -91.12 pH
    assert model.thickness_term(TANK, 3.0) * 1e12 == pytest.approx(-91.12, abs=0.01)
    assert model.thickness_term(TANK, 0.0) == 0.0
    with pytest.raises(model.ModelError, match="negative"):
        model.thickness_term(TANK, -0.1)


def test_inductance_at_2g44_by_hand(stack):
    # TANK is not drawn, so it has no shunt: the sheet's 2.229 nH less its 1.4 % bias is
    # 2.19779 nH, less 0.09112 nH of thickness is 2.10667 nH. Crowding: u = (2.44 / 0.70856)^2
    # = 11.8584 takes 0.0315 * 11.8584 / 36.8584 = 0.010134, so L = 2.08532 nH at 2.44 GHz
    assert model.inductance(TANK, stack) * 1e9 == pytest.approx(2.08532, rel=2e-5)
    assert model.inductance(TANK, stack, 0.0) * 1e9 == pytest.approx(2.10667, rel=2e-5)
    assert model.crowding_drop(TANK, stack, 2.44e9) == pytest.approx(0.010134, rel=1e-4)


def test_q_at_125c_by_hand(stack):
    # first factor of equation (1): 2 pi 2.44e9 * 2.08532e-9 / 3.18437 = 10.040, with L the
    # model's at 2.44 GHz (test_inductance_at_2g44_by_hand)
    hot = model.evaluate(TANK, stack, temp=125)
    assert hot.q_metal == pytest.approx(10.040, rel=0.005)
    assert hot.q < model.evaluate(TANK, stack, temp=27).q


def test_parallel_branch_lowers_rs_on_the_papers_geometry():
    # the paper's Table 1: Al 1 um thick, width 10 um, space 2 um, diameter 100 um; its Table 2
    # gives lower Rs with shunting at 5, 6 and 7 turns
    aluminium = 2.8e-8 / 1e-6
    paper = {"TopMetal2": Metal("TopMetal2", aluminium, 1e-6, 4e-6, 4.0),
             "TopMetal1": Metal("TopMetal1", aluminium, 1e-6, 2e-6, 4.0)}
    for turns in (5, 6, 7):
        single = Spiral("square", turns, 10.0, 2.0, 100.0, "single")
        shunted = Spiral("square", turns, 10.0, 2.0, 100.0, "parallel")
        assert model.resistance(shunted, paper, 2.44e9) < model.resistance(single, paper, 2.44e9)


# ----------------------------------------------------------------------------
# Closed-form Rs: skin, crowding and the drawn joints
# ----------------------------------------------------------------------------

# Rs of a filament solve outside the project (the issue that asked for this model), ports
# on the lead pads, so without the port leads and their pads: DC and 2.44 GHz, ohm
FILAMENT = {"spiral_n2": (1.41, 1.63), "spiral_n3": (2.46, 2.92), "spiral_n4": (5.87, 6.54)}


def test_plane_conductor_by_hand(stack):
    # x = 1: sinh 1.175201, sin 0.841471, cosh 1.543081, cos 0.540302;
    # 0.5 * 2.016672 / 1.002779 = 1.005542
    # x = 3: sinh 10.017875, sin 0.141120, cosh 10.067662, cos -0.989992;
    # 1.5 * 10.158995 / 11.057654 = 1.378094
    assert model.plane_factor(1.0) == pytest.approx(1.005542, abs=1e-6)
    assert model.plane_factor(3.0) == pytest.approx(1.378094, abs=1e-6)

    # a wide TopMetal2 bar, rho 3.3e-8 ohm m and 3 um thick: delta = 3 um at
    # 3.3e-8 / (pi 4 pi 1e-7 * 9e-12) = 928.78 MHz, and 1 um at 9 times that
    metal = stack["TopMetal2"]
    for freq, factor in ((928.78e6, 1.005542), (8358.99e6, 1.378094)):
        assert model.sheet(metal, freq) / model.sheet(metal, 0.0) == pytest.approx(factor, abs=1e-5)


def test_plane_conductor_series_meets_the_formula():
    # below x = 0.01 the series 1 + x^4 / 180; just either side they agree to 1e-12
    assert model.plane_factor(0.0099999) == pytest.approx(model.plane_factor(0.0100001), abs=1e-12)
    assert model.plane_factor(0.0) == 1.0
    with pytest.raises(ModelError, match="negative"):
        model.plane_factor(-0.001)


def test_crowding_by_hand():
    # N3: f_crit = 3.1 / (2 pi 4 pi 1e-7) * 10.5e-6 * 0.011 / (8e-6)^2 = 0.70856 GHz,
    # 0.1 * (2.44 / 0.70856)^2 = 1.18584; outer 188 um, turns of 180, 159 and 138 um take
    # 1/16, 3/16 and 5/16 of it: (11.25 + 29.8125 + 43.125) / 477 = 0.176494,
    # so 1 + 1.18584 * 0.176494 = 1.209294
    assert model.crowding(N3, 0.011, 2.44e9) == pytest.approx(1.209294, rel=1e-5)
    assert model.crowding(N3, 0.011, 0.0) == 1.0
    # twice the sheet resistance doubles f_crit and quarters the rise
    assert model.crowding(N3, 0.022, 2.44e9) - 1 == pytest.approx(0.209294 / 4, rel=1e-5)
    with pytest.raises(ModelError, match="not positive"):
        model.crowding(N3, 0.0, 2.44e9)


@pytest.mark.parametrize("x, y, count", [
    (4060, 2100, 2),   # 2 * 600 + 2 * 900 + 1060 nm across: two cuts
    (4059, 2100, 1),
    (2100, 4060, 2),
    (2100, 4059, 1),
    (2099, 4060, 0),   # 2 * 600 + 900 nm is the least pad for one cut
    (4060, 2099, 0),
])
def test_cut_count_at_its_limits(x, y, count):
    assert model.cut_count(0, 0, x, y) == count
    assert model.cut_count(x, y, 0, 0) == count


def test_via_count_of_spiral_n4_by_hand(stack):
    # every pad is as wide and tall as the 6000 nm trace: (6000 - 2 * 600 + 1060) // 1960
    # = 5860 // 1960 = 2 cuts a side, 4 a pad; 3 crossings of 2 pads, and LA and LB
    joints = model.joints_of(SIZES["spiral_n4"])
    assert joints.cuts == (4,) * 6 and joints.lead_cuts == (4, 4)
    terms = model.resistance_terms(SIZES["spiral_n4"], stack)
    # 6 * 1.1 / 4 = 1.65 ohm and 2 * 1.1 / 4 = 0.55 ohm
    assert terms["vias"] == pytest.approx(1.65, abs=1e-9)
    assert terms["lead_vias"] == pytest.approx(0.55, abs=1e-9)


COUNT_SCRIPT = """
import sys
from pathlib import Path
import klayout.db as db
sys.path.insert(0, str(Path.cwd()))
from lcosc import kit
from lcosc.spiral.layout import draw
from lcosc.spiral.model import SIZES
for name in ("spiral_n2", "spiral_n4", "spiral_p2"):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    cell = draw(layout, SIZES[name], name)
    print(name, cell.shapes(layout.layer(*kit.TOPVIA2)).size())
"""


def test_via_count_against_the_drawn_cells(tmp_path):
    script = tmp_path / "count.py"
    script.write_text(COUNT_SCRIPT)
    done = klayout(str(script))
    assert done.returncode == 0, done.stdout + done.stderr
    drawn = dict(line.split() for line in done.stdout.splitlines() if line.startswith("spiral_"))
    # the single cells draw only the joints' cuts; n2: 4 pads of 16, n4: 8 pads of 4
    for name, count in (("spiral_n2", 64), ("spiral_n4", 32)):
        joints = model.joints_of(SIZES[name])
        assert int(drawn[name]) == sum(joints.cuts + joints.lead_cuts) == count
    # the parallel cell adds its shunt arrays, which the model leaves out
    joints = model.joints_of(SIZES["spiral_p2"])
    assert int(drawn["spiral_p2"]) > sum(joints.cuts + joints.lead_cuts) == 64


def test_dc_resistance_of_spiral_n2_by_hand(stack):
    # the generator's numbers (nm): width 8000, pitch 10500, stub 7945, reach 15945, port
    # 6000, inner-turn gap -68000..-60000, pins at y = -88500.
    # Bar, pad centre to pad centre: 7945 + 15945 + 0.414214 * 10500 = 28239.2 nm.
    # The crossing takes 2 * 23890 nm of winding, the lead opening 2 * 6000 + 8000:
    # 67780 nm. Centre line 2 * 8 tan(22.5 deg) * 138.5 um = 917.897 um, less 67.780 um:
    # 850.117 um / 8 um = 106.265 squares of 0.011 ohm = 1.16891 ohm.
    # Bars: 28.2392 / 8 = 3.52990 squares of 0.011 + 0.018 ohm = 0.10237 ohm.
    # Leads: 2 * (88500 - 64000) nm = 49 um / 8 um = 6.125 squares of 0.018 ohm = 0.11025 ohm.
    # Vias: 4 pads of (8000 - 1200 + 1060) // 1960 = 4 by 4 cuts: 4 * 1.1 / 16 = 0.275 ohm.
    # Sum: 1.16891 + 0.10237 + 0.11025 + 0.275 = 1.65653 ohm
    terms = model.resistance_terms(SIZES["spiral_n2"], stack)
    assert terms["winding"] == pytest.approx(1.16891, abs=1e-5)
    assert terms["bars"] == pytest.approx(0.10237, abs=1e-5)
    assert terms["leads"] == pytest.approx(0.11025, abs=1e-5)
    assert model.resistance(SIZES["spiral_n2"], stack) == pytest.approx(1.65653, abs=1e-5)


def test_joints_only_where_the_generator_draws(stack):
    # TANK leaves no room for the port leads; the kit's 2 um form fits no cut in a pad
    assert model.joints_of(TANK) is None and model.joints_of(KIT_FORM) is None
    terms = model.resistance_terms(KIT_FORM, stack, 2.44e9)
    assert terms["winding"] > 0 and terms["bars"] == terms["vias"] == terms["leads"] == 0


def test_joints_longer_than_the_winding_fail(stack, monkeypatch):
    # N3's centre line is 1580.64 um: joints of 1580 um leave 0.64 um of it, 1581 um none
    real = model.joints_of(N3)
    for replaced, fails in ((1580.0, False), (1581.0, True)):
        monkeypatch.setattr(model, "joints_of",
                            lambda s, r=replaced: dataclasses.replace(real, replaced=r))
        if fails:
            with pytest.raises(ModelError, match="whole winding"):
                model.resistance(N3, stack)
        else:
            assert model.resistance_terms(N3, stack)["winding"] > 0


def test_vias_take_the_metals_tcr(stack):
    # 125 C: 0.275 * (1 + 3.9e-3 * 98) = 0.38011 ohm of n2's four pads
    hot = model.resistance_terms(SIZES["spiral_n2"], stack, 2.44e9, 125)
    assert hot["vias"] + hot["lead_vias"] == pytest.approx(0.38011, abs=1e-5)


@pytest.mark.parametrize("name", list(FILAMENT))
def test_against_the_issues_filament_solve(stack, name):
    # the issue's solve left out the port leads and their pads
    for freq, figure, tolerance in ((0.0, FILAMENT[name][0], 0.005), (2.44e9, FILAMENT[name][1], 0.02)):
        terms = model.resistance_terms(SIZES[name], stack, freq)
        own = terms["winding"] + terms["bars"] + terms["vias"]
        assert own == pytest.approx(figure, rel=tolerance)


# ----------------------------------------------------------------------------
# The parallel scheme: two coupled branches
# ----------------------------------------------------------------------------

A1, A2 = complex(2.25e-3, 3.0e-3), complex(1.4e-3, 2.7e-3)   # ohm a um, as in spiral_p2


def test_ladder_of_two_joins_by_hand():
    # joins only at the ends: the TopMetal2 section in parallel with the TopMetal1 section
    # and both joins in series; entering on TopMetal1 instead, the first join moves over
    length, r0, r1 = 100.0, 0.05, 0.02
    parallel = lambda x, y: x * y / (x + y)
    assert model.ladder(A1, A2, [0.0, length], [r0, r1]) == pytest.approx(
        parallel(A2 * length, A1 * length + r0 + r1), rel=1e-12)
    assert model.ladder(A1, A2, [0.0, length], [r0, r1], (True, False)) == pytest.approx(
        parallel(A1 * length + r1, A2 * length + r0), rel=1e-12)
    assert model.ladder(A1, A2, [0.0, length], [r0, r1], (False, True)) == pytest.approx(
        parallel(A1 * length + r0, A2 * length + r1), rel=1e-12)


def test_ladder_of_stiff_joins_is_the_parallel_pair():
    # joins every 10 um of 1 micro-ohm: the two branches in parallel all along
    positions = [10.0 * i for i in range(21)]
    drop = model.ladder(A1, A2, positions, [1e-6] * 21)
    assert drop == pytest.approx(200 * A1 * A2 / (A1 + A2), rel=1e-4)


def test_ladder_in_both_orders():
    # mirrored joins give the same drop; swapping the branches' impedances with a
    # symmetric set of joins gives the same drop too
    positions, ohms = [0.0, 12.0, 70.0, 130.0], [0.1, 0.02, 0.03, 0.08]
    mirrored = [130.0 - x for x in reversed(positions)]
    assert model.ladder(A1, A2, positions, ohms) == pytest.approx(
        model.ladder(A1, A2, mirrored, list(reversed(ohms))), rel=1e-12)
    # with unequal branches the strong middle join moves current from one to the other,
    # and the drop depends on which branch the current enters by
    ends = [0.0, 50.0, 100.0], [0.01, 0.5, 0.01]
    swapped = model.ladder(A2, A1, *ends)
    assert model.ladder(A1, A2, *ends) != pytest.approx(swapped, rel=1e-3)
    assert model.ladder(A1, A2, *ends, (True, True)) == pytest.approx(swapped, rel=1e-12)


@pytest.mark.parametrize("positions, ohms, message", [
    ([0.0], [0.1], "join at each end"),
    ([0.0, 10.0], [0.1], "join at each end"),
    ([0.0, 10.0, 10.0], [0.1, 0.1, 0.1], "in order"),
    ([10.0, 0.0], [0.1, 0.1], "in order"),
    ([0.0, 10.0], [0.1, 0.0], "positive"),
])
def test_ladder_refuses_garbled_stretches(positions, ohms, message):
    with pytest.raises(ModelError, match=message):
        model.ladder(A1, A2, positions, ohms)


def test_stacked_reactance_far_apart_by_hand():
    # two 8 x 1 um bars 1000 um apart: g12 = 1000 um to 1e-6, g of each 0.2235 * 9 = 2.0115 um
    # (Grover's thin-bar form, within 0.5 % of Rosa's at this ratio). L - M a unit length:
    # 2e-7 * ln(1000 / 2.0115) = 1.24178e-6 H/m; at 2.44 GHz 0.0190378 ohm/um
    far = {"TopMetal2": Metal("TopMetal2", 0.028, 1e-6, 1001e-6, 4.0),
           "TopMetal1": Metal("TopMetal1", 0.028, 1e-6, 0.5e-6, 4.0)}
    x1, x2 = model.stacked_reactance(Spiral("square", 2, 8.0, 2.0, 100.0, "parallel"), far, 2.44e9)
    assert x1 == pytest.approx(0.0190378, rel=0.005) and x2 == pytest.approx(x1, rel=1e-12)
    # the thinner TopMetal1 of the kit has the larger self GMD deficit
    x1, x2 = model.stacked_reactance(SIZES["spiral_p2"], model.read_stack(), 2.44e9)
    assert x1 > x2 > 0


def test_stacked_reactance_needs_the_metals_apart():
    flush = {"TopMetal2": Metal("TopMetal2", 0.011, 3e-6, 2e-6, 4.0),
             "TopMetal1": Metal("TopMetal1", 0.018, 2e-6, 0.0, 4.0)}
    with pytest.raises(ModelError, match="does not lie above"):
        model.stacked_reactance(SIZES["spiral_p2"], flush, 2.44e9)


def test_shunt_stretches_of_spiral_p2(stack):
    # five pieces: two on the outer turn and its short piece under the crossing, two on the
    # inner turn, which run into the TopMetal1 leads at the pads of LA and LB (16 cuts)
    stretches = model.shunt_stretches(SIZES["spiral_p2"])
    assert len(stretches) == 5
    assert sorted(s.lead_at for s in stretches) == [(False, False)] * 3 + [(False, True), (True, False)]
    for s in stretches:
        if any(s.lead_at):
            assert s.cuts[0 if s.lead_at[0] else -1] == 16
    # the pads are joins of the ladder, so they leave the lead_vias term; a single cell keeps them
    assert model.resistance_terms(SIZES["spiral_p2"], stack)["lead_vias"] == 0.0
    assert model.resistance_terms(SIZES["spiral_n2"], stack)["lead_vias"] == pytest.approx(0.1375)


def test_parallel_dc_between_its_bounds(stack):
    # at DC the shunted winding lies between TopMetal2 alone and the two metals fully in
    # parallel with no via resistance
    p2 = SIZES["spiral_p2"]
    winding = model.resistance_terms(p2, stack)["winding"]
    single = model.resistance_terms(dataclasses.replace(p2, scheme="single"), stack)["winding"]
    joints = model.joints_of(p2)
    length = p2.length_um - joints.replaced
    assert length * 0.011 * 0.018 / 0.029 / 8 < winding < single


# ----------------------------------------------------------------------------
# The model against the project's filament solve, every cell of the sign-off
# ----------------------------------------------------------------------------

SOLVE_CSV = ROOT / "doc" / "spiral_solve.csv"


@pytest.fixture(scope="module")
def solved():
    return read_solve(SOLVE_CSV)


def solve_figures(solved, name):
    spiral = SIZES[name]
    which = "both" if spiral.scheme == "parallel" else "path"
    return spiral, solved[name, which]


@pytest.mark.parametrize("name", list(SIZES))
def test_model_against_the_solve_dc(stack, solved, name):
    # DC within 3 %: the parallel cells against both branches coupled
    spiral, figures = solve_figures(solved, name)
    assert model.resistance(spiral, stack, 0.0) == pytest.approx(figures["r_dc"], rel=0.03)


@pytest.mark.parametrize("name", list(SIZES))
def test_model_against_the_solve_ac(stack, solved, name):
    # 2.44 GHz within 10 %: the parallel cells against both branches coupled
    spiral, figures = solve_figures(solved, name)
    assert model.resistance(spiral, stack, 2.44e9) == pytest.approx(figures["r_ac"], rel=0.10)


# The VCO's spiral of the first re-sizing (2 turns of 10 um at 2 um, inner 237.55 um), solved by
# ``make spiral-resistance`` on 2026-12-25 while it was the cell spiral_vco (both metals, 12 x 6):
# 1.46070 ohm at DC and 2.02792 ohm at 2.44 GHz. The Kuhn quadratic of crowding() runs there at
# f / f_crit 7.6, far past its range, and the model gives 2.412 ohm, 19 % high; a listed miss
# (lcosc:model:spiral_resistance_crowding), on the safe side for a tank's Rp.
WIDE = Spiral("octagon", 2, 10.0, 2.0, 237.55, "parallel")


def test_wide_parallel_winding_at_dc(stack):
    assert model.resistance(WIDE, stack, 0.0) == pytest.approx(1.46070, rel=0.03)


@pytest.mark.xfail(strict=True, reason="crowding past the quadratic's range "
                                       "(lcosc:model:spiral_resistance_crowding)")
def test_wide_parallel_winding_at_2g44(stack):
    assert model.resistance(WIDE, stack, 2.44e9) == pytest.approx(2.02792, rel=0.10)


def test_every_signed_off_cell_is_solved(solved):
    import tomllib
    cells = tomllib.loads((ROOT / "signoff" / "spirals.toml").read_text())["library"]["cells"]
    assert cells and set(cells) <= set(SIZES) and set(cells) <= {name for name, _ in solved}


@pytest.mark.parametrize("text, message", [
    ("", "no name"),
    ("name,scheme,solve,split,r_dc,r_ac,l_ac_nh,r_vias,seconds\n"
     "spiral_n2,single,path,12x6,1.6,x,0.9,0.2,1\n", "not a number"),
    ("name,scheme,solve\nspiral_n2,single,path\n", "no name"),
    ("name,scheme,solve,split,r_dc,r_ac,l_ac_nh,r_vias,seconds\n"
     "spiral_n2,single,path,12x6,1.6,1.8,0.9,0.2,1\n"
     "spiral_n2,single,path,12x6,1.6,1.8,0.9,0.2,1\n", "twice"),
])
def test_garbled_solve_table_fails(tmp_path, text, message):
    path = tmp_path / "solve.csv"
    path.write_text(text)
    with pytest.raises(SolveError, match=message):
        read_solve(path)


def test_missing_solve_table_fails(tmp_path):
    with pytest.raises(OSError):
        read_solve(tmp_path / "nokit.csv")


# ----------------------------------------------------------------------------
# Written subcircuit against ngspice
# ----------------------------------------------------------------------------

def q_deck(text, name, temp):
    return "\n".join([
        "* spiral model, one port with LB grounded",
        text,
        f".temp {temp}",
        f"x1 a c 0 0 {name}",
        "i1 0 a dc 0 ac 1",
        ".control",
        "ac lin 1 2.44g 2.44g",
        "let q = imag(v(a)) / real(v(a))",
        "echo q_spice = $&q",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("spiral, temp", [(TANK, 27), (TANK, 125), (SHIELD, 27)])
def test_q_against_ngspice(ngspice, stack, spiral, temp):
    text = library(stack) + extracted("tank", spiral, stack)
    figures = ngspice(q_deck(text, "tank", temp), f"q{temp}")
    assert figures["q_spice"] == pytest.approx(model.evaluate(spiral, stack, temp=temp).q, rel=0.01)


def test_temperature_fit_is_exact_at_its_points(stack):
    tc1, tc2 = temperature_fit(TANK, stack, 2.44e9)
    r0 = model.resistance(TANK, stack, 2.44e9, 27)
    for temp in (-40, 125):
        dt = temp - 27
        assert r0 * (1 + tc1 * dt + tc2 * dt * dt) == pytest.approx(
            model.resistance(TANK, stack, 2.44e9, temp), rel=1e-9)
    assert 0 < tc1 < model.TCR_AL


def test_table2_comparison_is_current(tmp_path):
    out = tmp_path / "spiral_table2.rst"
    done = subprocess.run([sys.executable, "flow/spiral_table2.py", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "doc" / "spiral_table2.rst").read_text()


# ----------------------------------------------------------------------------
# Shield
# ----------------------------------------------------------------------------

def test_shield_capacitance_by_hand(stack):
    # winding of 3 turns round 140 um: band (198 - 140) / 2 = 29 um wide, mean perimeter
    # 8 tan(22.5 deg) * 169 um = 560.02 um. TopMetal1 bottom 6.43 um (ox5 1.34, ox4..ox2
    # 3 x 1.03, ox1 0.92, dummyOx 0.64, nitride 0.04, fox 0.40); Metal1 top 1.08 + 0.42 =
    # 1.50 um, so h = 4.93 um; t = TopMetal2 top 14.23 - 6.43 = 7.80 um.
    # 1.15 * 29 / 4.93 = 6.7647; 2.80 * (7.80 / 4.93)^0.222 = 3.1002; sum 9.8649.
    # 8.854e-12 * 4.1 * 560.02e-6 * 9.8649 = 200.55 fF, half at each end.
    assert model.oxide_capacitance(SHIELD, stack) * 1e15 == pytest.approx(200.55, rel=0.002)
    # without it the plane is the substrate 6.43 um down: 1.15 * 29 / 6.43 = 5.1866,
    # 2.80 * (7.80 / 6.43)^0.222 = 2.9227, sum 8.1093, so 164.86 fF
    bare = Spiral("octagon", 3, 8.0, 2.5, 140.0, "parallel")
    assert model.oxide_capacitance(bare, stack) * 1e15 == pytest.approx(164.86, rel=0.002)

    result = model.evaluate(SHIELD, stack)
    assert result.cox * 1e15 == pytest.approx(100.27, rel=0.002)
    assert result.cp == result.cox and math.isinf(result.rp) and result.q_sub == 1.0
    assert result.q == pytest.approx(result.q_metal * result.q_self)


def test_unshielded_end_by_hand(stack):
    # 3 turns round 130 um: band 29 um, mean perimeter 8 tan(22.5 deg) * 159 = 526.88 um,
    # TopMetal2 11.23 um over the substrate and 3 um thick:
    # 1.15 * 29 / 11.23 = 2.9697, 2.80 * (3 / 11.23)^0.222 = 2.0888, sum 5.0585;
    # 8.854e-12 * 4.1 * 526.88e-6 * 5.0585 = 96.75 fF, 48.38 fF at each end.
    # Substrate under the trace: 1580.64 um x 8 um = 12645.1 um2, half an end:
    # Csub 6322.6 um2 * 1e-3 fF/um2 = 6.32 fF and Rsub 1 / (6322.6 um2 * 1e-7 S/um2) = 1582 ohm
    result = model.evaluate(N3, stack)
    assert result.cox * 1e15 == pytest.approx(48.38, rel=0.002)
    assert result.csub * 1e15 == pytest.approx(6.32, rel=0.002)
    assert result.rsub == pytest.approx(1582, rel=0.002)


def test_shield_needs_metal1():
    short = model.read_stack(CASES / "itf_no_metal1.itf")
    assert model.evaluate(dataclasses.replace(SHIELD, shield=False), short).q > 0
    with pytest.raises(ModelError, match="needs Metal1"):
        model.evaluate(SHIELD, short)
    with pytest.raises(ModelError, match="needs Metal1"):
        extracted("cell", SHIELD, short)


def test_shield_must_lie_under_the_spiral(stack):
    lowest = stack["TopMetal1"]
    flush = dict(stack, Metal1=Metal("Metal1", 0.11, 0.42e-6, lowest.height - 0.42e-6, 4.1))
    with pytest.raises(ModelError, match="does not lie under"):
        model.oxide_capacitance(SHIELD, flush)
    below = dict(stack, Metal1=Metal("Metal1", 0.11, 0.42e-6, lowest.height - 0.43e-6, 4.1))
    assert model.oxide_capacitance(SHIELD, below) > 0


# ----------------------------------------------------------------------------
# Kit's own estimates at its default geometries
# ----------------------------------------------------------------------------

KIT_INDUCTOR3 = Spiral("octagon", 2, 2.0, 2.1, 25.84, "single")
KIT_INDUCTOR2 = Spiral("octagon", 1, 2.0, 2.1, 15.48, "single", device="inductor2")


@pytest.mark.parametrize("spiral, l_estim", [(KIT_INDUCTOR3, 221.5e-12), (KIT_INDUCTOR2, 33.303e-12)])
def test_inductance_against_kit_estimate(spiral, l_estim):
    assert model.inductance_sheet(spiral) == pytest.approx(l_estim, rel=0.10)


@pytest.mark.parametrize("spiral, r_estim", [
    (KIT_INDUCTOR3, 1.386),
    pytest.param(KIT_INDUCTOR2, 0.5777, marks=pytest.mark.xfail(
        strict=True, reason="the model gives 0.319 ohm for the one turn; the kit's PCell adds "
                            "two TopMetal2 leads about 33 um long (0.36 ohm) that it leaves out")),
])
def test_dc_resistance_against_kit_estimate(stack, spiral, r_estim):
    assert model.resistance(spiral, stack) == pytest.approx(r_estim, rel=0.25)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_inductor2_subcircuit(ngspice, stack):
    spiral = dataclasses.replace(N3, device="inductor2")
    text = library(stack)
    assert ".subckt inductor2 LA LB B w=2u s=2.1u d=25.84u nr_r=2 l=0 r=0 " in text
    assert ".subckt inductor3 LA LC LB B w=2u s=2.1u d=25.84u nr_r=2 l=0 r=0 " in text
    assert not any(line[0] in "cC" for line in text.splitlines() if line and not line.startswith("*"))

    # LB grounded: Z = Rs + j w L, the whole spiral in series
    deck = "\n".join(["* inductor2 model", text, ".temp 27",
                      f"XL1 a 0 0 inductor2 w=8u s=2.5u d=130u nr_r=3 {values(spiral, stack)}",
                      "i1 0 a dc 0 ac 1", ".control", "ac lin 1 2.44g 2.44g",
                      "let l = imag(v(a)) / (2 * pi * 2.44e9)", "let r = real(v(a))",
                      "echo l_spice = $&l", "echo r_spice = $&r", ".endc", ".end"]) + "\n"
    figures = ngspice(deck, "inductor2")
    result = model.evaluate(spiral, stack)
    assert figures["l_spice"] == pytest.approx(result.l_h, rel=1e-4)
    assert figures["r_spice"] == pytest.approx(result.rs, rel=1e-4)


def kit_style_figures(ngspice, stack, temp, sizes="w=8u s=2.5u d=130u nr_r=3"):
    # as the kit's xschem symbol writes it for simulation: the kit's sizes alone give the
    # kit's own form, an octagon in TopMetal2, which N3 is
    deck = "\n".join(["* kit-style inductor3 line", library(stack), f".temp {temp}",
                      f"XL1 a c b sub inductor3 {sizes}",
                      "vc c 0 0", "vsub sub 0 0", "i1 b a dc 0 ac 1",
                      ".control", "ac lin 1 2.44g 2.44g",
                      "let l = imag(v(a) - v(b)) / (2 * pi * 2.44e9)", "let r = real(v(a) - v(b))",
                      "echo l_spice = $&l", "echo r_spice = $&r", ".endc", ".end"]) + "\n"
    return ngspice(deck, f"kit_style{temp}")


@pytest.mark.parametrize("temp", [27, 125])
def test_kit_style_line_runs(ngspice, stack, temp):
    figures = kit_style_figures(ngspice, stack, temp)
    result = model.evaluate(N3, stack, temp=temp)
    assert figures["l_spice"] == pytest.approx(result.l_h, rel=1e-4)
    # the line's rsheet is the winding with no joints: 1580.64 um / 8 um = 197.58 squares of
    # 0.011 * 1.03772 ohm = 2.2554 ohm, times N3's crowding of 1.209294: 2.72742 ohm at 27 C
    if temp == 27:
        assert figures["r_spice"] == pytest.approx(2.72742, rel=2e-4)


@pytest.mark.parametrize("temp, tolerance", [(27, 2e-4), (125, 0.01)])
def test_kit_style_line_gives_the_models_rs_without_joints(ngspice, stack, temp, tolerance):
    # TANK has no joints that the generator draws, so the model's Rs is its winding, as
    # the line's; at 125 C the line takes the temperature terms fitted on the kit's form
    assert model.joints_of(TANK) is None
    figures = kit_style_figures(ngspice, stack, temp, "w=8u s=2.5u d=120u nr_r=3")
    assert figures["r_spice"] == pytest.approx(model.evaluate(TANK, stack, temp=temp).rs, rel=tolerance)


def test_kit_style_line_leaves_out_the_joints(stack):
    # a bare kit-style line of a size that the generator draws misses its crossings, vias
    # and leads: N3's model Rs is 3.89 ohm, its winding alone 2.49 ohm (the extracted
    # netlists carry r, so the cells are whole)
    terms = model.resistance_terms(N3, stack, 2.44e9)
    assert sum(terms.values()) - terms["winding"] > 1.0


def test_two_geometries_in_one_deck(ngspice, stack):
    small, large = SIZES["spiral_n2"], SIZES["spiral_n4"]
    lines = ["* two spirals on one inductor3", library(stack), extracted("cell_n2", small, stack),
             extracted("cell_n4", large, stack), ".temp 27",
             "x2 a2 0 b2 0 cell_n2", "i2 b2 a2 dc 0 ac 1",
             "x4 a4 0 b4 0 cell_n4", "i4 b4 a4 dc 0 ac 1",
             ".control", "ac lin 1 100meg 100meg",
             "let l2 = imag(v(a2) - v(b2)) / (2 * pi * 1e8)",
             "let l4 = imag(v(a4) - v(b4)) / (2 * pi * 1e8)",
             "echo l_n2 = $&l2", "echo l_n4 = $&l4", ".endc", ".end"]
    figures = ngspice("\n".join(lines) + "\n", "two")
    assert figures["l_n2"] == pytest.approx(model.inductance(small, stack), rel=0.002)
    assert figures["l_n4"] == pytest.approx(model.inductance(large, stack), rel=0.002)


@pytest.mark.parametrize("name", list(SIZES))
def test_schematic_is_the_kit_device(name):
    spiral = SIZES[name]
    text = schematic(name, spiral)
    lines = text.splitlines()
    assert lines[0] == f"* {name}: generated by lcosc.spiral.netlist, do not edit"
    assert f"inner {spiral.inner_um:g} um" in lines[1]
    body = [line for line in lines if line and not line.startswith("*")]
    pins = "LA LC LB B" if spiral.device == "inductor3" else "LA LB B"
    assert body == [f".subckt {name} {pins}",
                    f"L1 {pins} {spiral.device} w={spiral.width_um:g}u s={spiral.space_um:g}u "
                    f"d={spiral.inner_um:g}u nr_r={spiral.turns}",
                    f".ends {name}"]


@pytest.mark.parametrize("name", list(SIZES))
def test_committed_schematic_is_current(name):
    committed = (ROOT / "netlist" / f"{name}.spice").read_text()
    assert committed == schematic(name, SIZES[name])


def test_extracted_carries_its_values(stack):
    text = extracted("spiral_n3", N3, stack)
    lines = text.splitlines()
    assert lines[0].startswith("* spiral_n3: extracted view generated by lcosc.spiral.netlist")
    body = [line for line in lines if line and not line.startswith("*")]
    assert body[0] == ".subckt spiral_n3 LA LC LB B"
    assert body[1] == f"XL1 LA LC LB B inductor3 w=8u s=2.5u d=130u nr_r=3 {values(N3, stack)}"
    assert "l=2.285239e-09 r=3.892437e+00" in body[1]
    assert body[-1] == ".ends spiral_n3"
    assert sorted(line.split()[0][0] for line in body[2:-1]) == list("ccccrr")
    assert not any(line.startswith(".subckt inductor") for line in body)


def test_flow_writes_schematics_and_extracted(tmp_path):
    out, ext = tmp_path / "netlist", tmp_path / "extracted"
    done = subprocess.run([sys.executable, "flow/netlist.py", "--out", str(out), "--extracted",
                           str(ext), "spiral_n3", "spiral_two_n3", "hbt_pair_nx4"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    stack = model.read_stack()
    for name in ("spiral_n3", "spiral_two_n3"):
        assert (out / f"{name}.spice").read_text() == schematic(name, SIZES[name])
        assert (ext / f"{name}.spice").read_text() == extracted(name, SIZES[name], stack)
    assert (out / "hbt_pair_nx4.spice").exists() and not (ext / "hbt_pair_nx4.spice").exists()
    assert (out / "inductors.spice").read_text() == library(stack)

    done = subprocess.run([sys.executable, "flow/netlist.py", "--out", str(out), "spiral_n9"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "spiral_n9" in done.stderr


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_bench(ngspice, stack, text, name="bench"):
    """The deck as signoff would run it at 27 C, on the extracted netlists."""
    lines = text.splitlines()
    cells = [library(stack)] + [extracted(cell, spiral, stack) for cell, spiral in SIZES.items()]
    return ngspice("\n".join([lines[0], ".temp 27"] + cells + lines[1:]) + "\n", name)


def test_committed_library_is_current(stack):
    assert (ROOT / "netlist" / "inductors.spice").read_text() == library(stack)


def test_committed_bench_is_current():
    assert (ROOT / "benches" / "spirals.sp").read_text() == spirals_deck.deck(SIZES)


def test_bench_against_hand(ngspice, stack):
    figures = run_bench(ngspice, stack, spirals_deck.deck(SIZES))
    for name in SIZES:
        assert {f"l_{name}_nh", f"q_{name}", f"srf_{name}_ghz"} <= set(figures)

    # spiral_p3_shield, across LA and LB: L and Rs in series, shunted by the two end
    # capacitors in series. L 2.3437 nH, Rs 3.8716 ohm, C 100.27 / 2 = 50.14 fF.
    # At 2.44 GHz w2 L C = 0.02762: L / (1 - w2 L C) = 2.410 nH,
    # Q = 1.5331e10 * 2.3437e-9 * 0.97238 / 3.8716 = 9.02.
    # SRF 1 / (2 pi sqrt(2.3437e-9 * 50.14e-15)) = 14.68 GHz.
    result = model.evaluate(SIZES["spiral_p3_shield"], stack)
    l_h, rs, c = result.l_h, result.rs, result.cox / 2
    w = 2 * math.pi * 2.44e9
    z = 1 / (1 / complex(rs, w * l_h) + 1j * w * c)
    assert figures["l_spiral_p3_shield_nh"] == pytest.approx(z.imag / w * 1e9, rel=0.002)
    assert figures["q_spiral_p3_shield"] == pytest.approx(z.imag / z.real, rel=0.002)
    assert figures["l_spiral_p3_shield_nh"] == pytest.approx(2.410, rel=0.005)
    assert figures["q_spiral_p3_shield"] == pytest.approx(9.02, rel=0.005)
    srf = 1 / (2 * math.pi * math.sqrt(l_h * c))
    assert figures["srf_spiral_p3_shield_ghz"] == pytest.approx(srf / 1e9, rel=0.01)
    assert figures["srf_spiral_p3_shield_ghz"] == pytest.approx(14.68, rel=0.01)

    # the unshielded spiral_n3: each end as Rp // Cp at the frequency, the two ends in
    # series across the port, and Im(Z) = 0 found by bisection
    result = model.evaluate(SIZES["spiral_n3"], stack)

    def reactance(f):
        ws = 2 * math.pi * f
        rp, cp = model.shunt(result.cox, result.csub, result.rsub, ws)
        return (1 / (1 / complex(result.rs, ws * result.l_h) + 1 / (2 * rp) + 1j * ws * cp / 2)).imag

    low, high = 10e9, 300e9
    assert reactance(low) > 0 > reactance(high)
    while high - low > 1e6:
        middle = (low + high) / 2
        low, high = (middle, high) if reactance(middle) > 0 else (low, middle)
    assert figures["srf_spiral_n3_ghz"] == pytest.approx(low / 1e9, rel=0.01)


@pytest.mark.parametrize("sweep, printed", [
    ((1e9, 14.5e9), set()),                             # ends just below the shielded SRF
    ((1e9, 14.9e9), {"spiral_p3_shield"}),               # just above it
    ((14.9e9, 1e12), set(SIZES) - {"spiral_p3_shield"}),  # starts past it
])
def test_bench_prints_only_a_resonance_inside_the_sweep(ngspice, stack, sweep, printed):
    figures = run_bench(ngspice, stack, spirals_deck.deck(SIZES, sweep), f"sweep{sweep[0]:g}")
    assert {name for name in SIZES if f"srf_{name}_ghz" in figures} == printed
    assert {f"l_{name}_nh" for name in SIZES} <= set(figures)


# ----------------------------------------------------------------------------
# Tank leads in the kit device's subcircuit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["inductor3", "inductor2"])
def test_leads_against_the_sizing_formula(ngspice, stack, device):
    # the same two leads by the sizing code's Grover sum: 60 um at a 20 um pitch, 8 um wide, 3 um thick
    spiral = dataclasses.replace(N3, device=device)
    line = f"{device} w=8u s=2.5u d=130u nr_r=3 {values(spiral, stack)}"
    # the inductor2 model holds no path to B, so its LB is grounded
    pins = {k: f"a{k} 0 b{k} 0" if device == "inductor3" else f"a{k} b{k} 0" for k in "01"}
    deck = "\n".join([f"* {device} with and without leads", library(stack), ".temp 27",
                      f"X0 {pins['0']} {line}", "i0 b0 a0 dc 0 ac 1",
                      f"X1 {pins['1']} {line} lead=60u lpitch=20u", "i1 b1 a1 dc 0 ac 1",
                      "" if device == "inductor3" else "vb0 b0 0 0\nvb1 b1 0 0",
                      ".control", "ac lin 1 2.44g 2.44g",
                      "let dl = imag(v(a1) - v(b1) - v(a0) + v(b0)) / (2 * pi * 2.44e9)",
                      "let dr = real(v(a1) - v(b1) - v(a0) + v(b0))",
                      "echo dl_nh = $&dl", "echo dr_ohm = $&dr", ".endc", ".end"]) + "\n"
    figures = ngspice(deck, device)
    from lcosc.vco import sizing
    assert figures["dl_nh"] * 1e9 == pytest.approx(sizing.lead_inductance_nh(60, 20, 8, 3), rel=1e-4)
    # two leads of 60 um, 8 um wide, 0.011 ohm/sq: 0.165 ohm at DC
    assert figures["dr_ohm"] == pytest.approx(2 * 0.011 * 60 / 8, rel=1e-4)
