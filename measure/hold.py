"""Hold, offset and period checks of the locked loop"""

import numpy as np

from . import MeasureError


def settled_error(cycles, step, count=3):
    """Mean detector error, in ps, of the cycles before the step cycle."""
    return prestep(cycles, step, count)[0]


def prestep(cycles, step, count=3):
    """(mean, spread) of the detector errors, in ps, of the count cycles before the step cycle."""
    by_index = {cycle.index: cycle for cycle in cycles}
    before = [by_index.get(index) for index in range(step - count, step)]
    if count < 1 or step - count < 0 or any(cycle is None or cycle.error_ps is None for cycle in before):
        raise MeasureError(f"cycles {step - count} to {step - 1} need a detector error each")
    errors = [cycle.error_ps for cycle in before]
    return float(np.mean(errors)), float(np.ptp(errors))


def refuse_unsettled(spread_ps, offset_ps, spread_limit_ps=0.2, offset_limit_ps=1.0):
    """Raise when the cycles before the step spread too far or lie too far from the settling run's error."""
    for name, value in (("spread", spread_ps), ("offset", offset_ps)):
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise MeasureError(f"the pre-step {name} {value!r} is not a finite number")
    if spread_ps > spread_limit_ps:
        raise MeasureError(f"the cycles before the step spread {spread_ps:.3f} ps, over {spread_limit_ps} ps: "
                           f"the run is not settled")
    if abs(offset_ps) > offset_limit_ps:
        raise MeasureError(f"the cycles before the step lie {offset_ps:+.3f} ps from the settling run's error, "
                           f"over {offset_limit_ps} ps: the run did not start in lock")


def hold_bad_cycles(cycles, n, step, settled, count=10, tolerance_ps=1.0):
    """(bad, reasons) for the cycles from the step cycle on.

    A cycle is bad when it lacks N edges, UP or DN, or when its error lies more than the tolerance
    from the settled error and the next cycle's error lies further still.
    """
    by_index = {cycle.index: cycle for cycle in cycles}
    reasons = []
    for index in range(step, step + count):
        cycle, following = by_index.get(index), by_index.get(index + 1)
        if cycle is None or following is None or not cycle.complete:
            raise MeasureError(f"cycle {index} and its next cycle are not both in the record")
        label = f"cycle {index}"
        found = []
        if cycle.edges != n:
            found.append(f"{cycle.edges} edges")
        if not cycle.up_fired:
            found.append("no UP")
        if not cycle.dn_fired:
            found.append("no DN")
        if cycle.error_ps is None:
            found.append("no enabled ring edge")
        else:
            distance = abs(cycle.error_ps - settled)
            if distance > tolerance_ps:
                if following.error_ps is None:
                    found.append(f"error {cycle.error_ps:.2f} ps and none in the next cycle")
                elif abs(following.error_ps - settled) > distance:
                    found.append(f"error {cycle.error_ps:.2f} ps moves away to {following.error_ps:.2f} ps")
        if found:
            reasons.append(f"{label}: {', '.join(found)}")
    return len(reasons), reasons


def ring_cycles(edges, references, n):
    """Stage-0 intervals of each ring cycle between consecutive injections.

    The injected edge of a reference edge is the first ring edge after it. Each row holds the n
    intervals from one injected edge to the next, the last of them ending on the injected edge.
    """
    edges = np.sort(np.asarray(edges, dtype=float))
    references = np.asarray(references, dtype=float)
    if len(references) < 2:
        raise MeasureError(f"{len(references)} reference edges, 2 needed")
    injected = []
    for time in references:
        later = edges[edges > time]
        if not len(later):
            raise MeasureError(f"no ring edge after the reference edge at {time * 1e9:.4f} ns")
        injected.append(later[0])
    rows = []
    for start, stop in zip(injected[:-1], injected[1:]):
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) != n + 1:
            raise MeasureError(f"{len(inside) - 1} ring periods between injections at "
                               f"{start * 1e9:.4f} and {stop * 1e9:.4f} ns, {n} expected")
        rows.append(np.diff(inside))
    return np.array(rows)


def static_offset_ps(rails, references, n):
    """(worst, per rail): the injected interval less the median free interval, mean over cycles.

    rails maps a rail name to the edge times that injection moves on it (rising on p0, falling on p4).
    The worst is the rail figure of largest magnitude, with its sign.
    """
    if not rails:
        raise MeasureError("no rail to measure")
    figures = {}
    for name, edges in rails.items():
        rows = ring_cycles(edges, references, n)
        figures[name] = float(np.mean([(row[-1] - np.median(row[:-1])) * 1e12 for row in rows]))
    worst = max(figures.values(), key=abs)
    return worst, figures


def period_spread_ps(edges, references, n):
    """Largest deviation of a free period from the median free period, over each cycle's worst."""
    rows = ring_cycles(edges, references, n)
    return float(max(np.max(np.abs(row[:-1] - np.median(row[:-1]))) for row in rows) * 1e12)


def edge_pattern(edges, references, n):
    """Mean timing error, in seconds, of each ring edge of a cycle against an even grid.

    Each cycle runs from one injected edge to the next, so its grid spaces n edges evenly over that
    span, and the injected interval's offset is part of the pattern. The pattern's mean is removed.
    """
    if not (np.all(np.isfinite(np.asarray(edges, dtype=float)))
            and np.all(np.isfinite(np.asarray(references, dtype=float)))):
        raise MeasureError("edge or reference times are not finite")
    rows = ring_cycles(edges, references, n)
    spans = rows.sum(axis=1, keepdims=True)
    places = np.concatenate([np.zeros((len(rows), 1)), np.cumsum(rows, axis=1)[:, :-1]], axis=1)
    pattern = np.mean(places - spans * np.arange(n)[None, :] / n, axis=0)
    return pattern - pattern.mean()


def phase_edges(t, phase, run, n):
    """Times at which a running phase integrator passes 0, 1, ... n - 1 ring periods.

    These are the p0 edges of a phase-integrator ring. Only samples where run is above one half count,
    so a phase that is being cleared back to its rest value gives no edges.
    """
    t = np.asarray(t, dtype=float)
    phase = np.asarray(phase, dtype=float)
    run = np.asarray(run, dtype=float)
    if t.ndim != 1 or t.shape != phase.shape or t.shape != run.shape or len(t) < 2:
        raise MeasureError("time, phase and run differ in shape")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(run))):
        raise MeasureError("phase or run contains NaN or infinite values")

    # Split the record into running stretches
    running = np.concatenate([[False], run > 0.5, [False]])
    starts = np.flatnonzero(~running[:-1] & running[1:])
    stops = np.flatnonzero(running[:-1] & ~running[1:])

    # Interpolate each whole period passed within a stretch
    times = []
    for start, stop in zip(starts, stops):
        times_run, phase_run = t[start:stop], np.maximum.accumulate(phase[start:stop])
        for level in range(n):
            if phase_run[0] < level <= phase_run[-1]:
                after = int(np.searchsorted(phase_run, level))
                before = after - 1
                fraction = (level - phase_run[before]) / (phase_run[after] - phase_run[before])
                times.append(times_run[before] + fraction * (times_run[after] - times_run[before]))
    return np.sort(np.array(times))
