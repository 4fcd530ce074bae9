#!/usr/bin/env python3
"""Static phase error of detector, pump and multiplexer"""

import argparse
import re
import sys

import numpy as np

from runner import ROOT, MeasureError, corner_from_environment, device_count, preamble, say, simulate, trim_levels
from model.plant import PUMP_UNIT, TRIM_CODE_MAX
from loopmodel import filter_values
from ringcurve import band_bits
from measure.edges import crossings
from measure.mismatch import SIGMA_ONE_FIN, seeded_copies
from measure.offset import (charge_per_cycle, injection, lock_figures, nearest_edge, ripple_shift, value_at, worst,
                            worst_item)

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
TARGET = N * F_REF
VC_MID = 0.333
VC_SIDES = (0.28, 0.38)
SECANT_SPAN = 0.04

# pump code from the ring's gain, as the gain calibration sets it
LOOP_GAIN = 0.19
C_LOOP = 1.6e-12
I_LSB = PUMP_UNIT

# Free-running ring for the lock point. The ring's bias takes about 0.8 ns to settle from its .ic start,
# so periods are timed after 0.9 ns.
RING_NS = 2.0
RING_FROM_NS = 0.9

# Each comparison has a run of its own. The ring starts held at the multiplexer, the launch disturbs
# its bias for up to about 150 ps at ss, and the comparison comes WARMUP periods later, followed by one
# free cycle. The ring's next edge after an injection follows the injection's timing by up to twice
# the reference's own move at ss, so comparisons in one run could not be placed; in runs of their own the
# ring's edge does not depend on the reference. A run with the launch alone finds the ring's own edge,
# and the comparisons are placed around it at the errors below (ps), around the detector's zero, each
# kept when it lands within REUSE_PS of its target.
WARMUP = 3
TARGETS_PS = (-4.0, 1.0, 6.0)
REUSE_PS = 1.5
EXTRA_RUNS = 3
LAUNCH = 100e-12

# A seed's detector and pump are first run alone at two errors, from inverters with 20 ps source
# edges, which finds its zero to about a ps at a tenth of a comparison's cost. Its comparisons are
# centred there, or on its first comparison where that lands within RECENTRE_PS of the zero.
PROBE_ERRORS_PS = (0.0, 10.0)
PROBE_AT = 300e-12
RECENTRE_PS = 3.5

# The reference reaches the multiplexer 47 ps (tt) to 65 ps (ss) after the source in a free run, and
# later into an open multiplexer.
BUFFER_GUESS = 60e-12
EDGE = 20e-12
SETTLE_NS = 200

# Against a 1 ps step, a 2 ps step moved the detector's zero by 0.13 ps and the path figures by under
# 0.07 ps at tt, at 60 % of the cost.
STEP = "2p"

# Threshold offsets of 15 mV / sqrt(nfin) on every transistor of the blocks, from seeds 1 to --seeds
# (5 in CI, 20 in make mismatch)
SEEDS_IN_CI = 5

# Blocks that carry offsets, by instance name. Every tap load gets its own copy; the kit's reference
# driver is the source, not a block.
BLOCKS = {"xring": "ring", "xtaps": "taps", "xoutbuf": "outbuf", "xrefbuf": "refbuf", "xpfd": "pfd",
          "xcp": "cp"} | {f"xload{k}": "mdll_tapload" for k in range(8)}
KIT_CELLS = ("BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")

# A seed's lock point starts from the nominal one, and its first step is at least this, so that its
# own gain comes from two distinct points
SEED_MIN_STEP = 0.001

PHASES = ["ck0", "ck45", "ck90", "ck135", "ck180", "ck225", "ck270", "ck315"]
# The kit flop's clock pin takes 0.470 fF of charge per volt (extracted, tt); a capacitor stands in
# for each flop, two stages away from the ring node under test.
FLOP_PIN = "0.47f"


def trim_code(gain):
    current = LOOP_GAIN * C_LOOP * N * F_REF ** 2 / gain
    return int(min(2 * TRIM_CODE_MAX, max(1, round(current / I_LSB))))


class Blocks:
    """The subcircuits that a deck's block instances use: the nominal cells, or one seed's copies."""

    def __init__(self, prefix="", copies="", names=None):
        self.prefix = prefix
        self.copies = copies
        self.names = names or {}
        self.step = STEP

    @classmethod
    def seeded(cls, corner, seed):
        library = corner.netlist.read_text() + "\n" + (ROOT / "circuits/mdll.sp").read_text()
        copies, names, drawn = seeded_copies(library, BLOCKS, seed, keep=KIT_CELLS, one_fin=SIGMA_ONE_FIN)
        spread = np.array(list(drawn.values()))
        say(f"spe: seed {seed}: {len(drawn)} devices, offsets {spread.min() * 1e3:+.1f} to {spread.max() * 1e3:+.1f} mV, "
            f"sigma {np.std(spread) * 1e3:.2f} mV")
        return cls(f"seed{seed}_", copies, names)

    def deck(self, text):
        """The deck with every block instance on its copy and the copies after the preamble."""
        if not self.names:
            return text
        cells = set(BLOCKS.values())
        lines = []
        for line in text.splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith("x"):
                where = max(k for k, word in enumerate(words) if "=" not in word)
                if words[0] in self.names:
                    if words[where] != BLOCKS[words[0]]:
                        raise MeasureError(f"instance {words[0]} is a {words[where]}, its copy a {BLOCKS[words[0]]}")
                    words[where] = self.names[words[0]]
                    line = " ".join(words)
                elif words[where] in cells:
                    raise MeasureError(f"instance {words[0]} of {words[where]} has no seeded copy")
            lines.append(line)
        anchor = next((k for k, line in enumerate(lines) if line.startswith(".param cwire")), None)
        if anchor is None:
            raise MeasureError("the deck has no wire-load parameter line to place the seeded copies after")
        lines[anchor + 1:anchor + 1] = self.copies.splitlines()
        return "\n".join(lines) + "\n"

    def run(self, corner, name, text, tstop):
        return simulate(corner, self.prefix + name, self.deck(text), tstop)


NOMINAL = Blocks()


def ring_lines(vc_node, loaded=range(7)):
    """Ring, taps, output buffers with flop-pin loads, and the standard load on the given internal taps."""
    nodes = " ".join(f"p{k}" for k in range(8))
    taps = " ".join(f"t{k}" for k in range(8))
    internal = " ".join(f"u{k}" for k in range(8))
    lines = [
        f"xring {vc_node} b0 b1 b2 b3 sel selb ref refb {nodes} vdd 0 ring",
        f"xtaps {nodes} {taps} {internal} vdd 0 taps",
        f"xoutbuf {taps} {' '.join(PHASES)} vdd 0 outbuf",
    ]
    lines += [f"xload{k} u{k} vdd 0 mdll_tapload" for k in loaded]
    lines += [f"cpin_{name} {name} 0 {FLOP_PIN}" for name in PHASES]
    return lines


def level_lines(names_levels):
    return [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in names_levels]


RING_START = ".ic " + " ".join(f"v(p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8))


def ring_frequency(corner, band, vc, blocks=NOMINAL):
    """Free-running frequency with the multiplexer on the loop input."""
    lines = [preamble(corner, f"* free ring, band {band}, vc {vc:.4f} V"), "vdd vdd 0 {vdd}", f"vvc vc 0 {vc:.6f}"]
    lines += level_lines([("sel", 0), ("selb", 1), ("ref", 0), ("refb", 1)])
    lines += level_lines([(f"b{bit}", level) for bit, level in enumerate(band_bits(band))])
    lines += ring_lines("vc") + ["xload7 u7 vdd 0 mdll_tapload"]
    lines += [RING_START, ".options method=trap reltol=1e-4 klu", f".tran 1p {RING_NS:g}n 0 {STEP} uic",
              ".save v(p7)", ".end"]
    result = blocks.run(corner, f"ring_b{band}_{round(vc * 1e4):04d}", "\n".join(lines) + "\n", RING_NS * 1e-9)
    t, v = result.waves["time"], result.waves["v(p7)"]
    edges = crossings(t, v, corner.vdd / 2)
    edges = edges[edges > RING_FROM_NS * 1e-9]
    hertz = (len(edges) - 1) / (edges[-1] - edges[0]) if len(edges) >= 2 else 0.0
    say(f"  band {band:2d} vc {vc:.4f} V: {hertz / 1e9:.4f} GHz ({result.seconds:.1f} s CPU)")
    return hertz, result.seconds


def lock_point(corner):
    """Band nearest 4.0 GHz at VC_MID, then the control voltage for 4.0 GHz by secant steps."""
    seconds = 0.0
    low, high, tried = 0, 15, {}
    while low <= high:
        band = (low + high) // 2
        tried[band], cpu = ring_frequency(corner, band, VC_MID)
        seconds += cpu
        if tried[band] > TARGET:
            low = band + 1
        else:
            high = band - 1
    band = min(tried, key=lambda code: abs(tried[code] - TARGET))
    if tried[band] <= 0:
        raise MeasureError(f"the ring does not run in band {band} at {VC_MID} V")

    vc = VC_MID + (SECANT_SPAN if tried[band] < TARGET else -SECANT_SPAN)
    band, vc, hertz, gain, cpu = secant(corner, NOMINAL, band, {VC_MID: tried[band]}, vc)
    return band, vc, hertz, gain, seconds + cpu


def seed_lock(corner, blocks, band, vc_nominal, gain_nominal):
    """The seed's own control voltage for 4.0 GHz in the nominal band, by secant steps from the nominal one."""
    hertz, seconds = ring_frequency(corner, band, vc_nominal, blocks)
    step = (TARGET - hertz) / gain_nominal
    step = step if abs(step) >= SEED_MIN_STEP else np.copysign(SEED_MIN_STEP, TARGET - hertz)
    band, vc, hertz, gain, cpu = secant(corner, blocks, band, {vc_nominal: hertz}, round(vc_nominal + step, 4))
    return band, vc, hertz, gain, seconds + cpu


def secant(corner, blocks, band, points, vc):
    """Secant steps on vc from the points so far, between the nearest points on either side once the
    target is bracketed."""
    seconds = 0.0
    for _ in range(5):
        points[vc], cpu = ring_frequency(corner, band, vc, blocks)
        seconds += cpu
        below = [v for v in points if points[v] < TARGET]
        above = [v for v in points if points[v] >= TARGET]
        if below and above:
            near = [max(below, key=points.get), min(above, key=points.get)]
        else:
            near = sorted(points, key=lambda v: abs(points[v] - TARGET))[:2]
        (v1, f1), (v2, f2) = sorted((v, points[v]) for v in near)
        if f2 <= f1:
            raise MeasureError(f"band {band}: frequency does not rise with vc ({f1:.4g} Hz at {v1} V, {f2:.4g} Hz at {v2} V)")
        gain = (f2 - f1) / (v2 - v1)
        if abs(points[vc] - TARGET) < 0.01 * TARGET:
            return band, vc, points[vc], gain, seconds
        vc = round(v1 + (TARGET - f1) / gain, 4)
        if not 0.15 <= vc <= 0.5:
            raise MeasureError(f"band {band}: 4.0 GHz needs vc = {vc:.3f} V")
    raise MeasureError(f"band {band}: no vc within 1 % of 4.0 GHz after five steps")


def pump_state(corner, vc, trim, blocks=NOMINAL):
    """Node voltages of the detector and pump settled at one vc, with the detector held reset."""
    lines = [preamble(corner, f"* pump settling at vc {vc:.4f} V"), "vdd vdd 0 {vdd}"]
    lines += level_lines([("ref_pd", 0), ("u7", 1), ("en", 0), ("pd_en", 0)])
    lines += pump_lines(vc, trim)

    # start dump at vc, which saves the slowest part of the settling
    lines += [f".ic v(xcp.dump)={vc:.6f}", ".options method=trap reltol=1e-5 klu",
              f".tran 1p {SETTLE_NS}n 0 50p uic", ".save all", ".end"]
    result = blocks.run(corner, f"settle_{round(vc * 1e4):04d}", "\n".join(lines) + "\n", SETTLE_NS * 1e-9)
    waves = result.waves
    state = {name[2:-1]: float(wave[-1]) for name, wave in waves.items()
             if name.startswith("v(") and "#" not in name
             and (name.startswith(("v(xcp.", "v(xpfd.")) or name[2:-1] in PUMP_NODES)}
    late = waves["time"] > (SETTLE_NS - 5) * 1e-9
    drift = max(float(np.ptp(waves[f"v(xcp.{node})"][late])) for node in ("vbp", "vbn", "dump"))
    if drift > 1e-3:
        raise MeasureError(f"pump bias still moves by {drift * 1e3:.2f} mV after {SETTLE_NS} ns at vc {vc} V")
    # average over time, since the trapezoidal rule leaves the source current alternating step by step
    idle = float(np.trapezoid(waves["i(vvc)"][late], waves["time"][late]) / np.ptp(waves["time"][late]))
    return state, idle, result.seconds


PUMP_NODES = {"up", "upb", "dn", "dnb", "lk_early", "lk_late", "ibias"}


def pump_lines(vc, trim):
    lines = [
        "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
        "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp",
        f"vvc vc 0 {vc:.6f}",
        "vbias vdd ibias_src 0",
        "ibias ibias_src ibias 20u",
        "vforce_up force_up 0 0",
        "clk_early lk_early 0 1f",
        "clk_late lk_late 0 1f",
    ]
    return lines + level_lines(list(trim_levels(trim).items()))


def driven(name, edges, vdd, fins, flavour):
    """A control driven through an inverter from a source with 20 ps edges, as a gate would drive it."""
    points = [(0.0, edges[0][1])]
    for time, high in edges[1:]:
        points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, high)]
    text = " ".join(f"{t:.6e} {0.0 if high else vdd:g}" for t, high in points)
    return [f"v{name}_src {name}_src 0 PWL({text})",
            f"Nn_{name} {name} {name}_src 0 0 nmos_{flavour} l=20n nfin={fins}",
            f"Np_{name} {name} {name}_src vdd vdd pmos_{flavour} l=20n nfin={fins}"]


def select_lines(arm, clear, vdd):
    """Select stand-in: set by u3 rising while arm is high, cleared by u0 rising while clear is high.

    The select's rising edge moves the offset at the ring by about 1.3 ps per stage delay of its timing
    (ff), so the select follows the ring's own u3 and u0 edges through gates and tapered drivers like
    the counter's. It rises 71, 55 and 84 ps before the ring's own edge at tt, ss and ff, where the
    counter's rose 75, 56 and 88 ps before it in the dr2 bench. A select placed 2.5 stage delays before
    the reference came about 1.4 stage delays earlier than the counter's at ss. u0 and u3 see one 2-fin
    rvt gate pair each, as the counter's inputs and the standard tap load.
    """
    lines = driven("arm", arm, vdd, 2, "lvt") + driven("clear", clear, vdd, 2, "lvt")
    gates = [("setb", "u3", "arm", "rvt", 2), ("clearb", "u0", "clear", "rvt", 2),
             ("held", "setb", "heldb", "lvt", 4), ("heldb", "clearb", "held", "lvt", 4)]
    for out, first, second, flavour, fins in gates:
        lines += [f"Nn_{out}1 {out} {first} {out}_x 0 nmos_{flavour} l=20n nfin={fins}",
                  f"Nn_{out}2 {out}_x {second} 0 0 nmos_{flavour} l=20n nfin={fins}",
                  f"Np_{out}1 {out} {first} vdd vdd pmos_{flavour} l=20n nfin={fins}",
                  f"Np_{out}2 {out} {second} vdd vdd pmos_{flavour} l=20n nfin={fins}"]

    # taper as the counter does, sel three gates from heldb and selb four
    stages = [("select_a", "heldb", 12), ("select_b", "select_a", 48), ("sel", "select_b", 240),
              ("select_d", "select_a", 12), ("select_e", "select_d", 48), ("selb", "select_e", 240)]
    for out, gate, fins in stages:
        lines += [f"Nn_{out} {out} {gate} 0 0 nmos_slvt l=20n nfin={fins}",
                  f"Np_{out} {out} {gate} vdd vdd pmos_slvt l=20n nfin={fins}"]
    return lines


SELECT_HELD = {"held": True, "heldb": False, "setb": True, "clearb": True, "select_a": True, "select_b": False,
               "sel": True, "select_d": False, "select_e": True, "selb": False,
               "held_x": True, "heldb_x": False, "setb_x": False, "clearb_x": False}


def schedule(period):
    """Reference arrivals at the multiplexer: the launch, and the comparison at the ring's free period."""
    return [LAUNCH, LAUNCH + WARMUP * period]


def held_state(vdd):
    """Logic levels of the ring, taps, output buffers and reference buffer while the ring waits at the
    multiplexer with ref low. The operating point is solved with them held."""
    levels = {}
    for k, phase in enumerate(PHASES):
        high = k >= 4
        levels |= {f"p{k}": high, f"t{k}": not high, f"u{k}": high, phase: high}
    levels |= {"ref": False, "refb": True, "ref_pd": False, "ref_clk": False} | SELECT_HELD
    levels |= {f"xrefbuf.{node}": high for node, high in
               (("in_n", True), ("mid", False), ("ref_gate", True), ("refb_gate", False), ("refb_load", False),
                ("tap", True), ("dummy", False))}
    return {node: vdd if high else 0.0 for node, high in levels.items()}


def main_deck(corner, band, vc_ring, vc_pump, trim, period, state, arrivals, anchors, tstop=None):
    """The offset deck with references at arrivals, and select and enable placed around anchors."""
    vdd = corner.vdd
    d = period / 8
    tstop = tstop or arrivals[-1] + 12 * d + 40e-12

    # reference high for 10 stage delays, so that its falling edge misses the free cycle's p7 edge
    reference = [(0.0, 0.0)]
    for arrival in arrivals:
        start = arrival - BUFFER_GUESS - EDGE / 2
        reference += [(start, 0.0), (start + EDGE, vdd), (start + 10 * d, vdd), (start + 10 * d + EDGE, 0.0)]
    reference_text = " ".join(f"{t:.6e} {v:g}" for t, v in reference)

    # Arm the select around u3 rising before every compared edge and clear it on u0 rising after the
    # injection. Enable the detector around every compared edge but the launch. en stays high for 4 stage
    # delays, because the DN flop drops a set that en leaves before q has risen.
    arm, clear, enable = [(0.0, False)], [(0.0, False), (anchors[0] + 0.3 * d, True), (anchors[0] + 5 * d, False)], [(0.0, False)]
    for anchor in anchors[1:]:
        arm += [(anchor - 7 * d, True), (anchor - d, False)]
        clear += [(anchor + 0.3 * d, True), (anchor + 5 * d, False)]
        enable += [(anchor - 5 * d, True), (anchor + 4 * d, False)]
    # release the detector while ref_pd is low, since a release while it is high sets UP at once
    detector_on = [(0.0, False), (anchors[0] + 12.5 * d, True)]

    lines = [preamble(corner, f"* offset, band {band}, ring vc {vc_ring:.4f} V, pump vc {vc_pump:.4f} V"),
             "vdd vdd 0 {vdd}", "vddl vddl 0 {vdd}",
             f"vrefsrc ref_src 0 PWL({reference_text})",
             "xrefdrv ref_src vddl 0 ref_drv BUFx2_ASAP7_75t_R",
             "rsource ref_drv ref_in 200",
             "csource ref_in 0 1f",
             "xrefbuf ref_in ref refb ref_pd ref_clk vdd 0 refbuf",
             "cload_ref_clk ref_clk 0 1f",
             f"vvc_ring vc_ring 0 {vc_ring:.6f}"]
    lines += level_lines([(f"b{bit}", level) for bit, level in enumerate(band_bits(band))])
    lines += ring_lines("vc_ring", loaded=(1, 2, 4, 5, 6)) + select_lines(arm, clear, vdd)
    lines += driven("en", enable, vdd, 4, "lvt") + driven("pd_en", detector_on, vdd, 2, "rvt")
    lines += pump_lines(vc_pump, trim)

    # Start the ring held at the multiplexer and the pump settled. The operating point is solved with
    # these nodes held, since a start from uic leaves the devices' internal nodes at 0 V and the kick
    # moves dump by about 2 mV, which takes 10 ns to decay.
    values = dict(state)
    values |= held_state(vdd)
    items = [f"v({node})={value:.9g}" for node, value in sorted(values.items())]
    lines += [".ic " + " ".join(items[:6])] + ["+ " + " ".join(items[k:k + 6]) for k in range(6, len(items), 6)]
    lines += [".options method=trap reltol=1e-5 klu", f".tran 1p {tstop * 1e9:.4f}n 0 {STEP}",
              ".save i(vvc) v(ref) v(refb) v(ref_pd) v(p7) v(u7) v(p4) v(p3) v(p0) v(sel)", ".end"]
    return "\n".join(lines) + "\n", arrivals, tstop


def stepped_run(corner, blocks, name, text, tstop):
    """(result, deck text) of one run, repeated at a 1 ps step when the 2 ps run fails.

    The kit buffer's output can stop a 2 ps run at ff. A seed's later runs then start at 1 ps, because
    its copies tend to stop every 2 ps run.
    """
    if blocks.step != STEP:
        text = text.replace(f" 0 {STEP}\n", f" 0 {blocks.step}\n")
    try:
        return blocks.run(corner, name, text, tstop), text
    except MeasureError as error:
        if blocks.step != STEP:
            raise
        say(f"spe: {name} failed ({error}), repeated at a 1 ps step")
        text = text.replace(f" 0 {STEP}\n", " 0 1p\n")
        result = blocks.run(corner, name, text, tstop)
        if blocks.names:
            blocks.step = "1p"
        return result, text


def offset_run(corner, band, vc_ring, vc_pump, trim, period, state, idle, arrivals, anchors, name, blocks=NOMINAL):
    text, arrivals, tstop = main_deck(corner, band, vc_ring, vc_pump, trim, period, state, arrivals, anchors)
    result, text = stepped_run(corner, blocks, name, text, tstop)
    devices = device_count(blocks.deck(text), [corner.netlist, ROOT / "circuits/mdll.sp"])
    say(f"spe: pump at {vc_pump:.4f} V: {result.seconds:.1f} s CPU, {result.points} points, {devices} transistors, "
        f"{result.seconds / result.points / devices * 1e6:.1f} us per device-step")

    rows = [injection(result.waves, corner.vdd, arrival, period, T_REF, idle) for arrival in arrivals[1:]]
    rises = crossings(result.waves["time"], result.waves["v(sel)"], corner.vdd / 2)
    for row in rows:
        before = rises[(rises < row["own"]) & (rises > row["own"] - 4 * period / 8)]
        if not len(before):
            raise MeasureError(f"{name}: sel did not rise within 4 stage delays before the ring's own edge")
        say(f"  sel rose {(row['own'] - before[-1]) * 1e12:.1f} ps before the ring's own edge")
        say(f"  comparison: error {row['error'] * 1e12:7.3f} ps, charge {row['charge'] * 1e15:8.4f} fC, path p4 {(row['ring_p4'] - row['error']) * 1e12:6.3f} ps, "
            f"p0 {(row['ring_p0'] - row['error']) * 1e12:6.3f} ps")
    return rows, result.seconds


def figures(rows, vc_pump):
    """Figures at the detector's zero, from the comparisons at one pump voltage."""
    at_lock = lock_figures(rows)
    say(f"spe: pump at {vc_pump:.4f} V: zero charge at {at_lock['pump'] * 1e12:.3f} ps, pump gain "
        f"{at_lock['slope'] * 1e6:.2f} uA; path p4 rail {at_lock['path_p4'] * 1e12:.3f} ps, "
        f"p0 rail {at_lock['path_p0'] * 1e12:.3f} ps; ref to ref_pd {at_lock['ref_pd_delay'] * 1e12:.2f} ps, "
        f"p7 to u7 {at_lock['u7_delay'] * 1e12:.2f} ps, refb after ref {at_lock['refb_skew'] * 1e12:.2f} ps, "
        f"multiplexer ref path {at_lock['mux_ref'] * 1e12:.2f} ps, fb path {at_lock['mux_fb'] * 1e12:.2f} ps")
    return at_lock


def own_edge(corner, band, vc, trim, period, state, blocks=NOMINAL):
    """(time, CPU seconds) of the ring's own p7 edge where the comparison comes, from a run with the launch alone.

    The edge lies up to about 2 stage delays from the free period's schedule at ss, and the select's arm
    window must find u3 low when it opens.
    """
    launch = [LAUNCH]
    wanted = schedule(period)[1]
    text, _, tstop = main_deck(corner, band, vc, vc, trim, period, state, launch, launch, wanted + period / 2)
    result, _ = stepped_run(corner, blocks, f"offset_{round(vc * 1e4):04d}_own", text, tstop)
    edge = nearest_edge(crossings(result.waves["time"], result.waves["v(p7)"], corner.vdd / 2), wanted, period / 2)
    say(f"spe: the ring's own edge comes {(edge - wanted) * 1e12:+.1f} ps off the free period ({result.seconds:.1f} s CPU)")
    return edge, result.seconds


def probe_zero(corner, blocks, vc, trim, state, idle):
    """(error at zero net charge, CPU seconds) of the detector and pump alone, from two short runs."""
    vdd = corner.vdd
    d = 1 / TARGET / 8
    errors, charges, seconds = [], [], 0.0
    for error_ps in PROBE_ERRORS_PS:
        late = PROBE_AT + error_ps * 1e-12
        lines = [preamble(corner, f"* detector and pump probe, u7 {error_ps:+g} ps after ref_pd"), "vdd vdd 0 {vdd}"]
        lines += driven("ref_pd", [(0.0, False), (PROBE_AT, True), (PROBE_AT + 10 * d, False)], vdd, 4, "lvt")
        lines += driven("u7", [(0.0, True), (PROBE_AT - 4 * d, False), (late, True)], vdd, 4, "lvt")
        lines += driven("en", [(0.0, False), (PROBE_AT - 5 * d, True), (PROBE_AT + 4 * d, False)], vdd, 4, "lvt")
        lines += driven("pd_en", [(0.0, False), (PROBE_AT - 8 * d, True)], vdd, 2, "rvt")
        lines += pump_lines(vc, trim)

        # start from the settled pump with the detector held reset
        values = dict(state) | {"ref_pd": 0.0, "u7": vdd, "en": 0.0, "pd_en": 0.0}
        items = [f"v({node})={value:.9g}" for node, value in sorted(values.items())]
        lines += [".ic " + " ".join(items[:6])] + ["+ " + " ".join(items[k:k + 6]) for k in range(6, len(items), 6)]
        tstop = PROBE_AT + 12 * d + 40e-12
        lines += [".options method=trap reltol=1e-5 klu", f".tran 1p {tstop * 1e9:.4f}n 0 {STEP}",
                  ".save i(vvc) v(ref_pd) v(u7)", ".end"]
        result = blocks.run(corner, f"probe_{round(vc * 1e4):04d}_{error_ps:+.0f}ps", "\n".join(lines) + "\n", tstop)
        seconds += result.seconds

        # pair the edges and take the charge as the comparisons do
        t = result.waves["time"]
        reference = nearest_edge(crossings(t, result.waves["v(ref_pd)"], vdd / 2), PROBE_AT, 2 * d)
        own = nearest_edge(crossings(t, result.waves["v(u7)"], vdd / 2), late, 2 * d)
        errors.append(own - reference)
        charges.append(charge_per_cycle(t, result.waves["i(vvc)"], reference - 2 * d, reference + 12 * d, idle, T_REF))
    if not charges[-1] > charges[0]:
        raise MeasureError(f"probe: the charge does not rise with the error ({charges[0] * 1e15:.4f} fC at "
                           f"{errors[0] * 1e12:.2f} ps, {charges[-1] * 1e15:.4f} fC at {errors[-1] * 1e12:.2f} ps)")
    zero = value_at(charges, errors, 0.0)
    say(f"spe: probe of detector and pump alone: zero charge near {zero * 1e12:+.2f} ps ({seconds:.1f} s CPU)")
    return zero, seconds


def placed_runs(corner, band, vc, trim, period, state, idle, blocks=NOMINAL, prior=None):
    """(comparisons, their arrivals and anchors, CPU seconds, line) at the target errors, the pump at the lock point.

    The first run places the reference at the ring's own edge. Each further run moves the reference by
    a straight line through the runs so far, because the select's edge slows the reference by an amount
    that depends on their distance, so that the error moves by up to 1.3 times the reference's move.
    A seed comes with a prior (slope, intercept, zero): the nominal line of error against the
    reference's move from the ring's own edge, and the zero that its detector and pump give alone. Its
    targets are centred on that zero, because mismatch can move the zero by more than the targets'
    span, and its first run aims at the middle one along the line. A first run that lands within
    RECENTRE_PS of the zero becomes the middle target itself. The line through every run is returned.
    """
    own, seconds = own_edge(corner, band, vc, trim, period, state, blocks)
    anchors = [LAUNCH, own]
    runs = []

    def run(shift, label):
        arrivals = [LAUNCH, own + shift]
        rows, cpu = offset_run(corner, band, vc, vc, trim, period, state, idle, arrivals, anchors,
                               f"offset_{round(vc * 1e4):04d}_{label}", blocks)
        runs.append((shift, rows[0], arrivals))
        return cpu

    targets = TARGETS_PS

    def missing():
        errors = [row["error"] for _, row, _ in runs]
        return [target for target in targets
                if min(abs(error - target * 1e-12) for error in errors) > REUSE_PS * 1e-12]

    middle = TARGETS_PS[len(TARGETS_PS) // 2]
    if prior is None:
        seconds += run(0.0, "own_edge")
    else:
        zero = prior[2] * 1e12
        seconds += run((prior[2] - prior[1]) / prior[0], f"{zero:+.0f}ps")
        first = runs[0][1]["error"] * 1e12
        centre = first if abs(first - zero) <= RECENTRE_PS else zero
        targets = tuple(round(centre + target - middle, 1) for target in TARGETS_PS)
        say(f"spe: comparisons aimed at {', '.join(f'{target:+.1f}' for target in targets)} ps")
    first_slope = -1.0 if prior is None else prior[0]
    for attempt in range(len(TARGETS_PS) + EXTRA_RUNS):
        if not missing():
            break
        target = missing()[0]
        shifts = [shift for shift, _, _ in runs]
        errors = [row["error"] for _, row, _ in runs]
        if len(set(shifts)) > 1:
            slope, intercept = np.polyfit(shifts, errors, 1)
        else:
            slope, intercept = first_slope, errors[0] - first_slope * shifts[0]
        if slope >= 0:
            raise MeasureError(f"the error does not fall as the reference comes later (slope {slope:.3g})")
        seconds += run((target * 1e-12 - intercept) / slope, f"{target:+.0f}ps_{attempt}")
    if missing():
        raise MeasureError(f"no comparison came within {REUSE_PS:g} ps of {missing()} ps")

    # keep the run nearest each target
    chosen = [min(runs, key=lambda item: abs(item[1]["error"] - target * 1e-12)) for target in targets]
    line = tuple(np.polyfit([shift for shift, _, _ in runs], [row["error"] for _, row, _ in runs], 1))
    return [row for _, row, _ in chosen], [(arrivals, anchors) for _, _, arrivals in chosen], seconds, line


def filter_at(corner):
    """(R, C1, C2) of the loop filter at the corner, from its netlist and the corner's passive scales."""
    header = corner.header.read_text(errors="replace")
    scales = {}
    for name in ("rscale", "cscale"):
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", header)
        if len(found) != 1:
            raise MeasureError(f"the corner header sets {name} {len(found)} times, once needed")
        scales[name] = float(found[0])
    return filter_values((ROOT / "circuits/filter.sp").read_text(), scales)


def phase_error(at_lock, idle, passives, gain, hertz):
    """(static phase error on each rail, ripple's share), as the injected interval less the free one.

    The comparison figures are the free interval less the injected one, so their sum changes sign.
    """
    ripple = ripple_shift(at_lock["moment"], idle, T_REF, *passives, gain, hertz)
    rails = {rail: ripple - (at_lock["pump"] + at_lock[f"path_{rail}"]) for rail in ("p4", "p0")}
    return rails, ripple


def seed_run(corner, seed, band, vc_nominal, gain_nominal, line, passives):
    """(static phase error, CPU seconds) of one seed: its lock point, its pump and its comparisons."""
    blocks = Blocks.seeded(corner, seed)
    band, vc, hertz, gain, seconds = seed_lock(corner, blocks, band, vc_nominal, gain_nominal)
    trim = trim_code(gain)
    say(f"spe: seed {seed}: {hertz / 1e9:.4f} GHz at {vc:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}")

    # settle its pump at its lock point, find its zero alone, and place its comparisons around it
    state, idle, cpu = pump_state(corner, vc, trim, blocks)
    seconds += cpu
    say(f"spe: seed {seed}: pump idle current {idle * 1e9:.3f} nA into vc")
    zero, cpu = probe_zero(corner, blocks, vc, trim, state, idle)
    seconds += cpu
    rows, _, cpu, _ = placed_runs(corner, band, vc, trim, 1 / hertz, state, idle, blocks, prior=(*line, zero))
    seconds += cpu
    at_lock = figures(rows, vc)
    rails, ripple = phase_error(at_lock, idle, passives, gain, hertz)
    figure = worst(rails.values())
    say(f"spe: seed {seed}: static phase error {figure * 1e12:+.3f} ps (p4 rail {rails['p4'] * 1e12:+.3f}, "
        f"p0 rail {rails['p0'] * 1e12:+.3f}, ripple {ripple * 1e12:+.4f}), {seconds / 60:.2f} CPU-minutes")
    return figure, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=SEEDS_IN_CI, help="mismatch seeds, numbered from 1")
    options = parser.parse_args()
    if options.seeds < 1:
        raise MeasureError(f"at least one seed is needed, not {options.seeds}")
    corner = corner_from_environment()
    say(f"spe: corner {corner.name}, {corner.vdd} V, {corner.temp} C")
    passives = filter_at(corner)
    say(f"spe: filter R {passives[0]:.4g} ohm, C1 {passives[1] * 1e12:.4g} pF, C2 {passives[2] * 1e12:.4g} pF")
    band, vc_lock, hertz, gain, seconds = lock_point(corner)
    trim = trim_code(gain)
    period = 1 / hertz
    say(f"spe: band {band}, {hertz / 1e9:.4f} GHz at {vc_lock:.4f} V, gain {gain / 1e9:.2f} GHz/V, trim {trim}")

    # place the comparisons with the pump at the lock point
    state, idle_lock, cpu = pump_state(corner, vc_lock, trim)
    seconds += cpu
    say(f"spe: pump idle current {idle_lock * 1e9:.3f} nA into vc at {vc_lock:.4f} V")
    rows, plans, cpu, line = placed_runs(corner, band, vc_lock, trim, period, state, idle_lock)
    seconds += cpu
    nominal = figures(rows, vc_lock)
    pumps, paths = {vc_lock: nominal["pump"]}, [nominal]

    # repeat the placed comparisons with the pump at either side; a side within 5 mV is the lock point itself
    for vc_pump in [vc for vc in VC_SIDES if abs(vc - vc_lock) > 0.005]:
        state, idle, cpu = pump_state(corner, vc_pump, trim)
        seconds += cpu
        say(f"spe: pump idle current {idle * 1e9:.3f} nA into vc at {vc_pump:.4f} V")
        rows = []
        for target, (moved, anchors) in zip(TARGETS_PS, plans):
            row, cpu = offset_run(corner, band, vc_lock, vc_pump, trim, period, state, idle, moved, anchors,
                                  f"offset_{round(vc_pump * 1e4):04d}_{target:+.0f}ps")
            seconds += cpu
            rows += row
        at_side = figures(rows, vc_pump)
        pumps[vc_pump] = at_side["pump"]
        paths.append(at_side)

    # the ring runs alike in every run, so its path figures are averaged
    path = {rail: float(np.mean([at_lock[f"path_{rail}"] for at_lock in paths])) for rail in ("p4", "p0")}
    spread = max(float(np.ptp([at_lock[f"path_{rail}"] for at_lock in paths])) for rail in path)
    totals = [pump + rail for pump in pumps.values() for rail in path.values()]
    say(f"spe: path spread over the runs {spread * 1e12:.3f} ps")

    # take the nominal static phase error at the lock point alone, as each seed's
    rails, ripple = phase_error(nominal, idle_lock, passives, gain, hertz)
    nominal_figure = worst(rails.values())
    say(f"spe: nominal static phase error {nominal_figure * 1e12:+.3f} ps (p4 rail {rails['p4'] * 1e12:+.3f}, "
        f"p0 rail {rails['p0'] * 1e12:+.3f}, ripple {ripple * 1e12:+.4f}), {seconds / 60:.2f} CPU-minutes in ngspice")

    # give each seed its own lock point, pump and comparisons
    found = {}
    for seed in range(1, options.seeds + 1):
        found[seed], cpu = seed_run(corner, seed, band, vc_lock, gain, line, passives)
        seconds += cpu
    worst_seed, worst_figure = worst_item(found)
    say(f"spe: seeds {', '.join(f'{seed}: {value * 1e12:+.3f}' for seed, value in found.items())} ps; "
        f"{seconds / 60:.2f} CPU-minutes in ngspice")

    print(f"pump_offset_ps = {worst(pumps.values()) * 1e12:.3f}")
    print(f"path_offset_ps = {worst(path.values()) * 1e12:.3f}")
    print(f"offset_ps = {worst(totals) * 1e12:.3f}")
    print(f"ripple_ps = {ripple * 1e12:.4f}")
    print(f"nominal_ps = {nominal_figure * 1e12:.3f}")
    print(f"worst_ps = {abs(worst_figure) * 1e12:.3f}")
    print(f"worst_signed_ps = {worst_figure * 1e12:.3f}")
    print(f"worst_seed = {worst_seed}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"spe failed: {error}", file=sys.stderr)
        sys.exit(1)
