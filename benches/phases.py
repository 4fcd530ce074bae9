#!/usr/bin/env python3
"""Phase spacing over a reference cycle"""

import argparse
import sys

import numpy as np

from dr2 import FREE_RUNS, MODES, F_REF, counter_state, find_lock, free_run, held_run
from runner import ROOT, MeasureError, corner_from_environment, say
from ringcurve import PHASES
from measure.edges import crossings
from measure.mismatch import SIGMA_ONE_FIN, seeded_copies
from measure.phases import largest, quiet_cycles, reference_cycle, spacing_errors, steady_errors
from measure.select import select_margins

# Threshold offsets of 15 mV / sqrt(nfin) on every transistor of the MDLL's blocks, from seeds 1 to
# --seeds (5 in CI, 20 in make mismatch)
SEEDS_IN_CI = 5

# Blocks that carry offsets, by their instance names in the free and held decks. The kit's reference
# driver and flops are loads, not blocks of the MDLL.
BLOCKS = {"xring": "ring", "xtaps": "taps", "xoutbuf": "outbuf", "xcounter": "counter", "xrefbuf": "refbuf",
          "xloadref": "mdll_tapload"} | {f"xload{k}": "mdll_tapload" for k in range(8)}
KIT_CELLS = ("BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")

# The reference reaches the multiplexer with the ring's own p7 edge within this, so the figure holds
# no static phase error; the spe bench gives that.
PLACEMENT = 0.3e-12
ATTEMPTS = 4

# The ring runs at its own frequency on the held vc, which the search puts within 0.5 % of N fref.
# Spacing is taken against the median period of the cycles after the injection.
LARGEST_OFFSET = 0.01

# The seeded runs keep a 1 ps step: at 2 ps the every-cycle figure of the nominal run came out
# 0.34 ps lower (13.50 against 13.84 ps, tt, N = 12). The quiet and steady figures of the nominal
# bench moved by under 0.02 ps at 2 ps, so that bench runs at 2 ps.
MAX_STEP = 1e-12
NOMINAL_STEP = 2e-12

# Each seed's ring is put on its own vc for N fref, as the loop would
SEED_TOLERANCE = 2e-3
SEED_STEPS = 5


def seeded(corner, seed):
    """A deck edit that puts each block instance on its own seeded copy."""
    library = corner.netlist.read_text() + "\n" + (ROOT / "circuits/mdll.sp").read_text()
    copies, top, drawn = seeded_copies(library, BLOCKS, seed, keep=KIT_CELLS, one_fin=SIGMA_ONE_FIN)
    spread = np.array(list(drawn.values()))
    say(f"  seed {seed}: {len(drawn)} devices, offsets {spread.min() * 1e3:+.1f} to {spread.max() * 1e3:+.1f} mV")
    cells = set(BLOCKS.values())

    def edit(deck):
        lines = []
        for line in deck.splitlines():
            words = line.split("$")[0].split()
            if words and words[0].lower().startswith("x"):
                where = max(k for k, word in enumerate(words) if "=" not in word)
                if words[0] in top:
                    words[where] = top[words[0]]
                    line = " ".join(words)
                elif words[where] in cells:
                    raise MeasureError(f"instance {words[0]} of {words[where]} has no seeded copy")
            lines.append(line)
        anchor = next((k for k, line in enumerate(lines) if line.startswith(".param cwire")), None)
        if anchor is None:
            raise MeasureError("the deck has no wire-load parameter line to place the seeded copies after")
        lines[anchor + 1:anchor + 1] = copies.splitlines()
        return "\n".join(lines) + "\n"

    return edit


def seeded_lock(corner, lock, target, edit, seed):
    """(Lock, frequency) of a seeded ring on vc within SEED_TOLERANCE of target, by secant steps on vc.

    Mismatch in the bias mirrors moves the whole ring's frequency by several per cent, which the loop
    would take out on vc. The first step takes the nominal ring's gain from this run's search.
    """
    points = sorted((key[2], run[0]) for key, run in FREE_RUNS.items()
                    if key[0] == corner.name and key[1] == lock.band and run[0] > 0)
    gain = np.polyfit(*zip(*points), 1)[0] if len(points) >= 2 else None
    vc, tried = lock.vc, []
    for attempt in range(SEED_STEPS):
        hertz, own, _ = free_run(corner, lock.band, vc, f"seed{seed}_{attempt}", edit=edit)
        if own is None:
            raise MeasureError(f"seed {seed}: the ring does not run in band {lock.band} at {vc:.4f} V")
        if abs(hertz / target - 1) < SEED_TOLERANCE:
            return own, hertz
        tried.append((vc, hertz))
        if len(tried) >= 2 and tried[-1][1] != tried[-2][1]:
            gain = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if gain is None or gain <= 0:
            raise MeasureError(f"seed {seed}: no rising gain to step vc with")
        vc += float(np.clip((target - hertz) / gain, -0.05, 0.05))
    raise MeasureError(f"seed {seed}: no vc within {SEED_TOLERANCE:.0e} of {target / 1e9:.4f} GHz in {SEED_STEPS} steps")


def placed_run(corner, mode, lock, state, shift, name, max_step, edit=None, probe=True):
    """(waves, arrival, placement error, shift) of a held run with the reference at the ring's own p7 edge.

    Probes stop shortly after the injection. Each moves the reference by the last error, or along a line
    through the last two, and once one lands within PLACEMENT the whole reference cycle is run at that
    shift. Without probe every run is the whole cycle, for a shift that is already close.
    """
    n = MODES[mode]
    period = 1 / lock.hertz
    tried = []
    whole = not probe
    for attempt in range(ATTEMPTS + 1):
        arrival = lock.own_fb() + shift
        tstop = arrival + ((n - 1) * period + 0.2e-9 if whole else 0.35e-9)
        label = f"{name}_{attempt}" if whole else f"{name}_probe{attempt}"
        result = held_run(corner, mode, lock, state, label, arrival, tstop, edit=edit,
                          saved=tuple(PHASES) if whole else (), max_step=max_step)
        waves = result.waves
        row = select_margins(waves["time"], waves["v(ref)"], waves["v(p7)"], waves["v(sel)"], waves["v(selb)"],
                             corner.vdd, [arrival], period)[0]
        error = row["fb_after_ref"]
        say(f"  {label}: p7 comes {error * 1e12:+.3f} ps after the reference")
        if abs(error) <= PLACEMENT:
            if whole:
                return waves, arrival, error, shift
            whole = True
            continue
        tried.append((shift, error))
        if len(tried) >= 2 and tried[-1][1] != tried[-2][1]:
            (s1, e1), (s2, e2) = tried[-2:]
            shift = s2 - e2 * (s2 - s1) / (e2 - e1)
        else:
            shift += error
        whole = not probe
    raise MeasureError(f"{name}: the reference could not be placed within {PLACEMENT * 1e12:.1f} ps of p7")


def spacing(corner, mode, waves, arrival, period):
    """(errors, pitch, quiet cycles) over the N output cycles around one injection."""
    n = MODES[mode]
    t = waves["time"]
    rises = [crossings(t, waves[f"v({phase})"], corner.vdd / 2) for phase in PHASES]
    reference = crossings(t, waves["v(ref)"], corner.vdd / 2)
    near = reference[np.abs(reference - arrival) < period / 2]
    if not len(near):
        raise MeasureError(f"no reference edge near {arrival * 1e9:.4f} ns")
    bounds = reference_cycle(rises[0], near[0], n, period / 2)
    errors, pitch = spacing_errors(rises, bounds)
    offset = 8 * pitch * n * F_REF - 1
    if abs(offset) > LARGEST_OFFSET:
        raise MeasureError(f"the ring runs {offset * 100:+.2f} % off N fref, over {LARGEST_OFFSET * 100:g} %")
    edges = np.concatenate([reference, crossings(t, waves["v(ref)"], corner.vdd / 2, rising=False)])
    return errors, pitch, quiet_cycles(bounds, edges)


def describe(label, errors, quiet):
    """(every cycle, quiet cycles, steady) largest errors, said as they are found."""
    every = largest(errors)
    calm = largest(errors[quiet])
    steady = steady_errors(errors, quiet)
    say(f"{label}: largest error {every[0] * 1e12:.3f} ps (cycle {every[1]}, phase {every[2]}), "
        f"{calm[0] * 1e12:.3f} ps over the {int(np.count_nonzero(quiet))} cycles with no reference edge; "
        "by cycle " + " ".join(f"{np.max(np.abs(row)) * 1e12:.2f}" for row in errors))
    say("  steady error by phase " + " ".join(f"{value * 1e12:+.3f}" for value in steady) + " ps")
    return every[0], calm[0], float(np.max(np.abs(steady)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", action="store_true", help="the nominal run alone, without mismatch")
    parser.add_argument("--seeds", type=int, default=SEEDS_IN_CI, help="mismatch seeds, numbered from 1")
    options = parser.parse_args()
    nominal_only = options.nominal
    if options.seeds < 1:
        raise MeasureError(f"at least one seed is needed, not {options.seeds}")
    seeds = range(1, options.seeds + 1)
    corner = corner_from_environment()
    say(f"phases: corner {corner.name}, {corner.vdd} V, {corner.temp} C")

    figures = {}
    step = NOMINAL_STEP if nominal_only else MAX_STEP
    for mode, n in MODES.items():
        target = n * F_REF
        lock, _ = find_lock(corner, target)
        states = {}

        def state_for(cycle):
            if cycle not in states:
                states[cycle] = counter_state(corner, mode, lock.hertz, cycle)[0]
            return states[cycle]

        # nominal run, whose placement gives each seed its first guess
        waves, arrival, error, shift = placed_run(corner, mode, lock, state_for(lock.cycle), 0.0, f"phases_n{n}", step)
        errors, pitch, quiet = spacing(corner, mode, waves, arrival, 1 / lock.hertz)
        every, calm, steady = describe(f"phases: N = {n} nominal, placed {error * 1e12:+.2f} ps", errors, quiet)
        figures[n] = {"nominal": every, "quiet": calm, "steady": steady}
        if nominal_only:
            continue

        worst = (-1.0, None)
        for seed in seeds:
            edit = seeded(corner, seed)
            own, hertz = seeded_lock(corner, lock, target, edit, seed)
            waves, arrival, error, _ = placed_run(corner, mode, own, state_for(own.cycle), shift,
                                                  f"phases_n{n}_seed{seed}", step, edit=edit, probe=False)
            errors, pitch, quiet = spacing(corner, mode, waves, arrival, 1 / own.hertz)
            every, _, _ = describe(f"phases: N = {n} seed {seed}, vc {own.vc:.4f} V, "
                                   f"placed {error * 1e12:+.2f} ps", errors, quiet)
            if every > worst[0]:
                worst = (every, seed)
        figures[n] |= {"worst": worst[0], "seed": worst[1]}

    if nominal_only:
        for n, row in figures.items():
            print(f"n{n}_quiet_error_ps = {row['quiet'] * 1e12:.3f}")
            print(f"n{n}_steady_error_ps = {row['steady'] * 1e12:.3f}")
        print(f"quiet_error_ps = {max(row['quiet'] for row in figures.values()) * 1e12:.3f}")
        print(f"steady_error_ps = {max(row['steady'] for row in figures.values()) * 1e12:.3f}")
        return 0

    for n, row in figures.items():
        print(f"n{n}_nominal_error_ps = {row['nominal'] * 1e12:.3f}")
        print(f"n{n}_worst_error_ps = {row['worst'] * 1e12:.3f}")
        print(f"n{n}_worst_seed = {row['seed']}")
    n, row = max(figures.items(), key=lambda item: item[1]["worst"])
    print(f"nominal_error_ps = {max(row['nominal'] for row in figures.values()) * 1e12:.3f}")
    print(f"worst_error_ps = {row['worst'] * 1e12:.3f}")
    print(f"worst_seed = {row['seed']}")
    print(f"worst_n = {n}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"phases failed: {error}", file=sys.stderr)
        sys.exit(1)
