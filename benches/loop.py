#!/usr/bin/env python3
"""Closed-loop bench in two runs, 4.0 GHz mode"""

import csv
import importlib.util
import sys

import numpy as np

from runner import (ROOT, MeasureError, corner_from_environment, device_count, driven_nodes, ic_lines, mdll_bench,
                    reference_pwl, say, state_at)
import loopmodel
from realign import (EDGE, F_REF, LEAD, N, T_REF, TRANSISTOR_STEP, controls, held_vc, report, settle, settled_bias,
                     simulate_stepped)
from settling import (TEST_CODE, settling_cycles, settling_deck, settling_devices, simulate_settling, stand_in)
from measure.edges import crossings
from measure.hold import (edge_pattern, hold_bad_cycles, period_spread_ps, prestep, refuse_unsettled,
                          static_offset_ps)
from measure.loop import cycles, lock_residual, power_mw
from model.noise import spur_dbc

# The model bench's script, under a name that leaves the model package visible
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)

STEP_PS = 20.0
PRESET_ERROR = 0.01

# settling run, as the whole loop ran: the detector is enabled in the low half of the fifth reference
# cycle, after the pump's bias has settled from power-up
FIRST_EDGE = 0.5e-9
CLOSE_CYCLE = 4
STEP_CYCLE = 20
CYCLES = 45

# The stand-in's first cycles after its start differ by up to 0.4 ps, so the calibration run compares its
# last two of six
CALIBRATION_CYCLES = 6

# transistor run: the first reference edge ends the carried cycle and the cycle after it settles unjudged,
# then three judged cycles in lock, the step and ten cycles after it
UNJUDGED = 2
HOLD_STEP = 3
STEP_INDEX = UNJUDGED + HOLD_STEP
HOLD_CYCLES = 10


def pulse(start, stop, vdd):
    return f"0 0 {start:.6e} 0 {start + EDGE:.6e} {vdd:g} {stop:.6e} {vdd:g} {stop + EDGE:.6e} 0"


# Transistor decks

def transistor_run(corner, band, trim, state, shift):
    """Whole transistor deck started in lock: three cycles, a 20 ps reference step and ten cycles.

    The reference comes shift earlier than the carried ring's own phase, so that its first Nth edge
    lands at the settled error.
    """
    rises = [LEAD - shift + k * T_REF + (STEP_PS * 1e-12 if k >= STEP_INDEX else 0.0)
             for k in range(STEP_INDEX + HOLD_CYCLES + 1)]
    tstop = rises[-1] + 0.25e-9
    levels = controls(band, trim, 1)
    reference = reference_pwl(rises, corner.vdd, T_REF / 2, EDGE)
    bare = mdll_bench(corner, "* whole loop started in lock", "mdll", levels, reference, tstop, TRANSISTOR_STEP,
                      flops="pins")
    free = {node: value for node, value in state.items() if node not in driven_nodes(bare)}
    save = ["i(vdd)", "v(vc)"] + [f"v(xdut.{name})" for name in ("ref", "ref_pd", "u7", "en", "up", "dn", "u0", "p0", "p4")]
    save.append("v(xdut.xfilter.fz)")

    def deck(step):
        return mdll_bench(corner, "* whole loop started in lock", "mdll", levels, reference, tstop, step,
                          ic=ic_lines(free), save=save, flops="pins")

    result, step = simulate_stepped(corner, "transistors", deck, tstop)
    report(f"transistor run (steps up to {step})", result, device_count(deck(step), [corner.netlist, ROOT / "circuits/mdll.sp"]))
    return result, rises


# Settling decks

def calibration(corner, curve, model, carried, cells_text, vc):
    """Stand-in deck with vc on the filter's capacitors and the detector held reset.

    Returns the Nth-edge error of its last cycle, taken to vc along the stand-in's curve from the level
    that the capacitors held, and the run. The stand-in's Nth-edge phase is then set so that this
    matches the transistor ring's own u7 edges at vc.
    """
    rises = [FIRST_EDGE + k * T_REF for k in range(CALIBRATION_CYCLES)]
    tstop = rises[-1] + 0.5e-9
    levels = controls(curve.band, TEST_CODE, 0)

    def deck(held):
        return settling_deck(corner, "* stand-in calibration at the lock point", model, levels, rises, T_REF / 2,
                             EDGE, tstop, vc, FIRST_EDGE, cells_text, held, carried)

    result = simulate_settling(corner, "calibration", deck, tstop)
    report("calibration run (stand-in ring and counter)", result, settling_devices(corner, deck(False)[0]))

    # Read the errors after the first whole cycle
    found = [cycle for cycle in settling_cycles(result, model, corner.vdd, FIRST_EDGE - 0.1e-9)[2:]
             if cycle.error_ps is not None][-2:]
    if len(found) < 2:
        raise MeasureError(f"calibration run: {len(found)} cycles with a Nth-edge error, 2 needed")
    errors = [cycle.error_ps * 1e-12 for cycle in found]
    if np.ptp(errors) > 0.2e-12:
        raise MeasureError(f"calibration run: Nth-edge errors at a held vc spread over {np.ptp(errors) * 1e12:.3f} ps")

    # Take the error to vc, since the stand-in's start moves the held level a little
    held = held_vc(result.waves, [found[-1].ref_time - T_REF, found[-1].ref_time])[0]
    error = errors[-1] + model.nth * (1 / model.hertz(vc) - 1 / model.hertz(held))
    say(f"loop: calibration: vc held at {held:.5f} V against {vc:.5f} V, error {errors[-1] * 1e12:+.3f} ps there and "
        f"{error * 1e12:+.3f} ps at {vc:.5f} V")
    return error, result


def settling_run(corner, curve, model, trim, cells_text, held=False):
    rises = [FIRST_EDGE + k * T_REF + (STEP_PS * 1e-12 if k >= STEP_CYCLE else 0.0) for k in range(CYCLES)]
    tstop = rises[-1] + T_REF - LEAD + 0.02e-9
    close = FIRST_EDGE + (CLOSE_CYCLE + 0.5) * T_REF
    vc = model.vc_at(model.hertz(curve.vc) * (1 + PRESET_ERROR))
    levels = controls(curve.band, trim, pulse(close, tstop + 1e-9, corner.vdd))

    # Start the pump's bias settled, as the start-up sequence leaves it, since a few mV of kick on vc
    # from its power-up are percents of frequency
    carried, biased = settled_bias(corner, trim, vc)

    def deck(held):
        return settling_deck(corner, "* settling run, stand-in ring and counter", model, levels, rises, T_REF / 2,
                             EDGE, tstop, vc, FIRST_EDGE, cells_text, held, carried)

    result = simulate_settling(corner, "settling", deck, tstop, held)
    text, top = deck(False)
    report("settling run (stand-in ring and counter)", result, settling_devices(corner, text))
    result.seconds += biased.seconds
    return result, top, vc, rises


def write_cycles(path, runs):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["run", "cycle", "ref_ns", "error_ps", "edges", "up", "dn", "vc_mid_v", "vc_min_v", "vc_max_v"])
        for run, found, waves in runs:
            t, vc = waves["time"], waves["v(vc)"]
            for cycle in found:
                middle = float(np.interp(cycle.ref_time + T_REF / 2, t, vc))
                writer.writerow([run, cycle.index, f"{cycle.ref_time * 1e9:.4f}",
                                 "" if cycle.error_ps is None else f"{cycle.error_ps:.4f}", cycle.edges,
                                 int(cycle.up_fired), int(cycle.dn_fired), f"{middle:.6f}", f"{cycle.vc_min:.6f}",
                                 f"{cycle.vc_max:.6f}"])


def cycle_lines(run, found):
    for cycle in found:
        error = "none" if cycle.error_ps is None else f"{cycle.error_ps:.3f} ps"
        say(f"  {run} cycle {cycle.index:2d}: error {error}, {cycle.edges} edges, up {int(cycle.up_fired)} "
            f"dn {int(cycle.dn_fired)}, vc {cycle.vc_min:.4f} to {cycle.vc_max:.4f} V")


def main():
    corner = corner_from_environment()
    target = N * F_REF
    cells_text = corner.netlist.read_text()
    seconds = {}
    say(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C")

    # Measure the plant as the model bench does, without its noise runs, which no loop figure uses
    measured = model_bench.measure(corner, noise=False)
    seconds["model bench's block runs, realignment run included"] = measured.bench.cpu
    curve, realigned, params = measured.rings["fit"], measured.realigned, measured.params
    print(f"injection_memory = {realigned.memory:.4f}")

    # Take the trim that the start-up sequence sets on this plant
    outcome, _ = model_bench.calibrated(params, 1, 0.0, curve.band)
    trim = outcome.trim
    if outcome.cal_fail or trim < 1:
        raise MeasureError(f"the start-up sequence's gain calibration failed on the model bench's plant (trim {trim})")
    print(f"band = {curve.band}")
    print(f"trim = {trim}")

    # Build the stand-in at the detector's zero net charge
    guess = measured.detector["offset"]
    injection = realigned.timing_at(guess)
    model = stand_in(curve, injection, corner.vdd, realigned.vc)
    say(f"loop: stand-in timed at the detector's zero {guess * 1e12:+.2f} ps: Nth edge error "
        f"{injection.error * 1e12:+.2f} ps, period {injection.period * 1e12:.3f} ps, injection "
        f"{injection.delay * 1e12:.2f} ps; trim {trim} from the start-up sequence on the model bench's plant")

    # Place the stand-in's Nth edge on the ring's own u7 edges at the lock point
    carried, biased = settled_bias(corner, TEST_CODE, realigned.vc)
    stand_error, calibrated = calibration(corner, curve, model, carried, cells_text, realigned.vc)
    seconds["calibration run"] = calibrated.seconds + biased.seconds
    model.nth += (injection.error - stand_error) * model.frequency
    say(f"loop: calibration: stand-in error {stand_error * 1e12:+.3f} ps against the ring's {injection.error * 1e12:+.3f} ps "
        f"at {realigned.vc:.5f} V, Nth edge now at {model.nth:.5f} periods")

    # Settle the loop with the stand-in ring and counter. Start it under the tighter step control where
    # the calibration run stalled without it, because the settling run on the same stand-ins and detector
    # stalls there too.
    settled, top, preset, settle_rises = settling_run(corner, curve, model, trim, cells_text, calibrated.held)
    seconds["settling run"] = settled.seconds
    settle_cycles = settling_cycles(settled, model, corner.vdd, FIRST_EDGE - 0.1e-9)
    cycle_lines("settling", settle_cycles)
    residual, reasons = lock_residual(settle_cycles, N, 1e12 / target)
    say(f"loop: settling run (stand-in ring and counter, band {curve.band}, preset {preset:.4f} V, trim {trim}): "
        f"lock_residual_ps {residual:.4f}")
    print(f"lock_residual_ps = {residual:.4f}")
    if reasons:
        for reason in reasons:
            say(f"loop: settling run not locked: {reason}")
        say("loop: no transistor run, since the settling run it starts from is not locked")
        return
    tail = [cycle.error_ps for cycle in settle_cycles if cycle.complete][-10:]
    settle_error = float(np.mean(tail))
    say(f"loop: settling run: settled_error_ps {settle_error:.4f}")
    print(f"settled_error_ps = {settle_error:.4f}")

    # Carry the realignment run on to cycles at the settled error, with the filter at the settled loop's
    # levels, so that the ring's bias already sits where the transistor run starts it
    save = settle_rises[-1] + T_REF - LEAD
    shared = state_at(settled.waves, save)
    filter_levels = {node: shared[node] for node in ("vc", "xdut.xfilter.fz")}
    t = settled.waves["time"]
    last = (t > save - T_REF) & (t <= save)
    vc_end = np.trapezoid(settled.waves["v(vc)"][last], t[last]) / (t[last][-1] - t[last][0])
    period = 1 / model.hertz(vc_end) - 1 / model.hertz(realigned.vc)
    slope = model.gain + 2 * model.bend * (vc_end - model.vc)
    cycle_time = model.nth / model.hertz(vc_end)
    placed = settle(corner, realigned, settle_error * 1e-12, filter_levels, -cycle_time * slope / model.hertz(vc_end),
                    cycle_time, model.nth * period, LEAD * period * model.hertz(realigned.vc))
    seconds["placed cycles"] = placed.seconds

    # Start the transistor run from both runs' ends, with the filter where the placed cycles held the
    # settled error: the stand-in's curve is taken some mV from the lock point, and a ps a cycle of its
    # error is hundredths of a mV of vc
    state = dict(placed.state)
    state |= {node: value for node, value in shared.items() if node in state and node not in top.driven}
    state |= placed.levels
    vc_held = held_vc(placed.waves, placed.rises)[-1]
    moved = placed.levels["vc"] - filter_levels["vc"]
    say(f"loop: transistor run: filter {moved * 1e6:+.2f} uV from the settling run's, where the ring drifts "
        f"{placed.drift * 1e12:+.3f} ps a cycle")

    # Phase the reference to the carried ring, which ran at its own held vc until LEAD before its edge
    vc_end += moved
    expected = placed.error + LEAD * (model.hertz(vc_held) / model.hertz(vc_end) - 1)
    shift = settle_error * 1e-12 - expected
    say(f"loop: transistor run: ring carried from a cycle with error {placed.error * 1e12:+.3f} ps at {vc_held:.5f} V "
        f"into {vc_end:.5f} V, first error expected {expected * 1e12:.3f} ps, reference {shift * 1e12:.3f} ps earlier "
        f"to meet {settle_error:.3f} ps")
    held, rises = transistor_run(corner, curve.band, trim, state, shift)
    seconds["transistor run"] = held.seconds

    # Report the CPU of each run
    for run, value in seconds.items():
        say(f"loop: {run}: {value / 60:.2f} CPU-minutes")
    say(f"loop: whole bench {sum(seconds.values()) / 60:.2f} CPU-minutes in ngspice")

    # Read the transistor run's cycles
    waves = {"time": held.waves["time"], "v(vc)": held.waves["v(vc)"]}
    waves |= {f"v({name})": held.waves[f"v(xdut.{name})"] for name in ("ref_pd", "u7", "en", "up", "dn", "u0")}
    hold_cycles = cycles(waves, N, corner.vdd, after=rises[0] - 0.1e-9)
    cycle_lines("transistor", hold_cycles)
    write_cycles(corner.folder / "loop_cycles.csv", [("settling", settle_cycles, settled.waves),
                                                   ("transistors", hold_cycles, held.waves)])

    # Refuse a run that is not in lock before the step, before any figure is taken from it
    settled_ps, prestep_spread = prestep(hold_cycles, STEP_INDEX, HOLD_STEP)
    prestep_offset = settled_ps - settle_error
    say(f"loop: transistor run: pre-step mean {settled_ps:.4f} ps, prestep_spread_ps {prestep_spread:.4f}, "
        f"prestep_offset_ps {prestep_offset:+.4f} from the settling run")
    print(f"prestep_spread_ps = {prestep_spread:.4f}")
    print(f"prestep_offset_ps = {prestep_offset:.4f}")
    try:
        refuse_unsettled(prestep_spread, prestep_offset)
    except MeasureError as error:
        say(f"loop: transistor run refused: {error}. No figure is taken from it.")
        return

    # Measure power and the pattern of the judged cycles before the step
    t = held.waves["time"]
    power = power_mw(t, held.waves["i(vdd)"], corner.vdd, rises[-6], rises[-1])
    references = crossings(t, held.waves["v(xdut.ref)"], corner.vdd / 2)
    references = references[references > rises[0] - 0.1e-9][UNJUDGED - 1:STEP_INDEX]
    rails = {"p0": crossings(t, held.waves["v(xdut.p0)"], corner.vdd / 2),
             "p4": crossings(t, held.waves["v(xdut.p4)"], corner.vdd / 2, rising=False)}
    offset, per_rail = static_offset_ps(rails, references, N)
    spread = period_spread_ps(rails["p0"], references[-2:], N)
    pattern = edge_pattern(rails["p0"], references, N)
    spur = spur_dbc(pattern, target)
    say(f"loop: transistor run (whole deck started in lock): power_mw {power:.4f}, static_offset_ps {offset:.4f} "
        f"(p0 {per_rail['p0']:.4f}, p4 {per_rail['p4']:.4f}), period_spread_ps {spread:.4f}, edge_spur_dbc {spur:.2f} "
        f"from the p0 pattern {', '.join(f'{value * 1e12:+.2f}' for value in pattern)} ps")
    print(f"power_mw = {power:.4f}")
    print(f"static_offset_ps = {offset:.4f}")
    print(f"period_spread_ps = {spread:.4f}")
    print(f"edge_spur_dbc = {spur:.2f}")

    # Count the bad cycles after the step
    bad, bad_reasons = hold_bad_cycles(hold_cycles, N, STEP_INDEX, settled_ps, HOLD_CYCLES)
    for reason in bad_reasons:
        say(f"loop: transistor run: {reason}")
    say(f"loop: transistor run: hold_bad_cycles {bad} about the pre-step mean {settled_ps:.4f} ps")
    print(f"hold_bad_cycles = {bad}")

    # Compare the model bench's plant, started from the cycles before the step, with the transistor run
    compared = loopmodel.compare(corner, held.waves, hold_cycles, settled_ps, STEP_INDEX, HOLD_CYCLES,
                                 STEP_PS * 1e-12, N, params, curve.band, trim)
    say(f"loop: transistor run against the model bench's plant ({compared.seconds:.2f} s CPU): "
        f"agreement_pct {compared.percent:.2f}")
    print(f"agreement_pct = {compared.percent:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, model_bench.PlantError) as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
