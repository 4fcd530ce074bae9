"""Lock point from a fitted ring curve"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ringcurve import solve_fit  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_linear_and_bent_curves():
    volts = np.array([0.29, 0.33, 0.37])
    line = np.polyfit(volts, 4e9 + 5e9 * (volts - 0.31), 2)
    assert solve_fit(line, 4e9, volts, 7, 0.33) == pytest.approx(0.31, abs=1e-6)
    assert solve_fit(line, 3.96e9, volts, 7, 0.33) == pytest.approx(0.302, abs=1e-6)
    bent = np.polyfit(volts, 4e9 - 2e10 * (volts - 0.40) ** 2, 2)
    # both roots of the parabola are real: the one nearer the estimate wins
    assert solve_fit(bent, 3.8e9, volts, 7, 0.30) == pytest.approx(0.40 - 0.1, abs=1e-6)


def test_out_of_reach_raises():
    volts = np.array([0.29, 0.33, 0.37])
    line = np.polyfit(volts, 4e9 + 5e9 * (volts - 0.31), 2)
    with pytest.raises(MeasureError):
        solve_fit(line, 6e9, volts, 7, 0.33)


def _clock(period, stop=3e-9, vdd=0.7, step=0.5e-12):
    t = np.arange(0, stop, step)
    phase = (t % period) / period
    return t, np.where(phase < 0.5, 0.0, vdd)


def test_frequency_or_bound():
    from ringcurve import frequency_or_bound
    t, v = _clock(250e-12)
    hertz, how = frequency_or_bound(t, v, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(4e9, rel=1e-3) and how == ""
    t, v = _clock(1.0e-9)
    hertz, how = frequency_or_bound(t, v, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(1e9, rel=1e-3) and "one period" in how
    t, v = _clock(1.5e-9)
    hertz, how = frequency_or_bound(t, v, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(2 / 1.8e-9) and "bound" in how
    assert 1 / 1.5e-9 < hertz
    t = np.arange(0, 3e-9, 0.5e-12)
    assert frequency_or_bound(t, np.full_like(t, 0.3), 0.7, 1.2e-9, 3e-9)[0] == 0.0
    slow = np.where(t < 2e-9, 0.0, 0.7)
    hertz, how = frequency_or_bound(t, slow, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(2 / 1.8e-9) and "1 edge" in how


# Ladder levels, band search and local gain on a known curve

class FakeCorner:
    vdd = 0.70


class FakeCurves:
    """A ring whose frequency is 1 / (a + b * band) times a line in vc, in place of simulations."""

    def __init__(self):
        self.calls = []

    def frequency(self, band, vc, guess):
        self.calls.append((band, round(vc, 4)))
        return 1e9 / (0.1 + 0.025 * band) * (1 + 2.0 * (vc - 0.333))


def test_ladder_scales_with_vdd():
    from ringcurve import ladder
    assert ladder(FakeCorner()) == pytest.approx((0.283, 0.333, 0.383))
    FakeCorner.vdd = 0.665
    try:
        assert ladder(FakeCorner()) == pytest.approx((0.26885, 0.31635, 0.36385))
    finally:
        FakeCorner.vdd = 0.70


@pytest.mark.parametrize("target, band", [(4.0e9, 6), (3.0e9, 9), (9.0e9, 0), (2.0e9, 15)])
def test_search_band_matches_a_full_scan(target, band):
    from ringcurve import search_band
    curves = FakeCurves()
    found, tried = search_band(curves, target, 0.333, lambda code, vc: 1e9)
    assert found == band
    assert len(tried) <= 5 and tried[band] == pytest.approx(curves.frequency(band, 0.333, 0))
    scan = {code: curves.frequency(code, 0.333, 0) for code in range(16)}
    assert found == min(scan, key=lambda code: abs(scan[code] - target))


def test_local_gains_of_a_line():
    from ringcurve import local_gains
    curves = FakeCurves()
    gains = local_gains(curves, 4, (0.283, 0.383), lambda code, vc: 1e9)
    # 2 per volt of the 5 GHz at band 4 and vmid
    assert gains == pytest.approx([10e9, 10e9])
    assert curves.calls == [(4, 0.273), (4, 0.293), (4, 0.373), (4, 0.393)]
