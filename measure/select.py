"""Select timing and edge counts per reference cycle"""

import numpy as np

from . import MeasureError
from .edges import crossings

MARGINS = ("rise_after_fb_low", "rise_before_inputs", "fall_after_inputs", "fall_before_fb_low")


def _edges(t, v, vdd):
    return crossings(t, v, vdd / 2), crossings(t, v, vdd / 2, rising=False)


def _last(times, low, high, what):
    found = times[(times > low) & (times < high)]
    if not len(found):
        raise MeasureError(f"no {what} between {low * 1e9:.4f} and {high * 1e9:.4f} ns")
    return found[-1]


def _first(times, low, high, what):
    found = times[(times > low) & (times < high)]
    if not len(found):
        raise MeasureError(f"no {what} between {low * 1e9:.4f} and {high * 1e9:.4f} ns")
    return found[0]


def select_margins(t, ref, fb, sel, selb, vdd, refs, period):
    """Per reference edge, how far the multiplexer's select clears both of its inputs.

    The select has switched once both sel and selb have crossed, so each margin takes the worse of the
    two. The loop input fb must be low while the select turns on and high while it turns off, and
    the reference (ref) must rise while the select is on.
    """
    ref_rise = crossings(t, ref, vdd / 2)
    fb_rise, fb_fall = _edges(t, fb, vdd)
    sel_rise, sel_fall = _edges(t, sel, vdd)
    selb_rise, selb_fall = _edges(t, selb, vdd)
    rows = []
    for wanted in refs:
        # pair the reference edge with the loop input's own Nth edge
        r = _first(ref_rise, wanted - period / 2, wanted + period / 2, "reference edge")
        near = fb_rise[np.abs(fb_rise - r) < period / 2]
        if not len(near):
            raise MeasureError(f"no fb rising edge within half a period of the reference at {r * 1e9:.4f} ns")
        fb_up = near[np.argmin(np.abs(near - r))]
        fb_down_before = _last(fb_fall, fb_up - period, fb_up, "fb falling edge before the Nth edge")
        fb_down_after = _first(fb_fall, fb_up, fb_up + period, "fb falling edge after the Nth edge")

        # find the select pulse that holds this edge
        on = (_last(sel_rise, fb_down_before - period / 4, fb_down_after, "sel rising edge"),
              _last(selb_fall, fb_down_before - period / 4, fb_down_after, "selb falling edge"))
        off = (_first(sel_fall, max(on), max(on) + period, "sel falling edge"),
               _first(selb_rise, max(on), max(on) + period, "selb rising edge"))

        rows.append({
            "rise_after_fb_low": min(on) - fb_down_before,
            "rise_before_inputs": min(fb_up, r) - max(on),
            "fall_after_inputs": min(off) - max(fb_up, r),
            "fall_before_fb_low": fb_down_after - max(off),
            "fb_after_ref": fb_up - r,
        })
    return rows


def worst(rows, keys=MARGINS):
    """The smallest value of each key over the rows."""
    if not rows:
        raise MeasureError("no cycles to judge")
    return {key: min(row[key] for row in rows) for key in keys}


def count_between(t, v, vdd, bounds, rising=True):
    """Edges of v between each pair of consecutive bounds, counting from the first bound of the pair."""
    bounds = np.asarray(bounds, dtype=float)
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError(f"window bounds must rise and be at least two: {bounds}")
    if t[0] > bounds[0] or t[-1] < bounds[-1]:
        raise MeasureError("the waveform does not span the windows")
    edges = crossings(t, v, vdd / 2, rising=rising)
    return [int(np.count_nonzero((edges >= start) & (edges < stop))) for start, stop in zip(bounds[:-1], bounds[1:])]
