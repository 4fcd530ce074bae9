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
