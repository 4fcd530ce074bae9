"""Band overlap and range"""

import numpy as np

from . import MeasureError


def _check_bands(bands, codes):
    table = np.asarray(bands, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise MeasureError("bands must be (f_low, f_high) pairs")
    if codes is not None and len(table) != codes:
        raise MeasureError(f"{len(table)} bands given, {codes} expected")
    if len(table) < 2:
        raise MeasureError("at least two bands are needed")
    if not np.all(np.isfinite(table)):
        raise MeasureError("band edges contain NaN or infinite values")

    # Catch GHz passed for Hz and swapped ends; 0 is a stopped ring
    if np.any(table < 0) or np.any((table > 0) & (table < 1e6)) or np.any(table[:, 1] < 1e6):
        raise MeasureError("band edges must be given in Hz")
    bad = np.flatnonzero(table[:, 1] <= table[:, 0])
    if len(bad):
        raise MeasureError(f"band {bad[0]}: f_high is not above f_low")
    return table


def overlap_pct(bands, codes=16):
    table = _check_bands(bands, codes)
    low, high = table[:, 0], table[:, 1]

    # Compare each pair of adjacent codes
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(100.0 * shared / narrower))


def band_ends(bands, codes=16):
    table = _check_bands(bands, codes)
    return float(table[:, 0].min() / 1e9), float(table[:, 1].max() / 1e9)


def slope(low, high):
    """Secant gain df/dvc in Hz per volt between two (vc, hertz) points."""
    try:
        points = np.asarray([low, high], dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"two (vc, hertz) points are needed, not {low!r} and {high!r}") from None
    if points.shape != (2, 2) or not np.all(np.isfinite(points)):
        raise MeasureError(f"two finite (vc, hertz) points are needed, not {low!r} and {high!r}")
    (v_low, f_low), (v_high, f_high) = points
    if not 0.0 < v_low < v_high < 1.0:
        raise MeasureError(f"control voltages {v_low!r} and {v_high!r} must rise inside 0 to 1 V")
    if min(f_low, f_high) < 1e6:
        raise MeasureError("frequencies must be given in Hz and the ring must run at both points")
    return float((f_high - f_low) / (v_high - v_low))


def gain_ratio(gains):
    """Worst ratio of the larger to the smaller local gain, over (gain at vlo, gain at vhi) pairs."""
    table = np.asarray(gains, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) == 0:
        raise MeasureError("gains must be (gain at vlo, gain at vhi) pairs")
    if not np.all(np.isfinite(table)):
        raise MeasureError("gains contain NaN or infinite values")

    # A falling or flat curve has no usable gain
    if np.any(table <= 0):
        raise MeasureError(f"the ring's frequency does not rise with vc: gains {table.tolist()}")
    return float(np.max(table.max(axis=1) / table.min(axis=1)))


def nearest_band(tried, target):
    """The code among those tried whose frequency lies nearest the target."""
    if not tried:
        raise MeasureError("no band was tried")
    for code, hertz in tried.items():
        if not (isinstance(code, (int, np.integer)) and np.isfinite(hertz) and hertz >= 0):
            raise MeasureError(f"band {code!r}: bad frequency {hertz!r}")
    return min(sorted(tried), key=lambda code: abs(tried[code] - target))


def edge_band_margin(codes_in_use, codes=16):
    """Smallest distance in codes of any band in use from code 0 or from the last code."""
    if len(codes_in_use) == 0:
        raise MeasureError("no band in use was given")
    for code in codes_in_use:
        if not isinstance(code, (int, np.integer)) or not 0 <= code < codes:
            raise MeasureError(f"band {code!r} is not a code from 0 to {codes - 1}")
    return int(min(min(code, codes - 1 - code) for code in codes_in_use))


def bounded_overlap_pct(ends, codes=16):
    """Smallest adjacent-band overlap that every low end within its bounds allows.

    ends holds (low_min, low_max, high) in Hz for each code. A measured low end has low_min equal to
    low_max; a ring too slow to time in its window has 0 and the bound that its edge count sets.
    """
    table = np.asarray(ends, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3:
        raise MeasureError("ends must be (low_min, low_max, high) triples")
    if np.any(table[:, 0] > table[:, 1]):
        raise MeasureError("a low end's lower bound lies above its upper bound")
    _check_bands(table[:, 1:], codes)
    _check_bands(table[:, [0, 2]], codes)
    low_min, low_max, high = table[:, 0], table[:, 1], table[:, 2]

    # Share the least and compare with the widest the bounds allow
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low_max[:-1], low_max[1:])
    narrower = np.minimum(high[:-1] - low_min[:-1], high[1:] - low_min[1:])
    return float(np.min(100.0 * shared / narrower))
