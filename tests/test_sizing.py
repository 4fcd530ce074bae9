# Sizing table script checks

import csv
import importlib.util
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("make_tables", REPO / "sizing" / "make_tables.py")
make_tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_tables)
SizingError = make_tables.SizingError

PS = 1e-12


def ramp(time, start, stop, low, high):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


def read_table(name):
    lines = (REPO / "sizing" / "tables" / name).read_text().splitlines()
    assert lines[0] == make_tables.STAMP
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


# Crossings and delays

def test_crossing_on_ramp():
    time = np.linspace(0, 50 * PS, 51)
    value = ramp(time, 10 * PS, 30.5 * PS, 0.0, 0.7)
    rising = make_tables.crossing_times(time, value, 0.35, rising=True)
    assert rising == pytest.approx([20.25 * PS], abs=1e-16)
    assert make_tables.crossing_times(time, value, 0.35, rising=False).size == 0


def test_edge_delays_keep_rise_and_fall_apart():
    # Input and output ramps differ in length, so a wrong threshold shifts the result.
    vdd = 0.7
    time = np.linspace(0, 200 * PS, 4001)
    vin = ramp(time, 20 * PS, 30 * PS, vdd, 0) + ramp(time, 100 * PS, 110 * PS, 0, vdd)
    vout = ramp(time, 26 * PS, 30 * PS, 0, vdd) + ramp(time, 110 * PS, 114 * PS, 0, -vdd)
    rise, fall = make_tables.edge_delays(time, vin, vout, vdd)
    assert rise == pytest.approx(3 * PS, abs=1e-15)
    assert fall == pytest.approx(7 * PS, abs=1e-15)


def test_edge_delays_reject_a_glitch():
    vdd = 0.7
    time = np.linspace(0, 200 * PS, 4001)
    vin = ramp(time, 20 * PS, 30 * PS, vdd, 0) + ramp(time, 100 * PS, 110 * PS, 0, vdd)
    vout = (ramp(time, 26 * PS, 30 * PS, 0, vdd) + ramp(time, 60 * PS, 62 * PS, 0, -vdd)
            + ramp(time, 64 * PS, 66 * PS, 0, vdd) + ramp(time, 110 * PS, 114 * PS, 0, -vdd))
    with pytest.raises(SizingError):
        make_tables.edge_delays(time, vin, vout, vdd)


def test_edge_delays_reject_a_missing_edge():
    time = np.linspace(0, 200 * PS, 401)
    vin = ramp(time, 20 * PS, 30 * PS, 0.7, 0)
    vout = ramp(time, 26 * PS, 30 * PS, 0, 0.7)
    with pytest.raises(SizingError):
        make_tables.edge_delays(time, vin, vout, 0.7)


# gm/ID derivation

def test_log_slope_of_exponential():
    slope = 1 / (1.2 * 0.02585)
    vgs = np.concatenate([np.linspace(0, 0.2, 21), np.linspace(0.205, 0.3, 7)])
    current = 1e-12 * np.exp(slope * vgs)
    assert make_tables.log_slope(vgs, current) == pytest.approx(np.full(vgs.size, slope), rel=1e-9)


def test_gmid_rows_on_exponential():
    slope = 30.0
    vgs = np.round(np.arange(-0.02, 0.125, 0.005), 3)
    current = 1e-9 * np.exp(slope * vgs)
    rows = make_tables.gmid_rows(vgs, 0.99 * current, current, 1.01 * current, 0.02, [0.0, 0.05, 0.1])
    assert [row[0] for row in rows] == [0.0, 0.05, 0.1]
    for value, current_a, gm, gds, gm_id in rows:
        assert current_a == pytest.approx(1e-9 * np.exp(slope * value), rel=1e-12)
        assert gm_id == pytest.approx(slope, rel=1e-9)
        assert gm == pytest.approx(slope * current_a, rel=1e-9)
        assert gds == pytest.approx(current_a, rel=1e-9)


def test_gmid_rows_need_every_table_point():
    vgs = np.arange(0, 0.1, 0.01)
    current = np.exp(vgs)
    with pytest.raises(SizingError):
        make_tables.gmid_rows(vgs, current, current, current, 0.02, [0.0, 0.2])


@pytest.mark.parametrize("current", [
    [1e-9, 0.0, 3e-9],
    [1e-9, -2e-9, 3e-9],
    [1e-9, float("nan"), 3e-9],
])
def test_log_slope_rejects_bad_current(current):
    with pytest.raises(SizingError):
        make_tables.log_slope([0.0, 0.01, 0.02], current)


# ngspice output parsing

def test_read_wrdata(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep i(vd)\n 0.0 -1.0e-9\n 0.01 -2.0e-9\n")
    data = make_tables.read_wrdata(path, ["v-sweep", "i(vd)"])
    assert list(data["i(vd)"]) == [-1.0e-9, -2.0e-9]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep i(vd)\n",
    " v-sweep i(vd)\n 0.0 -1.0e-9\n 0.01 nan\n",
    " v-sweep i(vd)\n 0.0 -1.0e-9\n 0.01 -2.0e-9x\n",
    " v-sweep i(vd)\n 0.0 -1.0e-9\n 0.01\n",
    " v-sweep i(vg)\n 0.0 -1.0e-9\n",
])
def test_read_wrdata_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(SizingError):
        make_tables.read_wrdata(path, ["v-sweep", "i(vd)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(SizingError):
        make_tables.read_wrdata(tmp_path / "absent.txt", ["time"])


def test_tagged_rows():
    text = "noise\ncgg_row 0.0 2.25601E-17\ncgg_row 0.01 2.3E-17\n"
    rows = make_tables.tagged_rows(text, "cgg_row", 2)
    assert rows[1, 1] == pytest.approx(2.3e-17)


@pytest.mark.parametrize("text", [
    "cgg_row 0.0 2.25601E-17\n",
    "cgg_row 0.0 2.25601E-17\ncgg_row 0.01 oops\n",
    "cgg_row 0.0 2.25601E-17\ncgg_row 0.01\n",
])
def test_tagged_rows_reject_bad_lines(text):
    with pytest.raises(SizingError):
        make_tables.tagged_rows(text, "cgg_row", 2)


def test_check_log():
    good = f"No. of Data Rows : 447\nNo. of Data Rows : 1\n{make_tables.DONE}\n"
    make_tables.check_log(good, 2)
    with pytest.raises(SizingError):
        make_tables.check_log(good, 3)
    with pytest.raises(SizingError):
        make_tables.check_log("No. of Data Rows : 1\n", 1)
    with pytest.raises(SizingError):
        make_tables.check_log("Error: Transient op failed, timestep too small\n" + good, 2)


def test_csv_starts_with_stamp(tmp_path):
    path = tmp_path / "table.csv"
    make_tables.write_csv(path, "note", ["a", "b"], [(1, 2)])
    assert path.read_text().splitlines() == [make_tables.STAMP, "# note", "a,b", "1,2"]


# Generated tables

@pytest.mark.parametrize("device", make_tables.DEVICES)
@pytest.mark.parametrize("suffix", ["", "_vds0p1"])
def test_gmid_table_is_complete(device, suffix):
    rows = read_table(f"gmid_{device}{suffix}.csv")
    assert [float(row["vgs"]) for row in rows] == pytest.approx(make_tables.VGS_TABLE)
    current = np.array([float(row["id_a"]) for row in rows])
    assert np.all(current > 0) and np.all(np.diff(current) > 0)
    assert all(float(row["cgg_f"]) > 0 and float(row["gds_s"]) > 0 for row in rows)
    assert float(rows[-1]["id_per_fin_ua"]) == pytest.approx(current[-1] * 1e6, rel=1e-3)


def test_delay_table_is_complete():
    rows = read_table("inverter_delay.csv")
    keys = {(row["corner"], row["flavour"], int(row["fins"]), int(row["fanout"]), row["vdd"]) for row in rows}
    expected = {(corner, flavour, fins, fanout, f"{vdd:.3f}")
                for corner, _, _, _, supplies in make_tables.CORNERS for vdd in supplies
                for flavour in make_tables.FLAVOURS for fins in make_tables.FINS
                for fanout in make_tables.FANOUTS}
    assert keys == expected and len(rows) == len(expected)
    for row in rows:
        rise, fall, mean = (float(row[name]) for name in ("tpd_rise_ps", "tpd_fall_ps", "tpd_ps"))
        assert 0 < rise < 50 and 0 < fall < 50
        assert mean == pytest.approx((rise + fall) / 2, abs=2e-3)


# Checked runs and the kit's root

def fake_ngspice(log_text, table=None):
    def run(command, cwd, stdout, **options):
        stdout.write(log_text)
        if table is not None:
            (Path(cwd) / "sweep.txt").write_text(table)
        return None
    return run


SWEEP_DECK = "* sweep\nvin in 0 0\nr1 in 0 1k\n.control\ndc vin 0 0.7 0.35\nwrdata sweep.txt v(in)\n.endc\n.end\n"
SWEEP_TABLE = " v-sweep v(in)\n 0 0\n 0.35 0.35\n 0.7 0.7\n"
SWEEP_LOG = f"No. of Data Rows : 3\n{make_tables.DONE}\n"


def test_run_deck_passes_a_whole_sweep(tmp_path, monkeypatch):
    monkeypatch.setattr(make_tables.subprocess, "run", fake_ngspice(SWEEP_LOG, SWEEP_TABLE))
    assert make_tables.run_deck(tmp_path, "sweep", SWEEP_DECK, 1) == SWEEP_LOG


@pytest.mark.parametrize("log, table, message", [
    ("dc simulation(s) aborted\n" + SWEEP_LOG, SWEEP_TABLE, "aborted"),
    ("doAnalyses: iteration limit reached\n" + SWEEP_LOG, SWEEP_TABLE, "iteration limit"),
    (SWEEP_LOG, " v-sweep v(in)\n 0 0\n 0.35 0.35\n", "2 rows"),
    (SWEEP_LOG, " v-sweep v(in)\n 0 0\n 0.1 0.1\n 0.35 0.35\n", "ends at 0.35"),
    (SWEEP_LOG, None, "no such table"),
])
def test_run_deck_refuses_a_failed_run(tmp_path, monkeypatch, log, table, message):
    monkeypatch.setattr(make_tables.subprocess, "run", fake_ngspice(log, table))
    with pytest.raises(SizingError, match=message):
        make_tables.run_deck(tmp_path, "sweep", SWEEP_DECK, 1)


def test_aborted_case_log_fails(tmp_path, monkeypatch):
    log = (REPO / "tests/cases/aborted.log").read_text() + make_tables.DONE + "\n"
    monkeypatch.setattr(make_tables.subprocess, "run", fake_ngspice(log, SWEEP_TABLE))
    with pytest.raises(SizingError, match="aborted"):
        make_tables.run_deck(tmp_path, "sweep", SWEEP_DECK, 1)


def test_no_pdk_root(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        make_tables.kit_models()
    monkeypatch.setattr(make_tables.sys, "argv", ["make_tables.py", "--scratch", str(tmp_path)])
    assert make_tables.main() == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert make_tables.kit_models() == tmp_path / "asap7" / "models"
