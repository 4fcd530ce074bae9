#!/usr/bin/env python3
"""Whole closed loop on transistors, 4.0 GHz mode, 45 reference cycles"""

import csv
import sys


from runner import (ROOT, TRIM_PINS, MeasureError, corner_from_environment, device_count, flop_loads, preamble, say,
                    simulate, trim_levels)
from model.plant import PUMP_UNIT, TRIM_CODE_MAX
from ringcurve import band_bits, lock_point
from measure.loop import cycles, lock_residual, power_mw

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
CYCLES = 45
STEP_CYCLE = 20
STEP_PS = 20.0
FIRST_EDGE = 0.5e-9
EDGE = 20e-12
PRESET_ERROR = -0.01

# The detector is enabled in the low half of the fourth reference cycle. By then injection has aligned
# the ring and counter to the reference, and the pump's bias has settled from power-up.
CLOSE_CYCLE = 4

# loop gain per reference cycle, and the pump and filter values that set it
LOOP_GAIN = 0.19
I_LSB = PUMP_UNIT
C_FILTER = 1.6e-12

SAVED = ["ref_pd", "u7", "en", "up", "dn", "u0", "sel", "ref", "p7", "p0"]


def trim_code(gain_hz_per_v):
    """Pump code that gives LOOP_GAIN at the measured ring gain, as the gain calibration would set it."""
    current = LOOP_GAIN * C_FILTER * N * F_REF ** 2 / gain_hz_per_v
    return int(min(2 * TRIM_CODE_MAX, max(1, round(current / I_LSB))))


def reference_pwl(vdd):
    points = [(0.0, 0.0)]
    for k in range(CYCLES + 1):
        start = FIRST_EDGE + k * T_REF + (STEP_PS * 1e-12 if k >= STEP_CYCLE else 0.0)
        points += [(start, 0.0), (start + EDGE, vdd), (start + T_REF / 2, vdd), (start + T_REF / 2 + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(corner, band, trim, vc_preset, tstop):
    lines = [preamble(corner, "* closed loop, N = 16")]
    levels = {"bias_en": 1, "preset_en": 0, "ps0": 0, "ps1": 0, "inj_en": 1, "force_up": 0, "mode": 1}
    levels |= {f"b{bit}": level for bit, level in enumerate(band_bits(band))}
    levels |= trim_levels(trim)
    phases = "ck0 ck45 ck90 ck135 ck180 ck225 ck270 ck315"
    lines += [
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        f"vrefsrc ref_src 0 PWL({reference_pwl(corner.vdd)})",
        "xrefdrv ref_src vddl 0 ref_drv BUFx2_ASAP7_75t_R",
        "rsource ref_drv ref_in 200",
        "csource ref_in 0 1f",
    ]
    lines += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in levels.items()]
    close = FIRST_EDGE + (CLOSE_CYCLE + 0.5) * T_REF
    lines += [f"vpd_en pd_en 0 PWL(0 0 {close:.6e} 0 {close + EDGE:.6e} {corner.vdd:g})"]
    lines += [
        f"xdut ref_in bias_en preset_en ps0 ps1 pd_en inj_en force_up mode b0 b1 b2 b3 {TRIM_PINS}",
        f"+ {phases} ref_clk wrap g0 g1 g2 g3 lk_early lk_late vc vdd 0 mdll",
    ]
    lines += flop_loads(phases.split())
    lines += [f"cload_{name} {name} 0 1f" for name in ("ref_clk", "wrap", "g0", "g1", "g2", "g3", "lk_early", "lk_late")]
    ring = " ".join(f"v(xdut.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8))
    lines += [
        f".ic v(vc)={vc_preset:.6f} v(xdut.xfilter.{FILTER_NODE})={vc_preset:.6f} {ring}",
        ".options method=trap reltol=1e-5 klu",
        f".tran 1p {tstop * 1e9:.4f}n 0 1p uic",
        ".save i(vdd) v(vc) " + " ".join(f"v(xdut.{name})" for name in SAVED),
        ".end",
    ]
    return "\n".join(lines) + "\n"


FILTER_NODE = "fz"


def main():
    corner = corner_from_environment()
    target = N * F_REF
    say(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C")

    # find the lock point on the free-running ring
    band, vc_lock, gain, solve = lock_point(corner, target)
    vc_preset = solve(target * (1 + PRESET_ERROR))
    trim = trim_code(gain)
    say(f"loop: band {band}, lock at {vc_lock:.4f} V, gain {gain / 1e9:.2f} GHz/V, preset {vc_preset:.4f} V, trim {trim}")

    # run the whole transistor deck
    tstop = FIRST_EDGE + CYCLES * T_REF + 0.3e-9
    text = deck(corner, band, trim, vc_preset, tstop)
    result = simulate(corner, "loop", text, tstop)
    devices = device_count(text, [corner.netlist, ROOT / "circuits/mdll.sp"])
    say(f"loop: {result.seconds:.0f} s CPU, {result.points} points, {devices} transistors, "
        f"{result.seconds / result.points / devices * 1e6:.1f} us per device-step")

    waves = {"time": result.waves["time"], "v(vc)": result.waves["v(vc)"]}
    waves |= {f"v({name})": result.waves[f"v(xdut.{name})"] for name in SAVED}
    found = cycles(waves, N, corner.vdd)
    t_out = 1e12 / target
    residual, reasons = lock_residual(found, N, t_out)

    with open(corner.folder / "loop_cycles.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["cycle", "ref_ns", "error_ps", "edges", "up", "dn", "vc_min", "vc_max"])
        for index, cycle in enumerate(found):
            writer.writerow([index, f"{cycle.ref_time * 1e9:.4f}", "" if cycle.error_ps is None else f"{cycle.error_ps:.3f}",
                             cycle.edges, int(cycle.up_fired), int(cycle.dn_fired), f"{cycle.vc_min:.4f}", f"{cycle.vc_max:.4f}"])
            say(f"  cycle {index:2d}: error {cycle.error_ps if cycle.error_ps is None else round(cycle.error_ps, 2)} ps, "
                f"{cycle.edges} edges, up {int(cycle.up_fired)} dn {int(cycle.dn_fired)}, vc {cycle.vc_min:.4f}..{cycle.vc_max:.4f}")
    for reason in reasons:
        say(f"loop: not locked: {reason}")

    last = [cycle for cycle in found if cycle.complete][-10:]
    power = power_mw(result.waves["time"], result.waves["i(vdd)"], corner.vdd, last[0].ref_time, last[-1].ref_time + T_REF)
    print(f"lock_residual_ps = {residual:.4f}")
    print(f"power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"loop failed: {error}", file=sys.stderr)
        sys.exit(1)
