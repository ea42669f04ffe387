# ============================================================================
# test_sizing.py              band tiling of the VCO tank
# ============================================================================

import math

import pytest

from conftest import CASES, ROOT
from lcosc.vco import sizing
from lcosc.vco.sizing import TableError


def ladder(widths, steps, top=2.6):
    """Bands from code 0 down: each code's low end a step below the one above."""
    bands, low = [], top
    for k, width in enumerate(widths):
        if k:
            low -= steps[k - 1]
        bands.append((low, low + width))
    return bands


# ----------------------------------------------------------------------------
# Tile ratio
# ----------------------------------------------------------------------------

def test_ratio_just_past_the_limit_on_each_side():
    above = sizing.tile_ratios(ladder([0.06, 0.0551], [0.05]))
    below = sizing.tile_ratios(ladder([0.06, 0.0549], [0.05]))
    assert above[0] >= sizing.MIN_TILE > below[0]


def test_worst_band_in_both_orders():
    narrow_first = sizing.tile_ratios(ladder([0.06, 0.05, 0.07], [0.05, 0.05]))
    narrow_last = sizing.tile_ratios(ladder([0.06, 0.07, 0.05], [0.05, 0.05]))
    assert min(narrow_first) == pytest.approx(1.0)
    assert min(narrow_last) == pytest.approx(1.0)
    assert narrow_first.index(min(narrow_first)) == 0
    assert narrow_last.index(min(narrow_last)) == 1


def test_codes_out_of_order_fail():
    with pytest.raises(ValueError, match="not below"):
        sizing.tile_ratios([(2.4, 2.5), (2.45, 2.55)])


# ----------------------------------------------------------------------------
# Span
# ----------------------------------------------------------------------------

def test_span_joins_overlapping_bands():
    assert sizing.span_ghz([(2.45, 2.50), (2.40, 2.46), (2.30, 2.35)]) == (2.40, 2.50)


def test_span_edges_in_both_orders():
    assert sizing.span_ghz([(2.50, 2.45), (2.46, 2.40)]) == (2.40, 2.50)


def test_span_with_a_gap_at_the_centre_is_nan():
    low, high = sizing.span_ghz([(2.45, 2.50), (2.38, 2.44)])
    assert math.isnan(low) and math.isnan(high)


def test_result_closes_just_past_each_edge():
    def result(low, high):
        return sizing.CornerResult("tt", 1.0, [], [1.2], (low, high))
    assert result(2.400, 2.4835).closes
    assert not result(2.4001, 2.4835).closes
    assert not result(2.400, 2.4834).closes


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def test_table_reads_two_corners():
    table = sizing.read_table(CASES / "cap_table_two_corners.csv")
    assert set(table) == {"tt", "ff_cold"}
    values = sizing.corner_values(table, "ff_cold", "c200")
    assert values["mim"] == pytest.approx(180.5 / 200.4)
    assert values["junction_lo"] > values["junction_hi"] > 0


@pytest.mark.parametrize("case, message", [("cap_table_garbled.csv", "not a number"),
                                           ("cap_table_missing.csv", "coff_c200_ff missing")])
def test_bad_tables_fail(case, message):
    with pytest.raises(TableError, match=message):
        table = sizing.read_table(CASES / case)
        sizing.corner_values(table, "tt", "c200")


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        sizing.read_table(tmp_path / "none.csv")


def test_missing_corner_fails():
    table = sizing.read_table(CASES / "cap_table_two_corners.csv")
    with pytest.raises(TableError, match="no corner ss_hot"):
        sizing.corner_values(table, "ss_hot", "c200")


def test_inductance_band_and_q_order():
    low, middle, high = sizing.l_scales(0.03, (8, 15))
    assert low < 1 < middle < high
    assert high == pytest.approx(1.03 / (1 - 1 / 64))
    with pytest.raises(ValueError):
        sizing.l_scales(0.03, (1, 15))


def test_search_agrees_with_scalar_score():
    table = sizing.read_table(CASES / "cap_table_two_corners.csv")
    case = sizing.Case("two", ("tt", "ff_cold"), 0.02, (8, 15))
    value, tank = sizing.search(table, [case], [1.6, 1.8, 2.0, 2.2], range(100, 260, 20),
                                units=("c200",), lsb=(1, 2))
    scalar = sizing.score(sizing.evaluate(tank, table, case.corners, case.l_band, case.q_range))
    assert value == pytest.approx(scalar, abs=1e-9)
    for l_nh in (1.6, 2.2):
        other = sizing.Tank(l_nh, 100, "c200", 2)
        assert sizing.score(sizing.evaluate(other, table, case.corners, 0.02, (8, 15))) <= value


# ----------------------------------------------------------------------------
# Frequency against a second simulation
# ----------------------------------------------------------------------------

def test_frequency_against_ideal_tank(ngspice):
    # the table's frequency for one tank point against an ideal LC in ngspice
    table = sizing.read_table(CASES / "cap_table_two_corners.csv")
    tank = sizing.Tank(2.0, 200, "c200", 1)
    values = sizing.corner_values(table, "tt", "c200")
    c_ff = tank.capacitance_ff(values, 3, False)
    expected = sizing.bands(tank, values)[3][0]
    deck = "\n".join([
        "* ideal differential tank",
        f"l1 a 0 {tank.l_nh}n",
        f"c1 a 0 {c_ff}f",
        "r1 a 0 100k",
        "i1 0 a dc 0 ac 1",
        ".control",
        "ac lin 20001 1.5g 3.5g",
        "meas ac fres when vp(a)=0",
        "let f = fres / 1e9",
        "echo f_ghz = $&f",
        ".endc",
        ".end",
    ]) + "\n"
    figures = ngspice(deck, "tank")
    assert figures["f_ghz"] == pytest.approx(expected, rel=2e-4)
