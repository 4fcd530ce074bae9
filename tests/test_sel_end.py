"""Edge counts between window bounds"""

import numpy as np
import pytest

from measure import MeasureError
from measure.select import count_between

VDD = 0.7
PERIOD = 333e-12


def clock(t, first, count, glitch=None):
    """count rising edges PERIOD apart from first, with an optional extra pulse 20 ps wide."""
    rises = [first + k * PERIOD for k in range(count)]
    level = np.zeros_like(t)
    for rise in rises:
        level += ((t >= rise) & (t < rise + PERIOD / 2))
    if glitch is not None:
        level += ((t >= glitch) & (t < glitch + 20e-12))
    return VDD * np.clip(level, 0, 1)


def test_counts_each_window():
    t = np.arange(0, 5e-9, 1e-12)
    v = clock(t, 0.1e-9, 12)
    bounds = [0.0, 0.1e-9 + 3.75 * PERIOD, 0.1e-9 + 11.75 * PERIOD, 4.5e-9]
    assert count_between(t, v, VDD, bounds) == [4, 8, 0]
    assert count_between(t, v, VDD, bounds, rising=False) == [4, 8, 0]


def test_glitch_adds_an_edge():
    t = np.arange(0, 5e-9, 1e-12)
    v = clock(t, 0.1e-9, 12, glitch=0.1e-9 + 5.6 * PERIOD)
    bounds = [0.0, 0.1e-9 + 3.5 * PERIOD, 0.1e-9 + 11.5 * PERIOD]
    assert count_between(t, v, VDD, bounds) == [4, 9]


def test_falling_edges_follow_the_rising_ones():
    t = np.arange(0, 5e-9, 1e-12)
    v = clock(t, 0.1e-9, 12)
    bounds = [0.0, 0.1e-9 + 0.25 * PERIOD, 0.1e-9 + 0.75 * PERIOD]
    assert count_between(t, v, VDD, bounds) == [1, 0]
    assert count_between(t, v, VDD, bounds, rising=False) == [0, 1]


def test_bad_bounds_fail():
    t = np.arange(0, 5e-9, 1e-12)
    v = clock(t, 0.1e-9, 12)
    with pytest.raises(MeasureError):
        count_between(t, v, VDD, [1e-9])
    with pytest.raises(MeasureError):
        count_between(t, v, VDD, [2e-9, 1e-9])
    with pytest.raises(MeasureError):
        count_between(t, v, VDD, [1e-9, 6e-9])


def test_garbled_wave_fails():
    t = np.arange(0, 5e-9, 1e-12)
    v = clock(t, 0.1e-9, 12)
    v[10] = np.inf
    with pytest.raises(MeasureError):
        count_between(t, v, VDD, [0.0, 1e-9])
