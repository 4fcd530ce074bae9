"""Injection timing checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.injection import bias_steps, injection_timing, memory_kernel, steady_value

VDD = 0.7
N = 16
PERIOD = 250e-12
FIRST = 1.0e-9
T_REF = 4e-9 + 2e-12
DELAY = 30e-12
TAP = 17e-12
PD = 10e-12
NTH = 15.9 * PERIOD
ENTER = 60e-12
SELECT = 135e-12
LEAVE = 48e-12
GATE_FALL = 8e-12
U7_RISE = 5e-12
WAIT = 700e-12


def ramp_wave(t, edges, rise):
    """A waveform that rises through edges[::2] and falls through edges[1::2], with linear 0 to 100 % ramps.

    The ramp lasts rise / 0.6, so its 20 to 80 % time is exactly rise.
    """
    full = rise / 0.6
    corners, levels = [], []
    for k, edge in enumerate(edges):
        low, high = (0.0, VDD) if k % 2 == 0 else (VDD, 0.0)
        corners += [edge - full / 2, edge + full / 2]
        levels += [low, high]
    return np.interp(t, corners, levels, left=0.0, right=levels[-1] if levels else 0.0)


def pulses(t, rises, width, rise=4e-12):
    return ramp_wave(t, sorted([r for r in rises] + [r + width for r in rises]), rise)


def realigned(nth=NTH, count=N, delay=DELAY, period=PERIOD, wait=WAIT):
    t = np.arange(0, FIRST + T_REF + 1.0e-9, 0.25e-12)
    refs = [FIRST, FIRST + T_REF]
    start = FIRST + delay
    edges = [start - wait, start - wait - period] + [start + k * period for k in range(count)]
    stop = refs[1] + delay
    edges += [stop, stop + period]
    last = edges[count + 1]
    u7 = [e + 0.875 * period + TAP for e in edges[2:count + 1]] + [start + nth]
    waves = {
        "time": t,
        "v(ref)": pulses(t, refs, T_REF / 2, rise=10e-12),
        "v(ref_pd)": pulses(t, [r + PD for r in refs], T_REF / 2),
        "v(p0)": pulses(t, edges, period / 2, rise=20e-12),
        "v(u0)": pulses(t, [e + TAP for e in edges], period / 2),
        "v(u7)": pulses(t, u7, period / 2, rise=U7_RISE),
        "v(t7)": VDD - pulses(t, [e - 7e-12 for e in u7], period / 2, rise=GATE_FALL),
        "v(en)": pulses(t, [last + ENTER], stop + LEAVE - last - ENTER),
        "v(sel)": pulses(t, [last + SELECT], stop + 60e-12 - last - SELECT),
    }
    return waves


def test_known_timing():
    found = injection_timing(realigned(), VDD, FIRST - 0.1e-9)
    assert found.count == N
    assert found.delay == pytest.approx(DELAY, abs=1e-14)
    assert found.wait == pytest.approx(WAIT, abs=1e-14)
    assert found.period == pytest.approx(PERIOD, abs=1e-14)
    assert found.nth == pytest.approx(NTH, abs=1e-14)
    assert found.error == pytest.approx(DELAY + NTH - T_REF - PD, abs=1e-14)
    assert found.enter == pytest.approx(ENTER, abs=1e-14)
    assert found.select == pytest.approx(SELECT, abs=1e-14)
    assert found.leave == pytest.approx(LEAVE, abs=1e-14)
    assert found.tap == pytest.approx(TAP, abs=1e-14)
    assert found.gate_fall == pytest.approx(GATE_FALL, abs=1e-14)
    assert found.u7_rise == pytest.approx(U7_RISE, abs=1e-14)


@pytest.mark.parametrize("nth", [15.8 * PERIOD, 16.05 * PERIOD])
def test_nth_edge_early_and_late(nth):
    found = injection_timing(realigned(nth=nth), VDD, FIRST - 0.1e-9)
    assert found.nth == pytest.approx(nth, abs=1e-14)
    assert found.error == pytest.approx(DELAY + nth - T_REF - PD, abs=1e-14)
    assert (found.error > 0) == (nth > T_REF + PD - DELAY)


@pytest.mark.parametrize("count", [15, 17])
def test_count_follows_the_edges(count):
    period = N * PERIOD / count
    found = injection_timing(realigned(nth=(count - 0.1) * period, count=count, period=period), VDD, FIRST - 0.1e-9)
    assert found.count == count
    assert found.period == pytest.approx(period, abs=1e-14)


def test_ring_not_injected_fails():
    # The first p0 edge comes far more than half a period after the reference
    with pytest.raises(MeasureError, match="no p0 edge injected by the first reference edge within"):
        injection_timing(realigned(delay=140e-12), VDD, FIRST - 0.1e-9)


def test_reference_edges_needed():
    with pytest.raises(MeasureError, match="reference edges"):
        injection_timing(realigned(), VDD, FIRST + 0.1e-9)


def test_missing_signal():
    waves = realigned()
    del waves["v(sel)"]
    with pytest.raises(MeasureError, match="v\\(sel\\)"):
        injection_timing(waves, VDD, FIRST - 0.1e-9)


def test_custom_names():
    waves = {("v(xdut.p0)" if name == "v(p0)" else name): wave for name, wave in realigned().items()}
    found = injection_timing(waves, VDD, FIRST - 0.1e-9, names={"p0": "v(xdut.p0)"})
    assert found.period == pytest.approx(PERIOD, abs=1e-14)


def test_garbled_wave():
    waves = realigned()
    waves["v(u7)"] = waves["v(u7)"].copy()
    waves["v(u7)"][100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        injection_timing(waves, VDD, FIRST - 0.1e-9)


def test_ring_that_did_not_wait():
    found = injection_timing(realigned(wait=PERIOD), VDD, FIRST - 0.1e-9)
    assert found.wait == pytest.approx(PERIOD, abs=1e-14)


# Measure the injection's memory

def timed_run(kernel, first_error, level, cycles=5):
    """Timings of injected cycles at a held control voltage, each error its timing less the reference period.

    The cycle after the wait follows first_error, and so do the earlier lags.
    """
    history = [first_error] * len(kernel)
    previous, timings = [], []
    for _ in range(cycles):
        timing = level + sum(share * history[-1 - lag] for lag, share in enumerate(kernel))
        previous.append(history[-1])
        timings.append(timing)
        history.append(timing)
    return np.array(previous), np.array(timings)


@pytest.mark.parametrize("kernel", [[0.12, 0.0, 0.0, 0.0], [-0.52, 0.0, 0.0, 0.0], [0.2, 0.08, 0.04, 0.02],
                                    [-0.3, 0.1, -0.05, 0.02]])
def test_memory_of_known_timings(kernel):
    previous, timings = timed_run(kernel, -13e-12, 5e-12)
    found = memory_kernel(previous, timings)
    print(f"kernel {kernel}: found {np.round(found, 6)}, sum {found.sum():.4f}")
    np.testing.assert_allclose(found, kernel, atol=1e-9)
    assert found.sum() == pytest.approx(sum(kernel), abs=1e-9)


def test_memory_sign_follows_the_timing():
    # a later previous edge that makes the next cycle later is a positive memory
    later = memory_kernel([-10e-12, 8e-12], [2e-12, 4.7e-12])
    earlier = memory_kernel([-10e-12, 8e-12], [2e-12, -0.7e-12])
    assert later[0] == pytest.approx(0.15)
    assert earlier[0] == pytest.approx(-0.15)
    assert memory_kernel([8e-12, -10e-12], [4.7e-12, 2e-12])[0] == pytest.approx(0.15)


def test_steady_value_at_an_error():
    kernel = [0.2, 0.08, 0.04, 0.02]
    previous, timings = timed_run(kernel, -13e-12, 5e-12)
    for error in (0.44e-12, -6e-12, 20e-12):
        assert steady_value(previous, timings, error) == pytest.approx(5e-12 + sum(kernel) * error, abs=1e-18)
    # two cycles of one-cycle memory interpolate on the line through them
    assert steady_value([-10e-12, 8e-12], [2e-12, 4.7e-12], -1e-12) == pytest.approx(3.35e-12)


def test_equal_previous_errors_fail():
    with pytest.raises(MeasureError, match="apart"):
        memory_kernel([3e-12, 3e-12, 3.1e-12], [1e-12, 1.2e-12, 1.1e-12])
    with pytest.raises(MeasureError, match="apart"):
        memory_kernel([3e-12, 7.9e-12], [1e-12, 1.2e-12])
    memory_kernel([3e-12, 8.1e-12], [1e-12, 1.2e-12])


def test_memory_refuses_garbled_input():
    for previous, values in (([1e-12], [2e-12]), ([1e-12, 20e-12], [2e-12]), ([1e-12, np.nan], [1e-12, 2e-12]),
                             ([1e-12, 20e-12], [1e-12, np.inf]), ([[1e-12, 20e-12]], [[1e-12, 2e-12]])):
        with pytest.raises(MeasureError):
            memory_kernel(previous, values)


def bumped_bias(t, level, bumps):
    """A bias at level with a triangular bump of each (time, height) starting at that time, 40 ps long."""
    wave = np.full_like(t, level)
    for time, height in bumps:
        wave += height * np.interp(t, [time, time + 10e-12, time + 40e-12], [0.0, 1.0, 0.0], left=0.0, right=0.0)
    return wave


@pytest.mark.parametrize("heights", [(3e-3, -1.5e-3), (-1.5e-3, 3e-3)])
def test_bias_steps_of_known_bumps(heights):
    print("bias steps: two bumps of known height and sign")
    t = np.linspace(0.0, 1e-9, 2001)
    events = [0.2e-9, 0.6e-9]
    wave = bumped_bias(t, 0.45, [(event + 5e-12, height) for event, height in zip(events, heights)])
    steps = bias_steps(t, wave, events, 10e-12, 100e-12)
    assert steps == pytest.approx(list(heights), abs=2e-5)


def test_bias_step_level_is_read_before_the_event():
    print("bias steps: a bias that moved earlier and stays shows no step")
    t = np.linspace(0.0, 1e-9, 2001)
    wave = np.where(t > 0.1e-9, 0.46, 0.45)
    assert bias_steps(t, wave, [0.5e-9], 10e-12, 100e-12) == pytest.approx([0.0], abs=1e-9)


def test_bias_steps_refuse_garbled_input():
    print("bias steps: no event, a window off the record and a NaN must fail")
    t = np.linspace(0.0, 1e-9, 2001)
    wave = np.full_like(t, 0.45)
    with pytest.raises(MeasureError):
        bias_steps(t, wave, [], 10e-12, 100e-12)
    with pytest.raises(MeasureError):
        bias_steps(t, wave, [0.95e-9], 10e-12, 100e-12)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        bias_steps(t, wave, [0.5e-9], 10e-12, 100e-12)
