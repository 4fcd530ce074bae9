"""Threshold mismatch offsets"""

import re

import numpy as np

from . import MeasureError

# Threshold sigma of one fin; a device of n fins gets sigma / sqrt(n)
SIGMA_ONE_FIN = 0.015

DEVICE = re.compile(r"^(?P<name>[nm]\S*)\s+(?:\S+\s+){4}(?P<model>[np]mos_\w+)\b(?P<rest>.*)$", re.IGNORECASE)
NFIN = re.compile(r"\bnfin\s*=\s*(\S+)", re.IGNORECASE)


def sigma_vt(nfin, one_fin=SIGMA_ONE_FIN):
    """Threshold sigma in volts of a device with nfin fins."""
    if isinstance(nfin, bool) or not isinstance(nfin, (int, np.integer)) or nfin < 1:
        raise MeasureError(f"fin count must be a whole number from 1, not {nfin!r}")
    return one_fin / np.sqrt(nfin)


def draw_offsets(devices, seed, one_fin=SIGMA_ONE_FIN):
    """One normal threshold offset in volts for each (name, nfin), from a fixed seed."""
    if seed is None or isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MeasureError(f"a fixed non-negative integer seed is needed, not {seed!r}")
    devices = list(devices)
    if not devices:
        raise MeasureError("no devices to draw offsets for")
    names = [name for name, _ in devices]
    if len(set(names)) != len(names):
        raise MeasureError("device names must be unique")
    sigmas = np.array([sigma_vt(nfin, one_fin) for _, nfin in devices])
    unit = np.random.default_rng(seed).standard_normal(len(devices))
    return dict(zip(names, unit * sigmas))


def devices_in(text):
    """(name, nfin) of every device line of a subcircuit body, in order."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line.split("$")[0].strip())
        if not match:
            continue
        fins = NFIN.search(match["rest"])
        if not fins:
            raise MeasureError(f"device {match['name']} has no nfin")
        try:
            nfin = int(fins.group(1))
        except ValueError:
            raise MeasureError(f"device {match['name']}: nfin {fins.group(1)!r} is not a number") from None
        found.append((match["name"], nfin))
    if not found:
        raise MeasureError("no devices found")
    return found


def with_offsets(text, offsets):
    """The text with delvtrand set on each named device; every device must get one, and only once.

    BSIM-CMG lowers the threshold magnitude by delvtrand, for NMOS and PMOS alike.
    """
    done = set()
    lines = []
    for line in text.splitlines():
        body, dollar, comment = line.partition("$")
        match = DEVICE.match(body.strip())
        if match:
            name = match["name"]
            if name not in offsets:
                raise MeasureError(f"no offset for device {name}")
            if re.search(r"\bdelvtrand\b", body, re.IGNORECASE):
                raise MeasureError(f"device {name} already has an offset")
            body = f"{body.rstrip()} delvtrand={offsets[name]:.6e} "
            done.add(name)
        lines.append(body + dollar + comment)
    missing = set(offsets) - done
    if missing:
        raise MeasureError(f"offsets for devices not in the text: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def sample_sigma(values):
    """Sample standard deviation of a set of figures, at least three of them."""
    table = np.asarray(values, dtype=float)
    if table.ndim != 1 or len(table) < 3:
        raise MeasureError("at least three figures are needed for a sigma")
    if not np.all(np.isfinite(table)):
        raise MeasureError("figures contain NaN or infinite values")
    return float(np.std(table, ddof=1))
