# ============================================================================
# test_vco_design.py          sizing of the VCO core
# ============================================================================

import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from lcosc.spiral import model
from lcosc.spiral.model import Spiral, read_stack
from lcosc.vco import design
from lcosc.vco.chosen import CHOSEN
from lcosc.vco.design import DesignError
from lcosc.vco.sizing import TableError, read_table

VT27 = design.K_OVER_Q * 300.15


@pytest.fixture(scope="module")
def stack():
    return read_stack()


# ----------------------------------------------------------------------------
# Start-up gain and supply at their limits
# ----------------------------------------------------------------------------

def test_gain_by_hand():
    # 2 mA, 27 C: gm = 2e-3 / (2 * 25.865 mV) = 38.66 mS; Rp 200 ohm: 38.66e-3 * 100 = 3.866
    assert design.start_gain(2e-3, 200.0, 27.0) == pytest.approx(3.8662, rel=1e-4)


def test_gain_just_under_three_fails():
    # the current that gives exactly 3 at 200 ohm and 27 C, and 0.1 % under it
    exact = 3 * 4 * VT27 / 200.0
    assert design.check_gain(exact * 1.001, 200.0, 27.0) > 3
    with pytest.raises(DesignError, match="under 3"):
        design.check_gain(exact * 0.999, 200.0, 27.0)


def test_supply_just_over_the_row_fails():
    # tail 4.5 mA, IBIAS 50 uA, VB branch 449 uA: 4.999 mA; 2 uA more is over
    assert design.check_supply(4.5e-3, 50e-6, 449.0) == pytest.approx(4.999)
    with pytest.raises(DesignError, match="over the 5.0 mA row"):
        design.check_supply(4.5e-3, 50e-6, 451.0)


def test_swing_by_hand():
    # (4 / pi) 2 mA 300 ohm = 0.7639 Vpp
    assert design.swing_vpp(2e-3, 300.0) == pytest.approx(0.76394, rel=1e-4)


# ----------------------------------------------------------------------------
# Worst corners, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_worst_corner_in_both_orders(order):
    values = dict(zip(order, (200.0, 300.0)))
    assert design.worst_corner(values) == order[0]
    swapped = dict(zip(order, (300.0, 200.0)))
    assert design.worst_corner(swapped) == order[1]


def test_tail_current_takes_the_worst_corner_in_both_orders():
    for low, high in (("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")):
        rp = {low: 200.0, high: 300.0}
        current, corner = design.tail_current(rp, 0.6)
        assert corner == low
        assert current == pytest.approx(max(0.6 * math.pi / 800, 12 * design.K_OVER_Q
                                            * (design.TEMPS[low] + 273.15) / 200))


def test_tail_window_refuses_a_window_that_does_not_open():
    # least Rp 100 ohm asks 4.71 mA for 0.6 Vpp, greatest 400 ohm allows 1.96 mA at 1 Vpp
    with pytest.raises(DesignError, match="no tail current"):
        design.tail_window({"ss_hot": 100.0}, {"ff_cold": 400.0})


def test_no_corner_fails():
    with pytest.raises(DesignError, match="no corner"):
        design.worst_corner({})


# ----------------------------------------------------------------------------
# Spiral choice
# ----------------------------------------------------------------------------

def test_inner_diameter_meets_the_inductance(stack):
    inner = design.inner_for(2, 7.0, 2.5, 2.006, stack)
    s = Spiral("octagon", 2, 7.0, 2.5, inner, "parallel")
    assert model.inductance(s, stack) * 1e9 == pytest.approx(2.006, abs=2e-4)
    assert design.inner_for(2, 7.0, 2.5, 50.0, stack) is None


def test_best_spiral_in_both_orders():
    a = design.SpiralChoice(Spiral("octagon", 2, 7.0, 2.5, 210.0, "parallel"), 2.0, 8.7, 10.6, 3.0, 59000.0)
    b = design.SpiralChoice(Spiral("octagon", 2, 6.0, 2.5, 206.0, "parallel"), 2.0, 7.4, 9.3, 3.5, 55000.0)
    assert design.best_spiral([a, b]) is a and design.best_spiral([b, a]) is a
    with pytest.raises(DesignError, match="no spiral"):
        design.best_spiral([])


def test_chosen_spiral_is_the_best_of_its_grid(stack):
    sys.path.insert(0, str(ROOT / "flow"))
    import vco_sizing
    from lcosc.vco.sizing import lead_inductance_nh
    target = vco_sizing.sized_tank()[1].l_nh - lead_inductance_nh()
    choices = design.spiral_choices(target, stack, vco_sizing.BUDGET_UM2)
    best = design.best_spiral(choices)
    assert best.spiral == CHOSEN.spiral
    assert all(c.spiral.outer_um ** 2 <= vco_sizing.BUDGET_UM2 for c in choices)
    assert all(model.joints_of(c.spiral) is not None for c in choices)


# ----------------------------------------------------------------------------
# Mirror, tail filter and reference
# ----------------------------------------------------------------------------

def test_mirror_rout_by_hand():
    # -17.24 % at 0.15 V, +10.08 % at 0.6 V, 2 mA: 0.45 V / (0.2732 * 2 mA) = 823.6 ohm
    assert design.mirror_rout(-17.2375, 10.0802, 2e-3) == pytest.approx(823.6, rel=1e-3)
    with pytest.raises(DesignError, match="does not rise"):
        design.mirror_rout(10.0, 5.0, 2e-3)


def test_tail_cap_by_hand():
    # 10 / (2 pi 4.88 GHz 823.6 ohm) = 0.396 pF
    assert design.tail_cap_pf(823.6) == pytest.approx(0.3960, rel=1e-3)
    assert design.cap_side_um(0.468) == pytest.approx(17.665)
    assert design.cap_side_um(0.468) ** 2 * 1.5e-3 >= 0.468


def test_reference_and_nx():
    assert design.reference(2.094e-3, 40) == pytest.approx(53e-6)
    assert design.reference(2.12e-3, 40) == pytest.approx(53e-6)
    assert design.least_nx(2.25e-3) == 4 and design.least_nx(2.26e-3) == 5


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_loss_table_reads(tmp_path):
    loss = design.read_loss(ROOT / "doc" / "cell_loss.csv")
    assert loss["ss_hot"]["bank.q_on_c200"] > 0
    with pytest.raises(DesignError, match="no bank.q_on_c999"):
        design.figure(loss, "tt", "bank.q_on_c999")


@pytest.mark.parametrize("case, message", [("loss_garbled.csv", "not a number"),
                                           ("loss_repeated.csv", "twice")])
def test_garbled_loss_table_fails(case, message):
    with pytest.raises(DesignError, match=message):
        design.read_loss(CASES / case)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(OSError):
        design.read_loss(tmp_path / "nokit.csv")
    with pytest.raises(OSError):
        read_table(tmp_path / "nokit.csv")
    (tmp_path / "empty.csv").write_text("corner,figure,value\n")
    with pytest.raises(TableError, match="no rows"):
        read_table(tmp_path / "empty.csv")


def test_missing_model_stack_fails(tmp_path):
    with pytest.raises(OSError):
        read_stack(tmp_path / "nokit.itf")


def test_sizing_outputs_are_current(tmp_path):
    rst, sizes = tmp_path / "vco_sizing.rst", tmp_path / "chosen.py"
    done = subprocess.run([sys.executable, "flow/vco_sizing.py", "--rst", str(rst), "--sizes", str(sizes)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert rst.read_text() == (ROOT / "doc" / "vco_sizing.rst").read_text()
    assert sizes.read_text() == (ROOT / "lcosc" / "vco" / "chosen.py").read_text()


def test_benches_take_the_chosen_reference():
    for deck in ("vco_core.sp", "vco_idd.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert f".param ibias = {CHOSEN.ibias_a * 1e6:.0f}u" in text
