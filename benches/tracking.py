#!/usr/bin/env python3
"""Tracking loop from the filter, pump and ring alone"""

import importlib.util
import sys

from runner import ROOT, MeasureError, corner_from_environment, say

# The model bench's script, under a name that leaves the model package visible
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

# The count errors that the model bench's jitter transfer takes in each mode
COUNT_ERRORS = (0.0, 0.02, -0.02)


def main():
    corner = corner_from_environment()

    # Build the plant without the realignment run, so the loop is the pump, filter and ring's own
    measured = model_bench.measure(corner, noise=False, memory=False)
    params, rings = measured.params, measured.rings

    # Calibrate in both modes and take the worst tracking transfer
    freqs = model_bench.loop.frequency_grid(model_bench.F_REF)
    peaks, bandwidths, done = [], [], {}
    for mode in (1, 0):
        for count_error in COUNT_ERRORS:
            band = rings["band"] if mode == 1 else None
            for bandwidth, peak, _, outcome in model_bench.transfer_case(params, mode, count_error, freqs, band, done):
                if outcome.cal_fail or outcome.trim < 1:
                    raise MeasureError(f"the start-up sequence's calibration failed for N = {model_bench.MODES[mode]}, "
                                       f"count error {count_error:+.0%} (trim {outcome.trim}), so no peaking is taken")
                say(f"tracking: N = {model_bench.MODES[mode]}, count error {count_error:+.0%}: band {outcome.band}, "
                    f"trim {outcome.trim}, {bandwidth / 1e6:.2f} MHz, peaking {peak:.3f} dB")
                peaks.append(peak)
                bandwidths.append(bandwidth)
    say(f"tracking: {measured.bench.cpu / 60:.2f} CPU-minutes in ngspice")
    print(f"peaking_db = {max(peaks):.3f}")
    print(f"bandwidth_mhz = {model_bench.loop.worst_bandwidth(bandwidths) / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_bench.PlantError) as error:
        print(f"tracking failed: {error}", file=sys.stderr)
        sys.exit(1)
