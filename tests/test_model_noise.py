"""Jitter estimate against known answers"""

import math

import numpy as np
import pytest

from model import noise

F_REF = 250e6


def open_loop(n=16):
    return noise.LoopNumbers(f_ref=F_REF, n=n, icp=0.0, kvco=6e9, c_total=1.6e-12, kick=0.2)


def closed_loop(n=16):
    return noise.LoopNumbers(f_ref=F_REF, n=n, icp=51e-6, kvco=6e9, c_total=1.6e-12, kick=0.2)


def test_known_isf_gives_known_jitter():
    phase = np.linspace(0, 1, 40, endpoint=False)
    flat = np.full(40, 1e4)
    white = np.full(40, 1e-23)
    # 8 nodes times h^2 S / 2 over 250 ps
    assert noise.ring_period_jitter(phase, flat, phase, white, 250e-12) == pytest.approx(1e-12, rel=1e-3)

    # noise only where the ISF is zero gives nothing, and where it is not gives half the power
    first_half = np.where(phase < 0.5, 1e4, 0.0)
    second_half = np.where(phase >= 0.5, 1e-23, 0.0)
    apart = noise.ring_period_jitter(phase, first_half, phase, second_half, 250e-12)
    together = noise.ring_period_jitter(phase, first_half, phase, np.where(phase < 0.5, 1e-23, 0.0), 250e-12)
    assert apart < 0.15e-12
    assert together == pytest.approx(1e-12 / math.sqrt(2), rel=0.05)


def test_flicker_follows_the_isf_mean():
    phase = np.linspace(0, 1, 40, endpoint=False)
    odd = np.where(phase < 0.5, 1e4, -1e4)
    assert noise.ring_flicker(phase, odd, phase, np.full(40, 1e-17), 250e-12) < 1e-3 * \
        noise.ring_flicker(phase, np.full(40, 1e4), phase, np.full(40, 1e-17), 250e-12)
    assert noise.ring_flicker(phase, np.full(40, 1e4), phase, np.full(40, 1e-17), 250e-12) == \
        pytest.approx((8 * 1e4 * math.sqrt(1e-17) * 250e-12) ** 2, rel=1e-3)


def test_reference_noise_passes_every_edge_open_loop():
    sources = noise.NoiseSources(reference_s=1e-12)
    edges = noise.output_edges(open_loop(), sources, 400, seed=2).reshape(400, 16)
    assert np.allclose(edges, edges[:, :1])
    assert np.std(edges[:, 0]) == pytest.approx(1e-12, rel=0.1)


def test_ring_jitter_accumulates_until_realigned():
    sources = noise.NoiseSources(period_jitter_s=0.5e-12)
    edges = noise.output_edges(open_loop(), sources, 4000, seed=3).reshape(4000, 16)
    assert np.std(edges[:, 0]) == 0.0
    assert np.std(edges[:, 15]) == pytest.approx(0.5e-12 * math.sqrt(15), rel=0.05)
    assert np.std(edges[:, 4]) == pytest.approx(0.5e-12 * 2, rel=0.05)


def test_loop_removes_slow_ring_drift():
    # flicker moves the whole cycle slowly, which the loop tracks, while each period's share stays
    sources = noise.NoiseSources(flicker_s2=1e-30)
    drift_open = noise.output_edges(open_loop(), sources, 20000, seed=4).reshape(20000, 16)
    drift_closed = noise.output_edges(closed_loop(), sources, 20000, seed=4).reshape(20000, 16)
    assert np.std(drift_closed[:, 15]) < 0.6 * np.std(drift_open[:, 15])
    steps_open = np.std(drift_open[:, 15] - drift_open[:, 14])
    assert np.std(drift_closed[:, 15] - drift_closed[:, 14]) == pytest.approx(steps_open, rel=0.5)


def test_integrated_white_noise():
    rng = np.random.default_rng(5)
    sigma, rate = 1e-12, 4e9
    sequence = rng.standard_normal(2 ** 20) * sigma
    rms, _, _ = noise.integrated_jitter(sequence, rate, 10e6, 125e6, 2 ** 14)
    assert rms == pytest.approx(sigma * math.sqrt(2 * (125e6 - 10e6) / rate), rel=0.05)
    with pytest.raises(ValueError):
        noise.integrated_jitter(sequence, rate, 10e6, 10.1e6, 2 ** 10)


def test_spur_of_a_sawtooth():
    # a ramp of 5.1 ps a cycle has a fundamental of 5.1 ps / pi, a spur of 20 log(f_out e)
    pattern = np.arange(16) * 5.1e-12 / 16
    assert noise.spur_dbc(pattern, 4e9) == pytest.approx(20 * math.log10(4e9 * 5.1e-12), abs=0.1)
    assert noise.spur_dbc(pattern / 2, 4e9) == pytest.approx(20 * math.log10(4e9 * 5.1e-12) - 6.02, abs=0.1)
    with pytest.raises(ValueError):
        noise.spur_dbc([0.0, float("nan"), 0.0, 0.0], 4e9)


def test_resistor_noise():
    expected = math.sqrt(4 * noise.BOLTZMANN * 300 * 600 * (1.5 / 1.6) ** 2 * F_REF / 2)
    assert noise.resistor_vc_noise(600, 1.5e-12, 0.1e-12, F_REF, 300) == pytest.approx(expected)


@pytest.mark.parametrize("memory", [0.5, -0.5])
def test_memory_moves_each_injected_edge_by_the_previous_error(memory):
    # open loop, the error follows e_k = m e_k-1 + a_k with a_k of 16 periods' jitter, so each cycle
    # starts m e_k-1 late, with variance m^2 16 s^2 / (1 - m^2) and lag-one correlation m
    sources = noise.NoiseSources(period_jitter_s=0.5e-12)
    numbers = noise.LoopNumbers(f_ref=F_REF, n=16, icp=0.0, kvco=6e9, c_total=1.6e-12, kick=0.2, memory=memory)
    starts = noise.output_edges(numbers, sources, 20000, seed=5).reshape(20000, 16)[:, 0]
    expected = abs(memory) * math.sqrt(16 * 0.25e-24 / (1 - memory ** 2))
    assert np.std(starts) == pytest.approx(expected, rel=0.05)
    assert np.corrcoef(starts[:-1], starts[1:])[0, 1] == pytest.approx(memory, abs=0.05)
