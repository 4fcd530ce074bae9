"""Band overlap and range checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.bands import band_ends, overlap_pct


def even_bands(overlap=0.5, span=0.5e9, top=5.5e9):
    # Step each code down by the part of the span that does not overlap
    step = span * (1 - overlap)
    return [(top - span - k * step, top - k * step) for k in range(16)]


def test_even_overlap():
    assert overlap_pct(even_bands(0.5)) == pytest.approx(50.0, abs=1e-9)
    assert overlap_pct(even_bands(0.25, span=0.3e9)) == pytest.approx(25.0, abs=1e-9)
    assert overlap_pct(even_bands(0.5)[::-1]) == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3, 11), (11, 3)])
def test_worst_pair_both_orders(first, second):
    bands = even_bands(0.5)
    bands[first] = (bands[first][0] + 0.1e9, bands[first][1])
    bands[second] = (bands[second][0] + 0.2e9, bands[second][1])
    # Raising a band's low end shrinks its overlap with the next lower code
    assert overlap_pct(bands) == pytest.approx(100 * (0.25e9 - 0.2e9) / 0.3e9, abs=1e-9)


def test_narrower_band_sets_the_scale():
    bands = even_bands(0.5)
    bands[7] = (bands[6][0] - 0.1e9, bands[6][0] + 0.1e9)
    shared = min(bands[6][1], bands[7][1]) - max(bands[6][0], bands[7][0])
    assert shared == pytest.approx(0.1e9)
    assert overlap_pct(bands) == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("code", [0, 9, 14])
def test_gap_is_negative(code):
    bands = even_bands(0.5)
    shift = 0.35e9
    bands = [(low - shift, high - shift) if k > code else (low, high)
             for k, (low, high) in enumerate(bands)]
    assert overlap_pct(bands) == pytest.approx(-20.0, abs=1e-9)


def test_ends():
    low, high = band_ends(even_bands(0.5))
    assert low == pytest.approx(5.5 - 0.5 - 15 * 0.25)
    assert high == pytest.approx(5.5)
    bands = even_bands(0.5)
    bands[4] = (bands[4][0], 6.1e9)
    bands[9] = (1.1e9, bands[9][1])
    assert band_ends(bands) == pytest.approx((1.1, 6.1))
    assert band_ends(bands[::-1]) == pytest.approx((1.1, 6.1))


@pytest.mark.parametrize("bands", [
    even_bands()[:15],
    [(low / 1e9, high / 1e9) for low, high in even_bands()],
    [(high, low) if k == 5 else (low, high) for k, (low, high) in enumerate(even_bands())],
    [(np.nan, high) if k == 2 else (low, high) for k, (low, high) in enumerate(even_bands())],
    [low for low, _ in even_bands()],
])
def test_bad_bands(bands):
    with pytest.raises(MeasureError):
        overlap_pct(bands)
    with pytest.raises(MeasureError):
        band_ends(bands)


def test_stopped_lower_end_counts_as_zero():
    bands = [(0.0, 3.0e9)] + [(1.0e9 + 0.1e9 * k, 3.5e9 + 0.1e9 * k) for k in range(15)]
    low, high = band_ends(bands)
    assert low == 0.0 and high == pytest.approx(4.9)
    # band 0 spans 0 to 3.0 GHz and band 1 spans 1.0 to 3.5 GHz: 2.0 GHz shared of a 2.5 GHz span
    assert overlap_pct(bands) == pytest.approx(80.0)
    with pytest.raises(MeasureError):
        overlap_pct([(0.0, 0.0)] + bands[1:])
    with pytest.raises(MeasureError):
        band_ends([(0.5e3, 3.0e9)] + bands[1:])
