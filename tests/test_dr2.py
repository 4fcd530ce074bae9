"""Select timing margins on known edges"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from dr2 import margins  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
REFS = [5e-9, 9e-9, 13e-9]



def square(t, rises, falls, edge=10e-12):
    """A 0 to VDD signal with linear edges whose midpoints are at the given times."""
    level = np.zeros_like(t)
    for time in sorted([(x, 1) for x in rises] + [(x, -1) for x in falls]):
        ramp = np.clip((t - time[0]) / edge + 0.5, 0, 1)
        level = level + ramp if time[1] > 0 else level - ramp
    return VDD * np.clip(level, 0, 1)


def waves(sel_rise=-100e-12, sel_fall=80e-12, fb_rise=-5e-12):
    t = np.arange(0, 15e-9, STEP)
    ring_period = 250e-12
    fb_rises = [r + fb_rise + k * ring_period for r in REFS for k in (-1, 0)]
    fb_falls = [x + ring_period / 2 for x in fb_rises]
    return {
        "time": t,
        "v(xdut.ref_pd)": square(t, REFS, [r + 2e-9 for r in REFS]),
        "v(xdut.ref)": square(t, [r - 9e-12 for r in REFS], [r + 2e-9 - 9e-12 for r in REFS]),
        "v(xdut.p7)": square(t, fb_rises, fb_falls),
        "v(xdut.sel)": square(t, [r + sel_rise for r in REFS], [r + sel_fall for r in REFS]),
    }


def test_known_margins():
    rows = margins(waves(), VDD, 0, 3)
    assert len(rows) == 3
    for row in rows:
        # fb falls at -5 - 125 ps, rises at -5 ps, falls again at +120 ps; ref rises at -9 ps
        assert row["rise_after_fb_low"] == pytest.approx(30e-12, abs=0.5e-12)
        assert row["rise_before_inputs"] == pytest.approx(91e-12, abs=0.5e-12)
        assert row["fall_after_inputs"] == pytest.approx(85e-12, abs=0.5e-12)
        assert row["fall_before_fb_low"] == pytest.approx(40e-12, abs=0.5e-12)


def test_late_select_gives_negative_margins():
    rows = margins(waves(sel_rise=20e-12, sel_fall=60e-12), VDD, 0, 3)
    assert all(row["rise_before_inputs"] == pytest.approx(-29e-12, abs=0.5e-12) for row in rows)
    rows = margins(waves(sel_fall=-7e-12), VDD, 0, 3)
    assert all(row["fall_after_inputs"] == pytest.approx(-2e-12, abs=0.5e-12) for row in rows)


def test_sel_before_fb_low_is_negative():
    rows = margins(waves(sel_rise=-200e-12), VDD, 0, 3)
    assert all(row["rise_after_fb_low"] == pytest.approx(-70e-12, abs=0.5e-12) for row in rows)


def test_missing_sel_raises():
    data = waves()
    data["v(xdut.sel)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        margins(data, VDD, 0, 3)
