"""Realigned cycles of the whole transistor deck and the injection's memory"""

import dataclasses
import resource
from dataclasses import dataclass

import numpy as np

from runner import (ROOT, TRIM_PINS, MeasureError, device_count, driven_nodes, ic_lines, mdll_bench, preamble,
                    reference_pwl, say, simulate, state_at, trim_levels, trim_sources)
from ringcurve import band_bits
from settling import TEST_CODE
from measure.edges import crossings
from measure.injection import injection_timing, memory_kernel, steady_value

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12

# The realignment run holds the reference low until the counter has surely reached its last state once,
# so the ring waits at the multiplexer and is realigned by the first reference edge. It then runs into
# the reference for RUNNING cycles, as in lock. The edge that ends the next cycle is moved PERTURB later,
# so the timed cycles from that one on follow errors about PERTURB apart, which sets the first lag of
# the memory, and four more cycles give the next three lags. The waited cycle cannot set that gap,
# because an edge injected into a waiting ring lands 5 to 14 ps from one injected into a running ring
# depending on the corner, against a 9 ps wide window.
ALIGN_EDGE = 4.5e-9
RUNNING = 2
PERTURB = 17e-12
LAGS = 4
FIRST_TIMED = 1 + RUNNING
ALIGN_CYCLES = FIRST_TIMED + LAGS + 1
SEPARATION = (13e-12, 22e-12)

# UP and DN are read within this time either side of a ref_pd edge
PULSE_WINDOW = 0.25e-9

# Ring state carried into the transistor run from this long before a reference edge
LEAD = 0.5e-9

# The realignment run goes on from its last timed cycle with the reference edges placed for the settled
# error: the first edge is moved so that the cycle it ends has that error, and the next two are placed
# from the measured memory. The timed cycles lie some tens of ps from the settled error, so the memory's
# straight line misses by a few ps there and an edge near the ring's own Nth edge moves that edge by
# about a ps. The run is therefore made again from the same state with each edge moved by its cycle's
# miss, less the share of the earlier misses that the memory carries, until the last cycle lies within
# SETTLED_TOLERANCE of the settled error. The ring that starts the transistor run is taken from it.
SETTLED_EDGES = 4
SETTLED_TOLERANCE = 0.2e-12
SETTLED_ATTEMPTS = 5
DRIFT_TOLERANCE = 0.1e-12

# The pump's amplifier takes 80 to 100 ns to settle from power-up
PUMP_SETTLE = 200e-9

TRANSISTOR_STEP = "2p"
FINE_STEP = "1p"

RING_START = " ".join(f"v(xdut.p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8))
TIMED_FIELDS = ("delay", "period", "nth", "error", "enter", "select", "leave", "tap", "gate_fall", "u7_rise")


def controls(band, trim, pd_en, force_up=0):
    levels = {"bias_en": 1, "preset_en": 0, "ps0": 0, "ps1": 0, "inj_en": 1, "force_up": force_up, "mode": 1,
              "pd_en": pd_en}
    levels |= {f"b{bit}": level for bit, level in enumerate(band_bits(band))}
    levels |= trim_levels(trim)
    return levels


def report(run, result, devices):
    say(f"loop: {run}: {result.seconds:.1f} s CPU, {result.points} points, {devices} transistors, "
        f"{result.seconds / result.points / devices * 1e6:.1f} us per device-step")


def settled_bias(corner, trim, vc):
    """Pump and bias alone with vc held and the switches off, powered up from zero and run until the pump's
    amplifier has settled.

    Returns their internal node voltages under the names they have in the MDLL, and the run.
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


def simulate_stepped(corner, name, deck, tstop):
    """Run a transistor deck at the bench's step, and at 1 ps if that stops; CPU of both counts.

    Returns the result and the step that it ran at.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    step = TRANSISTOR_STEP
    try:
        result = simulate(corner, name, deck(step), tstop)
    except MeasureError as error:
        if step == FINE_STEP:
            raise
        say(f"loop: {name}: {error}; running again with steps up to {FINE_STEP}")
        step = FINE_STEP
        result = simulate(corner, name, deck(step), tstop)
    result.seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return result, step


@dataclass
class Realignment:
    """Cycles of the realignment run, the waited one first, with the memory of the timed ones.

    vc is the level that the filter's capacitors held over the timed cycles, which the ring's start
    moves by a few mV from the level it is given. timed holds the timed cycles with each error taken
    to the 4 ns grid, previous[i] the error that the ring saw just before timed cycle i, and kernel[j]
    the share of the error j + 1 cycles back that stays in a timed cycle's Nth edge.
    """
    vc: float
    rises: list
    cycles: list
    previous: list
    timed: list
    kernel: np.ndarray
    waves: dict
    seconds: float
    levels: dict
    step: str

    @property
    def memory(self):
        """Move of the Nth edge per ps of the previous error, summed over the four cycles after it."""
        return float(np.sum(self.kernel))

    def error_after(self, history):
        """Nth-edge error of an injected cycle on the reference grid, given the errors before it, latest first.

        Lags that history does not reach are taken equal to its earliest error.
        """
        history = list(history)
        if not history:
            raise MeasureError("no earlier error to place a cycle from")
        history += [history[-1]] * (len(self.kernel) - len(history))
        last = len(self.timed) - 1
        lags = [self.previous[max(last + 1 - lag, 0)] for lag in range(1, len(self.kernel) + 1)]
        return float(self.timed[-1].error + sum(share * (error - before)
                                                for share, error, before in zip(self.kernel, history, lags)))

    def timing_at(self, error):
        """The injected cycle's timing at the held vc once every earlier error equals error."""
        values = {name: steady_value(self.previous, [getattr(cycle, name) for cycle in self.timed], error)
                  for name in TIMED_FIELDS}
        return dataclasses.replace(self.timed[-1], **values)


def realignment(corner, curve, high=T_REF / 2):
    """Whole transistor deck realigned on every reference edge, with vc held on the filter's capacitors.

    The detector is held reset, so no pump charge moves vc, and the pump and bias start settled at the
    held vc. The reference stays high for the given time each cycle. Returns a Realignment with every
    cycle timed, the waited one first.
    """
    rises = [ALIGN_EDGE + k * T_REF + (PERTURB if k > FIRST_TIMED else 0.0) for k in range(ALIGN_CYCLES + 1)]
    tstop = rises[-1] + 0.5e-9
    levels = controls(curve.band, TEST_CODE, 0)
    carried, biased = settled_bias(corner, TEST_CODE, curve.vc)
    start = carried | {"vc": curve.vc, "xdut.xfilter.fz": curve.vc}

    def deck(step):
        return mdll_bench(corner, "* realigned ring at the lock point", "mdll", levels,
                          reference_pwl(rises, corner.vdd, high, EDGE), tstop, step,
                          ic=[f".ic {RING_START}"] + ic_lines(start), uic=True, flops="pins")

    result, step = simulate_stepped(corner, "realign", deck, tstop)
    report(f"realignment run (transistors, steps up to {step})", result,
           device_count(deck(step), [corner.netlist, ROOT / "circuits/mdll.sp"]))
    result.seconds += biased.seconds

    # Time every cycle
    cycles = [injection_timing(result.waves, corner.vdd, rise - 0.1e-9, INJECTION_NAMES) for rise in rises[:-1]]
    if cycles[0].wait < 1.5 * cycles[0].period:
        raise MeasureError(f"realignment run: the ring did not wait for the first reference edge, the counter "
                           f"reached its last state after {ALIGN_EDGE * 1e9:.1f} ns")
    check_cycles("realignment run", cycles)
    held = held_vc(result.waves, rises)

    # Measure the memory of the Nth edge
    for index, cycle in enumerate(cycles):
        before = "after a wait" if index == 0 else f"previous error {cycles[index - 1].error * 1e12:+.2f} ps"
        moved = f", its edge moved {PERTURB * 1e12:.0f} ps later" if index == FIRST_TIMED else ""
        say(f"loop: realigned cycle {index} ({before}{moved}): Nth edge error {cycle.error * 1e12:+.2f} ps, period "
            f"{cycle.period * 1e12:.3f} ps, injection {cycle.delay * 1e12:.2f} ps, vc {held[index]:.6f} V, "
            f"en {cycle.enter * 1e12:.1f} ps in and {cycle.leave * 1e12:.1f} ps out, sel {cycle.select * 1e12:.1f} ps in")
    previous, timed = split_cycles(cycles)
    check_separation(previous)
    kernel = memory_kernel(previous, [cycle.error for cycle in timed])[:LAGS]
    vc = float(np.mean(held[FIRST_TIMED:]))
    say(f"loop: injection memory by lag {', '.join(f'{share:+.4f}' for share in kernel)} ps/ps, "
        f"{np.sum(kernel):+.4f} ps/ps over {LAGS} cycles, vc held at {vc:.5f} V from {curve.vc:.5f} V at the start; "
        f"vc moved {(held[-1] - held[FIRST_TIMED]) * 1e6:+.2f} uV over the timed cycles")
    return Realignment(vc, rises, cycles, previous, timed, kernel, result.waves, result.seconds, levels, step)


INJECTION_NAMES = {name: f"v(xdut.{name})" for name in ("ref", "ref_pd", "p0", "u0", "t7", "u7", "en", "sel")}


def split_cycles(cycles):
    """(previous errors, timed cycles) of a realignment run's cycles, the waited one first.

    The timed cycles start at FIRST_TIMED, whose closing edge came PERTURB late, so its error is taken
    back to the grid; the errors that the ring saw are left as they were.
    """
    if len(cycles) < FIRST_TIMED + 2:
        raise MeasureError(f"{len(cycles)} realigned cycles, {FIRST_TIMED + 2} or more needed")
    previous = [cycle.error for cycle in cycles[FIRST_TIMED - 1:-1]]
    timed = list(cycles[FIRST_TIMED:])
    timed[0] = dataclasses.replace(timed[0], error=timed[0].error + PERTURB)
    return previous, timed


def check_separation(previous):
    """Refuse a run whose first two timed cycles follow errors outside SEPARATION apart."""
    separation = abs(previous[1] - previous[0])
    if not SEPARATION[0] <= separation <= SEPARATION[1]:
        raise MeasureError(f"realignment run: the first two timed cycles follow errors {separation * 1e12:.2f} ps "
                           f"apart, outside {SEPARATION[0] * 1e12:.0f} to {SEPARATION[1] * 1e12:.0f} ps")


def check_cycles(run, cycles):
    for index, cycle in enumerate(cycles):
        if cycle.count != N:
            raise MeasureError(f"{run}: {cycle.count} ring periods in cycle {index}, {N} expected")
        if cycle.delay > cycle.period / 4:
            raise MeasureError(f"{run}: injected edge {cycle.delay * 1e12:.1f} ps after the reference at the end of "
                               f"cycle {index}")


def held_vc(waves, rises):
    """Mean vc over each reference cycle."""
    t, vc = waves["time"], waves["v(vc)"]
    means = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"no vc samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        means.append(float(np.trapezoid(vc[inside], t[inside]) / (t[inside][-1] - t[inside][0])))
    return means


def own_error(waves, vdd, rise):
    """Error of the ring's own Nth edge at the ref_pd edge that follows a reference edge, as injection_timing reads it."""
    t = waves["time"]
    pd = crossings(t, waves["v(xdut.ref_pd)"], vdd / 2)
    pd = pd[(pd > rise) & (pd < rise + T_REF / 4)]
    u7 = crossings(t, waves["v(xdut.u7)"], vdd / 2)
    if not len(pd) or not len(u7):
        raise MeasureError(f"no ref_pd or u7 edge after the reference edge at {rise * 1e9:.4f} ns")
    nearest = u7[np.argmin(np.abs(u7 - pd[0]))]
    if abs(nearest - pd[0]) > T_REF / (4 * N):
        raise MeasureError(f"no u7 edge within a quarter period of the ref_pd edge at {pd[0] * 1e9:.4f} ns")
    return float(nearest - pd[0])


@dataclass
class Settled:
    """Realigned cycles at the settled error, and the ring state carried from the last of them.

    drift is the move a cycle that the ring would make at the held vc in a loop at the settled error
    before the pump acts, positive for a ring too slow.
    """
    state: dict
    error: float
    errors: list
    rises: list
    waves: dict
    seconds: float
    drift: float
    levels: dict


def steady_drift(realigned, rises, errors, target):
    """How far the last placed cycle's error on the grid lies from target once its history is target.

    The placed cycles' own errors and the timed ones before them make up its history, and the memory
    takes out what the errors that differ from target add.
    """
    grid = errors[-1] + (rises[-1] - rises[-2] - T_REF if len(rises) > 1 else rises[-1] - LEAD)
    history = list(reversed(errors[:-1])) + [cycle.error for cycle in reversed(realigned.cycles[:-1])]
    carried = sum(share * (error - target) for share, error in zip(realigned.kernel, history))
    return float(grid - carried - target)


def placed_rises(realigned, target, shift=0.0, first_shift=0.0, edges=SETTLED_EDGES):
    """Reference edges, from the carried state's start, that put each cycle's error at target.

    The first edge ends the last timed cycle, whose error on the grid is known, and each later one
    is placed from the error that the memory gives after the errors planned before it. shift is the
    move of a whole cycle's Nth edge where the placed cycles run at another vc than the timed ones, and
    first_shift that of the first cycle, which runs there only from the start.
    """
    history = [cycle.error for cycle in reversed(realigned.cycles)]
    rises = [LEAD + history[0] + first_shift - target]
    history[0] = target
    for _ in range(edges - 1):
        rises.append(rises[-1] + T_REF + realigned.error_after(history) + shift - target)
        history.insert(0, target)
    return rises


def corrected_rises(rises, errors, target, kernel, gain=1.0):
    """The placed edges moved so that each cycle's error meets target, to first order.

    A later edge lowers its own cycle's error by gain times as much, and each earlier error carries
    into a cycle by the memory's share at its lag, so edge k moves by its miss less the carried share of
    the misses before it, over gain.
    """
    if len(rises) != len(errors) or not len(rises):
        raise MeasureError(f"{len(rises)} placed edges against {len(errors)} errors")
    if not 0.5 <= gain <= 1.5:
        raise MeasureError(f"an edge moves its cycle's error by {gain:.3f} times as much, outside 0.5 to 1.5")
    misses = [error - target for error in errors]
    spacing = [rises[0]] + [later - earlier for earlier, later in zip(rises[:-1], rises[1:])]
    for k, miss in enumerate(misses):
        carried = sum(share * misses[k - lag] for lag, share in enumerate(kernel, 1) if k - lag >= 0)
        spacing[k] += (miss - carried) / gain
    return [float(value) for value in np.cumsum(spacing)]


def edge_gain(before, after):
    """How far the first cycle's error falls per second that its edge moved later, between two attempts.

    Each attempt is (rises, errors). An edge near the ring's own Nth edge moves that edge too, so
    the error moves by less than the edge. Returns 1 where the edge hardly moved.
    """
    moved = after[0][0] - before[0][0]
    if abs(moved) < 0.05e-12:
        return 1.0
    return float(np.clip(-(after[1][0] - before[1][0]) / moved, 0.5, 1.5))


def settle(corner, realigned, target, levels, per_volt, cycle_time, shift=0.0, first_shift=0.0):
    """The realignment run carried on with its reference edges placed for the settled error target.

    Starts from every node of the realignment run LEAD before its last reference edge, with the
    filter's nodes set to levels (the settled loop's) and the detector held reset. The operating point
    is solved with every node held, not skipped, so that the devices' internal nodes start where the run
    left them. shift and first_shift are as placed_rises takes them. Where the ring at those levels
    would drift from the target by more than DRIFT_TOLERANCE a cycle, the filter is moved by the drift
    over per_volt (the Nth edge's move per volt of vc) and the edges with it, cycle_time being the time
    from an injection to the Nth edge.
    """
    start = realigned.rises[-1] - LEAD
    base = state_at(realigned.waves, start)
    levels = dict(levels)
    rises = placed_rises(realigned, target, shift, first_shift)
    seconds = 0.0

    def deck(rises, step):
        tstop = rises[-1] + 0.5e-9
        reference = reference_pwl(rises, corner.vdd, T_REF / 2, EDGE)
        bare = mdll_bench(corner, "* realigned ring placed at the settled error", "mdll", realigned.levels, reference,
                          tstop, step, flops="pins")
        free = {node: value for node, value in (base | levels).items() if node not in driven_nodes(bare)}
        return mdll_bench(corner, "* realigned ring placed at the settled error", "mdll", realigned.levels, reference,
                          tstop, step, ic=ic_lines(free), flops="pins")

    tried = []
    for attempt in range(1, SETTLED_ATTEMPTS + 1):
        text = deck(rises, realigned.step)
        result = simulate(corner, f"realign_settled{attempt}", text, rises[-1] + 0.5e-9)
        seconds += result.seconds
        report(f"realignment run carried on at the settled error, attempt {attempt} (steps up to {realigned.step})",
               result, device_count(text, [corner.netlist, ROOT / "circuits/mdll.sp"]))

        # Time the placed cycles
        errors = [own_error(result.waves, corner.vdd, rise) for rise in rises]
        check_cycles("settled cycles", [injection_timing(result.waves, corner.vdd, rise - 0.1e-9, INJECTION_NAMES)
                                        for rise in rises[:-1]])
        say(f"loop: cycles placed for {target * 1e12:+.3f} ps, attempt {attempt}: reference edges "
            f"{', '.join(f'{rise * 1e9:.5f}' for rise in rises)} ns give errors "
            f"{', '.join(f'{error * 1e12:+.3f}' for error in errors)} ps")
        drift = steady_drift(realigned, rises, errors, target)
        say(f"loop: at vc {levels['vc']:.6f} V the ring's Nth edge on the 4 ns grid would lie {drift * 1e12:+.3f} ps "
            f"from the settled error once every earlier error is the settled one")
        if abs(errors[-1] - target) <= SETTLED_TOLERANCE and abs(drift) <= DRIFT_TOLERANCE:
            ring = state_at(result.waves, rises[-1] - LEAD)
            return Settled(ring, errors[-1], errors, rises, result.waves, seconds, drift, levels)
        tried.append((rises, errors))
        gain = edge_gain(*tried[-2:]) if len(tried) > 1 else 1.0
        rises = corrected_rises(rises, errors, target, realigned.kernel, gain)

        # Move the filter to where the ring holds the target, and every edge after the first by the drift
        if abs(drift) > DRIFT_TOLERANCE:
            moved = -drift / per_volt
            levels = {node: value + moved for node, value in levels.items()}
            spacing = np.diff([0.0] + rises)
            spacing[0] -= drift * LEAD / cycle_time
            spacing[1:] -= drift
            rises = [float(value) for value in np.cumsum(spacing)]
            tried.clear()
            say(f"loop: filter moved {moved * 1e6:+.2f} uV for the next attempt")
    raise MeasureError(f"settled cycles: after {SETTLED_ATTEMPTS} attempts the last placed cycle is "
                       f"{(errors[-1] - target) * 1e12:+.3f} ps from the settled error {target * 1e12:+.3f} ps against "
                       f"{SETTLED_TOLERANCE * 1e12:.1f} ps, and the ring drifts {drift * 1e12:+.3f} ps a cycle against "
                       f"{DRIFT_TOLERANCE * 1e12:.1f} ps")
