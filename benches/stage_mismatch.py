#!/usr/bin/env python3
"""One-stage mismatch bench"""

import argparse
import re
import sys

import numpy as np

from runner import ROOT, Corner, MeasureError, kit_root, say, simulate
from ringcurve import ladder
from measure.bands import nearest_band
from measure.edges import crossings
from measure.mismatch import devices_in, draw_offsets, sample_sigma, with_offsets

CORNERS = {
    "tt": ("tt", 0.70, 25, 1.0),
    "ss": ("ss", 0.665, 125, 1.2),
    "ff": ("ff", 0.735, -40, 0.8),
}
SEEDS = range(1, 21)
TARGET = 3.0e9
STAGE = ("Xr1", "Xr5", "Xb1", "Xb5")
RUN_NS = 3.0
SETTLE_NS = 1.5
CHECK_OFFSET = 0.02


def write_corner(name, folder):
    """Header and start-up file for one corner, as signoff writes them."""
    process, vdd, temp, scale = CORNERS[name]
    kit = kit_root() / "models"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f".include {kit}/ngspice/7nm_{process.upper()}.pm", ".option seed=1 method=trap", f".temp {temp}",
        f".param vdd={vdd}", f".param rscale={scale}", f".param cscale={scale}", ""]))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}/osdi/bsimcmg.osdi\n")
    return Corner(name, vdd, temp, header, folder / "cells.spice", folder)


def check_offset(corner):
    """Confirm that delvtrand lowers the threshold magnitude by its own value on both device types."""
    lines = ["* delvtrand check", f'.include "{corner.header}"', "vdd vdd 0 {vdd}", "vg g 0 PWL(0 0.15 10n 0.55)"]
    for index, offset in enumerate((0.0, CHECK_OFFSET)):
        lines += [f"Nn{index} dn{index} g 0 0 nmos_lvt l=20n nfin=4 delvtrand={offset}",
                  f"vdn{index} dn{index} 0 0.35",
                  f"Np{index} dp{index} gp vdd vdd pmos_lvt l=20n nfin=4 delvtrand={offset}",
                  f"vdp{index} dp{index} 0 {{vdd-0.35}}"]
    # Ramp the gates slowly, so that a transient serves as a sweep
    lines += ["egp gp 0 vol='vdd-v(g)'", ".options method=trap reltol=1e-5", ".tran 10p 10n 0 10p", ".end"]
    result = simulate(corner, "delvtrand_check", "\n".join(lines) + "\n", 10e-9)
    gate = result.waves["v(g)"]
    for kind in ("n", "p"):
        plain, shifted = (np.abs(result.waves[f"i(vd{kind}{index})"]) for index in (0, 1))
        level = 2e-6
        shift = np.interp(level, shifted, gate) - np.interp(level, plain, gate)
        say(f"stage_mismatch: delvtrand={CHECK_OFFSET} moves the {kind}mos gate voltage at 2 uA by {shift * 1e3:+.2f} mV")
        if abs(shift + CHECK_OFFSET) > 0.1 * CHECK_OFFSET:
            raise MeasureError(f"delvtrand={CHECK_OFFSET} moved the {kind}mos threshold by {shift * 1e3:.2f} mV")


def stage_netlist(ring_text, offsets_by_instance):
    """The ring with each named stage instance pointing to its own copy of its subcircuit, offsets set."""
    bodies = {match[1]: match[0] for match in re.finditer(r"(?msi)^\.subckt (\S+).*?^\.ends\b[^\n]*", ring_text)}
    copies = []
    for instance, offsets in offsets_by_instance.items():
        line = re.search(rf"(?mi)^{instance}\s.*$", ring_text)
        if not line:
            raise MeasureError(f"no instance {instance} in the ring")
        subckt = line[0].split()[-1]
        copy = f"{subckt}_{instance.lower()}"
        body = bodies[subckt].replace(f".subckt {subckt} ", f".subckt {copy} ", 1)
        body = re.sub(rf"(?mi)^\.ends\s+{subckt}\b", f".ends {copy}", body)
        copies.append(with_offsets(body, offsets))
        ring_text = ring_text.replace(line[0], line[0][:line[0].rindex(subckt)] + copy)
    return ring_text + "\n" + "\n".join(copies)


def deck(corner, netlist, band, vc):
    """Ring with taps and tap loads, multiplexer held on the loop input."""
    bits = [(band >> bit) & 1 for bit in range(4)]
    lines = [f"* one-stage mismatch, band {band}, vc {vc:.4f} V", f'.include "{corner.header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "circuits/taps.sp"}"', f'.include "{ROOT / "circuits/mdll.sp"}"',
             ".param cwire=0.15f wscale=1",
             "vdd vdd 0 {vdd}", f"vvc vc 0 {vc:.6f}", "vsel sel 0 0", "vselb selb 0 {vdd}", "vref ref 0 0", "vrefb refb 0 {vdd}"]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(bits)]
    nodes = " ".join(f"p{k}" for k in range(8))
    lines += [f"xring vc b0 b1 b2 b3 sel selb ref refb {nodes} vdd 0 ring",
              f"xtaps {nodes} {' '.join(f't{k}' for k in range(8))} {' '.join(f'u{k}' for k in range(8))} vdd 0 taps"]
    lines += [f"xload{k} u{k} vdd 0 mdll_tapload" for k in range(8)]
    lines += [f"cload{k} t{k} 0 0.5f" for k in range(8)]
    lines += [".ic " + " ".join(f"v(p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)),
              ".ic v(xring.vbp)={vdd-0.36} v(xring.vbn)=0.36",
              ".options method=trap reltol=1e-5 klu", f".tran 1p {RUN_NS}n 0 1p uic",
              ".save v(p0) v(p1) v(p4) v(p5)", ".end"]
    return "\n".join(lines) + "\n"


def stage_delays(waves, vdd):
    """Mean delay from p0 to p1 and from p4 to p5 over the settled cycles, rising and falling edges apart."""
    t = waves["time"]
    delays = {}
    for start, end in (("p0", "p1"), ("p4", "p5")):
        for rising in (True, False):
            first = crossings(t, waves[f"v({start})"], vdd / 2, rising)
            second = crossings(t, waves[f"v({end})"], vdd / 2, rising)
            first = first[first > SETTLE_NS * 1e-9]
            gaps = [second[second > edge][0] - edge for edge in first[:-1] if np.any(second > edge)]
            if len(gaps) < 3:
                raise MeasureError(f"{start} to {end}: {len(gaps)} settled edges, 3 needed")
            delays[f"{start}{'r' if rising else 'f'}"] = float(np.mean(gaps))
    return delays


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--folder", default="build/stage_mismatch")
    options = parser.parse_args()

    corner = write_corner(options.corner, (ROOT / options.folder / options.corner).resolve())
    ring_text = (ROOT / "circuits/ring.sp").read_text()
    check_offset(corner)

    # Find the band nearest 3.0 GHz at vmid, then the vc that puts the nominal ring on it
    nominal = corner.folder / "ring_nominal.sp"
    nominal.write_text(ring_text)
    vlo, vmid, vhi = ladder(corner)

    def run(name, netlist, band, vc):
        result = simulate(corner, name, deck(corner, netlist, band, vc), RUN_NS * 1e-9)
        edges = crossings(result.waves["time"], result.waves["v(p0)"], corner.vdd / 2)
        edges = edges[edges > SETTLE_NS * 1e-9]
        if len(edges) < 3:
            raise MeasureError(f"{name}: {len(edges)} settled edges")
        return result, (len(edges) - 1) / (edges[-1] - edges[0])

    tried, low, high = {}, 0, 15
    while low <= high:
        band = (low + high) // 2
        tried[band] = run(f"search_b{band}", nominal, band, vmid)[1]
        say(f"stage_mismatch: band {band} at {vmid:.3f} V: {tried[band] / 1e9:.4f} GHz")
        low, high = (band + 1, high) if tried[band] > TARGET else (low, band - 1)
    band = nearest_band(tried, TARGET)
    vc, hertz = vmid, tried[band]
    for attempt in range(3):
        step = 0.01 if hertz < TARGET else -0.01
        other = run(f"solve_{attempt}", nominal, band, vc + step)[1]
        vc = vc + step * (TARGET - hertz) / (other - hertz)
        result, hertz = run(f"nominal_{attempt}", nominal, band, vc)
        if abs(hertz / TARGET - 1) < 0.003:
            break
    say(f"stage_mismatch: band {band}, vc {vc:.4f} V, {hertz / 1e9:.4f} GHz")
    base = stage_delays(result.waves, corner.vdd)

    # Offsets on every device of stage 1: both rails and both bands
    bodies = {match[1]: match[0] for match in re.finditer(r"(?msi)^\.subckt (\S+).*?^\.ends", ring_text)}
    devices = {}
    for instance in STAGE:
        subckt = re.search(rf"(?mi)^{instance}\s.*$", ring_text)[0].split()[-1]
        devices[instance] = devices_in(bodies[subckt])
    changes = {key: [] for key in base}
    for seed in SEEDS:
        flat = [(f"{instance}.{name}", nfin) for instance in STAGE for name, nfin in devices[instance]]
        drawn = draw_offsets(flat, seed)
        per_instance = {instance: {name: drawn[f"{instance}.{name}"] for name, _ in devices[instance]} for instance in STAGE}
        netlist = corner.folder / f"ring_seed{seed}.sp"
        netlist.write_text(stage_netlist(ring_text, per_instance))
        result, sample_hz = run(f"seed{seed}", netlist, band, vc)
        delays = stage_delays(result.waves, corner.vdd)
        for key in base:
            changes[key].append(delays[key] - base[key])
        say(f"  seed {seed:2d}: " + " ".join(f"{key} {(delays[key] - base[key]) * 1e12:+.3f} ps" for key in base)
            + f", {sample_hz / 1e9:.4f} GHz, {result.seconds:.1f} s CPU")

    sigmas = {key: sample_sigma(values) * 1e12 for key, values in changes.items()}
    say("stage_mismatch: stage-delay sigma " + ", ".join(f"{key} {value:.3f} ps" for key, value in sigmas.items()))
    print(f"stage_sigma_ps = {max(sigmas.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"stage_mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
