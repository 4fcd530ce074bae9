"""Cycle model of the loop bench's transistor run"""

import dataclasses
import re
import time
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from runner import MeasureError, say
from settling import subckt
from measure.agreement import agreement_pct, step_errors
from measure.edges import pulse_time
from model import loop
from model.plant import PlantError, PlantParams

MODES = {16: 1, 12: 0}
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

# The filter state is the mean over one ring period that ends ahead of either detector pulse, because
# the ring's edges couple a ripple onto vc
STATE_SPAN = 250e-12
STATE_GUARD = 30e-12

# UP and DN are read within this time either side of a ref_pd edge
PULSE_WINDOW = 0.25e-9

# The ring's level is searched within this share of its frequency either side of the fitted curve
LEVEL_SHARES = (0.0025, 0.01, 0.04)


@dataclass
class Comparison:
    percent: float
    run_ps: list
    model_ps: list
    settled_ps: float
    still_ps: float
    params: PlantParams
    state: dict
    seconds: float


# Read the circuit

def scaled_value(text, scales):
    """A value written as {number*rscale} or {number*cscale}, at the corner."""
    match = re.fullmatch(r"\{\s*([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumk]?)\s*\*\s*(rscale|cscale)\s*\}", text.strip(),
                         re.IGNORECASE)
    if not match:
        raise MeasureError(f"value {text!r} is not a number times rscale or cscale")
    number, suffix, scale = match.groups()
    return float(number) * SUFFIXES[suffix.lower()] * scales[scale.lower()]


def filter_values(filter_text, scales):
    """(R, C1, C2) of the loop filter at the corner, read from its netlist.

    Rzero runs from vc to the integrating node, Cint holds that node and Cripple holds vc.
    """
    _, body = subckt(filter_text, "filter")
    elements = {line.split()[0].lower(): line.split() for line in body}
    values = []
    for name, ends in (("rzero", {"vc", "fz"}), ("cint", {"fz", "vss"}), ("cripple", {"vc", "vss"})):
        words = elements.get(name)
        if words is None or len(words) < 4:
            raise MeasureError(f"the filter has no element {name}")
        if {words[1].lower(), words[2].lower()} != ends:
            raise MeasureError(f"filter element {name} joins {words[1]} and {words[2]}, not {' and '.join(sorted(ends))}")
        values.append(scaled_value(words[3], scales))
    return tuple(values)


# Measure the run in lock

def reset_delay(waves, vdd, references, window=PULSE_WINDOW, up="v(xdut.up)", dn="v(xdut.dn)"):
    """Mean width of the shorter detector pulse at each reference edge.

    Both pulses end together at reset, so the one that started last lasts the reset delay.
    """
    t = np.asarray(waves["time"], dtype=float)
    widths = []
    for reference in references:
        both = [pulse_time(t, waves[name], vdd, reference - window, reference + window) for name in (up, dn)]
        if min(both) <= 0:
            raise MeasureError(f"no UP and DN pair at {reference * 1e9:.4f} ns")
        widths.append(min(both))
    if not widths:
        raise MeasureError("no reference edge to read the reset delay at")
    return float(np.mean(widths))


def filter_state(waves, reference, vc="v(vc)", integrating="v(xdut.xfilter.fz)"):
    """(vc, integrating node) just before a reference edge."""
    for name in ("time", vc, integrating):
        if name not in waves:
            raise MeasureError(f"waveforms lack {name}")
    t = np.asarray(waves["time"], dtype=float)
    stop = reference - STATE_GUARD
    start = stop - STATE_SPAN
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"no filter state before the reference edge at {reference * 1e9:.4f} ns")
    grid = np.linspace(start, stop, 101)
    return tuple(float(np.mean(np.interp(grid, t, waves[name]))) for name in (vc, integrating))


# Hold the plant at the run's lock

def held_at(params, settled_s):
    """The plant with its detector's zero net charge at the run's own settled error."""
    try:
        offset = PlantParams.offset_for_zero(settled_s, params.reset_delay_s, params.icp_lsb_up, params.icp_lsb_dn)
    except PlantError as error:
        raise MeasureError(f"cycle model: {error}") from error
    return dataclasses.replace(params, detector_offset_s=offset)


def shifted(params, band, hertz):
    """The band's curve moved by hertz, its gain unchanged, in its table too where it has one."""
    coeffs = [list(c) for c in params.band_coeffs]
    coeffs[band][-1] += hertz
    table = [list(row) for row in params.table_hz] if params.table_hz else params.table_hz
    if table:
        table[band] = [value + hertz for value in table[band]]
    return dataclasses.replace(params, band_coeffs=coeffs, table_hz=table)


def anchored(params, state, settled_s):
    """params with the band's curve moved so that the model, started from state, holds settled_s.

    A level 0.1 % off moves the error by 4 ps a cycle at 16 periods, as much as the response to the
    step, so the level is taken from the run's own lock and the gain from the curve.
    """
    band = state["band"]

    def held(hertz):
        error = loop.step_response(shifted(params, band, hertz), state, 1, 0.0)[0]
        if error is None:
            raise PlantError(f"DN did not fire with the ring {hertz / 1e6:+.2f} MHz off its curve")
        return error - settled_s

    # Widen the search until the error changes sign
    top = params.frequency(band, state["vc"])
    here = held(0.0)
    for share in LEVEL_SHARES:
        # a faster ring comes earlier
        far = share * top if here > 0 else -share * top
        there = held(far)
        if here * there <= 0:
            return shifted(params, band, brentq(held, 0.0, far, xtol=1.0))
    raise PlantError(f"no ring level within {LEVEL_SHARES[-1]:.0%} of the curve holds {settled_s * 1e12:.3f} ps")


# Compare

def compare(corner, waves, found, settled_ps, step, count, step_s, n, params, band, trim):
    """The model bench's plant, started from the run's state in the cycle before the step, against the run.

    params is the plant that the model bench's block runs measured at this corner, memory included.
    settled_ps is the run's mean error before the step: both responses are taken less it, the
    plant's detector zero is put there, and the ring's level is moved until the plant holds it, so the
    run's own lock is the one state carried in.
    """
    started = time.process_time()
    by_index = {cycle.index: cycle for cycle in found}
    before = [by_index.get(index) for index in (step - 2, step - 1)]
    if None in before or by_index.get(step) is None or by_index[step].error_ps is None:
        raise MeasureError(f"cycles {step - 2} to {step} are not all in the record with an error")
    if before[-1].error_ps is None:
        raise MeasureError(f"cycle {step - 1} has no detector error")
    run_ps = step_errors(found, step, count)

    # Read the run's state before the step
    vc, v_int = filter_state(waves, before[-1].ref_time)
    reset_s = reset_delay(waves, corner.vdd, [cycle.ref_time for cycle in before])
    state = dict(band=band, trim=trim, mode=MODES[n], vc=vc, v_int=v_int, error_s=before[-1].error_ps * 1e-12)
    say(f"loop: cycle model: the model bench's plant, R {params.r_zero:.1f} ohm, C1 {params.c1 * 1e12:.4f} pF, "
        f"C2 {params.c2 * 1e12:.4f} pF, UP {params.icp_lsb_up * 1e6:.4f} and DN {params.icp_lsb_dn * 1e6:.4f} uA a code "
        f"at trim {trim}, reset {params.reset_delay_s * 1e12:.2f} ps (the run's {reset_s * 1e12:.2f} ps), memory {params.injection_memory:+.4f}; start at vc "
        f"{vc:.5f} V, integrating node {v_int:.5f} V, error {before[-1].error_ps:.3f} ps, held at {settled_ps:.3f} ps")

    # Run the model from the run's state, then without the step as a check of its lock
    try:
        held = anchored(held_at(params, settled_ps * 1e-12), state, settled_ps * 1e-12)
        stepped = loop.step_response(held, state, count + 1, step_s)
        still = loop.step_response(held, state, count + 1, 0.0)
    except PlantError as error:
        raise MeasureError(f"cycle model: {error}") from error
    if any(error is None for error in stepped + still):
        raise MeasureError("cycle model: DN did not fire in every cycle")
    model_ps = [error * 1e12 for error in stepped]
    still_ps = max(abs(error * 1e12 - settled_ps) for error in still)
    say(f"loop: cycle model: ring {(held.frequency(band, vc) - params.frequency(band, vc)) / 1e6:+.3f} MHz off its "
        f"curve, gain {held.gain(band, vc) / 1e9:.3f} GHz/V at the start; without the step it stays within "
        f"{still_ps:.3f} ps")

    # Both must see the step's own cycle move with the step
    run_first = by_index[step].error_ps - settled_ps
    model_first = model_ps[0] - settled_ps
    if run_first * model_first <= 0:
        raise MeasureError(f"the step moves the run's error by {run_first:.2f} ps and the model's by {model_first:.2f} ps")
    percent = agreement_pct(model_ps[1:], run_ps, settled_ps, settled_ps)
    say(f"  step cycle {step:2d}: run {run_first:+.3f} ps, model {model_first:+.3f} ps (left out)")
    for offset, (run_error, model_error) in enumerate(zip(run_ps, model_ps[1:]), start=1):
        say(f"  step cycle {step + offset:2d}: run {run_error - settled_ps:+.3f} ps, model {model_error - settled_ps:+.3f} ps")
    return Comparison(percent, run_ps, model_ps[1:], settled_ps, still_ps, held, state,
                      time.process_time() - started)
