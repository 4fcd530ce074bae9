#!/usr/bin/env python3
"""Detector started with UP left on"""

import sys

from runner import MeasureError, corner_from_environment, preamble, say, simulate
from measure.edges import pulse_time

T_REF = 4e-9
T_OUT = 250e-12
FIRST_REF = 0.2e-9
EARLY = 30e-12
CYCLES = 4
EDGE = 15e-12


def pwl(edges, vdd):
    """Rising and falling edges of a clock, as (time, rising) pairs."""
    points = [(0.0, 0.0)]
    for time, rising in sorted(edges):
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def deck(corner, tstop):
    """The Nth ring edge comes 30 ps before every reference edge but the first, which leaves UP on."""
    vdd = corner.vdd
    refs = [FIRST_REF + k * T_REF for k in range(CYCLES)]
    ref_edges = [(r, True) for r in refs] + [(r + T_REF / 2, False) for r in refs]
    ring = [FIRST_REF - EARLY + k * T_OUT for k in range(1, round(CYCLES * T_REF / T_OUT))]
    ring_edges = [(r, True) for r in ring] + [(r + T_OUT / 2, False) for r in ring]
    nth = refs[1:]
    window = [(r - EARLY - 150e-12, True) for r in nth] + [(r - EARLY + 80e-12, False) for r in nth]

    # drive every input through an inverter, as a gate would
    lines = [preamble(corner, "* detector with UP left on"), "vdd vdd 0 {vdd}"]
    for name, edges in (("ref_pd", ref_edges), ("u7", ring_edges), ("en", window)):
        inverted = [(time, not rising) for time, rising in edges]
        lines += [
            f"v{name}_src {name}_src 0 PWL(0 {vdd:g} {pwl(inverted, vdd).split(' ', 2)[2]})",
            f"Nn_{name} {name} {name}_src 0 0 nmos_rvt l=20n nfin=2",
            f"Np_{name} {name} {name}_src vdd vdd pmos_rvt l=20n nfin=2",
        ]
    lines += [
        "vpd_en pd_en 0 {vdd}",
        "xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd 0 pfd",
        "xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd 0 cp",
        "vvc vc 0 0.33",
        "vbias vdd ibias_src 0",
        "ibias ibias_src ibias 20u",
        "vforce force_up 0 0",
    ]
    lines += [f"vtr{bit} tr{bit} 0 {'{vdd}' if bit == 6 else 0}" for bit in range(7)] + ["vtrr trr 0 0"]
    lines += [
        "clk_early lk_early 0 1f",
        "clk_late lk_late 0 1f",
        ".options method=trap reltol=1e-5 klu",
        f".tran 0.5p {tstop * 1e9:.4f}n 0 0.5p uic",
        ".save v(up) v(dn) v(ref_pd) v(u7)",
        ".end",
    ]
    return "\n".join(lines) + "\n", refs


def main():
    corner = corner_from_environment()
    tstop = FIRST_REF + (CYCLES - 0.5) * T_REF
    text, refs = deck(corner, tstop)
    result = simulate(corner, "detector", text, tstop)
    t, waves = result.waves["time"], result.waves

    # net UP time around each reference edge after the first
    nets = []
    for r in refs[1:]:
        up = pulse_time(t, waves["v(up)"], corner.vdd, r - T_REF / 2 + 0.1e-9, min(r + T_REF / 2 - 0.1e-9, t[-1]))
        dn = pulse_time(t, waves["v(dn)"], corner.vdd, r - T_REF / 2 + 0.1e-9, min(r + T_REF / 2 - 0.1e-9, t[-1]))
        nets.append((up - dn) * 1e12)
        say(f"detector: reference at {r * 1e9:.2f} ns, UP {up * 1e12:.1f} ps, DN {dn * 1e12:.1f} ps")
    print(f"net_up_ps = {max(nets):.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"detector failed: {error}", file=sys.stderr)
        sys.exit(1)
