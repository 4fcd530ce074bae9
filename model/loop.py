"""Jitter transfer of the realigned loop"""

import dataclasses
import math

import numpy as np

from model.plant import Plant, PlantError, trim_setting

NYQUIST_POINTS = 4000


def per_cycle_gain(icp, kvco, n, c_total, f_ref):
    """Share of a cycle's detector error that the loop removes in the next cycle."""
    return icp * kvco / (n * c_total * f_ref ** 2)


def kick_share(r_zero, c1, c2, f_ref):
    """The resistor's kick against the integrated charge, both as ring phase over one cycle."""
    return r_zero * c1 ** 2 * f_ref / (c1 + c2)


def tracking_transfer(gain, kick, freqs, f_ref, memory=0.0):
    """Reference phase to the phase the ring accumulates between injections.

    The charge of cycle k sets vc for cycle k, whose length is judged at edge k + 1, so the open loop
    is g z^-1 (1 / (1 - z^-1) + kick). The injection's memory moves each cycle's error by memory times
    the previous cycle's error, which takes memory z^-1 from the open loop.
    """
    z = np.exp(2j * np.pi * np.asarray(freqs) / f_ref)
    open_loop = gain * ((1 + kick) * z - kick) / (z * (z - 1)) - memory / z
    return open_loop / (1 + open_loop)



def tracking_poles(gain, kick, memory=0.0):
    """Closed-loop poles of the tracking loop, the roots of z^2 + (g (1 + kick) - 1 - m) z - (g kick - m)."""
    for name, value in (("gain", gain), ("kick", kick)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise PlantError(f"the per-cycle {name} must be a finite number at or over zero, not {value!r}")
    if isinstance(memory, bool) or not isinstance(memory, (int, float)) or not math.isfinite(memory):
        raise PlantError(f"the injection's memory must be a finite number, not {memory!r}")
    if gain == 0:
        raise PlantError("a per-cycle gain of zero leaves the loop open")
    return np.roots([1.0, gain * (1 + kick) - 1 - memory, -(gain * kick - memory)])


def tracking_figures(gain, kick, freqs, f_ref, memory=0.0):
    """(-3 dB frequency, peaking in dB) of the tracking transfer with a per-cycle gain and kick.

    A loop with a pole on or outside the unit circle has no bounded response, so both figures are
    then not a number and infinite, and any limit fails on them.
    """
    if np.max(np.abs(tracking_poles(gain, kick, memory))) >= 1:
        return math.nan, math.inf
    return bandwidth_and_peaking(freqs, tracking_transfer(gain, kick, freqs, f_ref, memory))

def last_edge_transfer(tracking, freqs, f_ref):
    """Reference phase to the ring's own Nth edge: the all-pass injected edge plus the loop's error.

    The error is (H - 1)(1 - z^-1) of the reference phase, so this is 1 + (H - 1)(1 - z^-1).
    """
    z = np.exp(2j * np.pi * np.asarray(freqs) / f_ref)
    return 1 + (np.asarray(tracking) - 1) * (1 - 1 / z)


def transfer_from_step(errors, step_s, freqs, f_ref):
    """Tracking transfer from the per-cycle detector error after a reference phase step.

    errors[0] is the step's own cycle and every error is taken less the settled error. The step's
    z-transform is s / (1 - z^-1), and the tracked phase is the reference phase plus the summed
    error, so H(z) = 1 + E(z) / s.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 8 or not np.all(np.isfinite(errors)) or step_s == 0:
        raise PlantError("the step response needs at least 8 finite errors and a nonzero step")
    z = np.exp(2j * np.pi * np.asarray(freqs) / f_ref)
    powers = z[:, None] ** -np.arange(len(errors))[None, :]
    return 1 + powers @ errors / step_s


def bandwidth_and_peaking(freqs, transfer):
    """(-3 dB frequency, largest gain in dB) of a low-pass transfer on an ascending grid.

    A transfer that never falls 3 dB below its start gets the grid's last frequency.
    """
    freqs = np.asarray(freqs)
    decibels = 20 * np.log10(np.abs(transfer))
    if not np.all(np.diff(freqs) > 0) or abs(decibels[0]) > 0.1:
        raise PlantError("transfer must start near 0 dB on an ascending frequency grid")
    below = np.nonzero(decibels <= -3.0)[0]
    if len(below) == 0:
        # a loop with a per-cycle gain near or over one tracks to the grid's end
        return float(freqs[-1]), float(decibels.max())
    k = below[0]
    # interpolate the crossing in dB against log frequency
    share = (decibels[k - 1] + 3.0) / (decibels[k - 1] - decibels[k])
    crossing = math.exp(math.log(freqs[k - 1]) + share * (math.log(freqs[k]) - math.log(freqs[k - 1])))
    return crossing, float(decibels.max())


def frequency_grid(f_ref, low=1e4):
    return np.geomspace(low, f_ref / 2, NYQUIST_POINTS)


def controls(band, trim, mode, **changes):
    setting = trim_setting(trim)
    if setting is None:
        raise PlantError(f"trim {trim!r} is outside the pump's range")
    code, trim_range = setting
    ctl = dict(bias_en=1, preset_en=0, preset_sel=1, band=band, trim=code, trim_range=trim_range, pd_en=1, inj_en=1,
               force_up=0, mode=mode)
    ctl.update(changes)
    return ctl


def step_response(params, state, cycles, step_s):
    """Per-cycle detector error after a reference phase step, from a measured state in lock.

    state holds band, trim, mode, vc and v_int (the integrating node) at the reference edge that
    starts the cycle before the step, and may hold error_s, that edge's detector error (the settled
    error when absent). That cycle is one step_s longer, so every later reference
    edge is step_s late. Returns cycles errors in seconds, the step's own cycle first; None marks
    a cycle whose DN did not fire.
    """
    for name in ("band", "trim", "mode", "vc", "v_int"):
        if name not in state:
            raise PlantError(f"state lacks {name}")
    quiet = dataclasses.replace(params, jitter_rms_s=0.0)
    plant = Plant(quiet, seed=1)
    plant.start_in_lock(state["band"], state["vc"], state["v_int"], state["mode"], state.get("error_s"))
    ctl = controls(state["band"], state["trim"], state["mode"])
    plant.reference_cycle(dict(ctl, ref_period_s=1 / params.f_ref + step_s))
    return [plant.reference_cycle(ctl)["error_s"] for _ in range(cycles)]


def settled_state(params, band, trim, mode, vc, cycles=250):
    """Run the plant in lock from vc until it settles; returns (state, settled error)."""
    quiet = dataclasses.replace(params, jitter_rms_s=0.0)
    plant = Plant(quiet, seed=1)
    plant.start_in_lock(band, vc, vc, mode)
    ctl = controls(band, trim, mode)
    errors = [plant.reference_cycle(ctl)["error_s"] for _ in range(cycles)]
    tail = errors[-20:]
    if any(e is None for e in tail) or max(tail) - min(tail) > 0.01e-12:
        raise PlantError(f"the loop did not settle in band {band} with trim {trim}: last errors {tail[-4:]}")
    state = dict(band=band, trim=trim, mode=mode, vc=plant.filter.vc, v_int=plant.filter.v_int, error_s=tail[-1])
    return state, tail[-1]


def plant_transfer(params, band, trim, mode, vc, step_s, freqs, cycles=200):
    """Tracking transfer of the cycle model from a small reference step in lock."""
    state, settled = settled_state(params, band, trim, mode, vc)
    errors = step_response(params, state, cycles, step_s)
    if any(e is None for e in errors):
        raise PlantError(f"DN did not fire after a {step_s * 1e12:.1f} ps step")
    return transfer_from_step(np.array(errors) - settled, step_s, freqs, params.f_ref)


def worst_bandwidth(bandwidths, low=6e6, high=12e6):
    """The bandwidth with the least margin to either limit; not a number where any of them is not."""
    if len(bandwidths) == 0:
        raise PlantError("no bandwidths to judge")
    if any(math.isnan(value) for value in bandwidths):
        return math.nan
    return min(bandwidths, key=lambda value: min(value - low, high - value))
