"""Settling run with the fitted ring and counter"""

import re
import resource
from dataclasses import dataclass, field

import numpy as np

from runner import ROOT, MeasureError, device_count, mdll_bench, reference_pwl, say, simulate
from ringcurve import band_bits, deck as ring_deck, frequency_or_bound
from measure.hold import phase_edges
from measure.loop import cycles

STANDINS = ROOT / "benches/standins"
OSCILLATOR = {"ring", "taps", "outbuf", "counter", "mdll_tapload"}

# ring curve runs: the band search is coarse, the points around the lock point are not
WINDOW = (0.20, 0.45)
SEARCH_RUN = (1.2e-9, 0.5e-9, "2p")
CURVE_RUN = (2.0e-9, 0.8e-9, "3p")
CURVE_SPAN = 0.012

# A stand-in edge taken inside a long step leaves the detector and the reference driver ringing under
# the trapezoidal rule, and the step then collapses. The stand-in decks therefore hold their step near a
# few ps around each reference edge, where every stand-in edge falls while the loop is near lock, with a
# windowed sine on a spare RC, and take up to 40 ps between. At ff the detector rings even so, because
# its small nodes hold less charge than the default charge tolerance and escape the step control, so a
# deck that stalls is rerun with a 100 times tighter charge tolerance and steps up to 10 ps.
STEP = "40p"
STEP_HELD = "10p"
OPTIONS_HELD = "reltol=1e-5 chgtol=1e-16"
EDGE_RC = 1e-12
GUIDE_WINDOW = 0.35e-9
GUIDE_PERIOD = 50e-12

# force_up test of the pump and filter in the calibration run
TEST_CODE = 64
FORCE_TIME = 1e-9

# The stand-in starts mid-cycle and arms itself this long before the first reference edge, so that
# the reference buffer's start-up glitch is not taken for an edge.
ARM_BEFORE = 0.1e-9


def statements(text):
    """SPICE lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", text)
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line and line[0] not in "*;":
            lines.append(line)
    return lines


def subckt(text, name):
    """(ports, body lines) of a subcircuit, parameters left off the ports."""
    lines = statements(text)
    for k, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            body = []
            for inner in lines[k + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
    raise MeasureError(f"no subcircuit {name} in the netlist")


def instance(line):
    """(name, nets, subcircuit) of an x line."""
    words = [word for word in line.split() if "=" not in word]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


@dataclass
class StandIn:
    """Parameters of the ring and counter stand-ins, phases in ring periods from the injected p0 edge."""
    frequency: float
    gain: float
    bend: float
    vc: float
    count: int
    rest: float
    nth: float
    select: float
    enter: float
    leave: float
    edge: float
    ramp: float
    tap: float

    def hertz(self, vc):
        offset = np.asarray(vc) - self.vc
        return self.frequency + self.gain * offset + self.bend * offset ** 2

    def vc_at(self, hertz):
        """Control voltage where the fitted curve runs at hertz, nearest the fit point."""
        roots = np.roots([self.bend, self.gain, self.frequency - hertz])
        real = [root.real for root in roots if abs(root.imag) < 1e-12]
        if not real:
            raise MeasureError(f"the fitted curve never reaches {hertz / 1e9:.4f} GHz")
        return self.vc + min(real, key=abs)

    def ring_line(self, vc, ref, refb, u7):
        return (f"xring_phase {vc} {ref} {refb} arm_a arm_b phase_a phase_b run_a run_b {u7} vdd vss ring_phase"
                f" f0={self.frequency:.9g} f1={self.gain:.9g} f2={self.bend:.9g} v0={self.vc:.9g}"
                f" fmin={0.25 * self.frequency:.9g} n={self.count} rest={self.rest:.9g} nth={self.nth:.9g}"
                f" edge={self.edge:.6g} ramp={self.ramp:.6g}")

    def counter_line(self, en):
        return (f"xcounter_phase phase_a phase_b run_a run_b arm_a arm_b {en} vdd vss counter_phase"
                f" select={self.select:.9g} enter={self.enter:.9g} leave={self.leave:.9g} edge={self.edge:.6g}"
                f" ramp={self.ramp:.6g}")

    def start(self, first_edge):
        """Integrator a at rest and b running, so that b arms a just before the first reference edge."""
        phase = self.select - (first_edge - ARM_BEFORE) * self.frequency
        if phase < 1:
            raise MeasureError(f"the first reference edge at {first_edge * 1e9:.2f} ns is too late for the stand-in")
        return {"xdut.phase_a": self.rest, "xdut.run_a": 0.0, "xdut.phase_b": phase, "xdut.run_b": 1.0}


@dataclass
class Settling:
    text: str
    subckt: str
    filter_nodes: list = field(default_factory=list)
    driven: list = field(default_factory=list)


def settling_top(mdll_text, cells_text, model):
    """The mdll subcircuit with its oscillator side replaced by the stand-ins.

    The reference buffer, detector, pump, filter and bias stay as mdll connects them, and the stand-ins
    drive the nets that the taps and counter drive, so a wiring change in mdll carries over.
    """
    ports, body = subckt(mdll_text, "mdll")
    kept, found = [], {}
    for line in body:
        if line[0] in "xX":
            name, nets, cell = instance(line)
            if cell in OSCILLATOR:
                if cell in ("ring", "taps", "counter"):
                    cell_ports, _ = subckt(cells_text, cell)
                    found[cell] = dict(zip(cell_ports, nets))
                continue
        kept.append(line)
    for cell in ("ring", "taps", "counter"):
        if cell not in found:
            raise MeasureError(f"mdll has no {cell} instance to replace")
    try:
        ring, taps, counter = found["ring"], found["taps"], found["counter"]
        lines = [model.ring_line(ring["vc"], ring["ref"], ring["refb"], taps["u7"]), model.counter_line(counter["en"])]
    except KeyError as missing:
        raise MeasureError(f"the ring, taps or counter has no port {missing}")
    lines = [line.replace(" vdd vss ", f" {ring['vdd']} {ring['vss']} ") for line in lines]

    # Hold the unused outputs with a high resistance
    used = {word.lower() for line in kept + lines for word in line.split()[1:]}
    ties = [f"ropen_{port} {port} {ring['vss']} 1g" for port in ports if port not in used]

    # Find the filter's passive nodes behind vc
    filter_nodes = []
    for line in kept:
        if line[0] in "xX":
            name, nets, cell = instance(line)
            if cell == "filter":
                filter_ports, filter_body = subckt(cells_text, "filter")
                inside = dict(zip(filter_ports, nets))
                reach = {port for port, net in inside.items() if net == ring["vc"]}
                grew = True
                while grew:
                    grew = False
                    for element in filter_body:
                        words = element.split()
                        if words[0][0] in "rR" and len({words[1].lower(), words[2].lower()} & reach) == 1:
                            reach |= {words[1].lower(), words[2].lower()}
                            grew = True
                filter_nodes = [f"xdut.{name}.{node}" for node in sorted(reach) if node not in filter_ports]
    text = "\n".join([f".subckt mdll_settling {' '.join(ports)}", *kept, *lines, *ties, ".ends mdll_settling"])
    driven = [f"xdut.{taps['u7']}", f"xdut.{counter['en']}"]
    return Settling(text, "mdll_settling", filter_nodes, driven)


# Fit the ring

def ring_run(corner, band, vc, run, tag):
    """Frequency of the free-running ring with its taps and loads, from a shortened curve deck.

    A run that stalls at its longer step is run again at the curve deck's own 1 ps, and both count.
    """
    length, settle, step = run
    name = f"{tag}_b{band}_{round(vc * 1e4):04d}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for longest in (step, "1p"):
        text, count = re.subn(r"(?m)^\.tran .*$", f".tran 1p {length * 1e9:g}n 0 {longest} uic",
                              ring_deck(corner, band, vc, flops=False))
        if count != 1:
            raise MeasureError("the ring curve deck has no single .tran line")
        try:
            result = simulate(corner, name, text, length)
            break
        except MeasureError as error:
            if longest == "1p":
                raise
            say(f"  band {band:2d} vc {vc:.4f} V: {error}; running again at 1 ps")
    result.seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    hertz, how = frequency_or_bound(result.waves["time"], result.waves["v(p0)"], corner.vdd, settle, length)
    say(f"  band {band:2d} vc {vc:.4f} V: {hertz / 1e9:.4f} GHz{how} ({result.seconds:.1f} s CPU, {result.points} points)")
    return hertz, result


@dataclass
class Curve:
    band: int
    vc: float
    fit: np.ndarray
    points: dict
    seconds: float
    steps: float
    searched: dict = field(default_factory=dict)


def fit_curve(corner, target):
    """Band search at the window's centre, then a quadratic through three points around the lock point."""
    middle = sum(WINDOW) / 2
    seconds = steps = 0.0
    low, high, tried = 0, 15, {}
    while low <= high:
        band = (low + high) // 2
        tried[band], result = ring_run(corner, band, middle, SEARCH_RUN, "search")
        seconds += result.seconds
        steps += result.points
        if tried[band] > target:
            low = band + 1
        else:
            high = band - 1
    band = min(tried, key=lambda code: abs(tried[code] - target))
    points = {}

    def measure(vc):
        nonlocal seconds, steps
        vc = round(vc, 4)
        if vc not in points:
            points[vc], result = ring_run(corner, band, vc, CURVE_RUN, "curve")
            seconds += result.seconds
            steps += result.points
        return points[vc]

    # Step towards the target for a secant estimate
    here = tried[band]
    toward = middle + (0.04 if here < target else -0.04)
    there, result = ring_run(corner, band, toward, SEARCH_RUN, "search")
    seconds += result.seconds
    steps += result.points
    if here <= 0 or there <= 0 or there == here:
        raise MeasureError(f"band {band}: the ring does not tune between {middle:.3f} and {toward:.3f} V")
    estimate = float(np.clip(middle + (target - here) * (toward - middle) / (there - here), *WINDOW))

    # Fit three points around the estimate, once more if the lock point moved
    for attempt in range(3):
        for vc in (estimate - CURVE_SPAN, estimate, estimate + CURVE_SPAN):
            measure(vc)
        volts = np.array(sorted(sorted(points, key=lambda v: abs(v - estimate))[:3]))
        hertz = np.array([points[v] for v in volts])
        if np.any(np.diff(hertz) <= 0):
            raise MeasureError(f"band {band}: frequency does not rise with vc near {estimate:.3f} V: {hertz}")
        fit = np.polyfit(volts - estimate, hertz, 2)
        roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-12]
        if not roots:
            raise MeasureError(f"band {band}: {target / 1e9:.3f} GHz is out of reach near {estimate:.3f} V")
        lock = estimate + min(roots, key=abs)
        if abs(lock - estimate) <= CURVE_SPAN / 2:
            break
        estimate = lock
    else:
        raise MeasureError(f"band {band}: the lock point did not settle near {estimate:.3f} V")
    if not WINDOW[0] <= lock <= WINDOW[1]:
        raise MeasureError(f"band {band}: lock point {lock:.4f} V is outside {WINDOW[0]:.2f} to {WINDOW[1]:.2f} V")

    # Refer the fit to the lock point
    shifted = np.polyfit(volts - lock, hertz, 2)
    return Curve(band, float(lock), shifted, dict(points), seconds, steps, dict(tried))


def stand_in(curve, injection, vdd, vc):
    """Stand-in parameters from the curve and one realigned cycle of the transistor ring at vc.

    The curve is scaled to the period that the ring keeps between injections inside the loop, which
    carries the counter's and detector's loads, and taken about vc, where the realigned cycle ran.
    The Nth-edge phase is a first guess until calibrated. The u7 gate's RC gives the tap output's
    measured 20 to 80 % fall time.
    """
    frequency = 1 / injection.period
    offset = vc - curve.vc
    scale = frequency / np.polyval(curve.fit, offset)
    slope = curve.fit[1] + 2 * curve.fit[0] * offset
    count = injection.count
    return StandIn(frequency=frequency, gain=scale * slope, bend=scale * curve.fit[0], vc=vc,
                   count=count, rest=-injection.delay * frequency, nth=injection.nth * frequency,
                   select=count - 1 + injection.select * frequency, enter=count - 1 + injection.enter * frequency,
                   leave=injection.leave * frequency, edge=EDGE_RC,
                   ramp=injection.gate_fall * frequency / (2 * np.arctanh(0.6)), tap=injection.tap)


# Settling decks

def guide(rises):
    """Spare RC driven by a sine that is switched on around each reference edge."""
    points = [(0.0, 0.0)]
    for rise in rises:
        start, stop = max(rise - GUIDE_WINDOW, points[-1][0] + 1e-12), rise + GUIDE_WINDOW
        points += [(start, 0.0), (start + 20e-12, 1.0), (stop - 20e-12, 1.0), (stop, 0.0)]
    return [
        "vguide_window guide_window 0 PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")",
        f"bguide guide 0 v = v(guide_window)*sin(6.283185307*time/{GUIDE_PERIOD:.6g})",
        "rguide guide guide_rc 1k",
        "cguide guide_rc 0 1f",
    ]


def settling_deck(corner, title, model, levels, rises, high, edge, tstop, vc, first_edge, cells_text, held=False,
                  carried=None):
    """A deck of the stand-in top, started from vc with the ring armed for the first reference edge.

    carried holds further node voltages to start from, such as a settled pump bias.
    """
    mdll_text = (ROOT / "circuits/mdll.sp").read_text()
    top = settling_top(mdll_text, cells_text, model)
    state = {"vc": vc} | {node: vc for node in top.filter_nodes} | model.start(first_edge) | dict(carried or {})
    ic = [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in state.items())]
    extra = [f'.include "{STANDINS / "ring_phase.sp"}"', f'.include "{STANDINS / "counter_phase.sp"}"', top.text]
    if not held:
        extra += guide(rises)
    text = mdll_bench(corner, title, top.subckt, levels, reference_pwl(rises, corner.vdd, high, edge), tstop,
                      STEP_HELD if held else STEP, ic=ic, uic=True, extra=extra, flops=False,
                      options=OPTIONS_HELD if held else "reltol=1e-5")
    return text, top


def simulate_settling(corner, name, deck, tstop, held=False):
    """Run a stand-in deck, and once more under the tighter step control if it stalls; CPU of both counts.

    With held set the deck starts under the tighter control. The result's held tells which deck ran.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if held:
        say(f"loop: {name}: started with {OPTIONS_HELD} and steps up to {STEP_HELD}")
        result = simulate(corner, name, deck(True)[0], tstop)
    else:
        try:
            result = simulate(corner, name, deck(False)[0], tstop)
        except MeasureError as error:
            say(f"loop: {name}: {error}; running again with {OPTIONS_HELD} and steps up to {STEP_HELD}")
            result = simulate(corner, name, deck(True)[0], tstop)
            held = True
    result.seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    result.held = held
    return result


def settling_cycles(result, model, vdd, after):
    """Per-cycle figures of a stand-in run, with the p0 edges taken from the two phase integrators."""
    waves = result.waves
    t = waves["time"]
    edges = np.concatenate([phase_edges(t, waves[f"v(xdut.phase_{side})"], waves[f"v(xdut.run_{side})"], model.count)
                            for side in "ab"])
    names = {"ref": "v(xdut.ref_pd)", "ring": "v(xdut.u7)", "enable": "v(xdut.en)", "up": "v(xdut.up)",
             "dn": "v(xdut.dn)", "vc": "v(vc)"}
    return cycles(waves, model.count, vdd, names=names, clock_edges=edges + model.tap, after=after)


def settling_devices(corner, deck_text):
    return device_count(deck_text, [corner.netlist, ROOT / "circuits/mdll.sp", STANDINS / "ring_phase.sp",
                                    STANDINS / "counter_phase.sp"])
