"""Model parameters from synthetic block results"""

import math

import numpy as np
import pytest

from measure import MeasureError
from model import extract


def test_isf_from_shifted_edges():
    # kicks three periods apart on a ring whose period drifts, each shift known
    charge = 0.1e-15
    shifts = [0.5e-12, -1.0e-12, 2.0e-12, 0.0]
    periods = 250e-12 * (1 + 0.01 * np.arange(40) / 40)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    kicks = []
    for k, shift in enumerate(shifts):
        before = 4 + 3 * k
        kicks.append(edges[before] + (k + 0.5) / 4 * periods[before])
        edges[before + 1:] += shift
    phases, sensitivity = extract.isf_from_edges(edges, kicks, charge, settle_periods=2)
    assert np.allclose(phases, [(k + 0.5) / 4 for k in range(4)], atol=0.02)
    assert np.allclose(sensitivity, np.array(shifts) / charge, atol=0.01e-12 / charge)
    with pytest.raises(MeasureError):
        extract.isf_from_edges(edges, [edges[-2] + 1e-12], charge)


def test_white_and_flicker_fit():
    freqs = np.geomspace(1e4, 1e10, 31)
    white, flicker = extract.fit_white_and_flicker(freqs, 1e-23 + 1e-17 / freqs)
    assert white == pytest.approx(1e-23, rel=0.02)
    assert flicker == pytest.approx(1e-17, rel=0.05)
    with pytest.raises(MeasureError):
        extract.fit_white_and_flicker(freqs, -np.ones(31))
    with pytest.raises(MeasureError):
        extract.fit_white_and_flicker(freqs[:3], np.ones(3))


def test_filter_fit():
    freqs = np.geomspace(1e6, 1e12, 61)
    s = 2j * math.pi * freqs
    r, c1, c2 = 600.0, 1.5e-12, 0.1e-12
    impedance = 1 / (s * c2 + s * c1 / (1 + s * r * c1))
    assert np.allclose(extract.fit_filter(freqs, impedance), (r, c1, c2), rtol=1e-3)
    # a resistor at a tenth is found as such
    impedance = 1 / (s * c2 + s * c1 / (1 + s * r / 10 * c1))
    assert extract.fit_filter(freqs, impedance)[0] == pytest.approx(60.0, rel=1e-3)
    with pytest.raises(MeasureError):
        extract.fit_filter(freqs, impedance * (1 + 0.5 * np.sin(np.arange(61))))


def test_charge_per_window():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where((t > 0.2e-9) & (t < 0.3e-9), 50e-6, 0.0)
    charges = extract.charge_per_window(t, current, [(0.1e-9, 0.5e-9), (0.5e-9, 0.9e-9)])
    assert charges[0] == pytest.approx(5e-15, rel=0.02)
    assert charges[1] == 0.0
    with pytest.raises(MeasureError):
        extract.charge_per_window(t, current, [(0.5e-9, 1.5e-9)])


def test_detector_line_in_both_orders():
    offsets = [-10e-12, -3e-12, 3e-12, 10e-12]
    late, early = 60e-6, 54e-6

    def charges(kink):
        return [early * (x - kink) if x < kink else late * (x - kink) for x in offsets]

    # a zero between the inner offsets leaves both outer slopes clean
    zero, up, down = extract.detector_line(offsets, charges(1e-12))
    assert zero == pytest.approx(1e-12, abs=0.01e-12)
    assert up == pytest.approx(late, rel=1e-6) and down == pytest.approx(early, rel=1e-6)
    assert extract.detector_line(offsets[::-1], charges(1e-12)[::-1]) == (zero, up, down)

    # a zero in an outer pair is found to a tenth of a picosecond
    for kink in (5e-12, -5e-12):
        zero, _, _ = extract.detector_line(offsets, charges(kink))
        assert zero == pytest.approx(kink, abs=0.1e-12)
        assert extract.detector_line(offsets[::-1], charges(kink)[::-1])[0] == zero

    with pytest.raises(MeasureError, match="reversed"):
        extract.detector_line(offsets, [-c for c in charges(1e-12)])
    with pytest.raises(MeasureError):
        extract.detector_line([1e-12, 2e-12, 3e-12, 4e-12], charges(1e-12))
    with pytest.raises(MeasureError):
        extract.detector_line(offsets, charges(1e-12)[:3] + [float("nan")])


def test_band_scales():
    scales = extract.band_scales(6e9, 3e9)
    assert scales[0] == 1.0 and scales[-1] == pytest.approx(0.5)
    assert 1 / scales[5] == pytest.approx(1 + 5 / 15)
    assert extract.nearest_band(scales, 6e9, 4e9) == 8
    with pytest.raises(MeasureError):
        extract.band_scales(3e9, 6e9)
