"""Start-up steps of the model: kick sizing, trim and calibration around the plant"""

import dataclasses
import re
from pathlib import Path

import pytest

from model import sequence
from model.plant import Plant, PlantParams


def test_divide_flags_a_zero_divisor_and_a_wide_quotient():
    assert sequence.divide(1000, 7) == (142, False)
    assert sequence.divide(1000, 0) == (0, True)
    assert sequence.divide(512 * 3, 3) == (0, True)
    assert sequence.divide(511 * 3 + 2, 3) == (511, False)


@pytest.mark.parametrize("codes, kick", [
    (5, (12, 1)), (12, (12, 1)), (63, (63, 1)), (64, (32, 2)), (65, (33, 2)), (126, (63, 2)),
    (127, (32, 4)), (252, (63, 4)), (253, (32, 8)), (504, (63, 8)), (511, (63, 8)),
])
def test_split_kick_takes_the_shortest_power_of_two(codes, kick):
    assert sequence.split_kick(codes) == kick


def test_split_kick_gives_the_longest_kick_on_overflow():
    assert sequence.split_kick(0, overflow=True) == (63, 8)


def test_lead_kick_is_three_eighths_of_the_deficit():
    # 150 wanted of a 400 deficit, 1000 x 150 / (16 x 200) rounded
    assert sequence.lead_kick(400, 200) == (47, 1)
    assert sequence.lead_kick(2000, 100) == (59, 8)
    assert sequence.lead_kick(40, 200) == (0, 0)
    assert sequence.lead_kick(-100, 200) == (0, 0)


def test_counted_kick_scales_with_the_lead_or_the_nominal_step():
    # 248 wanted; the lead's 20 code-cycles made 100 edges
    assert sequence.counted_kick(1024, 900, 200, 20, 100) == (50, 1)
    assert sequence.counted_kick(1024, 900, 200, 40, 100) == (50, 2)
    # no lead: 1000 x 248 / (16 x 200)
    assert sequence.counted_kick(1024, 900, 200, 0, 0) == (39, 2)
    assert sequence.counted_kick(1024, 900, 200, 20, -3) == (39, 2)
    # a start above the target still gets 3 % of it
    assert sequence.counted_kick(1024, 1100, 200, 20, 100) == (12, 1)


def test_trim_scales_exactly_with_the_kick_length():
    # 2646 x 40 x 2 x 16 / (256 x 300) = 44.1
    assert sequence.trim_from_count(40, 2, 16, 300) == 44
    assert sequence.trim_from_count(40, 1, 16, 300) == 22
    assert sequence.trim_from_count(40, 4, 16, 1200) == sequence.trim_from_count(40, 1, 16, 300)
    assert sequence.trim_from_count(40, 2, 12, 300) == 33


def corner(pump, resistor, capacitor):
    params = PlantParams.nominal()
    return dataclasses.replace(
        params, jitter_rms_s=0.0, icp_lsb_up=params.icp_lsb_up * pump, icp_lsb_dn=params.icp_lsb_dn * pump,
        icp_lsb_force=params.icp_lsb_force * pump,
        r_zero=params.r_zero * resistor, c1=params.c1 * capacitor, c2=params.c2 * capacitor)


@pytest.mark.parametrize("mode", [1, 0])
@pytest.mark.parametrize("pump, passives", [(1.0, 1.0), (0.8, 1.2), (1.2, 0.8)])
def test_counted_kick_straddles_the_lock_point(mode, pump, passives):
    params = corner(pump, passives, passives)
    plant = Plant(params, seed=3, ring_phase=0.4)
    outcome = sequence.StartUp(plant, mode).start()
    assert outcome.locked_at >= 0 and not outcome.cal_fail
    sequence.hold(plant, outcome.band, outcome.trim, mode, 40, 1 / params.f_ref)
    assert outcome.kick_from_v < plant.vc < outcome.kick_to_v
    n = 16 if mode else 12
    icp = outcome.trim * (params.icp_lsb_up + params.icp_lsb_dn) / 2
    gain = icp * params.gain(outcome.band, plant.vc) / (n * (params.c1 + params.c2) * params.f_ref ** 2)
    assert gain == pytest.approx(sequence.LOOP_GAIN, rel=0.5 / outcome.trim + 0.04)


def test_weak_pump_gets_a_longer_kick():
    weak = sequence.StartUp(Plant(corner(0.8, 1.2, 1.2), seed=3, ring_phase=0.4), 1).start()
    strong = sequence.StartUp(Plant(corner(1.2, 0.8, 0.8), seed=3, ring_phase=0.4), 1).start()
    assert weak.kick_cycles > strong.kick_cycles
    assert weak.trim > 1.8 * strong.trim


def test_trim_out_of_range_fails_and_leaves_the_loop_open():
    plant = Plant(corner(0.4, 1.0, 1.0), seed=3, ring_phase=0.4)
    closed = []
    step = plant.reference_cycle

    def watched(ctl):
        closed.append(ctl["pd_en"] or ctl["inj_en"])
        return step(ctl)

    plant.reference_cycle = watched
    outcome = sequence.StartUp(plant, 1).start()
    assert sequence.trim_from_count(outcome.cal_code, outcome.kick_cycles, 16, outcome.gain_count) > 63
    assert outcome.cal_fail and outcome.locked_at < 0
    assert outcome.trim == 0
    assert not any(closed)


def test_window_counts_its_first_cycles_and_settles_after():
    # cycle k of the run makes k edges, so the first 32 of 36 cycles hold 528 edges and the last 32 hold 656
    plant = Plant(corner(1.0, 1.0, 1.0), seed=3, ring_phase=0.4)
    start = sequence.StartUp(plant, 1)
    cycles = []

    def counted(ctl):
        cycles.append(ctl)
        return {"edges": [0.0] * len(cycles)}

    plant.reference_cycle = counted
    assert start._count(0, sequence.VLO, sequence.CHECK_CYCLES) == 528
    assert len(cycles) == sequence.CHECK_CYCLES + sequence.SETTLE_CYCLES
    assert all(ctl["preset_en"] and ctl["preset_sel"] == sequence.VLO for ctl in cycles)


def test_gain_target_is_the_sequencers():
    # the logic's parameter and the Python steps hold the same count target, 0.85 of 0.19 a cycle
    text = (Path(__file__).resolve().parents[1] / "logic/sequencer.sv").read_text()
    found = re.findall(r"parameter\s+int\s+GAIN_Q8\s*=\s*(\d+)", text)
    assert found == [str(sequence.GAIN_Q8)]
    assert sequence.GAIN_Q8 == round(0.19 * 0.85 * 64 * 256) == 2646
    assert sequence.TARGET_GAIN == pytest.approx(0.19 * 0.85, rel=1e-3)
