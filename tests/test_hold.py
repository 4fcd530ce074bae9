"""Hold, offset, period and phase-edge checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.hold import (edge_pattern, hold_bad_cycles, period_spread_ps, phase_edges, prestep, refuse_unsettled,
                          ring_cycles, settled_error, static_offset_ps)
from model.noise import spur_dbc
from measure.loop import Cycle, cycles
from tests.test_loop import FIRST, N, T_REF, VDD, loop_record

SETTLED = 5.0
STEP = 3


def record(errors, edges=None, up=(), dn=(), incomplete=()):
    """Cycles with the given errors, every one complete with N edges, UP and DN unless listed."""
    found = []
    for index, error in enumerate(errors):
        found.append(Cycle(index=index, ref_time=FIRST + index * T_REF, error_ps=error,
                           edges=N if edges is None else edges[index], up_fired=index not in up,
                           dn_fired=index not in dn, vc_min=0.33, vc_max=0.34,
                           complete=index not in incomplete))
    return found


def response(gain, cycles=14, offset=SETTLED, step=STEP, size=-20.0):
    """Detector errors of a first-order loop: settled before the step, then (1 - gain) per cycle."""
    errors = [offset] * step
    deviation = size
    for _ in range(step, cycles):
        errors.append(offset + deviation)
        deviation *= 1 - gain
    return errors


# Find the settled error

def test_settled_error_is_mean_of_three_before_step():
    found = record([9.0, 4.0, 6.5, -15.0, 0.0])
    assert settled_error(found, 3) == pytest.approx(6.5)
    assert settled_error(found, 3, count=2) == pytest.approx(5.25)
    assert settled_error(found, 2, count=1) == pytest.approx(4.0)


def test_settled_error_needs_every_cycle():
    found = record([9.0, None, 6.5, -15.0])
    with pytest.raises(MeasureError, match="detector error"):
        settled_error(found, 3)
    with pytest.raises(MeasureError):
        settled_error(record([6.5, -15.0]), 1)
    with pytest.raises(MeasureError):
        settled_error(record([6.5, 6.4, 6.3, -15.0]), 2)


# Refuse a run that is not settled before the step

@pytest.mark.parametrize("before", [[7.5, 6.2, 5.3], [5.3, 6.2, 7.5]])
def test_converging_record_is_refused(before):
    print(f"pre-step errors {before}")
    mean, spread = prestep(record(before + [-15.0, 0.0]), STEP)
    assert mean == pytest.approx(19.0 / 3)
    assert spread == pytest.approx(2.2)
    with pytest.raises(MeasureError, match="spread 2.200 ps"):
        refuse_unsettled(spread, mean - 6.3)


def test_settled_record_far_from_the_settling_run_is_refused():
    mean, spread = prestep(record([1.50, 1.62, 1.55, -15.0]), STEP)
    assert spread == pytest.approx(0.12)
    refuse_unsettled(spread, mean - 0.60)
    for offset in (mean - 0.44, -(mean - 0.44)):
        with pytest.raises(MeasureError, match="from the settling run"):
            refuse_unsettled(spread, offset)
    refuse_unsettled(0.199, 0.999)
    refuse_unsettled(0.199, -0.999)
    with pytest.raises(MeasureError, match="spread"):
        refuse_unsettled(0.201, 0.0)


def test_refusal_needs_numbers():
    for spread, offset in ((float("nan"), 0.0), (0.1, None), ("0.1", 0.0), (0.1, float("inf"))):
        with pytest.raises(MeasureError, match="finite"):
            refuse_unsettled(spread, offset)


# Count bad cycles after the step

def test_good_loop_has_no_bad_cycles():
    bad, reasons = hold_bad_cycles(record(response(0.19)), N, STEP, SETTLED)
    assert (bad, reasons) == (0, [])


def test_overshooting_loop_that_settles_is_good():
    bad, reasons = hold_bad_cycles(record(response(1.6)), N, STEP, SETTLED)
    assert (bad, reasons) == (0, [])


@pytest.mark.parametrize("gain", [-0.19, -0.05])
def test_reversed_gain_counts_every_cycle(gain):
    bad, reasons = hold_bad_cycles(record(response(gain)), N, STEP, SETTLED)
    assert bad == 10
    assert reasons[0].startswith("cycle 3: error -15.00 ps moves away")


def test_dead_pump_counts_once_moving_away_stops():
    # A dead pump holds the stepped error, which neither recovers nor moves further away
    errors = [SETTLED] * STEP + [-15.0] * 11
    assert hold_bad_cycles(record(errors), N, STEP, SETTLED) == (0, [])
    errors[-1] = -15.5
    bad, reasons = hold_bad_cycles(record(errors), N, STEP, SETTLED)
    assert bad == 1 and reasons == ["cycle 12: error -15.00 ps moves away to -15.50 ps"]


def shaped(deviations):
    """Errors settled before the step, then the given deviations from the settled error."""
    return [SETTLED] * STEP + [SETTLED + deviation for deviation in deviations]


@pytest.mark.parametrize("first, second, bad", [(-3.0, -4.0, True), (-4.0, -3.0, False), (3.0, 4.0, True),
                                                (4.0, 3.0, False), (-3.0, 4.0, True), (4.0, -3.0, False)])
def test_moving_away_both_orders(first, second, bad):
    errors = shaped([-20.0, -10.0, -6.0, -5.0, first, second, 0.0, 0.0, 0.0, 0.0, 0.0])
    count, reasons = hold_bad_cycles(record(errors), N, STEP, SETTLED)
    assert count == int(bad)
    assert [reason.split(":")[0] for reason in reasons] == (["cycle 7"] if bad else [])


@pytest.mark.parametrize("distance, bad", [(0.9, 0), (1.1, 1), (-1.1, 1)])
def test_tolerance_of_one_ps(distance, bad):
    errors = shaped([-20.0, -8.0, -3.0, -0.5, 0.0, 0.0, distance, 2 * distance, 0.0, 0.0, 0.0])
    count, reasons = hold_bad_cycles(record(errors), N, STEP, SETTLED)
    assert count == bad
    assert [reason.split(":")[0] for reason in reasons] == (["cycle 9"] if bad else [])


@pytest.mark.parametrize("cycle, field", [(3, "edges"), (7, "edges"), (12, "edges"), (5, "up"), (9, "dn")])
def test_missing_count_up_or_dn(cycle, field):
    errors = response(0.19)
    edges = [N] * 14
    up, dn = (), ()
    if field == "edges":
        edges[cycle] = N - 1
    elif field == "up":
        up = (cycle,)
    else:
        dn = (cycle,)
    bad, reasons = hold_bad_cycles(record(errors, edges, up, dn), N, STEP, SETTLED)
    assert bad == 1
    assert reasons[0].startswith(f"cycle {cycle}: ")
    assert {"edges": f"{N - 1} edges", "up": "no UP", "dn": "no DN"}[field] in reasons[0]


def test_missing_ring_edge_is_bad():
    errors = response(0.19)
    errors[6] = None
    bad, reasons = hold_bad_cycles(record(errors), N, STEP, SETTLED)
    assert bad == 2
    assert reasons == [f"cycle 5: error {errors[5]:.2f} ps and none in the next cycle", "cycle 6: no enabled ring edge"]


def test_short_record_fails():
    with pytest.raises(MeasureError, match="not both in the record"):
        hold_bad_cycles(record(response(0.19, cycles=13)), N, STEP, SETTLED)
    with pytest.raises(MeasureError, match="not both in the record"):
        hold_bad_cycles(record(response(0.19), incomplete=(12,)), N, STEP, SETTLED)


def test_reversed_gain_from_waveforms():
    # Run the whole chain from waveforms: errors grow away from the settled value after the step
    errors = [SETTLED] * STEP + [SETTLED - 10.0 * 1.15 ** k for k in range(11)]
    found = cycles(loop_record(errors=errors), N, VDD)
    assert settled_error(found, STEP) == pytest.approx(SETTLED, abs=1e-4)
    bad, _ = hold_bad_cycles(found, N, STEP, settled_error(found, STEP))
    assert bad == 10


def test_good_loop_from_waveforms():
    found = cycles(loop_record(errors=response(0.19)), N, VDD)
    assert hold_bad_cycles(found, N, STEP, settled_error(found, STEP)) == (0, [])


# Measure the stage-0 offset and the free periods

PERIOD = 250e-12
DELAY = 30e-12


def edge_train(references, free):
    """Ring edges: an injected edge a delay after each reference edge, then N - 1 free periods."""
    edges = []
    for k, reference in enumerate(references):
        start = reference + DELAY
        edges.append(start)
        if k + 1 < len(references):
            edges += list(start + np.cumsum(np.broadcast_to(free, N - 1)))
    return np.array(edges)


def references(extra, count=4):
    """Reference edges that make the injected interval extra longer than a free period of PERIOD."""
    return FIRST + np.arange(count) * (N * PERIOD + extra)


@pytest.mark.parametrize("p0, p4", [(2e-12, -3e-12), (-3e-12, 2e-12), (3e-12, -2e-12), (0.5e-12, 0.4e-12)])
def test_static_offset_worst_rail_with_sign(p0, p4):
    # Give p4 a free period that leaves its injected interval p4 longer against the same references
    refs = references(p0)
    rails = {"p0": edge_train(refs, PERIOD), "p4": edge_train(refs, PERIOD + (p0 - p4) / N)}
    worst, per_rail = static_offset_ps(rails, refs, N)
    assert per_rail["p0"] == pytest.approx(p0 * 1e12, abs=1e-6)
    assert per_rail["p4"] == pytest.approx(p4 * 1e12, abs=1e-6)
    assert worst == pytest.approx((p0 if abs(p0) >= abs(p4) else p4) * 1e12, abs=1e-6)


def test_static_offset_needs_whole_cycles():
    refs = references(2e-12)
    edges = edge_train(refs, PERIOD)
    with pytest.raises(MeasureError, match="ring periods"):
        static_offset_ps({"p0": np.delete(edges, 5)}, refs, N)
    with pytest.raises(MeasureError, match="reference edges"):
        static_offset_ps({"p0": edges}, refs[:1], N)
    with pytest.raises(MeasureError, match="no rail"):
        static_offset_ps({}, refs, N)
    with pytest.raises(MeasureError, match="no ring edge"):
        static_offset_ps({"p0": edges[edges < refs[2]]}, refs, N)


@pytest.mark.parametrize("position, deviation", [(0, 0.9e-12), (7, -0.6e-12), (14, 0.3e-12)])
def test_period_spread(position, deviation):
    # The injected interval is 5 ps long, and the spread must leave it out
    free = np.full(N - 1, PERIOD)
    free[position] += deviation
    refs = references(5e-12, count=2)
    spread = period_spread_ps(edge_train(refs, free), refs, N)
    assert spread == pytest.approx(abs(deviation) * 1e12, abs=1e-6)


def test_period_spread_worst_cycle_both_orders():
    small, large = np.full(N - 1, PERIOD), np.full(N - 1, PERIOD)
    small[3] += 0.2e-12
    large[9] -= 0.7e-12
    refs = references(0.0, count=3)
    for first, second in ((small, large), (large, small)):
        edges = np.concatenate([edge_train(refs[:2], first)[:-1], edge_train(refs[1:], second)])
        assert period_spread_ps(edges, refs, N) == pytest.approx(0.7, abs=1e-6)


def test_ring_cycles_rows():
    refs = references(1e-12)
    rows = ring_cycles(edge_train(refs, PERIOD), refs, N)
    assert rows.shape == (3, N)
    np.testing.assert_allclose(rows[:, :-1], PERIOD, atol=1e-18)
    np.testing.assert_allclose(rows[:, -1], PERIOD + 1e-12, atol=1e-18)


# Find the edges of a phase integrator

def test_phase_edges_known_times():
    t = np.linspace(0, 10e-9, 4001)
    frequency = 4e9
    phase = np.full_like(t, -0.12)
    run = np.zeros_like(t)
    start = 1e-9
    running = (t >= start) & (t < start + 17.0 / frequency)
    phase[running] = -0.12 + (t[running] - start) * frequency
    run[running] = 1.0
    edges = phase_edges(t, phase, run, N)
    expected = start + (np.arange(N) + 0.12) / frequency
    assert edges == pytest.approx(expected, abs=1e-15)


def test_phase_edges_ignore_clearing():
    # A phase swept down while cleared passes the same levels but gives no edges
    t = np.linspace(0, 2e-9, 2001)
    phase = np.interp(t, [0, 1e-9, 2e-9], [16.7, 16.7, -0.12])
    assert len(phase_edges(t, phase, np.zeros_like(t), N)) == 0
    rising = np.interp(t, [0, 2e-9], [-0.12, 16.7])
    assert len(phase_edges(t, rising, np.ones_like(t), N)) == N


def test_phase_edges_garbled():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="shape"):
        phase_edges(t, np.zeros(10), np.zeros(11), N)
    bad = np.zeros(11)
    bad[4] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        phase_edges(t, bad, np.ones(11), N)


# Spur of the locked cycle's edges

def sine_edges(amplitude, cycles=3, start=1.3e-9):
    """p0 edges of cycles whose k-th edge sits amplitude sin(2 pi k / N) off an even grid."""
    references = start - 5e-12 + T_REF * np.arange(cycles + 1)
    edges = [start + T_REF * cycle + k * T_REF / N + amplitude * np.sin(2 * np.pi * k / N)
             for cycle in range(cycles) for k in range(N)]
    return np.array(edges + [start + T_REF * cycles]), references


def test_sine_pattern_gives_its_spur():
    edges, references = sine_edges(1e-12)
    pattern = edge_pattern(edges, references, N)
    np.testing.assert_allclose(pattern, 1e-12 * np.sin(2 * np.pi * np.arange(N) / N), atol=1e-18)
    spur = spur_dbc(pattern, N / T_REF)
    print(f"spur of a 1 ps sine pattern {spur:.2f} dBc")
    assert spur == pytest.approx(20 * np.log10(np.pi * N / T_REF * 1e-12), abs=0.01)
    assert spur == pytest.approx(-38.02, abs=0.01)


def test_twice_the_pattern_gives_six_db_more():
    spurs = [spur_dbc(edge_pattern(*sine_edges(amplitude), N), N / T_REF) for amplitude in (0.5e-12, 1e-12)]
    assert spurs[1] - spurs[0] == pytest.approx(20 * np.log10(2), abs=0.01)


def test_short_injected_interval_is_in_the_pattern():
    # the injected interval 4 ps short and the free ones even: a ramp of 4/16 ps a period
    start, references = 1.3e-9, 1.3e-9 - 5e-12 + T_REF * np.arange(3)
    free = (T_REF + 4e-12) / N
    edges = []
    for cycle in range(2):
        edges += [start + T_REF * cycle + k * free for k in range(N)]
    edges.append(start + 2 * T_REF)
    pattern = edge_pattern(np.array(edges), references, N)
    ramp = np.arange(N) * (free - T_REF / N)
    np.testing.assert_allclose(pattern, ramp - ramp.mean(), atol=1e-18)
    assert ramp[-1] == pytest.approx(3.75e-12)


def test_pattern_refuses_garbled_edges():
    edges, references = sine_edges(1e-12)
    broken = edges.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        edge_pattern(broken, references, N)
    with pytest.raises(MeasureError, match="ring periods"):
        edge_pattern(np.delete(edges, 20), references, N)
    with pytest.raises(MeasureError):
        edge_pattern(edges, references[:1], N)
    with pytest.raises(ValueError):
        spur_dbc([1e-12, np.nan, 0.0, 0.0], 4e9)
