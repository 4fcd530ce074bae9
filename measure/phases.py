"""Phase spacing"""

import numpy as np

from . import MeasureError

PHASE_COUNT = 8


def reference_cycle(ck0, injected_at, n, within):
    """ck0 rising edges that bound the N output cycles of one reference cycle.

    The cycles run from the last ck0 edge before the injected one (that cycle ends with the injection)
    to the Nth ck0 edge after it. The injected edge is the first ck0 edge after the reference reaches
    the multiplexer at injected_at, and it must come within the given time.
    """
    ck0 = np.asarray(ck0, dtype=float)
    if ck0.ndim != 1 or not np.all(np.isfinite(ck0)):
        raise MeasureError("ck0 edges must be a list of finite times")
    if np.any(np.diff(ck0) <= 0):
        raise MeasureError("ck0 edges must rise in time")
    if n < 2:
        raise MeasureError(f"a reference cycle needs at least 2 output cycles, not {n}")
    after = np.flatnonzero(ck0 > injected_at)
    if not len(after) or ck0[after[0]] - injected_at > within:
        raise MeasureError(f"no ck0 edge within {within * 1e12:.1f} ps after the reference at {injected_at * 1e9:.4f} ns")
    first = after[0]
    if first < 1:
        raise MeasureError("no ck0 edge before the injected one")
    if first + n > len(ck0):
        raise MeasureError(f"{len(ck0) - first} ck0 edges from the injected one, {n} needed")
    return ck0[first - 1:first + n]


def spacing_errors(rises, bounds, pitch=None):
    """(errors, pitch): each phase's error from ideal spacing in every output cycle.

    rises holds the rising edges of the eight phases in order (ck0 first), and bounds the ck0 edges
    that start and end the cycles, the first cycle being the one that ends with the injection. Row c,
    column k - 1 is phase k's edge in cycle c less its ideal place, k pitches after the cycle's ck0;
    column 7 is the next ck0 edge against eight pitches. Without a pitch, it is an eighth of the median
    period of the cycles after the injection.
    """
    if len(rises) != PHASE_COUNT:
        raise MeasureError(f"{len(rises)} phases, {PHASE_COUNT} needed")
    bounds = np.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or len(bounds) < 3 or not np.all(np.isfinite(bounds)) or np.any(np.diff(bounds) <= 0):
        raise MeasureError("cycle bounds must be at least three rising finite times")
    periods = np.diff(bounds)
    if pitch is None:
        pitch = float(np.median(periods[1:])) / PHASE_COUNT
    if not np.isfinite(pitch) or pitch <= 0:
        raise MeasureError(f"pitch {pitch!r} is not a positive time")

    errors = np.empty((len(periods), PHASE_COUNT))
    for k in range(1, PHASE_COUNT):
        edges = np.asarray(rises[k], dtype=float)
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise MeasureError(f"phase {k} edges must be a list of finite times")
        for c, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
            inside = edges[(edges > start) & (edges < end)]
            if len(inside) != 1:
                raise MeasureError(f"phase {k} has {len(inside)} rising edges in cycle {c}, one needed")
            errors[c, k - 1] = inside[0] - start - k * pitch
    errors[:, PHASE_COUNT - 1] = periods - PHASE_COUNT * pitch
    return errors, pitch


def quiet_cycles(bounds, reference_edges):
    """Which cycles hold no reference edge, rising or falling, between their start and end."""
    bounds = np.asarray(bounds, dtype=float)
    edges = np.asarray(reference_edges, dtype=float)
    if bounds.ndim != 1 or len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("cycle bounds must be at least two rising times")
    if edges.ndim != 1 or not len(edges) or not np.all(np.isfinite(edges)):
        raise MeasureError("at least one finite reference edge is needed")
    return np.array([not np.any((edges >= start) & (edges < end)) for start, end in zip(bounds[:-1], bounds[1:])])


def largest(errors):
    """(magnitude, cycle, phase) of the error of largest magnitude; phase 8 is the next cycle's ck0."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != PHASE_COUNT or not errors.size:
        raise MeasureError(f"errors must have a row of {PHASE_COUNT} a cycle, not shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("errors contain NaN or infinite values")
    cycle, column = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return float(abs(errors[cycle, column])), int(cycle), int(column) + 1


def steady_errors(errors, quiet):
    """Each phase's median error over the quiet cycles: the spacing that every settled cycle repeats."""
    errors = np.asarray(errors, dtype=float)
    quiet = np.asarray(quiet, dtype=bool)
    if errors.ndim != 2 or errors.shape[1] != PHASE_COUNT or quiet.shape != (errors.shape[0],):
        raise MeasureError(f"errors of shape {errors.shape} do not match {quiet.shape} quiet flags")
    if np.count_nonzero(quiet) < 3:
        raise MeasureError(f"{np.count_nonzero(quiet)} quiet cycles, at least 3 needed for a median")
    if not np.all(np.isfinite(errors[quiet])):
        raise MeasureError("errors contain NaN or infinite values")
    return np.median(errors[quiet], axis=0)
