"""Threshold mismatch offsets"""

import numpy as np
import pytest

from measure import MeasureError
from measure.mismatch import devices_in, draw_offsets, sample_sigma, sigma_vt, with_offsets

STAGE = """.subckt stage a out vbp vdd vss
Npst sp vbp vdd vdd pmos_lvt l=20n nfin=16 $ starving
Npd out a sp vdd pmos_slvt l=20n nfin=4
Nnd out a vss vss nmos_slvt l=20n
+ nfin=4
Cw_sp sp vss {cwire*wscale*cscale}
.ends stage
"""


def test_sigma_scales_with_fins():
    assert sigma_vt(1) == pytest.approx(0.015)
    assert sigma_vt(4) == pytest.approx(0.0075)
    assert sigma_vt(225) == pytest.approx(0.001)


def test_drawn_sigma_follows_fins():
    many = [(f"N{k}", 1) for k in range(4000)] + [(f"W{k}", 16) for k in range(4000)]
    offsets = draw_offsets(many, seed=7)
    narrow = np.array([offsets[f"N{k}"] for k in range(4000)])
    wide = np.array([offsets[f"W{k}"] for k in range(4000)])
    assert np.std(narrow) == pytest.approx(0.015, rel=0.05)
    assert np.std(wide) == pytest.approx(0.015 / 4, rel=0.05)
    assert abs(np.mean(narrow)) < 0.001


def test_seed_repeats_and_differs():
    devices = [("Npst", 16), ("Npd", 4), ("Nnd", 4)]
    assert draw_offsets(devices, 3) == draw_offsets(devices, 3)
    assert draw_offsets(devices, 3) != draw_offsets(devices, 4)


@pytest.mark.parametrize("seed", [None, -1, 1.5, "3", True])
def test_missing_or_bad_seed_fails(seed):
    with pytest.raises(MeasureError):
        draw_offsets([("Npst", 16)], seed)


@pytest.mark.parametrize("devices", [[], [("Npst", 0)], [("Npst", 2.5)], [("Npst", 4), ("Npst", 4)], [("Npst", None)]])
def test_bad_devices_fail(devices):
    with pytest.raises(MeasureError):
        draw_offsets(devices, 1)


def test_devices_in_a_subcircuit():
    assert devices_in(STAGE.replace("\n+ nfin=4", " nfin=4")) == [("Npst", 16), ("Npd", 4), ("Nnd", 4)]
    with pytest.raises(MeasureError):
        devices_in(STAGE.replace("nfin=16", "w=16"))
    with pytest.raises(MeasureError):
        devices_in(STAGE.replace("nfin=16", "nfin=big"))
    with pytest.raises(MeasureError):
        devices_in("Cw_sp sp vss 1f\n")


def test_offsets_go_on_every_device():
    text = STAGE.replace("\n+ nfin=4", " nfin=4")
    offsets = {"Npst": 1e-3, "Npd": -2e-3, "Nnd": 3e-3}
    marked = with_offsets(text, offsets)
    assert "nfin=16 delvtrand=1.000000e-03 $ starving" in marked
    assert "delvtrand=-2.000000e-03" in marked and "delvtrand=3.000000e-03" in marked
    assert marked.count("delvtrand") == 3
    assert "Cw_sp sp vss {cwire*wscale*cscale}" in marked


@pytest.mark.parametrize("offsets", [{"Npst": 1e-3, "Npd": 0.0}, {"Npst": 1e-3, "Npd": 0.0, "Nnd": 0.0, "Nx": 0.0}])
def test_offsets_must_match_the_devices(offsets):
    with pytest.raises(MeasureError):
        with_offsets(STAGE.replace("\n+ nfin=4", " nfin=4"), offsets)


def test_offset_set_twice_fails():
    text = STAGE.replace("\n+ nfin=4", " nfin=4 delvtrand=0.01")
    with pytest.raises(MeasureError):
        with_offsets(text, {"Npst": 0.0, "Npd": 0.0, "Nnd": 0.0})


def test_sample_sigma():
    assert sample_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    assert sample_sigma([3.0, 1.0, 2.0, 2.0]) == pytest.approx(np.std([3, 1, 2, 2], ddof=1))
    for bad in ([1.0, 2.0], [1.0, np.nan, 2.0], [[1.0, 2.0, 3.0]]):
        with pytest.raises(MeasureError):
            sample_sigma(bad)
