"""Edge and frequency checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, frequency


def trapezoid(t, period, rise, delay, vdd=0.7):
    # Centre the rise on delay and the fall half a period later
    phase = np.mod(t - delay, period)
    up = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((phase - period / 2 + rise / 2) / rise, 0, 1)
    wave = np.where(phase > period * 0.75, np.clip((phase - period + rise / 2) / rise, 0, 1),
                    up - down)
    return vdd * wave


def uneven_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


# Find known edges

def test_ramp_crossings():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    assert crossings(t, v, 0.35) == pytest.approx([0.5e-9], abs=1e-21)
    assert crossings(t, v, 0.35, rising=False) == pytest.approx([2.5e-9], abs=1e-21)
    assert crossings(t, v, 0.14) == pytest.approx([0.2e-9], abs=1e-21)


def test_sine_edges():
    t = uneven_grid(10e-9, 2e-12)
    v = 0.35 - 0.35 * np.cos(2 * np.pi * 250e6 * t)
    rising = crossings(t, v, 0.35)
    falling = crossings(t, v, 0.35, rising=False)
    np.testing.assert_allclose(rising, 1e-9 + 4e-9 * np.arange(3), atol=0.05e-12)
    np.testing.assert_allclose(falling, 3e-9 + 4e-9 * np.arange(2), atol=0.05e-12)


def test_trapezoid_edges_and_frequency():
    t = uneven_grid(5e-9, 1e-12)
    v = trapezoid(t, 250e-12, 20e-12, 30e-12)
    rising = crossings(t, v, 0.35)
    falling = crossings(t, v, 0.35, rising=False)
    np.testing.assert_allclose(rising, 30e-12 + 250e-12 * np.arange(len(rising)), atol=1e-16)
    np.testing.assert_allclose(falling, 155e-12 + 250e-12 * np.arange(len(falling)), atol=1e-16)
    assert len(rising) == 20
    assert frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-9)


def test_frequency_window():
    t = uneven_grid(20e-9, 2e-12)
    slow = np.sin(2 * np.pi * 1e9 * t)
    fast = np.sin(2 * np.pi * 2e9 * t)
    v = 0.35 + 0.3 * np.where(t < 10e-9, slow, fast)
    assert frequency(t, v, 0.35, t_to=9.9e-9) == pytest.approx(1e9, rel=1e-6)
    assert frequency(t, v, 0.35, t_from=10.1e-9) == pytest.approx(2e9, rel=1e-6)


# Suppress ripple

def test_ripple_gives_one_edge():
    t = uneven_grid(2e-9, 1e-12)
    ramp = np.clip((t - 0.5e-9) / 1e-9, 0, 1) * 0.7
    ripple = 0.02 * np.sin(2 * np.pi * 40e9 * t)
    v = ramp + ripple
    assert len(crossings(t, v, 0.35)) == 1
    assert len(crossings(t, v, 0.35, rising=False)) == 0
    assert crossings(t, v, 0.35)[0] == pytest.approx(1e-9, abs=30e-12)
    assert len(crossings(t, v, 0.35, band=0.0)) > 1


def test_no_edge_without_arming():
    t = np.linspace(0, 1e-9, 101)
    v = 0.35 + 0.02 * np.sin(2 * np.pi * 5e9 * t)
    assert len(crossings(t, v, 0.35)) == 0
    assert len(crossings(t, v, 0.35, rising=False)) == 0


# Reject bad input

def test_too_few_edges():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.35 - 0.35 * np.cos(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError, match="2 rising"):
        frequency(t, v, 0.35)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
])
def test_bad_signal(t, v):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.35)


# Pulse time

def _trapezoid_pulse(start, width, edge=10e-12, high=0.7):
    t = np.linspace(0, 2e-9, 4001)
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((t - start - width) / edge + 0.5, 0, 1)
    return t, high * (rise - fall)


def test_pulse_time_of_known_pulses():
    from measure.edges import pulse_time
    for width in (30e-12, 60e-12):
        t, v = _trapezoid_pulse(0.5e-9, width)
        assert pulse_time(t, v, 0.7, 0.2e-9, 1.0e-9) == pytest.approx(width, abs=0.2e-12)
    t, v = _trapezoid_pulse(0.5e-9, 40e-12)
    assert pulse_time(t, v, 0.7, 0.6e-9, 1.0e-9) == pytest.approx(0.0, abs=1e-15)
    assert pulse_time(t, v, 0.35, 0.2e-9, 1.0e-9) == pytest.approx(80e-12, abs=0.4e-12)


def test_pulse_time_bad_window_raises():
    from measure.edges import pulse_time
    t, v = _trapezoid_pulse(0.5e-9, 40e-12)
    with pytest.raises(MeasureError):
        pulse_time(t, v, 0.7, 1.0e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        pulse_time(t, v, 0.7, 0.2e-9, 3e-9)
    with pytest.raises(MeasureError):
        pulse_time(t, np.full_like(t, np.nan), 0.7, 0.2e-9, 1e-9)
