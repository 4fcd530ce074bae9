"""Edge and frequency measurements"""

import numpy as np

from . import MeasureError


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("signal has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("signal contains NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    return t, v


def crossings(t, v, level, rising=True, band=None):
    t, v = _check_wave(t, v)
    if band is None:
        band = 0.1 * abs(level)
    if band < 0:
        raise MeasureError(f"negative hysteresis band {band!r}")

    # Mirror falling edges onto rising ones
    if not rising:
        v, level = -v, -level

    # Run a Schmitt trigger that arms below level - band and fires at level
    state = np.zeros(len(v))
    state[v < level - band] = -1.0
    state[v >= level] = 1.0
    marked = np.flatnonzero(state)
    if len(marked) < 2:
        return np.empty(0)
    held = state[marked]
    fired = marked[1:][(held[:-1] < 0) & (held[1:] > 0)]

    # Interpolate each crossing on the sample pair that straddles level
    before, after = fired - 1, fired
    fraction = (level - v[before]) / (v[after] - v[before])
    return t[before] + fraction * (t[after] - t[before])


def frequency(t, v, level, t_from=None, t_to=None):
    edges = crossings(t, v, level, rising=True)
    if t_from is not None:
        edges = edges[edges >= t_from]
    if t_to is not None:
        edges = edges[edges <= t_to]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising crossings of {level:g} in the window, 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pulse_time(t, v, high, t_from, t_to):
    """Time-equivalent of the pulse in a window: the integral of v / high, so a full pulse of width w gives w."""
    t, v = _check_wave(t, v)
    if high <= 0 or not t_from < t_to:
        raise MeasureError(f"bad level {high!r} or window {t_from!r} to {t_to!r}")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s lies outside the signal")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.concatenate([[np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / high)
