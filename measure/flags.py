"""Window flag readings"""

import numpy as np

from . import MeasureError

# A flag reads high above this share of the supply and low below one less it
HIGH_SHARE = 0.8


def levels_at(t, v, times):
    """The flag's voltage at each reading time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time and flag differ in shape or are too short: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("the flag record is not finite or its time does not rise")
    if len(times) == 0 or not np.all(np.isfinite(times)) or times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(f"reading times outside the record {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, v)


def states(levels, vdd):
    """True for a high reading, False for a low one and None for a level in between."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not positive")
    return [True if level > HIGH_SHARE * vdd else False if level < (1 - HIGH_SHARE) * vdd else None
            for level in levels]


def label(state):
    """A reading as the log shows it."""
    return {True: "high", False: "low", None: "between"}[state]


def uncleared(errors, early, late, small):
    """Cycles whose error is at most small in size with either flag not read low."""
    if not len(errors) == len(early) == len(late):
        raise MeasureError(f"{len(errors)} errors against {len(early)} and {len(late)} readings")
    judged = [k for k, error in enumerate(errors) if abs(error) <= small]
    if not judged:
        raise MeasureError(f"no cycle has an error within {small:g}")
    return sum(early[k] is not False or late[k] is not False for k in judged), len(judged)


def bracket(errors, flags):
    """The ladder's last low and first high rung, in size.

    errors must grow in size and keep one sign. The flag must read low up to one rung and high from
    the next on, so a flag that keeps an earlier level, reads in between or never switches fails.
    """
    size = np.abs(np.asarray(errors, dtype=float))
    if len(size) < 2 or len(size) != len(flags):
        raise MeasureError(f"{len(errors)} rungs against {len(flags)} readings")
    if np.any(np.diff(size) <= 0) or len({np.sign(error) for error in errors}) != 1:
        raise MeasureError("the ladder's errors do not grow in size with one sign")
    if any(flag is None for flag in flags):
        raise MeasureError("a flag reads between the logic levels")
    if flags[0] or not flags[-1]:
        raise MeasureError(f"the flag does not switch inside {size[0]:g} to {size[-1]:g}")
    first = flags.index(True)
    if not all(flags[first:]):
        raise MeasureError(f"the flag falls again after rising at {size[first]:g}")
    return float(size[first - 1]), float(size[first])


def threshold(errors, flags):
    """Smallest error in size that raises the flag, midway between the ladder's last low and first high rung."""
    low, high = bracket(errors, flags)
    return (low + high) / 2
