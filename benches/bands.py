#!/usr/bin/env python3
"""Band curves bench"""

import sys

from runner import ROOT, MeasureError, corner_from_environment, device_count, say
from ringcurve import deck, ring_frequency
from measure.bands import band_ends, overlap_pct

WINDOW = (0.20, 0.45)


def main():
    corner = corner_from_environment()
    say(f"bands: corner {corner.name}, {corner.vdd} V, {corner.temp} C")

    # run every band at both ends of the control window
    bands, seconds, points = [], 0.0, 0
    for band in range(16):
        ends = []
        for vc in WINDOW:
            hertz, result = ring_frequency(corner, band, vc, "band")
            ends.append(hertz)
            seconds += result.seconds
            points += result.points
        if ends[1] < ends[0] or ends[1] == 0:
            raise MeasureError(f"band {band}: {ends[0] / 1e9:.3f} GHz at {WINDOW[0]} V but {ends[1] / 1e9:.3f} GHz at {WINDOW[1]} V")
        bands.append(tuple(ends))

    low, high = band_ends(bands)
    print(f"low_ghz = {low:.4f}")
    print(f"high_ghz = {high:.4f}")
    print(f"overlap_pct = {overlap_pct(bands):.2f}")
    devices = device_count(deck(corner, 0, WINDOW[0]), [corner.netlist, ROOT / "circuits/mdll.sp"])
    say(f"bands: {seconds:.0f} s CPU in ngspice, {points} points, {devices} transistors, "
        f"{seconds / points / devices * 1e6:.1f} us per device-step")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"bands failed: {error}", file=sys.stderr)
        sys.exit(1)
