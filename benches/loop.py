#!/usr/bin/env python3
"""Closed-loop bench in two runs, 4.0 GHz mode"""

import csv
import sys

import numpy as np

from runner import (ROOT, TRIM_PINS, MeasureError, corner_from_environment, device_count, driven_nodes, ic_lines, mdll_bench,
                    preamble, reference_pwl, say, simulate, state_at, trim_sources)
import loopmodel
from model.plant import TRIM_CODE_MAX, trim_setting
from model.sequence import TARGET_GAIN
from realign import (EDGE, F_REF, LEAD, N, PULSE_WINDOW, T_REF, TRANSISTOR_STEP, controls, realignment, report,
                     simulate_stepped)
from settling import (TEST_CODE, FORCE_TIME, fit_curve, settling_cycles, settling_deck, settling_devices,
                      simulate_settling, stand_in)
from measure.edges import crossings
from measure.hold import (edge_pattern, hold_bad_cycles, period_spread_ps, prestep, refuse_unsettled,
                          static_offset_ps)
from measure.injection import net_pulse
from measure.loop import cycles, lock_residual, power_mw
from model.noise import spur_dbc

STEP_PS = 20.0
PRESET_ERROR = 0.01

# settling run, as the whole loop ran: the detector is enabled in the low half of the fifth reference
# cycle, after the pump's bias has settled from power-up
FIRST_EDGE = 0.5e-9
CLOSE_CYCLE = 4
STEP_CYCLE = 20
CYCLES = 45

# The detector's first cycles after enable differ by up to 0.4 ps of net UP time, so the
# calibration run compares its last two of six
CALIBRATION_CYCLES = 6

# transistor run: three cycles in lock, then the step
HOLD_STEP = 3
HOLD_CYCLES = 10

# The pump's amplifier takes 80 to 100 ns to settle from power-up
PUMP_SETTLE = 200e-9


def pulse(start, stop, vdd):
    return f"0 0 {start:.6e} 0 {start + EDGE:.6e} {vdd:g} {stop:.6e} {vdd:g} {stop + EDGE:.6e} 0"


# Transistor decks

def transistor_run(corner, band, trim, state, shift):
    """Whole transistor deck started in lock: three cycles, a 20 ps reference step and ten cycles.

    The reference comes shift earlier than the carried ring's own phase, so that its first Nth edge
    lands at the settled error.
    """
    rises = [LEAD - shift + k * T_REF + (STEP_PS * 1e-12 if k >= HOLD_STEP else 0.0)
             for k in range(HOLD_STEP + HOLD_CYCLES + 1)]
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

def calibration(corner, curve, model, carried, cells_text):
    """Stand-in deck with vc held at the lock point and the detector on.

    The stand-in's Nth-edge phase is then set so that the detector's net UP time at the lock point is
    the one it gives with the transistor ring, which takes in how the detector takes either ring's edges.
    """
    rises = [FIRST_EDGE + k * T_REF for k in range(CALIBRATION_CYCLES)]
    tstop = rises[-1] + 0.5e-9
    levels = controls(curve.band, TEST_CODE, 1) | {"vc": curve.vc}

    def deck(held):
        return settling_deck(corner, "* stand-in calibration at the lock point", model, levels, rises, T_REF / 2,
                             EDGE, tstop, curve.vc, FIRST_EDGE, cells_text, held, carried)

    result = simulate_settling(corner, "calibration", deck, tstop)
    report("calibration run (stand-in ring and counter)", result, settling_devices(corner, deck(False)[0]))

    # Read the net UP time and the error after the first whole cycle
    found = [cycle for cycle in settling_cycles(result, model, corner.vdd, FIRST_EDGE - 0.1e-9)[2:]
             if cycle.error_ps is not None][-2:]
    if len(found) < 2:
        raise MeasureError(f"calibration run: {len(found)} cycles with a detector error, 2 needed")
    nets = net_pulse(result.waves, corner.vdd, [cycle.ref_time for cycle in found], PULSE_WINDOW,
                     "v(xdut.up)", "v(xdut.dn)")
    say(f"loop: calibration: stand-in net UP time {', '.join(f'{net * 1e12:.3f}' for net in nets)} ps, "
        f"errors {', '.join(f'{cycle.error_ps:.3f}' for cycle in found)} ps at the lock point")
    if np.ptp(nets) > 0.2e-12:
        raise MeasureError(f"calibration run: net UP times at a held vc spread over {np.ptp(nets) * 1e12:.3f} ps")
    return nets[-1], found[-1].error_ps, result


def pump_rate(corner, curve, model, carried, cells_text):
    """Rate of vc under force_up at the test code, once the bias has settled, less vc's drift before it."""
    rises = [FIRST_EDGE + k * T_REF for k in range(5)]
    force = rises[-1] + 1e-9
    tstop = force + FORCE_TIME + 1.0e-9
    levels = controls(curve.band, TEST_CODE, 0, pulse(force, force + FORCE_TIME, corner.vdd))

    def deck(held):
        return settling_deck(corner, "* force_up into the filter", model, levels, rises, T_REF / 2, EDGE, tstop,
                             curve.vc, FIRST_EDGE, cells_text, held, carried)

    result = simulate_settling(corner, "pump", deck, tstop)
    report("pump run (stand-in ring and counter)", result, settling_devices(corner, deck(False)[0]))

    # Take the rate over the pulse, less the drift before it
    t, vc = result.waves["time"], result.waves["v(vc)"]
    times = np.array([rises[-1] + 0.2e-9, force - 0.05e-9, tstop - 0.05e-9])
    start, before, after = np.interp(times, t, vc)
    drift = (before - start) / (times[1] - times[0])
    rate = (after - before - drift * (times[2] - times[1])) / FORCE_TIME
    say(f"loop: pump run: vc drifts {drift / 1e6:.3f} mV/ns before the force_up pulse and "
        f"moves {(after - before) * 1e3:.2f} mV over it")
    return rate, result


def pump_bias(corner, trim, vc):
    """Pump and bias alone with vc held and the switches off, powered up from zero and run until the pump's
    amplifier has settled.

    Returns their internal node voltages under the names they have in the MDLL.
    """
    lines = [preamble(corner, "* pump bias settled at the lock point"), "vdd vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}",
             f"vvc vc 0 {vc:.6f}", "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             "vforce force_up 0 0"]
    lines += trim_sources(trim)
    lines += ["xbias bias_en ibias vlo vmid vhi vdd 0 bias", f"xcp up upb dn dnb {TRIM_PINS} force_up ibias vc vdd 0 cp",
              ".options method=trap reltol=1e-5", f".tran 1p {PUMP_SETTLE * 1e9:g}n 0 20p uic", ".end"]
    result = simulate(corner, "pump_bias", "\n".join(lines) + "\n", PUMP_SETTLE)
    state = state_at(result.waves, PUMP_SETTLE)
    carried = {f"xdut.{node}": value for node, value in state.items() if node.startswith(("xcp.", "xbias."))}
    carried |= {f"xdut.{node}": state[node] for node in ("ibias", "vlo", "vmid", "vhi")}
    say(f"loop: pump bias run: {result.seconds:.1f} s CPU, {len(carried)} nodes carried from {PUMP_SETTLE * 1e9:.0f} ns")
    return carried, result


def settling_run(corner, curve, model, trim, cells_text, held=False):
    rises = [FIRST_EDGE + k * T_REF + (STEP_PS * 1e-12 if k >= STEP_CYCLE else 0.0) for k in range(CYCLES)]
    tstop = rises[-1] + T_REF - LEAD + 0.02e-9
    close = FIRST_EDGE + (CLOSE_CYCLE + 0.5) * T_REF
    vc = model.vc_at(model.hertz(curve.vc) * (1 + PRESET_ERROR))
    levels = controls(curve.band, trim, pulse(close, tstop + 1e-9, corner.vdd))

    # Start the pump's bias settled, as the start-up sequence leaves it, since a few mV of kick on vc
    # from its power-up are percents of frequency
    carried, biased = pump_bias(corner, trim, vc)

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

    # Fit the ring at the corner
    curve = fit_curve(corner, target)
    seconds["curve runs"] = curve.seconds
    say(f"loop: band {curve.band}, lock point {curve.vc:.4f} V, ring gain {curve.fit[1] / 1e9:.2f} GHz/V "
        f"({curve.seconds:.1f} s CPU in the curve runs)")

    # Time the realigned cycles and the injection's memory
    realigned = realignment(corner, curve)
    seconds["realignment run"] = realigned.seconds
    say(f"loop: injection memory {realigned.memory:+.4f} ps/ps summed over four cycles (realignment run, "
        f"vc held at {curve.vc:.4f} V)")
    print(f"injection_memory = {realigned.memory:.4f}")

    # Build the stand-in at a first guess of the settled error, where the net UP time is zero
    guess = realigned.zero_net_error()
    injection, net = realigned.timing_at(guess), realigned.net_at(guess)
    say(f"loop: stand-in timed at a first guess of {guess * 1e12:+.2f} ps: Nth edge error "
        f"{injection.error * 1e12:+.2f} ps, period {injection.period * 1e12:.3f} ps, injection "
        f"{injection.delay * 1e12:.2f} ps, net UP time {net * 1e12:.2f} ps")
    model = stand_in(curve, injection, corner.vdd)

    # Calibrate the stand-in and the pump trim
    carried, biased = pump_bias(corner, TEST_CODE, curve.vc)
    stand_in_net, error, calibrated = calibration(corner, curve, model, carried, cells_text)
    seconds["calibration run"] = calibrated.seconds + biased.seconds
    model.nth += (net - stand_in_net) * model.frequency
    rate, pumped = pump_rate(corner, curve, model, carried, cells_text)
    seconds["pump run"] = pumped.seconds
    gain = N * model.gain * rate / TEST_CODE / model.frequency ** 2
    # Aim at the logic's target as counted through force_up, whose charge a code is 0.85 of the
    # detector's charge slope
    units = round(TARGET_GAIN / gain)
    setting = trim_setting(units) if units > 0 else None
    if setting is None:
        raise MeasureError(f"the loop gain asks for a trim of {units} units, outside 1 to {2 * TRIM_CODE_MAX}, "
                           "where the sequencer fails calibration")
    code, trim_range = setting
    trim = code << trim_range
    say(f"loop: stand-in net UP time {stand_in_net * 1e12:.3f} ps against {net * 1e12:.3f} ps (errors "
        f"{error:.3f} and {injection.error * 1e12:.3f} ps), Nth edge now at {model.nth:.5f} periods; "
        f"filter rate {rate / 1e6:.2f} mV/ns at code {TEST_CODE}, trim {trim} (code {code}, range {trim_range}) for a loop gain of "
        f"{gain * trim:.3f} per cycle")
    print(f"band = {curve.band}")
    print(f"trim = {trim}")

    # Settle the loop with the stand-in ring and counter. Start it under the tighter step control where
    # the calibration run stalled without it, because the settling run on the same stand-ins and detector
    # stalls there too.
    settled, top, preset, settle_rises = settling_run(corner, curve, model, trim, cells_text, calibrated.held)
    seconds["settling run"] = settled.seconds
    settle_cycles = settling_cycles(settled, model, corner.vdd, FIRST_EDGE - 0.1e-9)
    cycle_lines("settling", settle_cycles)
    residual, reasons = lock_residual(settle_cycles, N, 1e12 / target)
    for reason in reasons:
        say(f"loop: settling run not locked: {reason}")
    tail = [cycle.error_ps for cycle in settle_cycles if cycle.complete][-10:]
    tail = [error for error in tail if error is not None]
    say(f"loop: settling run (stand-in ring and counter, band {curve.band}, preset {preset:.4f} V, trim {trim}): "
        f"lock_residual_ps {residual:.4f}")
    print(f"lock_residual_ps = {residual:.4f}")
    if not tail:
        raise MeasureError("settling run: no detector error in the last ten cycles to start the transistor run from")
    settle_error = float(np.mean(tail))
    say(f"loop: settling run: settled_error_ps {settle_error:.4f}")
    print(f"settled_error_ps = {settle_error:.4f}")

    # Carry the ring from the realigned cycle that followed the error nearest the settled one
    ring_state, own_error, carried_cycle = realigned.state_near(settle_error * 1e-12)
    at_lock = realigned.timing_at(settle_error * 1e-12)
    say(f"loop: at the settled error the injected cycle's Nth edge error at {curve.vc:.4f} V is "
        f"{at_lock.error * 1e12:+.2f} ps against {injection.error * 1e12:+.2f} ps at the first guess; ring carried "
        f"from realigned cycle {carried_cycle}, whose own error was {own_error * 1e12:+.2f} ps")

    # Start the transistor run from both runs' ends
    state = dict(ring_state)
    save = settle_rises[-1] + T_REF - LEAD
    shared = state_at(settled.waves, save)
    state |= {node: value for node, value in shared.items() if node in state and node not in top.driven}

    # Phase the reference to the carried ring, which ran at the lock point's vc until LEAD before its edge
    t = settled.waves["time"]
    last = (t > save - T_REF) & (t <= save)
    vc_end = np.trapezoid(settled.waves["v(vc)"][last], t[last]) / (t[last][-1] - t[last][0])
    expected = own_error + LEAD * (model.hertz(curve.vc) / model.hertz(vc_end) - 1)
    shift = settle_error * 1e-12 - expected
    say(f"loop: transistor run: ring carried from {curve.vc:.4f} V into {vc_end:.4f} V, first error expected "
        f"{expected * 1e12:.2f} ps, reference {shift * 1e12:.2f} ps earlier to meet {settle_error:.2f} ps")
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

    # Measure power and the pattern before the step
    t = held.waves["time"]
    power = power_mw(t, held.waves["i(vdd)"], corner.vdd, rises[-6], rises[-1])
    say(f"loop: transistor run (whole deck started in lock): power_mw {power:.4f}")
    print(f"power_mw = {power:.4f}")
    references = crossings(t, held.waves["v(xdut.ref)"], corner.vdd / 2)
    references = references[references > rises[0] - 0.1e-9][:HOLD_STEP]
    rails = {"p0": crossings(t, held.waves["v(xdut.p0)"], corner.vdd / 2),
             "p4": crossings(t, held.waves["v(xdut.p4)"], corner.vdd / 2, rising=False)}
    offset, per_rail = static_offset_ps(rails, references, N)
    spread = period_spread_ps(rails["p0"], references[-2:], N)
    pattern = edge_pattern(rails["p0"], references, N)
    spur = spur_dbc(pattern, target)
    say(f"loop: transistor run: static_offset_ps {offset:.4f} (p0 {per_rail['p0']:.4f}, p4 {per_rail['p4']:.4f}), "
        f"period_spread_ps {spread:.4f}, edge_spur_dbc {spur:.2f} from the p0 pattern "
        f"{', '.join(f'{value * 1e12:+.2f}' for value in pattern)} ps")
    print(f"static_offset_ps = {offset:.4f}")
    print(f"period_spread_ps = {spread:.4f}")
    print(f"edge_spur_dbc = {spur:.2f}")

    # Refuse a run that is not in lock before the step
    settled_ps, prestep_spread = prestep(hold_cycles, HOLD_STEP)
    prestep_offset = settled_ps - settle_error
    say(f"loop: transistor run: pre-step mean {settled_ps:.4f} ps, prestep_spread_ps {prestep_spread:.4f}, "
        f"prestep_offset_ps {prestep_offset:+.4f} from the settling run")
    print(f"prestep_spread_ps = {prestep_spread:.4f}")
    print(f"prestep_offset_ps = {prestep_offset:.4f}")
    try:
        refuse_unsettled(prestep_spread, prestep_offset)
        refused = None
    except MeasureError as error:
        refused = str(error)
        say(f"loop: transistor run refused: {refused}. hold_bad_cycles and agreement_pct are not printed, and "
            f"the figures below are for the record only. Power, the offset and the edge pattern above come from "
            f"the same run.")

    # Count the bad cycles after the step
    bad, bad_reasons = hold_bad_cycles(hold_cycles, N, HOLD_STEP, settled_ps, HOLD_CYCLES)
    for reason in bad_reasons:
        say(f"loop: transistor run: {reason}")
    say(f"loop: transistor run: hold_bad_cycles {bad} about the pre-step mean {settled_ps:.4f} ps")
    if not refused:
        print(f"hold_bad_cycles = {bad}")

    # Compare the cycle model, started from the cycles before the step, with the transistor run
    presets = [state.get(f"xdut.{name}") for name in ("vlo", "vmid", "vhi")]
    if None in presets:
        raise MeasureError("the transistor run's start state lacks the bias levels")
    try:
        compared = loopmodel.compare(corner, held.waves, hold_cycles, settled_ps, HOLD_STEP, HOLD_CYCLES,
                                     STEP_PS * 1e-12, N, F_REF, model, loopmodel.fitted_span(curve.points, curve.vc),
                                     rate, TEST_CODE, curve.band, trim, presets, realigned.memory)
    except MeasureError as error:
        if not refused:
            raise
        say(f"loop: no comparison with the refused run: {error}")
        return
    say(f"loop: transistor run against the cycle model (plant from this bench's runs, injection memory "
        f"{realigned.memory:+.4f}, {compared.seconds:.2f} s CPU): agreement_pct {compared.percent:.2f}")
    if not refused:
        print(f"agreement_pct = {compared.percent:.2f}")



if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
