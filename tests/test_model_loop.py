"""Cycle model against closed-form loops"""

import dataclasses
import math

import numpy as np
import pytest

from model import loop, sequence
from model.plant import Plant, PlantError, PlantParams

F_REF = 250e6


def quiet():
    params = PlantParams.nominal()
    return dataclasses.replace(params, jitter_rms_s=0.0, icp_lsb_dn=params.icp_lsb_up)


def test_first_order_bandwidth_from_per_cycle_gain():
    # g / (z - 1 + g) is 3 dB down where cos(w) = (1 + p^2 - 2 g^2) / (2 p), p = 1 - g
    freqs = loop.frequency_grid(F_REF)
    for gain in (0.19, 0.10):
        pole = 1 - gain
        expected = math.acos((1 + pole ** 2 - 2 * gain ** 2) / (2 * pole)) / (2 * math.pi) * F_REF
        bandwidth, peak = loop.bandwidth_and_peaking(freqs, loop.tracking_transfer(gain, 0.0, freqs, F_REF))
        assert bandwidth == pytest.approx(expected, rel=0.003)
        assert peak == pytest.approx(0.0, abs=0.01)
    assert expected == pytest.approx(4.2e6, rel=0.05)

    # a per-cycle gain over one rings at half the reference rate and tracks to the grid's end
    bandwidth, peak = loop.bandwidth_and_peaking(freqs, loop.tracking_transfer(1.37, 0.0, freqs, F_REF))
    assert bandwidth == freqs[-1]
    assert peak == pytest.approx(20 * math.log10(1.37 / 0.63), abs=0.05)



def test_tracking_figures_of_known_loops():
    freqs = loop.frequency_grid(F_REF)

    # first order: no peaking, and the bandwidth of g / (z - 1 + g)
    for gain in (0.19, 0.38):
        pole = 1 - gain
        expected = math.acos((1 + pole ** 2 - 2 * gain ** 2) / (2 * pole)) / (2 * math.pi) * F_REF
        bandwidth, peak = loop.tracking_figures(gain, 0.0, freqs, F_REF)
        assert bandwidth == pytest.approx(expected, rel=0.003)
        assert peak == pytest.approx(0.0, abs=0.01)

    # a large kick rings at half the reference rate, where the open loop is -g (1 + 2 kick) / 2
    for gain, kick in ((0.19, 4.22), (0.19, 3.4)):
        nyquist = -gain * (1 + 2 * kick) / 2
        _, peak = loop.tracking_figures(gain, kick, freqs, F_REF)
        assert peak == pytest.approx(20 * math.log10(abs(nyquist / (1 + nyquist))), abs=0.01)
    assert loop.tracking_figures(0.19, 4.22, freqs, F_REF)[1] > loop.tracking_figures(0.19, 3.4, freqs, F_REF)[1] > 9

    # past g (1 + 2 kick) = 2 a pole leaves the unit circle, and neither figure is bounded
    assert max(abs(loop.tracking_poles(0.19, 6.07))) > 1
    bandwidth, peak = loop.tracking_figures(0.19, 6.07, freqs, F_REF)
    assert math.isnan(bandwidth) and peak == math.inf
    assert math.isnan(loop.worst_bandwidth([7e6, bandwidth])) and math.isnan(loop.worst_bandwidth([bandwidth, 7e6]))

    # the poles are those the step response decays with
    assert sorted(loop.tracking_poles(0.19, 0.42).real) == pytest.approx([-0.0965, 0.8267], abs=1e-4)

    # a missing, garbled or negative gain or kick is refused
    for gain, kick in ((None, 0.4), (0.19, None), (float("nan"), 0.4), ("0.19", 0.4), (-0.19, 0.4), (0.19, -0.4),
                       (0.0, 0.4), (True, 0.4)):
        with pytest.raises(PlantError):
            loop.tracking_figures(gain, kick, freqs, F_REF)

def test_kick_share_and_its_effect():
    assert loop.kick_share(600, 1.5e-12, 0.1e-12, F_REF) == pytest.approx(600 * 1.5e-12 ** 2 * F_REF / 1.6e-12)
    freqs = loop.frequency_grid(F_REF)
    plain, _ = loop.bandwidth_and_peaking(freqs, loop.tracking_transfer(0.19, 0.0, freqs, F_REF))
    kicked, _ = loop.bandwidth_and_peaking(freqs, loop.tracking_transfer(0.19, 0.21, freqs, F_REF))
    # the kick adds a proportional path that narrows the tracking bandwidth a little
    assert 0.9 * plain < kicked < plain


def test_plant_step_matches_the_closed_form():
    params = quiet()
    state, settled = loop.settled_state(params, 2, 32, 1, 0.31)
    assert settled == pytest.approx(params.detector_offset_s, abs=0.01e-12)
    errors = np.array(loop.step_response(params, state, 40, 2e-12)) - settled
    gain = loop.per_cycle_gain(32 * params.icp_lsb_up, params.gain(2, state["vc"]), 16, params.c1 + params.c2, F_REF)
    kick = loop.kick_share(params.r_zero, params.c1, params.c2, F_REF)

    # the step's own cycle, then g (1 + kick) of the step, then the slow root of z^2 + (g (1 + k) - 1) z - g k
    assert errors[0] == pytest.approx(-2e-12, abs=0.01e-12)
    assert errors[1] == pytest.approx(gain * (1 + kick) * 2e-12, rel=0.05)
    slow = max(np.roots([1, gain * (1 + kick) - 1, -gain * kick]).real)
    assert errors[6] / errors[5] == pytest.approx(slow, abs=0.005)

    # no step leaves the loop where it settled
    still = np.array(loop.step_response(params, state, 6, 0.0)) - settled
    assert np.max(np.abs(still)) < 0.01e-12

    # a late step gives a late ring next cycle; an early one the opposite
    early = np.array(loop.step_response(params, state, 4, -2e-12)) - settled
    assert errors[1] > 0 > early[1]


def test_plant_transfer_matches_the_closed_form():
    params = quiet()
    freqs = loop.frequency_grid(F_REF)
    state, _ = loop.settled_state(params, 2, 32, 1, 0.31)
    gain = loop.per_cycle_gain(32 * params.icp_lsb_up, params.gain(2, state["vc"]), 16, params.c1 + params.c2, F_REF)
    kick = loop.kick_share(params.r_zero, params.c1, params.c2, F_REF)
    closed, _ = loop.bandwidth_and_peaking(freqs, loop.tracking_transfer(gain, kick, freqs, F_REF))
    model, peak = loop.bandwidth_and_peaking(freqs, loop.plant_transfer(params, 2, 32, 1, 0.31, 1e-12, freqs))
    assert model == pytest.approx(closed, rel=0.03)
    assert peak < 0.1


def test_transfer_from_a_first_order_step():
    gain = 0.2
    errors = [-1.0] + [gain * (1 - gain) ** (k - 1) for k in range(1, 200)]
    freqs = loop.frequency_grid(F_REF)
    from_step = loop.transfer_from_step(errors, 1.0, freqs, F_REF)
    assert np.allclose(from_step, loop.tracking_transfer(gain, 0.0, freqs, F_REF), atol=1e-9)
    with pytest.raises(PlantError):
        loop.transfer_from_step([1.0, float("nan")] * 8, 1.0, freqs, F_REF)
    with pytest.raises(PlantError):
        loop.transfer_from_step(errors[:4], 1.0, freqs, F_REF)


def test_worst_bandwidth_in_both_orders():
    for values in ([7e6, 11.9e6], [11.9e6, 7e6]):
        assert loop.worst_bandwidth(values) == 11.9e6
    for values in ([6.1e6, 11e6, 9e6], [9e6, 11e6, 6.1e6]):
        assert loop.worst_bandwidth(values) == 6.1e6
    assert loop.worst_bandwidth([5e6, 12.5e6]) == 5e6
    assert loop.worst_bandwidth([12.5e6, 5.8e6]) == 12.5e6
    with pytest.raises(PlantError):
        loop.worst_bandwidth([])


def test_step_response_needs_a_whole_state():
    with pytest.raises(PlantError, match="v_int"):
        loop.step_response(quiet(), dict(band=2, trim=32, mode=1, vc=0.31), 5, 1e-12)


def test_start_up_locks_and_calibrates():
    plant = Plant(quiet(), seed=4, ring_phase=0.7)
    outcome = sequence.StartUp(plant, 1).start()
    assert outcome.band == 2
    assert 0 < outcome.locked_at * 4e-9 < 2e-6
    assert sequence.CAL_CODE_RANGE[0] <= outcome.cal_code <= sequence.CAL_CODE_RANGE[1]
    gain = loop.per_cycle_gain(outcome.trim * plant.params.icp_lsb_up, plant.params.gain(2, plant.vc), 16, 1.6e-12, F_REF)
    assert gain == pytest.approx(sequence.LOOP_GAIN, rel=0.15)

    # a counted change read 20 % high must give a smaller trim
    lower = sequence.StartUp(Plant(quiet(), seed=4, ring_phase=0.7), 1, count_error=0.2).start()
    assert lower.trim < outcome.trim


def test_reference_step_holds_lock():
    params = PlantParams.nominal()
    plant = Plant(params, seed=13, ring_phase=0.2)
    locked = sequence.StartUp(plant, 1).start()
    worst, errors = sequence.hold(plant, locked.band, locked.trim, 1, 60, 4e-9 / 1.01)
    assert worst < sequence.LOSS_CYCLES
    assert errors[1] == pytest.approx(40e-12 + params.detector_offset_s, abs=8e-12)


def test_step_from_a_settled_state_with_pump_mismatch():
    # with UP and DN unequal the loop settles away from the detector offset, and must start there
    params = dataclasses.replace(quiet(), icp_lsb_dn=0.8 * quiet().icp_lsb_up)
    state, settled = loop.settled_state(params, 2, 32, 1, 0.31)
    assert abs(settled - params.detector_offset_s) > 1e-12
    still = np.array(loop.step_response(params, state, 6, 0.0)) - settled
    assert np.max(np.abs(still)) < 0.01e-12
    moved = np.array(loop.step_response(params, state, 2, 1e-12)) - settled
    assert moved[0] == pytest.approx(-1e-12, abs=0.01e-12)


def test_memory_moves_the_tracking_poles():
    # z^2 + (0.2 x 1.5 - 1 + 0.5) z - (0.1 + 0.5): poles (0.2 +- sqrt(2.44)) / 2
    poles = sorted(loop.tracking_poles(0.2, 0.5, -0.5).real)
    assert poles == pytest.approx([(0.2 - 2.44 ** 0.5) / 2, (0.2 + 2.44 ** 0.5) / 2], abs=1e-9)
    assert sorted(loop.tracking_poles(0.2, 0.5, 0.0).real) == pytest.approx(sorted(np.roots([1, -0.7, -0.1]).real))

    # a memory of either sign moves the bandwidth, and a negative one rings near half the reference rate
    freqs = loop.frequency_grid(F_REF)
    still, flat = loop.tracking_figures(0.2, 0.5, freqs, F_REF)
    moved, _ = loop.tracking_figures(0.2, 0.5, freqs, F_REF, 0.3)
    assert flat < 0.1 and abs(moved / still - 1) > 0.2
    _, ringing = loop.tracking_figures(0.2, 0.5, freqs, F_REF, -0.5)
    assert ringing > 1.0

    # past -0.9 the alternating pole leaves the unit circle
    bandwidth, peak = loop.tracking_figures(0.2, 0.5, freqs, F_REF, -0.9)
    assert math.isnan(bandwidth) and peak == math.inf
    with pytest.raises(PlantError):
        loop.tracking_poles(0.2, 0.5, float("nan"))


def test_memory_transfer_holds_its_pole_equation():
    # 1 + L - m / z vanishes at each pole, so the transfer's denominator does too
    gain, kick, memory = 0.19, 0.42, -0.4
    for pole in loop.tracking_poles(gain, kick, memory):
        open_loop = gain * ((1 + kick) * pole - kick) / (pole * (pole - 1)) - memory / pole
        assert abs(1 + open_loop) < 1e-9
