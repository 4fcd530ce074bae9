"""Lock point from a fitted ring curve"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ringcurve import solve_fit  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_linear_and_bent_curves():
    volts = np.array([0.29, 0.33, 0.37])
    line = np.polyfit(volts, 4e9 + 5e9 * (volts - 0.31), 2)
    assert solve_fit(line, 4e9, volts, 7, 0.33) == pytest.approx(0.31, abs=1e-6)
    assert solve_fit(line, 3.96e9, volts, 7, 0.33) == pytest.approx(0.302, abs=1e-6)
    bent = np.polyfit(volts, 4e9 - 2e10 * (volts - 0.40) ** 2, 2)
    # both roots of the parabola are real: the one nearer the estimate wins
    assert solve_fit(bent, 3.8e9, volts, 7, 0.30) == pytest.approx(0.40 - 0.1, abs=1e-6)


def test_out_of_reach_raises():
    volts = np.array([0.29, 0.33, 0.37])
    line = np.polyfit(volts, 4e9 + 5e9 * (volts - 0.31), 2)
    with pytest.raises(MeasureError):
        solve_fit(line, 6e9, volts, 7, 0.33)


def _clock(period, stop=3e-9, vdd=0.7, step=0.5e-12):
    t = np.arange(0, stop, step)
    phase = (t % period) / period
    return t, np.where(phase < 0.5, 0.0, vdd)


def test_frequency_or_bound():
    from ringcurve import frequency_or_bound
    t, v = _clock(250e-12)
    hertz, how = frequency_or_bound(t, v, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(4e9, rel=1e-3) and how == ""
    t, v = _clock(1.0e-9)
    hertz, how = frequency_or_bound(t, v, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(1e9, rel=1e-3) and "one period" in how
    t, v = _clock(1.5e-9)
    hertz, how = frequency_or_bound(t, v, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(2 / 1.8e-9) and "bound" in how
    assert 1 / 1.5e-9 < hertz
    t = np.arange(0, 3e-9, 0.5e-12)
    assert frequency_or_bound(t, np.full_like(t, 0.3), 0.7, 1.2e-9, 3e-9)[0] == 0.0
    slow = np.where(t < 2e-9, 0.0, 0.7)
    hertz, how = frequency_or_bound(t, slow, 0.7, 1.2e-9, 3e-9)
    assert hertz == pytest.approx(2 / 1.8e-9) and "1 edge" in how


# Ladder levels, band search and local gain on a known curve

class FakeCorner:
    vdd = 0.70


class FakeCurves:
    """A ring whose frequency is 1 / (a + b * band) times a line in vc, in place of simulations."""

    def __init__(self):
        self.calls = []

    def frequency(self, band, vc, guess):
        self.calls.append((band, round(vc, 4)))
        return 1e9 / (0.1 + 0.025 * band) * (1 + 2.0 * (vc - 0.333))


def test_ladder_scales_with_vdd():
    from ringcurve import ladder
    assert ladder(FakeCorner()) == pytest.approx((0.283, 0.333, 0.383))
    FakeCorner.vdd = 0.665
    try:
        assert ladder(FakeCorner()) == pytest.approx((0.26885, 0.31635, 0.36385))
    finally:
        FakeCorner.vdd = 0.70


@pytest.mark.parametrize("target, band", [(4.0e9, 6), (3.0e9, 9), (9.0e9, 0), (2.0e9, 15)])
def test_search_band_matches_a_full_scan(target, band):
    from ringcurve import search_band
    curves = FakeCurves()
    found, tried = search_band(curves, target, 0.333, lambda code, vc: 1e9)
    assert found == band
    assert len(tried) <= 5 and tried[band] == pytest.approx(curves.frequency(band, 0.333, 0))
    scan = {code: curves.frequency(code, 0.333, 0) for code in range(16)}
    assert found == min(scan, key=lambda code: abs(scan[code] - target))


def test_local_gains_of_a_line():
    from ringcurve import local_gains
    curves = FakeCurves()
    gains = local_gains(curves, 4, (0.283, 0.383), lambda code, vc: 1e9)
    # 2 per volt of the 5 GHz at band 4 and vmid
    assert gains == pytest.approx([10e9, 10e9])
    assert curves.calls == [(4, 0.273), (4, 0.293), (4, 0.373), (4, 0.393)]


# Steps a period of a ring that ran faster than its guess

def test_steps_enough():
    from ringcurve import steps_enough
    print("steps a period against the 5 % slack")
    assert steps_enough(5.0e9, 4.0, 50)
    assert steps_enough(5.2e9, 4.0, 50)
    assert not steps_enough(5.3e9, 4.0, 50)
    assert not steps_enough(5.0e9, 8.0, 50)
    assert steps_enough(10.0e9, 2.0, 50)
    assert not steps_enough(10.0e9, 4.0, 50)


class ScriptedCurves:
    """Curves whose runs return a fixed ring frequency, each run's step sized as the bench sizes it."""

    def __init__(self, hertz):
        from ringcurve import Curves
        self.curves = Curves(FakeCorner(), "test")
        self.hertz = hertz
        self.steps = []

        def run(band, vc, guess_hz, settle, timed):
            from ringcurve import LONGEST_STEP_PS, STEPS_PER_PERIOD
            step_ps = min(1e12 / guess_hz / STEPS_PER_PERIOD, LONGEST_STEP_PS)
            self.steps.append(step_ps)
            return self.hertz, 3, step_ps

        self.curves._run = run


@pytest.mark.parametrize("hertz, guess, runs", [
    (3.0e9, 2.5e9, 1),    # held at the longest step, so the faster ring stands
    (8.0e9, 7.0e9, 2),    # sized from the guess, so it is repeated at a finer step
    (7.1e9, 7.0e9, 1),
    (5.6e9, 2.0e9, 2),    # too fast even for the longest step
])
def test_faster_ring_is_repeated_only_where_its_step_was_too_long(hertz, guess, runs):
    print(f"ring at {hertz / 1e9:.1f} GHz against a {guess / 1e9:.1f} GHz guess")
    scripted = ScriptedCurves(hertz)
    assert scripted.curves.frequency(3, 0.45, guess) == hertz
    assert len(scripted.steps) == runs
    assert hertz * scripted.steps[-1] * 1e-12 * 50 <= 1.05


# Runs that start at the repeat's step once the longer step keeps failing

def _scripted_simulate(failing, attempts):
    """A stand-in for simulate: a 4 GHz ring, and a failure wherever failing(step, run) says so."""
    import re
    from runner import Result

    def simulate(corner, name, text, stop):
        step = float(re.search(r"(?m)^\.tran (\S+)p", text).group(1))
        reltol = re.search(r"reltol=(\S+)", text).group(1)
        attempts.append((name, step, reltol))
        if failing(step, len({attempt[0] for attempt in attempts})):
            raise MeasureError(f"{name}: timestep too small")
        t, v = _clock(250e-12, stop=stop, step=step * 1e-12)
        return Result({"time": t, "v(p0)": v}, "", 0.0, len(t))
    return simulate


def _curves():
    import types
    from ringcurve import Curves
    corner = types.SimpleNamespace(vdd=0.70, header="header.spice", netlist="cells.spice", wscale=1.0)
    return Curves(corner, "test")


def test_two_failures_in_a_row_start_later_runs_at_the_repeat_step(monkeypatch):
    import ringcurve
    print("every run at the longest step fails")
    attempts = []
    monkeypatch.setattr(ringcurve, "simulate", _scripted_simulate(lambda step, run: step > 2.5, attempts))
    curves = _curves()
    for band in range(4):
        assert curves.low_end(band, 0.2) == pytest.approx((4e9, 4e9), rel=1e-3)
    firsts = [next(attempt for attempt in attempts if attempt[0] == f"test_b{band}_2000") for band in range(4)]
    assert [first[1] for first in firsts] == [4.0, 4.0, 2.0, 2.0]
    assert [first[2] for first in firsts] == ["1e-4", "1e-4", "1e-5", "1e-5"]
    assert curves.failed == 2 and curves.started_fine == 2 and len(attempts) == 6


def test_a_single_failure_keeps_the_longer_step(monkeypatch):
    import ringcurve
    print("one run fails at the longest step and the next passes")
    attempts = []
    monkeypatch.setattr(ringcurve, "simulate", _scripted_simulate(lambda step, run: step > 2.5 and run in (1, 3), attempts))
    curves = _curves()
    for band in range(4):
        curves.low_end(band, 0.2)
    assert [attempt[1] for attempt in attempts] == [4.0, 2.0, 4.0, 4.0, 2.0, 4.0]
    assert curves.failed == 2 and curves.started_fine == 0
