"""ngspice raw files and logs"""

import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError

ABORT_PATTERNS = (
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"doanalyses:",
    r"singular matrix",
    r"stepping failed",
    r"no simulations run",
    r"\bfatal\b",
    r"^\s*error\b",
    r"\berror:",
)


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()

    # Split header from data
    binary = data.find(b"Binary:\n")
    values = data.find(b"Values:\n")
    if binary < 0 and values < 0:
        raise MeasureError(f"{path}: no Binary: or Values: section")
    if binary >= 0 and (values < 0 or binary < values):
        header_end, body_start, is_binary = binary, binary + len(b"Binary:\n"), True
    else:
        header_end, body_start, is_binary = values, values + len(b"Values:\n"), False
    header = _parse_header(path, data[:header_end])
    names, points = header["names"], header["points"]

    # Read the body
    if is_binary:
        table = _binary_body(path, data[body_start:], len(names), points)
    else:
        table = _ascii_body(path, data[body_start:], len(names), points)

    # Check the data
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data contains NaN or infinite values")
    waves = {name: table[:, k].copy() for k, name in enumerate(names)}
    if "time" in waves:
        steps = np.diff(waves["time"])
        if np.any(steps <= 0):
            first = int(np.argmax(steps <= 0))
            raise MeasureError(f"{path}: time is not increasing at point {first + 1}")
    return waves


def _parse_header(path, text):
    try:
        lines = text.decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: header is not plain text") from None

    fields = {}
    names = []
    in_variables = False
    for line in lines:
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path}: bad variable line {line.strip()!r}")
            names.append(parts[1].lower())
            continue
        in_variables = False
        if ":" not in line:
            if line.strip():
                raise MeasureError(f"{path}: bad header line {line.strip()!r}")
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            in_variables = True
        else:
            fields[key] = value.strip()

    # Check the fields a transient needs
    for key in ("flags", "no. variables", "no. points"):
        if key not in fields:
            raise MeasureError(f"{path}: header has no {key!r} line")
    flags = fields["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise MeasureError(f"{path}: only real data is read, flags are {fields['flags']!r}")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except ValueError:
        raise MeasureError(f"{path}: bad variable or point count") from None
    if count != len(names) or count < 1:
        raise MeasureError(f"{path}: {count} variables declared, {len(names)} listed")
    if points < 1:
        raise MeasureError(f"{path}: no data points")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector names")
    return {"names": names, "points": points}


def _binary_body(path, body, count, points):
    size = count * points * 8
    if len(body) < size:
        raise MeasureError(
            f"{path}: truncated, {len(body) // (8 * count)} of {points} points present")

    # Accept a following plot but no stray bytes
    rest = body[size:]
    if rest.strip(b"\n") and not rest.lstrip(b"\n").startswith(b"Title:"):
        raise MeasureError(f"{path}: {len(rest)} bytes after the declared data")
    return np.frombuffer(body[:size], dtype="<f8").reshape(points, count)


def _ascii_body(path, body, count, points):
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: ascii data is not plain text") from None

    # Keep the first plot only
    stop = text.find("Title:")
    if stop >= 0:
        text = text[:stop]
    tokens = text.split()
    if len(tokens) < points * (count + 1):
        raise MeasureError(
            f"{path}: truncated, {len(tokens) // (count + 1)} of {points} points present")
    if len(tokens) > points * (count + 1):
        raise MeasureError(f"{path}: more data than the {points} points declared")

    # Parse index and values of every point
    try:
        grid = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: ascii data is not numeric") from None
    if not np.array_equal(grid[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices are out of order")
    return grid[:, 1:]


def check_log(text, tstop):
    if not tstop or tstop <= 0 or not math.isfinite(tstop):
        raise MeasureError(f"bad stop time {tstop!r}")

    # Look for aborts first
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("warning"):
            continue
        for pattern in ABORT_PATTERNS:
            if re.search(pattern, lowered):
                raise MeasureError(f"simulation failed before {tstop:g} s: {line.strip()}")

    # Require a transient that ran to its end
    lowered = text.lower()
    if not any(mark in lowered for mark in ("initial transient solution", "transient analysis", "using transient initial conditions")):
        raise MeasureError("log shows no transient analysis")
    if not re.search(r"no\. of data rows\s*:\s*[1-9]", text, re.IGNORECASE):
        raise MeasureError("log shows no stored data rows")


def check_span(waves, tstop):
    if "time" not in waves:
        raise MeasureError("waveforms have no time vector")
    time = waves["time"]
    if len(time) < 2:
        raise MeasureError("time vector has fewer than two points")
    if time[-1] < tstop * (1 - 1e-3):
        raise MeasureError(f"transient stopped at {time[-1]:.4g} s, expected {tstop:.4g} s")
