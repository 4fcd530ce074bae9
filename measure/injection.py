"""Injection timing of the realigned ring"""

from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .edges import crossings

DEFAULT_NAMES = {
    "ref": "v(ref)",
    "ref_pd": "v(ref_pd)",
    "p0": "v(p0)",
    "u0": "v(u0)",
    "t7": "v(t7)",
    "u7": "v(u7)",
    "en": "v(en)",
    "sel": "v(sel)",
}


@dataclass
class Injection:
    """Times of one realigned ring cycle, all in seconds.

    The cycle runs from the p0 edge injected by one reference edge to the p0 edge injected by the next.
    """
    delay: float
    wait: float
    count: int
    period: float
    nth: float
    error: float
    enter: float
    select: float
    leave: float
    tap: float
    gate_fall: float
    u7_rise: float


def _first_after(edges, time, limit, what):
    later = edges[(edges > time) & (edges <= time + limit)]
    if not len(later):
        raise MeasureError(f"no {what} within {limit * 1e12:.0f} ps after {time * 1e9:.4f} ns")
    return float(later[0])


def _transition(t, v, vdd, near, rising, span):
    """20 to 80 % time of the edge nearest near, within span."""
    low = crossings(t, v, 0.2 * vdd, rising=rising)
    high = crossings(t, v, 0.8 * vdd, rising=rising)
    low = low[np.abs(low - near) <= span]
    high = high[np.abs(high - near) <= span]
    if not len(low) or not len(high):
        raise MeasureError(f"no whole edge within {span * 1e12:.0f} ps of {near * 1e9:.4f} ns")
    low = low[np.argmin(np.abs(low - near))]
    high = high[np.argmin(np.abs(high - near))]
    return float(high - low) if rising else float(low - high)


def injection_timing(waves, vdd, after, names=None):
    """Timing of the ring cycle between the first two reference edges after the given time.

    wait is the time from the p0 edge before the first injection to the injected edge, which exceeds a
    period when the ring has waited for the reference at the multiplexer.
    """
    signals = dict(DEFAULT_NAMES)
    signals.update(names or {})
    missing = [name for name in ["time", *signals.values()] if name not in waves]
    if missing:
        raise MeasureError(f"waveforms lack {', '.join(missing)}")
    t = np.asarray(waves["time"], dtype=float)
    half = vdd / 2

    # Find the two reference edges and the p0 edges they inject
    refs = crossings(t, waves[signals["ref"]], half)
    refs = refs[refs >= after]
    if len(refs) < 2:
        raise MeasureError(f"{len(refs)} reference edges after {after * 1e9:.3f} ns, 2 needed")
    first, second = refs[:2]
    rises = crossings(t, waves[signals["p0"]], half)
    before = rises[(rises > first) & (rises < second)]
    if len(before) < 3:
        raise MeasureError(f"{len(before)} p0 edges between the reference edges")
    period = float(np.median(np.diff(before)))
    start = _first_after(rises, first, period / 2, "p0 edge injected by the first reference edge")
    stop = _first_after(rises, second, period / 2, "p0 edge injected by the second reference edge")
    earlier = rises[rises < start]
    wait = float(start - earlier[-1]) if len(earlier) else float("inf")

    # Count the cycle's edges and take the free periods
    edges = rises[(rises >= start) & (rises < stop)]
    free = np.diff(edges)
    period = float(np.median(free))
    last = float(edges[-1])

    # Time the counter's windows
    rising_en = crossings(t, waves[signals["en"]], half)
    enter = _first_after(rising_en, last - period / 2, 1.5 * period, "en rising edge in the last state") - last
    rising_sel = crossings(t, waves[signals["sel"]], half)
    select = _first_after(rising_sel, last - period / 2, 1.5 * period, "sel rising edge in the last state") - last
    falling_en = crossings(t, waves[signals["en"]], half, rising=False)
    leave = _first_after(falling_en, stop, period, "en falling edge after the injected edge") - stop

    # Take the Nth u7 edge, the first after the last cycle's p0 edge
    u7 = crossings(t, waves[signals["u7"]], half)
    nth = _first_after(u7, last, 1.5 * period, "u7 edge after the last cycle's p0 edge")
    pd = crossings(t, waves[signals["ref_pd"]], half)
    if not len(pd):
        raise MeasureError("no ref_pd edge")
    closest = float(pd[np.argmin(np.abs(pd - nth))])
    if abs(closest - nth) > period:
        raise MeasureError(f"no ref_pd edge within a period of the Nth edge at {nth * 1e9:.4f} ns")

    # Time the tap and the slopes at the Nth edge
    tap = _first_after(crossings(t, waves[signals["u0"]], half), start, period / 2, "u0 edge after the injected edge")
    tap -= start
    gate_fall = _transition(t, waves[signals["t7"]], vdd, nth, False, period / 4)
    u7_rise = _transition(t, waves[signals["u7"]], vdd, nth, True, period / 4)
    return Injection(delay=stop - float(second), wait=wait, count=len(edges), period=period, nth=nth - start,
                     error=nth - closest, enter=enter, select=select, leave=leave, tap=tap,
                     gate_fall=gate_fall, u7_rise=u7_rise)


# The memory is refused when the two first timed cycles follow errors closer than this
LEAST_SEPARATION = 5e-12


def memory_kernel(previous, values):
    """Share of each earlier detector error that stays in a timed quantity, one lag at a time.

    values[i] belongs to the i-th of several injected cycles in a row, and previous[i] is the
    detector error of the cycle just before it. Errors before previous[0] are taken equal to it.
    Lag j of cycle i is then previous[i + 1 - j], so the differences between consecutive cycles
    give a triangular system, one lag more with each cycle.
    """
    previous = np.asarray(previous, dtype=float)
    values = np.asarray(values, dtype=float)
    if previous.ndim != 1 or previous.shape != values.shape or len(values) < 2:
        raise MeasureError(f"{previous.size} previous errors against {values.size} timed values, 2 or more each")
    if not (np.all(np.isfinite(previous)) and np.all(np.isfinite(values))):
        raise MeasureError("a previous error or a timed value is not finite")
    steps = np.diff(previous)
    if abs(steps[0]) < LEAST_SEPARATION:
        raise MeasureError(f"the first two timed cycles follow errors {steps[0] * 1e12:.2f} ps apart, "
                           f"{LEAST_SEPARATION * 1e12:.0f} ps or more needed")

    # Solve lag by lag
    changes = np.diff(values)
    kernel = np.zeros(len(changes))
    for i, change in enumerate(changes):
        known = sum(kernel[j] * steps[i - j] for j in range(i))
        kernel[i] = (change - known) / steps[0]
    return kernel


def steady_value(previous, values, error):
    """A timed quantity in a cycle whose earlier errors all equal error, from its last timed value."""
    kernel = memory_kernel(previous, values)
    previous = np.asarray(previous, dtype=float)
    last = len(values) - 1
    lags = [previous[max(last + 1 - j, 0)] for j in range(1, len(kernel) + 1)]
    return float(values[-1] + sum(share * (error - before) for share, before in zip(kernel, lags)))


def bias_steps(t, v, events, before, after):
    """Signed largest move of a bias from its level before each event, within after of the event.

    The level is read before the event, so a move that has started by then is left out of it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and bias differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or bias contains NaN or infinite values")
    events = np.asarray(events, dtype=float)
    if events.ndim != 1 or not len(events):
        raise MeasureError("no event to read a bias step at")
    steps = []
    for time in events:
        start, stop = time - before, time + after
        if not t[0] <= start < stop <= t[-1]:
            raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
        level = float(np.interp(start, t, v))
        inside = v[(t > start) & (t < stop)] - level
        if not len(inside):
            raise MeasureError(f"no sample within {after * 1e12:.0f} ps after {time:g} s")
        steps.append(float(inside[np.argmax(np.abs(inside))]))
    return steps
