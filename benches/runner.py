"""ngspice runs for the command benches"""

import atexit
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.raw import Sweep, check_log, check_output, dot_analyses  # noqa: E402
from model.plant import trim_setting  # noqa: E402

TRIM_PINS = "tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr"


def kit_root():
    """The kit's folder under PDK_ROOT, which every bench needs."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set: point it at the folder that holds the asap7 kit")
    return Path(root) / "asap7"

# The kit flop's clock pin takes 0.470 fF of charge per volt in its extracted netlist and 0.217 fF in
# its schematic (tt, 0.70 V), so the schematic flop gets the difference as wiring on its clock pin.
FLOP_CLOCK_WIRING = "0.25f"
FLOP_CLOCK_PIN = "0.217f"


def flop_loads(clocks, supply="vddl"):
    """A kit flop on each clock, D tied low, with its clock-pin wiring."""
    lines = []
    for k, clock in enumerate(clocks):
        lines += [f"xflop{k} {clock} 0 qn{k} {supply} 0 DFFHQNx1_ASAP7_75t_R", f"cflop{k} {clock} 0 {FLOP_CLOCK_WIRING}"]
    return lines


def trim_levels(units):
    """Levels of the trim pins for a trim in range-0 units, with the range bit set as the sequencer sets it."""
    setting = trim_setting(units)
    if setting is None:
        raise MeasureError(f"trim {units!r} is outside the pump's range")
    code, trim_range = setting
    return {f"tr{bit}": (code >> bit) & 1 for bit in range(7)} | {"trr": trim_range}


def trim_sources(units):
    """A source on each trim pin for a trim in range-0 units."""
    return [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in trim_levels(units).items()]


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    wscale: float = 1.0


def say_cpu_at_exit():
    """CPU of the bench and its simulators, said at exit."""
    def spent():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        say(f"{Path(sys.argv[0]).stem}: {total / 60:.2f} CPU-minutes in all")
    atexit.register(spent)


def corner_from_environment():
    """The corner that signoff hands to a command bench."""
    say_cpu_at_exit()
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

    # Hold the run to the later of tstop and the deck's own stop time
    stops = [plot.end for plot in dot_analyses(deck) if plot.kind == "tran"]
    if not stops:
        raise MeasureError(f"{name}: the deck has no .tran line")
    end = max([tstop] + stops)
    sweep = Sweep("tran", f"{name} to {end:.6g} s", 0.0, end, None, 1e-3 * end)

    deck_path.write_text(deck)
    raw_path.unlink(missing_ok=True)
    log_path.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", "-r", str(raw_path), "-o", str(log_path), str(deck_path)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}: {done.stderr[-400:]}")
    check_log(log, end, name)
    waves = check_output(raw_path, sweep, name)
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


PHASES = ["ck0", "ck45", "ck90", "ck135", "ck180", "ck225", "ck270", "ck315"]
OUTPUTS = ["ref_clk", "wrap", "g0", "g1", "g2", "g3", "lk_early", "lk_late"]


def mdll_bench(corner, title, dut, levels, reference, tstop, step, ic=(), uic=False, extra=(), save=(),
               flops=True, options="reltol=1e-5"):
    """The MDLL or its settling stand-in, driven and loaded as in the loop benches.

    levels maps each control pin to 0, 1, a voltage or a PWL text. The reference comes from a kit buffer
    through 200 ohm, and each phase output drives a kit flop when flops is set, or the flop's
    schematic clock-pin capacitance and wiring when flops is "pins".
    """
    lines = [preamble(corner, title), *extra]
    lines += [
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        f"vrefsrc ref_src 0 PWL({reference})",
        "xrefdrv ref_src vddl 0 ref_drv BUFx2_ASAP7_75t_R",
        "rsource ref_drv ref_in 200",
        "csource ref_in 0 1f",
    ]
    for name, level in levels.items():
        if isinstance(level, str):
            lines.append(f"v{name} {name} 0 PWL({level})")
        elif isinstance(level, float):
            lines.append(f"v{name} {name} 0 {level:.6f}")
        else:
            lines.append(f"v{name} {name} 0 {'{vdd}' if level else 0}")
    lines += [
        f"xdut ref_in bias_en preset_en ps0 ps1 pd_en inj_en force_up mode b0 b1 b2 b3 {TRIM_PINS}",
        f"+ {' '.join(PHASES)} {' '.join(OUTPUTS)} vc vdd 0 {dut}",
    ]
    if flops == "pins":
        lines += [f"cpin{k} {clock} 0 {FLOP_CLOCK_PIN}" for k, clock in enumerate(PHASES)]
        lines += [f"cflop{k} {clock} 0 {FLOP_CLOCK_WIRING}" for k, clock in enumerate(PHASES)]
    elif flops:
        lines += flop_loads(PHASES)
    lines += [f"cload_{name} {name} 0 1f" for name in OUTPUTS]
    lines += list(ic)
    lines += [
        f".options method=trap {options} klu",
        f".tran 1p {tstop * 1e9:.4f}n 0 {step}{' uic' if uic else ''}",
    ]
    if save:
        lines.append(".save " + " ".join(save))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def reference_pwl(rises, vdd, high, edge):
    """A reference that starts low and rises at each time in rises, high for the given time."""
    points = [(0.0, 0.0)]
    for start in rises:
        points += [(start, 0.0), (start + edge, vdd), (start + high, vdd), (start + high + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def driven_nodes(deck):
    """Nodes that the deck's own top-level voltage sources drive."""
    nodes = set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0] in "vV" and words[2] == "0":
            nodes.add(words[1].lower())
    return nodes


def state_at(waves, time):
    """Every node voltage of a run at one time, device-internal nodes left out."""
    t = waves["time"]
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"no state at {time:g} s, the record covers {t[0]:g} to {t[-1]:g} s")
    return {name[2:-1]: float(np.interp(time, t, wave)) for name, wave in waves.items()
            if name.startswith("v(") and "#" not in name}


def ic_lines(values, per_line=6):
    """The .ic statement for a dictionary of node voltages."""
    items = [f"v({node})={value:.9g}" for node, value in sorted(values.items())]
    if not items:
        return []
    return [".ic " + " ".join(items[:per_line])] + ["+ " + " ".join(items[k:k + per_line])
                                                    for k in range(per_line, len(items), per_line)]


def say(text):
    print(text, file=sys.stderr, flush=True)
