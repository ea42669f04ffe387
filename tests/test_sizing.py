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


# ----------------------------------------------------------------------------
# Large-signal capacitance of the varactor
# ----------------------------------------------------------------------------

def edges(ratio_lo=None, ratio_hi=None, measured_at="ff_cold", corner="ff_cold"):
    """Code 7's low edge and code 0's high edge at one corner, GHz."""
    table = sizing.read_table(CASES / "cap_table_two_corners.csv")
    measured = {measured_at: {end: ratio for end, ratio in (("lo", ratio_lo), ("hi", ratio_hi))
                         if ratio is not None}}
    values = sizing.corner_values(table, corner, "c200", large_signal=measured)
    band_list = sizing.bands(sizing.Tank(2.0, 200, "c200", 1), values)
    return band_list[-1][0], band_list[0][1], values["large_signal"]


def test_large_signal_moves_each_edge_both_ways():
    low, high, _ = edges()
    # more C at VTUNE = 0 V lowers the bottom edge; less C at 1.08 V raises the top edge
    assert edges(ratio_lo=1.05)[0] < low
    assert edges(ratio_lo=0.95)[0] > low
    assert edges(ratio_hi=0.95)[1] > high
    assert edges(ratio_hi=1.05)[1] < high


def test_large_signal_only_past_its_limit():
    low, high, _ = edges()
    assert edges(ratio_lo=1.0199) == (low, high, {})
    assert edges(ratio_lo=0.9801) == (low, high, {})
    assert edges(ratio_lo=1.0201)[2] == {"lo": 1.0201}
    assert edges(ratio_hi=0.9799)[2] == {"hi": 0.9799}


def test_large_signal_at_another_corner_is_not_applied():
    assert edges(ratio_lo=1.10, measured_at="tt") == edges()


@pytest.mark.parametrize("ratio", [0.0, -1.0, math.nan, math.inf])
def test_large_signal_nonsense_fails(ratio):
    with pytest.raises(TableError, match="large-signal ratio"):
        edges(ratio_lo=ratio)


# ----------------------------------------------------------------------------
# Tank leads
# ----------------------------------------------------------------------------

def test_mutual_against_grover_long_filaments():
    # l >> d: M = mu0 l / (2 pi) (ln(2 l / d) - 1 + d / l) = 2e-7 * 1e-3 * (ln 2000 - 1 + 0.001) H
    hand = 2e-7 * 1e-3 * (math.log(2000) - 1 + 0.001) * 1e9
    assert sizing.mutual_nh(1000, 1) == pytest.approx(hand, rel=1e-6)


def test_leads_against_two_wire_line():
    # long leads: the loop tends to mu0 l / pi ln(d / (0.2235 (w + t))), here 10 mm at 20 um
    hand = 4e-7 * 10e-3 * math.log(20 / (0.2235 * 11)) * 1e9
    assert sizing.lead_inductance_nh(10000, 20, 8, 3) == pytest.approx(hand, rel=0.005)
    # the floor-plan leads of the tiling, 60 um: about 44 pH, under the long-line value
    assert 0.040 < sizing.lead_inductance_nh() < 4e-7 * 60e-6 * math.log(20 / 2.4585) * 1e9


def test_leads_grow_with_pitch_and_length():
    assert sizing.lead_inductance_nh(60, 30) > sizing.lead_inductance_nh(60, 20)
    assert sizing.lead_inductance_nh(80, 20) > sizing.lead_inductance_nh(60, 20)


@pytest.mark.parametrize("length, pitch", [(0, 20), (60, 0), (60, 8), (60, -5)])
def test_leads_nonsense_fails(length, pitch):
    with pytest.raises(ValueError):
        sizing.lead_inductance_nh(length, pitch, 8, 3)


# ----------------------------------------------------------------------------
# The cover bench's large-signal factors in the tiling
# ----------------------------------------------------------------------------

def test_point_factors_interpolate_and_hold():
    # measured at codes 2 and 5 at vtune_lo, 3 at vtune_hi
    points = [(2, "lo", 0.02), (5, "lo", 0.035), (3, "hi", 0.025)]
    factors = sizing.point_factors(points)
    assert factors[0, "lo"] == factors[1, "lo"] == factors[2, "lo"] == 0.02
    assert factors[3, "lo"] == pytest.approx(0.025)
    assert factors[4, "lo"] == pytest.approx(0.030)
    assert factors[7, "lo"] == 0.035
    assert all(factors[code, "hi"] == 0.025 for code in range(sizing.CODES))
    # the same points in the other order give the same factors
    assert sizing.point_factors(list(reversed(points))) == factors


@pytest.mark.parametrize("points, message", [
    ([(2, "lo", 0.02)], "no point at vtune_hi"),
    ([(2, "lo", 0.02), (2, "lo", 0.03), (2, "hi", 0.02)], "measured twice"),
    ([(8, "lo", 0.02), (2, "hi", 0.02)], "outside 0 to 7"),
    ([(2, "mid", 0.02), (2, "hi", 0.02)], "neither lo nor hi"),
    ([(2, "lo", float("nan")), (2, "hi", 0.02)], "not a number"),
])
def test_bad_points_fail(points, message):
    with pytest.raises(ValueError, match=message):
        sizing.point_factors(points)


def test_factor_raises_each_band_end_by_hand():
    tank = sizing.Tank(2.0, 120, "c200", 1)
    values = {"pair": 40.0, "con": 200.0, "coff": 40.0, "mim": 1.0, "junction_lo": 20.0,
              "junction_hi": 18.0, "junction_tt": 19.0}
    plain = sizing.bands(tank, values)
    factors = {(code, end): 0.01 * (code + 1) + (0.005 if end == "hi" else 0.0)
               for code in range(sizing.CODES) for end in ("lo", "hi")}
    raised = sizing.bands(tank, values, factors=factors)
    for code in range(sizing.CODES):
        assert raised[code][0] == pytest.approx(plain[code][0] * (1 + 0.01 * (code + 1)))
        assert raised[code][1] == pytest.approx(plain[code][1] * (1 + 0.01 * (code + 1) + 0.005))


@pytest.mark.parametrize("name", ["vco_cover_points.csv", "vco_cover_factors.csv"])
def test_committed_cover_factors_read(name):
    factors = sizing.read_cover_factors(ROOT / "doc" / name)
    assert set(factors) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert all(0.0 < f < 0.05 for corner in factors.values() for f in corner.values())


@pytest.mark.parametrize("text, message", [
    ("corner,code,end\ntt,1,lo\n", "header"),
    ("corner,code,end,factor_pct\ntt,x,lo,2.5\n", "not a number"),
    ("corner,code,end,factor_pct\ntt,1,lo,2.5\n", "no point at vtune_hi"),
    ("corner,code,end,factor_pct\n", "no point"),
])
def test_bad_cover_tables_fail(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(sizing.TableError, match=message):
        sizing.read_cover_factors(path)


def test_missing_cover_table_fails(tmp_path):
    with pytest.raises(sizing.TableError, match="no cover point table"):
        sizing.read_cover_factors(tmp_path / "nokit.csv")
