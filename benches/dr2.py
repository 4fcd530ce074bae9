#!/usr/bin/env python3
"""Select timing against both multiplexer inputs"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.raw import read_raw  # noqa: E402


def margins(waves, vdd, first, last, after=0.25e-9):
    """Per reference cycle, how far sel's edges clear the edges of fb (p7) and ref at the multiplexer."""
    t = waves["time"]
    half = vdd / 2
    refs = crossings(t, waves["v(xdut.ref_pd)"], half)
    # skip the power-up glitch of the reference buffer
    refs = refs[refs > after]
    edges = {
        name: (crossings(t, waves[f"v(xdut.{name})"], half), crossings(t, waves[f"v(xdut.{name})"], half, rising=False))
        for name in ("sel", "ref", "p7")
    }
    rows = []
    for r in refs[first:last]:
        def near(times, low, high):
            found = times[(times > r + low) & (times < r + high)]
            if not len(found):
                raise MeasureError(f"no edge between {low * 1e12:.0f} and {high * 1e12:.0f} ps of the reference at {r * 1e9:.3f} ns")
            return found

        sel_rise = near(edges["sel"][0], -400e-12, 100e-12)[-1]
        sel_fall = near(edges["sel"][1], sel_rise - r, 400e-12)[0]
        ref_rise = near(edges["ref"][0], -100e-12, 100e-12)[0]
        fb_rise = near(edges["p7"][0], -150e-12, 150e-12)
        fb_rise = fb_rise[np.argmin(np.abs(fb_rise - r))]
        fb_fall_before = near(edges["p7"][1], -800e-12, fb_rise - r)[-1]
        fb_fall_after = near(edges["p7"][1], fb_rise - r, 800e-12)[0]
        rows.append({
            "rise_after_fb_low": sel_rise - fb_fall_before,
            "rise_before_inputs": min(fb_rise, ref_rise) - sel_rise,
            "fall_after_inputs": sel_fall - max(fb_rise, ref_rise),
            "fall_before_fb_low": fb_fall_after - sel_fall,
        })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="loop.raw of a loop bench run")
    parser.add_argument("--vdd", type=float, default=0.70)
    parser.add_argument("--first", type=int, required=True, help="first reference cycle to judge, counted from the first reference edge")
    parser.add_argument("--cycles", type=int, default=10, help="cycles to judge")
    args = parser.parse_args()

    waves = read_raw(args.raw)
    rows = margins(waves, args.vdd, args.first, args.first + args.cycles)
    if len(rows) != args.cycles:
        raise MeasureError(f"{len(rows)} cycles found, {args.cycles} wanted")
    print(f"dr2: {len(rows)} cycles of {args.raw}")
    failed = False
    for key in rows[0]:
        worst = min(row[key] for row in rows) * 1e12
        print(f"dr2_{key}_ps = {worst:.1f}")
        failed |= worst <= 0
    print("dr2: " + ("FAIL, sel switches while an input is at the other level" if failed else "pass, every margin is positive"))
    return int(failed)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"dr2 failed: {error}", file=sys.stderr)
        sys.exit(1)
