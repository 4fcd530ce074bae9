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
from loop import CLOSE_CYCLE, FIRST_EDGE, T_REF  # noqa: E402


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

    # read the newest run
    raw = newest(args.runs, "loop.raw")
    waves = read_raw(raw)
    with open(raw.parent / "loop_cycles.csv") as table:
        rows = list(csv.DictReader(table))
    print(f"plot: {raw}")

    # draw control voltage and detector error
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(waves["time"] * 1e9, waves["v(vc)"] * 1e3, linewidth=0.8)
    top.set_ylabel("vc (mV)")
    # show the cycles from the one before the detector is enabled
    enabled = (FIRST_EDGE + (CLOSE_CYCLE + 0.5) * T_REF) * 1e9
    shown = [row for row in rows if row["error_ps"] and float(row["ref_ns"]) > enabled - T_REF * 1e9]
    times = [float(row["ref_ns"]) for row in shown]
    errors = [float(row["error_ps"]) for row in shown]
    for axes in (top, bottom):
        axes.axvline(enabled, color="grey", linewidth=0.5, linestyle=":")
    bottom.plot(times, errors, "o-", markersize=3, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("detector error (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Lock transient at tt, 4.0 GHz (schematic, ngspice)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"plot: wrote {args.png}")


if __name__ == "__main__":
    main()
