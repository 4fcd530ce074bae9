"""Model against transistor step response"""

import math

import numpy as np

from . import MeasureError

LEAST_CYCLES = 8


def step_errors(cycles, step, count):
    """Detector errors in ps of the count cycles that follow the step's own cycle."""
    by_index = {cycle.index: cycle for cycle in cycles}
    errors = []
    for index in range(step + 1, step + 1 + count):
        cycle = by_index.get(index)
        if cycle is None:
            raise MeasureError(f"cycle {index} is not in the record")
        if cycle.error_ps is None:
            raise MeasureError(f"cycle {index} has no detector error")
        errors.append(cycle.error_ps)
    return errors


def _deviation(errors, settled, what):
    """Errors less the settled error, as a finite array."""
    if not _number(settled):
        raise MeasureError(f"{what}: settled error {settled!r} is not a finite number")
    if isinstance(errors, (str, bytes)) or not hasattr(errors, "__len__"):
        raise MeasureError(f"{what}: errors must be a sequence, not {errors!r}")
    for index, error in enumerate(errors):
        if error is None:
            raise MeasureError(f"{what}: cycle {index} after the step has no error")
        if not _number(error):
            raise MeasureError(f"{what}: cycle {index} after the step has error {error!r}")
    return np.asarray(errors, dtype=float) - float(settled)


def agreement_pct(model_ps, run_ps, model_settled_ps, run_settled_ps):
    """Largest difference of the two step responses over the run's peak response, in percent.

    Each response is its per-cycle error less its own settled error, from the cycle after the step's
    own cycle on.
    """
    model = _deviation(model_ps, model_settled_ps, "model")
    run = _deviation(run_ps, run_settled_ps, "run")
    if len(model) != len(run):
        raise MeasureError(f"{len(model)} model cycles against {len(run)} run cycles")
    if len(run) < LEAST_CYCLES:
        raise MeasureError(f"{len(run)} cycles after the step, {LEAST_CYCLES} needed")

    # Scale by the run's peak response
    peak = float(np.max(np.abs(run)))
    if not peak > 0:
        raise MeasureError("the run shows no response to the step")
    return float(np.max(np.abs(model - run)) / peak * 100)


def _number(value):
    return (isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, (bool, np.bool_))
            and math.isfinite(value))
