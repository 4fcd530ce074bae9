"""Select timing margins on known edges"""

import numpy as np
import pytest

from measure import MeasureError
from measure.select import MARGINS, select_margins, worst

VDD = 0.7
STEP = 0.5e-12
PERIOD = 250e-12
REFS = [1.0e-9, 2.0e-9]


def square(t, rises, falls, edge=10e-12):
    """A 0 to VDD signal with linear edges whose midpoints are at the given times."""
    level = np.zeros_like(t)
    for time, sign in sorted([(x, 1) for x in rises] + [(x, -1) for x in falls]):
        level = level + sign * np.clip((t - time) / edge + 0.5, 0, 1)
    return VDD * np.clip(level, 0, 1)


def waves(sel_on=-100e-12, sel_off=80e-12, selb_on=None, selb_off=None, fb_rise=-5e-12, ref_rise=-9e-12):
    """fb is a 250 ps clock with one rising edge at each reference plus fb_rise; sel is a pulse around it."""
    selb_on = sel_on if selb_on is None else selb_on
    selb_off = sel_off if selb_off is None else selb_off
    t = np.arange(0, 3e-9, STEP)
    fb_rises = [r + fb_rise + k * PERIOD for r in REFS for k in (-1, 0)]
    return t, {
        "ref": square(t, [r + ref_rise for r in REFS], [r + ref_rise + 0.4e-9 for r in REFS]),
        "fb": square(t, fb_rises, [x + PERIOD / 2 for x in fb_rises]),
        "sel": square(t, [r + sel_on for r in REFS], [r + sel_off for r in REFS]),
        "selb": VDD - square(t, [r + selb_on for r in REFS], [r + selb_off for r in REFS]),
    }


def margins(**shape):
    t, w = waves(**shape)
    return select_margins(t, w["ref"], w["fb"], w["sel"], w["selb"], VDD, REFS, PERIOD)


# Known answers

def test_known_margins():
    rows = margins()
    assert len(rows) == 2
    for row in rows:
        # fb falls at -130 ps, rises at -5 ps and falls again at +120 ps; ref rises at -9 ps
        assert row["rise_after_fb_low"] == pytest.approx(30e-12, abs=0.3e-12)
        assert row["rise_before_inputs"] == pytest.approx(91e-12, abs=0.3e-12)
        assert row["fall_after_inputs"] == pytest.approx(85e-12, abs=0.3e-12)
        assert row["fall_before_fb_low"] == pytest.approx(40e-12, abs=0.3e-12)
        assert row["fb_after_ref"] == pytest.approx(4e-12, abs=0.3e-12)


def test_late_reference_sets_the_fall_margin():
    row = margins(ref_rise=15e-12)[0]
    assert row["rise_before_inputs"] == pytest.approx(95e-12, abs=0.3e-12)
    assert row["fall_after_inputs"] == pytest.approx(65e-12, abs=0.3e-12)
    assert row["fb_after_ref"] == pytest.approx(-20e-12, abs=0.3e-12)


# The later of sel and selb counts, in either order

def test_selb_behind_sel():
    row = margins(selb_on=-90e-12, selb_off=95e-12)[0]
    assert row["rise_after_fb_low"] == pytest.approx(30e-12, abs=0.3e-12)
    assert row["rise_before_inputs"] == pytest.approx(81e-12, abs=0.3e-12)
    assert row["fall_after_inputs"] == pytest.approx(85e-12, abs=0.3e-12)
    assert row["fall_before_fb_low"] == pytest.approx(25e-12, abs=0.3e-12)


def test_sel_behind_selb():
    row = margins(sel_on=-90e-12, sel_off=95e-12, selb_on=-100e-12, selb_off=80e-12)[0]
    assert row["rise_after_fb_low"] == pytest.approx(30e-12, abs=0.3e-12)
    assert row["rise_before_inputs"] == pytest.approx(81e-12, abs=0.3e-12)
    assert row["fall_before_fb_low"] == pytest.approx(25e-12, abs=0.3e-12)


def test_early_select_edges_fall_before_the_window():
    row = margins(selb_on=-140e-12)[0]
    assert row["rise_after_fb_low"] == pytest.approx(-10e-12, abs=0.3e-12)


def test_late_select_gives_negative_margins():
    row = margins(sel_on=20e-12, sel_off=60e-12)[0]
    assert row["rise_before_inputs"] == pytest.approx(-29e-12, abs=0.3e-12)
    row = margins(sel_off=130e-12)[0]
    assert row["fall_before_fb_low"] == pytest.approx(-10e-12, abs=0.3e-12)


# Worst over cycles, in both orders

def test_worst_takes_each_smallest():
    low = {key: 1.0 for key in MARGINS}
    high = {key: 2.0 for key in MARGINS}
    mixed = dict(high, fall_before_fb_low=-3.0)
    assert worst([low, mixed]) == dict(low, fall_before_fb_low=-3.0)
    assert worst([mixed, low]) == dict(low, fall_before_fb_low=-3.0)
    assert worst([high, low]) == low


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# Missing or garbled input

def test_missing_sel_fails():
    t, w = waves()
    with pytest.raises(MeasureError):
        select_margins(t, w["ref"], w["fb"], np.zeros_like(t), w["selb"], VDD, REFS, PERIOD)


def test_missing_reference_edge_fails():
    t, w = waves()
    with pytest.raises(MeasureError):
        select_margins(t, w["ref"], w["fb"], w["sel"], w["selb"], VDD, REFS + [2.8e-9], PERIOD)


def test_garbled_wave_fails():
    t, w = waves()
    broken = w["fb"].copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        select_margins(t, w["ref"], broken, w["sel"], w["selb"], VDD, REFS, PERIOD)
