"""Closed-loop cycle measurements"""

from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .edges import crossings

DEFAULT_NAMES = {
    "ref": "v(ref_pd)",
    "ring": "v(u7)",
    "enable": "v(en)",
    "up": "v(up)",
    "dn": "v(dn)",
    "clock": "v(u0)",
    "vc": "v(vc)",
}


@dataclass
class Cycle:
    index: int
    ref_time: float
    error_ps: float | None
    edges: int
    up_fired: bool
    dn_fired: bool
    vc_min: float
    vc_max: float
    complete: bool


def cycles(waves, n, vdd, names=None, clock_edges=None, after=None):
    """Per reference cycle: detector error, clock edges, UP and DN, and vc extremes.

    A ring without a clock waveform (a behavioural ring) passes its clock edge times instead. Reference
    edges before after, such as a start-up glitch, are left out.
    """
    signals = dict(DEFAULT_NAMES)
    signals.update(names or {})
    if clock_edges is not None:
        signals.pop("clock")
    if "time" not in waves:
        raise MeasureError("waveforms have no time vector")
    missing = [name for name in signals.values() if name not in waves]
    if missing:
        raise MeasureError(f"waveforms lack {', '.join(missing)}")
    if n < 2:
        raise MeasureError(f"bad edge count per cycle {n!r}")
    t = np.asarray(waves["time"], dtype=float)
    half = vdd / 2

    # Find reference, ring, clock and detector edges
    refs = crossings(t, waves[signals["ref"]], half)
    if after is not None:
        refs = refs[refs >= after]
    if len(refs) < 2:
        raise MeasureError(f"{len(refs)} reference edges, at least 2 needed")
    period = float(np.median(np.diff(refs)))
    ring = crossings(t, waves[signals["ring"]], half)
    ring_enabled = ring[np.interp(ring, t, waves[signals["enable"]]) > half]
    if clock_edges is None:
        clock = crossings(t, waves[signals["clock"]], half)
    else:
        clock = np.sort(np.asarray(clock_edges, dtype=float))
        if clock.ndim != 1 or not np.all(np.isfinite(clock)):
            raise MeasureError("clock edge times are not a finite list")
    ups = crossings(t, waves[signals["up"]], half)
    dns = crossings(t, waves[signals["dn"]], half)
    vc = np.asarray(waves[signals["vc"]], dtype=float)

    # Place the count window half a clock period after each reference edge
    if len(clock) >= 2:
        shift = 0.5 * float(np.median(np.diff(clock)))
    else:
        shift = period / (2 * n)

    result = []
    for k, start in enumerate(refs):
        end = refs[k + 1] if k + 1 < len(refs) else start + period
        complete = (k + 1 < len(refs) and start - period / 2 >= t[0]
                    and end + shift <= t[-1])

        # Take the enabled ring edge nearest the reference edge
        offsets = ring_enabled - start
        offsets = offsets[np.abs(offsets) <= period / 2]
        error = float(offsets[np.argmin(np.abs(offsets))] * 1e12) if len(offsets) else None

        # Count clock edges and detector pulses
        edges = int(np.count_nonzero((clock >= start + shift) & (clock < end + shift)))
        up_fired = bool(np.any(np.abs(ups - start) <= period / 4))
        dn_fired = bool(np.any(np.abs(dns - start) <= period / 4))

        # Take vc extremes over the reference cycle
        inside = vc[(t > start) & (t < end)]
        ends = np.interp([start, end], t, vc)
        span = np.concatenate([inside, ends])
        result.append(Cycle(k, float(start), error, edges, up_fired, dn_fired,
                            float(span.min()), float(span.max()), bool(complete)))
    return result


def lock_residual(cycles, n, t_out, last=10, window=(0.20, 0.45), error_limit_ps=20.0):
    complete = [cycle for cycle in cycles if cycle.complete]
    if len(complete) < last:
        raise MeasureError(f"{len(complete)} complete cycles, {last} needed")
    tail = complete[-last:]

    # Check every cycle
    reasons = []
    count_wrong = False
    for cycle in tail:
        label = f"cycle {cycle.index}"
        if cycle.edges != n:
            reasons.append(f"{label}: {cycle.edges} edges")
            count_wrong = True
        if not cycle.up_fired:
            reasons.append(f"{label}: no UP")
        if not cycle.dn_fired:
            reasons.append(f"{label}: no DN")
        if cycle.error_ps is None:
            reasons.append(f"{label}: no enabled ring edge")
            count_wrong = True
        elif abs(cycle.error_ps) >= error_limit_ps:
            reasons.append(f"{label}: error {cycle.error_ps:.1f} ps")
        if cycle.vc_min < window[0] or cycle.vc_max > window[1]:
            reasons.append(f"{label}: vc {cycle.vc_min:.3f} to {cycle.vc_max:.3f} V "
                           f"outside {window[0]:.2f} to {window[1]:.2f} V")

    # Report the residual in lock, and otherwise a figure no lock row can pass
    errors = [cycle.error_ps for cycle in tail if cycle.error_ps is not None]
    if not reasons:
        return max(errors) - min(errors), reasons
    figure = max([error_limit_ps] + [abs(error) for error in errors])
    if count_wrong:
        figure = max(figure, t_out)
    return figure, reasons


def power_mw(t, i_supply, vdd, t_from, t_to):
    t = np.asarray(t, dtype=float)
    current = np.asarray(i_supply, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or len(t) < 2:
        raise MeasureError("time and supply current differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("supply current contains NaN or infinite values")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s lies outside the record "
                           f"{t[0]:g} to {t[-1]:g} s")

    # Cut the window with interpolated end points
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.concatenate([[np.interp(t_from, t, current)], current[inside],
                             [np.interp(t_to, t, current)]])

    # Integrate on the non-uniform grid
    span = t_to - t_from
    mean = np.trapezoid(values, times) / span
    if mean >= 0:
        raise MeasureError(f"mean supply current {mean:.3g} A absorbs power, "
                           "a delivering source reads negative")
    return vdd * np.trapezoid(np.abs(values), times) / span * 1e3
