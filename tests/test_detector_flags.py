"""Flag ladders of the detector bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import detector  # noqa: E402
from measure import MeasureError  # noqa: E402


def comparator(late_ps, early_ps, memory=False):
    """Flag readings of a detector with the given thresholds; with memory a flag clears only on a zero error."""
    def readings(corner, name, errors, period):
        early, late, state = [], [], (False, False)
        for error in errors:
            fresh = (error < -early_ps, error > late_ps)
            if memory and error != 0:
                fresh = (fresh[0] or (state[0] and error < 0), fresh[1] or (state[1] and error > 0))
            state = fresh
            early.append(state[0])
            late.append(state[1])
        return early, late, 1.0
    return readings


@pytest.mark.parametrize("late_ps, early_ps", [(16.6, 9.2), (9.2, 16.6), (28.5, 29.5)])
def test_thresholds_from_coarse_and_fine_ladders(monkeypatch, late_ps, early_ps):
    monkeypatch.setattr(detector, "flag_readings", comparator(late_ps, early_ps))
    late, early, seconds = detector.flag_thresholds(None)

    # each side lands midway between its last low and first high 1 ps rung
    assert late == pytest.approx(int(late_ps) + 0.5, abs=1e-9)
    assert early == pytest.approx(int(early_ps) + 0.5, abs=1e-9)
    assert seconds == pytest.approx(2.0)


def test_ladder_steps_down_from_a_large_error_on_each_side(monkeypatch):
    seen = []

    def readings(corner, name, errors, period):
        seen.append(list(errors))
        return comparator(20, 20)(corner, name, errors, period)

    monkeypatch.setattr(detector, "flag_readings", readings)
    detector.ladder_run(None, "ladder", [6, 18, 12], [30, 24])
    large = detector.FLAG_LARGE
    assert seen == [[large, 18, 12, 6, -large, -30, -24]]


def test_flag_that_keeps_a_large_error_fails(monkeypatch):
    monkeypatch.setattr(detector, "flag_readings", comparator(16.6, 16.6, memory=True))
    with pytest.raises(MeasureError):
        detector.flag_thresholds(None)


def test_large_error_that_raises_no_flag_fails(monkeypatch):
    monkeypatch.setattr(detector, "flag_readings", comparator(detector.FLAG_LARGE + 5, 16.6))
    with pytest.raises(MeasureError):
        detector.flag_thresholds(None)


def test_threshold_beyond_the_ladder_fails(monkeypatch):
    monkeypatch.setattr(detector, "flag_readings", comparator(16.6, (max(detector.FLAG_COARSE) + detector.FLAG_LARGE) / 2))
    with pytest.raises(MeasureError):
        detector.flag_thresholds(None)
