"""Loop cycle, residual and power checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings
from measure.loop import cycles, lock_residual, power_mw

VDD = 0.7
N = 16
T_REF = 4e-9
T_OUT = T_REF / N
STAGE = T_OUT / 8
FIRST = 2.2e-9
COUNT = 14
ERRORS = [3.0, -2.0, 1.5, -4.0, 6.0, -1.0, 2.5, -3.5, 0.5, 4.5, -2.5, 1.0, -0.5, 2.0]


def pulses(t, rises, width, edge=8e-12):
    rises = np.sort(np.asarray(rises, dtype=float))
    corners = np.column_stack([rises - edge / 2, rises + edge / 2,
                               rises + width - edge / 2, rises + width + edge / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return np.interp(t, corners, levels, left=0.0, right=0.0)


def loop_record(errors=ERRORS, drop=(), extra=(), no_up=(), no_dn=(), no_en=(), vc_bumps=()):
    rng = np.random.default_rng(7)
    stop = FIRST + (COUNT - 1) * T_REF + 3e-9
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.3e-12, 1e-12, int(stop / 0.5e-12)))])
    t = t[t <= stop]
    refs = FIRST + T_REF * np.arange(COUNT)

    # Start every ring cycle one stage after its injected reference edge
    clock, ring, enable, up, dn = [], [], [], [], []
    for k in range(-1, COUNT):
        start = FIRST + k * T_REF
        for j in range(N):
            edge = start + STAGE + j * T_OUT
            if (k, j) not in drop:
                clock.append(edge)
            if j < N - 1:
                ring.append(edge + 7 * STAGE)
        if k + 1 < COUNT:
            nth = start + T_REF + errors[k + 1] * 1e-12
            ring.append(nth)
            if k + 1 not in no_en:
                enable.append(start + T_REF - 7 * STAGE)
            if k + 1 not in no_dn:
                dn.append(nth + 3e-12)
    for k in range(COUNT):
        if k not in no_up:
            up.append(refs[k] + 3e-12)
    clock += [FIRST + k * T_REF + offset for k, offset in extra]

    # Add slow vc drift and any bumps centred in a cycle
    vc = 0.33 + 0.01 * np.sin(2 * np.pi * t / 40e-9)
    for k, height in vc_bumps:
        vc += height * np.exp(-0.5 * ((t - refs[k] - T_REF / 2) / 0.2e-9) ** 2)

    waves = {
        "time": t,
        "v(ref_pd)": pulses(t, refs, T_REF / 2),
        "v(u0)": pulses(t, clock, T_OUT / 2 if not extra else 40e-12),
        "v(u7)": pulses(t, ring, T_OUT / 2),
        "v(en)": pulses(t, enable, 8 * STAGE),
        "v(up)": pulses(t, up, 20e-12),
        "v(dn)": pulses(t, dn, 20e-12),
        "v(vc)": vc,
    }
    return waves


@pytest.fixture(scope="module")
def locked():
    return cycles(loop_record(), N, VDD)


# Measure per-cycle figures

def test_cycle_errors_and_counts(locked):
    assert len(locked) == COUNT
    assert [cycle.complete for cycle in locked] == [True] * (COUNT - 1) + [False]
    np.testing.assert_allclose([cycle.error_ps for cycle in locked], ERRORS, atol=1e-4)
    for cycle in locked[:-1]:
        assert cycle.edges == N
        assert cycle.up_fired and cycle.dn_fired
        assert cycle.ref_time == pytest.approx(FIRST + cycle.index * T_REF, abs=1e-18)
        assert 0.319 < cycle.vc_min < cycle.vc_max < 0.341


def test_late_ring_is_positive():
    errors = [12.0] * COUNT
    errors[5] = -12.0
    result = cycles(loop_record(errors=errors), N, VDD)
    assert result[4].error_ps == pytest.approx(12.0, abs=1e-4)
    assert result[5].error_ps == pytest.approx(-12.0, abs=1e-4)


def test_ring_edge_needs_enable():
    result = cycles(loop_record(no_en=(6,)), N, VDD)
    assert result[6].error_ps is None
    assert result[5].error_ps == pytest.approx(ERRORS[5], abs=1e-4)


def test_custom_names():
    waves = loop_record()
    waves["v(xpfd.ref)"] = waves.pop("v(ref_pd)")
    result = cycles(waves, N, VDD, names={"ref": "v(xpfd.ref)"})
    assert result[3].error_ps == pytest.approx(ERRORS[3], abs=1e-4)


# Measure the residual in lock

def test_residual_in_lock(locked):
    figure, reasons = lock_residual(locked, N, T_OUT * 1e12)
    tail = ERRORS[3:13]
    assert reasons == []
    assert figure == pytest.approx(max(tail) - min(tail), abs=1e-4)
    assert figure == pytest.approx(10.0, abs=1e-4)


def test_residual_other_order():
    errors = ERRORS[:3] + ERRORS[3:13][::-1] + ERRORS[13:]
    figure, reasons = lock_residual(cycles(loop_record(errors=errors), N, VDD), N, 250.0)
    assert reasons == []
    assert figure == pytest.approx(10.0, abs=1e-4)


def test_residual_needs_enough_cycles(locked):
    with pytest.raises(MeasureError, match="complete cycles"):
        lock_residual(locked, N, 250.0, last=14)
    with pytest.raises(MeasureError):
        lock_residual(locked[:8], N, 250.0)


# Catch failed conditions

@pytest.mark.parametrize("cycle", [3, 8, 12])
def test_fifteen_edges(cycle):
    result = cycles(loop_record(drop=((cycle, 5),)), N, VDD)
    assert [c.edges for c in result[:-1]] == [15 if c.index == cycle else 16 for c in result[:-1]]
    figure, reasons = lock_residual(result, N, 250.0)
    assert reasons == [f"cycle {cycle}: 15 edges"]
    assert figure == 250.0


def test_seventeen_edges():
    result = cycles(loop_record(extra=((9, 840e-12),)), N, VDD)
    figure, reasons = lock_residual(result, N, 250.0)
    assert reasons == ["cycle 9: 17 edges"]
    assert figure == 250.0


@pytest.mark.parametrize("drop, extra, cycle, edges", [
    (((6, 0),), (), 5, 15),
    (((11, 0),), (), 10, 15),
    ((), ((6, 100e-12),), 5, 17),
    ((), ((6, 160e-12),), 6, 17),
    ((), ((11, 160e-12),), 11, 17),
])
def test_count_window_starts_half_a_clock_after_reference(drop, extra, cycle, edges):
    result = cycles(loop_record(drop=drop, extra=extra), N, VDD)
    assert [c.edges for c in result[:-1]] == [edges if c.index == cycle else 16 for c in result[:-1]]


@pytest.mark.parametrize("cycle", [3, 7, 12])
def test_missing_dn(cycle):
    figure, reasons = lock_residual(cycles(loop_record(no_dn=(cycle,)), N, VDD), N, 250.0)
    assert reasons == [f"cycle {cycle}: no DN"]
    assert figure == 20.0


@pytest.mark.parametrize("cycle", [4, 12])
def test_missing_up(cycle):
    figure, reasons = lock_residual(cycles(loop_record(no_up=(cycle,)), N, VDD), N, 250.0)
    assert reasons == [f"cycle {cycle}: no UP"]
    assert figure == 20.0


@pytest.mark.parametrize("first, second", [(25.0, -30.0), (-30.0, 25.0), (30.0, -25.0)])
def test_large_errors_both_orders(first, second):
    errors = list(ERRORS)
    errors[4], errors[11] = first, second
    figure, reasons = lock_residual(cycles(loop_record(errors=errors), N, VDD), N, 250.0)
    assert reasons == [f"cycle 4: error {first:.1f} ps", f"cycle 11: error {second:.1f} ps"]
    assert figure == pytest.approx(30.0, abs=1e-4)


@pytest.mark.parametrize("cycle", [3, 12])
def test_one_error_of_25_ps(cycle):
    errors = list(ERRORS)
    errors[cycle] = 25.0
    figure, reasons = lock_residual(cycles(loop_record(errors=errors), N, VDD), N, 250.0)
    assert reasons == [f"cycle {cycle}: error 25.0 ps"]
    assert figure == pytest.approx(25.0, abs=1e-4)


@pytest.mark.parametrize("cycle, height", [(5, 0.14), (12, -0.15), (3, 0.14)])
def test_vc_out_of_window(cycle, height):
    result = cycles(loop_record(vc_bumps=((cycle, height),)), N, VDD)
    figure, reasons = lock_residual(result, N, 250.0)
    assert len(reasons) == 1 and reasons[0].startswith(f"cycle {cycle}: vc ")
    assert figure == 20.0
    assert lock_residual(result, N, 250.0, window=(0.10, 0.50))[1] == []


# Fail a lock with sub-picosecond errors

SMALL = [0.1 * error for error in ERRORS]


def test_small_errors_lock():
    figure, reasons = lock_residual(cycles(loop_record(errors=SMALL), N, VDD), N, 250.0)
    assert reasons == []
    assert figure == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("failure, reason", [
    (dict(no_dn=(7,)), "cycle 7: no DN"),
    (dict(no_up=(9,)), "cycle 9: no UP"),
    (dict(vc_bumps=((6, 0.14),)), "cycle 6: vc "),
    (dict(vc_bumps=((11, -0.15),)), "cycle 11: vc "),
])
def test_small_errors_with_a_failed_cycle(failure, reason):
    result = cycles(loop_record(errors=SMALL, **failure), N, VDD)
    figure, reasons = lock_residual(result, N, 250.0)
    assert len(reasons) == 1 and reasons[0].startswith(reason)
    assert figure > 1.0
    assert figure == 20.0
    assert lock_residual(result, N, 250.0, error_limit_ps=35.0)[0] == 35.0


def test_small_errors_with_a_wrong_count():
    figure, reasons = lock_residual(cycles(loop_record(errors=SMALL, drop=((8, 3),), no_dn=(5,)), N, VDD), N, 250.0)
    assert reasons == ["cycle 5: no DN", "cycle 8: 15 edges"]
    assert figure == 250.0
    assert lock_residual(cycles(loop_record(errors=SMALL, drop=((8, 3),)), N, VDD), N, 12.5)[0] == 20.0


def test_missing_ring_edge_counts_as_wrong():
    figure, reasons = lock_residual(cycles(loop_record(no_en=(10,)), N, VDD), N, 250.0)
    assert reasons == ["cycle 10: no enabled ring edge"]
    assert figure == 250.0


def test_stopped_ring():
    waves = loop_record()
    waves["v(u0)"] = np.zeros_like(waves["time"])
    result = cycles(waves, N, VDD)
    assert [cycle.edges for cycle in result] == [0] * COUNT
    figure, reasons = lock_residual(result, N, 250.0)
    assert reasons == [f"cycle {k}: 0 edges" for k in range(3, 13)]
    assert figure == 250.0


def test_missing_signal():
    waves = loop_record()
    del waves["v(en)"]
    with pytest.raises(MeasureError, match="v\\(en\\)"):
        cycles(waves, N, VDD)


# Measure supply power

def test_power_known_current():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate([[0.0, 8e-9], rng.uniform(0, 8e-9, 4000)]))
    sine = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t))
    fine = np.linspace(0, 8e-9, 160001)
    assert power_mw(fine, -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * fine)),
                    0.7, 1e-9, 7e-9) == pytest.approx(0.7, rel=1e-6)
    assert power_mw(t, sine, 0.7, 1e-9, 7e-9) == pytest.approx(0.7, rel=2e-3)


def test_power_uneven_grid_square():
    # Crowd the samples into the low-current half to catch an unweighted mean
    t = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1e-9, 2e-9, 1001)[1:]])
    current = np.where(t <= 1e-9, -2e-3, -1e-3)
    assert power_mw(t, current, 0.7, 0.0, 2e-9) == pytest.approx(1.05, rel=1e-3)
    assert power_mw(t, current, 0.7, 0.0, 1e-9) == pytest.approx(1.4, rel=1e-9)
    assert power_mw(t, current, 0.7, 0.5e-9, 1e-9) == pytest.approx(1.4, rel=1e-9)


def test_power_wrong_sign():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="absorbs"):
        power_mw(t, np.full(101, 1e-3), 0.7, 0.0, 1e-9)


@pytest.mark.parametrize("window", [(-1e-9, 0.5e-9), (0.5e-9, 2e-9), (0.6e-9, 0.4e-9)])
def test_power_window_outside_record(window):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="outside"):
        power_mw(t, np.full(101, -1e-3), 0.7, *window)


def test_power_nan():
    current = np.full(101, -1e-3)
    current[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        power_mw(np.linspace(0, 1e-9, 101), current, 0.7, 0.0, 1e-9)


# Take clock edges from a behavioural ring

def test_clock_edge_times_in_place_of_a_wave():
    waves = loop_record()
    clock = crossings(waves["time"], waves.pop("v(u0)"), VDD / 2)
    result = cycles(waves, N, VDD, clock_edges=clock)
    assert [cycle.edges for cycle in result[:-1]] == [N] * (COUNT - 1)
    np.testing.assert_allclose([cycle.error_ps for cycle in result], ERRORS, atol=1e-4)


def test_clock_edge_times_count_a_missing_edge():
    waves = loop_record()
    clock = np.delete(crossings(waves["time"], waves.pop("v(u0)"), VDD / 2), 100)
    result = cycles(waves, N, VDD, clock_edges=clock)
    assert sorted(cycle.edges for cycle in result[:-1]) == [N - 1] + [N] * (COUNT - 2)


def test_clock_edge_times_garbled():
    waves = loop_record()
    del waves["v(u0)"]
    with pytest.raises(MeasureError, match="finite"):
        cycles(waves, N, VDD, clock_edges=[1e-9, np.nan])
    with pytest.raises(MeasureError, match="v\\(u0\\)"):
        cycles(waves, N, VDD)


def test_reference_edges_before_start_left_out():
    waves = loop_record()
    glitch = (waves["time"] > 0.1e-9) & (waves["time"] < 0.12e-9)
    waves["v(ref_pd)"] = np.where(glitch, VDD, waves["v(ref_pd)"])
    assert len(cycles(waves, N, VDD)) == COUNT + 1
    result = cycles(waves, N, VDD, after=FIRST - 0.1e-9)
    assert len(result) == COUNT
    assert result[0].ref_time == pytest.approx(FIRST, abs=1e-15)
