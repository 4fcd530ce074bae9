#!/usr/bin/env python3
"""Loop closure with behavioural stand-ins"""

import argparse
import os
import re
import sys
from pathlib import Path

from runner import KIT_CELLS, ROOT, say

BLOCKS = ["refbuf", "ring", "taps", "counter", "pfd", "cp", "filter", "bias", "outbuf"]
KIT_NEEDED = ["DFFHQNx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"]
CORNERS = {
    "tt": ("tt", 0.70, 25, 1.0),
    "ss": ("ss", 0.665, 125, 1.2),
    "ff": ("ff", 0.735, -40, 0.8),
}


def kit_cells(names):
    """The kit's subcircuits that the named cells use, from its SPICE netlist."""
    text = KIT_CELLS.read_text()
    parts = {match[1]: match[0] for match in re.finditer(r"(?msi)^\.subckt (\S+).*?^\.ends", text)}
    # name devices as the OSDI models need, as signoff does
    found = "\n".join(parts[name] for name in names)
    return re.sub(r"(?mi)^M(\S+)(.*?) w=\S+", r"NM\1\2", found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--standin", default="", help="blocks to replace by their behavioural stand-ins, with commas")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--folder", default="build/closure")
    parser.add_argument("--bench", default="loop", choices=["loop", "loop_full", "bands", "dr1", "curves"])
    parser.add_argument("--step-ps", type=float, help="reference phase step of the loop bench, in place of its own")
    parser.add_argument("--cycles", type=int, help="reference cycles of the loop bench, in place of its own")
    parser.add_argument("--step-cycle", type=int, help="cycle of the loop bench's phase step, in place of its own")
    parser.add_argument("--transistor-step", help="longest step of the loop bench's transistor runs, such as 1p")
    args = parser.parse_args()

    standins = [name for name in args.standin.split(",") if name]
    if unknown := set(standins) - set(BLOCKS):
        raise SystemExit(f"no such block: {', '.join(sorted(unknown))}")
    folder = (ROOT / args.folder / args.corner / ("_".join(standins) or "transistors")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # write the header and the cells as signoff would
    process, vdd, temp, scale = CORNERS[args.corner]
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/ngspice/7nm_{process.upper()}.pm",
        f".temp {temp}", f".param vdd={vdd}", f".param rscale={scale} cscale={scale}", ""]))
    cells = [(ROOT / "benches/standins" if name in standins else ROOT / "circuits") / f"{name}.sp" for name in BLOCKS]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in cells) + "\n" + kit_cells(KIT_NEEDED) + "\n")
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
    say(f"closure: stand-ins {standins or 'none'}, folder {folder}")

    os.environ |= {"SIGNOFF_CORNER": args.corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                   "SPICE_USERINIT_DIR": str(folder)}
    bench = __import__(args.bench)
    for option, name in ((args.step_ps, "STEP_PS"), (args.cycles, "CYCLES"), (args.step_cycle, "STEP_CYCLE"),
                         (args.transistor_step, "TRANSISTOR_STEP")):
        if option is not None:
            setattr(bench, name, option)
    return bench.main()


if __name__ == "__main__":
    sys.exit(main())
