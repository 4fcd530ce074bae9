#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the phase-domain model"""

import argparse
import dataclasses
import math
import resource
import subprocess
import sys
import time
import types
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from runner import ROOT, MeasureError, corner_from_environment, preamble, say, trim_levels, trim_sources
import detector as flag_bench
import realign
import ringcurve
import settling
from measure.edges import crossings, pulse_time
from measure.raw import check_run, check_sweep, control_outputs, read_raw, read_table
from model import extract, loop, noise, sequence
from model.plant import Plant, PlantError, PlantParams

F_REF = 250e6
T_REF = 1 / F_REF
MODES = {1: 16, 0: 12}

# Impulse sensitivity: small charge kicks on p2, three periods apart, each read over two periods
# against the free periods either side. At tt a 2.5 ps step and reltol 1e-4 gave a period jitter
# within 0.5 % of a 1 ps step and reltol 1e-5, at half the CPU time. The kick is a small share of
# the charge that a node swings, which the supply current sets. From its initial conditions the ring
# took 1.8 ns to start and 1.5 ns more to settle at tt, so the first kick comes after FIRST_SETTLE.
KICKS = 20
KICK_SHARE = 0.02
FIRST_SETTLE = 4.5e-9

# Inverters from ref_in to the injecting edge of ref, by their output nodes in circuits/refbuf.sp
REFERENCE_CHAIN = ["ref_in", "in_n", "mid", "ref_gate", "ref"]
PORTS = {"ref_in", "ref", "refb", "ref_pd", "ref_clk"}
KICK_WIDTH = 2e-12
KICK_SETTLE_PERIODS = 2
KICK_SPACING = 3
GOLDEN = (math.sqrt(5) - 1) / 2
ISF_STEP_PS = 2.5
ISF_RELTOL = 1e-4
NOISE_POINTS = 8

# Detector and pump with imposed offsets at the reference period, after the pump settles, then force_up
# alone in the last cycle. From zero volts at code 38 the pump's replica amplifier settled in 126 ns at
# tt and 158 ns at ss.
PUMP_SETTLE = 300e-9
DETECTOR_SETTLE = 0.4e-9
DETECTOR_PERIOD = 4e-9
DETECTOR_CLOSE = 0.25e-9
FORCE_START = 0.45e-9
FORCE_TIME = 1.0e-9
FORCE_TAIL = 0.45e-9
DETECTOR_OFFSETS = [-10e-12, -3e-12, 3e-12, 10e-12]
DETECTOR_TRIM = 64
EDGE = 15e-12
DETECTOR_NODES = ["up", "upb", "dn", "dnb", "lk_early", "lk_late", "ref_pd", "u7", "en", "ref_pd_src", "u7_src", "en_src"]


def detector_inputs(sources):
    """The detector's inputs, each driven through an inverter from a source, as a gate would drive it."""
    lines = []
    for name, source in sources.items():
        lines += [f"v{name}_src {name}_src 0 {source}", f"Nn_{name} {name} {name}_src 0 0 nmos_rvt l=20n nfin=2",
                  f"Np_{name} {name} {name}_src vdd vdd pmos_rvt l=20n nfin=2"]
    return lines

TRACK_CYCLES = 400
REFERENCE_STEP = 0.01
HOLD_CYCLES = 200
COLDSTART = ROOT / "benches/logic.py"


# Sweep of every output of a checked run, by path
CHECKED = {}


class Bench:
    """One corner's block runs, each in one ngspice process."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = 0.0

    def run(self, name, lines, outputs):
        """Run a deck with a control block; every output file must appear. Returns their paths."""
        folder = self.corner.folder
        deck = folder / f"{name}.sp"
        log = folder / f"{name}.log"
        text = "\n".join(lines) + "\n"

        # Take each output's sweep from the deck's own analysis lines
        sweeps, reports = control_outputs(text)
        unwritten = [output for output in outputs if output not in sweeps]
        if unwritten:
            raise MeasureError(f"{name}: the deck writes no {', '.join(unwritten)}")

        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        log.unlink(missing_ok=True)
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        self.cpu += seconds
        if done.returncode != 0:
            raise MeasureError(f"{name}: ngspice exited with {done.returncode}: {done.stderr[-300:]}")
        if not log.exists():
            raise MeasureError(f"{name}: ngspice wrote no log")
        paths = {folder / output: sweeps[output] for output in outputs}
        check_run(name, log.read_text(errors="replace"), paths, reports)
        CHECKED.update(paths)
        say(f"  {name}: {seconds:.1f} s CPU")
        return list(paths)

    @staticmethod
    def table(path, columns, rows=2):
        """Columns of a wrdata file from a checked run; every value must be finite."""
        path = Path(path)
        if path not in CHECKED:
            raise MeasureError(f"{path.name}: not written by a checked run")
        data = read_table(path)
        if data.shape[1] < columns or len(data) < rows:
            raise MeasureError(f"{path.name}: expected {columns} finite columns, got shape {data.shape}")
        check_sweep(data[:, 0], CHECKED[path], path.name)
        return data

    # bias ladder and filter
    def bias_and_filter(self):
        """The bias ladder's levels, then the filter's impedance in its own deck fed by them.

        Each block runs alone, because the bias found no operating point beside the filter at ff.
        """
        lines = [preamble(self.corner, "* bias ladder"), "vdd vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}",
                 "xbias bias_en ibias vlo vmid vhi vdd 0 bias", "vload ibias 0 0.3", ".options itl1=1000",
                 ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op",
                 "wrdata ladder.txt v(vlo) v(vmid) v(vhi)", "quit", ".endc", ".end"]
        (ladder,) = self.run("ladder", lines, ["ladder.txt"])
        levels = [float(v) for v in self.table(ladder, 4, rows=1)[0, -3:]]
        if not 0 < levels[0] < levels[1] < levels[2] < self.corner.vdd:
            raise MeasureError(f"bias ladder out of order: {levels}")

        lines = [preamble(self.corner, "* filter impedance"), "vdd vdd 0 {vdd}", "vps0 ps0 0 0", "vpreset preset_en 0 0",
                 f"vlo vlo 0 {levels[0]:.6f}", f"vmid vmid 0 {levels[1]:.6f}", f"vhi vhi 0 {levels[2]:.6f}",
                 "xfilter fnode preset_en ps0 ps0 vlo vmid vhi vdd 0 filter", "iac 0 fnode dc 0 ac 1",
                 "rhold fnode fhold 1e9", f"vfhold fhold 0 {levels[1]:.6f}",
                 # Give every node 1 Tohm to ground, since with the 1.2 kohm resistor the filter's operating
                 # point at ff and -40 C is not found without it; that is 1e7 times the filter's 100 kohm at 1 MHz
                 ".options itl1=1000 rshunt=1e12", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                 "ac dec 10 1e6 1e12", "wrdata filter.txt v(fnode)", "quit", ".endc", ".end"]
        (impedance,) = self.run("filter", lines, ["filter.txt"])
        data = self.table(impedance, 3)
        r_zero, c1, c2 = extract.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2])
        return dict(levels=levels, r_zero=r_zero, c1=c1, c2=c2)

    # pump, bias and detector settled from a cold start
    def settle_pump(self, vc):
        """Node voltages of the pump, bias and held detector after PUMP_SETTLE with both sources off.

        Their operating point is not found reliably at every corner, and the replica loop takes
        tens of nanoseconds to settle, so a coarse transient from zero volts stands in for it. The
        detector sits in it with its inputs as the detector run starts them, so that the detector run
        can start from every node without uic.
        """
        lines = [preamble(self.corner, "* pump, bias and detector settling"), "vdd vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}",
                 "xbias bias_en ibias_out vlo vmid vhi vdd 0 bias", "vbias_sense ibias_out ibias 0", "vforce force_up 0 0",
                 "vpd_en pd_en 0 0", "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
                 "clk_early lk_early 0 1f", "clk_late lk_late 0 1f",
                 "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp", f"vvc vc 0 {vc:.6f}"]
        lines += detector_inputs({name: "{vdd}" for name in ("ref_pd", "u7", "en")})
        lines += trim_sources(DETECTOR_TRIM)
        lines += [".options method=trap reltol=1e-5", ".control", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=12", f"tran 10p {PUMP_SETTLE * 1e9:.1f}n 0 50p uic", "wrdata settle.txt all", "quit",
                  ".endc", ".end"]
        (path,) = self.run("settle", lines, ["settle.txt"])
        names = path.read_text().split("\n", 1)[0].split()
        data = self.table(path, len(names))
        if data.shape[1] != len(names) or data[-1, 0] < PUMP_SETTLE * 0.999:
            raise MeasureError(f"pump settling stopped at {data[-1, 0]:.4g} s or wrote {data.shape[1]} columns for {len(names)} names")
        column = {name.lower(): k for k, name in enumerate(names)}
        missing = [node for node in ["xcp.vbn", "xcp.vbp", "xcp.dump", "ibias", "vbias_sense#branch"] + DETECTOR_NODES if node not in column]
        if missing:
            raise MeasureError(f"the settling run wrote no {', '.join(missing)}")
        # judge the settling on the bias lines, since nodes behind open switches creep on by leakage
        earlier = int(np.searchsorted(data[:, 0], PUMP_SETTLE - 20e-9))
        for node in ("xcp.vbn", "xcp.vbp", "ibias"):
            drift = abs(data[-1, column[node]] - data[earlier, column[node]])
            if drift > 0.5e-3:
                raise MeasureError(f"the pump has not settled: {node} moved {drift * 1e3:.2f} mV in the last 20 ns")
        nodes = [name for name in column if "#" not in name and (name.startswith(("xcp.", "xbias.", "xpfd."))
                                                                or name in DETECTOR_NODES or name == "ibias")]
        settled = {node: float(data[-1, column[node]]) for node in nodes}
        return settled, float(data[-1, column["vbias_sense#branch"]])

    # pump noise of the up source, and the bias's output noise
    def pump_noise(self, vc, settled, bias_current):
        """Current noise that the pump puts on vc while a source is on, and the bias's share of it.

        UP is steered to vc and fed an ideal copy of the bias current, and the bias is held at its
        settled output voltage, because the two joined find no operating point at ff and -40 C. With
        both sources on vc the node that the replica amplifier holds at vc floats, so DN is taken as
        equal to UP, since the amplifier sets the down source to the up source's current.
        """
        ibias = settled["ibias"]
        lines = [preamble(self.corner, "* pump and bias noise"), "vdd vdd 0 {vdd}", "vbias_en bias_en 0 {vdd}",
                 "xbias bias_en ibias_out vlo vmid vhi vdd 0 bias", "vbsense ibias_out ibias_hold 0",
                 f"vbhold ibias_hold 0 {ibias:.6f}", "hbsense bnoise 0 vbsense 1", "rbsense bnoise 0 1e6",
                 "vsupply vdd ibias_src 0", f"isupply ibias_src ibias {bias_current:.6e}",
                 "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 {vdd}", "vforce force_up 0 0",
                 "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp", "vsense vc vcs 0",
                 f"vvc vcs 0 {vc:.6f}", "hsense isense 0 vsense 1", "rsense isense 0 1e6", "vnin nin 0 dc 0 ac 1",
                 "rnin nin 0 1k"]
        lines += trim_sources(DETECTOR_TRIM)
        # With UP held on, dump and vbn sit far from their settled levels, so the settled state is no
        # guide, and the operating point needs more iterations than the default at ff and -40 C. With
        # the range bit's diode half the pump's operating point at ff failed every stepping method
        # until each node got a 1 Tohm shunt, which adds under 1 pA.
        lines += [".options gmin=1e-15 itl1=1000 itl6=200 rshunt=1e12", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op",
                  "wrdata pump_op.txt i(vsense) i(vbsense)", "noise v(isense) vnin dec 10 1e4 1e10", "setplot previous",
                  "wrdata pump_noise.txt onoise_spectrum", "destroy all", "noise v(bnoise) vnin dec 10 1e4 1e10",
                  "setplot previous", "wrdata bias_noise.txt onoise_spectrum", "quit", ".endc", ".end"]
        # At ff the operating point can fail for one held level and pass 1 uV away, so a failed one is tried
        # once more there; the noise does not move on that scale.
        outputs = ["pump_op.txt", "pump_noise.txt", "bias_noise.txt"]
        try:
            operating, pump, bias = self.run("pump_noise", lines, outputs)
        except MeasureError as error:
            if "operating point" not in str(error) and "op failed" not in str(error):
                raise
            say(f"  pump_noise: no operating point with the bias held at {ibias:.6f} V, so again at {ibias + 1e-6:.6f} V")
            moved = [f"vbhold ibias_hold 0 {ibias + 1e-6:.6f}" if line.startswith("vbhold ") else line for line in lines]
            operating, pump, bias = self.run("pump_noise", moved, outputs)
        up, held = self.table(operating, 3, rows=1)[0, -2:]
        if abs(held - bias_current) > 0.1 * abs(bias_current):
            raise MeasureError(f"the held bias gives {held * 1e6:.2f} uA against {bias_current * 1e6:.2f} uA settled")
        pump_data, bias_data = self.table(pump, 2), self.table(bias, 2)
        if not np.allclose(pump_data[:, 0], bias_data[:, 0]):
            raise MeasureError("pump and bias noise lie on different frequencies")
        # the bias's noise reaches each source through the mirror's gain, UP and DN alike
        gain = float(up) / bias_current
        density = 2 * (pump_data[:, 1] ** 2 + gain ** 2 * bias_data[:, 1] ** 2)
        return dict(up=float(up), freqs=pump_data[:, 0], density=density, mirror=gain)

    # ring curves, by the loop bench's own search
    def bands(self, levels):
        """The loop bench's band search and lock-point curve, that band out to vlo and vhi, and the 3.0 GHz band.

        The 3.0 GHz band is guessed from the searched bands and timed at vmid by a curve run, since
        the search's short runs give only a bound for a ring that slow.
        """
        curve = settling.fit_curve(self.corner, MODES[1] * F_REF)
        self.cpu += curve.seconds
        band = curve.band
        say(f"  band {band}, lock point {curve.vc:.4f} V, ring gain {curve.fit[1] / 1e9:.2f} GHz/V "
            f"({curve.seconds:.1f} s CPU in the loop bench's curve runs)")

        # extend the band in use to the presets that the start-up sequence counts at
        points, supply = dict(curve.points), {}
        for vc in (levels[0], levels[2]):
            hertz, result = settling.ring_run(self.corner, band, vc, settling.CURVE_RUN, "curve")
            self.cpu += result.seconds
            points[round(vc, 4)] = hertz
            late = result.waves["time"] >= settling.CURVE_RUN[1]
            supply[vc] = -float(np.mean(result.waves["i(vdd)"][late]))

        # time the 3.0 GHz band, which runs slower and so has a higher code
        guess = band_ratios(curve.searched, band) * curve.searched[band]
        slow = max(int(np.argmin(np.abs(guess - MODES[0] * F_REF))), band + 1)
        slow_hz, result = settling.ring_run(self.corner, slow, levels[1], settling.CURVE_RUN, "curve")
        self.cpu += result.seconds
        volts = sorted(points)
        return dict(levels=levels, band=band, lock=curve.vc, gain=float(curve.fit[1]), volts=volts,
                    curve=[points[vc] for vc in volts], slow=slow, slow_hz=slow_hz, supply=supply, fit=curve)

    def ring_deck_lines(self, band, vc):
        """The curve deck with the flops replaced by their clock-pin capacitance, less its analysis.

        The flops load the output buffers, two stages from the ring. Replacing them moved the ring's
        frequency by under 0.02 % at tt and halves the devices.
        """
        text = ringcurve.deck(self.corner, band, vc)
        lines = []
        for line in text.splitlines():
            if line.startswith((".tran", ".save", ".end", ".options", ".ic")):
                continue
            if line.lower().startswith("xflop"):
                clock = line.split()[1]
                lines.append(f"cflopgate_{clock} {clock} 0 0.22f")
                continue
            lines.append(line)
        return lines, text

    # impulse sensitivity and node noise of the ring
    def ring_noise(self, band, vc, period, kick_charge):
        vdd = self.corner.vdd
        lines, text = self.ring_deck_lines(band, vc)
        first_kick = FIRST_SETTLE
        # step the kick's phase by the golden ratio, so the phases still spread if the ring runs a little
        # off the expected period
        kicks = [first_kick + k * KICK_SPACING * period + (k * GOLDEN % 1.0) * period for k in range(KICKS)]
        stop = kicks[-1] + (KICK_SETTLE_PERIODS + 2.5) * period
        amplitude = kick_charge / KICK_WIDTH
        points = ["0 0"]
        for kick in kicks:
            points += [f"{kick - KICK_WIDTH / 2 - 0.25e-12:.6e} 0", f"{kick - KICK_WIDTH / 2 + 0.25e-12:.6e} {amplitude:.6e}",
                       f"{kick + KICK_WIDTH / 2 - 0.25e-12:.6e} {amplitude:.6e}", f"{kick + KICK_WIDTH / 2 + 0.25e-12:.6e} 0"]
        lines += [line for line in text.splitlines() if line.startswith(".ic")]
        lines += [f"ikick 0 p2 PWL({' '.join(points)})", f".options method=trap reltol={ISF_RELTOL:g} klu", ".control",
                  "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"tran {ISF_STEP_PS}p {stop * 1e9:.4f}n 0 {ISF_STEP_PS}p uic",
                  "wrdata isf.txt " + " ".join(f"v(p{k})" for k in range(8)), "quit", ".endc", ".end"]
        (path,) = self.run("isf", lines, ["isf.txt"])
        data = self.table(path, 9)
        if data[-1, 0] < stop * 0.999:
            raise MeasureError(f"isf run stopped at {data[-1, 0]:.4g} s")
        t = data[:, 0]
        edges = crossings(t, data[:, 1], vdd / 2)
        free = extract.period_from_edges(edges, first_kick - 3.5 * period, first_kick - 0.2 * period)
        phases, sensitivity = extract.isf_from_edges(edges, kicks, kick_charge, KICK_SETTLE_PERIODS)

        # hold every node at its level along one free period and read p2's current noise
        start = edges[np.searchsorted(edges, first_kick - 1.2 * free)]
        bias_phases = np.arange(NOISE_POINTS) / NOISE_POINTS
        held = [[float(np.interp(start + phase * free, t, data[:, 1 + node])) for node in range(8)] for phase in bias_phases]
        lines, _ = self.ring_deck_lines(band, vc)
        lines = [line.replace(" p2 ", " p2s ", 1) if line.startswith(("xring", "xtaps")) else line for line in lines]
        lines += [f"vhold{node} p{node} 0 {held[0][node]:.6f}" for node in range(8) if node != 2]
        lines += [f"vhold2 p2h 0 {held[0][2]:.6f}"]
        lines += ["vsense p2s p2h 0", "hsense isense 0 vsense 1", "rsense isense 0 1e6", "vnin nin 0 dc 0 ac 1",
                  "rnin nin 0 1k", ".options gmin=1e-15", ".control", "set wr_singlescale",
                  "set wr_vecnames", "option numdgt=12"]
        outputs = []
        for point, levels in enumerate(held):
            lines += [f"alter vhold{node} = {level:.6f}" for node, level in enumerate(levels)]
            lines += ["noise v(isense) vnin dec 5 1e4 1e10", "setplot previous", f"wrdata node{point}.txt onoise_spectrum",
                      "destroy all"]
            outputs.append(f"node{point}.txt")
        lines += ["quit", ".endc", ".end"]
        paths = self.run("node_noise", lines, outputs)
        white, flicker = [], []
        for path in paths:
            data = self.table(path, 2)
            w, k = extract.fit_white_and_flicker(data[:, 0], data[:, 1] ** 2)
            white.append(w)
            flicker.append(k)
        return dict(period=free, isf_phase=phases, isf=sensitivity, noise_phase=bias_phases,
                    white=np.array(white), flicker=np.array(flicker))

    # detector and pump with imposed offsets
    def detector(self, vc, settled):
        """Charge per cycle of pfd, pump and bias at imposed offsets, then force_up's current.

        Every node starts from the settled run, with the detector held reset until DETECTOR_CLOSE before
        the first reference edge. force_up is raised for FORCE_TIME in the last cycle, clear of the
        reference's edges, and its charge is read to FORCE_TAIL after it falls, less the pump's drift in
        the quiet end of the cycle before.
        """
        vdd = self.corner.vdd
        cycles = len(DETECTOR_OFFSETS) + 1
        first = DETECTOR_SETTLE
        refs = [first + k * DETECTOR_PERIOD for k in range(cycles)]
        offsets = [0.0] + DETECTOR_OFFSETS
        ring_period = 250e-12
        ref_edges = [(r, True) for r in refs] + [(r + DETECTOR_PERIOD / 2, False) for r in refs]
        ring_edges, window = [], []
        for r, offset in zip(refs, offsets):
            nth = r + offset
            ring_edges += [(nth + j * ring_period, True) for j in (-1, 0)]
            ring_edges += [(nth + (j + 0.5) * ring_period, False) for j in (-1, 0)]
            window += [(nth - 150e-12, True), (nth + 80e-12, False)]
        stop = refs[-1] + DETECTOR_PERIOD - 0.1e-9

        def pwl(edges):
            points = [(0.0, vdd)]
            for when, rising in sorted(edges):
                # drive through an inverter, so the source carries the inverse
                low, high = (vdd, 0.0) if rising else (0.0, vdd)
                points += [(when - EDGE / 2, low), (when + EDGE / 2, high)]
            return " ".join(f"{t:.6e} {v:g}" for t, v in points)

        lines = [preamble(self.corner, "* detector and pump with imposed offsets"), "vdd vdd 0 {vdd}",
                 "vbias_en bias_en 0 {vdd}", "xbias bias_en ibias vlo vmid vhi vdd 0 bias"]
        # Start every node from the settled run and solve the operating point with them held. A start
        # from uic leaves the devices' internal charge at zero, and its kick on vbn and dump took tens of
        # nanoseconds to leave a pump of a few microamperes.
        driven = {"vdd": vdd, "bias_en": vdd, "vc": vc, "force_up": 0.0, "pd_en": 0.0}
        driven |= {name: vdd if level else 0.0 for name, level in trim_levels(DETECTOR_TRIM).items()}
        items = [f"v({node})={level:.6f}" for node, level in (settled | driven).items()]
        lines += [".ic " + " ".join(items[:6])] + ["+ " + " ".join(items[k:k + 6]) for k in range(6, len(items), 6)]
        lines += detector_inputs({name: f"PWL({pwl(edges)})" for name, edges in (("ref_pd", ref_edges), ("u7", ring_edges), ("en", window))})
        close = first - DETECTOR_CLOSE
        force = refs[-1] + FORCE_START
        lines += [f"vpd_en pd_en 0 PWL(0 0 {close:.6e} 0 {close + EDGE:.6e} {vdd:g})",
                  f"vforce force_up 0 PWL(0 0 {force:.6e} 0 {force + EDGE:.6e} {vdd:g} {force + FORCE_TIME:.6e} {vdd:g} "
                  f"{force + FORCE_TIME + EDGE:.6e} 0)",
                  "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
                  "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp",
                  f"vvc vc 0 {vc:.6f}", "clk_early lk_early 0 1f", "clk_late lk_late 0 1f"]
        lines += trim_sources(DETECTOR_TRIM)
        lines += [".options method=trap reltol=1e-5", ".control", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=12", f"tran 0.5p {stop * 1e9:.4f}n 0 1p", "wrdata detector.txt i(vvc) v(up) v(dn)",
                  "quit", ".endc", ".end"]
        (path,) = self.run("detector", lines, ["detector.txt"])
        data = self.table(path, 4)
        t = data[:, 0]
        if t[-1] < stop * 0.999:
            raise MeasureError(f"detector run stopped at {t[-1]:.4g} s")

        windows = [(r - 0.15e-9, r + 0.3e-9) for r in refs[1:]]
        charges = extract.charge_per_window(t, data[:, 1], windows)
        idle = extract.charge_per_window(t, data[:, 1], [(close - 0.1e-9, close)])[0] / 0.1e-9
        zero, late, early = extract.detector_line(DETECTOR_OFFSETS, charges)
        up = [pulse_time(t, data[:, 2], vdd, a, b) for a, b in windows]
        dn = [pulse_time(t, data[:, 3], vdd, a, b) for a, b in windows]
        for offset, charge, width_up, width_dn in zip(DETECTOR_OFFSETS, charges, up, dn):
            say(f"  offset {offset * 1e12:+5.1f} ps: {charge * 1e15:+8.3f} fC, UP {width_up * 1e12:5.1f} ps, DN {width_dn * 1e12:5.1f} ps")
        if abs(idle) > 0.05 * min(late, early):
            raise MeasureError(f"the pump draws {idle * 1e6:.2f} uA with the detector reset: it has not settled")
        late_dn = [width for offset, width in zip(DETECTOR_OFFSETS, dn) if offset > 0]

        # force_up's charge over its pulse, less the drift before it
        quiet = (refs[-2] + DETECTOR_PERIOD / 2 + 0.5e-9, refs[-1] - 0.2e-9)
        drift = extract.charge_per_window(t, data[:, 1], [quiet])[0] / (quiet[1] - quiet[0])
        span = (force - 0.1e-9, force + FORCE_TIME + FORCE_TAIL)
        pushed = extract.charge_per_window(t, data[:, 1], [span])[0] - drift * (span[1] - span[0])
        forced = pushed / FORCE_TIME
        if not forced > 0.5 * late:
            raise MeasureError(f"force_up gives {forced * 1e6:.2f} uA against UP's {late * 1e6:.2f} uA: it does not reach vc")
        return dict(offset=zero, late=late, early=early, reset=float(np.mean(late_dn)), idle=idle, force=forced,
                    drift=drift)

    # reference buffer
    def open_refbuf(self):
        """The reference buffer's subcircuit with any cross-coupled pair on ref and refb left out.

        Such a pair gives the buffer no single operating point along its transfer curve, where its
        noise is read.
        Its devices are a small share of the drivers, so the estimate leaves out their noise and their
        help to the edge alike.
        """
        text = self.corner.netlist.read_text(errors="replace")
        lines, inside, dropped = [], False, 0
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1] == "refbuf":
                inside = True
                lines.append(line.replace(" refbuf ", " refbuf_open ", 1))
                continue
            if inside:
                if words and words[0].lower() == ".ends":
                    lines.append(line)
                    break
                if words and words[0][0].lower() in "nm" and {words[1], words[2]} == {"ref", "refb"}:
                    dropped += 1
                    continue
                lines.append(line)
        if not lines or not lines[-1].lower().startswith(".ends"):
            raise MeasureError("no refbuf subcircuit in the netlist")
        return lines, dropped

    def reference(self):
        """Jitter that the reference buffer adds to the injecting edge of ref, stage by stage.

        Each inverter on the way from ref_in to ref is driven alone from a source at its input, held where
        its output sits at 30 % and 70 % of the supply, and its output noise above that node's own edge
        bandwidth, over that node's slope in the edge, is the stage's jitter. The stages' jitters add in
        power. Below an edge's bandwidth the noise moves the whole edge together, so it is left out. The
        node after each stage's output is held at half the supply, so the stages beyond load the output
        without adding their gain. The whole open chain is not swept, because its gain leaves Newton no
        operating point near the trip at ff and -40 C.
        """
        vdd = self.corner.vdd

        # Load ref and refb with the data gates of the multiplexer's injecting paths, as in the ring
        loads = [f"N{name}{kind} {name}_load {name} {rail} {rail} {kind}mos_slvt l=20n nfin=480"
                 for name in ("ref", "refb") for kind, rail in (("n", 0), ("p", "vdd"))]
        loads += ["cref_load ref_load 0 30f", "crefb_load refb_load 0 30f", "xpdload ref_pd vdd 0 mdll_tapload",
                  "cclk ref_clk 0 1f"]
        head = [preamble(self.corner, "* reference buffer edge, transfer and noise"), "vdd vdd 0 {vdd}",
                "vddl vddl 0 {vdd}"]
        subcircuit, dropped = self.open_refbuf()
        probes = {node: (f"v(xref.{node})" if node not in PORTS else f"v({node})") for node in REFERENCE_CHAIN[1:]}

        # time one rising edge at every node of the chain, started from the state that ref_in low sets
        points = [(0.0, 0.0), (0.2e-9, 0.0), (0.2e-9 + 20e-12, vdd)]
        lines = head + ["xref ref_in ref refb ref_pd ref_clk vdd 0 refbuf"] + loads + [
            f"vsrc ref_src 0 PWL({' '.join(f'{t:.6e} {v:g}' for t, v in points)})",
            "xdrv ref_src vddl 0 ref_drv BUFx2_ASAP7_75t_R", "rsource ref_drv ref_in 200", "csource ref_in 0 1f",
            ".ic v(ref_in)=0 v(xref.in_n)={vdd} v(ref)=0 v(refb)={vdd} v(vdd)={vdd} v(vddl)={vdd}",
            ".options method=trap reltol=1e-5 klu", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=12", "tran 0.2p 0.6n 0 0.2p uic", f"wrdata refedge.txt {' '.join(probes.values())}",
            "quit", ".endc", ".end"]
        (path,) = self.run("refedge", lines, ["refedge.txt"])
        data = self.table(path, 1 + len(probes))
        t, late = data[:, 0], data[:, 0] > 0.15e-9
        edges = {}
        for column, node in enumerate(probes, start=1):
            v = data[:, column]
            rising = v[-1] > v[0]
            found = [crossings(t[late], v[late], vdd * level, rising=rising) for level in (0.2, 0.8)]
            if any(len(times) == 0 for times in found):
                raise MeasureError(f"reference edge: {node} does not cross 20 and 80 % of the supply")
            span = abs(found[1][0] - found[0][0])
            edges[node] = (0.6 * vdd / span, 1 / (2 * math.pi * span))

        # noise of each stage alone at its output's 30 % and 70 % points
        powers = {}
        for k, (source, node) in enumerate(zip(REFERENCE_CHAIN, REFERENCE_CHAIN[1:])):
            pin = REFERENCE_CHAIN[k + 2] if k + 2 < len(REFERENCE_CHAIN) else None
            stage = staged_refbuf(subcircuit, source, pin, vdd / 2)
            if source in PORTS:
                lines = head + stage + loads + ["xref stage_in ref refb ref_pd ref_clk vdd 0 refbuf_stage"]
            else:
                lines = head + stage + loads + [
                    "xref ref_in ref refb ref_pd ref_clk vdd 0 stage_in refbuf_stage", "vin ref_in 0 0"]
            sweep = lines + ["vstage stage_in 0 0", ".control",
                             "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                             f"dc vstage 0 {vdd:.4f} 0.0001", f"wrdata stagetrip{k}.txt {probes[node]}", "quit",
                             ".endc", ".end"]
            (path,) = self.run(f"stagetrip{k}", sweep, [f"stagetrip{k}.txt"])
            data = self.table(path, 2)
            levels = []
            for share in (0.3, 0.7):
                found = crossings(data[:, 0], data[:, 1], share * vdd, rising=data[-1, 1] > data[0, 1])
                if len(found) != 1:
                    raise MeasureError(f"stage {node} crosses {share:.0%} of the supply {len(found)} times")
                levels.append(float(found[0]))
            slope, corner_hz = edges[node]
            stage_powers = []
            for j, level in enumerate(levels):
                deck = lines + [f"vstage stage_in 0 dc {level:.7f} ac 1",
                                ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                                f"noise {probes[node]} vstage dec 10 1e6 1e12", "setplot previous",
                                f"wrdata stagenoise{k}_{j}.txt onoise_spectrum", "quit", ".endc", ".end"]
                (path,) = self.run(f"stagenoise{k}_{j}", deck, [f"stagenoise{k}_{j}.txt"])
                spectrum = self.table(path, 2)
                band = spectrum[:, 0] >= corner_hz
                if band.sum() < 5:
                    raise MeasureError(f"stage {node}: noise spectrum ends below the edge bandwidth")
                stage_powers.append(np.trapezoid(spectrum[band, 1] ** 2, spectrum[band, 0]) / slope ** 2)
            powers[node] = float(np.mean(stage_powers))
            say(f"  reference stage {node}: {math.sqrt(powers[node]) * 1e15:.1f} fs rms, slope "
                f"{slope / 1e9:.2f} V/ns, edge bandwidth {corner_hz / 1e9:.1f} GHz")
        slope, corner_hz = edges[REFERENCE_CHAIN[-1]]
        return dict(jitter=math.sqrt(sum(powers.values())), slope=slope, corner_hz=corner_hz,
                    stages=powers, dropped=dropped)




def staged_refbuf(subcircuit, source, pin, level):
    """The open reference buffer with the inverter after source driven alone.

    An internal source becomes the new port stage_in, and the inverter that drives it (devices with
    their drain on source and their source on a rail) is left out. The node after the stage's output,
    where there is one, is held at level, so that the stages beyond load the output without adding
    their gain.
    """
    header, *body = subcircuit
    words = header.split()
    if words[0].lower() != ".subckt" or not body or not body[-1].lower().startswith(".ends"):
        raise MeasureError("the reference buffer's subcircuit has no .subckt and .ends lines")
    internal = source not in words[2:]
    lines = [" ".join([words[0], "refbuf_stage", *words[2:], *(["stage_in"] if internal else [])])]
    driven = not internal
    for line in body[:-1]:
        parts = line.split()
        if internal and parts and parts[0][0].lower() in "nm" and len(parts) > 4 and parts[1] == source \
                and parts[3] in ("vdd", "vss"):
            driven = True
            continue
        lines.append(" ".join("stage_in" if internal and part == source else part for part in parts))
    if not driven:
        raise MeasureError(f"no device in the reference buffer drives {source}")
    if pin is not None:
        lines.append(f"vpin {pin} vss {level:.6f}")
    return lines + [body[-1]]


def band_ratios(anchors, band):
    """Every band's frequency over the given band's, from the frequencies of some bands at one vc.

    A band's capacitors load every node alike, so the period is linear in the band code: it is
    interpolated between the timed codes and carried on beyond them with the line through them all.
    """
    codes = np.array(sorted(anchors))
    if len(codes) < 2 or band not in anchors:
        raise MeasureError(f"band ratios need band {band} and one more timed band, not {sorted(anchors)}")
    periods = np.array([1 / anchors[code] for code in codes])
    if np.any(np.diff(periods) <= 0):
        raise MeasureError(f"the period does not rise with the band code: {dict(zip(codes, periods))}")
    slope = np.polyfit(codes, periods, 1)[0]
    every = np.arange(16)
    spread = np.interp(every, codes, periods)
    spread = np.where(every < codes[0], periods[0] + slope * (every - codes[0]), spread)
    spread = np.where(every > codes[-1], periods[-1] + slope * (every - codes[-1]), spread)
    if np.any(spread <= 0):
        raise MeasureError(f"the band periods carried beyond codes {codes[0]} to {codes[-1]} reach zero")
    return (1 / anchors[band]) / spread


def plant_params(corner, small, rings, detector, jitter_rms_s):
    """PlantParams at the corner from the block runs.

    The pump's current a code is its charge slope in the detector run, the late side for UP and the
    early side for DN, and force_up's own charge, all at the detector run's code. The band in use is
    tabled at its measured points, since the ring's curve bends too sharply near vlo for a low-order
    polynomial. Every other band is that table times its ratio at vmid, from the band in use and the
    3.0 GHz band, and a cubic fit is kept beside the tables for readers of band_coeffs.
    """
    levels = small["levels"]
    volts = np.array(rings["volts"])
    hertz = np.array(rings["curve"])
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasureError(f"frequency does not rise with vc: {dict(zip(volts, hertz))}")
    band = rings["band"]
    shape = np.polyfit(volts, hertz, min(3, len(volts) - 1))
    base = dict(
        f_ref=F_REF, vdd=corner.vdd, band_coeffs=[list(shape)] * 16,
        vc_lo_valid=float(volts[0]), vc_hi_valid=float(volts[-1]), vlo=levels[0], vmid=levels[1], vhi=levels[2],
        vc_window=(0.20, 0.45), icp_lsb_up=detector["late"] / DETECTOR_TRIM, icp_lsb_dn=detector["early"] / DETECTOR_TRIM,
        icp_lsb_force=detector["force"] / DETECTOR_TRIM, r_zero=small["r_zero"], c1=small["c1"], c2=small["c2"],
        detector_offset_s=PlantParams.offset_for_zero(detector["offset"], detector["reset"], detector["late"], detector["early"]),
        reset_delay_s=detector["reset"], flag_late_s=detector["flag_late"], flag_early_s=detector["flag_early"],
        jitter_rms_s=jitter_rms_s, corner=corner.name,
        source=f"model bench at {corner.name} (schematic block runs)",
        table_vc=[float(v) for v in volts], table_hz=[list(hertz)] * 16)

    # read the band in use at vmid as the plant interpolates it
    anchors = {band: PlantParams(**base).frequency(band, levels[1]), rings["slow"]: rings["slow_hz"]}
    ratio = band_ratios(anchors, band)
    params = PlantParams(**(base | dict(band_coeffs=[list(shape * ratio[code]) for code in range(16)],
                                        table_hz=[list(hertz * ratio[code]) for code in range(16)])))
    return params, lock_point(params, band, MODES[1])


def lock_point(params, band, n):
    """The control voltage inside the vc window where the band runs at n f_ref."""
    low, high = params.vc_window
    miss = [params.frequency(band, v) - n * params.f_ref for v in (low, high)]
    if miss[0] >= 0 or miss[1] <= 0:
        raise PlantError(f"band {band} does not reach {n * params.f_ref / 1e9:.3f} GHz inside {low:.2f} to {high:.2f} V")
    return float(brentq(lambda v: params.frequency(band, v) - n * params.f_ref, low, high, xtol=1e-7))


def calibrated(params, mode, count_error, band=None, seed=5):
    """The start-up sequence on a quiet plant: its outcome, and vc where it locked or else None."""
    quiet = dataclasses.replace(params, jitter_rms_s=0.0)
    plant = Plant(quiet, seed=seed, ring_phase=0.37)
    outcome = sequence.StartUp(plant, mode, count_error=count_error, band=band).start(track_cycles=TRACK_CYCLES)
    return outcome, (plant.vc if outcome.locked_at >= 0 else None)


def transfer_case(params, mode, count_error, freqs, band=None, done=None):
    """Tracking transfer after calibration, for a late error on UP's current and an early one on DN's.

    The per-cycle gain is the calibrated trim's current times the ring's gain at the lock point, and
    the kick is the filter's. Where the plant locked, its own step responses are logged beside them.
    done maps (mode, band, trim) to results already found, since a count error often leaves the trim
    where it was.
    """
    outcome, vc = calibrated(params, mode, count_error, band)
    key = (mode, outcome.band, outcome.trim)
    if done is not None and key in done:
        return done[key]
    n = MODES[mode]
    kick = loop.kick_share(params.r_zero, params.c1, params.c2, params.f_ref)
    kvco = params.gain(outcome.band, lock_point(params, outcome.band, n))
    results = []
    for side, lsb, step in (("UP", params.icp_lsb_up, 1e-12), ("DN", params.icp_lsb_dn, -1e-12)):
        gain = loop.per_cycle_gain(outcome.trim * lsb, kvco, n, params.c1 + params.c2, params.f_ref)
        memory = params.injection_memory
        bandwidth, peak = loop.tracking_figures(gain, kick, freqs, params.f_ref, memory)
        passband = math.inf
        if math.isfinite(peak):
            edge = loop.last_edge_transfer(loop.tracking_transfer(gain, kick, freqs, params.f_ref, memory), freqs,
                                           params.f_ref)
            passband = float(20 * np.log10(np.abs(edge)).max())
        cycle = "did not lock"
        if vc is not None:
            try:
                stepped = loop.plant_transfer(params, outcome.band, outcome.trim, mode, vc, step, freqs)
                cycle_bandwidth, cycle_peak = loop.bandwidth_and_peaking(freqs, stepped)
                cycle = f"{cycle_bandwidth / 1e6:.2f} MHz, {max(cycle_peak, 0.0):.3f} dB"
            except PlantError as error:
                cycle = f"gives no transfer: {error}"
        say(f"    {side}: per-cycle gain {gain:.4f}, kick {kick:.3f}, memory {memory:+.3f}, poles "
            f"{', '.join(f'{pole:.3f}' for pole in loop.tracking_poles(gain, kick, memory))}; cycle model {cycle}")
        results.append((bandwidth, max(peak, 0.0), passband, outcome))
    if done is not None:
        done[key] = results
    return results


def shifted(params, band, vc):
    """The band's curve moved so that N f_ref falls at vc, its gain there unchanged."""
    shift = MODES[1] * params.f_ref - params.frequency(band, vc)
    coeffs = [list(c) for c in params.band_coeffs]
    coeffs[band][-1] += shift
    table = [list(hertz) for hertz in params.table_hz]
    table[band] = [f + shift for f in table[band]]
    return dataclasses.replace(params, band_coeffs=coeffs, table_hz=table)


def jitter_sources(params, pump, ring, reference, trim, kelvin):
    period_jitter = noise.ring_period_jitter(ring["isf_phase"], ring["isf"], ring["noise_phase"], ring["white"], ring["period"])
    flicker = noise.ring_flicker(ring["isf_phase"], ring["isf"], ring["noise_phase"], ring["flicker"], ring["period"])
    white, _ = extract.fit_white_and_flicker(pump["freqs"], pump["density"])
    pump = math.sqrt(white * trim / DETECTOR_TRIM / 2 * params.reset_delay_s)
    filter_vc = noise.resistor_vc_noise(params.r_zero, params.c1, params.c2, params.f_ref, kelvin)
    return noise.NoiseSources(period_jitter_s=period_jitter, flicker_s2=flicker, reference_s=reference["jitter"],
                              pump_charge_c=pump, filter_vc_v=filter_vc)


def plot_phase_noise(results, f_out, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6))
    labels = {"ring": "ring after realignment", "reference": "reference buffer", "pump_filter_bias": "pump, filter and bias",
              "total": "all sources"}
    edges = np.geomspace(1e4, 125e6, 61)
    for group, (rms, freqs, density) in results.items():
        # average the density in log-spaced bins, so the curves read as spectra, not periodograms
        centres, averages = [], []
        for low, high in zip(edges[:-1], edges[1:]):
            inside = (freqs >= low) & (freqs < high)
            if inside.any():
                centres.append(math.sqrt(low * high))
                averages.append(density[inside].mean())
        axes.semilogx(centres, noise.phase_noise_dbc(np.array(centres), np.array(averages), f_out),
                      label=f"{labels[group]}, {rms * 1e12:.2f} ps", linewidth=1.6 if group == "total" else 1.0)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Estimated phase noise by source (model, .noise and impulse sensitivity)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def logic_cases(params, folder, script):
    """Every case of the logic's testbench around this plant, by the logic's own bench.

    Returns the worst cold-start lock time and the failed checks over all cases, each None when the
    bench did not give it. A cold start with a failed check gives no lock time, and a case that did not
    run to its end gives no failure count, so each row fails as unmeasured.
    """
    if not Path(script).exists():
        say(f"logic cases: {script} is not there, so neither lock_time_us nor logic_case_failures is printed")
        return None, None
    path = folder / "plant.json"
    params.to_json(path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run([sys.executable, str(script), "--plant", str(path)], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "logic_cases.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in ("lock_time_us", "logic_case_failures"):
            figures.setdefault(name.strip(), []).append(value.strip())
    for line in done.stdout.splitlines():
        if line.lstrip().startswith(("case ", "failed:", "error:")) or " checks, " in line:
            say(f"  {line.strip()}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    say(f"  logic cases: {cpu:.1f} s CPU")
    if done.returncode != 0 or any(len(values) > 1 for values in figures.values()):
        tail = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()][-3:]
        say(f"logic cases: the bench exited with {done.returncode}, so neither figure is taken: " + " | ".join(tail))
        return None, None
    if "logic_case_failures" not in figures:
        say("logic cases: the bench printed no logic_case_failures, so it did not finish and neither figure is taken")
        return None, None
    try:
        lock_us = float(figures["lock_time_us"][0]) if "lock_time_us" in figures else None
        failures = int(figures["logic_case_failures"][0]) if "logic_case_failures" in figures else None
    except ValueError as error:
        say(f"logic cases: a figure could not be read ({error}), so neither is taken")
        return None, None
    return lock_us, failures


def measure(corner, noise=True, memory=True):
    """Every block run at the corner, and the plant built from them. Without noise the noise runs are left
    out, and pump, ring and reference are None. Without memory the realignment run is left out, realigned
    is None and the plant has no injection memory."""
    bench = Bench(corner)
    say(f"model bench at {corner.name}: block runs")

    small = bench.bias_and_filter()
    say(f"  vlo, vmid, vhi {', '.join(f'{v:.4f}' for v in small['levels'])} V; filter R {small['r_zero']:.1f} ohm, "
        f"C1 {small['c1'] * 1e12:.4f} pF, C2 {small['c2'] * 1e12:.4f} pF")
    rings = bench.bands(small["levels"])
    settled, bias_current = bench.settle_pump(small["levels"][1])
    detector = bench.detector(small["levels"][1], settled)
    say(f"  detector and pump offset {detector['offset'] * 1e12:+.2f} ps, UP {detector['late'] * 1e6:.1f} uA, "
        f"DN {detector['early'] * 1e6:.1f} uA at code {DETECTOR_TRIM}, reset {detector['reset'] * 1e12:.1f} ps, "
        f"{detector['idle'] * 1e9:+.1f} nA idle; force_up {detector['force'] * 1e6:.2f} uA over "
        f"{detector['drift'] * 1e9:+.1f} nA of drift")
    late_ps, early_ps, seconds = flag_bench.flag_thresholds(corner)
    bench.cpu += seconds
    detector |= {"flag_late": late_ps * 1e-12, "flag_early": early_ps * 1e-12}
    say(f"  window flags: late {late_ps:.1f} ps, early {early_ps:.1f} ps, each after a {flag_bench.FLAG_LARGE} ps error "
        f"({seconds:.1f} s CPU)")
    params, vc_lock = plant_params(corner, small, rings, detector, 0.0)

    # Measure the injection's memory on the whole transistor deck realigned at the lock point
    realigned = None
    if memory:
        realigned = realign.realignment(corner, types.SimpleNamespace(band=rings["band"], vc=rings["lock"]))
        bench.cpu += realigned.seconds
        params = dataclasses.replace(params, injection_memory=realigned.memory)
        say(f"  injection memory {realigned.memory:+.4f} ps/ps summed over four cycles, lags "
            f"{', '.join(f'{lag:+.3f}' for lag in realigned.kernel)}")
    params.to_json(corner.folder / "plant_blocks.json")
    say(f"  plant: band {rings['band']} locks at {vc_lock:.4f} V with {params.gain(rings['band'], vc_lock) / 1e9:.2f} GHz/V "
        f"(the curve runs' fit: {rings['lock']:.4f} V, {rings['gain'] / 1e9:.2f} GHz/V)")

    if not noise:
        say(f"  block runs without the noise runs: {bench.cpu:.1f} s CPU")
        return types.SimpleNamespace(corner=corner, bench=bench, small=small, rings=rings, detector=detector, pump=None,
                                     ring=None, reference=None, params=params, vc_lock=vc_lock, realigned=realigned)

    # scale the pump's noise to the current that the detector run delivered, as a mirror's noise goes with its current
    pump = bench.pump_noise(small["levels"][1], settled, bias_current)
    ratio = detector["late"] / pump["up"]
    if abs(ratio - 1) > 0.25:
        say(f"  note: the up source gives {pump['up'] * 1e6:.1f} uA at its operating point against "
            f"{detector['late'] * 1e6:.1f} uA in the detector run, so its noise is scaled by {ratio:.2f}")
    pump["density"] = pump["density"] * ratio

    # kick each node with a small share of the charge it swings, I / (8 f) from the supply current
    (low, drawn_low), (high, drawn_high) = sorted(rings["supply"].items())
    drawn = drawn_low + (drawn_high - drawn_low) * (vc_lock - low) / (high - low)
    kick = KICK_SHARE * drawn / (8 * MODES[1] * F_REF)
    if kick <= 0:
        raise MeasureError(f"the ring draws {drawn * 1e6:.1f} uA, so no kick can be sized")
    say(f"  kick {kick * 1e15:.3f} fC from {drawn * 1e6:.1f} uA of supply current")
    ring = bench.ring_noise(rings["band"], vc_lock, 1 / (MODES[1] * F_REF), kick)
    reference = bench.reference()
    say(f"  block runs: {bench.cpu:.1f} s CPU")
    return types.SimpleNamespace(corner=corner, bench=bench, small=small, rings=rings, detector=detector, pump=pump,
                                 ring=ring, reference=reference, params=params, vc_lock=vc_lock, realigned=realigned)


def figures(measured, coldstart=COLDSTART):
    """The model's figures from the measured plant, in the order the bench prints them."""
    corner, bench, params, rings = measured.corner, measured.bench, measured.params, measured.rings
    pump, ring, reference = measured.pump, measured.ring, measured.reference

    # calibrate in both modes, at either end of the count error, N = 16 in the loop bench's band
    say("model: jitter transfer after calibration")
    own, _ = calibrated(params, 1, 0.0)
    say(f"  the start-up sequence's own search takes band {own.band} (trim {own.trim}), the loop bench's search band "
        f"{rings['band']}")
    freqs = loop.frequency_grid(F_REF)
    cases, done = [], {}
    for mode in (1, 0):
        for count_error in (0.0, 0.02, -0.02):
            band = rings["band"] if mode == 1 else None
            for bandwidth, peak, passband, outcome in transfer_case(params, mode, count_error, freqs, band, done):
                cases.append((mode, count_error, bandwidth, peak, passband, outcome))
                say(f"  N = {MODES[mode]}, count error {count_error:+.0%}: band {outcome.band}, trim {outcome.trim}, "
                    f"{bandwidth / 1e6:.2f} MHz, peaking {peak:.3f} dB, last-edge peaking {passband:.2f} dB")
    worst_bandwidth = loop.worst_bandwidth([case[2] for case in cases])
    worst_peak = max(case[3] for case in cases)

    # force the lock point to each end of the band's range
    forced = {}
    for name, vc in (("vlo", params.vlo), ("vhi", params.vhi)):
        moved = shifted(params, rings["band"], vc)
        results = transfer_case(moved, 1, 0.0, freqs, band=rings["band"])
        forced[name] = loop.worst_bandwidth([result[0] for result in results])
        say(f"  lock point forced to {name}: {forced[name] / 1e6:.2f} MHz")

    # jitter at 4.0 GHz
    say("model: jitter estimate")
    outcome, vc = calibrated(params, 1, 0.0, rings["band"])
    sources = jitter_sources(params, pump, ring, reference, outcome.trim, corner.temp + 273.15)
    say(f"  ring period jitter {sources.period_jitter_s * 1e15:.1f} fs rms white, flicker {sources.flicker_s2:.3g} s^2, "
        f"reference {sources.reference_s * 1e15:.1f} fs, pump {sources.pump_charge_c * 1e18:.2f} aC a cycle, "
        f"filter {sources.filter_vc_v * 1e6:.2f} uV")
    numbers = noise.LoopNumbers(f_ref=F_REF, n=16, icp=outcome.trim * (params.icp_lsb_up + params.icp_lsb_dn) / 2,
                                kvco=params.gain(outcome.band, lock_point(params, outcome.band, MODES[1])),
                                c_total=params.c1 + params.c2, kick=loop.kick_share(params.r_zero, params.c1, params.c2, F_REF),
                                memory=params.injection_memory)
    poles = loop.tracking_poles(loop.per_cycle_gain(numbers.icp, numbers.kvco, 16, numbers.c_total, F_REF), numbers.kick,
                                numbers.memory)
    jitter = None
    if np.max(np.abs(poles)) < 1:
        jitter = noise.jitter_by_source(numbers, sources)
        say("  the jitter is an estimate from .noise and impulse sensitivity, since the devices are silent in a transient")
        plot_phase_noise(jitter, 16 * F_REF, corner.folder / "phase_noise.png")
    else:
        say(f"  the calibrated loop is unstable (poles {', '.join(f'{pole:.3f}' for pole in poles)}), so its jitter is "
            f"unbounded and jitter_rms_ps is not printed")

    # give the plant the ring's white jitter over one reference cycle of 16 periods
    params = dataclasses.replace(params, jitter_rms_s=sources.period_jitter_s * 4)

    # Record a plant that does not lock or settle as a result: its figures are left out, so their rows
    # fail as unmeasured, and the figures before them still count.
    spur = relock_us = None
    try:
        # reference spur from the settled pattern
        if vc is None:
            raise PlantError(f"N = 16 did not lock after calibration (band {outcome.band}, trim {outcome.trim})")
        state, settled = loop.settled_state(params, outcome.band, outcome.trim, 1, vc)
        quiet = dataclasses.replace(params, jitter_rms_s=0.0)
        plant = Plant(quiet, seed=1)
        plant.start_in_lock(outcome.band, state["vc"], state["v_int"], 1, settled)
        edges = plant.reference_cycle(loop.controls(outcome.band, outcome.trim, 1))["edges"]
        if len(edges) != 16:
            raise PlantError(f"{len(edges)} edges in a settled cycle")
        pattern = np.array(edges) - np.arange(16) * T_REF / 16
        spur = noise.spur_dbc(pattern - pattern.mean(), 16 * F_REF)

        # mode change from 12 to 16, and a 1 % reference step in lock
        say("model: mode change and reference step")
        plant = Plant(params, seed=11, ring_phase=0.61)
        first = sequence.StartUp(plant, 0).start()
        if first.locked_at < 0:
            raise PlantError("N = 12 did not lock before the mode change")
        written = first.locked_at
        change = sequence.StartUp(plant, 1)
        change.cycle = written
        relock = change.start(bias=False, track_cycles=sequence.TIMEOUT_CYCLES)
        relock_us = (relock.locked_at - written) * T_REF * 1e6 if relock.locked_at >= 0 else float("nan")
        say(f"  12 to 16: band {relock.band}, trim {relock.trim}, relocked {relock_us:.3f} us after the write, "
            f"{relock.restarts} restarts")
    except PlantError as error:
        say(f"model: {error}, so the spur, relock and reference step figures are not printed")
    steps = {}
    for sign in (1, -1) if relock_us is not None else ():
        plant = Plant(params, seed=13, ring_phase=0.2)
        locked = sequence.StartUp(plant, 1).start()
        period = T_REF / (1 + sign * REFERENCE_STEP)
        worst, _ = sequence.hold(plant, locked.band, locked.trim, 1, HOLD_CYCLES, period)
        steps[sign] = worst
        say(f"  reference {sign * REFERENCE_STEP:+.0%}: longest run of flagged cycles {worst}, lock "
            f"{'holds' if worst < sequence.LOSS_CYCLES else 'lost'}")

    # every case of the logic around this plant, the cold start among them
    lock_us, case_failures = logic_cases(params, corner.folder, Path(coldstart))
    params.to_json(corner.folder / "plant.json")

    say(f"model bench: {bench.cpu:.1f} s CPU in ngspice, {time.process_time():.1f} s in Python")
    main_case = next(case for case in cases if case[0] == 1 and case[1] == 0.0)
    found = {"band": main_case[5].band, "trim": main_case[5].trim, "injection_memory": f"{params.injection_memory:.4f}",
             "jtf_bandwidth_mhz": f"{worst_bandwidth / 1e6:.3f}", "jtf_peaking_db": f"{worst_peak:.3f}",
             "jtf_bandwidth_vlo_mhz": f"{forced['vlo'] / 1e6:.3f}", "jtf_bandwidth_vhi_mhz": f"{forced['vhi'] / 1e6:.3f}",
             "last_edge_peaking_db": f"{max(case[4] for case in cases):.3f}"}
    if jitter is not None:
        found["jitter_rms_ps"] = f"{jitter['total'][0] * 1e12:.3f}"
        for group in ("ring", "reference", "pump_filter_bias"):
            found[f"jitter_{group}_ps"] = f"{jitter[group][0] * 1e12:.3f}"
    if lock_us is not None:
        found["lock_time_us"] = f"{lock_us:.3f}"
    if case_failures is not None:
        found["logic_case_failures"] = case_failures
    if spur is not None:
        found["spur_dbc"] = f"{spur:.2f}"
    if relock_us is not None:
        found["relock_us"] = f"{relock_us:.3f}"
    if steps:
        found["reference_step_flagged_cycles"] = max(steps.values())
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coldstart", default=str(COLDSTART), help="script that runs the logic's cases around a plant")
    args = parser.parse_args()
    corner = corner_from_environment()
    measured = measure(corner)
    for name, value in figures(measured, args.coldstart).items():
        print(f"{name} = {value}")

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, PlantError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
