"""ngspice runs for the command benches"""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.raw import check_log, check_span, read_raw  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.cdl"

# The kit flop's clock pin takes 0.470 fF of charge per volt in its extracted netlist and 0.217 fF in
# its schematic (tt, 0.70 V), so the schematic flop gets the difference as wiring on its clock pin.
FLOP_CLOCK_WIRING = "0.25f"


def flop_loads(clocks, supply="vddl"):
    """A kit flop on each clock, D tied low, with its clock-pin wiring."""
    lines = []
    for k, clock in enumerate(clocks):
        lines += [f"xflop{k} {clock} 0 qn{k} {supply} 0 DFFHQNx1_ASAP7_75t_R", f"cflop{k} {clock} 0 {FLOP_CLOCK_WIRING}"]
    return lines


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    wscale: float = 1.0


def corner_from_environment():
    """The corner that signoff hands to a command bench."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            wscale=float(os.environ.get("SIGNOFF_WSCALE", "1")),
        )
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")


def preamble(corner, title):
    """Title, corner header, cells and the wire-load parameters."""
    return "\n".join([
        title,
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT / "circuits/mdll.sp"}"',
        f".param cwire=0.15f wscale={corner.wscale:g}",
        "",
    ])


@dataclass
class Result:
    waves: dict
    log: str
    seconds: float
    points: int


def simulate(corner, name, deck, tstop):
    """Run one deck in batch mode and return its waveforms; any sign of a failed run raises."""
    folder = corner.folder
    deck_path, raw_path, log_path = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    deck_path.write_text(deck)
    raw_path.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", "-r", str(raw_path), "-o", str(log_path), str(deck_path)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}: {done.stderr[-400:]}")
    check_log(log, tstop)
    waves = read_raw(raw_path)
    check_span(waves, tstop)
    return Result(waves, log, seconds, len(waves["time"]))


def device_count(deck, files):
    """Transistors in a deck once its subcircuits are expanded."""
    import re

    text = "\n".join([deck] + [Path(path).read_text(errors="replace") for path in files])
    text = re.sub(r"\n\+", " ", text)
    bodies, top, inside = {}, [], None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0][0] in "*;$":
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            bodies[inside] = []
        elif head == ".ends":
            inside = None
        elif head[0] in "nmx":
            (bodies[inside] if inside else top).append(words)

    def count(lines):
        total = 0
        for words in lines:
            if words[0][0].lower() in "nm":
                total += 1
            else:
                name = [word for word in words[1:] if "=" not in word and not word.endswith(":")][-1].lower()
                total += count(bodies.get(name, []))
        return total

    return count(top)


def say(text):
    print(text, file=sys.stderr, flush=True)
