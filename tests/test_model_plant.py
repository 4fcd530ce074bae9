"""Per-cycle plant against known answers"""

import dataclasses
import json

import numpy as np
import pytest
from scipy.optimize import brentq

from model.plant import GRAY_12, GRAY_16, LoopFilter, Plant, PlantError, PlantParams

T_REF = 4e-9


def quiet():
    params = PlantParams.nominal()
    return dataclasses.replace(params, jitter_rms_s=0.0, icp_lsb_dn=params.icp_lsb_up)


def controls(**changes):
    ctl = dict(bias_en=1, preset_en=0, preset_sel=1, band=2, trim=32, trim_range=0, pd_en=1, inj_en=1, force_up=0, mode=1)
    ctl.update(changes)
    return ctl


def run(plant, ctl, cycles):
    for _ in range(cycles):
        out = plant.reference_cycle(ctl)
    return out


def test_gray_sequences_step_one_bit_and_end_at_1000():
    for sequence, n in ((GRAY_16, 16), (GRAY_12, 12)):
        assert len(set(sequence)) == n
        assert sequence[-1] == 0b1000
        for a, b in zip(sequence, sequence[1:] + sequence[:1]):
            assert bin(a ^ b).count("1") == 1


def test_filter_charge_and_kick():
    r, c1, c2 = 600.0, 1.5e-12, 0.1e-12
    loop = LoopFilter(r, c1, c2, 0.7)
    loop.hold(0.3)
    current, width = 50e-6, 40e-12
    area = loop.step(current, width) * width
    peak = loop.vc

    # the kick relaxes to the shared charge, and its area is Q R (C1 / (C1 + C2))^2
    for _ in range(200):
        area += loop.step(0.0, 10e-12) * 10e-12
    charge = current * width
    final = 0.3 + charge / (c1 + c2)
    assert loop.vc == pytest.approx(final, abs=1e-9)
    assert loop.v_int == pytest.approx(final, abs=1e-9)
    assert peak > final + 0.5 * charge / (c1 + c2)
    excess = area - 0.3 * (width + 2e-9) - charge / (c1 + c2) * (2e-9 + width / 2)
    assert excess == pytest.approx(charge * r * (c1 / (c1 + c2)) ** 2, rel=0.02)


def test_free_running_ring_follows_its_curve():
    params = quiet()
    plant = Plant(params, seed=1, ring_phase=0.0)
    out = run(plant, controls(preset_en=1, pd_en=0, inj_en=0), 3)
    spacing = np.diff(out["edges"])
    assert out["vc"] == pytest.approx(params.vmid)
    assert np.mean(spacing) == pytest.approx(1 / params.frequency(2, params.vmid), rel=1e-6)


def test_settles_at_the_detector_offset_in_both_modes():
    params = quiet()
    for mode, n, band in ((1, 16, 2), (0, 12, 5)):
        plant = Plant(params, seed=2, ring_phase=0.4)
        run(plant, controls(preset_en=1, pd_en=0, inj_en=0, band=band, mode=mode), 2)
        out = run(plant, controls(band=band, mode=mode), 300)
        assert len(out["edges"]) == n
        assert out["error_s"] == pytest.approx(params.detector_offset_s, abs=0.05e-12)
        assert not out["lk_early"] and not out["lk_late"]
        assert out["up_s"] == pytest.approx(params.reset_delay_s, abs=1e-15)


def test_stopped_ring_gets_up_alone():
    params = quiet()
    plant = Plant(params, seed=3, ring_phase=0.5)
    out = plant.reference_cycle(controls())

    # no DN makes no comparison, so neither flag is written
    assert out["edges"] == [] and out["error_s"] is None and not out["lk_late"] and not out["lk_early"]
    assert out["up_s"] == pytest.approx(T_REF / 2)
    assert out["vc"] == pytest.approx(32 * params.icp_lsb_up * T_REF / 2 / 1.6e-12, rel=1e-6)


def test_ring_one_edge_short_is_driven_up():
    # band 1 at vlo runs about 3.72 GHz, under 15 edges of 16 a cycle, and a low code keeps it there
    plant = Plant(quiet(), seed=4, ring_phase=0.1)
    run(plant, controls(band=1, preset_en=1, preset_sel=0, pd_en=0, inj_en=0), 2)
    rising = []
    for _ in range(3):
        before = plant.vc
        out = plant.reference_cycle(controls(band=1, trim=4))
        rising.append(out["vc"] > before)
        assert out["lk_late"]
    assert all(rising)


def test_fast_ring_stalls_and_gets_dn():
    # band 2 at vmid runs about 4.54 GHz against 4.0
    plant = Plant(quiet(), seed=5, ring_phase=0.0)
    run(plant, controls(preset_en=1, pd_en=0, inj_en=0), 2)
    run(plant, controls(preset_en=1), 2)
    before = plant.vc
    out = plant.reference_cycle(controls())
    assert len(out["edges"]) == 16 and out["edges"][0] == 0.0
    assert out["lk_early"] and not out["lk_late"]
    assert out["error_s"] < -100e-12
    assert out["vc"] < before


def test_bias_off_and_presets():
    params = quiet()
    plant = Plant(params, seed=6)
    out = plant.reference_cycle(controls(bias_en=0))
    assert out["vc"] == 0.0 and out["edges"] == []
    for select, level in ((0, params.vlo), (1, params.vmid), (2, params.vhi)):
        out = plant.reference_cycle(controls(preset_en=1, preset_sel=select))
        assert out["vc"] == pytest.approx(level)


def test_force_up_adds_its_own_current():
    params = quiet()
    assert params.icp_lsb_force != params.icp_lsb_up
    plant = Plant(params, seed=7)
    run(plant, controls(preset_en=1, pd_en=0, inj_en=0), 2)
    plant.reference_cycle(controls(pd_en=0, inj_en=0, force_up=1, trim=5))
    shared = (params.c1 * plant.filter.v_int + params.c2 * plant.vc) / (params.c1 + params.c2)
    assert shared - params.vmid == pytest.approx(5 * params.icp_lsb_force * T_REF / 1.6e-12, rel=1e-6)
    assert plant.vc - plant.filter.v_int == pytest.approx(5 * params.icp_lsb_force * params.r_zero * params.c1 / (params.c1 + params.c2), rel=1e-3)



def test_force_up_takes_its_own_current(tmp_path):
    # a force source at 0.6 or 1.5 of UP moves the charge by that share; DN and UP are untouched
    for share in (0.6, 1.5):
        params = dataclasses.replace(quiet(), icp_lsb_force=share * quiet().icp_lsb_up)
        plant = Plant(params, seed=7)
        run(plant, controls(preset_en=1, pd_en=0, inj_en=0), 2)
        plant.reference_cycle(controls(pd_en=0, inj_en=0, force_up=1, trim=5))
        shared = (params.c1 * plant.filter.v_int + params.c2 * plant.vc) / (params.c1 + params.c2)
        assert shared - params.vmid == pytest.approx(5 * share * params.icp_lsb_up * T_REF / 1.6e-12, rel=1e-6)

    # a file written before the force current was measured reads, and force_up then takes UP's
    path = tmp_path / "old.json"
    data = json.loads(json.dumps(dataclasses.asdict(quiet())))
    del data["icp_lsb_force"]
    path.write_text(json.dumps(data))
    assert PlantParams.from_json(path).icp_lsb_force is None
    measured = dataclasses.replace(quiet(), icp_lsb_force=0.3e-6)
    measured.to_json(path)
    assert PlantParams.from_json(path).icp_lsb_force == pytest.approx(0.3e-6)

    # a negative, text or infinite force current is refused
    for value in (-0.3e-6, "0.3u", float("inf")):
        path.write_text(json.dumps(dict(data, icp_lsb_force=value)))
        with pytest.raises(PlantError):
            PlantParams.from_json(path)

def test_random_jitter_per_reference_cycle():
    params = dataclasses.replace(PlantParams.nominal(), jitter_rms_s=2e-12)
    plant = Plant(params, seed=8)
    run(plant, controls(preset_en=1, pd_en=0, inj_en=0), 2)
    edges = []
    offset = 0.0
    for _ in range(1200):
        edges += [offset + e for e in plant.reference_cycle(controls(preset_en=1, pd_en=0, inj_en=0))["edges"]]
        offset += T_REF
    spans = np.array(edges[16:]) - np.array(edges[:-16])
    assert np.std(spans) == pytest.approx(2e-12, rel=0.15)


def test_json_round_trip_and_bad_files(tmp_path):
    params = PlantParams.nominal()
    path = tmp_path / "plant.json"
    params.to_json(path)
    again = PlantParams.from_json(path)
    assert again.frequency(7, 0.31) == pytest.approx(params.frequency(7, 0.31))
    assert again.injection_memory == 0.0
    dataclasses.replace(params, injection_memory=-0.37).to_json(path)
    assert PlantParams.from_json(path).injection_memory == -0.37

    data = json.loads(path.read_text())
    for name, value in (("c1", "1.5p"), ("band_coeffs", [[1.0]] * 15), ("r_zero", float("nan")), ("vlo", 0.5),
                        ("injection_memory", "0.1"), ("injection_memory", float("inf")), ("injection_memory", None)):
        broken = dict(data, **{name: value})
        path.write_text(json.dumps(broken))
        with pytest.raises(PlantError):
            PlantParams.from_json(path)
    for name in ("icp_lsb_dn", "band_coeffs"):
        path.write_text(json.dumps({k: v for k, v in data.items() if k != name}))
        with pytest.raises(PlantError, match="missing"):
            PlantParams.from_json(path)
    path.write_text("{ not json")
    with pytest.raises(PlantError):
        PlantParams.from_json(path)
    with pytest.raises(PlantError):
        PlantParams.from_json(tmp_path / "absent.json")


def test_bad_controls_fail():
    plant = Plant(quiet())
    with pytest.raises(PlantError, match="missing"):
        plant.reference_cycle({k: v for k, v in controls().items() if k != "trim"})
    with pytest.raises(PlantError, match="missing"):
        plant.reference_cycle({k: v for k, v in controls().items() if k != "trim_range"})
    for name, value in (("band", 16), ("trim", -1), ("trim", 128), ("trim_range", 2), ("mode", True), ("preset_sel", 3),
                        ("pd_en", 0.5)):
        with pytest.raises(PlantError):
            plant.reference_cycle(controls(**{name: value}))


def test_offset_for_zero_in_both_orders():
    # the plant with these currents must settle with its Nth edge at the measured zero
    for i_up, i_dn in ((66e-6, 57e-6), (57e-6, 66e-6)):
        lsb_up, lsb_dn = i_up / 32, i_dn / 32
        offset = PlantParams.offset_for_zero(-1e-12, 44e-12, i_up, i_dn)
        params = dataclasses.replace(quiet(), icp_lsb_up=lsb_up, icp_lsb_dn=lsb_dn, detector_offset_s=offset,
                                     reset_delay_s=44e-12)
        plant = Plant(params, seed=9)
        run(plant, controls(preset_en=1, pd_en=0, inj_en=0), 2)
        out = run(plant, controls(), 300)
        assert out["error_s"] == pytest.approx(-1e-12, abs=0.05e-12)
    with pytest.raises(PlantError):
        PlantParams.offset_for_zero(0.0, 44e-12, 0.0, 1e-6)


# Carry the injection's memory

def memory_plant(memory, previous_s):
    """A plant with its pump off, held at 4.0 GHz in band 2, started with the given previous error."""
    params = dataclasses.replace(quiet(), injection_memory=memory)
    vc = brentq(lambda v: params.frequency(2, v) - 16 / T_REF, 0.25, 0.40)
    plant = Plant(params, seed=1)
    plant.start_in_lock(2, vc, vc, 1, previous_s)
    return plant


@pytest.mark.parametrize("previous_ps", [6.0, -6.0, 12.0])
@pytest.mark.parametrize("memory", [0.2, -0.4])
def test_memory_moves_the_next_error(memory, previous_ps):
    print(f"memory {memory} after a previous error of {previous_ps} ps")
    errors = {}
    for value in (0.0, memory):
        plant = memory_plant(value, previous_ps * 1e-12)
        first = plant.reference_cycle(controls(trim=0))["error_s"]
        assert first == pytest.approx(previous_ps * 1e-12, abs=0.01e-12)
        errors[value] = plant.reference_cycle(controls(trim=0))["error_s"]
    assert errors[memory] - errors[0.0] == pytest.approx(memory * previous_ps * 1e-12, abs=0.01e-12)


def test_no_memory_without_injection():
    params = dataclasses.replace(quiet(), injection_memory=0.5)
    plant = Plant(params, seed=1)
    out = run(plant, controls(preset_en=1, pd_en=0, inj_en=0), 3)
    assert np.mean(np.diff(out["edges"])) == pytest.approx(1 / params.frequency(2, params.vmid), rel=1e-6)


# Write both flags at every comparison

def flag_plant(late_s, early_s):
    params = dataclasses.replace(quiet(), flag_late_s=late_s, flag_early_s=early_s)
    vc = brentq(lambda v: params.frequency(2, v) - 16 / T_REF, 0.25, 0.40)
    return Plant(params, seed=1), vc


def test_each_comparison_writes_both_flags():
    plant, vc = flag_plant(20e-12, 10e-12)
    expected = {40: (False, True), 5: (False, False), -15: (True, False), -5: (False, False), 15: (False, False),
                -25: (True, False), 0: (False, False)}
    for error_ps in (40, 5, -15, -5, 15, -25, 0):
        plant.start_in_lock(2, vc, vc, 1, error_ps * 1e-12)
        out = plant.reference_cycle(controls(trim=0))
        assert out["error_s"] == pytest.approx(error_ps * 1e-12, abs=1e-15)
        assert (out["lk_early"], out["lk_late"]) == expected[error_ps], f"{error_ps} ps"


def test_each_flag_takes_its_own_threshold():
    for late_s, early_s, late_high, early_high in ((10e-12, 20e-12, True, False), (20e-12, 10e-12, False, True)):
        plant, vc = flag_plant(late_s, early_s)
        plant.start_in_lock(2, vc, vc, 1, 15e-12)
        assert plant.reference_cycle(controls(trim=0))["lk_late"] is late_high
        plant.start_in_lock(2, vc, vc, 1, -15e-12)
        assert plant.reference_cycle(controls(trim=0))["lk_early"] is early_high


def test_flags_hold_without_a_comparison_and_clear_with_the_detector_off():
    plant, vc = flag_plant(20e-12, 20e-12)
    plant.start_in_lock(2, vc, vc, 1, 50e-12)
    assert plant.reference_cycle(controls(trim=0))["lk_late"]

    # a slow ring misses most comparisons, and every cycle without one keeps the flags it found
    previous, missed = (False, True), 0
    for _ in range(12):
        out = plant.reference_cycle(controls(band=15, preset_en=1, preset_sel=0))
        flags = (out["lk_early"], out["lk_late"])
        if out["error_s"] is None:
            missed += 1
            assert flags == previous
        previous = flags
    assert missed >= 6

    # the detector held off clears both
    out = plant.reference_cycle(controls(pd_en=0))
    assert not out["lk_late"] and not out["lk_early"]
