"""Start-up steps of the model: kick sizing, trim and calibration around the plant"""

import dataclasses
import re
from pathlib import Path

import pytest

from model import sequence
from model.plant import Plant, PlantParams, trim_setting


def test_divide_flags_a_zero_divisor_and_a_wide_quotient():
    assert sequence.divide(1000, 7) == (142, False)
    assert sequence.divide(1000, 0) == (0, True)
    assert sequence.divide(1024 * 3, 3) == (0, True)
    assert sequence.divide(1023 * 3 + 2, 3) == (1023, False)


@pytest.mark.parametrize("codes, kick", [
    (5, (24, 1)), (24, (24, 1)), (127, (127, 1)), (128, (64, 2)), (129, (65, 2)), (254, (127, 2)),
    (255, (64, 4)), (508, (127, 4)), (509, (64, 8)), (1016, (127, 8)), (1023, (127, 8)),
])
def test_split_kick_takes_the_shortest_power_of_two(codes, kick):
    assert sequence.split_kick(codes) == kick


def test_split_kick_gives_the_longest_kick_on_overflow():
    assert sequence.split_kick(0, overflow=True) == (127, 8)


def test_lead_kick_is_three_eighths_of_the_deficit():
    # 150 wanted of a 400 deficit, 2000 x 150 / (16 x 200) rounded
    assert sequence.lead_kick(400, 200) == (94, 1)
    assert sequence.lead_kick(2000, 100) == (117, 8)
    assert sequence.lead_kick(40, 200) == (0, 0)
    assert sequence.lead_kick(-100, 200) == (0, 0)


def test_counted_kick_scales_with_the_lead_or_the_nominal_step():
    # 248 wanted; the first kick's 20 code-cycles made 100 edges
    assert sequence.counted_kick(1024, 900, 200, 20, 100) == (50, 1)
    assert sequence.counted_kick(1024, 900, 200, 40, 100) == (99, 1)
    assert sequence.counted_kick(1024, 900, 200, 80, 100) == (99, 2)
    # no lead: 2000 x 248 / (16 x 200)
    assert sequence.counted_kick(1024, 900, 200, 0, 0) == (78, 2)
    assert sequence.counted_kick(1024, 900, 200, 20, -3) == (78, 2)
    # a start above the target still gets 3 % of it, raised to the lowest code
    assert sequence.counted_kick(1024, 1100, 200, 20, 100) == (24, 1)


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


@pytest.mark.parametrize("units, setting", [
    (0, (0, 0)), (1, (1, 0)), (76, (76, 0)), (127, (127, 0)), (128, (64, 1)), (129, (65, 1)), (253, (127, 1)),
    (254, (127, 1)),
])
def test_trim_setting_doubles_the_unit_above_127(units, setting):
    assert trim_setting(units) == setting


@pytest.mark.parametrize("units", [255, 400, -1, True, 130.0, None])
def test_trim_setting_refuses_what_the_pump_cannot_give(units):
    assert trim_setting(units) is None


def test_weak_pump_calibrates_in_range_one():
    params = corner(0.4, 1.0, 1.0)
    plant = Plant(params, seed=3, ring_phase=0.4)
    outcome = sequence.StartUp(plant, 1).start()
    assert outcome.locked_at >= 0 and not outcome.cal_fail
    assert outcome.trim_range == 1 and outcome.trim == 2 * outcome.trim_code
    wanted = sequence.trim_from_count(outcome.cal_code, outcome.kick_cycles, 16, outcome.gain_count)
    assert 127 < wanted <= 254 and outcome.trim_code == (wanted + 1) // 2
    sequence.hold(plant, outcome.band, outcome.trim, 1, 40, 1 / params.f_ref)
    icp = outcome.trim * (params.icp_lsb_up + params.icp_lsb_dn) / 2
    gain = icp * params.gain(outcome.band, plant.vc) / (16 * (params.c1 + params.c2) * params.f_ref ** 2)
    assert gain == pytest.approx(sequence.LOOP_GAIN, rel=1 / outcome.trim + 0.04)


def test_trim_out_of_range_fails_and_leaves_the_loop_open():
    plant = Plant(corner(0.2, 1.0, 1.0), seed=3, ring_phase=0.4)
    closed = []
    step = plant.reference_cycle

    def watched(ctl):
        closed.append(ctl["pd_en"] or ctl["inj_en"])
        return step(ctl)

    plant.reference_cycle = watched
    outcome = sequence.StartUp(plant, 1).start()
    assert sequence.trim_from_count(outcome.cal_code, outcome.kick_cycles, 16, outcome.gain_count) > 254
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


def test_kick_sizing_is_the_sequencers():
    # the kick's scale and code range are the same numbers in the logic and in the Python steps
    text = (Path(__file__).resolve().parents[1] / "logic/sequencer.sv").read_text()
    found = {name: re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
             for name in ("CAL_SCALE_Q4", "CAL_CODE_MIN", "CAL_CODE_MAX")}
    low, high = sequence.CAL_CODE_RANGE
    assert found == {"CAL_SCALE_Q4": [str(sequence.CAL_SCALE_Q4)], "CAL_CODE_MIN": [str(low)], "CAL_CODE_MAX": [str(high)]}
    assert (low, high) == (24, 127) and sequence.CAL_SCALE_Q4 == 2000


def test_divide_takes_the_sequencers_cycles():
    # the divider gives a quotient bit a cycle after its start cycle, and the state moves a cycle after done
    text = (Path(__file__).resolve().parents[1] / "logic/sequencer.sv").read_text()
    found = re.findall(r"divider\s+#\(.*?\.QUOTIENT_BITS\((\d+)\)", text)
    assert found == [str(sequence.QUOTIENT_BITS)]
    assert sequence.DIVIDE_CYCLES == 12
    assert sequence.QUOTIENT_LIMIT == 1 << 10


def edges_at(plant, moments):
    """The plant made to give edges at the same moments in every cycle."""
    def cycle(ctl):
        return {"edges": list(moments)}

    plant.reference_cycle = cycle
    return plant


@pytest.mark.parametrize("skew, before_end, count", [
    (0.0, (3e-9, 5e-12), 64), (4e-12, (3e-9, 5e-12), 64), (10e-12, (3e-9, 5e-12), 63), (60e-12, (55e-12, 5e-12), 62),
])
def test_sample_skew_counts_a_late_edge_in_the_next_cycle(skew, before_end, count):
    # Two edges a 4 ns cycle, at these times before it ends. An edge within the skew of the end is
    # counted in the next cycle, so the window's first cycle loses it and the next window gains it.
    plant = Plant(corner(1.0, 1.0, 1.0), seed=3, ring_phase=0.4)
    period = 1.0 / plant.params.f_ref
    assert period == pytest.approx(4e-9)
    edges_at(plant, [period - moment for moment in before_end])
    start = sequence.StartUp(plant, 1, sample_skew_s=skew)
    assert start._count(0, sequence.VLO, sequence.CHECK_CYCLES) == count
    assert start._count(0, sequence.VLO, sequence.CHECK_CYCLES) == 64
