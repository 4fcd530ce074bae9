#!/usr/bin/env python3
"""Band curves bench"""

import argparse
import sys

from runner import ROOT, MeasureError, corner_from_environment, device_count, say
from ringcurve import Curves, deck, ladder, local_gains, search_band
from measure.bands import bounded_overlap_pct, edge_band_margin, gain_ratio

WINDOW = (0.20, 0.45)
TARGETS = (3.0e9, 4.0e9)
FIRST_GUESS = 9.0e9


def band_guesser(ends):
    """A frequency guess for any band and vc, interpolated between the band's measured window ends."""
    def guess(band, vc):
        _, low, high = ends[band]
        low = max(low, 0.2 * high)
        return low + (high - low) * (vc - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    return guess


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-ps", type=float, help="fixed maximum step, for comparison with the 50-step runs")
    options = parser.parse_args()

    corner = corner_from_environment()
    say(f"bands: corner {corner.name}, {corner.vdd} V, {corner.temp} C, wscale {corner.wscale:g}")
    curves = Curves(corner, "band", fixed_step_ps=options.step_ps)

    # Run every band at the top of the control window, then at the bottom, where a bound serves
    highs = []
    for band in range(16):
        if band < 2:
            guess = FIRST_GUESS if band == 0 else 0.85 * highs[0]
        else:
            guess = highs[-1] ** 2 / highs[-2]
        highs.append(curves.frequency(band, WINDOW[1], guess))
    lows = [curves.low_end(band, WINDOW[0]) for band in range(16)]
    ends = []
    for band in range(16):
        if highs[band] == 0 or highs[band] < lows[band][1]:
            raise MeasureError(f"band {band}: up to {lows[band][1] / 1e9:.3f} GHz at {WINDOW[0]} V but "
                               f"{highs[band] / 1e9:.3f} GHz at {WINDOW[1]} V")
        ends.append((*lows[band], highs[band]))

    low = min(upper for _, upper, _ in ends) / 1e9
    high = max(top for _, _, top in ends) / 1e9
    print(f"low_ghz = {low:.4f}")
    print(f"high_ghz = {high:.4f}")
    print(f"overlap_pct = {bounded_overlap_pct(ends):.2f}")

    # Search each target's band at vmid and take the ring's gain at vlo and vhi of that band
    vlo, vmid, vhi = ladder(corner)
    guess = band_guesser(ends)
    codes, gains = [], []
    for target in TARGETS:
        band, tried = search_band(curves, target, vmid, guess)
        gain = local_gains(curves, band, (vlo, vhi), guess)
        say(f"bands: {target / 1e9:.1f} GHz in band {band} ({tried[band] / 1e9:.3f} GHz at {vmid:.3f} V), "
            f"gain {gain[0] / 1e9:.2f} GHz/V at {vlo:.3f} V and {gain[1] / 1e9:.2f} GHz/V at {vhi:.3f} V")
        codes.append(band)
        gains.append(gain)
    print(f"gain_ratio = {gain_ratio(gains):.3f}")
    print(f"edge_band_margin = {edge_band_margin(codes)}")

    devices = device_count(deck(corner, 0, WINDOW[0], flops=False), [corner.netlist, ROOT / "circuits/mdll.sp"])
    say(f"bands: {curves.runs} runs ({curves.failed} repeated at a finer step, {curves.started_fine} started at it), "
        f"{curves.seconds:.0f} s CPU in ngspice, {curves.points} points, {devices} transistors, "
        f"{curves.seconds / curves.points / devices * 1e6:.1f} us per device-step")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"bands failed: {error}", file=sys.stderr)
        sys.exit(1)
