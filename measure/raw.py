"""ngspice raw files and logs"""

import math
import re
import warnings
from dataclasses import dataclass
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
    r"iteration limit reached",
    r"simulation interrupted",
    r"no such vector",
    r"mif-error",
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


def check_aborts(text, name):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("warning"):
            continue
        for pattern in ABORT_PATTERNS:
            if re.search(pattern, lowered):
                raise MeasureError(f"{name}: {line.strip()}")


def check_log(text, tstop, name="run"):
    if not tstop or tstop <= 0 or not math.isfinite(tstop):
        raise MeasureError(f"{name}: bad stop time {tstop!r}")

    # Look for aborts first
    try:
        check_aborts(text, name)
    except MeasureError as error:
        raise MeasureError(f"simulation failed before {tstop:g} s: {error}") from None

    # Require a transient that ran to its end
    lowered = text.lower()
    if not any(mark in lowered for mark in ("initial transient solution", "transient analysis", "using transient initial conditions")):
        raise MeasureError(f"{name}: log shows no transient analysis")
    if not re.search(r"no\. of data rows\s*:\s*[1-9]", text, re.IGNORECASE):
        raise MeasureError(f"{name}: log shows no stored data rows")


def check_span(waves, tstop):
    if "time" not in waves:
        raise MeasureError("waveforms have no time vector")
    time = waves["time"]
    if len(time) < 2:
        raise MeasureError("time vector has fewer than two points")
    if time[-1] < tstop * (1 - 1e-3):
        raise MeasureError(f"transient stopped at {time[-1]:.4g} s, expected {tstop:.4g} s")


# Analyses and the tables they write

ANALYSES = ("op", "dc", "ac", "noise", "tran", "tf", "pz", "sens", "disto", "sp", "pss")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12, "mil": 25.4e-6}


@dataclass(frozen=True)
class Sweep:
    """What one analysis leaves in its plot: the first column's start and end, and the row count.

    A transient's rows are left to the simulator (rows is None), and its end is a lower bound.
    """

    kind: str
    line: str
    start: float | None = None
    end: float | None = None
    rows: int | None = None
    tolerance: float = 0.0


def spice_number(token, line):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*",
                         token.strip().lower())
    if not match:
        raise MeasureError(f"cannot read {token!r} in {line.strip()!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def frequency_sweep(kind, line, spacing, count, first, last):
    """The plot of an ac or noise sweep. ngspice fits a decade sweep to its stop frequency, but not an
    octave sweep."""
    points = spice_number(count, line)
    start, stop = spice_number(first, line), spice_number(last, line)
    if points < 1 or start <= 0 or stop < start:
        raise MeasureError(f"bad frequency sweep in {line.strip()!r}")
    spacing = spacing.lower()
    if spacing == "lin":
        rows, end = int(round(points)), stop
    elif spacing == "dec":
        steps = math.floor(points * math.log10(stop / start) + 1e-6)
        rows, end = steps + 1, stop
    elif spacing == "oct":
        steps = math.floor(points * math.log2(stop / start) + 1e-6)
        rows, end = steps + 1, start * 2 ** (steps / points)
    else:
        raise MeasureError(f"unknown sweep {spacing!r} in {line.strip()!r}")
    return Sweep(kind, line.strip(), start, end, rows, 1e-5 * end)


def parse_analysis(line):
    """The plots that one analysis line makes, oldest first; None for any other line."""
    words = line.split()
    if not words or words[0].lower().lstrip(".") not in ANALYSES:
        return None
    kind = words[0].lower().lstrip(".")
    text = line.strip()

    # Operating point
    if kind == "op":
        return [Sweep("op", text, rows=1)]

    # Transient up to its stop time
    if kind == "tran":
        numbers = [word for word in words[1:] if word.lower() != "uic"]
        if len(numbers) < 2:
            raise MeasureError(f"no stop time in {text!r}")
        stop = spice_number(numbers[1], text)
        start = spice_number(numbers[2], text) if len(numbers) > 2 else 0.0
        if stop <= start:
            raise MeasureError(f"stop time not after start in {text!r}")
        return [Sweep("tran", text, start, stop, None, 1e-3 * stop)]

    # DC sweep, its first source in the first column
    if kind == "dc":
        groups = words[1:]
        if len(groups) not in (4, 8):
            raise MeasureError(f"cannot read the sweep {text!r}")
        rows, first = 1, None
        for at in range(0, len(groups), 4):
            start, stop, step = (spice_number(word, text) for word in groups[at + 1:at + 4])
            if step == 0 or (stop - start) / step < 0:
                raise MeasureError(f"sweep step points away from its stop in {text!r}")
            steps = math.floor((stop - start) / step * (1 + 1e-9) + 1e-6)
            rows *= steps + 1
            if first is None:
                first = (start, start + steps * step, 1e-3 * abs(step))
        start, end, tolerance = first
        return [Sweep("dc", text, start, end, rows, tolerance)]

    # AC sweep
    if kind == "ac":
        if len(words) != 5:
            raise MeasureError(f"cannot read the sweep {text!r}")
        return [frequency_sweep("ac", text, *words[1:5])]

    # Noise spectrum, then its integrated plot
    if kind == "noise":
        match = re.match(r"\S+\s+(v\([^)]*\)|\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.IGNORECASE)
        if not match:
            raise MeasureError(f"cannot read the sweep {text!r}")
        spectrum = frequency_sweep("noise", text, *match.groups()[2:6])
        return [spectrum, Sweep("noise total", text, rows=1)]
    return [Sweep(kind, text)]


def deck_lines(deck):
    """The deck's lines with continuations joined."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def dot_analyses(deck):
    """Plots of the deck's own dot analyses, in the order that a run makes them."""
    plots, inside = [], False
    for line in deck_lines(deck):
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word.startswith("."):
            plots += parse_analysis(line) or []
    return plots


def control_outputs(deck):
    """The files that the deck's control block writes, each with the sweep of the plot it reads, and the
    number of finished analyses that the log must report.

    The control block is followed as written, so a file written after "setplot previous" gets the plot
    made before the current one. A file whose plot can't be told gets a sweep of kind "unknown", and
    analyses inside a loop are not counted in the reports.
    """
    outputs, plots, current, reports, depth, inside = {}, [], None, 0, 0, False
    for line in deck_lines(deck):
        stripped = line.strip()
        if stripped.lower().startswith(".control"):
            inside = True
            continue
        if stripped.lower().startswith(".endc"):
            inside = False
            continue
        if not inside:
            continue
        for command in stripped.split(";"):
            words = command.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()

            # Analyses and loops
            made = dot_analyses(deck) if head == "run" else parse_analysis(command)
            if made is not None:
                plots += made
                current = len(plots) - 1 if made else current
                if depth == 0:
                    reports += sum(1 for plot in made if plot.kind in ("op", "dc", "ac", "noise", "noise total", "tran"))
            elif head in ("foreach", "repeat", "while", "dowhile", "if"):
                depth += 1
            elif head == "end":
                depth = max(0, depth - 1)

            # Plot changes
            elif head == "setplot" and len(words) > 1:
                target = words[1].lower()
                step = {"previous": -1, "next": 1}.get(target)
                if target == "new":
                    plots.append(Sweep("unknown", command.strip()))
                    current = len(plots) - 1
                elif step is None or current is None or not 0 <= current + step < len(plots):
                    current = None
                else:
                    current += step
            elif head == "destroy":
                if len(words) > 1 and words[1].lower() == "all":
                    plots = []
                elif len(words) == 1 and current is not None:
                    del plots[current]
                current = None
            elif head == "linearize" and current is not None:
                plots.append(plots[current])
                current = len(plots) - 1

            # Files written from the current plot
            elif head in ("wrdata", "write") and len(words) > 1:
                plot = plots[current] if current is not None else Sweep("unknown", command.strip())
                outputs[words[1]] = plot
    return outputs, reports


def read_table(path):
    """A wrdata table, with or without its names line; every value must be finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such table")
    with open(path, errors="replace") as handle:
        first = handle.readline().split()
    try:
        [float(word) for word in first]
        names = 0
    except ValueError:
        names = 1
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=names, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if data.size == 0:
        raise MeasureError(f"{path.name}: no data rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: data contains NaN or infinite values")
    return data


def check_sweep(scale, sweep, label):
    """The first column of a table against the sweep that wrote it."""
    scale = np.asarray(scale, dtype=float)
    if sweep.kind not in ("op", "dc", "ac", "noise", "noise total", "tran"):
        raise MeasureError(f"{label}: cannot tell which analysis wrote it ({sweep.line or sweep.kind})")
    if sweep.rows is not None and len(scale) != sweep.rows:
        raise MeasureError(f"{label}: {len(scale)} rows, {sweep.line!r} gives {sweep.rows}")
    if sweep.kind == "tran":
        if len(scale) < 2:
            raise MeasureError(f"{label}: {len(scale)} rows, a transient needs at least 2")
        if scale[-1] < sweep.end - sweep.tolerance:
            raise MeasureError(f"{label}: transient stopped at {scale[-1]:.6g} s, {sweep.line!r} runs to {sweep.end:.6g} s")
        return
    if sweep.end is not None and abs(scale[-1] - sweep.end) > sweep.tolerance:
        raise MeasureError(f"{label}: {sweep.kind} sweep ends at {scale[-1]:.6g}, {sweep.line!r} ends at {sweep.end:.6g}")
    if sweep.start is not None and abs(scale[0] - sweep.start) > sweep.tolerance:
        raise MeasureError(f"{label}: {sweep.kind} sweep starts at {scale[0]:.6g}, {sweep.line!r} starts at {sweep.start:.6g}")


def check_output(path, sweep, name):
    """A raw file or wrdata table checked against its sweep; returns its waveforms or its table."""
    path = Path(path)
    label = f"{name}: {path.name}"
    if path.suffix == ".raw":
        try:
            waves = read_raw(path)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        check_sweep(next(iter(waves.values())), sweep, label)
        return waves
    try:
        data = read_table(path)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None
    check_sweep(data[:, 0], sweep, label)
    return data


def check_run(name, log, outputs, reports=0):
    """One ngspice run: no abort in its log, every analysis reported, and every output whole.

    outputs maps each file to the sweep that wrote it. Returns each file's waveforms or table.
    """
    check_aborts(log, name)
    finished = len(re.findall(r"no\. of data rows\s*:", log, re.IGNORECASE))
    if finished < reports:
        raise MeasureError(f"{name}: the log reports {finished} finished analyses of {reports}")
    return {Path(path): check_output(path, sweep, name) for path, sweep in outputs.items()}
