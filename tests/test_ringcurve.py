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
