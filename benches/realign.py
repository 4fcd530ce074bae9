"""Realigned cycles of the whole transistor deck and the injection's memory"""

import dataclasses
import resource
from dataclasses import dataclass

import numpy as np

from runner import ROOT, MeasureError, device_count, mdll_bench, reference_pwl, say, simulate, state_at, trim_levels
from ringcurve import band_bits
from settling import TEST_CODE
from measure.edges import crossings
from measure.injection import injection_timing, memory_kernel, net_pulse, steady_value

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12

# The realignment run holds the reference low until the counter has surely reached its last state once,
# so the ring waits at the multiplexer and is realigned by the first reference edge. The cycles after
# that one are injected while the ring runs into the reference, as in lock, since an edge injected into
# a waiting ring lands up to 20 ps away from one injected into a running ring. The first two of them
# follow errors 13 to 22 ps apart, which sets the first lag of the memory, and four more cycles give the
# next three lags. With every edge on the 4 ns grid that gap was 18.5 ps at tt and 17.3 ps at ff but
# 2.9 ps at ss, where the memory is near -0.9, so the waited cycle is made 5 ps longer. That widens the
# gap by 5 ps times one less the first lag: about 23, 21 and 12 ps.
ALIGN_EDGE = 4.5e-9
ALIGN_LATE = 5e-12
ALIGN_CYCLES = 6
LAGS = 4
SEPARATION = (13e-12, 22e-12)

# UP and DN are read within this time either side of a ref_pd edge
PULSE_WINDOW = 0.25e-9

# Ring state carried into the transistor run from this long before a reference edge
LEAD = 0.5e-9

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


def simulate_stepped(corner, name, deck, tstop, shared=False):
    """Run a transistor deck at the bench's step, and at 1 ps if that stops; CPU of both counts.

    Returns the result and the step that it ran at.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    step = TRANSISTOR_STEP
    try:
        result = simulate(corner, name, deck(step), tstop, shared)
    except MeasureError as error:
        if step == FINE_STEP:
            raise
        say(f"loop: {name}: {error}; running again with steps up to {FINE_STEP}")
        step = FINE_STEP
        result = simulate(corner, name, deck(step), tstop, shared)
    result.seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return result, step


@dataclass
class Realignment:
    """Cycles of the realignment run, the waited one first, with the memory of the ones after it.

    previous[i] is the detector error just before timed cycle i, and kernel[j] the share of the
    error j + 1 cycles back that stays in a timed cycle's Nth edge.
    """
    vc: float
    rises: list
    cycles: list
    nets: list
    previous: list
    kernel: np.ndarray
    waves: dict
    seconds: float

    @property
    def timed(self):
        return self.cycles[1:]

    @property
    def memory(self):
        """Move of the Nth edge per ps of the previous error, summed over the four cycles after it."""
        return float(np.sum(self.kernel))

    def timing_at(self, error):
        """The injected cycle's timing at the held vc once every earlier error equals error."""
        values = {name: steady_value(self.previous, [getattr(cycle, name) for cycle in self.timed], error)
                  for name in TIMED_FIELDS}
        return dataclasses.replace(self.timed[-1], **values)

    def net_at(self, error):
        """The detector's net UP time at the end of such a cycle."""
        return steady_value(self.previous, self.nets[1:], error)

    def zero_net_error(self):
        """The error at which the last timed cycle's net UP time would be zero, a first guess of the lock."""
        return self.timed[-1].error - self.nets[-1]

    def state_near(self, error):
        """(ring state, its cycle's own error) from the timed cycle whose previous error lies nearest.

        The state is taken LEAD before the reference edge that ends that cycle.
        """
        index = int(np.argmin(np.abs(np.asarray(self.previous) - error)))
        end = self.rises[index + 2]
        return state_at(self.waves, end - LEAD), self.timed[index].error, index + 1


def realignment(corner, curve, high=T_REF / 2):
    """Whole transistor deck with vc held at the lock point, realigned on every reference edge.

    The detector runs, and its pump current goes into the source that holds vc. The reference stays
    high for the given time each cycle. Returns a Realignment with every cycle timed, the waited one first.
    """
    rises = [ALIGN_EDGE + k * T_REF + (ALIGN_LATE if k else 0.0) for k in range(ALIGN_CYCLES + 1)]
    tstop = rises[-1] + 0.5e-9
    levels = controls(curve.band, TEST_CODE, 1) | {"vc": curve.vc}

    def deck(step):
        return mdll_bench(corner, "* realigned ring at the lock point", "mdll", levels,
                          reference_pwl(rises, corner.vdd, high, EDGE), tstop, step,
                          ic=[f".ic {RING_START}"], uic=True, flops="pins")

    # Share the run with the other benches of the tree, since loop and model make the same one
    result, step = simulate_stepped(corner, "realign", deck, tstop, shared=True)
    report(f"realignment run (transistors, steps up to {step})", result,
           device_count(deck(step), [corner.netlist, ROOT / "circuits/mdll.sp"]))

    # Time every cycle
    names = {name: f"v(xdut.{name})" for name in ("ref", "ref_pd", "p0", "u0", "t7", "u7", "en", "sel")}
    cycles = [injection_timing(result.waves, corner.vdd, rise - 0.1e-9, names) for rise in rises[:-1]]
    if cycles[0].wait < 1.5 * cycles[0].period:
        raise MeasureError(f"realignment run: the ring did not wait for the first reference edge, the counter "
                           f"reached its last state after {ALIGN_EDGE * 1e9:.1f} ns")
    for index, cycle in enumerate(cycles):
        if cycle.count != N:
            raise MeasureError(f"realignment run: {cycle.count} ring periods in cycle {index}, {N} expected")
        if cycle.delay > cycle.period / 4:
            raise MeasureError(f"realignment run: injected edge {cycle.delay * 1e12:.1f} ps after the reference "
                               f"at the end of cycle {index}")
    pd = crossings(result.waves["time"], result.waves["v(xdut.ref_pd)"], corner.vdd / 2)
    ends = [pd[np.argmin(np.abs(pd - rise))] for rise in rises[1:]]
    nets = net_pulse(result.waves, corner.vdd, ends, PULSE_WINDOW, "v(xdut.up)", "v(xdut.dn)")

    # Measure the memory of the Nth edge
    previous = [cycle.error for cycle in cycles[:-1]]
    kernel = memory_kernel(previous, [cycle.error for cycle in cycles[1:]])[:LAGS]
    for index, (cycle, net) in enumerate(zip(cycles, nets)):
        before = "after a wait" if index == 0 else f"previous error {previous[index - 1] * 1e12:+.2f} ps"
        say(f"loop: realigned cycle {index} ({before}): Nth edge error {cycle.error * 1e12:+.2f} ps, period "
            f"{cycle.period * 1e12:.3f} ps, injection {cycle.delay * 1e12:.2f} ps, net UP time {net * 1e12:.2f} ps, "
            f"en {cycle.enter * 1e12:.1f} ps in and {cycle.leave * 1e12:.1f} ps out, sel {cycle.select * 1e12:.1f} ps in")
    separation = abs(previous[1] - previous[0])
    if not SEPARATION[0] <= separation <= SEPARATION[1]:
        say(f"loop: the first two timed cycles follow errors {separation * 1e12:.2f} ps apart, outside "
            f"{SEPARATION[0] * 1e12:.0f} to {SEPARATION[1] * 1e12:.0f} ps")
    say(f"loop: injection memory at {curve.vc:.4f} V by lag {', '.join(f'{share:+.4f}' for share in kernel)} ps/ps, "
        f"{np.sum(kernel):+.4f} ps/ps over {LAGS} cycles")
    return Realignment(curve.vc, rises, cycles, nets, previous, kernel, result.waves, result.seconds)
