"""Detector, pump and multiplexer offset"""

import numpy as np

from . import MeasureError
from .edges import _check_wave, crossings


def charge_per_cycle(t, current, start, stop, idle, period):
    """Net charge of one comparison, carried over a whole reference period.

    The comparison's own charge is integrated from start to stop above the pump's idle current, which
    then flows for the whole period.
    """
    t, current = _check_wave(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    if not np.isfinite(idle):
        raise MeasureError(f"idle current {idle!r} is not finite")
    if not period >= stop - start:
        raise MeasureError(f"period {period!r} s is shorter than the window {stop - start:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, current) - idle
    return float(np.trapezoid(values, times) + idle * period)


def charge_moment(t, current, start, stop, idle):
    """First moment about start of a comparison's current above the pump's idle current (A s^2)."""
    t, current = _check_wave(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    if not np.isfinite(idle):
        raise MeasureError(f"idle current {idle!r} is not finite")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = (np.interp(times, t, current) - idle) * (times - start)
    return float(np.trapezoid(values, times))


def ripple_shift(moment, idle, period, resistance, c_int, c_ripple, gain, frequency):
    """Lead of the ring's own Nth edge that the pump's ripple on vc gives, in seconds.

    The comparison's current is taken at zero net charge, so that its pulses carry -idle * period and
    moment is their first moment about a quiet point before them. The filter (resistance from vc to the
    integrating capacitor c_int, c_ripple on vc) is in periodic steady state, and the ripple is vc less
    its level at the quiet point, where the idle current's drop across the resistor is already in vc.
    The ring runs gain (Hz/V) times the ripple faster, so its Nth edge comes gain / frequency times the
    ripple's integral over the reference period early, and the injected interval is that much longer
    than the free one.
    """
    values = {"moment": moment, "idle": idle, "period": period, "resistance": resistance, "c_int": c_int,
              "c_ripple": c_ripple, "gain": gain, "frequency": frequency}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not np.isfinite(value):
            raise MeasureError(f"{name} {value!r} is not a finite number")
    for name in ("period", "resistance", "c_int", "c_ripple", "gain", "frequency"):
        if values[name] <= 0:
            raise MeasureError(f"{name} {values[name]!r} must be positive")

    # Integrate the capacitors' common charge and the resistor's share over one period
    total = c_int + c_ripple
    share = c_int / total
    area = -(moment + idle * period ** 2 / 2) / total - idle * period * resistance * share ** 2
    return float(gain / frequency * area)


def zero_crossing(errors, charges):
    """(offset, slope): the input error at zero net charge, from a straight line through the points.

    The charge must rise with the error (UP later is more UP), and the offset may lie outside the
    imposed errors by at most their span.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasureError(f"errors and charges differ in shape: {errors.shape} and {charges.shape}")
    if len(errors) < 3:
        raise MeasureError(f"{len(errors)} comparisons, 3 needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasureError("errors or charges contain NaN or infinite values")
    span = float(np.ptp(errors))
    if span <= 0:
        raise MeasureError("the imposed errors are all equal")

    # Fit charge against error
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise MeasureError(f"net charge falls as the ring's edge comes later (slope {slope:.3g}): "
                           "UP and DN are swapped")
    offset = -intercept / slope
    if not errors.min() - span <= offset <= errors.max() + span:
        raise MeasureError(f"zero charge at {offset:.4g}, too far outside the imposed errors "
                           f"{errors.min():.4g} to {errors.max():.4g}")
    return float(offset), float(slope)


def nearest_edge(edges, time, within):
    """The edge closest to time, which must lie within the given distance."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError(f"no edge near {time:g} s")
    found = float(edges[np.argmin(np.abs(edges - time))])
    if abs(found - time) > within:
        raise MeasureError(f"no edge within {within:g} s of {time:g} s (nearest at {found:g} s)")
    return found


def next_edge(edges, after, within):
    """The first edge after a time, which must come within the given delay."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > after]
    if len(later) == 0 or later[0] - after > within:
        raise MeasureError(f"no edge within {within:g} s after {after:g} s")
    return float(later[0])


def value_at(points, values, where):
    """Straight-line value of a set of points at one abscissa (the lock point of a comparison set)."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.shape != values.shape or len(points) < 2 or np.ptp(points) <= 0:
        raise MeasureError("need two or more distinct points to interpolate")
    slope, intercept = np.polyfit(points, values, 1)
    return float(slope * where + intercept)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError(f"no finite values to choose from: {values}")
    return max(values, key=abs)


def worst_item(figures):
    """(key, value) of the figure of largest magnitude in a mapping, sign kept."""
    figures = dict(figures)
    value = worst(figures.values())
    return next(key for key, found in figures.items() if float(found) == value), value


def injection(waves, vdd, arrival, period, reference_period, idle):
    """Figures of one compared injection of a ring held at a fixed vc, followed by a free cycle.

    idle is the pump's current into vc with the detector at rest, which flows for the rest of the
    reference period.

    error is u7 less ref_pd at the detector, and own is the time of the ring's own p7 rising edge.
    moment is the first moment of the current above idle about the start of the charge window, two
    stage delays before the reference edge, where the pump is quiet.
    ring_p4 and ring_p0 are the free cycle's stage-0 interval less the injected one (p7 rising to p4
    falling, and p3 falling to p0 rising), so they are positive when the ring's own edge would have
    come after the injected one.
    """
    for name in ("time", "i(vvc)", "v(ref)", "v(refb)", "v(ref_pd)", "v(p7)", "v(u7)", "v(p4)", "v(p3)", "v(p0)"):
        if name not in waves:
            raise MeasureError(f"waveforms lack {name}")
    t = waves["time"]
    d = period / 8
    half = vdd / 2

    def rising(name):
        return crossings(t, waves[f"v({name})"], half)

    def falling(name):
        return crossings(t, waves[f"v({name})"], half, rising=False)

    # Pair the edges at the detector
    ref = nearest_edge(rising("ref"), arrival, 2 * d)
    ref_pd = next_edge(rising("ref_pd"), ref, 3 * d)
    own = nearest_edge(rising("p7"), ref, 3 * d)
    u7 = next_edge(rising("u7"), own, 3 * d)

    # Take the comparison's charge over a whole reference period, and its moment for the ripple
    charge = charge_per_cycle(t, waves["i(vvc)"], ref - 2 * d, ref + 12 * d, idle, reference_period)
    moment = charge_moment(t, waves["i(vvc)"], ref - 2 * d, ref + 12 * d, idle)

    # Time stage 0 in the injected and the next free cycle, on both rails. The free cycle is looked for
    # one period less a stage after the injected edge, not after the ring's own, because an injection
    # far from the ring's own edge moves the next cycle by up to twice that distance.
    p4_down, p0_up, p3_down = falling("p4"), rising("p0"), falling("p3")
    injected_p4 = next_edge(p4_down, ref, 3 * d) - own
    free_p7 = nearest_edge(rising("p7"), own + injected_p4 + period - d, 2 * d)
    free_p4 = next_edge(p4_down, free_p7, 3 * d) - free_p7
    own_p3 = nearest_edge(p3_down, own, 2 * d)
    refb = nearest_edge(falling("refb"), ref, 2 * d)
    injected_p0 = next_edge(p0_up, refb, 3 * d) - own_p3
    free_p3 = nearest_edge(p3_down, own_p3 + injected_p0 + period - d, 2 * d)
    free_p0 = next_edge(p0_up, free_p3, 3 * d) - free_p3

    return {
        "error": u7 - ref_pd, "charge": charge, "moment": moment, "own": own,
        "ring_p4": free_p4 - injected_p4, "ring_p0": free_p0 - injected_p0,
        "ref_pd_delay": ref_pd - ref, "u7_delay": u7 - own, "refb_skew": refb - ref,
        "mux_ref": injected_p4 + own - ref, "mux_fb": free_p4,
    }


def lock_figures(rows):
    """Detector offset and the figures at the lock point, from comparisons at three or more errors.

    The lock point is where the net charge is zero. path_p4 and path_p0 are the ring figures less the
    detector error there, which is the part of the static offset that the pump does not set.
    """
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} comparisons, 3 needed")
    errors = [row["error"] for row in rows]
    offset, slope = zero_crossing(errors, [row["charge"] for row in rows])
    figures = {"pump": offset, "slope": slope}
    for rail in ("p4", "p0"):
        figures[f"path_{rail}"] = value_at(errors, [row[f"ring_{rail}"] - row["error"] for row in rows], offset)
    for key in ("moment", "ref_pd_delay", "u7_delay", "refb_skew", "mux_ref", "mux_fb"):
        figures[key] = value_at(errors, [row[key] for row in rows], offset)
    return figures
