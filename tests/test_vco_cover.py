# ============================================================================
# test_vco_cover.py           frequency reader, AC resonance, band tables, span
# ============================================================================

import math

import numpy as np
import pytest

from lcosc.vco.cover import Band, CoverError, frequency, kvco_min, read_bands, resonance, span

# ----------------------------------------------------------------------------
# Frequency of a run
# ----------------------------------------------------------------------------


def sine(f_ghz, ns, step_ps=5.0, drift=0.0, phase=0.3):
    t = np.arange(0, ns, step_ps / 1000)
    # drift: the frequency rises by this fraction over the run
    inst = f_ghz * (1 + drift * t / ns)
    return t, np.sin(2 * math.pi * np.cumsum(inst) * step_ps / 1000 + phase)


def test_frequency_of_a_settled_sine():
    t, v = sine(2.44, 30.0)
    assert frequency(t, v) == pytest.approx(2.44, rel=2e-5)


def test_frequency_by_hand_of_two_tones_in_sequence():
    # 2.40 GHz for 20 ns, then 2.50 GHz for 20 ns: the last 20 periods are at 2.50 GHz
    t1, v1 = sine(2.40, 20.0)
    t2 = np.arange(20.0, 40.0, 0.005)
    v2 = np.sin(2 * math.pi * 2.50 * (t2 - 20.0) - 0.01)
    assert frequency(np.concatenate([t1, t2]), np.concatenate([v1, v2])) == pytest.approx(2.50, rel=1e-4)


def test_a_run_that_never_settles_gives_no_figure():
    # 1 % of drift over 30 ns moves the frequency by about 0.27 % between the two groups
    t, v = sine(2.44, 30.0, drift=0.01)
    with pytest.raises(CoverError, match="still moves"):
        frequency(t, v)


def test_a_run_just_inside_the_settled_limit_gives_a_figure():
    # 0.3 % over 30 ns: about 0.08 % between the groups, under the 0.1 % limit
    t, v = sine(2.44, 30.0, drift=0.003)
    assert frequency(t, v) == pytest.approx(2.44 * 1.003, rel=2e-3)


def test_a_short_run_fails():
    t, v = sine(2.44, 15.0)       # 36 periods, fewer than 40
    with pytest.raises(CoverError, match="fewer than the 40"):
        frequency(t, v)


@pytest.mark.parametrize("t, v, message", [
    ([0, 1, 2], [0, 1], "differ in length"),
    ([0, 1, 1], [0, 1, 0], "does not increase"),
    ([0, 1, 2], [0, float("nan"), 0], "NaN"),
])
def test_garbled_waveform_fails(t, v, message):
    with pytest.raises(CoverError, match=message):
        frequency(t, v)


# ----------------------------------------------------------------------------
# AC resonance
# ----------------------------------------------------------------------------

def test_resonance_of_a_parallel_lc_by_hand():
    # 2 nH and 2 pF with 400 ohm: f0 = 1 / (2 pi sqrt(4e-21)) = 2.5165 GHz
    f = np.linspace(2.0e9, 3.0e9, 201)
    w = 2 * math.pi * f
    z = 1 / (1 / 400 + 1 / (1j * w * 2e-9) + 1j * w * 2e-12)
    assert resonance(f, z.imag) == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-21)), rel=1e-4)


def test_resonance_outside_the_sweep_fails():
    f = np.linspace(2.0e9, 2.4e9, 41)
    with pytest.raises(CoverError, match="0 times"):
        resonance(f, np.ones_like(f))


def test_resonance_rising_through_zero_is_not_taken():
    f = np.linspace(2.0e9, 3.0e9, 11)
    with pytest.raises(CoverError, match="0 times"):
        resonance(f, np.linspace(-1, 1, 11))


def test_garbled_ac_fails():
    with pytest.raises(CoverError, match="fewer than two"):
        resonance([2e9], [1.0])
    with pytest.raises(CoverError, match="NaN"):
        resonance([2e9, 3e9], [1.0, float("nan")])


# ----------------------------------------------------------------------------
# Span and band tables
# ----------------------------------------------------------------------------

LOW, HIGH = 2.400, 2.4835


def chain(low_end, high_end):
    # three bands around the centre, overlapping; the outer ends as given
    return [Band(0, 2.47, high_end), Band(1, 2.43, 2.48), Band(2, low_end, 2.44)]


def test_span_just_past_each_edge():
    lo, hi = span(chain(LOW - 0.0001, HIGH + 0.0001))
    assert lo < LOW and hi > HIGH


def test_span_just_short_of_each_edge():
    lo, hi = span(chain(LOW + 0.0001, HIGH + 0.0001))
    assert lo > LOW and hi > HIGH
    lo, hi = span(chain(LOW - 0.0001, HIGH - 0.0001))
    assert lo < LOW and hi < HIGH


def test_span_of_bands_in_both_orders():
    bands = chain(2.39, 2.49)
    assert span(bands) == span(list(reversed(bands))) == (2.39, 2.49)
    # a band given with its ends the other way round (f at vtune_lo above f at vtune_hi)
    flipped = [Band(b.code, b.f_hi_ghz, b.f_lo_ghz) for b in bands]
    assert span(flipped) == (2.39, 2.49)


def test_gap_at_the_centre_gives_no_number():
    bands = [Band(0, 2.4420, 2.50), Band(1, 2.38, 2.4415)]
    lo, hi = span(bands)
    assert math.isnan(lo) and math.isnan(hi)


def test_gap_away_from_the_centre_ends_the_span():
    bands = [Band(0, 2.45, 2.50), Band(1, 2.41, 2.46), Band(2, 2.35, 2.405)]
    assert span(bands) == (2.41, 2.50)


def test_kvco_min_picks_the_least_in_both_orders():
    bands = [Band(0, 2.50, 2.55), Band(1, 2.45, 2.47)]
    assert kvco_min(bands, 0.0, 1.08) == pytest.approx(20 / 1.08)
    assert kvco_min(list(reversed(bands)), 0.0, 1.08) == pytest.approx(20 / 1.08)
    with pytest.raises(CoverError, match="empty"):
        kvco_min(bands, 1.08, 0.0)


def test_band_table_read(tmp_path):
    path = tmp_path / "bands.csv"
    path.write_text("code,f_lo_ghz,f_hi_ghz\n3,2.44,2.47\n4,2.41,2.445\n")
    assert read_bands(path) == [Band(3, 2.44, 2.47), Band(4, 2.41, 2.445)]


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("code,f_lo_ghz\n3,2.44\n", "header"),
    ("code,f_lo_ghz,f_hi_ghz\n3,2.44,x\n", "not a number"),
    ("code,f_lo_ghz,f_hi_ghz\n3,2.44\n", "not a number"),
    ("code,f_lo_ghz,f_hi_ghz\n3,2.44,nan\n", "not positive and finite"),
    ("code,f_lo_ghz,f_hi_ghz\n3,2.44,-2.4\n", "not positive and finite"),
    ("code,f_lo_ghz,f_hi_ghz\n3,2.44,2.47\n3,2.41,2.445\n", "code 3 twice"),
    ("code,f_lo_ghz,f_hi_ghz\n", "no band"),
])
def test_garbled_band_table_fails(tmp_path, text, message):
    path = tmp_path / "bands.csv"
    path.write_text(text)
    with pytest.raises(CoverError, match=message):
        read_bands(path)


def test_missing_band_table_fails(tmp_path):
    with pytest.raises(CoverError, match="no band table"):
        read_bands(tmp_path / "nokit.csv")


def test_chain_ends_from_the_centre_code_in_both_orders():
    from lcosc.vco.cover import chain_ends
    # code 7 lies above 2.44175 GHz at its low end: the span is not a number, but the chain
    # from code 6 reaches 2.4455 GHz to 2.547 GHz
    bands = [Band(6, 2.4877, 2.547), Band(7, 2.4455, 2.50), Band(3, 2.60, 2.65)]
    assert math.isnan(span(bands)[0])
    assert chain_ends(bands, 6) == chain_ends(list(reversed(bands)), 6) == (2.4455, 2.547)
    # a gap ends the chain: code 3 is not joined
    assert chain_ends(bands, 3) == (2.60, 2.65)
    with pytest.raises(CoverError, match="code 5 0 times"):
        chain_ends(bands, 5)
