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
