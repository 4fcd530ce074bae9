"""Raw file and log checks"""

import shutil
from pathlib import Path
import subprocess

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings
from measure.loop import power_mw
from measure.raw import check_log, check_span, read_raw

CASES = Path(__file__).parent / "cases"
NAMES = ["time", "v(ref_pd)", "v(vc)", "i(vdd)"]


def write_raw(path, names, table, binary=True, points=None, kinds=None):
    table = np.asarray(table, dtype=float)
    kinds = kinds or ["time" if name == "time" else "current" if name.startswith("i(")
                      else "voltage" for name in names]
    lines = ["Title: * raw test", "Date: Thu Jan  1 00:00:00  1970",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {len(table) if points is None else points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        head = "\n".join(lines + ["Binary:"]) + "\n"
        path.write_bytes(head.encode("ascii") + table.astype("<f8").tobytes())
        return
    body = []
    for index, row in enumerate(table):
        body.append(f" {index}\t{row[0]:.15e}")
        body += [f"\t{value:.15e}" for value in row[1:]]
        body.append("")
    path.write_text("\n".join(lines + ["Values:"] + body) + "\n")


def sample_table():
    time = np.array([0.0, 1e-12, 2.5e-12, 4e-12, 10e-12])
    return np.column_stack([time, [0.0, 0.1, 0.35, 0.6, 0.7],
                            [0.33, 0.331, 0.332, 0.333, 0.334], [-1e-3, -2e-3, -1.5e-3, -1e-3, -3e-3]])


# Read both formats

@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_reads_both_formats(tmp_path, binary):
    table = sample_table()
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "V(ref_pd)", "v(vc)", "i(vdd)"], table, binary=binary)
    waves = read_raw(path)
    assert list(waves) == NAMES
    for k, name in enumerate(NAMES):
        np.testing.assert_allclose(waves[name], table[:, k], rtol=1e-14, atol=0)


def test_ignores_following_plot(tmp_path):
    path = tmp_path / "two.raw"
    write_raw(path, NAMES, sample_table())
    second = tmp_path / "second.raw"
    write_raw(second, NAMES, sample_table()[:2] * 2)
    path.write_bytes(path.read_bytes() + second.read_bytes())
    np.testing.assert_array_equal(read_raw(path)["v(vc)"], sample_table()[:, 2])


# Reject bad input

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_truncated(tmp_path, binary):
    path = tmp_path / "cut.raw"
    write_raw(path, NAMES, sample_table(), binary=binary)
    data = path.read_bytes()
    path.write_bytes(data[:-40])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_point_count_too_small(tmp_path, binary):
    path = tmp_path / "long.raw"
    write_raw(path, NAMES, sample_table(), binary=binary, points=4)
    with pytest.raises(MeasureError):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 5", b"No. Points: five"),
    (b"No. Variables: 4", b"No. Variables: 3"),
    (b"Flags: real", b"Flags: complex"),
    (b"Plotname: Transient Analysis", b"garbage without a colon"),
    (b"Flags: real\n", b""),
    (b"\t2\tv(vc)\tvoltage", b"\t7\tv(vc)\tvoltage"),
    (b"Binary:", b"Bin4ry:"),
])
def test_garbled_header(tmp_path, old, new):
    path = tmp_path / "bad.raw"
    write_raw(path, NAMES, sample_table())
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_garbled_ascii_values(tmp_path):
    path = tmp_path / "bad.raw"
    write_raw(path, NAMES, sample_table(), binary=False)
    path.write_text(path.read_text().replace("3.300000000000000e-01", "0.33x", 1))
    with pytest.raises(MeasureError, match="numeric"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_nan(tmp_path, binary):
    table = sample_table()
    table[3, 2] = np.nan
    path = tmp_path / "nan.raw"
    write_raw(path, NAMES, table, binary=binary)
    with pytest.raises(MeasureError, match="NaN"):
        read_raw(path)


@pytest.mark.parametrize("row", [1, 4])
def test_time_not_increasing(tmp_path, row):
    table = sample_table()
    table[row, 0] = table[row - 1, 0]
    path = tmp_path / "time.raw"
    write_raw(path, NAMES, table)
    with pytest.raises(MeasureError, match="not increasing"):
        read_raw(path)


# Check logs and span

GOOD_LOG = """
Circuit: * rc check
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Initial Transient Solution
--------------------------
No. of Data Rows : 2032
binary raw file "rc.raw"
ngspice-45 done
"""


def test_good_log_passes():
    check_log(GOOD_LOG, 2e-9)


@pytest.mark.parametrize("line", [
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
    "Error: incomplete or empty netlist",
    "Error on line 3 or its substitute:",
    "tran simulation(s) aborted",
    "doAnalyses: iteration limit reached",
])
def test_bad_log_raises(line):
    for text in (GOOD_LOG + line + "\n", line + "\n" + GOOD_LOG):
        with pytest.raises(MeasureError):
            check_log(text, 2e-9)


@pytest.mark.parametrize("name", ["timestep_abort.log", "aborted.log"])
def test_aborted_log_cases(name):
    with pytest.raises(MeasureError, match="aborted|too small"):
        check_log((CASES / name).read_text(), 50e-9)


UIC_LOG = """
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Operating point simulation skipped by 'uic',
  now using transient initial conditions.

No. of Data Rows : 3012
"""


def test_log_of_run_from_initial_conditions_passes():
    check_log(UIC_LOG, 3e-9)
    with pytest.raises(MeasureError):
        check_log(UIC_LOG.replace("3012", "0"), 3e-9)
    with pytest.raises(MeasureError):
        check_log(UIC_LOG + "Error: The operating point could not be simulated successfully.\n", 3e-9)


def test_log_without_transient_raises():
    with pytest.raises(MeasureError):
        check_log("Circuit: * rc check\nngspice-45 done\n", 2e-9)
    with pytest.raises(MeasureError):
        check_log(GOOD_LOG.replace("2032", "0"), 2e-9)


def test_span():
    waves = {"time": np.linspace(0, 2e-9, 11)}
    check_span(waves, 2e-9)
    check_span({"time": waves["time"] * 0.9995}, 2e-9)
    with pytest.raises(MeasureError, match="stopped"):
        check_span({"time": waves["time"] * 0.998}, 2e-9)
    with pytest.raises(MeasureError):
        check_span({"v(a)": waves["time"]}, 2e-9)


# Run ngspice itself

RC_DECK = """* RC read-back
Vdd vdd 0 0.7
Vin in 0 PULSE(0 0.7 100p 1p 1p 1n 2n)
R1 in out 1k
C1 out 0 100f
R2 vdd 0 2k
.options method=trap reltol=1e-4
.tran 0.5p 1n
.control
set filetype=binary
run
write rc.raw v(in) v(out) i(vdd)
quit
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice command not found")
def test_ngspice_rc(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    print(log)
    check_log(log, 1e-9)
    waves = read_raw(tmp_path / "rc.raw")
    check_span(waves, 1e-9)
    assert set(waves) == {"time", "v(in)", "v(out)", "i(vdd)"}

    # Compare the RC rise with tau ln 2 after the step's middle
    t = waves["time"]
    half_in = crossings(t, waves["v(in)"], 0.35)[0]
    half_out = crossings(t, waves["v(out)"], 0.35)[0]
    assert half_out - half_in == pytest.approx(100e-12 * np.log(2), abs=0.5e-12)

    # Read the supply power of 0.7 V across 2k
    assert power_mw(t, waves["i(vdd)"], 0.7, 0.2e-9, 0.9e-9) == pytest.approx(0.245, rel=1e-3)
