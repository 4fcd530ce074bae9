#!/usr/bin/env python3
"""Logic testbench in Icarus around the plant"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
TESTBENCH = LOGIC / "tb"
TOP = "mdll_logic"
CASES = (
    "cold_start", "relock_12_to_16", "reference_step", "one_edge_short", "between_bands",
    "crossed_corners", "phase_sweep", "cannot_reach", "recovery_timeout", "trim_range",
)
# The model bench runs every case of the closed-loop testbench around its corner's plant, the
# calibration mirror as well, which the unit tests run around the nominal plant.
PLANT_CASES = CASES + ("calibration_mirror",)
RESULT_KEYS = ("case", "checks", "failures", "failed", "figures")
RUNNER = None


class BenchError(Exception):
    """Something the bench needs could not run or could not be read."""


def say(text):
    print(text, flush=True)


def work_folder():
    base = Path(os.environ["SIGNOFF_DIR"]).resolve() if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic" / "bench"
    base.mkdir(parents=True, exist_ok=True)
    return base


def sources(logic=LOGIC):
    files = sorted(Path(logic).glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {logic}")
    return files


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error


def parse_reset(text):
    """Checks and failures printed by the reset test."""
    checks = re.search(r"^reset_test checks = (\d+)\s*$", text, re.M)
    failures = re.search(r"^reset_test failures = (\d+)\s*$", text, re.M)
    if not checks or not failures:
        raise BenchError("the reset test printed no result")
    if int(checks.group(1)) == 0:
        raise BenchError("the reset test checked nothing")
    return int(checks.group(1)), int(failures.group(1))


def reset_test(folder, logic=LOGIC):
    """Compile and run the reset test; returns (checks, failures)."""
    binary = Path(folder) / "reset_test.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *map(str, sources(logic)), str(TESTBENCH / "reset_test.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"the reset test does not compile:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (Path(folder) / "reset_test.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test stopped with code {run.returncode}")
    return parse_reset(run.stdout)


def read_results(path, expected):
    """One result a case, each with its checks and failures, and every expected case present."""
    if not path.exists():
        raise BenchError(f"no results in {path}")
    results = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            result = json.loads(line)
        except json.JSONDecodeError as error:
            raise BenchError(f"{path}:{number}: garbled result: {error}") from error
        if not isinstance(result, dict) or any(key not in result for key in RESULT_KEYS):
            raise BenchError(f"{path}:{number}: a result lacks one of {RESULT_KEYS}")
        if not isinstance(result["checks"], int) or not isinstance(result["failures"], int):
            raise BenchError(f"{path}:{number}: checks and failures must be counts")
        if result["checks"] <= 0 or not 0 <= result["failures"] <= result["checks"]:
            raise BenchError(f"{path}:{number}: {result['case']} has {result['failures']} failures in {result['checks']} checks")
        if result["case"] in results:
            raise BenchError(f"{path}:{number}: {result['case']} reported twice")
        results[result["case"]] = result
    missing = [case for case in expected if case not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return [results[case] for case in expected]


def closed_loop(folder, case, params=None, phases=None):
    """Run one case of the closed-loop testbench in its own simulation."""
    from cocotb_tools.runner import get_runner

    results = folder / f"{case}.jsonl"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(results)}
    if params:
        environment["LOGIC_PARAMS"] = str(Path(params).resolve())
    if phases:
        environment["LOGIC_PHASES"] = str(phases)
    # put the project first, since benches/ holds a module named model that would hide the package
    for path in (str(TESTBENCH), str(ROOT)):
        while path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)

    global RUNNER
    build = folder / "sim_build"
    if RUNNER is None:
        RUNNER = get_runner("icarus")
        RUNNER.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1fs"),
                     always=True, log_file=folder / "build.log")
    log = folder / f"{case}.log"
    try:
        RUNNER.test(test_module="closed_loop", hdl_toplevel=TOP, build_dir=build, test_dir=folder, testcase=case,
                    extra_env=environment, results_xml=str(folder / f"{case}.xml"), log_file=log)
        return read_results(results, [case])[0]
    except Exception as error:
        raise BenchError(f"case {case} did not run to its end ({error}); see {log}") from error


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cold_start_lock_us(result):
    """The worst lock time of a cold start in us, or None when one of its checks failed."""
    worst = result.get("worst_lock_s", {})
    for mode, n in (("1", 16), ("0", 12)):
        locked = result["figures"].get(f"locked_runs_n{n}", 0)
        say(f"N = {n}: {locked} runs locked, worst {worst.get(mode) or float('nan'):.3e} s")
    for what in result["failed"]:
        say(f"failed: {what}")
    if result["failures"] or any(worst.get(mode) is None for mode in ("1", "0")):
        say(f"the cold start failed {result['failures']} of {result['checks']} checks, so no lock time is given")
        return None
    return max(worst.values()) * 1e6


def cold_start_only(params):
    """Cold start in both modes around the plant of a PlantParams file; prints the worst lock time."""
    folder = work_folder() / "coldstart"
    folder.mkdir(parents=True, exist_ok=True)
    say(f"cold start around {params}, both modes, 50 ring phases")
    lock_us = cold_start_lock_us(closed_loop(folder, "cold_start", params=params))
    if lock_us is None:
        return 1
    print(f"lock_time_us = {lock_us:.4f}")
    say(f"CPU {cpu_seconds():.1f} s")
    return 0


def plant_cases(params):
    """Every case of the closed-loop testbench around the plant of a PlantParams file.

    Prints the failed checks over all cases, and the cold start's worst lock time when it failed none.
    A case that does not run to its end stops the bench with no figure.
    """
    folder = work_folder() / "cases"
    folder.mkdir(parents=True, exist_ok=True)
    say(f"every case of the closed-loop testbench around {params}")
    total, lock_us = 0, None
    for case in PLANT_CASES:
        before = cpu_seconds()
        say(f"case {case}")
        result = closed_loop(folder, case, params=params)
        for what in result["failed"]:
            say(f"  failed: {what}")
        say(f"  {result['checks']} checks, {result['failures']} failed, CPU {cpu_seconds() - before:.1f} s")
        total += result["failures"]
        if case == "cold_start":
            lock_us = cold_start_lock_us(result)
    if lock_us is not None:
        print(f"lock_time_us = {lock_us:.4f}")
    print(f"logic_case_failures = {total}")
    print(f"logic_cases = {len(PLANT_CASES)}")
    say(f"CPU {cpu_seconds():.1f} s")
    return 0


def full():
    folder = work_folder()
    started = time.time()

    say("reset test in Icarus")
    checks, failures = reset_test(folder)
    say(f"  {checks} output checks, {failures} with an unknown output")
    total, cases = failures, 1

    for case in CASES:
        before = cpu_seconds()
        say(f"case {case}")
        result = closed_loop(folder, case)
        for what in result["failed"]:
            say(f"  failed: {what}")
        for name, value in result["figures"].items():
            say(f"  {name}: {value:.4g}")
        say(f"  {result['checks']} checks, {result['failures']} failed, CPU {cpu_seconds() - before:.1f} s")
        total += result["failures"]
        cases += 1
        if case == "cold_start" and not result["failures"]:
            for mode, n in (("1", 16), ("0", 12)):
                worst = result.get("worst_lock_s", {}).get(mode)
                if worst is not None:
                    print(f"lock_time_us_n{n} = {worst * 1e6:.4f}")

    print(f"failures = {total}")
    print(f"cases = {cases}")
    say(f"CPU {cpu_seconds():.1f} s, wall {time.time() - started:.1f} s")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--coldstart", metavar="PARAMS.json", help="cold start only, around this plant")
    choice.add_argument("--plant", metavar="PARAMS.json", help="every closed-loop case around this plant")
    args = parser.parse_args()
    try:
        check_tools()
        if args.plant:
            return plant_cases(args.plant)
        return cold_start_only(args.coldstart) if args.coldstart else full()
    except BenchError as error:
        say(f"error: {error}")
        return 2
    except subprocess.TimeoutExpired as error:
        say(f"error: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
