#!/usr/bin/env python3
"""Select end with an early reference"""

import sys

import numpy as np

from runner import MeasureError, corner_from_environment, say
from dr2 import F_REF, MODES, counter_state, find_lock, held_run
from measure.edges import crossings
from measure.select import count_between

MODE = 0

# The reference reaches the multiplexer this much before the ring's own Nth edge. At 55 ps the ring's
# own edge survives and rises after the injected p0 edge, and at 85 ps it dies in the multiplexer. The
# 55 ps run comes first and places the second, because the reference buffer is slower into an open
# multiplexer than in the free run.
EARLY = (55e-12, 85e-12)

# Ring periods counted from the injected edge, enough to hold the DN pulse and any extra edge
PERIODS = 3


def main():
    corner = corner_from_environment()
    n = MODES[MODE]
    say(f"sel_end: corner {corner.name}, {corner.vdd} V, {corner.temp} C, N = {n}")
    target = n * F_REF
    period = 1 / target
    lock, seconds = find_lock(corner, target)
    state, state_seconds = counter_state(corner, MODE, lock.hertz, lock.cycle)
    seconds += state_seconds
    own = lock.own_fb()

    extra = missing = 0
    downs = []
    shift = 0.0
    for early in EARLY:
        # inject early and count both stage-0 rails and the detector pulses from there on
        placed = shift
        arrival = own - early + placed
        bounds = [arrival - period / 4, arrival - period / 4 + PERIODS * period]
        result = held_run(corner, MODE, lock, state, f"sel_end_{round(early * 1e12)}ps", arrival, bounds[-1] + 20e-12,
                          detector=True, saved=("dn", "up"))
        seconds += result.seconds
        t, waves, vdd = result.waves["time"], result.waves, corner.vdd
        rails = [count_between(t, waves["v(u0)"], vdd, bounds)[0],
                 count_between(t, waves["v(u4)"], vdd, bounds, rising=False)[0]]
        ups = count_between(t, waves["v(up)"], vdd, bounds)[0]
        pulses = count_between(t, waves["v(dn)"], vdd, bounds)[0]
        fb = crossings(t, waves["v(p7)"], vdd / 2)
        fb = fb[(fb > arrival - period / 4) & (fb < arrival + period / 2)]
        reference = crossings(t, waves["v(ref)"], vdd / 2)
        reference = reference[np.argmin(np.abs(reference - arrival))]
        if len(fb) and not placed:
            shift = fb[0] - reference - early
        starts = crossings(t, waves["v(sel)"], vdd / 2)
        starts = starts[starts < reference + period / 2]
        ends = crossings(t, waves["v(sel)"], vdd / 2, rising=False)
        ends = ends[ends > starts[-1]] if len(starts) else ends[:0]
        say(f"sel_end: reference {early * 1e12:.0f} ps early, placed {placed * 1e12:+.1f} ps off the free run: "
            + (f"sel rose {(reference - starts[-1]) * 1e12:+.1f} ps before it, " if len(starts) else "sel never rose, ")
            + (f"fb rises {(fb[0] - reference) * 1e12:.1f} ps after it, " if len(fb) else "no fb rising edge in half a period, ")
            + (f"sel ends {(ends[0] - reference) * 1e12:.1f} ps after it, " if len(ends) else "sel stays on to the end, ")
            + f"{rails[0]} u0 rising and {rails[1]} u4 falling edges ({PERIODS} wanted), {ups} UP and {pulses} DN pulses")
        # count extra edges on both rails, and missing ones on u0, which clocks the counter
        extra += sum(max(0, count - PERIODS) for count in rails)
        missing += max(0, PERIODS - rails[0])
        downs.append(pulses)

    say(f"sel_end: {seconds:.0f} s CPU in all")
    print(f"extra_edges = {extra}")
    print(f"missing_edges = {missing}")
    print(f"dn_pulses = {min(downs)}")
    print(f"dn_pulses_max = {max(downs)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"sel_end failed: {error}", file=sys.stderr)
        sys.exit(1)
