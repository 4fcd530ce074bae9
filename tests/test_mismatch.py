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


LIBRARY = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=4 $ pull-up
Nn y a vss vss nmos_slvt l=20n nfin=1
.ends inv
.subckt pair a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
Xk m vss q vdd vss KITCELL_R
.ends pair
.subckt KITCELL_R a b q vdd vss
MM0 q a vdd vdd pmos_rvt l=20n nfin=2
.ends KITCELL_R
"""


def test_each_path_gets_its_own_copy():
    from measure.mismatch import seeded_copies
    text, top, drawn = seeded_copies(LIBRARY, {"xa": "pair", "xb": "pair"}, 5, keep=["KITCELL_R"])
    assert top == {"xa": "pair__xa", "xb": "pair__xb"}
    assert sorted(drawn) == ["xa.Xi1.Nn", "xa.Xi1.Np", "xa.Xi2.Nn", "xa.Xi2.Np",
                             "xb.Xi1.Nn", "xb.Xi1.Np", "xb.Xi2.Nn", "xb.Xi2.Np"]
    assert "Xi1 a m vdd vss inv__xa_xi1" in text and "Xi2 m y vdd vss inv__xb_xi2" in text
    # the kit cell is left as it is, with no offsets and no copy
    assert "Xk m vss q vdd vss KITCELL_R" in text and "kitcell_r__" not in text.lower()
    assert text.count("delvtrand") == 8
    # each copy carries its own draw
    for path, value in drawn.items():
        assert f"delvtrand={value:.6e}" in text
    assert len(set(drawn.values())) == 8


def test_copies_repeat_with_the_seed():
    from measure.mismatch import seeded_copies
    first = seeded_copies(LIBRARY, {"xa": "pair"}, 11, keep=["KITCELL_R"])[0]
    assert first == seeded_copies(LIBRARY, {"xa": "pair"}, 11, keep=["KITCELL_R"])[0]
    assert first != seeded_copies(LIBRARY, {"xa": "pair"}, 12, keep=["KITCELL_R"])[0]


def test_copy_sigma_scales_with_fins():
    from measure.mismatch import seeded_copies
    wide = LIBRARY.replace("nfin=1\n", "nfin=16\n")
    instances = {f"x{k}": "inv" for k in range(3000)}
    drawn = seeded_copies(wide, instances, 2)[2]
    narrow = np.array([drawn[f"x{k}.Np"] for k in range(3000)])
    broad = np.array([drawn[f"x{k}.Nn"] for k in range(3000)])
    assert np.std(narrow) == pytest.approx(0.015 / 2, rel=0.06)
    assert np.std(broad) == pytest.approx(0.015 / 4, rel=0.06)


@pytest.mark.parametrize("instances, seed", [({"xa": "pair"}, None), ({}, 1), ({"xa": "nosuch"}, 1)])
def test_copies_need_a_seed_and_known_cells(instances, seed):
    from measure.mismatch import seeded_copies
    with pytest.raises(MeasureError):
        seeded_copies(LIBRARY, instances, seed, keep=["KITCELL_R"])


def test_kit_cell_not_kept_is_copied_with_offsets():
    from measure.mismatch import seeded_copies
    # a kit cell that is not named in keep is copied, and its devices get offsets too
    text, _, drawn = seeded_copies(LIBRARY, {"xa": "pair"}, 1)
    assert "xa.Xk.MM0" in drawn


def test_child_neither_in_library_nor_kept_fails():
    from measure.mismatch import seeded_copies
    # a cell that the library does not define and keep does not name would be left without offsets
    with pytest.raises(MeasureError, match="KITCELL_R"):
        seeded_copies(LIBRARY.replace(".subckt KITCELL_R", ".subckt OTHER_R"), {"xa": "pair"}, 1)
