"""Jitter estimate of the realigned loop"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23


@dataclass
class NoiseSources:
    """Every source as the cycle model sees it, in SI units.

    period_jitter_s is the white part of one ring period's jitter. flicker_s2 sets the flicker part of
    the ring period, whose power density is flicker_s2 / f (s^2/Hz). reference_s is the jitter that the
    reference buffer adds to each reference edge. pump_charge_c is the pump's charge noise in one
    cycle, and filter_vc_v the resistor's noise on the cycle's mean vc.
    """
    period_jitter_s: float = 0.0
    flicker_s2: float = 0.0
    reference_s: float = 0.0
    pump_charge_c: float = 0.0
    filter_vc_v: float = 0.0

    def only(self, *names):
        kept = {name: getattr(self, name) for name in names}
        return replace(NoiseSources(), **kept)


@dataclass
class LoopNumbers:
    """Small-signal loop at the lock point."""
    f_ref: float
    n: int
    icp: float
    kvco: float
    c_total: float
    kick: float
    memory: float = 0.0

    @property
    def seconds_per_volt(self):
        """Change of N ring periods for 1 V on vc."""
        return self.kvco / (self.n * self.f_ref ** 2)


SOURCE_GROUPS = {
    "ring": ("period_jitter_s", "flicker_s2"),
    "reference": ("reference_s",),
    "pump_filter_bias": ("pump_charge_c", "filter_vc_v"),
}


def ring_period_jitter(isf_phase, isf_s_per_c, noise_phase, white_a2_hz, period, nodes=8):
    """White period jitter from the ISF (s/C) and the node's white current noise (A^2/Hz, one-sided).

    Each of the nodes has the same ISF and noise a share of the period apart, and their white
    noise is independent, so the variance is nodes times the integral of h^2 S / 2 over a period.
    """
    phase = np.linspace(0, 1, 2000, endpoint=False)
    h = _periodic(isf_phase, isf_s_per_c, phase)
    white = _periodic(noise_phase, white_a2_hz, phase)
    return math.sqrt(nodes * np.mean(h ** 2 * white / 2) * period)


def ring_flicker(isf_phase, isf_s_per_c, noise_phase, flicker_a2, period, nodes=8):
    """Flicker density coefficient of the ring period (s^2, for a density of value / f).

    The slow part of the node current moves each period by the integral of h times the current.
    It is taken as common to every node, which holds for the V-to-I converter that feeds all
    stages and overstates the stages' own devices.
    """
    phase = np.linspace(0, 1, 2000, endpoint=False)
    h = _periodic(isf_phase, isf_s_per_c, phase)
    flicker = _periodic(noise_phase, flicker_a2, phase)
    shift = np.mean(h * np.sqrt(np.maximum(flicker, 0.0))) * period
    return (nodes * shift) ** 2


def _periodic(phase, values, at):
    phase = np.asarray(phase, dtype=float) % 1.0
    order = np.argsort(phase)
    phase, values = phase[order], np.asarray(values, dtype=float)[order]
    return np.interp(at, phase, values, period=1.0)


def resistor_vc_noise(r_zero, c1, c2, f_ref, kelvin):
    """Rms of the resistor's thermal noise on vc, averaged over one reference cycle."""
    share = c1 / (c1 + c2)
    return math.sqrt(4 * BOLTZMANN * kelvin * r_zero * share ** 2 * f_ref / 2)


def flicker_sequence(count, rate, coefficient, rng):
    """A sequence at rate whose one-sided density is coefficient / f."""
    if coefficient <= 0:
        return np.zeros(count)
    white = rng.standard_normal(count)
    freqs = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(freqs)
    shape[1:] = np.sqrt(coefficient / freqs[1:] * rate / 2)
    return np.fft.irfft(np.fft.rfft(white) * shape, n=count)


def output_edges(loop, sources, cycles, seed=1):
    """Timing error of every output edge, N a reference cycle, from the cycle model.

    Each cycle starts on the injected reference edge, moved by the injection's memory times the
    previous cycle's error. The ring adds its own period noise and the loop's correction, which is
    spread evenly over the cycle's N periods.
    """
    rng = np.random.default_rng(seed)
    n = loop.n
    periods = rng.standard_normal((cycles, n)) * sources.period_jitter_s
    periods += flicker_sequence(cycles * n, n * loop.f_ref, sources.flicker_s2, rng).reshape(cycles, n)
    reference = rng.standard_normal(cycles + 1) * sources.reference_s
    pump = rng.standard_normal(cycles) * sources.pump_charge_c
    filter_vc = rng.standard_normal(cycles) * sources.filter_vc_v

    slope = loop.seconds_per_volt
    correction = np.zeros(cycles)
    starts = np.zeros(cycles)
    charge_sum = 0.0
    error = 0.0
    accumulated = periods.sum(axis=1)
    for k in range(cycles):
        charge = loop.icp * error + pump[k]
        charge_sum += charge
        vc = (charge_sum + loop.kick * charge) / loop.c_total + filter_vc[k]
        correction[k] = -slope * vc
        starts[k] = reference[k] + loop.memory * error
        error = starts[k] + accumulated[k] + correction[k] - reference[k + 1]

    steps = np.concatenate([np.zeros((cycles, 1)), np.cumsum(periods, axis=1)[:, :-1]], axis=1)
    ramp = np.arange(n)[None, :] / n * correction[:, None]
    return (starts[:, None] + steps + ramp).ravel()


def integrated_jitter(edges, rate, low, high, segment):
    """(rms jitter in the band, frequencies, one-sided density in s^2/Hz) of an edge-error sequence."""
    freqs, density = signal.welch(edges, fs=rate, nperseg=segment, detrend="constant", window="hann")
    band = (freqs >= low) & (freqs <= high)
    if band.sum() < 10:
        raise ValueError(f"only {band.sum()} frequency points between {low:g} and {high:g} Hz")
    return math.sqrt(np.trapezoid(density[band], freqs[band])), freqs, density


def jitter_by_source(loop, sources, low=10e3, high=125e6, segments=4, seed=1):
    """Integrated jitter of every source group alone and of all together."""
    rate = loop.n * loop.f_ref
    segment = int(2 ** math.ceil(math.log2(rate / low)))
    cycles = segments * segment // loop.n
    results = {}
    for group, names in list(SOURCE_GROUPS.items()) + [("total", sum(SOURCE_GROUPS.values(), ()))]:
        edges = output_edges(loop, sources.only(*names), cycles, seed)
        results[group] = integrated_jitter(edges, rate, low, high, segment)
    return results


def phase_noise_dbc(freqs, density, f_out):
    """Single-sideband phase noise L(f) of a timing-error density."""
    return 10 * np.log10(np.maximum((2 * math.pi * f_out) ** 2 * density / 2, 1e-30))


def spur_dbc(edge_errors, f_out):
    """Reference spur from one cycle's edge errors (s), repeated every reference cycle.

    The pattern modulates the output phase at f_ref, and a small modulation of amplitude a (rad)
    puts a spur of a / 2 on each side of the carrier.
    """
    pattern = np.asarray(edge_errors, dtype=float)
    if pattern.ndim != 1 or len(pattern) < 4 or not np.all(np.isfinite(pattern)):
        raise ValueError("the pattern needs at least four finite edge errors")
    phase = 2 * math.pi * f_out * pattern
    first = abs(np.fft.rfft(phase)[1]) * 2 / len(pattern)
    return 20 * math.log10(max(first / 2, 1e-15))
