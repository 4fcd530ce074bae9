"""Offset measurement checks"""

import numpy as np
import pytest
from scipy.signal import lfilter

from measure import MeasureError
from measure.offset import (charge_moment, charge_per_cycle, injection, lock_figures, nearest_edge, next_edge,
                            ripple_shift, value_at, worst, worst_item, zero_crossing)

VDD = 0.7
PERIOD = 250e-12
STAGE = PERIOD / 8
T_REF = 4e-9
PS = 1e-12


def grid(stop, step=0.25e-12):
    return np.arange(0.0, stop, step)


def pulse(t, start, width, height, edge=2e-12):
    return np.interp(t, [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2],
                     [0.0, height, height, 0.0], left=0.0, right=0.0)


def clock(t, rises, high, rising_first=True, edge=10e-12):
    """A node that rises at each time in rises and falls high seconds later, or the reverse."""
    corners, levels = [], []
    for rise in rises:
        corners += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        levels += [0.0, VDD, VDD, 0.0] if rising_first else [VDD, 0.0, 0.0, VDD]
    start = 0.0 if rising_first else VDD
    return np.interp(t, corners, levels, left=start, right=start)


def test_charge_of_a_known_pulse():
    t = grid(1e-9)
    idle = 3e-9
    current = idle + pulse(t, 400e-12, 36e-12, 50e-6) - pulse(t, 420e-12, 30e-12, 50e-6)
    charge = charge_per_cycle(t, current, 300e-12, 700e-12, idle, T_REF)
    assert charge == pytest.approx(50e-6 * 6e-12 + idle * T_REF, rel=1e-3, abs=0)


def test_charge_carries_the_idle_current_over_the_period():
    t = grid(1e-9)
    charge = charge_per_cycle(t, np.full_like(t, -2e-9), 300e-12, 700e-12, -2e-9, T_REF)
    assert charge == pytest.approx(-2e-9 * T_REF, rel=1e-6, abs=0)


def test_charge_refuses_a_window_outside_the_record():
    t = grid(1e-9)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, np.zeros_like(t), 300e-12, 1.2e-9, 0.0, T_REF)
    with pytest.raises(MeasureError):
        charge_per_cycle(t, np.zeros_like(t), 700e-12, 300e-12, 0.0, T_REF)


def test_charge_refuses_garbled_current():
    t = grid(1e-9)
    current = np.zeros_like(t)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        charge_per_cycle(t, current, 300e-12, 700e-12, 0.0, T_REF)


def test_moment_of_a_known_pulse():
    t = grid(1e-9)
    idle = 3e-9
    current = idle + pulse(t, 400e-12, 6e-12, 50e-6)
    moment = charge_moment(t, current, 300e-12, 700e-12, idle)
    assert moment == pytest.approx(50e-6 * 6e-12 * 103e-12, rel=1e-3, abs=0)


def test_moment_of_up_before_dn_is_negative():
    t = grid(1e-9)
    current = pulse(t, 400e-12, 6e-12, 50e-6) - pulse(t, 420e-12, 6e-12, 50e-6)
    assert charge_moment(t, current, 300e-12, 700e-12, 0.0) == pytest.approx(-50e-6 * 6e-12 * 20e-12, rel=1e-3, abs=0)


def test_moment_refuses_a_window_outside_the_record():
    t = grid(1e-9)
    with pytest.raises(MeasureError):
        charge_moment(t, np.zeros_like(t), 300e-12, 1.2e-9, 0.0)
    with pytest.raises(MeasureError):
        charge_moment(t, np.zeros_like(t), 700e-12, 300e-12, 0.0)


# Filter of the design at nominal passives, and a ring of 20 GHz/V at 4 GHz
FILTER = {"period": T_REF, "resistance": 1.2e3, "c_int": 1.5e-12, "c_ripple": 0.1e-12, "gain": 20e9,
          "frequency": 4e9}


def test_ripple_of_up_before_dn():
    # UP of 0.3 fC held on the 1.6 pF for 20 ps before DN takes it back: the ring runs fast, so its
    # own edge leads by 5 /V times 3.75e-15 V s
    charge = 50e-6 * 6e-12
    shift = ripple_shift(-charge * 20e-12, 0.0, **FILTER)
    assert shift == pytest.approx(1.875e-14, rel=1e-9, abs=0)
    assert ripple_shift(charge * 20e-12, 0.0, **FILTER) == pytest.approx(-1.875e-14, rel=1e-9, abs=0)


def periodic_ripple_area(current, step, resistance, c_int, c_ripple, cycles=3):
    """Integral of vc less its level at the start of the last of several identical periods."""
    total = c_int + c_ripple
    tau = resistance * c_int * c_ripple / total
    decay = np.exp(-step / tau)
    drive = np.tile(current, cycles)
    difference = lfilter([(1 - decay) * tau / c_ripple], [1, -decay], drive)
    vc = np.cumsum(drive) * step / total + c_int / total * difference
    last = vc[-len(current) - 1:]
    return float(np.trapezoid(last - last[0], dx=step))


def test_ripple_matches_a_filter_run_with_idle_current():
    # A leak of 125 nA that the pulses replace: UP of 50 uA for 40 ps, then DN of 50 uA for 30 ps. The
    # resistor's share is about as large as the capacitors', with the opposite sign.
    step = 0.05e-12
    t = np.arange(round(T_REF / step)) * step
    idle = -0.125e-6
    pulses = np.zeros_like(t)
    pulses[2000:2800] += 50e-6
    pulses[2400:3000] -= 50e-6
    assert np.sum(pulses) * step == pytest.approx(-idle * T_REF, rel=1e-9, abs=0)
    area = periodic_ripple_area(pulses + idle, step, FILTER["resistance"], FILTER["c_int"], FILTER["c_ripple"])
    moment = float(np.sum(pulses * (t + step / 2)) * step)
    shift = ripple_shift(moment, idle, **FILTER)
    print(f"ripple: filter run {area:.4e} V s, shift {shift * 1e12:.4f} ps")
    assert shift == pytest.approx(FILTER["gain"] / FILTER["frequency"] * area, rel=1e-2, abs=0)


def test_ripple_refuses_garbled_input():
    with pytest.raises(MeasureError):
        ripple_shift(float("nan"), 0.0, **FILTER)
    with pytest.raises(MeasureError):
        ripple_shift(1e-27, 0.0, **(FILTER | {"c_int": 0.0}))
    with pytest.raises(MeasureError):
        ripple_shift(1e-27, 0.0, **(FILTER | {"gain": -20e9}))
    with pytest.raises(MeasureError):
        ripple_shift(None, 0.0, **FILTER)


def test_zero_crossing_of_a_line():
    errors = np.array([-6.0, 0.0, 6.0]) * PS + 4 * PS
    charges = 60e-6 * (errors - 1.5 * PS)
    offset, slope = zero_crossing(errors, charges)
    assert offset == pytest.approx(1.5 * PS, abs=1e-16)
    assert slope == pytest.approx(60e-6, rel=1e-9, abs=0)


def test_zero_crossing_refuses_a_swapped_pump():
    errors = np.array([-6.0, 0.0, 6.0]) * PS
    with pytest.raises(MeasureError, match="swapped"):
        zero_crossing(errors, -60e-6 * (errors - 1.5 * PS))


def test_zero_crossing_refuses_too_few_or_equal_points():
    with pytest.raises(MeasureError):
        zero_crossing([1 * PS, 2 * PS], [1e-16, 2e-16])
    with pytest.raises(MeasureError):
        zero_crossing([1 * PS] * 3, [1e-16, 2e-16, 3e-16])


def test_zero_crossing_refuses_a_far_extrapolation():
    errors = np.array([-1.0, 0.0, 1.0]) * PS
    with pytest.raises(MeasureError):
        zero_crossing(errors, 60e-6 * (errors - 10 * PS))


def test_worst_keeps_the_sign_in_either_order():
    assert worst([0.4, -1.3, 0.9]) == -1.3
    assert worst([0.9, -1.3, 0.4]) == -1.3
    assert worst([-0.2, 1.1]) == 1.1
    assert worst([1.1, -0.2]) == 1.1
    with pytest.raises(MeasureError):
        worst([])


def test_worst_item_names_its_key_in_either_order():
    assert worst_item({1: -21.9, 2: 11.6, 3: -30.2}) == (3, -30.2)
    assert worst_item({3: -30.2, 2: 11.6, 1: -21.9}) == (3, -30.2)
    assert worst_item({4: 2.0, 5: -1.0}) == (4, 2.0)
    assert worst_item({5: -1.0, 4: 2.0}) == (4, 2.0)
    with pytest.raises(MeasureError):
        worst_item({})
    with pytest.raises(MeasureError):
        worst_item({1: 0.5, 2: float("nan")})


def test_edge_pairing():
    edges = [100 * PS, 200 * PS, 300 * PS]
    assert nearest_edge(edges, 190 * PS, 20 * PS) == 200 * PS
    assert next_edge(edges, 200 * PS, 150 * PS) == 300 * PS
    with pytest.raises(MeasureError):
        nearest_edge(edges, 250 * PS, 20 * PS)
    with pytest.raises(MeasureError):
        next_edge(edges, 300 * PS, 1e-9)


def test_value_at_a_point_on_the_line():
    assert value_at([0.0, 1.0, 2.0], [1.0, 3.0, 5.0], 1.5) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        value_at([1.0, 1.0], [1.0, 2.0], 0.0)


# One injection: ref arrives at 300 ps, the ring's own p7 edge 3 ps later, u7 17 ps after p7 and
# ref_pd 10 ps after ref. The injected p4 edge comes 25 ps after ref and the free one 27 ps after p7.
# On the other rail refb falls 1 ps after ref, p3 falls 0.5 ps before p7, the injected p0 edge comes
# 24 ps after refb and the free one 26 ps after p3.
ARRIVAL = 300 * PS
IDLE = 2e-9


def injection_waves(p4_falls=True, up_width=36 * PS, late=3 * PS, advance=0.0):
    """One injection with the ring's own edge late after ref, and the free cycle advance early."""
    t = grid(1.0e-9)
    ref = ARRIVAL
    own = ref + late
    p3 = own - 0.5 * PS
    refb = ref + 1 * PS
    half = PERIOD / 2
    free = own + PERIOD - advance
    waves = {"time": t}
    waves["v(ref)"] = clock(t, [ref], 10 * STAGE)
    waves["v(refb)"] = clock(t, [refb], 10 * STAGE, rising_first=False)
    waves["v(ref_pd)"] = clock(t, [ref + 10 * PS], 10 * STAGE)
    waves["v(p7)"] = clock(t, [own - PERIOD, own, free], half)
    waves["v(u7)"] = clock(t, [own - PERIOD + 17 * PS, own + 17 * PS, free + 17 * PS], half)
    p4 = [ref + 25 * PS - PERIOD, ref + 25 * PS, free + 27 * PS]
    waves["v(p4)"] = clock(t, p4, half, rising_first=not p4_falls)
    waves["v(p3)"] = clock(t, [p3 - PERIOD, p3, free - 0.5 * PS], half, rising_first=False)
    waves["v(p0)"] = clock(t, [refb + 24 * PS - PERIOD, refb + 24 * PS, free - 0.5 * PS + 26 * PS], half)
    waves["i(vvc)"] = IDLE + pulse(t, ref + 20 * PS, up_width, 50e-6) - pulse(t, own + 30 * PS, 36 * PS, 50e-6)
    return waves


def test_injection_known_figures():
    row = injection(injection_waves(), VDD, ARRIVAL, PERIOD, T_REF, IDLE)
    assert row["error"] == pytest.approx(10 * PS, abs=0.05 * PS)
    assert row["own"] == pytest.approx(ARRIVAL + 3 * PS, abs=0.05 * PS)
    assert row["ref_pd_delay"] == pytest.approx(10 * PS, abs=0.05 * PS)
    assert row["u7_delay"] == pytest.approx(17 * PS, abs=0.05 * PS)
    assert row["refb_skew"] == pytest.approx(1 * PS, abs=0.05 * PS)
    assert row["mux_ref"] == pytest.approx(25 * PS, abs=0.05 * PS)
    assert row["mux_fb"] == pytest.approx(27 * PS, abs=0.05 * PS)
    # free 27 ps less injected 22 ps on p4; free 26 ps less injected 22.5 ps on p0
    assert row["ring_p4"] == pytest.approx(5 * PS, abs=0.05 * PS)
    assert row["ring_p0"] == pytest.approx(3.5 * PS, abs=0.05 * PS)
    assert row["charge"] == pytest.approx(IDLE * T_REF, rel=1e-2, abs=0)


def test_injection_finds_the_free_cycle_after_an_early_injection():
    # The reference comes 40 ps before the ring's own edge, and the free cycle follows the injection
    # 70 ps early, more than two stage delays from the ring's own period
    row = injection(injection_waves(late=40 * PS, advance=70 * PS), VDD, ARRIVAL, PERIOD, T_REF, IDLE)
    assert row["own"] == pytest.approx(ARRIVAL + 40 * PS, abs=0.05 * PS)
    assert row["mux_fb"] == pytest.approx(27 * PS, abs=0.05 * PS)
    # free 27 ps less injected -15 ps on p4; free 26 ps less injected -14.5 ps on p0
    assert row["ring_p4"] == pytest.approx(42 * PS, abs=0.05 * PS)
    assert row["ring_p0"] == pytest.approx(40.5 * PS, abs=0.05 * PS)


def test_injection_charge_follows_the_up_width():
    wider = injection(injection_waves(up_width=42 * PS), VDD, ARRIVAL, PERIOD, T_REF, IDLE)
    assert wider["charge"] - IDLE * T_REF == pytest.approx(50e-6 * 6 * PS, rel=2e-2, abs=0)


def test_injection_refuses_a_rising_p4():
    with pytest.raises(MeasureError):
        injection(injection_waves(p4_falls=False), VDD, ARRIVAL, PERIOD, T_REF, IDLE)


def test_injection_refuses_a_missing_wave():
    waves = injection_waves()
    del waves["v(u7)"]
    with pytest.raises(MeasureError, match="u7"):
        injection(waves, VDD, ARRIVAL, PERIOD, T_REF, IDLE)


def test_lock_figures_interpolate_to_zero_charge():
    rows = []
    for error in (-2.0, 4.0, 10.0):
        rows.append({"error": error * PS, "charge": 60e-6 * (error - 1.0) * PS, "moment": 1e-27 * error,
                     "ring_p4": (error - 6.0) * PS, "ring_p0": (error - 7.0 + 0.1 * error) * PS,
                     "ref_pd_delay": 10 * PS, "u7_delay": 17 * PS, "refb_skew": 1 * PS,
                     "mux_ref": 25 * PS, "mux_fb": 27 * PS})
    figures = lock_figures(rows)
    assert figures["pump"] == pytest.approx(1.0 * PS, abs=1e-16)
    assert figures["path_p4"] == pytest.approx(-6.0 * PS, abs=1e-16)
    assert figures["path_p0"] == pytest.approx(-6.9 * PS, abs=1e-16)
    assert figures["moment"] == pytest.approx(1e-27, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        lock_figures(rows[:2])
