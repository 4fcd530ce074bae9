"""Tracking bench's figures and refusals"""

import importlib.util
import math
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

SPEC = importlib.util.spec_from_file_location("tracking_bench", ROOT / "benches" / "tracking.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


def patched(monkeypatch, cases):
    """Stand the block runs and the transfer cases in with known results, one list a call."""
    measured = types.SimpleNamespace(params=None, rings={"band": 3}, bench=types.SimpleNamespace(cpu=60.0))
    monkeypatch.setattr(BENCH, "corner_from_environment", lambda: None)
    monkeypatch.setattr(BENCH.model_bench, "measure", lambda corner, noise, memory: measured)
    calls = iter(cases)
    monkeypatch.setattr(BENCH.model_bench, "transfer_case", lambda *args: next(calls))


def case(bandwidth, peak, trim=72, cal_fail=False):
    return (bandwidth, peak, 0.0, types.SimpleNamespace(band=3, trim=trim, cal_fail=cal_fail))


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_worst_peaking_and_bandwidth_over_every_case(monkeypatch, capsys):
    cases = [[case(8.1e6, 0.0), case(7.9e6, 0.2)]] * 2 + [[case(8.4e6, 1.7), case(8.0e6, 0.0)]] + \
            [[case(6.5e6, 0.0), case(7.0e6, 0.0)]] + [[case(8.0e6, 0.0), case(8.0e6, 0.0)]] * 2
    patched(monkeypatch, cases)
    BENCH.main()
    found = figures(capsys.readouterr().out)
    assert float(found["peaking_db"]) == pytest.approx(1.7, abs=1e-3)
    assert float(found["bandwidth_mhz"]) == pytest.approx(6.5, abs=1e-3)


def test_largest_peaking_taken_whichever_case_holds_it(monkeypatch, capsys):
    cases = [[case(8.0e6, 2.4), case(8.0e6, 0.3)]] + [[case(8.0e6, 0.3), case(8.0e6, 0.0)]] * 5
    patched(monkeypatch, cases)
    BENCH.main()
    assert float(figures(capsys.readouterr().out)["peaking_db"]) == pytest.approx(2.4, abs=1e-3)


def test_unstable_loop_prints_no_finite_peaking(monkeypatch, capsys):
    cases = [[case(math.nan, math.inf), case(math.nan, math.inf)]] + [[case(8.0e6, 0.0), case(8.0e6, 0.0)]] * 5
    patched(monkeypatch, cases)
    BENCH.main()
    assert not math.isfinite(float(figures(capsys.readouterr().out)["peaking_db"]))


def test_failed_calibration_prints_no_figure(monkeypatch, capsys):
    cases = [[case(8.0e6, 0.0), case(8.0e6, 0.0)], [case(8.0e6, 0.0, trim=0, cal_fail=True)] * 2]
    patched(monkeypatch, cases)
    with pytest.raises(BENCH.MeasureError):
        BENCH.main()
    assert "peaking_db" not in capsys.readouterr().out
