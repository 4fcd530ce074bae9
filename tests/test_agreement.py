"""Cycle model against the transistor run's step response"""

import dataclasses
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopmodel  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.agreement import agreement_pct, step_errors  # noqa: E402
from measure.loop import Cycle  # noqa: E402
from model import loop  # noqa: E402
from model.plant import Plant, PlantParams  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RESPONSE = [4.0, 3.2, 2.6, 2.1, 1.7, 1.4, 1.1, 0.9, 0.7, 0.6]
SETTLED = 5.0
COUNT = 10
T_REF = 4e-9
FIRST = 1.0e-9
VDD = 0.7


def shifted(response, settled=SETTLED, scale=1.0):
    return [settled + scale * value for value in response]


def record(errors):
    return [Cycle(index=k, ref_time=FIRST + k * T_REF, error_ps=error, edges=16, up_fired=True, dn_fired=True,
                  vc_min=0.33, vc_max=0.34, complete=True) for k, error in enumerate(errors)]


# Compare two responses

def test_equal_responses_agree_exactly():
    print("agreement of a model equal to the run")
    assert agreement_pct(shifted(RESPONSE), shifted(RESPONSE), SETTLED, SETTLED) == pytest.approx(0.0, abs=1e-12)


def test_each_response_is_taken_less_its_own_settled_error():
    model = shifted(RESPONSE, settled=-2.0)
    assert agreement_pct(model, shifted(RESPONSE), -2.0, SETTLED) == pytest.approx(0.0, abs=1e-9)
    assert agreement_pct(model, shifted(RESPONSE), SETTLED, SETTLED) == pytest.approx(7.0 / 4.0 * 100)


def test_half_response_gives_fifty():
    assert agreement_pct(shifted(RESPONSE, scale=0.5), shifted(RESPONSE), SETTLED, SETTLED) == pytest.approx(50.0)
    # the run's peak is the scale, so the other way round the figure doubles
    assert agreement_pct(shifted(RESPONSE), shifted(RESPONSE, scale=0.5), SETTLED, SETTLED) == pytest.approx(100.0)


def test_reversed_sign_gives_two_hundred():
    assert agreement_pct(shifted(RESPONSE, scale=-1.0), shifted(RESPONSE), SETTLED, SETTLED) == pytest.approx(200.0)


def test_worst_difference_first_or_last():
    early = list(RESPONSE)
    early[0] += 1.2
    early[-1] -= 0.4
    late = list(RESPONSE)
    late[0] += 0.4
    late[-1] -= 1.2
    for model in (early, late):
        assert agreement_pct(shifted(model), shifted(RESPONSE), SETTLED, SETTLED) == pytest.approx(30.0)


def test_peak_of_either_sign_and_place():
    ringing = [-1.0, 2.0, -5.0, 1.0, -0.5, 0.2, 0.1, 0.0, 0.0, 0.0]
    model = list(ringing)
    model[2] += 1.0
    assert agreement_pct(shifted(model), shifted(ringing), SETTLED, SETTLED) == pytest.approx(20.0)
    model = list(ringing)
    model[0] -= 1.0
    assert agreement_pct(shifted(model), shifted(ringing), SETTLED, SETTLED) == pytest.approx(20.0)


def test_refuses_missing_and_garbled_responses():
    run = shifted(RESPONSE)
    for model in ([None] + run[1:], run[:4] + [float("nan")] + run[5:], run[:-1] + ["3.0"], "1.0 2.0", None, 3.0):
        with pytest.raises(MeasureError):
            agreement_pct(model, run, SETTLED, SETTLED)
        with pytest.raises(MeasureError):
            agreement_pct(run, model, SETTLED, SETTLED)
    for settled in (None, float("inf"), "5.0", True):
        with pytest.raises(MeasureError, match="settled"):
            agreement_pct(run, run, settled, SETTLED)
        with pytest.raises(MeasureError, match="settled"):
            agreement_pct(run, run, SETTLED, settled)


def test_refuses_unequal_lengths_short_runs_and_no_response():
    run = shifted(RESPONSE)
    with pytest.raises(MeasureError, match="against"):
        agreement_pct(run[:-1], run, SETTLED, SETTLED)
    with pytest.raises(MeasureError, match="against"):
        agreement_pct(run, run[:-1], SETTLED, SETTLED)
    with pytest.raises(MeasureError, match="8 needed"):
        agreement_pct(run[:7], run[:7], SETTLED, SETTLED)
    assert agreement_pct(run[:8], run[:8], SETTLED, SETTLED) == 0.0
    with pytest.raises(MeasureError, match="no response"):
        agreement_pct(run, [SETTLED] * len(run), SETTLED, SETTLED)


# Pick the cycles after the step

def test_step_errors_leave_out_the_step_cycle():
    errors = [SETTLED] * 3 + [SETTLED - 20.0] + shifted(RESPONSE)
    assert step_errors(record(errors), 3, COUNT) == shifted(RESPONSE)
    assert step_errors(record(errors), 3, 4) == shifted(RESPONSE)[:4]


def test_step_errors_refuse_missing_cycles_and_errors():
    errors = [SETTLED] * 3 + [SETTLED - 20.0] + shifted(RESPONSE)
    with pytest.raises(MeasureError, match="cycle 14"):
        step_errors(record(errors), 3, COUNT + 1)
    errors[8] = None
    with pytest.raises(MeasureError, match="cycle 8 has no detector error"):
        step_errors(record(errors), 3, COUNT)
    gap = [cycle for cycle in record(shifted(RESPONSE) * 2) if cycle.index != 6]
    with pytest.raises(MeasureError, match="cycle 6"):
        step_errors(gap, 3, COUNT)


# Read the circuit and the run

def test_filter_values_at_the_corner():
    r_zero, c1, c2 = loopmodel.filter_values((ROOT / "circuits/filter.sp").read_text(), {"rscale": 1.2, "cscale": 0.8})
    assert r_zero == pytest.approx(1440.0)
    assert c1 == pytest.approx(1.2e-12)
    assert c2 == pytest.approx(0.08e-12)


def test_filter_refuses_garbled_text():
    scales = {"rscale": 1.0, "cscale": 1.0}
    good = (ROOT / "circuits/filter.sp").read_text()
    for wrong in (good.replace("{1.2k*rscale}", "600"), good.replace("{1.5p*cscale}", "{1.5p*wscale}"),
                  good.replace("Cripple vc vss", "Cripple fz vss"), good.replace("Cint fz", "Cbig fz")):
        with pytest.raises(MeasureError):
            loopmodel.filter_values(wrong, scales)
    assert loopmodel.scaled_value("{2.2meg*rscale}", scales) == pytest.approx(2.2e6)


def pulses(t, starts, width, edge=4e-12):
    wave = np.zeros_like(t)
    for start in starts:
        wave += np.interp(t, [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2],
                          [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)
    return wave


def test_reset_delay_is_the_shorter_pulse():
    t = np.arange(0.0, 10e-9, 0.5e-12)
    refs = [2e-9, 6e-9]
    late = {"time": t, "v(xdut.up)": pulses(t, refs, 47e-12), "v(xdut.dn)": pulses(t, [r + 7e-12 for r in refs], 40e-12)}
    early = {"time": t, "v(xdut.up)": late["v(xdut.dn)"], "v(xdut.dn)": late["v(xdut.up)"]}
    assert loopmodel.reset_delay(late, VDD, refs) == pytest.approx(40e-12, abs=0.1e-12)
    assert loopmodel.reset_delay(early, VDD, refs) == pytest.approx(40e-12, abs=0.1e-12)
    with pytest.raises(MeasureError, match="no UP and DN"):
        loopmodel.reset_delay(dict(late, **{"v(xdut.dn)": np.zeros_like(t)}), VDD, refs)
    with pytest.raises(MeasureError):
        loopmodel.reset_delay(late, VDD, [9.9e-9])


def test_filter_state_averages_the_ripple_ahead_of_the_pulses():
    t = np.arange(0.0, 4e-9, 0.25e-12)
    ripple = 0.330 + 0.002 * np.sin(2 * np.pi * 4e9 * t)
    kick = np.where(t > 2e-9 - 10e-12, 0.02, 0.0)
    waves = {"time": t, "v(vc)": ripple + kick, "v(xdut.xfilter.fz)": np.full_like(t, 0.3295)}
    vc, v_int = loopmodel.filter_state(waves, 2e-9)
    assert vc == pytest.approx(0.330, abs=0.05e-3)
    assert v_int == pytest.approx(0.3295)
    with pytest.raises(MeasureError, match="fz"):
        loopmodel.filter_state({"time": t, "v(vc)": ripple}, 2e-9)
    with pytest.raises(MeasureError):
        loopmodel.filter_state(waves, 0.1e-9)


# Build and run the model

TRIM = 18
STEP = 5
BAND = 9


def plant(r_zero=600.0, icp=2.0e-6, memory=0.0):
    """A plant as the model bench builds it: one band's curve in every band, pump currents a code."""
    curve = [-5e9, 12e9 + 2 * 5e9 * 0.33, 4.0e9 - 12e9 * 0.33 - 5e9 * 0.33 ** 2]
    return PlantParams(f_ref=250e6, vdd=VDD, band_coeffs=[list(curve)] * 16, vc_lo_valid=0.28, vc_hi_valid=0.38,
                       vlo=0.28, vmid=0.33, vhi=0.38, vc_window=(0.20, 0.45), icp_lsb_up=icp, icp_lsb_dn=icp,
                       icp_lsb_force=0.85 * icp, r_zero=r_zero, c1=1.5e-12, c2=0.1e-12, detector_offset_s=2e-12,
                       reset_delay_s=40e-12, flag_late_s=17e-12, flag_early_s=16e-12, jitter_rms_s=0.0,
                       injection_memory=memory, corner="tt",
                       source="unit test")


def test_plant_held_at_the_run_lock():
    params = plant()
    held = loopmodel.held_at(params, SETTLED * 1e-12)
    assert held.detector_offset_s == pytest.approx(SETTLED * 1e-12)
    assert held.icp_lsb_up == params.icp_lsb_up and held.r_zero == params.r_zero
    uneven = dataclasses.replace(params, icp_lsb_up=1.1 * params.icp_lsb_up)
    assert loopmodel.held_at(uneven, SETTLED * 1e-12).detector_offset_s == pytest.approx(
        SETTLED * 1e-12 + 40e-12 * 0.1)
    with pytest.raises(MeasureError, match="cycle model"):
        loopmodel.held_at(dataclasses.replace(params, icp_lsb_dn=0.0), SETTLED * 1e-12)


def test_anchored_model_holds_the_measured_lock():
    params = loopmodel.held_at(plant(), SETTLED * 1e-12)
    state = dict(band=BAND, trim=TRIM, mode=1, vc=0.3312, v_int=0.3311, error_s=SETTLED * 1e-12)
    held = loopmodel.anchored(params, state, SETTLED * 1e-12)
    still = np.array(loop.step_response(held, state, 12, 0.0)) - SETTLED * 1e-12
    assert np.max(np.abs(still)) < 0.02e-12
    # the curve moved to 16 periods in the reference period and the error at the filter's shared level,
    # the gain kept
    shared = (1.5 * 0.3311 + 0.1 * 0.3312) / 1.6
    moved = held.band_coeffs[BAND][-1] - params.band_coeffs[BAND][-1]
    assert moved == pytest.approx(16 / (T_REF + SETTLED * 1e-12) - params.frequency(BAND, shared), rel=0.01)
    assert held.gain(BAND, 0.33) == pytest.approx(params.gain(BAND, 0.33))


def test_reference_later_makes_the_ring_early_then_late():
    # the bench's step makes every reference edge from the step on come later, as a positive step_s does
    params = loopmodel.held_at(plant(), SETTLED * 1e-12)
    state = dict(band=BAND, trim=TRIM, mode=1, vc=0.3312, v_int=0.3312, error_s=SETTLED * 1e-12)
    held = loopmodel.anchored(params, state, SETTLED * 1e-12)
    errors = (np.array(loop.step_response(held, state, 4, 20e-12)) - SETTLED * 1e-12) * 1e12
    assert errors[0] == pytest.approx(-20.0, abs=0.05)
    assert errors[1] > 1.0


def run_record(params, step_s, settled=SETTLED, vc=0.3312):
    """A transistor run made by the plant itself, with the waves that compare reads."""
    state = dict(band=BAND, trim=TRIM, mode=1, vc=vc, v_int=vc, error_s=settled * 1e-12)
    held = loopmodel.anchored(loopmodel.held_at(params, settled * 1e-12), state, settled * 1e-12)
    after = [error * 1e12 for error in loop.step_response(held, state, COUNT + 1, step_s)]
    found = record([settled] * STEP + after)
    t = np.arange(0.0, FIRST + (STEP + COUNT + 1) * T_REF, 0.5e-12)
    refs = [cycle.ref_time for cycle in found]
    waves = {"time": t, "v(vc)": np.full_like(t, vc), "v(xdut.xfilter.fz)": np.full_like(t, vc),
             "v(xdut.up)": pulses(t, refs, 40e-12), "v(xdut.dn)": pulses(t, refs, 40e-12)}
    return waves, found


CORNER = SimpleNamespace(name="tt", vdd=VDD)


def compared(waves, found, params, settled=SETTLED):
    return loopmodel.compare(CORNER, waves, found, settled, STEP, COUNT, 20e-12, 16, params, BAND, TRIM)


def test_compare_a_run_made_by_the_same_plant():
    print("model bench's plant against a run of the same plant")
    waves, found = run_record(plant(), 20e-12)
    result = compared(waves, found, plant())
    assert result.percent < 0.5
    assert len(result.run_ps) == len(result.model_ps) == COUNT
    assert result.run_ps[0] - SETTLED > 1.0
    assert result.still_ps < 0.02


@pytest.mark.parametrize("share", [0.7, 1.3])
def test_pump_current_thirty_percent_off_fails(share):
    waves, found = run_record(plant(), 20e-12)
    truth = plant()
    wrong = dataclasses.replace(truth, icp_lsb_up=share * truth.icp_lsb_up, icp_lsb_dn=share * truth.icp_lsb_dn)
    result = compared(waves, found, wrong)
    print(f"pump current at {share:.1f} times the run's: agreement {result.percent:.1f} %")
    assert result.percent > 20


def test_compare_sees_a_run_at_twice_the_current():
    truth = plant()
    stronger = dataclasses.replace(truth, icp_lsb_up=2 * truth.icp_lsb_up, icp_lsb_dn=2 * truth.icp_lsb_dn)
    waves, found = run_record(stronger, 20e-12)
    assert compared(waves, found, truth).percent > 30


def test_compare_refuses_a_step_the_other_way():
    waves, found = run_record(plant(), -20e-12)
    with pytest.raises(MeasureError, match="step moves"):
        compared(waves, found, plant())


def test_compare_refuses_a_missing_node_or_cycle():
    waves, found = run_record(plant(), 20e-12)
    with pytest.raises(MeasureError, match="fz"):
        compared({name: wave for name, wave in waves.items() if "fz" not in name}, found, plant())
    with pytest.raises(MeasureError, match="cycle 15"):
        compared(waves, found[:-1], plant())
    with pytest.raises(MeasureError, match="cycles 3 to 5"):
        compared(waves, [cycle for cycle in found if cycle.index != 4], plant())
    gone = [dataclasses.replace(cycle, error_ps=None) if cycle.index == 9 else cycle for cycle in found]
    with pytest.raises(MeasureError, match="cycle 9"):
        compared(waves, gone, plant())


def test_model_that_cannot_run_fails_the_comparison():
    waves, found = run_record(plant(), 20e-12)
    slow = plant()
    slow = dataclasses.replace(slow, band_coeffs=[coeffs[:-1] + [coeffs[-1] - 1e9] for coeffs in slow.band_coeffs])
    with pytest.raises(MeasureError, match="cycle model"):
        compared(waves, found, slow)
    assert math.isfinite(compared(waves, found, plant()).percent)


def decaying_record(params, start_mv, settled=SETTLED, vc=0.3312):
    """A run of the plant started start_mv off its lock point, with the step after STEP cycles.

    The waves hold each cycle's filter state ahead of its reference edge, as the bench reads them.
    """
    state = dict(band=BAND, trim=TRIM, mode=1, vc=vc, v_int=vc, error_s=settled * 1e-12)
    held = loopmodel.anchored(loopmodel.held_at(params, settled * 1e-12), state, settled * 1e-12)
    plant_run = Plant(dataclasses.replace(held, jitter_rms_s=0.0), seed=1)
    plant_run.start_in_lock(BAND, vc + start_mv * 1e-3, vc + start_mv * 1e-3, 1, settled * 1e-12)
    errors, levels = [], []
    for index in range(STEP + COUNT + 1):
        levels.append((plant_run.filter.vc, plant_run.filter.v_int))
        period = T_REF + (20e-12 if index == STEP - 1 else 0.0)
        errors.append(plant_run.reference_cycle(dict(loop.controls(BAND, TRIM, 1), ref_period_s=period))["error_s"] * 1e12)
    found = record(errors)
    t = np.arange(0.0, FIRST + (STEP + COUNT + 1) * T_REF, 0.5e-12)
    refs = np.array([cycle.ref_time for cycle in found])
    slot = np.clip(np.searchsorted(refs, t), 0, len(refs) - 1)
    waves = {"time": t, "v(vc)": np.array([levels[k][0] for k in slot]),
             "v(xdut.xfilter.fz)": np.array([levels[k][1] for k in slot]),
             "v(xdut.up)": pulses(t, refs, 40e-12), "v(xdut.dn)": pulses(t, refs, 40e-12)}
    return waves, found


def test_decaying_start_cannot_pass():
    params = plant()
    waves, found = decaying_record(params, 0.0)
    assert compared(waves, found, params).percent < 0.5
    for start in (0.3, -0.3):
        waves, found = decaying_record(params, start)
        before = [cycle.error_ps for cycle in found[STEP - 3:STEP]]
        result = compared(waves, found, params, settled=float(np.mean(before)))
        print(f"start {start:+.1f} mV: pre-step errors {np.round(before, 3)}, agreement {result.percent:.1f} %")
        assert abs(before[0] - before[-1]) > 0.5
        assert result.percent > 20


def test_model_carries_the_measured_memory():
    waves, found = run_record(plant(memory=-0.4), 20e-12)
    results = {}
    for memory in (-0.4, 0.0, 0.4):
        results[memory] = compared(waves, found, plant(memory=memory))
        print(f"model memory {memory:+.1f} against a run with -0.4: agreement {results[memory].percent:.1f} %")
    assert results[-0.4].params.injection_memory == -0.4
    assert results[-0.4].percent < 0.5
    assert results[0.0].percent > 20 and results[0.4].percent > 20
