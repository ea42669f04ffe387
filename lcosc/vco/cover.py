# ============================================================================
# cover.py                    frequency of a run, band tables and the coverage span
# ============================================================================
# Product code of the cover bench (benches/vco_cover.py): the frequency from the
# last periods of a settled transient, the AC resonance of the tank, a band
# table read and checked, and the span of the specification (architecture,
# section 1.3): the connected part of the union of the band intervals that
# holds 2.44175 GHz, not a number where no band holds it (lcosc.vco.sizing's
# span_ghz, which the tiling uses too). Standard library and numpy only.

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .sizing import CENTRE_GHZ, ISM_HIGH_GHZ, ISM_LOW_GHZ, span_ghz

PERIODS      = 20        # periods that give the frequency, at the end of the run
SETTLED      = 1e-3      # greatest change of frequency between the last two groups of PERIODS
BAND_COLUMNS = ("code", "f_lo_ghz", "f_hi_ghz")


class CoverError(ValueError):
    """A run or table that gives no figure."""


# ----------------------------------------------------------------------------
# Frequency of a transient
# ----------------------------------------------------------------------------

def rising_crossings(t, v):
    """Times at which v rises through 0, linear between the samples either side."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise CoverError("time and value differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise CoverError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise CoverError("time does not increase")
    index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def frequency(t, v, periods=PERIODS, settled=SETTLED):
    """Frequency over the last `periods` whole periods of v, in 1 / the unit of t.

    The run must hold 2 periods + 1 rising crossings, and the frequency of the last group
    of periods must lie within `settled` (a fraction) of the group before it; otherwise the
    run has not settled and gives no figure."""
    if periods < 1:
        raise CoverError(f"{periods} periods: at least one is needed")
    crossings = rising_crossings(t, v)
    if len(crossings) < 2 * periods + 1:
        raise CoverError(f"{max(len(crossings) - 1, 0)} whole periods, fewer than the "
                         f"{2 * periods} that a settled frequency needs")
    last = periods / (crossings[-1] - crossings[-1 - periods])
    before = periods / (crossings[-1 - periods] - crossings[-1 - 2 * periods])
    change = abs(last - before) / last
    if change > settled:
        raise CoverError(f"the frequency still moves by {change:.2%} between the last two groups "
                         f"of {periods} periods (at most {settled:.2%})")
    return float(last)


def resonance(freqs, z_imag):
    """Frequency where the imaginary part of the tank impedance falls through zero,
    linear between the samples either side; it must be the one such crossing."""
    f = np.asarray(freqs, dtype=float)
    x = np.asarray(z_imag, dtype=float)
    if f.shape != x.shape or f.size < 2:
        raise CoverError("the AC sweep holds fewer than two points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(x))):
        raise CoverError("NaN or infinite AC point")
    if np.any(np.diff(f) <= 0):
        raise CoverError("the AC frequencies do not increase")
    index = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    if len(index) != 1:
        raise CoverError(f"Im Z falls through zero {len(index)} times in "
                         f"{f[0]:.6g} to {f[-1]:.6g}, not once")
    k = index[0]
    return float(f[k] + x[k] * (f[k + 1] - f[k]) / (x[k] - x[k + 1]))


# ----------------------------------------------------------------------------
# Band tables and the span
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Band:
    code: int
    f_lo_ghz: float      # at vtune_lo
    f_hi_ghz: float      # at vtune_hi

    @property
    def interval(self):
        return tuple(sorted((self.f_lo_ghz, self.f_hi_ghz)))


def read_bands(path):
    """A band table: CSV with columns code, f_lo_ghz, f_hi_ghz; one row a code."""
    path = Path(path)
    if not path.is_file():
        raise CoverError(f"{path}: no band table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(BAND_COLUMNS) <= set(reader.fieldnames):
            raise CoverError(f"{path}: the header must hold {', '.join(BAND_COLUMNS)}")
        bands = []
        for number, row in enumerate(reader, 2):
            try:
                band = Band(int(row["code"]), float(row["f_lo_ghz"]), float(row["f_hi_ghz"]))
            except (TypeError, ValueError):
                raise CoverError(f"{path}:{number}: not a number in {row}") from None
            if not (math.isfinite(band.f_lo_ghz) and math.isfinite(band.f_hi_ghz)) \
                    or band.f_lo_ghz <= 0 or band.f_hi_ghz <= 0:
                raise CoverError(f"{path}:{number}: a frequency that is not positive and finite")
            if any(b.code == band.code for b in bands):
                raise CoverError(f"{path}:{number}: code {band.code} twice")
            bands.append(band)
    if not bands:
        raise CoverError(f"{path}: no band")
    return bands


def span(bands, centre=CENTRE_GHZ):
    """(low, high) of the connected part of the union of the band intervals that holds
    the centre, GHz; (nan, nan) where no band holds it. Bands in any order, each a Band
    or a (f at vtune_lo, f at vtune_hi) pair."""
    return span_ghz([b.interval if isinstance(b, Band) else b for b in bands], centre)


def kvco_min(bands, vtune_lo, vtune_hi):
    """Least |f_hi - f_lo| / (vtune_hi - vtune_lo) over the bands, MHz/V."""
    if not vtune_hi > vtune_lo:
        raise CoverError(f"the VTUNE window {vtune_lo} V to {vtune_hi} V is empty")
    if not bands:
        raise CoverError("no band")
    return min(1000 * abs(b.f_hi_ghz - b.f_lo_ghz) / (vtune_hi - vtune_lo) for b in bands)


def chain_ends(bands, centre_code):
    """(low, high) of the connected part of the union of the band intervals that holds the
    band of centre_code, GHz: how far the chain of measured codes reaches from its start,
    whether or not it holds 2.44175 GHz. Bands in any order."""
    start = [b for b in bands if b.code == centre_code]
    if len(start) != 1:
        raise CoverError(f"the bands hold code {centre_code} {len(start)} times, not once")
    low, high = start[0].interval
    grown = True
    while grown:
        grown = False
        for b in bands:
            lo, hi = b.interval
            if lo <= high and hi >= low and (lo < low or hi > high):
                low, high, grown = min(low, lo), max(high, hi), True
    return low, high
