"""Model parameters from block simulations"""

import math

import numpy as np
from scipy import optimize

from measure import MeasureError


def isf_from_edges(edges, kick_times, kick_charge, settle_periods=2):
    """Impulse sensitivity (s/C) at each kick's phase from the rising edges of one node.

    Each kick's shift is the span from the last edge before it to the edge settle_periods later, less
    that many free periods. The free period is the mean of the unkicked periods just before and just
    after that span, so a ring whose frequency still drifts slowly is measured against itself.
    """
    edges = np.asarray(edges, dtype=float)
    if kick_charge == 0:
        raise MeasureError("the kick charge must be nonzero")
    phases, sensitivities = [], []
    for kick in kick_times:
        before = np.searchsorted(edges, kick) - 1
        after = before + settle_periods
        if before < 1 or after + 1 >= len(edges):
            raise MeasureError(f"kick at {kick:.4g} s lacks a free period before it or after its {settle_periods}")
        free = (edges[before] - edges[before - 1] + edges[after + 1] - edges[after]) / 2
        shift = edges[after] - edges[before] - settle_periods * free
        phases.append((kick - edges[before]) / free)
        sensitivities.append(shift / kick_charge)
    phases = np.array(phases)
    if np.any(phases < 0) or np.any(phases >= 1.05):
        raise MeasureError(f"kick phases {phases} do not fall inside their periods")
    return phases % 1.0, np.array(sensitivities)


def period_from_edges(edges, start, stop):
    """Mean period of the rising edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges between {start:.4g} and {stop:.4g} s, 3 needed")
    return float((inside[-1] - inside[0]) / (len(inside) - 1))


def fit_white_and_flicker(freqs, density, white_from=1e8):
    """(white, flicker) of a one-sided current density S(f) = white + flicker / f.

    The white level is the median above white_from, and the flicker term is fitted to the excess
    below, in relative terms so that every decade counts alike.
    """
    freqs, density = np.asarray(freqs, dtype=float), np.asarray(density, dtype=float)
    if freqs.shape != density.shape or len(freqs) < 6 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise density must be positive and finite at six or more frequencies")
    high = freqs >= white_from
    low = freqs < white_from / 10
    if high.sum() < 2 or low.sum() < 2:
        raise MeasureError(f"noise spectrum from {freqs[0]:g} to {freqs[-1]:g} Hz does not span the fit")
    white = float(np.median(density[high]))
    excess = np.maximum(density[low] - white, 0.0) * freqs[low]
    flicker = float(np.exp(np.mean(np.log(np.maximum(excess, 1e-60))))) if np.any(excess > 0) else 0.0
    return white, flicker


def fit_filter(freqs, impedance):
    """(R, C1, C2) of R in series with C1, C2 across, from its impedance."""
    omega = 2 * math.pi * np.asarray(freqs, dtype=float)
    admittance = 1 / np.asarray(impedance, dtype=complex)
    if len(omega) < 6 or not np.all(np.isfinite(admittance)):
        raise MeasureError("filter impedance must be finite at six or more frequencies")

    # Start from the low and high ends, then fit the admittance in relative terms
    c_total = float(np.imag(admittance[0]) / omega[0])
    c2 = float(np.imag(admittance[-1]) / omega[-1])
    r_zero = 1 / max(float(np.real(admittance[-1])), 1e-9)

    def residual(x):
        r, c1, c2_ = np.exp(x)
        model = 1j * omega * c2_ + 1j * omega * c1 / (1 + 1j * omega * r * c1)
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([r_zero, max(c_total - c2, c_total * 0.5), max(c2, c_total * 0.01)])
    fitted = optimize.least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(fitted.x))))
    if worst > 0.02:
        raise MeasureError(f"filter impedance is not R + C1 with C2 across: worst misfit {worst:.1%}")
    r, c1, c2 = np.exp(fitted.x)
    return float(r), float(c1), float(c2)


def charge_per_window(t, current, windows):
    """Charge of a current in each (start, stop) window, by the trapezoid rule."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    charges = []
    for start, stop in windows:
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
        inside = (t > start) & (t < stop)
        times = np.concatenate([[start], t[inside], [stop]])
        values = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
        charges.append(float(np.trapezoid(values, times)))
    return np.array(charges)


def detector_line(offsets, charges):
    """(zero-charge offset, charge per second on the late side, on the early side).

    offsets are the ring edge less the reference; a late ring gives UP, so charge rises with offset.
    Both sides are needed, because the pump's UP and DN currents each set one of them. The zero is
    taken from the pair of offsets whose charges straddle it, the point below carried up by the early
    side's slope and the point above down by the late side's, since the slope changes at the zero.
    """
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if len(offsets) < 4 or offsets[1] >= 0 or offsets[-2] <= 0 or not np.all(np.isfinite(charges)):
        raise MeasureError("the detector needs two offsets either side of zero, each with a finite charge")
    slopes = np.diff(charges) / np.diff(offsets)
    if np.any(slopes <= 0):
        raise MeasureError(f"charge does not rise as the ring comes later ({slopes} C/s): the detector is reversed")
    k = int(np.clip(np.searchsorted(charges, 0.0) - 1, 0, len(offsets) - 2))
    zero = (offsets[k] - charges[k] / slopes[0] + offsets[k + 1] - charges[k + 1] / slopes[-1]) / 2
    return float(zero), float(slopes[-1]), float(slopes[0])


def band_scales(f_first, f_last, bands=16):
    """Frequency of every band against band 0 at one vc, with the period linear in the band code."""
    if not 0 < f_last < f_first:
        raise MeasureError(f"the last band ({f_last:.4g} Hz) must run slower than the first ({f_first:.4g} Hz)")
    periods = 1 / f_first + np.arange(bands) / (bands - 1) * (1 / f_last - 1 / f_first)
    return (1 / f_first) / periods


def nearest_band(scales, f_first, target):
    """Band whose predicted frequency at the same vc lies nearest the target."""
    return int(np.argmin(np.abs(np.asarray(scales) * f_first - target)))
