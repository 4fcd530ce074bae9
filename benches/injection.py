#!/usr/bin/env python3
"""Injection bench of the ring"""

import argparse
import sys

import numpy as np

from runner import MeasureError, corner_from_environment, say
from realign import N, F_REF, T_REF, realignment
from settling import fit_curve
from measure.edges import crossings
from measure.hold import period_spread_ps, ring_cycles
from measure.injection import bias_steps
from measure.loop import power_mw

RING = "v(xdut.xring.{})"
STAGE_ZERO = ("xr4", "xr0")
BIASES = ("vbp", "vbn")

# A bias step is read from 10 ps before an edge to 100 ps after it
STEP_BEFORE = 10e-12
STEP_AFTER = 100e-12


def supply_current(waves):
    for name in ("i(vdd)", "vdd#branch", "i(vdd#branch)"):
        if name in waves:
            return waves[name]
    raise MeasureError("the realignment run saved no current of the vdd source")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--duty", type=float, default=0.5, help="share of the reference period spent high")
    options = parser.parse_args()
    if not 0.2 <= options.duty <= 0.8:
        raise MeasureError(f"reference duty {options.duty} is outside 0.2 to 0.8")

    corner = corner_from_environment()
    say(f"injection: corner {corner.name}, {corner.vdd} V, {corner.temp} C, reference duty {options.duty:.2f}")

    # Fit the ring and run the realigned cycles
    curve = fit_curve(corner, N * F_REF)
    say(f"injection: band {curve.band}, lock point {curve.vc:.4f} V, ring gain {curve.fit[1] / 1e9:.2f} GHz/V "
        f"({curve.seconds / 60:.2f} CPU-minutes in the curve runs)")
    realigned = realignment(corner, curve, high=options.duty * T_REF)
    say(f"injection: realignment run {realigned.seconds / 60:.2f} CPU-minutes")
    waves = realigned.waves
    t = waves["time"]
    half = corner.vdd / 2

    # Report the memory
    for lag, share in enumerate(realigned.kernel, 1):
        say(f"injection: memory at lag {lag} {share:+.4f} ps/ps")
    print(f"memory_sum = {realigned.memory:.4f}")

    # List the free periods of every realigned cycle
    references = crossings(t, waves["v(xdut.ref)"], half)
    references = references[references > realigned.rises[0] - 0.1e-9]
    p0 = crossings(t, waves["v(xdut.p0)"], half)
    rows = ring_cycles(p0, references, N)
    for index, row in enumerate(rows):
        free = row[:-1] * 1e12
        before = "after a wait" if index == 0 else "timed"
        say(f"injection: cycle {index} ({before}) free periods {' '.join(f'{value:.2f}' for value in free)} ps, "
            f"median {np.median(free):.3f}, largest deviation {np.max(np.abs(free - np.median(free))):.3f} ps, "
            f"injected interval {row[-1] * 1e12:.2f} ps")

    # Leave out the cycle after the wait, which no locked ring runs
    spread = period_spread_ps(p0, references[1:], N)
    print(f"period_spread_ps = {spread:.4f}")

    # Take the last three cycles apart, whose previous errors lie close together as in lock
    settled = period_spread_ps(p0, references[-4:], N)
    print(f"settled_period_spread_ps = {settled:.4f}")

    # Find the extremes of stage 0's inner nodes
    after = t > realigned.rises[0] - 0.1e-9
    for stage in STAGE_ZERO:
        prefix = RING.format(f"{stage}.")[:-1]
        inner = sorted(name for name in waves if name.startswith(prefix) and "#" not in name)
        if not inner:
            raise MeasureError(f"the realignment run saved no inner node of {stage}")
        for name in inner:
            wave = waves[name][after]
            say(f"injection: {name} {wave.min():+.4f} to {wave.max():+.4f} V")
        low = min(waves[name][after].min() for name in inner)
        high = max(waves[name][after].max() for name in inner)
        print(f"{stage}_inner_min_v = {low:.4f}")
        print(f"{stage}_inner_max_v = {high:.4f}")

    # Read the bias steps at each kind of edge
    falls = crossings(t, waves["v(xdut.ref)"], half, rising=False)
    sel = waves["v(xdut.sel)"]
    events = {"injection": references,
              "reference fall": falls[falls > realigned.rises[0]],
              "sel rise": crossings(t, sel, half),
              "sel fall": crossings(t, sel, half, rising=False)}
    for bias in BIASES:
        wave = waves[RING.format(bias)]
        for kind, times in events.items():
            times = times[(times > realigned.rises[0] - 0.1e-9) & (times < t[-1] - STEP_AFTER)]
            steps = bias_steps(t, wave, times, STEP_BEFORE, STEP_AFTER)
            levels = np.interp(times - STEP_BEFORE, t, wave)
            say(f"injection: {bias} at {kind}: steps {' '.join(f'{step * 1e3:+.2f}' for step in steps)} mV "
                f"from {' '.join(f'{level * 1e3:.2f}' for level in levels)} mV")
            key = kind.replace(" ", "_")
            print(f"{bias}_{key}_step_mv = {max(steps, key=abs) * 1e3:.3f}")

    # Time selb against sel
    selb = waves["v(xdut.selb)"]
    for kind, rising in (("rise", True), ("fall", False)):
        edges = events[f"sel {kind}"]
        opposite = crossings(t, selb, half, rising=not rising)
        skews = [float(opposite[np.argmin(np.abs(opposite - edge))] - edge) for edge in edges if len(opposite)]
        if not skews:
            raise MeasureError(f"no selb edge against sel's {kind}")
        say(f"injection: selb after sel {kind} {' '.join(f'{skew * 1e12:+.2f}' for skew in skews)} ps")
        print(f"selb_skew_{kind}_ps = {max(skews, key=abs) * 1e12:.3f}")

    # Measure power over the last realigned cycle
    current = supply_current(waves)
    power = power_mw(t, current, corner.vdd, references[-2], references[-1])
    print(f"power_mw = {power:.4f}")
    print(f"ring_gain_ghz_per_v = {curve.fit[1] / 1e9:.3f}")
    say(f"injection: {(curve.seconds + realigned.seconds) / 60:.2f} CPU-minutes in ngspice")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"injection failed: {error}", file=sys.stderr)
        sys.exit(1)
