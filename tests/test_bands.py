"""Band overlap and range checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.bands import band_ends, bounded_overlap_pct, edge_band_margin, gain_ratio, nearest_band, overlap_pct, slope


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


# Local gain and its spread between vlo and vhi

def test_slope_of_a_line():
    assert slope((0.27, 3.0e9), (0.29, 3.3e9)) == pytest.approx(15e9)
    # a falling curve gives a negative slope, which gain_ratio then refuses
    assert slope((0.27, 3.3e9), (0.29, 3.0e9)) == pytest.approx(-15e9)


@pytest.mark.parametrize("low, high", [
    ((0.29, 3.0e9), (0.27, 3.3e9)),
    ((0.28, 3.0e9), (0.28, 3.3e9)),
    ((0.27, 3.0), (0.29, 3.3)),
    ((0.27, 0.0), (0.29, 3.3e9)),
    ((0.27, np.nan), (0.29, 3.3e9)),
    ((270.0, 3.0e9), (290.0, 3.3e9)),
    ((0.27,), (0.29, 3.3e9)),
])
def test_bad_slope_points(low, high):
    with pytest.raises(MeasureError):
        slope(low, high)


def test_gain_ratio_known_answer():
    assert gain_ratio([(20e9, 16e9)]) == pytest.approx(1.25)
    assert gain_ratio([(16e9, 20e9)]) == pytest.approx(1.25)
    assert gain_ratio([(10e9, 10e9)]) == pytest.approx(1.0)


@pytest.mark.parametrize("gains", [[(20e9, 16e9), (9e9, 13.5e9)], [(9e9, 13.5e9), (20e9, 16e9)]])
def test_gain_ratio_worst_target_both_orders(gains):
    assert gain_ratio(gains) == pytest.approx(1.5)


@pytest.mark.parametrize("gains", [[], [(20e9,)], [20e9, 16e9], [(20e9, 0.0)], [(20e9, -3e9)], [(np.inf, 16e9)],
                                   [(20e9, 16e9, 12e9)]])
def test_bad_gains(gains):
    with pytest.raises(MeasureError):
        gain_ratio(gains)


# Band search and the margin to the ends of the code range

def test_nearest_band():
    tried = {7: 2.6e9, 3: 4.6e9, 5: 3.4e9, 4: 3.9e9}
    assert nearest_band(tried, 4.0e9) == 4
    assert nearest_band(tried, 2.9e9) == 7
    assert nearest_band(tried, 3.6e9) == 5
    assert nearest_band(dict(reversed(list(tried.items()))), 4.0e9) == 4


@pytest.mark.parametrize("tried", [{}, {3: np.nan}, {3: -1.0}, {"3": 4e9}])
def test_bad_search(tried):
    with pytest.raises(MeasureError):
        nearest_band(tried, 4e9)


def test_edge_band_margin():
    assert edge_band_margin([6, 3]) == 3
    assert edge_band_margin([3, 6]) == 3
    assert edge_band_margin([2, 13]) == 2
    assert edge_band_margin([13, 2]) == 2
    assert edge_band_margin([0, 7]) == 0
    assert edge_band_margin([7, 15]) == 0
    assert edge_band_margin([4, 9], codes=12) == 2


@pytest.mark.parametrize("codes", [[], [16], [-1, 4], [3.0, 4], [None]])
def test_bad_codes_in_use(codes):
    with pytest.raises(MeasureError):
        edge_band_margin(codes)


# Overlap with low ends known only as bounds

def triples(bands, bounded=()):
    return [(0.0, low, high) if k in bounded else (low, low, high) for k, (low, high) in enumerate(bands)]


def test_bounded_overlap_equals_overlap_when_measured():
    bands = even_bands(0.5)
    assert bounded_overlap_pct(triples(bands)) == pytest.approx(overlap_pct(bands))


@pytest.mark.parametrize("bounded", [(14,), (15,), (14, 15)])
def test_bound_never_raises_the_overlap(bounded):
    bands = [(1.0e9 - 0.05e9 * k, 5.0e9 - 0.2e9 * k) for k in range(16)]
    plain = overlap_pct(bands)
    assert bounded_overlap_pct(triples(bands, bounded)) < plain


def test_bounded_overlap_known_answer():
    # bands 14 and 15 both bounded at 0.3 GHz: 1.7 GHz shared of the 2.0 GHz that band 15 may span
    bands = [(1.0e9 - 0.05e9 * k, 5.0e9 - 0.2e9 * k) for k in range(16)]
    bands[14], bands[15] = (0.3e9, 2.2e9), (0.3e9, 2.0e9)
    assert bounded_overlap_pct(triples(bands, (14, 15))) == pytest.approx(100 * 1.7 / 2.0)
    assert bounded_overlap_pct(triples(bands[::-1], (0, 1))) == pytest.approx(100 * 1.7 / 2.0)


@pytest.mark.parametrize("ends", [
    [(0.5e9, 0.4e9, 3e9)] * 16,
    [(0.4e9, 3e9)] * 16,
    [(0.4e9, 0.4e9, 3e9)] * 15,
    [(0.4, 0.4, 3.0)] * 16,
    [(0.4e9, np.nan, 3e9)] * 16,
])
def test_bad_bounded_ends(ends):
    with pytest.raises(MeasureError):
        bounded_overlap_pct(ends)
