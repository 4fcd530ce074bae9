"""Logic testbench: result parsing, reset test, synthesis, the plant settings of its cases and the model's own start-up steps"""

import dataclasses
import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Put the project root first, because other tests add benches/, whose model.py would hide the model package
sys.path[:0] = [str(ROOT / "logic" / "tb"), str(ROOT)]

import cases  # noqa: E402
import harness  # noqa: E402
from model.plant import PlantParams, trim_setting  # noqa: E402

# load the bench by path, since benches/ also holds a module named model
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def result(case, checks=4, failures=1):
    return {"case": case, "checks": checks, "failures": failures, "failed": ["x"] * failures, "figures": {}}


def write_results(path, rows):
    path.write_text("".join(json.dumps(row) + "\n" for row in rows))


# reset test output

def test_parse_reset_reads_both_counts():
    assert bench.parse_reset("reset_test checks = 941\nreset_test failures = 3\n") == (941, 3)


@pytest.mark.parametrize("text", [
    "", "reset_test checks = 941\n", "reset_test failures = 0\n",
    "reset_test checks = 0\nreset_test failures = 0\n", "reset_test checks = many\nreset_test failures = 0\n",
])
def test_parse_reset_refuses_missing_or_garbled_output(text):
    with pytest.raises(bench.BenchError):
        bench.parse_reset(text)


# case results

def test_read_results_keeps_the_expected_order(tmp_path):
    path = tmp_path / "r.jsonl"
    write_results(path, [result("b", 5, 0), result("a", 4, 2)])
    assert [(r["case"], r["failures"]) for r in bench.read_results(path, ["a", "b"])] == [("a", 2), ("b", 0)]


@pytest.mark.parametrize("rows, expected", [
    ([result("a")], ["a", "b"]),
    ([result("a"), result("a")], ["a"]),
    ([result("a", checks=0, failures=0)], ["a"]),
    ([result("a", checks=2, failures=3)], ["a"]),
    ([{"case": "a", "checks": 2}], ["a"]),
])
def test_read_results_refuses_incomplete_results(tmp_path, rows, expected):
    path = tmp_path / "r.jsonl"
    write_results(path, rows)
    with pytest.raises(bench.BenchError):
        bench.read_results(path, expected)


def test_read_results_refuses_garbled_and_missing_files(tmp_path):
    path = tmp_path / "r.jsonl"
    path.write_text('{"case": "a", "checks": 2,\n')
    with pytest.raises(bench.BenchError):
        bench.read_results(path, ["a"])
    with pytest.raises(bench.BenchError):
        bench.read_results(tmp_path / "none.jsonl", ["a"])


# reset test in Icarus

def test_reset_test_passes_on_the_logic(tmp_path):
    checks, failures = bench.reset_test(tmp_path)
    assert checks > 500 and failures == 0


def test_reset_test_fails_on_a_flop_left_without_reset(tmp_path):
    logic = tmp_path / "logic"
    shutil.copytree(ROOT / "logic", logic, ignore=shutil.ignore_patterns("tb"))
    sequencer = logic / "sequencer.sv"
    text = sequencer.read_text()
    assert "            band       <= '0;\n" in text
    sequencer.write_text(text.replace("            band       <= '0;\n", "", 1))
    checks, failures = bench.reset_test(tmp_path, logic)
    assert failures > 0


# synthesis

def test_logic_synthesises_without_latches(tmp_path):
    script = f"read_slang {' '.join(str(f) for f in bench.sources())}; synth -top {bench.TOP}; stat"
    run = subprocess.run(["yosys", "-q", "-p", script, "-l", str(tmp_path / "yosys.log")],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    log = (tmp_path / "yosys.log").read_text()
    assert not re.search(r"\$_?(dlatch|DLATCH)", log, re.I)
    assert int(re.findall(r"^\s+(\d+) cells$", log, re.M)[-1]) > 500


# plants of the cases

def test_budget_bands_meet_the_gain_ratio_and_spacing():
    params = PlantParams.nominal()
    bands = cases.budget_bands(params)
    assert bands.frequency(7, params.vmid) == pytest.approx(4.0e9, rel=1e-9)
    assert bands.frequency(8, params.vmid) == pytest.approx(4.0e9 / 1.05, rel=1e-9)
    ratio = bands.gain(7, params.vlo) / bands.gain(7, params.vhi)
    assert ratio == pytest.approx(1.5, rel=1e-3)
    assert bands.gain(7, params.vmid) == pytest.approx(6.0 * 4.0e9, rel=1e-3)


def test_linear_bands_put_the_target_at_its_share():
    params = PlantParams.nominal()
    bands = cases.linear_bands(params, 7, 4.0e9 / 0.948, 1.12)
    assert bands.frequency(7, params.vlo) == pytest.approx(0.95 * 4.0e9 / 0.948, rel=2e-3)
    assert bands.frequency(8, params.vhi) == pytest.approx(1.05 * 4.0e9 / 0.948 / 1.12, rel=2e-3)
    assert bands.frequency(8, params.vhi) < 4.0e9 < bands.frequency(7, params.vlo)


@pytest.mark.parametrize("factor", [0.7, 1.4])
def test_scaled_gain_keeps_vmid_and_scales_the_slope(factor):
    params = PlantParams.nominal()
    scaled = cases.scaled_gain(params, factor)
    for band in (0, 7, 15):
        assert scaled.frequency(band, params.vmid) == pytest.approx(params.frequency(band, params.vmid), rel=1e-9)
        assert scaled.gain(band, 0.31) == pytest.approx(factor * params.gain(band, 0.31), rel=1e-6)


def test_short_vc_gives_n_less_1_3_edges():
    params = PlantParams.nominal()
    vc = cases.short_vc(params, 2, 16, 0.31)
    assert params.frequency(2, vc) / params.f_ref == pytest.approx(14.7, abs=1e-3)


class FakeLoop:
    def __init__(self, params, trim, band, vc, mode):
        self.params = params
        self.plant = type("Plant", (), {"vc": vc})()
        code, trim_range = trim_setting(trim)
        self.ctl = {"trim": code, "trim_range": trim_range, "band": band, "mode": mode}

    def controls(self):
        return self.ctl


def test_loop_gain_has_the_known_answer():
    params = dataclasses.replace(PlantParams.nominal(), icp_lsb_up=0.36e-6, icp_lsb_dn=0.36e-6, c1=1.5e-12, c2=0.1e-12)
    kvco = params.gain(2, 0.31)
    expected = 32 * 0.36e-6 * kvco / (16 * 1.6e-12 * 250e6 ** 2)
    assert cases.loop_gain(FakeLoop(params, 32, 2, 0.31, 1)) == pytest.approx(expected, rel=1e-9)
    assert cases.loop_gain(FakeLoop(params, 32, 2, 0.31, 0)) == pytest.approx(expected * 16 / 12, rel=1e-9)
    # range 1 doubles the unit, so code 80 there gives five times code 32 in range 0
    assert cases.loop_gain(FakeLoop(params, 160, 2, 0.31, 1)) == pytest.approx(5 * expected, rel=1e-9)


def test_tally_counts_checks_and_failures():
    tally = cases.Tally("x")
    tally.check(True, "a")
    tally.check(False, "b")
    assert tally.result()["checks"] == 2 and tally.result()["failures"] == 1 and tally.failed == ["b"]


class RecordedLoop:
    def __init__(self, rows):
        self.records = [{"ctl": {"force_up": force, "pd_en": pd_en, "trim": trim, "trim_range": 0}, "vc": vc}
                        for force, pd_en, trim, vc in rows]


def test_calibration_kicks_reads_each_open_loop_run_of_force_up():
    rows = [(0, 0, 12, 0.283), (1, 0, 20, 0.290), (0, 0, 20, 0.301), (0, 0, 20, 0.301),
            (1, 0, 43, 0.310), (1, 0, 43, 0.330), (0, 0, 43, 0.340), (0, 0, 43, 0.348),
            (1, 1, 45, 0.320), (0, 1, 45, 0.320)]
    kicks = cases.calibration_kicks(RecordedLoop(rows))
    assert [(code, cycles) for code, cycles, _, _ in kicks] == [(20, 1), (43, 2)]
    assert kicks[1][2:] == (0.301, 0.348)
    assert cases.calibration_kicks(RecordedLoop(rows[:1])) == []


@pytest.mark.parametrize("events, moment", [
    ([], 1000),
    ([(1000, 0, "state", 3)], 999),
    ([(1000, 0, "wrap", 1), (999, 1, "state", 8)], 998),
    ([(1000, 0, "jump", 8)], 999),
    ([(1000, 0, "fall", None), (1001, 1, "state", 2), (999, 2, "flags", (0, 0))], 1000),
])
def test_clock_moves_ahead_of_a_counter_transition_on_it(events, moment):
    assert harness.clock_moment(1000, events) == moment


def test_logic_and_python_steps_choose_the_same_kicks(tmp_path):
    result = bench.closed_loop(tmp_path, "calibration_mirror")
    assert result["checks"] >= 30 and result["failures"] == 0, result["failed"]


def test_ring_held_short_recovers_without_a_restart(tmp_path, monkeypatch):
    # A restart repeats the band search, the check and the calibration, well over 1 us, so a relock
    # under 0.5 us after the release came from force_up alone. The build goes in this test's own folder.
    monkeypatch.setattr(bench, "RUNNER", None)
    result = bench.closed_loop(tmp_path, "one_edge_short")
    assert result["failures"] == 0, result["failed"]
    for n in (16, 12):
        assert result["figures"][f"relock_us_n{n}_held"] < 0.5
        assert result["figures"][f"relock_us_n{n}_dropped"] < 0.5
