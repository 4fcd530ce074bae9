"""Window flag checks"""

import numpy as np
import pytest

from measure import MeasureError
from measure.flags import bracket, label, levels_at, states, threshold, uncleared

VDD = 0.7
NS = 1e-9

# Errors in ps of the lock pattern, and the cycles small enough to judge
SEQUENCE = [0, 0, 100, 0, 5, -100, -5, 0]
SMALL = 10


def step():
    """A flag that rises from 0 to 0.7 V over 20 ps starting at 1 ns."""
    return np.array([0.0, 1.0, 1.02, 2.0]) * NS, np.array([0.0, 0.0, VDD, VDD])


# Read levels

def test_levels_on_either_side_of_the_step():
    t, v = step()
    levels = levels_at(t, v, [0.5 * NS, 0.99 * NS, 1.03 * NS, 2.0 * NS])
    assert levels == pytest.approx([0.0, 0.0, VDD, VDD], abs=1e-12)


def test_levels_on_the_ramp_are_linear():
    t, v = step()
    levels = levels_at(t, v, [1.005 * NS, 1.015 * NS])
    assert levels == pytest.approx([0.175, 0.525], abs=1e-9)


def test_levels_at_the_record_ends():
    t, v = step()
    assert levels_at(t, v, [0.0, 2.0 * NS]) == pytest.approx([0.0, VDD], abs=1e-12)


@pytest.mark.parametrize("times", [[-0.1 * NS], [2.1 * NS], [0.5 * NS, 2.1 * NS], []])
def test_levels_refuse_times_outside_the_record(times):
    t, v = step()
    with pytest.raises(MeasureError):
        levels_at(t, v, times)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.7]),
    ([0.0, np.inf, 2.0], [0.0, 0.35, 0.7]),
    ([0.0, 1.0, 1.0], [0.0, 0.35, 0.7]),
    ([0.0, 2.0, 1.0], [0.0, 0.35, 0.7]),
    ([0.0, 1.0, 2.0], [0.0, 0.7]),
    ([0.0], [0.0]),
])
def test_levels_refuse_a_garbled_record(t, v):
    with pytest.raises(MeasureError):
        levels_at(np.array(t) * NS, v, [0.5 * NS])


def test_levels_refuse_a_reading_time_that_is_not_finite():
    t, v = step()
    with pytest.raises(MeasureError):
        levels_at(t, v, [0.5 * NS, np.nan])


# Sort levels into states

def test_states_low_between_and_high():
    assert states([0.05, 0.35, 0.65], VDD) == [False, None, True]
    assert states([0.65, 0.35, 0.05], VDD) == [True, None, False]


def test_states_switch_at_a_fifth_and_four_fifths_of_the_supply():
    low, high = 0.2 * VDD, 0.8 * VDD
    assert states([low - 1e-3, low + 1e-3, high - 1e-3, high + 1e-3], VDD) == [False, None, None, True]

    # Scale with the supply
    assert states([0.15, 0.65], 1.0) == [False, None]
    assert states([0.15, 0.65], 0.7) == [None, True]


@pytest.mark.parametrize("vdd", [0.0, -0.7, float("nan")])
def test_states_refuse_a_supply_that_is_not_positive(vdd):
    with pytest.raises(MeasureError):
        states([0.05], vdd)


def test_labels():
    assert [label(state) for state in (True, False, None)] == ["high", "low", "between"]


# Count uncleared cycles

def test_late_flag_left_high_after_a_large_error():
    early = [False] * 8
    late = [False, False, True, True, True, False, False, False]
    assert uncleared(SEQUENCE, early, late, SMALL) == (2, 6)


def test_early_flag_left_high_after_a_large_error():
    early = [False, False, False, False, False, True, True, True]
    late = [False] * 8
    assert uncleared(SEQUENCE, early, late, SMALL) == (2, 6)


def test_both_flags_clear_on_every_small_cycle():
    early = [False, False, False, False, False, True, False, False]
    late = [False, False, True, False, False, False, False, False]
    assert uncleared(SEQUENCE, early, late, SMALL) == (0, 6)


def test_a_cycle_with_both_flags_up_counts_once():
    early = [True] + [False] * 7
    late = [True] + [False] * 7
    assert uncleared(SEQUENCE, early, late, SMALL) == (1, 6)


def test_a_between_reading_counts_as_uncleared():
    early = [False, None, False, False, False, False, False, False]
    late = [False, False, False, False, False, False, None, False]
    assert uncleared(SEQUENCE, early, late, SMALL) == (2, 6)


def test_large_error_cycles_are_not_judged():
    early = [False, False, True, False, False, True, False, False]
    late = [False, False, None, False, False, True, False, False]
    assert uncleared(SEQUENCE, early, late, SMALL) == (0, 6)


def test_small_bound_is_inclusive():
    early = [False, False, False, False, True, False, True, False]
    assert uncleared(SEQUENCE, early, [False] * 8, 5) == (2, 6)
    assert uncleared(SEQUENCE, early, [False] * 8, 4) == (0, 4)


def test_uncleared_refuses_a_length_mismatch():
    with pytest.raises(MeasureError):
        uncleared(SEQUENCE, [False] * 7, [False] * 8, SMALL)
    with pytest.raises(MeasureError):
        uncleared(SEQUENCE, [False] * 8, [False] * 9, SMALL)


def test_uncleared_refuses_a_sequence_without_a_small_cycle():
    with pytest.raises(MeasureError):
        uncleared([100, -100, 50], [False] * 3, [False] * 3, SMALL)
    with pytest.raises(MeasureError):
        uncleared([], [], [], SMALL)


# Find the switching threshold

def test_threshold_of_a_positive_ladder():
    assert bracket([6, 12, 18, 24], [False, False, True, True]) == (12, 18)
    assert threshold([6, 12, 18, 24], [False, False, True, True]) == pytest.approx(15, abs=1e-9)


def test_threshold_of_a_negative_ladder_is_a_size():
    assert bracket([-6, -12, -18, -24], [False, False, True, True]) == (12, 18)
    assert threshold([-6, -12, -18, -24], [False, False, True, True]) == pytest.approx(15, abs=1e-9)


def test_threshold_is_the_midpoint_of_uneven_rungs():
    # Neither rung nor a signed mean of 9 and 30 gives 19.5
    assert threshold([-3, -9, -30, -31], [False, False, True, True]) == pytest.approx(19.5, abs=1e-9)
    assert threshold([3, 29, 30, 31], [False, True, True, True]) == pytest.approx(16, abs=1e-9)


def test_threshold_in_seconds():
    errors = np.array([6, 12, 18, 24]) * 1e-12
    assert threshold(errors, [False, False, False, True]) == pytest.approx(21e-12, abs=1e-18)


@pytest.mark.parametrize("errors, flags", [
    ([6, 12, 18, 24], [True, True, True, True]),
    ([6, 12, 18, 24], [True, False, True, True]),
    ([6, 12, 18, 24], [False, False, False, False]),
    ([6, 12, 18, 24], [False, True, True, False]),
    ([6, 12, 18, 24], [False, True, False, True]),
    ([6, 12, 18, 24], [False, None, True, True]),
    ([6, 12, 18, 24], [False, False, True, None]),
    ([6, -12, 18, 24], [False, False, True, True]),
    ([-6, 12, 18, 24], [False, False, True, True]),
    ([0, 12, 18, 24], [False, False, True, True]),
    ([6, 12, 12, 24], [False, False, True, True]),
    ([24, 18, 12, 6], [False, False, True, True]),
    ([-6, -12, -10, -24], [False, False, True, True]),
    ([6, 12, 18, 24], [False, False, True]),
    ([6], [True]),
])
def test_threshold_refuses_a_bad_ladder(errors, flags):
    with pytest.raises(MeasureError):
        bracket(errors, flags)
    with pytest.raises(MeasureError):
        threshold(errors, flags)
