# Recorded runs

These runs cover cases of the design review (`doc/design_review.rst`) that are not rows of the
sign-off. Each was run once on the schematic at tt (0.70 V, 25 °C) and its result is copied here. You
can repeat each with the make target named in its heading.

## DR1: detector with injection off (`make dr1`)

The ring, taps, output buffers with flop loads, counter, detector, pump, filter and bias run on
transistors with `inj_en` low and `pd_en` high. The ring's `vc` is held where the ring runs 3 % fast
or 3 % slow (band 7 at 0.3310 V and 0.2861 V), and the pump drives the filter on a spare node. Edges
are counted over six reference cycles after two cycles of settling.

| Ring | Ring edges | DN pulses | Expected (edges / 16) | DN spacing | `sel` pulses |
|---|---|---|---|---|---|
| 3 % fast | 99 | 6 | 6.19 | 3880.5 to 3881.6 ps (16 periods) | 0 |
| 3 % slow | 93 | 5 | 5.81 | 4130.6 to 4132.7 ps (16 periods) | 0 |

DN fires once per 16 ring edges in both cases and `sel` stays low, so `en` is independent of
`inj_en`. The run used commit d7f100e's circuits.

## DR5: detector enable held low (`make dr5`)

`tests/faults/en_low.patch` ties the detector's `en` input to `vss` in a copy of the project, and the
loop bench runs on that copy. DN never fires, UP fires every cycle, `vc` rises to the 0.70 V rail
within about 30 reference cycles and the ring's Nth edge stays 347 ps ahead of the reference. The
bench reports DR5_FIGURE, so `lock_typical` (at most 1 ps) fails on it. This run used the circuits
of commit 1104dd3 with the first counter (184 transistors); the patch touches only the top level.

## Detector recovery from UP left on

The `detector` bench is a row of the project's own configuration (`detector_stuck_up`). The first
reference edge sets UP with no Nth edge in its cycle, and every later Nth edge comes 30 ps before
the reference. With the detector of `circuits/pfd.sp` the net UP time is -31.7 ps in every later
cycle at tt (UP 41.0 ps, DN 72.7 ps). With the detector's level clear removed from a copy of its
netlist (the device `Nnc` of `pfd_flop`), the first of those cycles gives +1908.6 ps of net UP, so
the row fails without the clear.

## DR2: `sel` against both multiplexer inputs (`make dr2`)

DR2_TEXT
