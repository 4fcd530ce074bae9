"""Logic cases around a plant: the nominal plant's filter, crossed setups, cold-start failures and the case runner"""

import dataclasses
import importlib.util
import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Put the project root first, because other tests add benches/, whose model.py would hide the model package
sys.path[:0] = [str(ROOT / "logic" / "tb"), str(ROOT)]
sys.path.append(str(ROOT / "benches"))

import cases  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import plant  # noqa: E402
from model.plant import PlantParams  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load("logic_bench_plant", ROOT / "benches" / "logic.py")
model_bench = load("model_bench_cases", ROOT / "benches" / "model.py")

UNITS = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15}


def netlist_value(text, name):
    """A filter element's value from its own line, read here without the bench's reader."""
    match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpf]?)\*[rc]scale\}}", text, re.M | re.I)
    assert match, f"no {name} in the filter netlist"
    return float(match.group(1)) * UNITS[match.group(2).lower()]


# nominal plant against the filter netlist

def test_nominal_filter_is_the_netlist_design_values():
    text = (ROOT / "circuits" / "filter.sp").read_text()
    params = PlantParams.nominal()
    assert params.r_zero == pytest.approx(netlist_value(text, "Rzero"), rel=1e-9)
    assert params.c1 == pytest.approx(netlist_value(text, "Cint"), rel=1e-9)
    assert params.c2 == pytest.approx(netlist_value(text, "Cripple"), rel=1e-9)


def test_nominal_follows_a_changed_netlist(tmp_path, monkeypatch):
    text = (ROOT / "circuits" / "filter.sp").read_text()
    changed = tmp_path / "filter.sp"
    changed.write_text(re.sub(r"(?m)^(Rzero\s+vc\s+fz\s+)\{1\.2k\*rscale\}", r"\g<1>{2.4k*rscale}", text))
    monkeypatch.setattr(plant, "FILTER_NETLIST", changed)
    assert PlantParams.nominal().r_zero == pytest.approx(2 * netlist_value(text, "Rzero"), rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"(?m)^Cint .*\n", "", text),
    lambda text: text.replace("{1.2k*rscale}", "1.2k"),
    lambda text: re.sub(r"(?m)^Cripple vc vss", "Cripple vc fz", text),
])
def test_nominal_refuses_a_garbled_netlist(tmp_path, monkeypatch, edit):
    garbled = tmp_path / "filter.sp"
    garbled.write_text(edit((ROOT / "circuits" / "filter.sp").read_text()))
    monkeypatch.setattr(plant, "FILTER_NETLIST", garbled)
    with pytest.raises(MeasureError):
        PlantParams.nominal()


def test_nominal_refuses_a_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(plant, "FILTER_NETLIST", tmp_path / "none.sp")
    with pytest.raises(OSError):
        PlantParams.nominal()


# crossed setups

def corner_plant():
    design = PlantParams.nominal()
    return design, dataclasses.replace(design, r_zero=design.r_zero * 1.2, c1=design.c1 * 1.2, c2=design.c2 * 1.2)


def test_design_passives_replace_the_corner_spread():
    design, corner = corner_plant()
    crossed = cases.design_passives(corner, design, 0.8, 1.2, 0.8)
    assert crossed.r_zero == pytest.approx(1.2 * design.r_zero, rel=1e-12)
    assert crossed.c1 == pytest.approx(0.8 * design.c1, rel=1e-12)
    assert crossed.c2 == pytest.approx(0.8 * design.c2, rel=1e-12)
    assert crossed.icp_lsb_up == pytest.approx(0.8 * corner.icp_lsb_up, rel=1e-12)
    assert crossed.icp_lsb_dn == pytest.approx(0.8 * corner.icp_lsb_dn, rel=1e-12)
    assert cases.design_passives(corner, design, 1.0, 0.8, 1.2).r_zero == pytest.approx(0.8 * design.r_zero, rel=1e-12)


@pytest.mark.parametrize("scale", [cases.design_passives, cases.scaled_passives])
def test_pump_factor_scales_force_up_with_up_and_dn(scale):
    design, corner = corner_plant()
    measured = dataclasses.replace(corner, icp_lsb_force=0.3e-6)
    arguments = (design,) if scale is cases.design_passives else ()
    for pump in (0.8, 1.2):
        crossed = scale(measured, *arguments, pump, 1.0, 1.0)
        assert crossed.icp_lsb_force == pytest.approx(pump * 0.3e-6, rel=1e-12)
        assert crossed.icp_lsb_up == pytest.approx(pump * corner.icp_lsb_up, rel=1e-12)
    unmeasured = dataclasses.replace(corner, icp_lsb_force=None)
    assert scale(unmeasured, *arguments, 1.2, 1.0, 1.0).icp_lsb_force is None


def linear_plant(slope=24e9, offset=-4.0e9):
    params = PlantParams.nominal()
    return dataclasses.replace(params, band_coeffs=[[slope, offset]] * 16, icp_lsb_up=0.36e-6, icp_lsb_dn=0.36e-6,
                               c1=1.5e-12, c2=0.1e-12, table_vc=[], table_hz=[])


def test_needed_trim_has_the_known_answer():
    params = linear_plant()
    expected = cases.TARGET_GAIN * 16 * 1.6e-12 * 250e6 ** 2 / (0.36e-6 * 24e9)
    assert cases.lock_point(params, 3, 1) == pytest.approx((4.0e9 + 4.0e9) / 24e9, rel=1e-9)
    assert cases.needed_trim(params, 3, 1) == pytest.approx(expected, rel=1e-6)
    assert cases.needed_trim(params, 3, 0) == pytest.approx(expected * 12 / 16, rel=1e-6)
    assert cases.needed_trim(linear_plant(slope=12e9, offset=0.0), 3, 1) == pytest.approx(2 * expected, rel=1e-6)


def test_needed_trim_is_nan_without_a_lock_point():
    assert cases.lock_point(linear_plant(offset=2.0e9), 3, 1) is None
    assert math.isnan(cases.needed_trim(linear_plant(offset=2.0e9), 3, 1))


# cold-start results

def cold_start_result(failures=0, worst=(1.6e-6, 1.5e-6)):
    failed = [f"run {k} failed" for k in range(failures)]
    return {"case": "cold_start", "checks": 400, "failures": failures, "failed": failed,
            "figures": {"locked_runs_n16": 50, "locked_runs_n12": 50},
            "worst_lock_s": {"1": worst[0], "0": worst[1]}}


@pytest.mark.parametrize("worst, expected", [((1.6e-6, 1.5e-6), 1.6), ((1.5e-6, 1.6e-6), 1.6)])
def test_cold_start_lock_time_is_the_worst_mode(worst, expected):
    assert logic_bench.cold_start_lock_us(cold_start_result(worst=worst)) == pytest.approx(expected, rel=1e-9)


def test_cold_start_with_a_failed_check_gives_no_lock_time():
    assert logic_bench.cold_start_lock_us(cold_start_result(failures=1)) is None
    assert logic_bench.cold_start_lock_us(cold_start_result(worst=(1.6e-6, None))) is None


def test_cold_start_only_prints_no_lock_time_after_a_failed_check(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "closed_loop", lambda folder, case, params=None: cold_start_result(failures=2))
    assert logic_bench.cold_start_only("plant.json") != 0
    assert "lock_time_us" not in capsys.readouterr().out
    monkeypatch.setattr(logic_bench, "closed_loop", lambda folder, case, params=None: cold_start_result())
    assert logic_bench.cold_start_only("plant.json") == 0
    assert "lock_time_us = 1.6000" in capsys.readouterr().out


def test_full_bench_prints_no_lock_time_after_a_failed_cold_start(tmp_path, monkeypatch, capsys):
    def closed_loop(folder, case, params=None):
        if case == "cold_start":
            return cold_start_result(failures=1)
        return {"case": case, "checks": 3, "failures": 0, "failed": [], "figures": {}}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "reset_test", lambda folder: (600, 0))
    monkeypatch.setattr(logic_bench, "closed_loop", closed_loop)
    assert logic_bench.full() == 0
    out = capsys.readouterr().out
    assert "lock_time_us" not in out
    assert re.search(r"^failures = 1$", out, re.M) and re.search(r"^cases = 11$", out, re.M)


def test_plant_cases_sum_every_case_and_keep_the_lock_time_only_when_clean(tmp_path, monkeypatch, capsys):
    def closed_loop(folder, case, params=None, failing=0):
        if case == "cold_start":
            return cold_start_result(failures=failing)
        return {"case": case, "checks": 5, "failures": 2 if case == "crossed_corners" else 0,
                "failed": ["x", "y"] if case == "crossed_corners" else [], "figures": {}}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "closed_loop", closed_loop)
    assert logic_bench.plant_cases("plant.json") == 0
    out = capsys.readouterr().out
    assert re.search(r"^logic_case_failures = 2$", out, re.M) and re.search(r"^lock_time_us = 1\.6000$", out, re.M)
    assert re.search(r"^logic_cases = 11$", out, re.M)

    monkeypatch.setattr(logic_bench, "closed_loop", lambda folder, case, params=None: closed_loop(folder, case, failing=3))
    assert logic_bench.plant_cases("plant.json") == 0
    out = capsys.readouterr().out
    assert re.search(r"^logic_case_failures = 5$", out, re.M) and "lock_time_us" not in out


def test_plant_cases_are_every_test_of_the_closed_loop_testbench():
    text = (ROOT / "logic" / "tb" / "closed_loop.py").read_text()
    tests = re.findall(r"@cocotb\.test\(\)\s+async def (\w+)", text)
    assert len(tests) >= 10 and sorted(tests) == sorted(logic_bench.PLANT_CASES)


# case runner

class FakeRunner:
    def __init__(self, rows):
        self.rows = rows

    def test(self, test_dir, testcase, extra_env, **options):
        path = Path(extra_env["LOGIC_RESULTS"])
        if self.rows is not None:
            path.write_text("".join(json.dumps(row) + "\n" for row in self.rows))


def test_case_runner_returns_the_case_result(tmp_path, monkeypatch):
    row = {"case": "relock_12_to_16", "checks": 9, "failures": 1, "failed": ["x"], "figures": {}}
    monkeypatch.setattr(logic_bench, "RUNNER", FakeRunner([row]))
    assert logic_bench.closed_loop(tmp_path, "relock_12_to_16")["failures"] == 1


@pytest.mark.parametrize("rows", [None, [], [{"case": "cold_start", "checks": 9, "failures": 0, "failed": [], "figures": {}}]])
def test_case_runner_raises_on_a_case_with_no_result(tmp_path, monkeypatch, rows):
    monkeypatch.setattr(logic_bench, "RUNNER", FakeRunner(rows))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.closed_loop(tmp_path, "relock_12_to_16")


# the model bench's reading of the logic cases

def script(tmp_path, text, code=0):
    path = tmp_path / "cases.py"
    path.write_text(f"import sys\nprint({text!r}, end='')\nsys.exit({code})\n")
    return path


@pytest.mark.parametrize("text, expected", [
    ("lock_time_us = 1.6080\nlogic_case_failures = 0\n", (1.608, 0)),
    ("case crossed_corners\nlogic_case_failures = 7\n", (None, 7)),
    # the failure count comes last, so output without it stopped early and gives neither figure
    ("lock_time_us = 1.6080\n", (None, None)),
])
def test_model_bench_reads_the_logic_figures(tmp_path, text, expected):
    assert model_bench.logic_cases(PlantParams.nominal(), tmp_path, script(tmp_path, text)) == expected
    assert (tmp_path / "plant.json").exists()


@pytest.mark.parametrize("text, code", [
    ("lock_time_us = 1.6\nlogic_case_failures = 0\n", 2),
    ("logic_case_failures = 0\nlogic_case_failures = 1\n", 0),
    ("lock_time_us = 1.6\nlogic_case_failures = many\n", 0),
])
def test_model_bench_takes_no_figure_from_a_failed_or_garbled_run(tmp_path, text, code):
    assert model_bench.logic_cases(PlantParams.nominal(), tmp_path, script(tmp_path, text, code)) == (None, None)


def test_model_bench_takes_no_figure_without_the_script(tmp_path):
    assert model_bench.logic_cases(PlantParams.nominal(), tmp_path, tmp_path / "none.py") == (None, None)


# case plants built on a measured plant, whose tabled curves take the place of its polynomials

def tabled_plant():
    params = PlantParams.nominal()
    volts = [0.283, 0.332, 0.381]
    table = [[1.1 * params.frequency(band, v) for v in volts] for band in range(16)]
    return dataclasses.replace(params, table_vc=volts, table_hz=table, vc_lo_valid=volts[0], vc_hi_valid=volts[-1])


def test_tabled_plant_differs_from_its_polynomials():
    params = tabled_plant()
    assert params.frequency(7, 0.332) == pytest.approx(1.1 * PlantParams.nominal().frequency(7, 0.332), rel=1e-9)


def test_synthetic_bands_replace_a_tabled_ring():
    params = tabled_plant()
    bands = cases.linear_bands(params, 7, 4.0e9 / 0.948, 1.12)
    assert bands.frequency(7, params.vmid) == pytest.approx(4.0e9 / 0.948, rel=1e-9)
    assert bands.frequency(7, 0.44) == pytest.approx(4.0e9 / 0.948 * (1 + 0.05 * (0.44 - params.vmid) / (params.vhi - params.vmid)),
                                                     rel=1e-9)
    budget = cases.budget_bands(params)
    assert budget.frequency(7, params.vmid) == pytest.approx(4.0e9, rel=1e-9)
    assert budget.gain(7, params.vlo) / budget.gain(7, params.vhi) == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("scale", [0.3, 0.22])
def test_scaled_bands_slow_a_tabled_ring(scale):
    params = tabled_plant()
    slow = cases.scaled_bands(params, scale)
    for band, vc in ((0, 0.30), (7, 0.35), (15, 0.38)):
        assert slow.frequency(band, vc) == pytest.approx(scale * params.frequency(band, vc), rel=1e-9)


@pytest.mark.parametrize("factor", [0.7, 1.4])
def test_scaled_gain_scales_a_tabled_ring(factor):
    params = tabled_plant()
    scaled = cases.scaled_gain(params, factor)
    for band in (0, 7, 15):
        assert scaled.frequency(band, params.vmid) == pytest.approx(params.frequency(band, params.vmid), rel=1e-9)
        assert scaled.gain(band, 0.31) == pytest.approx(factor * params.gain(band, 0.31), rel=1e-6)
