"""Free-running ring curves"""

import numpy as np

from runner import MeasureError, flop_loads, preamble, say, simulate
from measure.edges import crossings, frequency

PHASES = ["ck0", "ck45", "ck90", "ck135", "ck180", "ck225", "ck270", "ck315"]
RUN_NS = 3.0
MEASURE_FROM_NS = 1.2


def band_bits(band):
    return [(band >> bit) & 1 for bit in range(4)]


def deck(corner, band, vc):
    """Ring, taps, output buffers with flop loads and tap loads, multiplexer held on the loop input."""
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
    lines += flop_loads(PHASES)
    lines += [
        ".ic " + " ".join(f"v(p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)),
        ".options method=trap reltol=1e-4 klu",
        f".tran 1p {RUN_NS:g}n 0 1p uic",
        ".save v(p0) v(ck0)",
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
    band = min(tried, key=lambda code: abs(tried[code] - target_hz))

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

