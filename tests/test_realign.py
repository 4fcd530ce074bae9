"""Realigned cycles and the timing at the settled error"""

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


def cycle(error, period=250e-12, delay=31e-12):
    return Injection(delay=delay, wait=0.0, count=16, period=period, nth=15.9 * period, error=error, enter=69e-12,
                     select=138e-12, leave=58e-12, tap=17e-12, gate_fall=9.5e-12, u7_rise=3.3e-12)


def realigned(first_error=-13e-12, level=5e-12, kernel=KERNEL):
    """Six cycles at a held vc, the first after a wait, each later error set by the kernel."""
    errors = [first_error]
    history = [first_error] * len(kernel)
    for _ in range(5):
        errors.append(level + sum(share * history[-1 - lag] for lag, share in enumerate(kernel)))
        history.append(errors[-1])
    cycles = [cycle(error, period=250e-12 + 0.01 * error) for error in errors]
    nets = [error + 1.2e-12 for error in errors]
    rises = [FIRST + k * T_REF for k in range(7)]
    t = np.linspace(0.0, rises[-1] + 0.5e-9, 2001)
    waves = {"time": t, "v(xdut.p0)": t / t[-1]}
    previous = errors[:-1]
    found = realign.memory_kernel(previous, errors[1:])
    return realign.Realignment(0.33, rises, cycles, nets, previous, found, waves, 0.0)


def test_memory_and_timing_at_an_error():
    run = realigned()
    print(f"memory {run.memory:.4f} by lag {np.round(run.kernel, 6)}")
    assert run.memory == pytest.approx(0.4)
    np.testing.assert_allclose(run.kernel, KERNEL, atol=1e-9)
    at = run.timing_at(0.5e-12)
    assert at.error == pytest.approx(5e-12 + 0.4 * 0.5e-12, abs=1e-18)
    assert at.period == pytest.approx(250e-12 + 0.01 * at.error, abs=1e-18)
    assert at.delay == pytest.approx(31e-12) and at.count == 16
    assert run.net_at(0.5e-12) == pytest.approx(at.error + 1.2e-12, abs=1e-18)
    assert run.zero_net_error() == pytest.approx(-1.2e-12)


def test_state_from_the_cycle_after_the_nearest_error():
    run = realigned()
    for index in (0, 2, 4):
        state, own, carried = run.state_near(run.previous[index] + 0.1e-12)
        assert carried == index + 1
        assert own == run.cycles[index + 1].error
        assert state["xdut.p0"] == pytest.approx((run.rises[index + 2] - realign.LEAD) / run.waves["time"][-1])


def test_equal_errors_give_no_memory():
    with pytest.raises(MeasureError, match="apart"):
        realigned(first_error=5e-12 / 0.6, kernel=[0.4, 0.0, 0.0, 0.0])
