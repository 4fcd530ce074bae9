"""Realigned cycles, the timing at the settled error and the placed reference edges"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import realign  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.injection import Injection  # noqa: E402

T_REF = 4e-9
FIRST = 4.5e-9
KERNEL = [0.3, 0.1, 0.0, 0.0]
LEVEL = 5e-12


def cycle(error, period=250e-12, delay=31e-12):
    return Injection(delay=delay, wait=0.0, count=16, period=period, nth=15.9 * period, error=error, enter=69e-12,
                     select=138e-12, leave=58e-12, tap=17e-12, gate_fall=9.5e-12, u7_rise=3.3e-12)


def next_error(history, kernel=KERNEL, level=LEVEL):
    """Error on the reference grid after the errors in history, latest last."""
    return level + sum(share * history[-1 - lag] for lag, share in enumerate(kernel))


def realigned(level=LEVEL, kernel=KERNEL, perturb=realign.PERTURB):
    """A realignment run at a held vc: the waited cycle, the running ones at the steady error, then the
    timed ones from the cycle whose closing edge came perturb late, each error set by the kernel."""
    steady = level / (1 - sum(kernel))
    errors = [steady - 15e-12] + [steady] * realign.RUNNING
    history = [steady] * len(kernel)
    for index in range(realign.FIRST_TIMED, realign.ALIGN_CYCLES):
        errors.append(next_error(history, kernel, level) - (perturb if index == realign.FIRST_TIMED else 0.0))
        history.append(errors[-1])
    cycles = [cycle(error, period=250e-12 + 0.01 * error) for error in errors]
    rises = [FIRST + k * T_REF + (perturb if k > realign.FIRST_TIMED else 0.0) for k in range(len(errors) + 1)]
    t = np.linspace(0.0, rises[-1] + 0.5e-9, 2001)
    waves = {"time": t, "v(xdut.p0)": t / t[-1]}
    previous, timed = realign.split_cycles(cycles)
    found = realign.memory_kernel(previous, [entry.error for entry in timed])
    return realign.Realignment(0.33, rises, cycles, previous, timed, found, waves, 0.0, {}, "2p")


def test_memory_and_timing_at_an_error():
    run = realigned()
    print(f"memory {run.memory:.4f} by lag {np.round(run.kernel, 6)}, first gap "
          f"{(run.previous[1] - run.previous[0]) * 1e12:.2f} ps")
    assert run.memory == pytest.approx(0.4)
    np.testing.assert_allclose(run.kernel, KERNEL, atol=1e-9)
    realign.check_separation(run.previous)
    at = run.timing_at(0.5e-12)
    assert at.error == pytest.approx(5e-12 + 0.4 * 0.5e-12, abs=1e-18)
    assert at.delay == pytest.approx(31e-12) and at.count == 16


def test_moved_edge_is_taken_back_to_the_grid():
    # the moved cycle's own error is perturb lower than on the grid, and the ring saw that lower error
    run = realigned()
    assert run.timed[0].error == pytest.approx(run.cycles[realign.FIRST_TIMED].error + realign.PERTURB)
    assert run.previous[1] == run.cycles[realign.FIRST_TIMED].error
    assert run.previous[0] == run.cycles[realign.FIRST_TIMED - 1].error
    assert [entry.error for entry in run.timed[1:]] == [entry.error for entry in run.cycles[realign.FIRST_TIMED + 1:]]

    # a ring without memory then shows none, where the raw errors would show a large one
    flat = realigned(kernel=[0.0] * 4)
    np.testing.assert_allclose(flat.kernel, 0.0, atol=1e-9)
    raw = realign.memory_kernel(flat.previous, [entry.error for entry in flat.cycles[realign.FIRST_TIMED:]])
    assert abs(raw[0]) > 0.5
    with pytest.raises(MeasureError, match="needed"):
        realign.split_cycles(flat.cycles[:realign.FIRST_TIMED + 1])


def test_error_after_a_history():
    run = realigned()
    for history in ([1e-12], [2e-12, -3e-12], [0.0, 4e-12, -1e-12, 7e-12]):
        padded = history + [history[-1]] * (4 - len(history))
        expected = next_error(list(reversed(padded)))
        print(f"history {np.round(np.array(history) * 1e12, 2)} ps: error {run.error_after(history) * 1e12:.4f} ps")
        assert run.error_after(history) == pytest.approx(expected, abs=1e-18)
    with pytest.raises(MeasureError):
        run.error_after([])


@pytest.mark.parametrize("target", [0.7e-12, -2.0e-12, 9.0e-12])
def test_placed_edges_put_every_cycle_at_the_target(target):
    run = realigned()
    rises = realign.placed_rises(run, target)
    assert len(rises) == realign.SETTLED_EDGES

    # Replay the plan: the first edge ends the last timed cycle, each later one a cycle run on the grid
    last = run.cycles[-1].error
    errors = [last - (rises[0] - realign.LEAD)]
    history = [cycle.error for cycle in run.cycles[:-1]] + [errors[0]]
    for before, after in zip(rises[:-1], rises[1:]):
        errors.append(next_error(history) - (after - before - T_REF))
        history.append(errors[-1])
    print(f"target {target * 1e12:+.2f} ps: edges {np.round(np.array(rises) * 1e9, 5)} ns, errors "
          f"{np.round(np.array(errors) * 1e12, 4)} ps")
    assert errors == pytest.approx([target] * len(rises), abs=1e-18)

    # A later target puts the first edge earlier
    assert realign.placed_rises(run, target + 1e-12)[0] == pytest.approx(rises[0] - 1e-12, abs=1e-18)


@pytest.mark.parametrize("gap, good", [(12e-12, False), (13.5e-12, True), (21e-12, True), (23e-12, False)])
def test_separation_of_the_first_timed_cycles(gap, good):
    for first in (-4e-12, 8e-12):
        for previous in ([first, first + gap, 0.0], [first + gap, first, 0.0]):
            if good:
                realign.check_separation(previous)
            else:
                with pytest.raises(MeasureError, match="apart"):
                    realign.check_separation(previous)


# Place the edges again from the misses

def ring_errors(rises, start, kernel, gain, levels):
    """Errors of a linear ring: each cycle's level, its edge's move times gain, and the memory of earlier errors."""
    errors = []
    spacing = [rises[0] - start] + [later - earlier - T_REF for earlier, later in zip(rises[:-1], rises[1:])]
    for k, (level, moved) in enumerate(zip(levels, spacing)):
        carried = sum(share * errors[k - lag] for lag, share in enumerate(kernel, 1) if k - lag >= 0)
        errors.append(level + carried - gain * moved)
    return errors


@pytest.mark.parametrize("gain", [0.84, 1.0, 1.2])
def test_corrected_edges_meet_the_target(gain):
    levels, target = [-48e-12, -43e-12, -44e-12], 0.5e-12
    rises = [realign.LEAD + k * T_REF for k in range(3)]
    first = ring_errors(rises, realign.LEAD, KERNEL, gain, levels)
    moved = realign.corrected_rises(rises, first, target, KERNEL, gain)
    second = ring_errors(moved, realign.LEAD, KERNEL, gain, levels)
    print(f"gain {gain}: errors {np.round(np.array(first) * 1e12, 3)} then {np.round(np.array(second) * 1e12, 4)} ps")
    assert second == pytest.approx([target] * 3, abs=1e-18)

    # The gain read from two attempts is the ring's own, and it sets the third attempt on the target
    unit = realign.corrected_rises(rises, first, target, KERNEL)
    tried = ring_errors(unit, realign.LEAD, KERNEL, gain, levels)
    found = realign.edge_gain((rises, first), (unit, tried))
    assert found == pytest.approx(gain)
    third = ring_errors(realign.corrected_rises(unit, tried, target, KERNEL, found), realign.LEAD, KERNEL, gain, levels)
    assert third == pytest.approx([target] * 3, abs=1e-18)


def test_an_error_too_high_moves_the_edge_later():
    rises = [realign.LEAD, realign.LEAD + T_REF]
    later = realign.corrected_rises(rises, [2e-12, 0.5e-12], 0.5e-12, [0.0])
    assert later[0] == pytest.approx(rises[0] + 1.5e-12) and later[1] == pytest.approx(rises[1] + 1.5e-12)
    earlier = realign.corrected_rises(rises, [0.5e-12, -1e-12], 0.5e-12, [0.0])
    assert earlier[0] == pytest.approx(rises[0]) and earlier[1] == pytest.approx(rises[1] - 1.5e-12)


def test_corrected_edges_refuse_garbled_input():
    with pytest.raises(MeasureError, match="against"):
        realign.corrected_rises([1e-9, 5e-9], [0.0], 0.0, KERNEL)
    with pytest.raises(MeasureError, match="against"):
        realign.corrected_rises([], [], 0.0, KERNEL)
    with pytest.raises(MeasureError, match="outside"):
        realign.corrected_rises([1e-9], [0.0], 0.0, KERNEL, gain=2.5)
    assert realign.edge_gain(([1e-9], [1e-12]), ([1e-9 + 0.01e-12], [5e-12])) == 1.0
    assert realign.edge_gain(([1e-9], [0.0]), ([1e-9 + 1e-12], [-3e-12])) == 1.5


def test_placed_edges_follow_a_vc_move():
    run = realigned()
    still = realign.placed_rises(run, 0.5e-12)
    moved = realign.placed_rises(run, 0.5e-12, shift=3e-12, first_shift=0.4e-12)
    steps = np.diff(np.array(moved) - np.array(still))
    print(f"edges moved by {np.round((np.array(moved) - np.array(still)) * 1e12, 3)} ps")
    assert moved[0] - still[0] == pytest.approx(0.4e-12, abs=1e-18)
    assert steps == pytest.approx([3e-12] * (len(moved) - 1), abs=1e-18)


@pytest.mark.parametrize("offset", [-0.8e-12, 0.0, 1.1e-12])
def test_steady_drift_leaves_out_the_timed_history(offset):
    # a ring at another vc: its level moves by offset, and the timed errors lie far from the target
    run = realigned(level=LEVEL)
    target = 0.5e-12
    rises = realign.placed_rises(run, target)
    history = [cycle.error for cycle in run.cycles]
    spacing = [rises[0] - realign.LEAD] + [later - earlier - T_REF for earlier, later in zip(rises[:-1], rises[1:])]
    errors = []
    for k, moved in enumerate(spacing):
        # the first placed edge ends the last timed cycle, already in flight
        grid = history[-1] if k == 0 else next_error(history, KERNEL, LEVEL + offset)
        errors.append(grid - moved)
        history = history[:-1] + [errors[-1]] if k == 0 else history + [errors[-1]]
    drift = realign.steady_drift(run, rises, errors, target)
    expected = LEVEL + offset + sum(KERNEL) * target - target
    print(f"offset {offset * 1e12:+.2f} ps: placed errors {np.round(np.array(errors) * 1e12, 3)} ps, drift "
          f"{drift * 1e12:+.4f} ps against {expected * 1e12:+.4f} ps")
    assert drift == pytest.approx(expected, abs=1e-18)
