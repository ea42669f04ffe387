# ============================================================================
# test_vco_lc.py              the tank's frequency from L and C, by hand
# ============================================================================

import math

import pytest

from lcosc.vco import lc

PARTS = lc.Parts(load=50.0, estimate=100.0, spiral_end=20.0, bank_mims=(200.0,) * 7,
                 var_couple=2600.0, var_devices=14, var_junction=17.0, var_base_wire=20.0,
                 var_cells=9, pair_bc=15.0, pair_be=30.0, pair_cs=6.0, wire_ground=190.0,
                 wire_across=1.0)


def test_side_by_hand():
    # varactor: 9 x (2600 in series with 14 x 17 + 20 = 258) = 9 x 234.70
    varactor = 9 * 2600 * 258 / (2600 + 258)
    across = 2 * (2 * 15.0 + 1.0)
    expected = 50 + 100 + 20 + 1400 + varactor + 30 + 6 + across + 190
    assert PARTS.side() == pytest.approx(expected)
    assert PARTS.differential() == pytest.approx(expected / 2)


def test_frequency_by_hand():
    # 2 nH and 2 pF: 1 / (2 pi sqrt(4e-21)) = 2.5165 GHz
    assert lc.frequency_ghz(2e-9, 2e-12) == pytest.approx(2.516461, rel=1e-6)


@pytest.mark.parametrize("tran, agree", [(1.0501, False), (1.0499, True), (0.9499, False),
                                         (0.9501, True)])
def test_compare_just_inside_and_past_five_percent(tran, agree):
    off, _, ok = lc.compare(2.4 * tran, 2.4, 2.38)
    assert off == pytest.approx(tran - 1)
    assert ok is agree


@pytest.mark.parametrize("args", [(0.0, 2.4, 2.4), (2.4, float("nan"), 2.4), (2.4, 2.4, -1.0)])
def test_compare_fails_on_a_missing_frequency(args):
    with pytest.raises(lc.LcError, match="not a positive number"):
        lc.compare(*args)


def test_series_fails_on_zero():
    assert lc.series(2.0, 2.0) == 1.0
    with pytest.raises(lc.LcError):
        lc.series(2.0, 0.0)


BLOCK = """.subckt cell P N VSS
X0 bp P cap_cmim l=41.67u w=41.67u
Cw0 N VSS 1.0e-14
Cw1 P__piece1 VSS 2.0e-14
Cw2 P bp 3.0e-15
Cw3 VSS P__piece2 5.0e-15
Cw4 P N 1.0e-15
.ends cell
"""


def test_wiring_joins_a_nets_pieces_in_both_orders():
    found = lc.wiring(BLOCK, {"P"})
    assert found[("P", "VSS")] == pytest.approx(25.0)
    assert found[("P", "bp")] == pytest.approx(3.0)
    assert found[("P", "N")] == pytest.approx(1.0)
    assert ("N", "VSS") not in found


@pytest.mark.parametrize("line, message", [
    ("Cw9 P VSS\n", "not a two-node capacitor"),
    ("Cw9 P VSS 1.0e-15 m=2\n", "not a two-node capacitor"),
    ("Cw9 P VSS x\n", "not a number"),
])
def test_garbled_wiring_fails(line, message):
    with pytest.raises(lc.LcError, match=message):
        lc.wiring(BLOCK.replace(".ends cell", line + ".ends cell"), {"P"})


def test_missing_subcircuit_fails():
    assert lc.subcircuit(BLOCK, "cell").startswith(".subckt cell")
    with pytest.raises(lc.LcError, match="no subcircuit nokit"):
        lc.subcircuit(BLOCK, "nokit")
