# ============================================================================
# test_spiral_model.py        spiral model against second calculations
# ============================================================================

import math

import pytest

from conftest import CASES
from lcosc.spiral import model
from lcosc.spiral.model import Metal, ModelError, Spiral
from lcosc.spiral.netlist import inductor3, temperature_fit

TANK = Spiral("octagon", 3, 8.0, 2.5, 120.0, "single")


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
                                              ({"width_um": 0.0}, "positive")])
def test_bad_geometry_fails(changes, message):
    values = dict(shape="octagon", turns=3, width_um=8.0, space_um=2.5, inner_um=120.0,
                  scheme="single")
    values.update(changes)
    with pytest.raises(ModelError, match=message):
        Spiral(**values)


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
    # centre line: 3 turns of 8 tan(22.5 deg) * 149 um = 1481.2 um; 185.15 squares of 0.011 ohm
    assert model.resistance(TANK, stack) == pytest.approx(2.037, abs=0.002)
    # TopMetal1 under it in parallel: 0.011 // 0.018 ohm/sq = 0.006828
    both = Spiral("octagon", 3, 8.0, 2.5, 120.0, "parallel")
    assert model.resistance(both, stack) == pytest.approx(185.15 * 0.006828, abs=0.002)


def test_skin_and_temperature_by_hand(stack):
    # TopMetal2 3 um, rho 3.3e-8 ohm m: delta 1.850 um at 2.44 GHz and 27 C, 3.3 um thick
    # effective 1.850 (1 - exp(-3 / 1.850)) = 1.484 um, so R = 2.037 * 3 / 1.484 = 4.117 ohm.
    # At 125 C rho is 1.3822 times higher: delta 2.175 um, effective 1.632 um, R = 5.175 ohm.
    assert model.resistance(TANK, stack, 2.44e9, 27) == pytest.approx(4.117, rel=0.003)
    assert model.resistance(TANK, stack, 2.44e9, 125) == pytest.approx(5.175, rel=0.003)


def test_q_at_125c_by_hand(stack):
    # first factor of equation (1): 2 pi 2.44e9 * 2.229e-9 / 5.175 = 6.603
    hot = model.evaluate(TANK, stack, temp=125)
    assert hot.q_metal == pytest.approx(6.603, rel=0.005)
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
# Written subcircuit against ngspice
# ----------------------------------------------------------------------------

def q_deck(text, temp):
    return "\n".join([
        "* spiral model, one port with LB grounded",
        text,
        f".temp {temp}",
        "x1 a c 0 0 inductor3",
        "i1 0 a dc 0 ac 1",
        ".control",
        "ac lin 1 2.44g 2.44g",
        "let q = imag(v(a)) / real(v(a))",
        "echo q_spice = $&q",
        ".endc",
        ".end",
    ]) + "\n"


@pytest.mark.parametrize("temp", [27, 125])
def test_q_against_ngspice(ngspice, stack, temp):
    text = inductor3(TANK, stack)
    figures = ngspice(q_deck(text, temp), f"q{temp}")
    assert figures["q_spice"] == pytest.approx(model.evaluate(TANK, stack, temp=temp).q, rel=0.01)


def test_temperature_fit_is_exact_at_its_points(stack):
    tc1, tc2 = temperature_fit(TANK, stack, 2.44e9)
    r0 = model.resistance(TANK, stack, 2.44e9, 27)
    for temp in (-40, 125):
        dt = temp - 27
        assert r0 * (1 + tc1 * dt + tc2 * dt * dt) == pytest.approx(
            model.resistance(TANK, stack, 2.44e9, temp), rel=1e-9)
    assert 0 < tc1 < model.TCR_AL


def test_table2_comparison_is_current(tmp_path):
    import subprocess
    import sys
    from conftest import ROOT
    out = tmp_path / "spiral_table2.rst"
    done = subprocess.run([sys.executable, "flow/spiral_table2.py", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "doc" / "spiral_table2.rst").read_text()
