from functools import partial

import numpy as np
import pytest

from measure import MeasureError
from measure.phases import largest, quiet_cycles, reference_cycle, spacing_errors

PITCH = 31.25e-12
N = 16
INJECTED = 40

# pytest.approx keeps an absolute tolerance of 1e-12 unless told, which is a whole picosecond here
approx = partial(pytest.approx, abs=1e-18)


def grid(cycles=60, pitch=PITCH, start=1e-9):
    """Rising edges of eight ideally spaced phases."""
    return [start + np.arange(cycles) * 8 * pitch + k * pitch for k in range(8)]


def test_ideal_grid_has_no_error():
    rises = grid()
    bounds = reference_cycle(rises[0], rises[0][INJECTED] - 50e-12, N, 100e-12)
    assert len(bounds) == N + 1 and bounds[1] == rises[0][INJECTED]
    errors, pitch = spacing_errors(rises, bounds)
    assert errors.shape == (N, 8)
    assert pitch == approx(PITCH, rel=1e-9)
    assert np.max(np.abs(errors)) < 1e-18


def test_one_late_phase_is_found_where_it_is():
    rises = grid()
    rises[2][INJECTED + 3] += 2e-12
    bounds = reference_cycle(rises[0], rises[0][INJECTED] - 50e-12, N, 100e-12)
    errors, _ = spacing_errors(rises, bounds)
    assert largest(errors) == (approx(2e-12), 4, 2)


def test_short_period_moves_the_whole_next_cycle():
    rises = grid()
    rises[0][INJECTED + 6] -= 4e-12
    bounds = reference_cycle(rises[0], rises[0][INJECTED] - 50e-12, N, 100e-12)
    errors, pitch = spacing_errors(rises, bounds)
    # the median period is unmoved, cycle 6 (from the injection's predecessor) ends 4 ps early
    assert pitch == approx(PITCH, rel=1e-9)
    assert errors[6, 7] == approx(-4e-12)
    assert errors[7, 0] == approx(4e-12)
    assert largest(errors)[0] == approx(4e-12)


@pytest.mark.parametrize("first, second", [(-3e-12, 2e-12), (3e-12, -2e-12), (2e-12, -3e-12), (-2e-12, 3e-12)])
def test_largest_takes_the_magnitude_in_either_order(first, second):
    errors = np.zeros((4, 8))
    errors[1, 3], errors[2, 5] = first, second
    magnitude, cycle, phase = largest(errors)
    assert magnitude == approx(3e-12)
    assert (cycle, phase) == ((1, 4) if abs(first) > abs(second) else (2, 6))


def test_a_given_pitch_twice_too_long_shows():
    rises = grid()
    bounds = reference_cycle(rises[0], rises[0][INJECTED] - 50e-12, N, 100e-12)
    errors, _ = spacing_errors(rises, bounds, pitch=2 * PITCH)
    assert largest(errors)[0] == approx(8 * PITCH)


def test_swapped_phases_show():
    rises = grid()
    rises[1], rises[2] = rises[2], rises[1]
    bounds = reference_cycle(rises[0], rises[0][INJECTED] - 50e-12, N, 100e-12)
    errors, _ = spacing_errors(rises, bounds)
    assert errors[0, 0] == approx(PITCH) and errors[0, 1] == approx(-PITCH)


def test_a_missing_or_extra_edge_fails():
    rises = grid()
    bounds = reference_cycle(rises[0], rises[0][INJECTED] - 50e-12, N, 100e-12)
    missing = [edges.copy() for edges in rises]
    missing[5] = np.delete(missing[5], INJECTED + 2)
    with pytest.raises(MeasureError, match="phase 5 has 0"):
        spacing_errors(missing, bounds)
    extra = [edges.copy() for edges in rises]
    extra[3] = np.sort(np.append(extra[3], rises[3][INJECTED] + 1e-12))
    with pytest.raises(MeasureError, match="phase 3 has 2"):
        spacing_errors(extra, bounds)


def test_garbled_inputs_fail():
    rises = grid()
    bounds = reference_cycle(rises[0], rises[0][INJECTED] - 50e-12, N, 100e-12)
    with pytest.raises(MeasureError):
        spacing_errors(rises[:7], bounds)
    nan = [edges.copy() for edges in rises]
    nan[4][INJECTED] = np.nan
    with pytest.raises(MeasureError):
        spacing_errors(nan, bounds)
    with pytest.raises(MeasureError):
        spacing_errors(rises, bounds, pitch=-PITCH)
    with pytest.raises(MeasureError):
        largest(np.full((3, 8), np.nan))
    with pytest.raises(MeasureError):
        largest(np.zeros((3, 7)))


def test_reference_cycle_needs_the_injected_edge_and_n_cycles():
    ck0 = grid()[0]
    # no ck0 edge within the time after the reference
    with pytest.raises(MeasureError, match="no ck0 edge within"):
        reference_cycle(ck0, ck0[INJECTED] - 150e-12, N, 100e-12)
    with pytest.raises(MeasureError, match="needed"):
        reference_cycle(ck0, ck0[-5] - 50e-12, N, 100e-12)
    with pytest.raises(MeasureError, match="before the injected"):
        reference_cycle(ck0, ck0[0] - 50e-12, N, 100e-12)
    with pytest.raises(MeasureError):
        reference_cycle(ck0[::-1], ck0[INJECTED] - 50e-12, N, 100e-12)


def test_quiet_cycles_leave_out_each_cycle_with_a_reference_edge():
    bounds = np.arange(6) * 250e-12
    quiet = quiet_cycles(bounds, [240e-12, 760e-12])
    assert quiet.tolist() == [False, True, True, False, True]
    with pytest.raises(MeasureError):
        quiet_cycles(bounds, [])


def test_steady_errors_keep_what_every_quiet_cycle_repeats():
    from measure.phases import steady_errors
    errors = np.zeros((10, 8))
    errors[:, 0] = -0.75e-12
    # a transient after the injection and a short period are not steady
    errors[1, :] += 1.5e-12
    errors[6, 7] = -4.7e-12
    quiet = np.ones(10, dtype=bool)
    quiet[[0, 6]] = False
    steady = steady_errors(errors, quiet)
    assert steady[0] == approx(-0.75e-12) and np.max(np.abs(steady[1:])) == 0
    # a sign swap shows
    assert steady_errors(-errors, quiet)[0] == approx(0.75e-12)


def test_steady_errors_need_quiet_cycles_and_clean_figures():
    from measure.phases import steady_errors
    with pytest.raises(MeasureError):
        steady_errors(np.zeros((4, 8)), np.array([True, True, False, False]))
    with pytest.raises(MeasureError):
        steady_errors(np.zeros((4, 8)), np.ones(3, dtype=bool))
    with pytest.raises(MeasureError):
        steady_errors(np.full((4, 8), np.nan), np.ones(4, dtype=bool))
