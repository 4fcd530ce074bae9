"""Checked ngspice runs"""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from measure import MeasureError  # noqa: E402
from measure.raw import (Sweep, check_aborts, check_run, check_sweep, control_outputs,  # noqa: E402
                         dot_analyses, parse_analysis, read_table)
import runner  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench_run", ROOT / "benches" / "model.py")
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

CASES = Path(__file__).parent / "cases"
SWEEPS = CASES / "sweeps"
DECK = (SWEEPS / "sweeps.sp").read_text()
GOOD_LOG = (SWEEPS / "sweeps.log").read_text()
TABLES = ["op.txt", "dc.txt", "ac.txt", "noise.txt", "tran.txt"]
ABORTED = ["aborted.log", "timestep_abort.log", "op_aborted.log", "dc_aborted.log", "ac_aborted.log",
           "noise_aborted.log", "iteration_limit.log"]


def good_outputs(folder):
    for name in TABLES:
        shutil.copy(SWEEPS / name, folder / name)
    sweeps, reports = control_outputs(DECK)
    return {folder / name: sweeps[name] for name in TABLES}, reports


# Read analysis lines

@pytest.mark.parametrize("line, kind, start, end, rows", [
    ("op", "op", None, None, 1),
    ("dc vin 0 0.7 0.01", "dc", 0.0, 0.7, 71),
    ("dc vin 0 1 0.3", "dc", 0.0, 0.9, 4),
    ("dc vin 0.5 -0.5 -0.25", "dc", 0.5, -0.5, 5),
    ("dc vstage 0 0.6650 0.0001", "dc", 0.0, 0.665, 6651),
    ("dc vg -0.02 0.72 0.005 vd 0.34 0.36 0.01", "dc", -0.02, 0.72, 447),
    ("ac dec 10 1e6 1e12", "ac", 1e6, 1e12, 61),
    ("ac dec 7 1e6 3e9", "ac", 1e6, 3e9, 25),
    ("ac dec 10 1e6 5e9", "ac", 1e6, 5e9, 37),
    ("ac oct 3 1e6 5e7", "ac", 1e6, 1e6 * 2 ** (16 / 3), 17),
    ("ac lin 5 1meg 2meg", "ac", 1e6, 2e6, 5),
    ("noise v(isense) vnin dec 10 1e4 1e10", "noise", 1e4, 1e10, 61),
    (".tran 1p 300.0000n 0 50p uic", "tran", 0.0, 300e-9, None),
    ("tran 0.5p 2.6n 1n", "tran", 1e-9, 2.6e-9, None),
])
def test_analysis_lines(line, kind, start, end, rows):
    plot = parse_analysis(line)[0]
    assert plot.kind == kind and plot.rows == rows
    if start is None:
        assert plot.start is None and plot.end is None
    else:
        assert plot.start == pytest.approx(start, rel=1e-9, abs=1e-15)
        assert plot.end == pytest.approx(end, rel=1e-9)


def test_noise_makes_spectrum_then_total():
    spectrum, total = parse_analysis("noise v(out,ref) vin dec 5 1e4 1e8 1")
    assert (spectrum.kind, spectrum.rows, spectrum.end) == ("noise", 21, 1e8)
    assert (total.kind, total.rows) == ("noise total", 1)


@pytest.mark.parametrize("line", ["tran 1p", "tran 1p {tstop}", "tran 1p 1n 2n", "dc vin 0 1 -0.1", "dc vin 0 1",
                                  "ac dec 10 1e6", "ac log 10 1e6 1e9", "ac dec 10 1e9 1e6", "noise v(out) vin"])
def test_garbled_analysis_lines(line):
    with pytest.raises(MeasureError):
        parse_analysis(line)


def test_other_lines_are_no_analysis():
    for line in ["option numdgt=12", ".options method=trap", "wrdata a.txt v(a)", ".include x", "setplot previous"]:
        assert parse_analysis(line) is None


# Follow the control block

def test_control_outputs_of_every_kind():
    sweeps, reports = control_outputs(DECK)
    assert {name: plot.kind for name, plot in sweeps.items()} == {
        "op.txt": "op", "dc.txt": "dc", "ac.txt": "ac", "noise.txt": "noise", "tran.txt": "tran"}
    assert sweeps["tran.txt"].end == pytest.approx(0.5e-9)
    assert reports == 6


def test_control_outputs_follow_plots():
    deck = "\n".join(["* plots", ".tran 1p 2n", ".control", "wrdata early.txt v(a)", "op", "wrdata op.txt v(a)",
                      "noise v(a) vin dec 10 1e4 1e8", "wrdata total.txt onoise_total", "setplot previous",
                      "wrdata spectrum.txt onoise_spectrum", "setplot next", "wrdata again.txt onoise_total",
                      "destroy all", "wrdata gone.txt v(a)", "run", "wrdata run.txt v(a)", "foreach k 1 2",
                      "ac dec 10 1 1e3", "end", "wrdata loop.txt v(a)", "setplot tran1", "wrdata named.txt v(a)",
                      ".endc", ".end"])
    sweeps, reports = control_outputs(deck)
    kinds = {name: plot.kind for name, plot in sweeps.items()}
    assert kinds == {"early.txt": "unknown", "op.txt": "op", "total.txt": "noise total", "spectrum.txt": "noise",
                     "again.txt": "noise total", "gone.txt": "unknown", "run.txt": "tran", "loop.txt": "ac",
                     "named.txt": "unknown"}
    assert reports == 4
    assert [plot.kind for plot in dot_analyses(deck)] == ["tran"]
    with pytest.raises(MeasureError, match="cannot tell"):
        check_sweep(np.arange(3.0), sweeps["early.txt"], "early.txt")


# Refuse aborted runs

@pytest.mark.parametrize("case", ABORTED)
def test_aborted_case_logs_fail(case, tmp_path):
    outputs, reports = good_outputs(tmp_path)
    with pytest.raises(MeasureError, match="^sweeps: .*(aborted|too small|iteration limit)"):
        check_run("sweeps", (CASES / case).read_text(), outputs, reports)


@pytest.mark.parametrize("line", ["op simulation(s) aborted", "dc simulation(s) aborted", "ac simulation(s) aborted",
                                  "noise simulation(s) aborted", "tran simulation(s) aborted",
                                  "run simulation(s) aborted", "doAnalyses: iteration limit reached",
                                  "iteration limit reached", "Error: no such vector onoise_spectrum",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09", "singular matrix",
                                  "no simulations run", "simulation interrupted"])
def test_abort_lines_of_every_analysis_fail(line):
    for text in (GOOD_LOG + line + "\n", line + "\n" + GOOD_LOG):
        with pytest.raises(MeasureError, match="ladder"):
            check_aborts(text, "ladder")


def test_warnings_pass():
    check_aborts(GOOD_LOG + "Warning: singular matrix:  check node fz\nWarning: source stepping failed\n", "run")


def test_good_run_passes(tmp_path):
    outputs, reports = good_outputs(tmp_path)
    tables = check_run("sweeps", GOOD_LOG, outputs, reports)
    assert [len(tables[tmp_path / name]) for name in TABLES] == [1, 71, 31, 21, 61]
    assert tables[tmp_path / "dc.txt"][-1, 1] == pytest.approx(0.7 * 2 / 3, rel=1e-9)


def test_missing_analysis_report_fails(tmp_path):
    outputs, reports = good_outputs(tmp_path)
    log = GOOD_LOG.replace("No. of Data Rows : 71\n", "", 1)
    with pytest.raises(MeasureError, match="5 finished analyses of 6"):
        check_run("sweeps", log, outputs, reports)


# Refuse short tables

@pytest.mark.parametrize("case, table, message", [
    ("tran_short.txt", "tran.txt", "transient stopped at 2.9024e-10 s"),
    ("dc_few_rows.txt", "dc.txt", "61 rows, 'dc vin 0 0.7 0.01' gives 71"),
    ("noise_short.txt", "noise.txt", "16 rows"),
])
def test_short_case_tables_fail(case, table, message, tmp_path):
    outputs, reports = good_outputs(tmp_path)
    shutil.copy(CASES / case, tmp_path / table)
    with pytest.raises(MeasureError, match=message):
        check_run("sweeps", GOOD_LOG, outputs, reports)


@pytest.mark.parametrize("line, scale", [
    ("dc vin 0 0.7 0.01", np.linspace(0, 0.69, 71)),
    ("dc vin 0.5 -0.5 -0.25", [0.5, 0.25, 0.0, -0.25, -0.4]),
    ("ac dec 10 1e6 1e9", np.logspace(6, 8.9, 31)),
    ("noise v(a) vin dec 10 1e4 1e8", np.logspace(4.1, 8, 41)),
    ("tran 1p 2n", np.linspace(0, 1.99e-9, 100)),
])
def test_sweep_stopping_short_fails(line, scale):
    with pytest.raises(MeasureError, match="ends at|starts at|stopped at"):
        check_sweep(scale, parse_analysis(line)[0], "short")


def test_whole_sweeps_pass():
    check_sweep(np.linspace(0, 0.7, 71), parse_analysis("dc vin 0 0.7 0.01")[0], "dc")
    check_sweep(np.logspace(6, 9, 31), parse_analysis("ac dec 10 1e6 1e9")[0], "ac")
    check_sweep(np.linspace(0, 2e-9, 7), parse_analysis("tran 1p 2n")[0], "tran")
    check_sweep([0.35], parse_analysis("op")[0], "op")
    with pytest.raises(MeasureError, match="2 rows"):
        check_sweep([0.35, 0.35], parse_analysis("op")[0], "op")


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n 0 nan\n",
                                  " time v(a)\n 0 1x\n"])
def test_garbled_tables_fail(text, tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "absent.txt")


# Run the model bench's decks through its checked run

def fake_ngspice(log_text, tables, returncode=0):
    def run(command, cwd, **options):
        folder = Path(cwd)
        Path(command[command.index("-o") + 1]).write_text(log_text)
        for name, source in tables.items():
            shutil.copy(source, folder / name)
        return subprocess.CompletedProcess(command, returncode, "", "")
    return run


@pytest.fixture
def bench(tmp_path):
    return BENCH.Bench(SimpleNamespace(folder=tmp_path))


def test_model_run_passes_a_good_run(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(BENCH.subprocess, "run", fake_ngspice(GOOD_LOG, {name: SWEEPS / name for name in TABLES}))
    paths = bench.run("sweeps", DECK.splitlines(), TABLES)
    assert paths == [tmp_path / name for name in TABLES]
    assert bench.table(paths[0], 3, rows=1)[0, 1] == pytest.approx(0.7 / 3, rel=1e-9)
    assert bench.table(paths[2], 3).shape == (31, 3)


@pytest.mark.parametrize("case", ABORTED)
def test_model_run_refuses_aborted_logs(case, bench, monkeypatch):
    monkeypatch.setattr(BENCH.subprocess, "run",
                        fake_ngspice((CASES / case).read_text(), {name: SWEEPS / name for name in TABLES}))
    with pytest.raises(MeasureError, match="^sweeps: "):
        bench.run("sweeps", DECK.splitlines(), TABLES)


@pytest.mark.parametrize("case, table", [("tran_short.txt", "tran.txt"), ("dc_few_rows.txt", "dc.txt"),
                                         ("noise_short.txt", "noise.txt")])
def test_model_run_refuses_short_tables(case, table, bench, monkeypatch):
    tables = {name: SWEEPS / name for name in TABLES} | {table: CASES / case}
    monkeypatch.setattr(BENCH.subprocess, "run", fake_ngspice(GOOD_LOG, tables))
    with pytest.raises(MeasureError, match=f"sweeps: {table}"):
        bench.run("sweeps", DECK.splitlines(), TABLES)


def test_model_run_refuses_missing_and_unwritten_outputs(bench, monkeypatch):
    tables = {name: SWEEPS / name for name in TABLES if name != "ac.txt"}
    monkeypatch.setattr(BENCH.subprocess, "run", fake_ngspice(GOOD_LOG, tables))
    with pytest.raises(MeasureError, match="ac.txt: no such table"):
        bench.run("sweeps", DECK.splitlines(), TABLES)
    with pytest.raises(MeasureError, match="writes no other.txt"):
        bench.run("sweeps", DECK.splitlines(), TABLES + ["other.txt"])
    monkeypatch.setattr(BENCH.subprocess, "run", fake_ngspice(GOOD_LOG, tables, returncode=1))
    with pytest.raises(MeasureError, match="exited with 1"):
        bench.run("sweeps", DECK.splitlines(), ["op.txt"])


def test_model_table_needs_a_checked_run(bench, tmp_path):
    shutil.copy(SWEEPS / "dc.txt", tmp_path / "dc.txt")
    with pytest.raises(MeasureError, match="not written by a checked run"):
        bench.table(tmp_path / "dc.txt", 2)


def test_model_table_rechecks_its_sweep(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(BENCH.subprocess, "run", fake_ngspice(GOOD_LOG, {name: SWEEPS / name for name in TABLES}))
    paths = bench.run("sweeps", DECK.splitlines(), TABLES)
    shutil.copy(CASES / "dc_few_rows.txt", paths[1])
    with pytest.raises(MeasureError, match="61 rows"):
        bench.table(paths[1], 2)


# Run transients through the same check

def write_ascii_raw(path, time):
    lines = ["Title: * short", "Date: today", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 2",
             f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(a)\tvoltage", "Values:"]
    for index, value in enumerate(time):
        lines += [f" {index}\t{value:.15e}", f"\t{0.35:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")


def fake_transient(log_text, time):
    def run(command, cwd, **options):
        Path(command[command.index("-o") + 1]).write_text(log_text)
        write_ascii_raw(Path(command[command.index("-r") + 1]), time)
        return subprocess.CompletedProcess(command, 0, "", "")
    return run


TRAN_DECK = "* short\nvin a 0 0.35\nr1 a 0 1k\n.tran 1p 2n\n.end\n"
TRAN_LOG = "Initial Transient Solution\nNo. of Data Rows : 201\nngspice-45 done\n"


def test_simulate_passes_a_whole_transient(tmp_path, monkeypatch):
    monkeypatch.setattr(runner.subprocess, "run", fake_transient(TRAN_LOG, np.linspace(0, 2e-9, 201)))
    result = runner.simulate(SimpleNamespace(folder=tmp_path), "rc", TRAN_DECK, 2e-9)
    assert result.points == 201


@pytest.mark.parametrize("case", ["aborted.log", "timestep_abort.log", "iteration_limit.log"])
def test_simulate_refuses_aborted_logs(case, tmp_path, monkeypatch):
    monkeypatch.setattr(runner.subprocess, "run",
                        fake_transient((CASES / case).read_text(), np.linspace(0, 2e-9, 201)))
    with pytest.raises(MeasureError, match="rc: "):
        runner.simulate(SimpleNamespace(folder=tmp_path), "rc", TRAN_DECK, 2e-9)


def test_simulate_holds_the_deck_stop_time(tmp_path, monkeypatch):
    monkeypatch.setattr(runner.subprocess, "run", fake_transient(TRAN_LOG, np.linspace(0, 1.5e-9, 151)))
    with pytest.raises(MeasureError, match="stopped at 1.5e-09 s"):
        runner.simulate(SimpleNamespace(folder=tmp_path), "rc", TRAN_DECK, 2e-9)
    with pytest.raises(MeasureError, match="stopped at 1.5e-09 s"):
        runner.simulate(SimpleNamespace(folder=tmp_path), "rc", TRAN_DECK, 1e-9)
    with pytest.raises(MeasureError, match="no .tran"):
        runner.simulate(SimpleNamespace(folder=tmp_path), "rc", TRAN_DECK.replace(".tran 1p 2n", ".op"), 2e-9)


# Need the kit's root

def test_kit_root_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        runner.kit_root()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        runner.kit_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert runner.kit_root() == tmp_path / "asap7"



def test_every_run_is_made_in_its_own_folder(tmp_path, monkeypatch):
    print("the same deck in two benches' folders runs twice and leaves nothing elsewhere")
    calls = []
    run = fake_transient(TRAN_LOG, np.linspace(0, 2e-9, 201))

    def counted(command, cwd, **options):
        calls.append(Path(cwd))
        return run(command, cwd, **options)

    monkeypatch.setattr(runner.subprocess, "run", counted)
    folders = [tmp_path / "loop", tmp_path / "model"]
    before = set((ROOT / "build").rglob("*")) if (ROOT / "build").exists() else set()
    for folder in folders:
        folder.mkdir()
        runner.simulate(SimpleNamespace(folder=folder), "realign", TRAN_DECK, 2e-9)
    assert calls == folders
    for folder in folders:
        assert sorted(path.name for path in folder.iterdir()) == ["realign.log", "realign.raw", "realign.sp"]
    after = set((ROOT / "build").rglob("*")) if (ROOT / "build").exists() else set()
    assert not [path for path in after - before if "realign" in path.name]
    assert not hasattr(runner, "CACHE")
