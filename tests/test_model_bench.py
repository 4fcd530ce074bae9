"""Plant and loop figures of the model bench"""

import dataclasses
import types
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from measure import MeasureError  # noqa: E402
from model import loop  # noqa: E402
from model.plant import PlantError, PlantParams  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

VOLTS = [0.283, 0.324, 0.336, 0.348, 0.381]
HERTZ = [2.76e9, 3.70e9, 3.98e9, 4.26e9, 5.05e9]


def period(code):
    return 150e-12 + 30e-12 * code


def blocks(**detector):
    small = dict(levels=(0.283, 0.332, 0.381), r_zero=1200.0, c1=1.5e-12, c2=0.1e-12)
    rings = dict(band=3, volts=VOLTS, curve=HERTZ, slow=6, slow_hz=HERTZ[2] * 0.7, lock=0.336, gain=23.5e9)
    found = dict(late=11.6e-6, early=11.1e-6, force=9.6e-6, offset=-0.4e-12, reset=43e-12, flag_late=17e-12,
                 flag_early=14e-12) | detector
    return small, rings, found


class Corner:
    name, vdd = "tt", 0.70


def test_band_ratios_follow_a_period_linear_in_code():
    # two bands give every other band exactly, between them and beyond, in either order
    for anchors in ({3: 1 / period(3), 6: 1 / period(6)}, {6: 1 / period(6), 3: 1 / period(3)}):
        ratios = BENCH.band_ratios(anchors, 3)
        assert ratios == pytest.approx([period(3) / period(code) for code in range(16)], rel=1e-12)
    assert BENCH.band_ratios({3: 1 / period(3), 6: 1 / period(6)}, 6)[3] == pytest.approx(period(6) / period(3))

    # between timed bands the period is interpolated, beyond them carried on with the line through all
    anchors = {2: 1 / period(2), 3: 1 / (period(3) + 6e-12), 4: 1 / period(4)}
    ratios = BENCH.band_ratios(anchors, 3)
    assert 1 / ratios[3] == pytest.approx(1.0)
    assert (period(3) + 6e-12) / ratios[15] == pytest.approx(period(4) + 30e-12 * 11, rel=1e-9)
    assert (period(3) + 6e-12) / ratios[0] == pytest.approx(period(2) - 30e-12 * 2, rel=1e-9)


def test_band_ratios_refuse_bad_anchors():
    for anchors, band in (({3: 4e9}, 3), ({3: 4e9, 6: 3e9}, 5), ({3: 3e9, 6: 4e9}, 3), ({3: 4e9, 4: 4e9}, 3),
                          ({14: 1 / 100e-12, 15: 1 / 400e-12}, 15)):
        with pytest.raises(MeasureError):
            BENCH.band_ratios(anchors, band)


def test_plant_carries_measured_band_and_force_current():
    params, vc_lock = BENCH.plant_params(Corner, *blocks(), 0.0)

    # the band in use is the measured table itself, and the 3.0 GHz band its timed ratio at vmid
    assert params.table_hz[3] == pytest.approx(HERTZ, rel=1e-12)
    assert params.frequency(6, 0.332) == pytest.approx(HERTZ[2] * 0.7, rel=1e-9)
    assert params.frequency(3, vc_lock) == pytest.approx(16 * 250e6, rel=1e-6)
    assert VOLTS[1] < vc_lock < VOLTS[3]

    # each source its own current a code
    assert params.icp_lsb_force == pytest.approx(9.6e-6 / 64)
    assert params.icp_lsb_up == pytest.approx(11.6e-6 / 64)
    assert params.icp_lsb_dn == pytest.approx(11.1e-6 / 64)

    # each flag its own threshold, in both orders
    assert (params.flag_late_s, params.flag_early_s) == pytest.approx((17e-12, 14e-12), abs=1e-18)
    swapped, _ = BENCH.plant_params(Corner, *blocks(flag_late=14e-12, flag_early=17e-12), 0.0)
    assert (swapped.flag_late_s, swapped.flag_early_s) == pytest.approx((14e-12, 17e-12), abs=1e-18)

    # a missing or garbled force current fails
    small, rings, found = blocks()
    del found["force"]
    with pytest.raises(KeyError):
        BENCH.plant_params(Corner, small, rings, found, 0.0)
    with pytest.raises(PlantError):
        BENCH.plant_params(Corner, *blocks(force=float("nan")), 0.0)
    for garbled in (float("nan"), 0.0, -5e-12):
        with pytest.raises(PlantError):
            BENCH.plant_params(Corner, *blocks(flag_late=garbled), 0.0)


def test_lock_point_inside_the_window_or_refused():
    params = PlantParams.nominal()
    vc = BENCH.lock_point(params, 2, 16)
    assert params.frequency(2, vc) == pytest.approx(4e9, rel=1e-6)
    with pytest.raises(PlantError):
        BENCH.lock_point(params, 15, 16)


def test_transfer_figures_need_no_lock():
    freqs = loop.frequency_grid(250e6)
    quiet = dataclasses.replace(PlantParams.nominal(), jitter_rms_s=0.0)
    for bandwidth, peak, _, outcome in BENCH.transfer_case(quiet, 1, 0.0, freqs):
        assert 6e6 < bandwidth < 12e6 and peak < 0.1
        assert outcome.locked_at >= 0

    # thirty times the zero resistor: a pole leaves the unit circle, and the figures say so
    kicked = dataclasses.replace(quiet, r_zero=30 * quiet.r_zero)
    for bandwidth, peak, _, _ in BENCH.transfer_case(kicked, 1, 0.0, freqs):
        assert math.isnan(bandwidth) and peak == math.inf

    # ten times: stable, but it rings near half the reference rate
    ringing = dataclasses.replace(quiet, r_zero=10 * quiet.r_zero)
    peaks = [peak for _, peak, _, _ in BENCH.transfer_case(ringing, 1, 0.0, freqs)]
    assert min(peaks) > 1.0 and np.all(np.isfinite(peaks))


class NoiseBench(BENCH.Bench):
    """The pump noise run with ngspice replaced: the first operating point fails where fail_first is set."""

    def __init__(self, fail_first, message="pump_noise: Error: Transient op failed, timestep too small"):
        super().__init__(types.SimpleNamespace(name="ff", vdd=0.735, temp=-40, header="h", netlist="n", wscale=1.0))
        self.fail_first, self.message, self.decks = fail_first, message, []

    def run(self, name, lines, outputs):
        self.decks.append(list(lines))
        if self.fail_first and len(self.decks) == 1:
            raise MeasureError(self.message)
        return outputs

    @staticmethod
    def table(path, columns, rows=2):
        if path == "pump_op.txt":
            return np.array([[0.0, 11e-6, 20e-6]])
        return np.array([[1e6, 1e-12], [1e7, 1e-12]])


def held(deck):
    return [line for line in deck if line.startswith("vbhold ")]


def test_pump_noise_tries_a_failed_operating_point_once_more():
    settled = {"ibias": 0.200819}
    bench = NoiseBench(fail_first=True)
    found = bench.pump_noise(0.35, settled, 20e-6)
    assert found["up"] == pytest.approx(11e-6)

    # the second deck holds the bias 1 uV higher, and nothing else moves
    first, second = bench.decks
    assert held(first) == ["vbhold ibias_hold 0 0.200819"] and held(second) == ["vbhold ibias_hold 0 0.200820"]
    assert [line for line in first if not line.startswith("vbhold ")] == [line for line in second if not line.startswith("vbhold ")]

    # a run that passes is made once, and any other failure is not tried again
    assert len(NoiseBench(fail_first=False).decks) == 0
    passing = NoiseBench(fail_first=False)
    passing.pump_noise(0.35, settled, 20e-6)
    assert len(passing.decks) == 1
    with pytest.raises(MeasureError):
        NoiseBench(fail_first=True, message="pump_noise: ngspice exited with 1").pump_noise(0.35, settled, 20e-6)
