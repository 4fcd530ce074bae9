#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.raw import read_raw  # noqa: E402
from loop import CLOSE_CYCLE, FIRST_EDGE, STEP_CYCLE, STEP_INDEX, T_REF  # noqa: E402


def newest(root, name):
    found = sorted(Path(root).rglob(name), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no {name} under {root}: run the loop bench first")
    return found[-1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds a loop bench run")
    parser.add_argument("png")
    args = parser.parse_args()

    # Read the newest run
    raw = newest(args.runs, "settling.raw")
    waves = read_raw(raw)
    with open(raw.parent / "loop_cycles.csv") as table:
        rows = list(csv.DictReader(table))
    settling = [row for row in rows if row["run"] == "settling" and row["error_ps"]]
    transistors = [row for row in rows if row["run"] == "transistors" and row["error_ps"]]
    if not settling or not transistors:
        raise SystemExit(f"{raw.parent / 'loop_cycles.csv'} lacks the cycles of one run")
    print(f"plot: {raw}")

    # Draw vc and the detector error of the settling run
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5))
    top.plot(waves["time"] * 1e9, waves["v(vc)"] * 1e3, linewidth=0.8)
    top.set_ylabel("vc (mV)")
    enabled = (FIRST_EDGE + (CLOSE_CYCLE + 0.5) * T_REF) * 1e9
    shown = [row for row in settling if float(row["ref_ns"]) > enabled - T_REF * 1e9]
    times = [float(row["ref_ns"]) for row in shown]
    for axes in (top, middle):
        axes.axvline(enabled, color="grey", linewidth=0.5, linestyle=":")
        axes.set_xlim(0, max(times) + 2)
    middle.plot(times, [float(row["error_ps"]) for row in shown], "o-", markersize=3, linewidth=0.8)
    middle.axhline(0, color="grey", linewidth=0.5)
    middle.set_ylabel("error (ps)")
    middle.set_xlabel("time (ns), settling run")
    top.set_title("Lock at tt, 4.0 GHz: settling run (fitted ring and counter) and transistor run", fontsize=9)

    # Draw both runs' errors against cycles from the reference step
    for name, found, step in (("settling run", settling, STEP_CYCLE), ("transistor run", transistors, STEP_INDEX)):
        shown = [row for row in found if -4 <= int(row["cycle"]) - step <= 12]
        cycles = [int(row["cycle"]) - step for row in shown]
        bottom.plot(cycles, [float(row["error_ps"]) for row in shown], "o-", markersize=3, linewidth=0.8, label=name)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_xlim(-4, 12)
    bottom.set_ylabel("error (ps)")
    bottom.set_xlabel("reference cycles after the 20 ps step")
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot: wrote {args.png}")


if __name__ == "__main__":
    main()
