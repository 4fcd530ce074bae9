#!/usr/bin/env python3
"""Select timing against both multiplexer inputs"""

import sys
from dataclasses import dataclass

import numpy as np

from runner import MeasureError, ROOT, corner_from_environment, device_count, flop_loads, preamble, say, simulate
from ringcurve import PHASES, band_bits
from measure.edges import crossings
from measure.select import MARGINS, select_margins, worst

F_REF = 250e6
T_REF = 1 / F_REF
MODES = {1: 16, 0: 12}
STEPS = (-20e-12, 20e-12)
PLACEMENT = 3e-12
SOURCE_EDGE = 20e-12
MAX_STEP = 1e-12
NODES = " ".join(f"p{k}" for k in range(8))
TAPS = " ".join(f"t{k}" for k in range(8))
INTERNAL = " ".join(f"u{k}" for k in range(8))

# Gray sequences of the counter, the last state 1000 at the end
SEQUENCES = {
    1: "0000 0001 0011 0010 0110 0111 0101 0100 1100 1101 1111 1110 1010 1011 1001 1000".split(),
    0: "0000 0001 0011 0010 0110 0100 1100 1101 1111 1110 1010 1000".split(),
}

# The frequency search stands each kit flop in with its clock-pin charge (0.22 fF) and wiring (0.25 fF).
# Against the deck with the flops this moved the frequency of the first ring by under 0.01 % at tt.
FLOP_CLOCK_CHARGE = "0.47f"

# The ring's bias settles within about 0.8 ns of its .ic start. The free run times its periods after
# 0.9 ns, and the held runs meet the reference in the first cycle that starts after that. The free run's
# own reference edge comes late, after that cycle.
FREE_NS = 2.0
SETTLE_NS = 0.9
FREE_REF_NS = 1.9

# The reference is placed against the ring's own Nth edge, so the frequency only sets the stage delay
TOLERANCE = 5e-3

# Every run starts from .ic with uic. The OSDI devices then begin without their charge, and the first
# time step throws each floating node by up to about 0.3 V, so the counter starts from every one of its
# nodes as a run of the counter alone leaves them, never from its state bits alone.
OPTIONS = ".options method=trap reltol=1e-4 klu"

FREE_RUNS = {}


@dataclass
class Lock:
    band: int
    vc: float
    hertz: float
    rises: np.ndarray
    fb: np.ndarray
    ref_delay: float

    @property
    def cycle(self):
        """The first cycle, counted from 1, that starts after the bias has settled."""
        return int(np.count_nonzero(self.rises < SETTLE_NS * 1e-9)) + 1

    def own_fb(self):
        """The ring's own fb rising edge in that cycle."""
        after = self.fb[self.fb > self.rises[self.cycle - 1]]
        if not len(after):
            raise MeasureError(f"the free run has no fb edge in cycle {self.cycle}")
        return after[0]


def reference_chain(times, vdd):
    """Kit buffer driven by a source with the given rising edges, through 200 ohm into refbuf."""
    points = [(0.0, 0.0)]
    for start in times:
        points += [(start - SOURCE_EDGE / 2, 0.0), (start + SOURCE_EDGE / 2, vdd),
                   (start + T_REF / 2 - SOURCE_EDGE / 2, vdd), (start + T_REF / 2 + SOURCE_EDGE / 2, 0.0)]
    return [
        f"vrefsrc ref_src 0 PWL({' '.join(f'{t:.6e} {v:g}' for t, v in points)})",
        "xrefdrv ref_src vddl 0 ref_drv BUFx2_ASAP7_75t_R",
        "rsource ref_drv ref_in 200",
        "csource ref_in 0 1f",
        "xrefbuf ref_in ref refb ref_pd ref_clk vdd 0 refbuf",
        "cload_ref_clk ref_clk 0 1f",
    ]


def ring_ic():
    """Ring frozen just before p0 rises."""
    return ".ic " + " ".join(f"v(p{k})={'{vdd}' if k >= 4 else 0}" for k in range(8))


def free_deck(corner, band, vc, tstop):
    """Ring on a fixed vc with the select held on the loop input, its taps and loads, and the reference chain."""
    lines = [preamble(corner, f"* free ring, band {band}, vc {vc:.4f} V")]
    lines += ["vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}", f"vvc vc 0 {vc:.6f}", "vsel sel 0 0", "vselb selb 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(band_bits(band))]
    lines += reference_chain([FREE_REF_NS * 1e-9], corner.vdd)
    lines += [
        f"xring vc b0 b1 b2 b3 sel selb ref refb {NODES} vdd 0 ring",
        f"xtaps {NODES} {TAPS} {INTERNAL} vdd 0 taps",
        f"xoutbuf {TAPS} {' '.join(PHASES)} vdd 0 outbuf",
        "xloadref ref_pd vdd 0 mdll_tapload",
    ]
    lines += [f"xload{k} u{k} vdd 0 mdll_tapload" for k in range(8)]
    lines += [f"cflop{k} {clock} 0 {FLOP_CLOCK_CHARGE}" for k, clock in enumerate(PHASES)]
    lines += [
        ring_ic(),
        OPTIONS,
        f".tran 1p {tstop * 1e9:.4f}n 0 2p uic",
        ".save v(p0) v(p7) v(ref_src) v(ref)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def free_run(corner, band, vc, tag, edit=None):
    """(frequency, Lock or None, CPU seconds) of the free ring, 0 Hz if it is too slow to time.

    edit, when given, rewrites the deck (a seeded copy of the blocks); such runs are never reused.
    """
    key = (corner.name, band, round(vc, 6))
    if edit is None and key in FREE_RUNS:
        return FREE_RUNS[key][:2] + (0.0,)
    tstop = FREE_NS * 1e-9
    name = f"{tag}_b{band}_{round(vc * 1e5):05d}"
    text = free_deck(corner, band, vc, tstop)
    result = simulate(corner, name, edit(text) if edit else text, tstop)
    t, waves = result.waves["time"], result.waves
    rises = crossings(t, waves["v(p0)"], corner.vdd / 2)
    late = rises[rises >= SETTLE_NS * 1e-9]
    if len(late) < 3:
        say(f"  band {band:2d} vc {vc:.5f} V: stopped or too slow, {len(late)} edges after {SETTLE_NS} ns")
        if edit is not None:
            return 0.0, None, result.seconds
        FREE_RUNS[key] = (0.0, None, result.seconds)
        return FREE_RUNS[key]
    hertz = (len(late) - 1) / (late[-1] - late[0])
    fb = crossings(t, waves["v(p7)"], corner.vdd / 2)
    source = crossings(t, waves["v(ref_src)"], corner.vdd / 2)
    ref = crossings(t, waves["v(ref)"], corner.vdd / 2)
    ref = ref[ref > source[-1]] if len(source) else ref[:0]
    if not len(ref):
        raise MeasureError("no reference edge reached the multiplexer in the free run")
    say(f"  band {band:2d} vc {vc:.5f} V: {hertz / 1e9:.5f} GHz ({result.seconds:.1f} s CPU, {result.points} points)")
    run = (hertz, Lock(band, vc, hertz, rises, fb, ref[0] - source[-1]), result.seconds)
    if edit is None:
        FREE_RUNS[key] = run
    return run


def find_lock(corner, target, tolerance=TOLERANCE):
    """Band search at vmid, then a search on vc for the ring to run at target within tolerance."""
    vmid = 0.333 * corner.vdd / 0.70
    seconds = 0.0
    tried = {}
    low, high = 0, 15
    while low <= high:
        band = (low + high) // 2
        tried[band] = free_run(corner, band, vmid, "search")
        seconds += tried[band][2]
        if tried[band][0] > target:
            low = band + 1
        else:
            high = band - 1
    band = min(tried, key=lambda code: abs(tried[code][0] - target))

    # take secant steps on vc, bisecting instead once the target is bracketed and a step leaves the bracket
    vc, run = vmid, tried[band]
    previous = below = above = None
    for attempt in range(12):
        hertz = run[0]
        if abs(hertz / target - 1) < tolerance:
            say(f"lock: band {band}, vc {vc:.5f} V, {hertz / 1e9:.5f} GHz, {seconds:.0f} s CPU for the search")
            return run[1], seconds
        if hertz < target and (below is None or hertz > below[1]):
            below = (vc, hertz)
        if hertz >= target and (above is None or hertz < above[1]):
            above = (vc, hertz)
        step = 0.02 if hertz < target else -0.02
        if previous is not None and hertz > 0 and previous[1] > 0 and hertz != previous[1]:
            step = (target - hertz) * (vc - previous[0]) / (hertz - previous[1])
        candidate = vc + float(np.clip(step, -0.05, 0.05))
        if below and above and not min(below[0], above[0]) < candidate < max(below[0], above[0]):
            candidate = (below[0] + above[0]) / 2
        previous = (vc, hertz)
        vc = candidate
        run = free_run(corner, band, vc, "lock")
        seconds += run[2]
    raise MeasureError(f"band {band}: no vc gives {target / 1e9:.4f} GHz within {tolerance:.0e}")


def counter_state(corner, mode, hertz, before):
    """Every counter node the given number of states before the last, u0 and u3 low, from a clocked run of
    the counter alone.

    u0 and u3 come from inverters as the taps drive them, at the ring's rate and phases.
    """
    n = MODES[mode]
    period = 1 / hertz
    stage = period / 8
    cycles = n + before + 3
    tstop = cycles * period

    def clock(rise, fall):
        points = [(0.0, corner.vdd)]
        for k in range(cycles):
            for time, level in ((k * period + rise, 0.0), (k * period + fall, corner.vdd)):
                points += [(time - SOURCE_EDGE / 2, points[-1][1]), (time + SOURCE_EDGE / 2, level)]
        return " ".join(f"{t:.6e} {v:g}" for t, v in points)

    lines = [preamble(corner, f"* counter alone, N = {n}"), "vdd vdd 0 {vdd}",
             f"vu0 s0 0 PWL({clock(stage, 5 * stage)})", f"vu3 s3 0 PWL({clock(4 * stage, 7.5 * stage)})",
             "xdrive0 s0 u0 vdd 0 taps_inverter", "xdrive3 s3 u3 vdd 0 taps_inverter",
             f"vmode mode 0 {'{vdd}' if mode else 0}", "vinj_en inj_en 0 {vdd}",
             "xcounter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd 0 counter",
             "csel sel 0 125f", "cselb selb 0 125f", "cen en 0 0.5f"]
    lines += [f"cload_{name} {name} 0 1f" for name in ("wrap", "g0", "g1", "g2", "g3")]
    lines += [OPTIONS, f".tran 1p {tstop * 1e9:.4f}n 0 2p uic", ".save all", ".end"]
    result = simulate(corner, f"counter_n{n}", "\n".join(lines) + "\n", tstop)
    t, waves = result.waves["time"], result.waves

    # sample half a stage before the u0 edge that many before the entry into the last state
    entries = crossings(t, waves["v(xcounter.last)"], corner.vdd / 2)
    clocks = crossings(t, waves["v(u0)"], corner.vdd / 2)
    entries = entries[entries > (before + 1) * period]
    if not len(entries):
        raise MeasureError(f"the counter alone never reached its last state in {cycles} cycles")
    edge = clocks[clocks < entries[0]][-before]
    state = {name[2:-1]: float(np.interp(edge - stage / 2, t, wave)) for name, wave in waves.items()
             if name.startswith("v(") and "#" not in name}
    bits = "".join("1" if state[f"g{bit}"] > corner.vdd / 2 else "0" for bit in (3, 2, 1, 0))
    wanted = SEQUENCES[mode][-1 - before]
    if bits != wanted:
        raise MeasureError(f"the counter alone held {bits} {before} states before its last, not {wanted}")
    say(f"  counter alone: state {bits} sampled at {(edge - stage / 2) * 1e9:.3f} ns ({result.seconds:.1f} s CPU)")
    skip = {"u0", "u3", "s0", "s3", "mode", "inj_en", "vdd"}
    return {node: value for node, value in state.items() if node not in skip}, result.seconds


def held_deck(corner, mode, lock, state, ref_times, tstop, detector=False, saved=(), max_step=MAX_STEP):
    """Ring held on vc with injection on, counter, taps with their loads and the reference chain.

    The counter starts from state. With detector set, the detector and pump load u7 and ref_pd, the pump
    working into the held vc.
    """
    title = "detector, " if detector else ""
    lines = [preamble(corner, f"* held ring with {title}N = {MODES[mode]}")]
    lines += ["vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}", f"vvc vc 0 {lock.vc:.6f}",
              f"vmode mode 0 {'{vdd}' if mode else 0}", "vinj_en inj_en 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(band_bits(lock.band))]
    lines += reference_chain(ref_times, corner.vdd)
    lines += [
        f"xring vc b0 b1 b2 b3 sel selb ref refb {NODES} vdd 0 ring",
        f"xtaps {NODES} {TAPS} {INTERNAL} vdd 0 taps",
        f"xoutbuf {TAPS} {' '.join(PHASES)} vdd 0 outbuf",
        "xcounter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd 0 counter",
    ]
    lines += [f"xload{k} u{k} vdd 0 mdll_tapload" for k in (1, 2, 4, 5, 6)]
    if detector:
        lines += [
            "vpd_en pd_en 0 {vdd}",
            "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
            "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp",
            "vbias vdd ibias_src 0",
            "ibias ibias_src ibias 20u",
            "vforce force_up 0 0",
            "clk_early lk_early 0 1f",
            "clk_late lk_late 0 1f",
        ]
        lines += [f"vtr{bit} tr{bit} 0 {'{vdd}' if bit == 6 else 0}" for bit in range(7)] + ["vtrr trr 0 0"]
    else:
        lines += ["xload7 u7 vdd 0 mdll_tapload", "xloadref ref_pd vdd 0 mdll_tapload"]
    lines += flop_loads(PHASES)
    lines += [f"cload_{name} {name} 0 1f" for name in ("wrap", "g0", "g1", "g2", "g3")]
    lines += [ring_ic()]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(state.items())]
    lines += [
        OPTIONS,
        f".tran 1p {tstop * 1e9:.4f}n 0 {max_step * 1e12:g}p uic",
        ".save " + " ".join(f"v({name})" for name in ("ref", "p7", "sel", "selb", "u0", "u4", "en") + tuple(saved)),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_run(corner, mode, lock, state, name, arrival, tstop, edit=None, **options):
    """One held run whose reference reaches the multiplexer at arrival.

    The counter must enter its last state in the cycle that holds the ring's own Nth edge, or it started
    out of step with the ring. edit, when given, rewrites the deck.
    """
    text = held_deck(corner, mode, lock, state, [arrival - lock.ref_delay], tstop, **options)
    if edit is not None:
        text = edit(text)
    result = simulate(corner, name, text, tstop)
    devices = device_count(text, [corner.netlist, ROOT / "circuits/mdll.sp"])
    say(f"  {name}: {result.seconds:.1f} s CPU, {result.points} points, {devices} transistors, "
        f"{result.seconds / result.points / devices * 1e6:.1f} us per device-step")
    t, waves = result.waves["time"], result.waves
    enables = crossings(t, waves["v(en)"], corner.vdd / 2)
    start, own = lock.rises[lock.cycle - 1], lock.own_fb()
    if not np.any((enables > start) & (enables < own)):
        raise MeasureError(f"{name}: en did not rise in the cycle of the ring's own Nth edge, so the counter started out of step")
    return result


def run_mode(corner, mode, shift=0.0):
    """Margins with the reference 20 ps early and 20 ps late against the ring's own Nth edge.

    shift is a first guess of how far the reference must be moved from the free run's timing.
    """
    n = MODES[mode]
    target = n * F_REF
    lock, seconds = find_lock(corner, target)
    state, state_seconds = counter_state(corner, mode, lock.hertz, lock.cycle)
    seconds += state_seconds
    own = lock.own_fb()

    # place the reference from the free run, then shift it by what a held run shows, since the
    # reference buffer is slower into an open multiplexer and the held ring drifts a little from the free one
    rows = []
    for step in STEPS:
        for attempt in range(3):
            arrival = own + step + shift
            name = f"dr2_n{n}_{'early' if step < 0 else 'late'}_{attempt}"
            result = held_run(corner, mode, lock, state, name, arrival, arrival + 0.35e-9)
            seconds += result.seconds
            waves = result.waves
            row = select_margins(waves["time"], waves["v(ref)"], waves["v(p7)"], waves["v(sel)"], waves["v(selb)"],
                                 corner.vdd, [arrival], 1 / target)[0]
            error = row["fb_after_ref"] + step
            say(f"dr2: N = {n}, reference {abs(step) * 1e12:.0f} ps {'early' if step < 0 else 'late'}, "
                f"placed {shift * 1e12:+.1f} ps off the free run: "
                + ", ".join(f"{key} {value * 1e12:.1f} ps" for key, value in row.items()))
            if abs(error) <= PLACEMENT:
                break
            shift += error
        else:
            raise MeasureError(f"N = {n}: the reference could not be placed within {PLACEMENT * 1e12:.0f} ps of {step * 1e12:+.0f} ps")
        rows.append(row)
    return worst(rows), lock, seconds, shift


def main():
    corner = corner_from_environment()
    say(f"dr2: corner {corner.name}, {corner.vdd} V, {corner.temp} C")
    worst_all = {}
    total = 0.0
    shift = 0.0
    for mode, n in MODES.items():
        margins, lock, seconds, shift = run_mode(corner, mode, shift)
        total += seconds
        print(f"dr2_n{n}_band = {lock.band}")
        print(f"dr2_n{n}_vc = {lock.vc:.4f}")
        for key in MARGINS:
            print(f"dr2_n{n}_{key}_ps = {margins[key] * 1e12:.1f}")
            worst_all[key] = min(worst_all.get(key, np.inf), margins[key])
        say(f"dr2: N = {n} took {seconds:.0f} s CPU in all")
    least = min(worst_all.values()) * 1e12
    print(f"dr2_worst_margin_ps = {least:.1f}")
    say(f"dr2: {total:.0f} s CPU in all; " + ("every margin is positive" if least > 0
                                             else "FAIL, the select switches while an input is at the other level"))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"dr2 failed: {error}", file=sys.stderr)
        sys.exit(1)
