#!/usr/bin/env python3
"""Every bench at every corner with wscale 1 and 2, and the table of how each margin moves"""

import argparse
import csv
import datetime
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/mdll.toml"
RUNS = "build/wires"
TABLE = "doc/wire_loads.md"
SCALES = ("1", "2")
# The phase-domain model's benches; every other bench simulates the schematic
MODEL_BENCHES = ("model", "tracking", "logic")
COLUMNS = ["Row", "Corner", "Temp (°C)", "Min", "Max", "Unit", "wscale 1", "wscale 2",
           "Margin at 1", "Margin at 2", "Margin change", "Notes"]


class WiresError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str | None  # None for a bench that no corner bears on
    scale: str
    folder: Path


def read_config(path):
    """A configuration and its included files as one, the included first: rows, benches and corners' temperatures."""
    with open(ROOT / path, "rb") as stream:
        settings = tomllib.load(stream)
    rows, benches, corners = [], {}, {}
    include = settings.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        more = read_config(name)
        rows, benches, corners = rows + more[0], benches | more[1], corners | more[2]
    rows += settings.get("spec", [])
    benches |= {bench["name"]: bench for bench in settings.get("bench", [])}
    corners |= {corner["name"]: corner["temp"] for corner in settings.get("corner", [])}
    return rows, benches, corners


def plan(benches, corners, runs_folder):
    """One run for each bench, corner and scale; a bench that no corner bears on runs once a scale."""
    runs = []
    for name, bench in benches.items():
        for corner in [None] if "no_corners" in bench else corners:
            for scale in SCALES:
                stem = f"{name}-w{scale}" if corner is None else f"{name}-{corner}-w{scale}"
                runs.append(Run(name, corner, scale, Path(runs_folder) / stem))
    return runs


def number(text, where):
    """A finite decimal from a text, or WiresError."""
    try:
        value = Decimal(str(text).strip())
    except InvalidOperation:
        raise WiresError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise WiresError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path, run=None):
    """Figures of one run's spec/values.csv, as {row: {temperature or None: [values]}}.

    A missing file, a missing column, a value that is not a number, or a line from another corner or
    wire scale than the run's raises WiresError.
    """
    path = Path(path)
    if not path.is_file():
        raise WiresError(f"{path} is missing: the run wrote no values")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise WiresError(f"{path} lacks the column {', '.join(sorted(missing))}")
        for line, entry in enumerate(reader, start=2):
            place = f"{path}, line {line}"
            if None in entry.values() or None in entry:
                raise WiresError(f"{place} has {'fewer' if None in entry.values() else 'more'} fields than the header")
            words = entry["where"].split()
            if not words:
                raise WiresError(f"{place} says no corner")
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(settings) != len(words) - 1:
                raise WiresError(f"{place}: {entry['where']!r} is not a corner and NAME=VALUE settings")
            if set(settings) - {"temp", "wscale"}:
                raise WiresError(f"{place}: {entry['where']!r} sets more than temp and wscale")
            if run is not None:
                if run.corner is not None and words[0] != run.corner:
                    raise WiresError(f"{place} is at corner {words[0]}, not {run.corner}")
                if number(settings.get("wscale", "1"), place) != number(run.scale, place):
                    raise WiresError(f"{place} is at wscale {settings.get('wscale', '1')}, not {run.scale}")
            temp = number(settings["temp"], place) if "temp" in settings else None
            found.setdefault(entry["row"], {}).setdefault(temp, []).append(number(entry["value"], place))
    return found


def margin(value, row):
    """Distance of a value inside the row's limit, negative outside; the nearer side of a band."""
    sides = []
    if "min" in row:
        sides.append(value - number(row["min"], row["name"]))
    if "max" in row:
        sides.append(number(row["max"], row["name"]) - value)
    if not sides:
        raise WiresError(f"row {row['name']} has neither min nor max")
    return min(sides)


def show(value, sign=False):
    if value == 0:
        return "0"
    return f"{float(value):{'+' if sign else ''}.6g}"


def row_temps(row):
    """The temperatures that a row's at asks for, or [None] for the corner's own."""
    at = row.get("at", {})
    others = sorted(set(at) - {"temp"})
    if others:
        raise WiresError(f"row {row['name']}: at sets {', '.join(others)}, and only temp is handled")
    temps = at.get("temp", [None])
    return [number(temp, row["name"]) if temp is not None else None for temp in
            (temps if isinstance(temps, list) else [temps])]


def figure_at(found, run, row, temp):
    """The value with the least margin of a row at a temperature in one run, how many there were, or None."""
    values = (found.get(run) or {}).get(row["name"], {}).get(temp, [])
    if not values:
        return None, 0
    return min(values, key=lambda value: margin(value, row)), len(values)


def line(row, corner, temp, temp_shown, pair, found, note):
    """One line of the table: the row at one corner and temperature (None: the corner's own), at both scales."""
    cells = [row["name"] + (" (stretch)" if row.get("stretch") else ""), corner, temp_shown,
             show(number(row["min"], row["name"])) if "min" in row else "",
             show(number(row["max"], row["name"])) if "max" in row else "", row.get("unit", "")]
    values, margins, notes = [], [], list(note)
    for run in pair:
        value, count = figure_at(found, run, row, temp)
        if value is None:
            values.append(f"no figure ({run.folder})")
            margins.append(None)
        else:
            values.append(show(value))
            margins.append(margin(value, row))
            if count > 1:
                notes.append(f"least margin of {count} values at wscale {run.scale}")
    change = show(margins[1] - margins[0], sign=True) if None not in margins else "—"
    cells += values + [show(m) if m is not None else "—" for m in margins] + [change, "; ".join(notes)]
    return "| " + " | ".join(cells) + " |"


def table(rows, benches, corners, runs, found, benchless=True):
    """The markdown sections of the table, one for each bench that ran, from the runs' values.

    rows are [[spec]] entries, benches [[bench]] entries by name, corners the corners' own
    temperatures by name, runs the Run list, and found each run's read_values, or None where the run
    left no values.csv. benchless adds the rows whose figure no bench prints.
    """
    text = []
    for name, bench in benches.items():
        ran = [run for run in runs if run.bench == name]
        chosen = [row for row in rows if row["figure"].split(".")[0] == name]
        if not ran or not chosen:
            continue
        kind = "model" if name in MODEL_BENCHES else "schematic"
        text += ["", f"## {name}: {kind} figures", ""]
        if "no_corners" in bench:
            text += [f"This bench has no corners: {bench['no_corners']}. It ran once at each wire scale,",
                     "and the wire scale does not bear on it either.", ""]
        text += ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
        for row in chosen:
            note = []
            if "corners" in row:
                note.append(f"the row names {', '.join(row['corners'])} only")
            if "no_corners" in bench:
                note.append("wire scale does not bear on it")
            for corner in [None] if "no_corners" in bench else corners:
                pair = [run for run in ran if run.corner == corner]
                if len(pair) != len(SCALES):
                    continue
                pair.sort(key=lambda run: SCALES.index(run.scale))
                for temp in row_temps(row):
                    if temp is not None:
                        shown = show(temp)
                    else:
                        shown = "—" if corner is None else show(number(corners[corner], corner))
                    text.append(line(row, corner or "none", temp, shown, pair, found, note))
    orphans = [row for row in rows if row["figure"].split(".")[0] not in benches]
    if benchless and orphans:
        text += ["", "## Rows with no bench", "",
                 "No bench of the configuration prints these figures, so no run gives them.", "",
                 "| Row | Figure | Min | Max | Unit | Value |", "|---|---|---|---|---|---|"]
        for row in orphans:
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            limits = [show(number(row[side], row["name"])) if side in row else "" for side in ("min", "max")]
            missing = f"no figure (no bench {row['figure'].split('.')[0]})"
            text.append(f"| {name} | {row['figure']} | {limits[0]} | {limits[1]} | {row.get('unit', '')} | {missing} |")
    return "\n".join(text) + "\n"


def header(command, commit, date, limited):
    """The generated file's opening lines."""
    lines = [
        "# Margins with doubled wire loads",
        "",
        f"Generated by benches/wires.py, run as `{command}`, from commit {commit} on {date}.",
        "`make wires` runs it for every bench and corner. Edit the script, not this file.",
        "",
    ]
    if limited:
        lines += [f"This run was limited to {limited}; `make wires` runs every bench at every corner.", ""]
    lines += [
        "Each bench of signoff/mdll.toml ran at each corner once with `wscale` 1 and once with `wscale` 2",
        "(`signoff sim signoff/mdll.toml BENCH --corner C --at wscale=W`), each run in its own folder under",
        "build/wires. Every local net carries `cwire` times `wscale`, so `wscale` 2 doubles the wire loads.",
        "The rows are those of signoff/mdll.limits.toml and signoff/mdll.toml. A row with temperatures in",
        "its `at` has a line for each; any other row is at its corner's own temperature.",
        "",
        "Margin is the figure's distance inside its limit, in the figure's unit, negative outside; for a",
        "row with both a min and a max it is the distance to the nearer one. Margin change is the margin at",
        "`wscale` 2 less the margin at `wscale` 1, negative where the margin shrinks. Where a run printed",
        "a figure more than once, the value with the least margin is shown. \"No figure\" names the run",
        "whose spec/values.csv holds no value for the row, or which wrote none. The table gives margins",
        "and their change; `signoff run` judges the rows.",
    ]
    return "\n".join(lines) + "\n"


def source_state():
    """The commit's short hash, and whether the work tree differs from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    return commit + (" with local changes" if git("status", "--porcelain").strip() else "")


def gather(runs, root):
    """Each run's values, None for a run whose values.csv is missing or unreadable, and those runs."""
    found, failed = {}, []
    for run in runs:
        try:
            found[run] = read_values(Path(root) / run.folder / "spec" / "values.csv", run)
        except WiresError as error:
            found[run] = None
            failed.append(run)
            print(f"{run.folder.name}: {error}", file=sys.stderr)
    return found, failed


def simulate(run, signoff):
    """One signoff sim run, its output in FOLDER.log beside the folder, which signoff empties first."""
    shutil.rmtree(run.folder, ignore_errors=True)
    log = run.folder.with_name(run.folder.name + ".log")
    command = [signoff, "sim", CONFIG, run.bench, "--at", f"wscale={run.scale}", "--out", str(run.folder), "-j", "1"]
    if run.corner is not None:
        command[4:4] = ["--corner", run.corner]
    start = time.monotonic()
    with open(ROOT / log, "w") as stream:
        stream.write(f"$ {shlex.join(command)}\n")
        stream.flush()
        done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    print(f"{run.folder.name}: signoff sim exited with {done.returncode} after {minutes:.1f} minutes; see {log}",
          file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="only this bench (repeat or use commas)")
    parser.add_argument("--corner", action="append", help="only this corner (repeat or use commas)")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one ngspice thread each (default 4)")
    parser.add_argument("--signoff", default="signoff", help="the signoff command")
    parser.add_argument("--no-run", action="store_true", help="table from the runs already made")
    parser.add_argument("--runs", default=RUNS, help=f"folder of the runs (default {RUNS})")
    parser.add_argument("--table", help=f"table to write (default {TABLE}; RUNS/wire_loads.md when limited)")
    args = parser.parse_args()

    rows, benches, corners = read_config(CONFIG)
    limits = []
    for option, known, what in ((args.bench, benches, "bench"), (args.corner, corners, "corner")):
        if option:
            chosen = [name for words in option for name in words.split(",") if name]
            unknown = [name for name in chosen if name not in known]
            if unknown:
                raise SystemExit(f"no {what} {', '.join(unknown)}; there are: {', '.join(known)}")
            kept = {name: value for name, value in known.items() if name in chosen}
            known.clear()
            known |= kept
            limits.append(f"{what} {', '.join(kept)}")
    runs = plan(benches, corners, args.runs)
    if not runs:
        raise SystemExit("nothing to run")
    (ROOT / args.runs).mkdir(parents=True, exist_ok=True)

    if not args.no_run:
        # The longest benches first, so that the short ones fill in around them
        order = sorted(runs, key=lambda run: -benches[run.bench].get("minutes", 30))
        print(f"{len(order)} runs, {args.jobs} at a time, in {args.runs}", file=sys.stderr, flush=True)
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            list(pool.map(lambda run: simulate(run, args.signoff), order))

    found, failed = gather(runs, ROOT)

    command = shlex.join(["python3", "benches/wires.py", *sys.argv[1:]])
    stamp = header(command, source_state(), datetime.date.today().isoformat(), " and ".join(limits))
    text = stamp + table(rows, benches, corners, runs, found, benchless=not args.bench)
    path = ROOT / (args.table or (f"{args.runs}/wire_loads.md" if limits else TABLE))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    misses = text.count("no figure (")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {misses} figures missing",
          file=sys.stderr)
    if failed:
        print(f"{len(failed)} runs left no values: {', '.join(run.folder.name for run in failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
