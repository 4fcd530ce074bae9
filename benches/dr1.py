#!/usr/bin/env python3
"""Detector with injection off, ring 3 % fast and slow"""

import sys

import numpy as np

from runner import MeasureError, corner_from_environment, flop_loads, preamble, say, simulate, trim_sources
from ringcurve import PHASES, band_bits, lock_point
from measure.edges import crossings

N = 16
F_REF = 250e6
T_REF = 1 / F_REF
CYCLES = 8
SETTLE_CYCLES = 2
OFFSETS = (0.03, -0.03)
TRIM = 68


def deck(corner, band, vc, tstop):
    """Ring on a fixed vc, counter with inj_en low, detector and pump into the filter on a spare node."""
    lines = [preamble(corner, "* detector with injection off")]
    nodes = " ".join(f"p{k}" for k in range(8))
    taps = " ".join(f"t{k}" for k in range(8))
    internal = " ".join(f"u{k}" for k in range(8))
    lines += [
        "vdd vdd 0 {vdd}",
        "vddl vddl 0 {vdd}",
        f"vvc vc 0 {vc:.6f}",
        f"vrefsrc ref_src 0 PULSE(0 {corner.vdd:g} 0.5n 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
        "xrefdrv ref_src vddl 0 ref_drv BUFx2_ASAP7_75t_R",
        "rsource ref_drv ref_in 200",
        "csource ref_in 0 1f",
        "xrefbuf ref_in ref refb ref_pd ref_clk vdd 0 refbuf",
        "cload_ref_clk ref_clk 0 1f",
        "vmode mode 0 {vdd}",
        "vinj_en inj_en 0 0",
        "vpd_en pd_en 0 {vdd}",
        "vforce_up force_up 0 0",
        "vbias_en bias_en 0 {vdd}",
        "vpreset_en preset_en 0 0",
        "vps0 ps0 0 0",
        "vps1 ps1 0 0",
    ]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if level else 0}" for bit, level in enumerate(band_bits(band))]
    lines += trim_sources(TRIM)
    lines += [
        f"xring vc b0 b1 b2 b3 sel selb ref refb {nodes} vdd 0 ring",
        f"xtaps {nodes} {taps} {internal} vdd 0 taps",
        f"xoutbuf {taps} {' '.join(PHASES)} vdd 0 outbuf",
        "xcounter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd 0 counter",
        "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
        "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vpump vdd 0 cp",
        "xfilter vpump preset_en ps0 ps1 vlo vmid vhi vdd 0 filter",
        "xbias bias_en ibias vlo vmid vhi vdd 0 bias",
    ]
    lines += [f"xload{k} u{k} vdd 0 mdll_tapload" for k in (1, 2, 4, 5, 6)]
    lines += flop_loads(PHASES)
    lines += [f"cload_{name} {name} 0 1f" for name in ("wrap", "g0", "g1", "g2", "g3", "lk_early", "lk_late")]
    lines += [
        ".ic " + " ".join(f"v(p{k})={'0' if k < 4 else '{vdd}'}" for k in range(8)),
        ".ic v(vpump)=0.33 v(xfilter.fz)=0.33",
        ".options method=trap reltol=1e-5 klu",
        f".tran 1p {tstop * 1e9:.4f}n 0 1p uic",
        ".save v(u0) v(up) v(dn) v(en) v(sel) v(vpump)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    corner = corner_from_environment()
    target = N * F_REF
    band, vc_lock, gain, solve = lock_point(corner, target)
    tstop = 0.5e-9 + CYCLES * T_REF

    failed = False
    for offset in OFFSETS:
        vc = solve(target * (1 + offset))
        say(f"dr1: ring {offset:+.0%} at {vc:.4f} V, band {band}")
        result = simulate(corner, f"dr1_{'fast' if offset > 0 else 'slow'}", deck(corner, band, vc, tstop), tstop)
        t, waves = result.waves["time"], result.waves
        start = 0.5e-9 + SETTLE_CYCLES * T_REF
        late = t >= start
        clock = crossings(t[late], waves["v(u0)"][late], corner.vdd / 2)
        downs = crossings(t[late], waves["v(dn)"][late], corner.vdd / 2)
        ups = crossings(t[late], waves["v(up)"][late], corner.vdd / 2)
        sels = crossings(t[late], waves["v(sel)"][late], corner.vdd / 2)
        expected = len(clock) / N
        gaps = np.diff(downs) if len(downs) > 1 else np.array([])
        say(f"dr1: {len(clock)} ring edges, {len(downs)} DN pulses ({expected:.2f} expected), {len(ups)} UP pulses, "
            f"{len(sels)} sel pulses, DN spacing {np.round(gaps * 1e12, 1).tolist()} ps")
        name = "fast" if offset > 0 else "slow"
        print(f"dr1_{name}_edges = {len(clock)}")
        print(f"dr1_{name}_dn_pulses = {len(downs)}")
        print(f"dr1_{name}_sel_pulses = {len(sels)}")
        if abs(len(downs) - expected) > 1 or len(sels) or len(gaps) and np.any(np.abs(gaps - N / (target * (1 + offset))) > 60e-12):
            failed = True
    if failed:
        say("dr1: FAIL, DN does not fire once per N ring edges with injection off")
        return 1
    say("dr1: pass, one DN pulse per N ring edges in both cases")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"dr1 failed: {error}", file=sys.stderr)
        sys.exit(1)
