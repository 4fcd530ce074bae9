"""Closed-loop testbench of the logic, one cocotb test a case"""

import json
import os

import cocotb

import cases
from model.plant import PlantParams


def plant_params():
    path = os.environ.get("LOGIC_PARAMS")
    return PlantParams.from_json(path) if path else PlantParams.nominal()


def report(tally, **extra):
    """Append the case's result to the results file as one JSON line."""
    result = tally.result()
    result.update(extra)
    with open(os.environ["LOGIC_RESULTS"], "a") as stream:
        stream.write(json.dumps(result) + "\n")
    for what in tally.failed:
        print(f"FAILED {tally.name}: {what}", flush=True)


@cocotb.test()
async def cold_start(dut):
    phases = int(os.environ.get("LOGIC_PHASES", cases.PHASES))
    tally, worst = await cases.cold_start(dut, plant_params(), phases)
    report(tally, worst_lock_s={str(mode): value for mode, value in worst.items()})


@cocotb.test()
async def relock_12_to_16(dut):
    report(await cases.relock(dut, plant_params()))


@cocotb.test()
async def reference_step(dut):
    report(await cases.reference_step(dut, plant_params()))


@cocotb.test()
async def one_edge_short(dut):
    report(await cases.one_edge_short(dut, plant_params()))


@cocotb.test()
async def between_bands(dut):
    report(await cases.between_bands(dut, plant_params()))


@cocotb.test()
async def crossed_corners(dut):
    report(await cases.crossed_corners(dut, plant_params()))


@cocotb.test()
async def phase_sweep(dut):
    report(await cases.phase_sweep(dut, plant_params()))


@cocotb.test()
async def cannot_reach(dut):
    report(await cases.cannot_reach(dut, plant_params()))


@cocotb.test()
async def recovery_timeout(dut):
    report(await cases.recovery_timeout(dut, plant_params()))


@cocotb.test()
async def trim_range(dut):
    report(await cases.trim_range(dut, plant_params()))


@cocotb.test()
async def calibration_mirror(dut):
    report(await cases.calibration_mirror(dut, plant_params()))
