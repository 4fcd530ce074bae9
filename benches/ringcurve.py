"""Free-running ring curves"""

import resource

import numpy as np

from runner import FLOP_CLOCK_PIN, FLOP_CLOCK_WIRING, MeasureError, flop_loads, preamble, say, simulate
from measure.bands import nearest_band, slope
from measure.edges import crossings, frequency

PHASES = ["ck0", "ck45", "ck90", "ck135", "ck180", "ck225", "ck270", "ck315"]
RUN_NS = 3.0
MEASURE_FROM_NS = 1.2

# The bias ladder puts vmid and the 50 mV steps at fixed fractions of vdd.
VMID_PER_VDD = 0.333 / 0.70
STEP_PER_VDD = 0.050 / 0.70

# Short runs from .ic: two settling periods, then two timed ones at 50 steps a period. The first
# period from .ic runs long, so each run lasts seven periods.
STEPS_PER_PERIOD = 50
LONGEST_STEP_PS = 4.0

# The bottom of the control window is timed over a fixed run, where a bound serves for a slow ring
LOW_RUN_NS = 3.0
LOW_FROM_NS = 0.6

SETTLE_PERIODS = 2
TIMED_PERIODS = 2


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def ladder(corner):
    """vlo, vmid and vhi of the bias ladder at the corner's supply."""
    vmid = VMID_PER_VDD * corner.vdd
    step = STEP_PER_VDD * corner.vdd
    return vmid - step, vmid, vmid + step


def deck(corner, band, vc, stop_ns=RUN_NS, step_ps=1.0, reltol="1e-5", flops=True):
    """Ring, taps, output buffers with flop loads and tap loads, multiplexer held on the loop input.

    Without flops each phase output carries the flop's schematic clock-pin capacitance in its place. The
    flops change the ring's frequency by under 1e-6 at tt and cost more than half of the run's CPU.
    """
    lines = [preamble(corner, f"* ring curve, band {band}, vc {vc:.4f} V")]
    lines += [
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        f"vvc vc 0 {vc:.6f}",
        "vsel sel 0 0",
        "vselb selb 0 {vdd}",
        "vref ref 0 0",
        "vrefb refb 0 {vdd}",
    ]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(band_bits(band))]
    nodes = " ".join(f"p{k}" for k in range(8))
    taps = " ".join(f"t{k}" for k in range(8))
    internal = " ".join(f"u{k}" for k in range(8))
    lines += [
        f"xring vc b0 b1 b2 b3 sel selb ref refb {nodes} vdd 0 ring",
        f"xtaps {nodes} {taps} {internal} vdd 0 taps",
        f"xoutbuf {taps} {' '.join(PHASES)} vdd 0 outbuf",
    ]
    lines += [f"xload{k} u{k} vdd 0 mdll_tapload" for k in range(8)]
    if flops:
        lines += flop_loads(PHASES)
    else:
        lines += [f"cpin{k} {clock} 0 {FLOP_CLOCK_PIN}" for k, clock in enumerate(PHASES)]
        lines += [f"cflop{k} {clock} 0 {FLOP_CLOCK_WIRING}" for k, clock in enumerate(PHASES)]
    # Start from a clean edge with the bias near its operating point
    lines += [
        ".ic " + " ".join(f"v(p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)),
        ".ic v(xring.vbp)={vdd-0.36} v(xring.vbn)=0.36",
        f".options method=trap reltol={reltol} klu",
        f".tran {step_ps:.4g}p {stop_ns:.5g}n 0 {step_ps:.4g}p uic",
        ".save v(p0) v(ck0) i(vdd)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frequency_or_bound(t, v, vdd, start, stop):
    """(frequency, how): the mean frequency, one period, an upper bound, or 0.0 for a stopped ring."""
    late = t >= start
    edges = crossings(t[late], v[late], vdd / 2)
    if len(edges) >= 3:
        return frequency(t, v, vdd / 2, t_from=start), ""
    if len(edges) == 2:
        return 1 / (edges[1] - edges[0]), ", one period"
    if float(np.ptp(v[late])) < 0.5 * vdd:
        return 0.0, ", stopped"
    return (2 if len(edges) else 1) / (stop - start), f", upper bound from {len(edges)} edge(s)"


def ring_frequency(corner, band, vc, tag="curve"):
    """Frequency in Hz at one band and control voltage; 0.0 where the ring has stopped.

    A ring too slow for three rising edges in the window is entered at the highest frequency that its
    edge count allows: one period where there are two edges, else the bound that one or no edge sets.
    An upper bound can only raise a band's lower end, so the band range and overlap stay conservative.
    """
    name = f"{tag}_b{band}_{round(vc * 1e4):04d}"
    result = simulate(corner, name, deck(corner, band, vc), RUN_NS * 1e-9)
    hertz, how = frequency_or_bound(result.waves["time"], result.waves["v(p0)"], corner.vdd,
                                    MEASURE_FROM_NS * 1e-9, RUN_NS * 1e-9)
    if hertz == 0.0:
        say(f"  band {band:2d} vc {vc:.3f} V: stopped")
        return 0.0, result
    say(f"  band {band:2d} vc {vc:.3f} V: {hertz / 1e9:.4f} GHz{how} ({result.seconds:.1f} s CPU, {result.points} points)")
    return hertz, result


def steps_enough(hertz, step_ps, steps_per_period, slack=1.05):
    """Whether a run whose longest step was step_ps gave a ring at hertz its steps a period, within slack.

    A ring that ran faster than its guess still passes where its step was held at the longest step,
    since a repeat sized from the faster ring would run at that same step over fewer periods.
    """
    return hertz * step_ps * 1e-12 * steps_per_period <= slack


class Curves:
    """Short timed runs of the ring, each sized from a guess of its period, with CPU totals."""

    def __init__(self, corner, tag, steps_per_period=STEPS_PER_PERIOD, fixed_step_ps=None):
        self.corner = corner
        self.tag = tag
        self.steps_per_period = steps_per_period
        self.fixed_step_ps = fixed_step_ps
        self.seconds = 0.0
        self.points = 0
        self.runs = 0
        self.failed = 0
        self.started_fine = 0
        self.failed_in_row = 0
        self.measured = {}

    def _first_try(self, step_ps, fallback_ps):
        """(step, reltol) of a run's first attempt.

        Once two runs in a row have failed at the longer step, every later run starts at its repeat's
        step and tolerance. At ff and -40 C nearly every run failed, each after 3 to 4 s of CPU.
        """
        if self.failed_in_row >= 2 and step_ps > fallback_ps + 1e-9:
            self.started_fine += 1
            return fallback_ps, "1e-5"
        return step_ps, "1e-4"

    def _count_attempt(self, step_ps, failed):
        if step_ps > LONGEST_STEP_PS / 2 + 1e-9:
            self.failed_in_row = self.failed_in_row + 1 if failed else 0

    def _run(self, band, vc, guess_hz, settle=SETTLE_PERIODS, timed=TIMED_PERIODS):
        period = 1 / guess_hz
        stop = (settle + timed + 3) * period
        step_ps = self.fixed_step_ps or min(period / self.steps_per_period * 1e12, LONGEST_STEP_PS)
        name = f"{self.tag}_b{band}_{round(vc * 1e4):04d}"

        # Newton can fail on the starving gates' charge at long steps, so a failed run is repeated at a
        # quarter of its step and a tighter tolerance, down to 2 ps
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        step_ps, reltol = self._first_try(step_ps, max(step_ps / 4, LONGEST_STEP_PS / 2))
        while True:
            try:
                result = simulate(self.corner, name, deck(self.corner, band, vc, stop * 1e9, step_ps, reltol, flops=False), stop)
                self._count_attempt(step_ps, False)
                break
            except MeasureError as error:
                if step_ps <= LONGEST_STEP_PS / 2 + 1e-9:
                    raise
                self._count_attempt(step_ps, True)
                step_ps, reltol = max(step_ps / 4, LONGEST_STEP_PS / 2), "1e-5"
                say(f"  band {band:2d} vc {vc:.3f} V: {error}; repeated at {step_ps:.2f} ps")
                self.failed += 1
        self.seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.points += result.points
        self.runs += 1

        # Time whole periods after the settling ones
        t, v = result.waves["time"], result.waves["v(p0)"]
        edges = crossings(t, v, self.corner.vdd / 2)
        kept = edges[settle:]
        if len(kept) > timed:
            return (len(kept) - 1) / (kept[-1] - kept[0]), len(kept) - 1, step_ps
        if float(np.ptp(v[t >= settle * period])) < 0.5 * self.corner.vdd:
            return 0.0, 0, step_ps
        if len(edges) >= 2:
            return None, 1 / (edges[-1] - edges[-2]), step_ps
        return None, None, step_ps

    def low_end(self, band, vc):
        """(lowest, highest) frequency in Hz that a fixed window allows for the slow end of a band.

        A ring timed over the window gives its frequency twice; one too slow for two edges gives 0 and
        the bound that its edge count sets, and a stopped ring gives (0, 0).
        """
        stop = LOW_RUN_NS * 1e-9
        step_ps, reltol = self._first_try(self.fixed_step_ps or LONGEST_STEP_PS, LONGEST_STEP_PS / 2)
        name = f"{self.tag}_b{band}_{round(vc * 1e4):04d}"
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        while True:
            try:
                result = simulate(self.corner, name, deck(self.corner, band, vc, LOW_RUN_NS, step_ps, reltol, flops=False), stop)
                self._count_attempt(step_ps, False)
                break
            except MeasureError as error:
                if step_ps <= LONGEST_STEP_PS / 2 + 1e-9:
                    raise
                self._count_attempt(step_ps, True)
                step_ps, reltol = LONGEST_STEP_PS / 2, "1e-5"
                say(f"  band {band:2d} vc {vc:.3f} V: {error}; repeated at {step_ps:.2f} ps")
                self.failed += 1
        self.seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.points += result.points
        self.runs += 1
        hertz, how = frequency_or_bound(result.waves["time"], result.waves["v(p0)"], self.corner.vdd,
                                        LOW_FROM_NS * 1e-9, stop)
        say(f"  band {band:2d} vc {vc:.3f} V: {hertz / 1e9:.4f} GHz{how}, step {step_ps:.2f} ps")
        return (0.0, hertz) if "bound" in how else (hertz, hertz)

    def frequency(self, band, vc, guess_hz, settle=SETTLE_PERIODS, timed=TIMED_PERIODS):
        """Frequency in Hz at one band and control voltage; 0.0 where the ring has stopped.

        The run is repeated when the ring ran more than 5 % faster than its step allows, so that every
        figure comes from a run of about 50 steps a period or more, and two timed periods.
        """
        key = (band, round(vc, 6))
        if key in self.measured:
            return self.measured[key]
        guess = guess_hz
        for attempt in range(4):
            hertz, periods, step_ps = self._run(band, vc, guess, settle, timed)
            if hertz == 0.0:
                say(f"  band {band:2d} vc {vc:.3f} V: stopped")
                break
            if hertz is None:
                guess = periods if periods else guess / 3
                continue
            if steps_enough(hertz, step_ps, self.steps_per_period) or self.fixed_step_ps:
                say(f"  band {band:2d} vc {vc:.3f} V: {hertz / 1e9:.4f} GHz over {periods} periods, step {step_ps:.2f} ps")
                break
            guess = 1.02 * hertz
        else:
            raise MeasureError(f"band {band} at {vc:.3f} V: no steady frequency after four runs")
        self.measured[key] = hertz
        return hertz


def search_band(curves, target_hz, vc, guess):
    """Binary search of the band code at vc, as the start-up logic does it, then the nearest code."""
    low, high = 0, 15
    tried = {}
    while low <= high:
        band = (low + high) // 2
        tried[band] = curves.frequency(band, vc, guess(band, vc))
        if tried[band] > target_hz:
            low = band + 1
        else:
            high = band - 1
    return nearest_band(tried, target_hz), tried


def local_gains(curves, band, points, guess, delta=0.01):
    """Secant gain df/dvc over vc ± delta at each of the given control voltages."""
    gains = []
    for vc in points:
        below, above = vc - delta, vc + delta
        gains.append(slope((below, curves.frequency(band, below, guess(band, below))),
                           (above, curves.frequency(band, above, guess(band, above)))))
    return gains


def solve_fit(fit, wanted, volts, band, near):
    """The control voltage where the fitted curve reaches wanted, closest to near."""
    roots = np.roots(fit - np.array([0, 0, wanted]))
    real = [r.real for r in roots if abs(r.imag) < 1e-12 and volts[0] - 0.05 <= r.real <= volts[-1] + 0.05]
    if not real:
        raise MeasureError(f"band {band}: {wanted / 1e9:.3f} GHz is outside reach of {volts[0]:.3f} to {volts[-1]:.3f} V")
    return min(real, key=lambda r: abs(r - near))


def lock_point(corner, target_hz, vc_mid=0.333, span=0.04):
    """Band search at vc_mid, then the control voltage where the ring runs at target_hz."""
    low, high = 0, 15
    tried = {}
    while low <= high:
        band = (low + high) // 2
        tried[band], _ = ring_frequency(corner, band, vc_mid, "search")
        if tried[band] > target_hz:
            low = band + 1
        else:
            high = band - 1
    band = nearest_band(tried, target_hz)

    measured = {vc_mid: tried[band]}
    center = vc_mid
    for attempt in range(4):
        # fit the three points nearest the estimate, since the curve bends at the bottom of the window
        for vc in (center - span, center, center + span):
            vc = round(vc, 4)
            if vc not in measured:
                measured[vc] = ring_frequency(corner, band, vc)[0]
        volts = np.array(sorted(measured, key=lambda v: abs(v - center))[:3])
        volts.sort()
        hertz = np.array([measured[v] for v in volts])
        if np.any(hertz <= 0) or np.any(np.diff(hertz) <= 0):
            raise MeasureError(f"band {band}: frequency does not rise with vc near {center:.3f} V: {hertz}")
        fit = np.polyfit(volts, hertz, 2)
        estimate = solve_fit(fit, target_hz, volts, band, center)
        if abs(estimate - center) <= span / 2:
            break
        center, span = estimate, span / 2
    else:
        raise MeasureError(f"band {band}: the lock point did not settle near {center:.3f} V")

    def solve(wanted):
        return solve_fit(fit, wanted, volts, band, estimate)

    vc_lock = solve(target_hz)
    gain = np.polyval(np.polyder(fit), vc_lock)
    return band, vc_lock, gain, solve
