#!/usr/bin/env python3
"""Detector started with UP left on"""

import sys

from runner import MeasureError, corner_from_environment, preamble, say, simulate, trim_sources
from measure import flags
from measure.edges import pulse_time

T_REF = 4e-9
T_OUT = 250e-12
FIRST_REF = 0.2e-9
EARLY = 30e-12
CYCLES = 4
EDGE = 15e-12


def pwl(edges, vdd):
    """Rising and falling edges of a clock, as (time, rising) pairs."""
    points = [(0.0, 0.0)]
    for time, rising in sorted(edges):
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(corner, tstop):
    """The Nth ring edge comes 30 ps before every reference edge but the first, which leaves UP on."""
    vdd = corner.vdd
    refs = [FIRST_REF + k * T_REF for k in range(CYCLES)]
    ref_edges = [(r, True) for r in refs] + [(r + T_REF / 2, False) for r in refs]
    ring = [FIRST_REF - EARLY + k * T_OUT for k in range(1, round(CYCLES * T_REF / T_OUT))]
    ring_edges = [(r, True) for r in ring] + [(r + T_OUT / 2, False) for r in ring]
    nth = refs[1:]
    window = [(r - EARLY - 150e-12, True) for r in nth] + [(r - EARLY + 80e-12, False) for r in nth]

    # drive every input through an inverter, as a gate would
    lines = [preamble(corner, "* detector with UP left on"), "vdd vdd 0 {vdd}"]
    for name, edges in (("ref_pd", ref_edges), ("u7", ring_edges), ("en", window)):
        inverted = [(time, not rising) for time, rising in edges]
        lines += [
            f"v{name}_src {name}_src 0 PWL(0 {vdd:g} {pwl(inverted, vdd).split(' ', 2)[2]})",
            f"Nn_{name} {name} {name}_src 0 0 nmos_rvt l=20n nfin=2",
            f"Np_{name} {name} {name}_src vdd vdd pmos_rvt l=20n nfin=2",
        ]
    lines += [
        "vpd_en pd_en 0 {vdd}",
        "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
        "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp",
        "vvc vc 0 0.33",
        "vbias vdd ibias_src 0",
        "ibias ibias_src ibias 20u",
        "vforce force_up 0 0",
    ]
    lines += [f"vtr{bit} tr{bit} 0 {'{vdd}' if bit == 6 else 0}" for bit in range(7)] + ["vtrr trr 0 0"]
    lines += [
        "clk_early lk_early 0 1f",
        "clk_late lk_late 0 1f",
        ".options method=trap reltol=1e-5 klu",
        f".tran 0.5p {tstop * 1e9:.4f}n 0 0.5p uic",
        ".save v(up) v(dn) v(ref_pd) v(u7)",
        ".end",
    ]
    return "\n".join(lines) + "\n", refs


# Flag runs. Errors are u7 less ref_pd, in ps. The sequence holds power-up and small errors after large
# ones of either sign at the reference period. Each ladder starts from a large error of its own sign and
# steps down, so every rung finds the flag high until one clears it. 85 ps lies inside the detector's
# early range at ss (DN is cleared when u7 falls, half a ring period after it rises).
FLAG_FIRST = 1.0e-9
FLAG_SEQUENCE = [0, 0, 0, 100, 0, 5, 0, 0, -100, 0, -5, 0, 0, 30, 10, 0, 0]
FLAG_SMALL = 5
FLAG_LARGE = 85
FLAG_COARSE = list(range(6, 79, 6))
FLAG_LADDER_PERIOD = 0.6e-9
FLAG_TRIM = 72
FLAG_VC = 0.33
FLAG_STEP = "5p"


def flag_deck(corner, errors_ps, period, title="* detector window flags", first=FLAG_FIRST):
    """pfd, cp and bias as the top level holds them, ref_pd and u7 each from a kit buffer through two tap
    inverters, en from a kit buffer and each flag on a tap load. One comparison a reference cycle."""
    vdd = corner.vdd
    refs = [first + k * period for k in range(len(errors_ps))]
    ref_edges = [(r, True) for r in refs] + [(r + period / 2, False) for r in refs]
    ring_edges, window = [], []
    for r, error in zip(refs, errors_ps):
        nth = r + error * 1e-12
        ring_edges += [(nth + j * T_OUT, True) for j in (-1, 0)] + [(nth + (j + 0.5) * T_OUT, False) for j in (-1, 0)]
        window += [(nth - 150e-12, True), (nth + 80e-12, False)]

    lines = [preamble(corner, title), "vdd vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}", "vpd_en pd_en 0 {vdd}",
             "vforce force_up 0 0", f"vvc vc 0 {FLAG_VC}"]
    for name, edges in (("ref_pd", ref_edges), ("u7", ring_edges)):
        lines += [f"v{name}_src {name}_drv 0 PWL({pwl(edges, vdd)})", f"x{name}_src {name}_drv vdd 0 {name}_src BUFx2_ASAP7_75t_R",
                  f"x{name}_tap {name}_src {name}_t vdd 0 taps_inverter",
                  f"x{name}_buf {name}_t {name} vdd 0 taps_inverter"]
    lines += [f"ven_src en_drv 0 PWL({pwl(window, vdd)})", "xen_buf en_drv vdd 0 en BUFx2_ASAP7_75t_R",
              "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
              "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp",
              "xbias bias_en ibias vlo vmid vhi vdd 0 bias",
              "xload_early lk_early vdd 0 mdll_tapload", "xload_late lk_late vdd 0 mdll_tapload"]
    lines += trim_sources(FLAG_TRIM)
    stop = refs[-1] + 0.6 * period
    # Gear integration, since trap stopped flag runs at ff on a too-small step at an input edge
    lines += [".options method=gear reltol=1e-5 abstol=1e-10 klu", f".tran 1p {stop * 1e9:.4f}n 0 {FLAG_STEP} uic",
              ".save v(lk_early) v(lk_late) v(ref_pd) v(u7)", ".end"]
    return "\n".join(lines) + "\n", refs, stop


def flag_readings(corner, name, errors_ps, period):
    """Both flags read at each reference cycle's falling edge; returns them and the run's CPU seconds."""
    text, refs, stop = flag_deck(corner, errors_ps, period)
    result = simulate(corner, name, text, stop)
    t, waves = result.waves["time"], result.waves
    times = [r + period / 2 for r in refs]
    early = flags.states(flags.levels_at(t, waves["v(lk_early)"], times), corner.vdd)
    late = flags.states(flags.levels_at(t, waves["v(lk_late)"], times), corner.vdd)
    return early, late, result.seconds


def ladder_run(corner, name, late_rungs, early_rungs):
    """A large error and then the rungs from the largest down, late and then early; returns each side's readings
    in the order of its rungs, and CPU seconds."""
    late_down, early_down = sorted(late_rungs, reverse=True), sorted(early_rungs, reverse=True)
    errors = [FLAG_LARGE] + late_down + [-FLAG_LARGE] + [-rung for rung in early_down]
    early, late, seconds = flag_readings(corner, name, errors, FLAG_LADDER_PERIOD)
    turn = len(late_down) + 1
    if late[0] is not True or early[0] is not False or early[turn] is not True or late[turn] is not False:
        raise MeasureError(f"{name}: a {FLAG_LARGE} ps error did not raise its own flag alone")
    late_side, early_side = dict(zip(late_down, late[1:turn])), dict(zip(early_down, early[turn + 1:]))
    return [late_side[rung] for rung in late_rungs], [early_side[rung] for rung in early_rungs], seconds


def flag_thresholds(corner, prefix="flag_ladder"):
    """Late and early flag thresholds in ps from a coarse ladder and a 1 ps ladder inside its step, and CPU seconds."""
    coarse = {}
    coarse["late"], coarse["early"], seconds = ladder_run(corner, f"{prefix}_coarse", FLAG_COARSE, FLAG_COARSE)
    fine = {}
    for side in ("late", "early"):
        low, high = flags.bracket(FLAG_COARSE, coarse[side])
        fine[side] = list(range(int(low) + 1, int(high)))
    readings = {}
    readings["late"], readings["early"], more = ladder_run(corner, f"{prefix}_fine", fine["late"], fine["early"])
    found = {}
    for side in ("late", "early"):
        rungs = sorted(zip(FLAG_COARSE + fine[side], coarse[side] + readings[side]))
        found[side] = flags.threshold([rung for rung, _ in rungs], [reading for _, reading in rungs])
        say(f"  {side} flag: " + " ".join(f"{rung}{'H' if reading else 'L'}" for rung, reading in rungs))
    return found["late"], found["early"], seconds + more


def main():
    corner = corner_from_environment()

    # UP left on, ring early in every later cycle
    tstop = FIRST_REF + (CYCLES - 0.5) * T_REF
    text, refs = deck(corner, tstop)
    result = simulate(corner, "detector", text, tstop)
    t, waves = result.waves["time"], result.waves

    # net UP time around each reference edge after the first
    nets = []
    for r in refs[1:]:
        up = pulse_time(t, waves["v(up)"], corner.vdd, r - T_REF / 2 + 0.1e-9, min(r + T_REF / 2 - 0.1e-9, t[-1]))
        dn = pulse_time(t, waves["v(dn)"], corner.vdd, r - T_REF / 2 + 0.1e-9, min(r + T_REF / 2 - 0.1e-9, t[-1]))
        nets.append((up - dn) * 1e12)
        say(f"detector: reference at {r * 1e9:.2f} ns, UP {up * 1e12:.1f} ps, DN {dn * 1e12:.1f} ps")
    print(f"net_up_ps = {max(nets):.2f}", flush=True)

    # flags at power-up and after large errors, at the reference period
    early, late, _ = flag_readings(corner, "flags", FLAG_SEQUENCE, T_REF)
    for error, high_early, high_late in zip(FLAG_SEQUENCE, early, late):
        say(f"flags: error {error:+4d} ps, lk_early {flags.label(high_early)}, lk_late {flags.label(high_late)}")
    uncleared, judged = flags.uncleared(FLAG_SEQUENCE, early, late, FLAG_SMALL)
    say(f"flags: {uncleared} of {judged} cycles within {FLAG_SMALL} ps leave a flag up")
    print(f"flag_uncleared = {uncleared}", flush=True)

    # thresholds, each rung after a large error
    try:
        late_ps, early_ps, _ = flag_thresholds(corner)
    except MeasureError as error:
        say(f"flag thresholds not measured: {error}")
    else:
        print(f"flag_late_ps = {late_ps:.1f}", flush=True)
        print(f"flag_early_ps = {early_ps:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"detector failed: {error}", file=sys.stderr)
        sys.exit(1)
