# Recorded runs

These runs cover cases of the design review (`doc/design_review.rst`) that are not rows of the
sign-off. Each was run once on the schematic at tt (0.70 V, 25 °C) and its result is copied here. You
can repeat each with the make target named in its heading.

## Closure on behavioural stand-ins

The loop was first closed with behavioural stand-ins for the counter, detector, pump and bias,
around the transistor ring, taps, output buffers, reference buffer and filter. The blocks were then swapped for transistors one at a time. These were shortened runs of the
loop bench (18 reference cycles, step at cycle 12, detector enabled at cycle 4) at tt, made to see
that each swap still pulls in. The detector error after the loop closed fell as follows.

| Stand-ins | Error at cycles 6, 8, 10, 12 | Run length |
|---|---|---|
| counter, detector, pump, bias | 40.8, 24.0, 14.7, 8.9 ps, and 4.2 ps at cycle 17 | stopped after cycle 17 |
| counter, detector, bias | 40.0, 22.8, 13.8 ps | stopped after cycle 10 |
| counter, detector | 40.0, 23.4, 14.3 ps | stopped after cycle 10 |
| counter | 38.5, 23.7, 16.2, 11.6 ps, and 8.9 ps at cycle 17 | stopped after cycle 17 |
| none | see the loop bench at tt below | 45 cycles |

The first all-transistor runs, with the detector enabled from power-up, pumped `vc` 38 mV above its
preset before the loop settled (`doc/failures.md`). These runs used the first counter.

The script that ran them wrote its own corner header and kit set-up in place of `signoff sim`, so it
was removed with those four stand-ins, and these runs can't be repeated on the present tree.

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
bench reports `lock_residual_ps = 346.7`, so `lock_typical` (at most 1 ps) fails on it. A cycle
without DN gives at least the 20 ps error limit, and here the largest error of the last ten cycles is
the larger figure. This run used the first counter
(184 transistors) and the first lock-point fit, before both were revised; the patch touches only the
top level.

## Detector recovery from UP left on

The `detector` bench is a row of the project's own configuration (`detector_stuck_up`). The first
reference edge sets UP with no Nth edge in its cycle, and every later Nth edge comes 30 ps before
the reference. With the detector of `circuits/pfd.sp` the net UP time is -31.7 ps in every later
cycle at tt (UP 41.0 ps, DN 72.7 ps). With the detector's level clear removed from a copy of its
netlist (the device `Nnc` of `pfd_flop`), the first of those cycles gives +1908.6 ps of net UP, so
the row fails without the clear.

## DR2: `sel` against both multiplexer inputs (`make dr2`)

`benches/dr2.py` times `sel` against the p4 rail's two multiplexer inputs, `ref` and the loop input
`fb` (node `p7`), in ten locked cycles that start one cycle before a reference step. It reports the
worst of four margins: `sel` rises after `fb` has fallen and before either input rises, and falls
after both have risen and before `fb` falls again. Every margin must be positive.

| Margin | +20 ps step | -20 ps step |
|---|---|---|
| `sel` rise after `fb` falls | 47.0 ps | 47.0 ps |
| `sel` rise before `fb` and `ref` rise | 79.6 ps | 59.4 ps |
| `sel` fall after `fb` and `ref` rise | 85.3 ps | 65.6 ps |
| `sel` fall before `fb` falls | 30.2 ps | 30.1 ps |

The +20 ps case is cycles 19 to 28 of the tt loop bench in the clean-clone CI run of commit 7bdd31a.
The -20 ps case is a 25-cycle loop run with the step at cycle 12 (commit 8c800de), judged over
cycles 11 to 20.

`make dr2` now runs `benches/dr2.py`, which places the reference on held runs of the locked ring in
both modes and prints the four margins of each. At tt on commit faca54a it gave the margins below
(band 3 for N = 16 and band 5 for N = 12), a worst margin of 40.6 ps, in 6.9 CPU-minutes.

| Margin | N = 16 | N = 12 |
|---|---|---|
| `sel` rise after `fb` falls | 46.9 ps | 48.3 ps |
| `sel` rise before `fb` and `ref` rise | 53.1 ps | 99.4 ps |
| `sel` fall after `fb` and `ref` rise | 51.4 ps | 62.7 ps |
| `sel` fall before `fb` falls | 40.6 ps | 71.7 ps |

Only tt was run with the review's target. The review also asks for ss and ff, and the section on
the redrawn blocks below gives the worst margin at all three corners from an earlier copy.

## Logic testbench (`python3 benches/logic.py`)

The logic runs in Icarus with cocotb around the plant model (`model/plant.py`) at its typical
parameters. On the landed tree it gives `failures = 0` and `cases = 10` in 80 CPU-seconds. Cold
start locked in every one of 50 ring phases in each mode, with the worst lock at 1.548 µs. The
12 to 16 relock took 1.45 to 1.50 µs. With `tests/faults/gray_bits_swapped.patch` applied to a copy,
the bench gave `failures = 279`. These are model figures.

## Zero resistor faults on the model bench

The zero resistor at a tenth of its value (`tests/faults/zero_resistor_tenth.patch`) was run on the
model bench at tt, ss and ff with the redrawn ring, the steered pump and a 600 ohm zero resistor, before they were landed. It gave
`jtf_peaking_db` of 0.038, 0 and 0 dB, so the fault is not caught, and `jtf_bandwidth_mhz` of 7.18,
7.65 and 7.50 MHz. The resistor at ten times its value
(`tests/faults/zero_resistor_tenfold.patch`) on the same circuits at tt gave 1.852 dB of peaking and
5.68 MHz, so `jtf_peaking` and `jtf_bandwidth` both fail. The CI run checks it on the landed circuits.

## Model bench on the redrawn ring and steered pump

The model bench ran on a copy of the working tree at tt, ss and ff, before these circuits were landed.

| Figure | tt | ss | ff |
|---|---|---|---|
| `jtf_bandwidth_mhz` | 6.949 | 7.297 | 7.336 |
| `jtf_peaking_db` | 0.038 | 0.000 | 0.000 |
| bandwidth with lock at `vlo` / `vhi` (MHz) | 8.85 / 8.81 | 7.81 / 7.15 | 7.34 / 7.32 |
| `jitter_rms_ps` (estimate) | 0.990 | 1.127 | 0.920 |
| `lock_time_us` | 1.520 | 1.544 | 1.520 |
| `spur_dbc` | -86.2 | -87.8 | -51.2 |

The calibrated trim was 3 to 5, so one code step is 20 to 33 % of the loop gain, which is listed as
`pump-trim-step`.

## Offset bench on the steered pump

`benches/offset.py` finds the detector and pump offset at zero net charge from three imposed input
offsets, and adds the `ref` to `ref_pd` against `p7` to `u7` path and the multiplexer's path
difference. With the steered pump and the first ring it gave an offset at the ring of -0.53 ps (tt),
-2.14 ps (ss) and -1.88 ps (ff), of which the pump's part was within -0.1 to -1.0 ps. With the first
pump the pump's part alone was +4.5 ps at tt. The bench needs the steered pump's dump node and is not
in the configuration until that pump lands.

## Loop bench runs A and B

The `loop` bench ran on copies of the tree of commit c3dfb52, at tt (run A) and at ss and ff (run B),
before that commit's CI run had finished. The settling run has a behavioural ring and counter fitted at
the corner and transistors for the rest, and the transistor run is the whole deck started in lock.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock point | 7, 0.305 V | 0, 0.312 V | 15, 0.279 V |
| `lock_residual_ps` (settling run) | 0.133 | 0.220 | 0.004 |
| `settled_error_ps` (settling run) | 5.75 | 9.49 | 3.10 |
| `hold_bad_cycles` (transistor run) | see below | 2 | 0 |
| `power_mw` (transistor run) | see below | 0.264 | 0.308 |
| `static_offset_ps` (transistor run) | see below | -3.27 | +2.31 |
| `period_spread_ps` (transistor run) | see below | 1.51 | 0.87 |

An earlier run of the bench at tt on the same circuits, whose bench differed only in its settling
checks, gave `hold_bad_cycles` 0, 0.276 mW, -0.34 ps and 0.76 ps. At ff the settling run's first
attempt stopped on a time step too small at the reference driver, and the bench's second attempt,
with a tighter charge tolerance and a 10 ps step limit, ran through.

## Redrawn ring on the bands bench

The redrawn ring (degenerated V-to-I, 768-fin and 544-fin starving devices, 480-fin data devices,
select devices on both sides of the idle multiplexer path, 35 fF band unit) ran on the `bands` bench
with `wscale` 1 at every corner and temperature.

| Corner | °C | low GHz | high GHz | overlap % | gain ratio | band for 3.0 / 4.0 GHz |
|---|---|---|---|---|---|---|
| tt | 25 | 0.471 | 9.500 | 60.75 | 1.041 | 5 / 3 |
| tt | -40 | 0.490 | 9.323 | 59.12 | 1.061 | 4 / 2 |
| tt | 125 | 0.833 | 9.527 | 61.87 | 1.312 | 7 / 4 |
| ss | -40 | 0.833 | 8.595 | 42.41 | 1.194 | 2 / 1 |
| ss | 125 | 0.507 | 8.488 | 58.42 | 1.163 | 4 / 3 |
| ff | -40 | 0.482 | 9.947 | 71.26 | 1.025 | 7 / 4 |
| ff | 125 | 1.033 | 10.420 | 92.81 | 1.396 | 12 / 7 |

With `wscale` 2 at ss the figures moved by under 1 %. The one-stage mismatch bench (20 seeds,
3.0 GHz, tt) gave a stage-delay sigma of 0.530 ps on the falling edge of the p0 rail, against
0.5 ps, and 0.26 to 0.36 ps on the other edges. Ring, taps and output buffers took 5.8 mW at tt and
4.0 GHz. Each band run was 0.7 % high at band 0 and 0.45 V against a 1 ps run, and within 0.06 %
elsewhere.

## Offset, DR2 and sel_end benches on the redrawn blocks

Schematic, on a copy of this branch before the pump's step was changed (trim 8, 10 and 7 at 1.6 uA a
code). Band 3 at 0.336, 0.330 and 0.334 V.

| Figure | tt | ss | ff |
|---|---|---|---|
| `pump_offset_ps` | -0.395 | +0.867 | -1.025 |
| `path_offset_ps` | +0.279 | -0.569 | +0.894 |
| `offset_ps` | -0.674 | +0.441 | -0.596 |
| DR2 worst margin | 41.0 ps | 22.6 ps | 37.9 ps |
| sel_end extra / missing edges, DN pulses | 0 / 0 / 1 | 0 / 0 / 1 | 0 / 0 / 1 |
| detector `net_up_ps` | -35.62 | -35.41 | -34.54 |
| CPU of offset, dr2, sel_end | 173, 236, 116 s | 148, 254, 111 s | 178, 190, 124 s |

## Model bench with the fine-step pump

Model, with parameters from schematic block runs of this branch's redrawn ring and fine-step pump
(about 0.32 uA a code at DC).

| Figure | tt | ss | ff |
|---|---|---|---|
| `jtf_bandwidth_mhz` | 7.674 | 7.409 | 7.524 |
| `jtf_peaking_db` | 0 | 0 | 0 |
| `jitter_rms_ps` (estimate) | 0.744 | 0.771 | 0.611 |
| `lock_time_us` | 1.544 | 1.544 | 1.540 |
| `spur_dbc` | -55.23 | -55.47 | -52.42 |
| trim, N = 16 / N = 12 | 31 to 32 / 31 to 32 | 39 to 41 / 45 to 47 | 21 to 22 / 23 to 24 |

The logic bench gives failures 10 of 10 cases, all in the crossed-corner calibration case (doc/failures.md).
On a copy with the first ring and trim 39 the offset bench gave a pump part of +1.17, +2.12 and
+0.32 ps at tt, ss and ff.
## Loop bench with the pump's bias carried

The `loop` bench of this commit ran on a copy of its tree at tt, ss and ff before its CI run. Its
settling runs now start the pump and bias from a 200 ns run of the two alone, and its transistor decks
load each phase output with the flop's clock-pin capacitance and run at a 2 ps step (below).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock point | 7, 0.305 V | 0, 0.312 V | 15, 0.279 V |
| `lock_residual_ps` (settling run) | 0.111 | 0.203 | 0.074 |
| `settled_error_ps` (settling run) | 5.81 | 9.48 | 3.15 |
| `hold_bad_cycles` (transistor run) | 0 | 0 | 1 |
| `power_mw` (transistor run) | 0.277 | 0.265 | 0.307 |
| `static_offset_ps` (transistor run) | -0.32 | -2.18 | +1.65 |
| `period_spread_ps` (transistor run) | 0.85 | 1.44 | 0.84 |
| CPU of the bench | 9.8 min | 9.6 min | 13.1 min |

At ff the transistor run's first cycles still move from the carried state (3.11, 4.76 and 4.25 ps
before the step, against the settling run's 3.15 ps), so the mean of cycles 1 and 2 stands 1.4 ps
above where the deck settles, and cycle 12 counts as bad.

## Loop bench on the redrawn blocks, first attempts

The `loop` bench ran on a copy of the working tree with the redrawn ring, the redrawn counter, the
steered pump and detector drivers, and a reference buffer with 64-fin drivers that stands in for one
sized for the ring's 52 fF reference load. These runs came before the redrawn circuits were merged
into the design, and the reference buffer was sized afterwards.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock point, ring gain | 3, 0.336 V, 23.5 GHz/V | 3, 0.329 V, 18.6 GHz/V | settling run stopped |
| trim from the pump run | 12 | 18 | 6 |
| `lock_residual_ps` (settling run) | 0.042 | 0.028 | |
| `settled_error_ps` (settling run) | 4.59 | 2.27 | |
| `hold_bad_cycles` (transistor run) | 8 | 4 | |
| `power_mw` (transistor run) | 5.97 | 5.51 | |
| `static_offset_ps` (transistor run) | -19.5 | -8.7 | |
| `period_spread_ps` (transistor run) | 7.2 | 5.9 | |
| CPU of the bench | 16.3 min | 10.8 min | |

At ff the settling run stopped at 138 ns on a time step too small at the reference driver's output,
at both of the bench's attempts. At ss the transistor run's errors alternate in sign after the step
(19.1, -6.9, 14.2, -3.9, 9.6 ps), so the loop over-corrects each cycle. The trim comes from the pump's
rate into the filter, which leaves out the resistor's kick, and with the ring's 18.6 GHz/V the kick
that decays within the cycle moves the ring's phase more than the charge that stays does. The filter's
zero resistor, or the trim rule, must be set for the redrawn ring's gain before it can land. The runs
in the next section showed that the kick was not the cause. At tt the
transistor run did not settle in its three cycles before the step (errors 3.0, 29.1, 4.8 ps against a
settled 4.3 to 4.6 ps), so its settled error and its static offset are not yet figures of the lock.

At tt the transistor run ran once at a 1 ps step with the kit flops as loads (40.1 CPU-minutes), and
once at 2 ps with the flops' clock-pin capacitance in their place (9.8 CPU-minutes). The per-cycle
errors agreed within 0.21 ps from the step on and within 0.54 ps in the three cycles before it, the
static offset within 0.2 ps and the power within 0.001 mW.

## Corner crossings of the detector and band benches

The `detector` and `bands` benches of commit 3823147, whose ring is the first ring, before the redraw,
ran outside CI at the crossings that the
specification's ranges allow, with `signoff sim ... --at`. The ss corner already carries resistors and
capacitors at +20 % and the ff corner at -20 %, so the crossings of the passives are ss at -20 %, ff at
+20 % and tt at both. The band runs are at 125 °C, where the lowest band's top and the highest band's
bottom are closest to their limits.

| Crossing | `net_up_ps` | `band_low` GHz | `band_high` GHz | overlap % |
|---|---|---|---|---|
| ss, -40 °C | -31.89 | 0.833 (CI run) | 5.029 (CI run) | 64.0 (CI run) |
| ff, 125 °C, 0.665 V | -31.61 | 2.709 | 6.521 | 77.1 |
| tt, passives +20 % | -31.86 | 1.683 | 5.145 | 76.4 |
| tt, passives -20 % | -31.58 | 2.204 | 5.936 | 80.8 |
| ss, passives -20 % | -31.64 | 1.683 | 4.916 | 81.5 |
| ff, passives +20 % | -31.63 | 2.109 | 6.117 | 77.9 |

Every crossing meets `detector_stuck_up` (at most -15 ps), `band_low` (at most 2.8 GHz),
`band_high` (at least 4.2 GHz) and `band_overlap` (at least 10 %). The band margin, gain ratio and
edge-band rows miss at the crossings as they did at the corners on that first ring. The redrawn ring
in `circuits/ring.sp` has not been run at these crossings. The `loop` and
`model` benches, and the blocks that only they exercise (counter, pump, filter, bias), have not been
run at the crossings.

## Loop bench on the redrawn blocks: reference drivers, realignment and zero resistor

Each column is one `loop` bench run at one corner on a copy of the working tree, schematic. Runs A to D
differ in the reference buffer's drivers (weak: 12-fin PMOS on `ref`; strong: three times that), in the
realigned cycle that the stand-in is calibrated on (after a wait, or the next one, injected into a
running ring), in the preset (1 % slow or fast) and in the zero resistor. The pump steps about 0.3 uA
a code in all of them.

| Run | Drivers | Timed cycle | Preset | Rzero | Corner | `settled_error_ps` | `hold_bad_cycles` | `static_offset_ps` | first errors of the transistor run (ps) |
|---|---|---|---|---|---|---|---|---|---|
| A | weak | after a wait | slow | 600 | tt | 0.72 | 5 | -9.87 | 1.9, 13.6, 2.9 |
| A | weak | after a wait | slow | 600 | ss | settling run lost the ring | | | |
| A | weak | after a wait | slow | 600 | ff | 1.42 | 7 | stopped: 17 periods in the first cycle | 2.1, 29.6, 2.7 |
| A | weak | after a wait | fast | 600 | ss | 1.62 | 5 | +26.5 | -0.1, -34.7, -10.8 |
| B | strong | after a wait | fast | 600 | tt | 0.55 | 8 | -18.5 | -0.3, 22.8, 10.2 |
| C | weak | running | fast | 600 | tt | 0.84 | 3 | +5.24 | -0.7, -4.9, -2.2 |
| C | strong | running | fast | 600 | tt | 0.75 | 1 | +4.19 | 1.8, 1.7, 1.5 |
| C | strong | running | fast | 600 | ss | 0.67 | 5 | -7.82 | 0.8, 11.2, 3.0 |
| C | strong | running | fast | 600 | ff | 1.17 | 7 | -2.85 | 0.5, 8.0, 6.9 |
| D | strong | running | fast | 150 | tt | 0.69 | 1 | +4.19 | 1.8, 1.7, 1.4 |
| D | strong | running | fast | 150 | ss | 0.67 | 4 | -8.18 | 0.8, 11.2, 3.4 |
| D | strong | running | fast | 1200 | tt | 0.76 | 0 | +4.27 | 1.8, 1.7, 1.4 |
| D | strong | running | fast | 1200 | ss | 0.67 | 4 | -7.38 | 0.8, 11.1, 2.3 |
| D | strong | running | fast | 1200 | ff | 1.24 | 7 | -2.64 | 0.6, 7.9, 6.7 |

In run A at tt the delay from the reference source to `ref` moved between 59.5 and 68.6 ps with the
ring's own timing, and the error alternated after the step (17.4, -2.1, 10.9, 1.5 ps). With the strong
drivers it moved by under 0.4 ps (run C, tt). Timing the running cycle brought the transistor run's
first errors to within 1 ps of the settling run's lock at tt, but not at ss and ff. With 1.2 kohm the
tt error falls after the step (4.13, 3.64, 2.96 ps) where with 600 ohm it rose (3.34, 4.03 ps). At ss
the error alternates after the step with every resistor (1.2 kohm: 15.7, -2.5, 9.9, 0.7 ps).

Run D with 1.2 kohm also gave `lock_residual_ps` of 0.044, 0.132 and 0.069 ps, `power_mw` of 5.98,
5.52 and 6.49 mW, `period_spread_ps` of 4.34, 4.09 and 5.42 ps and `agreement_pct` of 103, 121 and
131 % at tt, ss and ff. It took 20, 17 and 29 CPU-minutes with eight runs sharing the machine's cores.
The trim was 45, 60 and 24. These runs used the strong drivers before the tap dummy and the `refb`
driver were sized again (next section).

## Offset bench with the strong reference drivers

The `offset` bench ran at tt, ss and ff on a copy of the working tree, schematic. With the drivers
three times stronger it gave `offset_ps` of -5.00, -4.67 and -4.07 ps (`pump_offset_ps` -0.78,
-0.52 and -0.77 ps). Eleven sizings of the tap dummy, the `refb` pass gate and driver, and extra
loads on `ref_pd` were tried on the bench's three comparison decks at one pump voltage. A tap dummy of
7 fins with an slvt `refb` falling-edge driver gives -1.57, +1.98 and -1.90 ps on the whole bench
(`pump_offset_ps` -0.76, -0.45 and -0.80 ps), which is the least miss at the worst corner. A 9-fin
dummy with the pass gate in slvt as well would meet tt and ff (about +0.8 and -0.9 ps) and miss ss by
about 3 ps, estimated from one pump voltage. The detector bench at tt gave `net_up_ps` -32.39 ps on
the same copy.

## Logic testbench with the first kick

`python3 benches/logic.py` on the working tree with the first kick gave `failures = 0` and `cases = 10`
in 70 to 78 CPU-seconds (model). The worst cold-start lock took 1.612 us, a target between two bands
1.888 us and the 12 to 16 relock 1.556 us. In the crossed-corner case the worst loop-gain error was
4.16 % on the budget ring and 4.43 % on the plant's own ring (printed, not judged).

## Model bench with the 1.2 kohm zero resistor

On a copy with the strong reference drivers and the 1.2 kohm resistor, before the tap dummy's last
change, the model bench gave at tt and ss (model, from schematic block runs):

| Figure | tt | ss |
|---|---|---|
| `jtf_bandwidth_mhz` | 7.159 | 7.074 |
| `jtf_peaking_db` | 0 | 0 |
| `jitter_rms_ps` (estimate) | 0.852 | 0.892 |
| `lock_time_us` | 1.608 | 1.608 |
| `spur_dbc` | -55.21 | -55.54 |

At ff it stopped in the reference buffer's noise run. The open buffer has no operating point that
Newton finds near its trip at ff and -40 °C, from scratch, with `.nodeset` values taken from the
sweep, or with larger gmin or iteration limits.

## CI run of commit d8c5c1f

The clean-clone `.ci/run` of commit d8c5c1f, with an empty HOME, ended in SIGNOFF OPEN with exit 0
after 38 minutes of wall time on eight cores. The unit tests gave 443 passed and 1 expected failure.
Every figure is schematic unless marked model.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock point, ring gain | 3, 0.336 V, 23.5 GHz/V | 3, 0.329 V, 18.6 GHz/V | 2, 0.318 V, 31.5 GHz/V |
| trim from the pump run | 45 | 59 | 24 |
| `lock_residual_ps` (settling run) | 0.093 | 0.104 | 0.067 |
| `settled_error_ps` (settling run) | 0.440 | 0.659 | 1.268 |
| `hold_bad_cycles` (transistor run) | 0 | 3 | 7 |
| `power_mw` (transistor run) | 5.980 | 5.522 | 6.488 |
| `static_offset_ps` (transistor run) | +0.198 | -7.752 | -4.025 |
| `period_spread_ps` (transistor run) | 4.751 | 4.416 | 6.011 |
| `agreement_pct` (transistor run against the cycle model) | 86.1 | 117.2 | 134.3 |
| `offset_ps`, `pump_offset_ps` (`offset`) | -1.568, -0.764 | +1.982, -0.447 | -1.903, -0.797 |
| `net_up_ps` (`detector`) | -32.39 | -32.69 | -31.78 |
| `sel_end` extra edges, DN pulses | 0, 1 | 0, 1 | 0, 1 |
| `model` (model) | 7.16 MHz, 0 dB, 0.85 ps, 1.608 us | stopped in the buffer's transfer sweep | stopped in the filter run |

The transistor runs' errors were 1.25, 1.75, 1.41, then -16.96 at the step and 4.42, 3.30, 2.80,
2.35 ps at tt; 0.70, 8.75, 1.57, then -12.52 and 15.36, -4.82, 10.43, -1.42 ps at ss; and 0.13,
7.53, 6.20, then -11.56 and 4.64, 6.79, 5.32, 4.33 ps at ff. The `bands` bench gave the figures of
the redrawn ring's own runs (section above) at all six points: lowest band at most 1.033 GHz, highest
at least 8.488 GHz, overlap at least 42.4 %, gain ratio at most 1.396 and edge band margin at least 1.
The tenfold zero-resistor fault was caught at tt (it cannot be counted while ss and ff stop), and the
Gray-bit fault was caught by `logic_failures`.

## Corner crossings of the loop and model benches

The `loop` bench ran at the crossings on commit 4dd5844 (strong reference drivers, before the tap
dummy and `refb` driver were sized again), and the `model` bench on commit 342dd93, outside CI with
`signoff sim ... --at`. The loop runs were stopped after their settling runs, to keep the machine
free for the CI run, so they give no transistor-run figures.

| Crossing | band, ring gain | trim | `lock_residual_ps` | `settled_error_ps` | model: bandwidth, peaking, jitter, lock time |
|---|---|---|---|---|---|
| ss, -40 °C | 1, 32.7 GHz/V | | calibration run stopped | | filter run stopped |
| ff, 125 °C, 0.665 V | 7, 13.8 GHz/V | 33 | 0.124 | 1.160 | 8.27 MHz, 0 dB, 0.69 ps, 1.596 us |
| tt, passives +20 % | 1, 27.6 GHz/V | 54 | 0.025 | 0.860 | 7.04 MHz, 0 dB, 0.92 ps, 1.616 us |
| tt, passives -20 % | 5, 21.9 GHz/V | 31 | 0.099 | 0.517 | 7.35 MHz, 0 dB, 0.74 ps, 1.608 us |
| ss, passives -20 % | 6, 11.0 GHz/V | 45 | 0.084 | 0.285 | 7.78 MHz, 0 dB, 0.70 ps, 1.608 us |
| ff, passives +20 % | | | not run | | filter run stopped |

At ss and -40 °C the loop bench's calibration run stopped, because the stand-in's net UP times at a
held `vc` spread over 0.64 ps between its last two cycles, against the bench's 0.2 ps. The model's
filter run stopped at ss -40 °C and at ff with passives +20 %, the failure that the 1 Tohm shunt of
the final commit mends at ff. Every crossing that ran meets `lock`, and every model crossing meets
`jtf_bandwidth`, `jtf_peaking`, `jitter` and `lock_time`.

## CI run of commit c16bf7c

The clean-clone `.ci/run` of commit c16bf7c, with an empty HOME and four benches at a time, ended in
SIGNOFF OPEN with exit 0 after 59 minutes of wall time. The unit tests gave 447 passed and 1
expected failure. The `loop`, `bands`, `offset`, `detector`, `sel_end` and `logic` benches gave the
figures of the run of d8c5c1f above. The `model` bench ran at every corner: `jtf_bandwidth_mhz`
7.159, 7.074 and 7.351, `jtf_peaking_db` 0, `jitter_rms_ps` 0.854, 0.896 and 0.697 (estimates) and
`lock_time_us` 1.608, 1.608 and 1.604 at tt, ss and ff. The tenfold zero-resistor fault failed
`jtf_peaking` at tt and ff, but at ss the model bench stopped with it (the plant did not lock after
calibration), so signoff did not count it as caught. The Gray-bit fault was caught.

## Logic cases around each corner's plant

The `model` bench runs every case of the logic's closed-loop testbench around the plant that it has
just measured (`python3 benches/logic.py --plant plant.json`), through the same SystemVerilog in
Icarus, and prints the failed checks over all cases as `logic_case_failures`. The cold start is one
of those cases, and `lock_time_us` is printed only when it failed no check. The case plants that
stand in for the ring (the linear bands, the budget ring, the free-running ring and the slowed bands)
now drop or scale the measured plant's tabled curves, which otherwise take the place of their
polynomials. Before that, around the tt and ss plants the between-bands and cannot-reach cases failed
14 and 25 checks. The crossed setups set R, C1 and C2 from the filter's design values, so a crossing
replaces the corner's own passive spread, and the pump's factor multiplies the corner's pump.

The runs below are from commit 3c89eef (model, from schematic block runs).

| Figure | tt | ss | ff |
|---|---|---|---|
| `logic_case_failures` | 0 | 0 | 2 |
| `lock_time_us` | 1.608 | 1.608 | 1.604 |
| CPU of the cases, of which the cold start | 125, 52 s | 130, 60 s | 131, 62 s |
| plant ring's trim at the four crossings, N = 16 | 31, 31, 46, 21 | 34, 33, 50, 22 | 27, 27, 40, 18 |
| plant ring's trim at the four crossings, N = 12 | 31, 31, 46, 21 | 37, 37, 56, 24 | 30, 29, 44, 20 |
| largest code needed, plant ring and budget ring | 47.5, 49.8 | 57.0, 45.2 | 45.4, 44.8 |
| worst loop-gain error, plant ring and budget ring | 3.2, 4.2 % | 5.1, 3.3 % | 4.2, 4.6 % |

The crossings are passives +20 %, passives -20 %, pump -20 % with R and C +20 %, and pump +20 % with
R and C -20 %. No setup ran out of the 6-bit trim range. The model's pump gives about 0.36 uA a
code at tt from the detector run, and these plants calibrate to 31 (tt), 34 (ss) and 27 (ff), below
the loop bench's 45, 59 and 24. At ff two checks fail. With the ring held one edge short for 16
cycles at N = 12, the first `force_up` came 13 cycles after the drop against 12. In the calibration
mirror's budget ring with the pump at -50 % and a fast ring (N = 16), the logic gave the counted kick
as code 32 for 4 cycles and the Python start-up steps as code 63 for 2, both ending at trim 41.

The `logic` bench around the nominal plant, now built from the filter's design values (1.2 kohm,
1.5 pF and 0.1 pF) and the model bench's tt figures (0.96 ps of ring jitter a reference cycle), gave
`failures = 0` and `cases = 10` in 110 CPU-seconds, with the worst cold-start lock at 1.608 us. With
`tests/faults/gray_bits_swapped.patch` applied to a copy, it gave `failures = 307`.

## Model bench on the loop bench's band and pump

The `model` bench takes its band and lock-point curve from the loop bench's own search, extends that
band to `vlo` and `vhi` with the same curve runs, and tables the band in use at its measured points.
Its detector run now has the 4 ns reference period, and `force_up` has its own current, measured in
the run's last cycle. The bandwidth and peaking come from the tracking transfer with the calibrated
per-cycle gain (UP's current for a late error, DN's for an early one) and the filter's kick. The
runs below are schematic, with model figures, on this branch before its CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, lock point, ring gain | 3, 0.3359 V, 23.5 GHz/V | 3, 0.3288 V, 18.6 GHz/V | 2, 0.3184 V, 31.5 GHz/V |
| trim (loop bench in the CI run of d8c5c1f) | 43 (45) | 60 (59) | 23 (24) |
| `force_up`, UP, DN at code 32 | 9.62, 11.6, 11.1 uA | 10.60, 12.7, 12.3 uA | 10.82, 12.9, 12.4 uA |
| `jtf_bandwidth_mhz`, `jtf_peaking_db` | 9.712, 0 | 9.485, 0 | 9.857, 0 |
| `jitter_rms_ps` (estimate), `lock_time_us` | 0.772, 1.596 | 0.791, 1.592 | 0.830, 1.592 |
| CPU in ngspice and Python | 252 s, 20 s | 294 s, 29 s | 370 s, 23 s |

The loop's gain is trimmed with `force_up`, whose current is 0.83 to 0.86 of the detector's charge
slope on the UP side, so the per-cycle gain in lock is about 0.23 and the bandwidth about 9.5 MHz.
At tt the loop bench's pump run gives 9.22 uA for `force_up`, 4 % under the model's 9.62 uA, and
so trims 45 against 43. In that run the source's inner node `fu_m` sits at 0.034 V before the
pulse, where the operating point with `force_up` off puts it at 0.336 V, and the 1 ns pulse spends
part of its charge lifting it. The stand-in decks start from `uic`.

With the tenfold zero resistor (`tests/faults/zero_resistor_tenfold.patch`) the calibrated loop has
a pole outside the unit circle at tt (-1.09) and ss (-1.53), so the bench prints an unbounded
`jtf_peaking_db` there and the row fails as unmeasured. At ff it prints 9.081 dB.

## Loop bench with five timed realigned cycles

Each column is one `loop` bench run with `signoff sim ... --corner`, outside CI, on the `loop` branch
with the realignment run of five injected cycles after the waited one (the waited cycle 5 ps long).
The three corners ran side by side with other benches on the machine, at 43 to 61 µs per
device-step, so the CPU figures are upper ones.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim | 3, 45 | 3, 60 | 2, 24 |
| `lock_residual_ps`, `settled_error_ps` | 0.093, 0.439 | 0.145, 0.659 | 0.070, 1.291 |
| errors before the two first timed cycles (ps) | -18.06, +4.54 | +8.88, +21.54 | -26.02, -5.06 |
| `injection_memory` (lags 1 to 4, ps/ps) | +0.077 (+0.086, -0.014, +0.004, +0.002) | -1.134 (-1.077, +0.046, -0.041, -0.061) | +0.259 (+0.275, -0.015, -0.004, +0.002) |
| transistor run, cycles before the step (ps) | 1.385, 1.429, 1.183 | 0.745, -13.556, -5.576 | 1.494, 2.186, 1.901 |
| `prestep_spread_ps`, `prestep_offset_ps` | 0.246, +0.894 | 14.301, -6.788 | 0.691, +0.569 |
| `static_offset_ps`, `period_spread_ps` | 0.579, 4.772 | 10.861, 4.314 | 3.060, 6.871 |
| `edge_spur_dbc` | -33.12 | -23.23 | -27.69 |
| `power_mw` | 5.980 | 5.521 | 6.487 |
| `hold_bad_cycles`, `agreement_pct` | refused | refused | refused |
| CPU-minutes: realignment, settling, transistor, whole bench | 8.5, 9.7, 13.4, 34.0 | 6.4, 4.1, 12.2, 25.2 | 10.6, 9.6, 19.0, 42.8 |

The bench refused the transistor run at every corner. At tt and ff the shift put the first cycle
within 0.95 and 0.2 ps of the settling run's error, but the next two lie 0.6 to 1.0 ps above it, and
after the step the error falls towards the settling run's error at the loop's own rate. The
transistor ring therefore runs slow at the carried `vc` by about that much. In the tt run on the 4 ns
grid its injection delay was 0.4 ps longer and its 16 periods 0.3 ps longer than the held-`vc`
realignment run predicts from the ring's gain. The realignment run holds `vc` with an ideal source,
so it sees neither the ring's 2.3 mV ripple on `vc` nor the pump's kick through the zero resistor,
and the stand-in is calibrated without them.

At ss the memory of the first lag is -1.08, so with `vc` held the error alternates and grows (+8.9,
+21.5, +7.9, +23.2, +5.6, +25.0 ps). Every timed cycle follows an error 5 to 23 ps above the settled
one, and the timing at the settled error is extrapolated from there, so the transistor run started
14 ps from its lock. After the step it alternates and settles near -0.8 ps, so the closed loop is
stable at ss, but the linear memory measured far from lock does not hold near it.

With the whole grid on 4 ns the first two timed cycles followed errors 18.5 ps (tt), 2.9 ps (ss) and
17.3 ps (ff) apart. The waited cycle is now 5 ps longer, which gives 22.6, 12.7 and 21.0 ps. The same
tt run on the 4 ns grid gave a memory of +0.057 and cycles of 1.367, 1.207 and 1.076 ps before the
step (refused, spread 0.292 ps), and the bench before this change gave 1.249, 1.753 and 1.410 ps,
`hold_bad_cycles` 0 and `agreement_pct` 86.06 in 28.2 CPU-minutes, in a run beside it.

## Loop and model benches with the measured memory (commit 841eb8c)

`signoff sim signoff/mdll.toml loop` and `... model` ran at tt, ss and ff on commit 841eb8c, with the
gain target counted through `force_up` and the injection's memory carried into the model's tracking
transfer (schematic runs; model figures from them). The ff transistor run was stopped before its
end, and its figures come from the CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim (`loop`) | 3, 38 | 3, 51 | 2, 20 |
| band, trim (`model`) | 3, 37 | 3, 50 | 2, 20 |
| `injection_memory` by lag (ps/ps) | +0.086, -0.014, +0.004, +0.002 | -1.077, +0.046, -0.041, -0.061 | +0.275, -0.014, -0.004, +0.002 |
| `injection_memory`, four lags | +0.077 | -1.134 | +0.259 |
| `lock_residual_ps`, `settled_error_ps` | 0.0095, 0.701 | 0.166, 0.747 | 0.009, 1.484 |
| cycles before the step (ps) | 1.593, 1.718, 1.447 | spread 14.3 | |
| `prestep_spread_ps`, `prestep_offset_ps` | 0.271, +0.885 (refused) | 14.32, -7.03 (refused) | |
| `jtf_bandwidth_mhz`, `jtf_peaking_db` | 8.03, 0 | unstable | 12.41, 0 |
| `lock_time_us`, `logic_case_failures` | 1.604, 0 | none, 160 | 1.584, 0 |
| `jitter_rms_ps` (estimate), of which pump, filter and bias | 0.764, 0.608 | 0.779, 0.617 | 0.823, 0.651 |
| CPU, `loop` and `model` (minutes) | 28.2 and 13.4 | 23.4 and 10.7 | and 16.3 |

Against the refused tt run the cycle model misses by 63 % of the response's peak, and the run would
count 0 bad cycles about its own pre-step mean. At ss the transistor run settles after the step
(1.49, -5.83, -1.59, -2.90, -1.77, -1.91, -1.47, -1.36, -1.14 and -1.05 ps), while the cycle model
with -1.13 ps/ps diverges, so the memory measured with `vc` held at the free ring's lock point,
between errors of 9 and 25 ps, overstates the memory near lock.

The logic cases around the recorded plants of commit d59a9f9, rerun with the gain target counted
through `force_up` (`python3 benches/logic.py --plant ...`), gave 0 failed checks at tt, ss and ff, and
the nominal logic bench 0 failures in 10 cases.

## CI run of commit d77543d

The clean-clone `.ci/run` of commit d77543d (empty HOME, no `../shared` beside the clone) ended in
SIGNOFF OPEN with exit 0 after 59 minutes of wall time on eight cores. The unit tests gave 620 passed
and 1 expected failure (the listed stand-in miss). 17 of the 31 spec items passed, every failure being
on the pending list, and 1 of the 2 faults was caught (the Gray-bit fault). The figures equal those of
the `signoff sim` runs of commit 841eb8c above at tt and ss. At ff the transistor run's three cycles
before the step were 1.648, 2.427 and 2.279 ps (spread 0.78 ps, 0.63 ps above the settling run's
1.48 ps), so it was refused too, and against it the cycle model missed by 66 % with 1 bad cycle about
its own pre-step mean.

With the tenfold zero resistor the model bench gave 15.4 dB of peaking at tt, an unstable loop at ss
and 0 dB at ff, where the +0.26 ps/ps memory moves the resistor's alternating pole from about -0.8 to
-0.29. signoff counted no catch, because `jtf_peaking` fails at ss without the fault.

## CI run of commit a693fdb

The clean-clone `.ci/run` of commit a693fdb (empty HOME, no `../shared` beside the clone) ended in
SIGNOFF OPEN with exit 0 after 66 minutes of wall time on eight cores, with 623 unit tests passed and 1
expected failure. Its jitter estimate carries the injection's memory: 0.804 ps at tt and 1.036 ps at
ff (of which pump, filter and bias 0.648 and 0.851 ps), and none at ss, where the loop with the memory
is unstable, so 16 of the 31 spec items passed. The loop bench's cycle model now pumps the detector's
charge, and against the refused transistor runs it misses by 73 % (tt) and 78 % (ff). Every other
figure equals the run of d77543d above.

## CPU of the band runs

The `bands` bench sizes each run from a guess of the ring's period and repeats a run whose ring came
out more than 5 % faster than the guess, so that every figure has about 50 steps a period. A run whose
step was already held at the longest step (4 ps) was repeated at that same step over fewer periods,
so such a run now stands. At ff and -40 °C nearly every run stopped at its longer step and was
repeated at 2 ps with a reltol of 1e-5. A failing deck run by itself stopped at 184 ps on `xring.vbp`
after 3.1 to 3.2 s of CPU, so once two runs in a row have failed, every later run starts at the
repeat's step and tolerance.

Both columns are `signoff sim` runs on this machine, before (commit fec40cc) and after (commit
0403cb8). CPU is the bench's own ngspice total. The host ran at 38.8 to 51.9 µs per device-step
while other benches ran beside these, so compare the points as well: the tt run at -40 °C made the
same 48 runs with the same 30,899 points both times and took 270 and 285 s.

| Corner | Runs, before and after | Points | CPU (s) | Printed figures |
|---|---|---|---|---|
| tt, -40 °C | 48, 48 | 30,899, 30,899 | 270, 285 | equal |
| tt, 125 °C | 60, 47 | 35,994, 29,104 | 296, 255 | `gain_ratio` 1.312, 1.314 |
| ff, -40 °C | 49 (38 repeated), 49 (2 repeated, 40 started at 2 ps) | 55,250, 58,327 | 608, 596 | equal |
| ff, 125 °C | 59, 48 | 35,235, 28,781 | 332, 303 | equal |

The figures were `low_ghz`, `high_ghz`, `overlap_pct`, `gain_ratio` and `edge_band_margin`. The one
that moved is the tt gain ratio at 125 °C, by 0.15 %, because its gain runs now time four periods in
place of three. Those runs' frequencies moved by 0.10 % at most (5.1068 to 5.1016 GHz). At ff and
-40 °C the low ends of bands 7, 8, 9 and 15, which had passed at 4 ps, ran at 2 ps and gave the same
bound of 0.8333 GHz. There the 36 failed attempts no longer made (about 110 s) are set against about
40 s more for those four runs, so the saving is about 1 CPU-minute, within the host's spread.

## Settling run at ff started held

At ff the `loop` bench's calibration run stalls at the stand-in decks' 40 ps step and runs again under
the tighter step control (10 ps steps, chgtol 1e-16), and the settling run did the same. The settling
run now starts under the tighter control wherever the calibration run needed it, which gives it the
same deck as the repeat. Both runs below are `signoff sim` at ff, before (commit fec40cc) and after
(commit 4557f66), side by side on the same host.

| Figure | Before | After |
|---|---|---|
| `injection_memory`, `band`, `trim` | 0.2587, 2, 20 | 0.2587, 2, 20 |
| `lock_residual_ps`, `settled_error_ps` | 0.0090, 1.4844 | 0.0090, 1.4844 |
| `power_mw`, `static_offset_ps`, `period_spread_ps` | 6.4838, 2.6746, 6.7868 | 6.4838, 2.6746, 6.7868 |
| `edge_spur_dbc`, `prestep_spread_ps`, `prestep_offset_ps` | -28.04, 0.7792, 0.6334 | -28.04, 0.7792, 0.6334 |
| settling run CPU (minutes) | 9.45 | 9.24 |
| whole bench CPU (minutes) | 43.56 | 43.27 |

The failed first attempt stopped early and cost only about 0.2 CPU-minutes, within the host's spread.
The settling run's 9 CPU-minutes at ff belong to the held deck itself (59,372 points), so starting it
held saves little, and a coarser held step would need its own comparison.

## Injection bench on the redrawn multiplexer

The injection bench (`make injection`) fits the ring's curve and runs one realignment run at the lock
point. With its first V-to-I the redraw below missed the band edge margin at -40 °C (Design failures,
section Injection multiplexer). The next section gives it with the follower V-to-I. The first ring had 480-fin data devices, path b with no outer select and no clamps, and 35 fF
band units. The redrawn ring has select-data-select on both paths (320-fin data, 256-fin select
devices), 32-fin clamps on the idle path's inner nodes, a 24-fin latch, 12 fF band units and about
half the first ring's current. The spread is taken over the timed cycles after the waited one, and
the settled spread over the last three, whose previous errors lie within 0.5 ps of each other.

| Ring | Corner | Memory (ps/ps) | Spread, timed / settled (ps) | Inner nodes (V) | Power (mW) | Gain (GHz/V) | CPU-min |
|---|---|---|---|---|---|---|---|
| first | tt | +0.077 | 4.58 / 4.26 | -0.195 to 0.897 | 5.97 | 23.5 | 8.3 |
| redrawn | tt | +0.049 | 1.47 / 0.14 | -0.049 to 0.760 | 3.50 | 25.0 | 10.4 |
| redrawn | ss | -0.082 | 1.65 / 1.55 | -0.041 to 0.712 | 3.31 | 16.9 | 9.0 |
| redrawn | ff | +0.095 | 2.18 / 0.45 | -0.064 to 0.805 | 4.27 | 31.8 | 12.5 |

With a 40 % and a 60 % reference duty at tt the memory stayed at +0.049 and the settled spread was
0.142 and 0.143 ps. In the first ring the period that holds the reference's falling edge was 4.6 ps
short. In the redrawn ring it is 0.06 ps short at tt and 0.01 ps at ff, but 0.65 ps at ss. With
128-fin clamps on the outer nodes it was 0.23 ps at ss, but the first free period then ran 3.4 ps
short and the memory was -0.123. The larger
spreads come from the first free period after the injected edge (-1.55 ps at ss, +0.45 ps at ff, and
-1.46 ps at tt after a previous error of -12.8 ps).

The `bands` bench on the redrawn ring (`wscale` 1) gave the figures below. The ss, -40 °C run was
stopped after its 3.0 GHz search, whose band 1 ran at 2.958 GHz, so 4.0 GHz can only take band 0 there.
`wscale` 2 was not run.

| Corner | °C | low GHz | high GHz | overlap % | gain ratio | band for 3.0 / 4.0 GHz | edge margin |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.833 | 7.170 | 65.57 | 1.171 | 3 / 0 | 0 |
| tt | 125 | 0.804 | 7.307 | 94.70 | 1.289 | 7 / 4 | 4 |
| ss | -40 | 0.833 | 6.634 | 54.50 | | 1 / 0 | 0 |
| ss | 125 | 0.832 | 6.554 | 57.87 | 1.297 | 4 / 2 | 2 |
| ff | -40 | 0.417 | 7.616 | 74.13 | 1.096 | 7 / 2 | 2 |
| ff | 125 | 1.095 | 7.939 | 96.20 | 1.343 | 13 / 7 | 2 |

The one-stage mismatch bench (20 seeds, 3.0 GHz, tt, `python3 benches/stage_mismatch.py`) gave a
stage-delay sigma of 0.614 ps on the falling edge of the `p0` rail on the redrawn ring, against 0.5 ps
(the first ring had 0.530 ps), and 0.42 to 0.48 ps on the other edges.

Three changes of the redraw's current were run on the `bands` bench at single temperatures (schematic,
`signoff sim signoff/mdll.toml bands --corner C --at temp=T`). None meets every band row.

| Change | Corner | °C | low GHz | high GHz | overlap % | gain ratio | edge margin |
|---|---|---|---|---|---|---|---|
| diodes 192 / 136 fins (1.5 times the rail current) | ss | -40 | 0.475 | 8.343 | 66.31 | 1.177 | 2 |
| | tt | -40 | 0.469 | 9.280 | 75.18 | 1.160 | 5 |
| | tt | 125 | 1.283 | 8.576 | 92.21 | 1.839 | 3 |
| | ff | 125 | 1.743 | 9.461 | 94.28 | 1.916 | 0 |
| diodes 216 / 153 fins (1.33 times) | ss | -40 | 0.461 | 7.892 | 63.72 | 1.221 | 1 |
| | tt | 125 | 1.126 | 8.257 | 93.06 | 1.655 | 4 |
| starving devices 1152 / 816 fins (1.5 times) | ss | -40 | 0.531 | 8.745 | 68.17 | 1.148 | 2 |
| | tt | -40 | 0.514 | 9.713 | 76.41 | 1.116 | 5 |
| | tt | 125 | 1.333 | 9.037 | 92.34 | 1.840 | 1 |
| | ss | 125 | 0.965 | 7.954 | 90.99 | 1.689 | 5 |
| | ff | 125 | 1.818 | 9.967 | 94.34 | 1.910 | 0 |

The injection bench on the last of these gave a memory of -0.013 ps/ps and a settled spread of
0.050 ps at tt. At ss the diode change and the starving change both stopped the injection bench,
because the first two timed cycles followed errors only 3.0 and 3.5 ps apart.

The model bench with the zero resistor at 0.67 kohm (R C1 of 1.0 ns) on the landed ring gave at tt a
bandwidth of 8.20 MHz, 0 dB of peaking, 0.726 ps of jitter (0.547 ps from pump, filter and bias) and one
failed logic case check, and at ff it stopped in its pump noise run, as the nominal resistor did on the
pump with the range bit until that run's nodes got a 1 Tohm shunt (doc/failures.md).


## Follower V-to-I on the redrawn ring

The redrawn ring on branch `vtoi1` (not landed, doc/failures.md) takes its current from a PMOS source follower (`Npfol`, slvt,
64 fins, with `Rfol` at 860 ohm) that drives an sram input device of 560 fins over a 218 ohm resistor.
Its band unit is 15 fF with 9-fin switches, and its latch has 32 fins. At `vmid` the follower's
gate voltage and the input device's cancel to within 0.19 V, so the current rises by 6 to 8 % from
-40 to 125 °C against 43 % in the first V-to-I.

Runs of the ring with a forced input current (a 1 mA/V source in place of `Nvin` and `Rdeg`, band 0)
set the target. They take about 6 s of CPU each.

| Corner | °C | 0.30 mA | 0.40 mA | 0.55 mA | 0.70 mA |
|---|---|---|---|---|---|
| ss | -40 | 3.032 | 4.152 | 5.561 | 6.674 |
| tt | -40 | 2.291 | 3.331 | 4.771 | 6.021 |
| ff | -40 | 1.643 | 2.469 | 3.730 | 4.930 |
| ss | 125 | 2.956 | 3.952 | 5.141 | 6.014 |
| tt | 125 | 2.369 | 3.314 | 4.597 | 5.669 |
| ff | 125 | 1.828 | 2.610 | 3.775 | 4.856 |

The figures are in GHz. DC runs of the V-to-I alone, with the starving devices held at half the
supply, gave the input current at `vmid` below (mA).

| V-to-I | ss, -40 °C | tt, -40 °C | ff, -40 °C | ss, 125 °C | tt, 125 °C | ff, 125 °C |
|---|---|---|---|---|---|---|
| first (slvt input, 250 ohm) | 0.341 | 0.494 | 0.718 | 0.511 | 0.707 | 0.982 |
| follower, sram input, 218 ohm | 0.499 | 0.708 | 1.017 | 0.541 | 0.760 | 1.080 |

The `bands` bench (`signoff sim signoff/mdll.toml bands --corner C --at temp=T`, `wscale` 1) gave the
figures below. CPU is that of ngspice in minutes.

| Latch | Corner | °C | low GHz | high GHz | overlap % | gain ratio | band for 3.0 / 4.0 GHz | edge margin | CPU-min |
|---|---|---|---|---|---|---|---|---|---|
| 24 | tt | -40 | 0.771 | 7.787 | 90.23 | 1.249 | 6 / 3 | 3 | 5.9 |
| 24 | tt | 125 | 1.068 | 7.061 | 86.21 | 1.341 | 7 / 3 | 3 | 6.9 |
| 24 | ss | -40 | 0.833 | 6.840 | 47.12 | 1.243 | 3 / 2 | 2 | 7.9 |
| 24 | ss | 125 | 0.783 | 6.166 | 83.06 | 1.317 | 4 / 2 | 2 | 6.2 |
| 24 | ff | -40 | 1.165 | 8.632 | 92.67 | 1.266 | 11 / 7 | 4 | 13.4 |
| 24 | ff | 125 | 1.560 | 7.868 | 89.35 | 1.397 | 12 / 7 | 3 | 6.4 |
| 32 | tt | -40 | 0.786 | 7.261 | 60.91 | 1.244 | 5 / 3 | 3 | 7.1 |
| 32 | tt | 125 | 0.984 | 6.644 | 87.22 | 1.332 | 6 / 3 | 3 | 6.4 |
| 32 | ss | -40 | 0.804 | 6.380 | 44.03 | 1.325 | 3 / 1 | 1 | 6.5 |
| 32 | ss | 125 | 0.766 | 5.810 | 43.07 | 1.363 | 3 / 1 | 1 | 6.8 |
| 32 | ff | -40 | 1.015 | 8.034 | 93.60 | 1.268 | 10 / 5 | 5 | 13.1 |
| 32 | ff | 125 | 1.435 | 7.405 | 90.18 | 1.382 | 11 / 6 | 4 | 6.4 |

With `wscale` 2 at ff and 125 °C (24-fin latch), where the gain ratio is highest, the figures were
1.558 and 7.811 GHz, 89.53 %, a gain ratio of 1.397, bands 12 and 7 and a margin of 3 (5.9 CPU-minutes).
With the 32-fin latch and `wscale` 2 at ss and 125 °C, where the margin is one band, they were 0.765
and 5.729 GHz, 42.99 %, a gain ratio of 1.366, bands 3 and 1 and a margin of 1 (6.3 CPU-minutes).

The injection bench (`signoff sim benches/review.toml injection --corner C`, at each corner's own
temperature) gave the figures below.
The ring gain at the lock point is lower than the first V-to-I's 25.0 GHz/V at tt, because the
larger current at `vmid` puts 4.0 GHz in a band with more capacitance, and the pump's trim is set from
the measured gain.

| Latch | Corner | Memory (ps/ps) | Spread, timed / settled (ps) | Power (mW) | Band, gain (GHz/V) | CPU-min |
|---|---|---|---|---|---|---|
| 24 | tt | -0.008 | 0.32 / 0.05 | 4.37 | 3, 13.9 | 9.1 |
| 24 | ss | -0.124 | 2.30 / 2.12 | 3.57 | 2, 10.4 | 7.8 |
| 24 | ff | +0.029 | 0.40 / 0.40 | 5.96 | 5, 15.4 | 11.2 |
| 32 | tt | +0.032 | 0.77 / 0.08 | 4.27 | 2, 15.0 | 9.1 |
| 32 | ss | -0.038 | 1.26 / 1.23 | 3.36 | 1, 11.7 | 7.5 |
| 32 | ff | +0.047 | 0.58 / 0.33 | 6.01 | 4, 15.9 | 12.1 |

With the 15 fF unit and the 24-fin latch the memory at ss was -0.124. The ring ran 0.3 % slow at the
lock point, and the first free period after the injection was 2.1 ps short. A 40-fin latch gave
-0.015 and a settled spread of 1.05 ps at ss, but band 0 then ran at 4.28 GHz at `vmid` at ss,
-40 °C, and 4.0 GHz fell to band 0. The 12 fF unit with the 24-fin latch and a 229 ohm resistor gave
-0.081 and 1.55 ps at ss, but 3.0 GHz took band 14 at ff, 125 °C (search runs at `vmid` only).

The one-stage mismatch bench (`python3 benches/stage_mismatch.py`, 20 seeds, 3.0 GHz, tt) gave
a stage-delay sigma of 0.556 ps on the falling edge of the `p0` rail with the 32-fin latch (0.376 to
0.425 ps on the other edges, about 11 CPU-minutes), against 0.5 ps, and 0.532 ps with the 24-fin latch. With
the 24-fin latch, NMOS starving devices of 816 fins and an NMOS diode of 306 fins (the same current)
gave 0.485 ps, but that change has not been run on the other benches.

## Whole signoff run of the follower redraw

`signoff run signoff/mdll.toml` ran on a fresh clone of commit a92fe05, which carried the follower
redraw, and was stopped during its fault reruns (schematic). The `model` figures below come from
`signoff sim` runs of commit c7ee9d1 (the same ring with the logic's repairs and the plant constants of
that ring), whose logic cases all pass.

| Figure | tt | ss | ff |
|---|---|---|---|
| `injection_memory` (ps/ps) | +0.032 | -0.038 | +0.047 |
| band, trim (units) | 2, 116 | 1, 160 | 4, 78 |
| `lock_residual_ps` | 0.039 | 0.111 | 0.040 |
| `period_spread_ps` | 0.045 | 1.121 | loop bench stopped |
| `edge_spur_dbc` | -47.62 | -35.94 | |
| `static_offset_ps` | -1.04 | -3.47 | |
| `prestep_spread_ps` | 0.084 | 0.385 (refused) | not printed |
| `hold_bad_cycles`, `agreement_pct` | 0, 20.60 | | |
| `power_mw` | 4.30 | 3.38 | 6.02 |
| `offset_ps` (offset bench) | +1.60 | +3.38 | +0.79 |
| model bandwidth (MHz), peaking (dB) | 7.58, 0 | 7.03, 0 | 7.70, 0 |
| model jitter (ps), of it pump, filter and bias | 0.657, 0.438 | 0.636, 0.415 | 0.558, 0.401 |
| model lock time (us), failed logic checks | 1.616, 0 | 1.908, 0 | 1.612, 0 |

Every band row was met at every corner and temperature (doc/runs.md, "Follower V-to-I on the redrawn
ring", 32-fin latch). The `sel_end` bench met its rows at tt and ss and stopped at ff, where `en` rose
after the ring's own Nth edge. The transistor run at ff counted 16 edges a cycle, but `p4` crossed the
half-supply level twice more at every `sel` rise (doc/failures.md).

## Output-following clamps on the follower redraw

Branch `clamp2` moved the output-side clamps of every rail into two cells, `ring_clamp_high` for
`p4` to `p7` and `ring_clamp_low` for `p0` to `p3`, on the follower redraw. The injection bench at
ff (`signoff sim benches/review.toml injection --corner ff`, schematic) gave a summed memory of +0.057,
a settled spread of 1.25 ps (the first free period 251.2 ps against 249.95 ps), 112 rising and 112
falling `p4` crossings, and 10.56 mW against 6.01 mW without the change. The `loop` bench at ff was
stopped before its transistor run.

## Wider stack with shunted bands, not landed

A second version of the redraw (branch `vtoi2`) kept the first V-to-I and took 1.33 times its current
through diodes of 432 and 306 fins, starving devices of 1536 and 1088 fins, 512-fin inner selects,
a 36-fin latch and a 24 fF band unit whose idle capacitors are shunted. It met every band row, but not
the memory at tt and ff, so the follower version above was landed.

| Corner | °C | low GHz | high GHz | overlap % | gain ratio | band for 3.0 / 4.0 GHz | edge margin |
|---|---|---|---|---|---|---|---|
| tt | -40 | 0.543 | 9.310 | 55.72 | 1.022 | 3 / 2 | 2 |
| tt | 125 | 0.833 | 9.157 | 60.45 | 1.314 | 6 / 4 | 4 |
| ss | -40 | 0.833 | 8.460 | 38.37 | 1.124 | 2 / 1 | 1 |
| ss | 125 | 0.448 | 8.111 | 64.07 | 1.255 | 4 / 2 | 2 |
| ff | -40 | 0.556 | 10.035 | 68.96 | 1.063 | 6 / 4 | 4 |
| ff | 125 | 0.943 | 10.061 | 91.81 | 1.401 | 11 / 7 | 4 |

On the injection bench it gave a summed memory of +0.121 (tt), -0.014 (ss) and +0.191 (ff) ps/ps,
settled spreads of 1.06, 1.37 and 0.91 ps and 4.57, 4.03 and 5.67 mW. Its stage sigma was 0.505 ps.

## Zero resistor at a quarter of the reference period on the follower redraw

The `model` bench ran at tt and ss on the follower redraw with the zero resistor at 1.2 kohm (R C1 of
1.8 ns) and at 0.67 kohm (1.0 ns), schematic, `signoff sim signoff/mdll.toml model --corner C`.

| Corner | R | Memory (ps/ps) | Trim (units) | Bandwidth (MHz) | Jitter (ps) | Lock time (us) | Failed logic checks |
|---|---|---|---|---|---|---|---|
| tt | 1.2 kohm | +0.032 | 113 | 7.58 | 0.657 | 1.616 | 1 |
| tt | 0.67 kohm | -0.008 | 122 | 7.55 | 0.567 | 1.616 | 2 |
| ss | 1.2 kohm | -0.038 | 160 | 7.03 | 0.636 | none | 3 |
| ss | 0.67 kohm | -0.124 | 176 | 6.77 | 0.536 | none | 3 |

The 0.67 kohm runs used the ring with the 24-fin latch, whose memory is in the table above. The failed
checks came from the logic's mirror and testbench, not from the resistor, and after their repair
(doc/failures.md, "Model and logic") the logic's cases pass on all four plants, with cold-start lock
times of 1.616 and 1.908 us (1.2 kohm) and 1.616 and 1.624 us (0.67 kohm). The resistor stays at
1.2 kohm on the landed ring, whose memory at ss is still -1.13.

## DR2 on the landed ring at the cold and hot crossings

`signoff sim benches/review.toml dr2 --corner C --at temp=T` on the landed ring, counter and reference
buffer of commit 58a2f18 (schematic). Each figure is the worst of the +20 ps and -20 ps steps.

| Margin | ss, 25 °C, N = 16 | ss, 25 °C, N = 12 | ss, -40 °C, N = 16 | ss, -40 °C, N = 12 | ff, 125 °C, N = 16 |
|---|---|---|---|---|---|
| `sel` rise after `fb` falls | 56.1 ps | 57.5 ps | 51.5 ps | 53.0 ps | 45.0 ps |
| `sel` rise before both inputs rise | 38.8 ps | 84.7 ps | 42.7 ps | 86.3 ps | 57.9 ps |
| `sel` fall after both inputs rise | 59.8 ps | 71.0 ps | 56.8 ps | 63.2 ps | 49.0 ps |
| `sel` fall before `fb` falls | 27.3 ps | 61.5 ps | 36.6 ps | 66.6 ps | 42.3 ps |

The worst margins are 27.3 ps (ss, 25 °C) and 36.6 ps (ss, -40 °C). At ff and 125 °C the N = 12 run
stopped before any margin, as on the clamp copy and the follower redraw: `en` did not rise in the cycle
of the ring's own Nth edge, so the bench's counter start was out of step with the ring.

## DR2 on the follower redraw at the cold and hot crossings

`signoff sim benches/review.toml dr2 --corner C --at temp=T` on the follower redraw (branch `vtoi1`),
with the landed counter and reference buffer (schematic). Each figure is the worst of the +20 ps and -20 ps steps.

| Margin | ss, 25 °C, N = 16 | ss, 25 °C, N = 12 | ss, -40 °C, N = 16 | ss, -40 °C, N = 12 | ff, 125 °C, N = 16 |
|---|---|---|---|---|---|
| `sel` rise after `fb` falls | 58.4 ps | 60.2 ps | 54.0 ps | 55.6 ps | 46.9 ps |
| `sel` rise before both inputs rise | 40.8 ps | 85.0 ps | 45.6 ps | 88.2 ps | 57.4 ps |
| `sel` fall after both inputs rise | 57.0 ps | 68.2 ps | 53.8 ps | 63.5 ps | 46.0 ps |
| `sel` fall before `fb` falls | 30.0 ps | 61.2 ps | 35.5 ps | 65.8 ps | 41.8 ps |

The worst margins are 30.0 ps (ss, 25 °C) and 35.5 ps (ss, -40 °C). At ff and 125 °C the N = 12 run
stopped again before any margin, because `en` did not rise in the cycle of the ring's own Nth edge:
the counter's start, taken from a run of the counter alone, was out of step with the ring. That mode
has no figure at this crossing, and `signoff/pending` keeps it (`dr2-margins`).

## Clamps on the reference path of the landed ring

A copy of the landed ring took the redraw's clamps on path a alone: 32-fin lvt devices that hold `pa`,
`pa1`, `na` and `na1` at their rails while `sel` is low, in every stage, so the dummies keep stage 0's
load. The data and select devices, the band and the V-to-I were unchanged. It is not landed, because it
glitches `p4` at ff (doc/failures.md). Schematic, `signoff sim`, one temperature a run.

| Corner | °C | low GHz | high GHz | overlap % | gain ratio | edge margin |
|---|---|---|---|---|---|---|
| tt | -40 | 0.490 | 9.323 | 59.12 | 1.061 | 2 |
| tt | 125 | 0.833 | 9.539 | 61.93 | 1.314 | 4 |
| ss | -40 | 0.833 | 8.595 | 42.41 | 1.194 | 1 |
| ss | 125 | 0.510 | 8.498 | 58.48 | 1.162 | 3 |
| ff | -40 | 0.483 | 9.947 | 71.26 | 1.025 | 4 |
| ff | 125 | 1.040 | 10.435 | 92.77 | 1.396 | 3 |

The injection bench (one realignment run at the curve's lock point) gave:

| Corner | Memory (ps/ps) | Spread, timed / settled (ps) | Inner nodes of stage 0 (V) | Power (mW) | Gain (GHz/V) |
|---|---|---|---|---|---|
| tt | +0.045 | 1.00 / 0.50 | -0.056 to 0.762 | 5.99 | 23.5 |
| ss | -1.128 | 15.87 / 15.87 | -0.044 to 0.713 | 5.54 | 18.7 |
| ff | +0.201 | 3.95 / 1.30 | -0.091 to 0.838 | 6.51 | 31.5 |

Without the clamps the same bench gave a memory of +0.077 and a settled spread of 4.26 ps at tt. At
ss the run's errors lie 9 to 25 ps from lock, so its periods carry the ring's own late wave and say
little of the feedthrough. At ff (0.735 V) path b's `pb`, which has no clamp and takes the ring's own
`p7` edge while `sel` is high, still reaches 0.84 V in `xr4`, and path a's `pa` reaches 0.81 V in `xr0`.

The `loop` and `model` benches on that copy (pump with the range bit) gave:

| Corner | `period_spread_ps` | `edge_spur_dbc` | `static_offset_ps` | `injection_memory` | power mW | trim (units) | model bandwidth, jitter |
|---|---|---|---|---|---|---|---|
| tt | 0.249 | -51.86 | -1.259 | +0.045 | 5.99 | 74 | 7.57 MHz, 0.787 ps |
| ss | 2.082 | -25.10 | +12.38 | -1.128 | 5.57 | 99 | none, unstable |
| ff | | | | +0.201 | 6.49 | 39 | 10.73 MHz, 0.976 ps |

The transistor runs at tt and ss were refused as not in lock (pre-step spread 0.34 and 15.39 ps). At ff
the bench stopped on `p4`'s seventeenth falling crossing in every cycle. The offset bench gave -1.80
(tt), +1.37 (ss) and -1.90 ps (ff).

## DR2 at the cold and hot crossings, and the detector at the crossings of the trimmed pump

`make dr2` ran on that copy with clamps, whose `sel` lines carry the clamps' gates, and the landed
reference buffer, with `signoff sim
benches/review.toml dr2 --corner C --at temp=T` (schematic). Each figure is the worst of the +20 ps
and -20 ps steps.

| Margin | ss, 25 °C, N = 16 | ss, 25 °C, N = 12 | ss, -40 °C, N = 16 | ss, -40 °C, N = 12 | ff, 125 °C, N = 16 |
|---|---|---|---|---|---|
| `sel` rise after `fb` falls | 56.7 ps | 58.2 ps | 52.2 ps | 53.7 ps | 45.3 ps |
| `sel` rise before both inputs rise | 38.5 ps | 82.7 ps | 42.3 ps | 85.4 ps | 55.9 ps |
| `sel` fall after both inputs rise | 60.1 ps | 73.9 ps | 55.9 ps | 68.2 ps | 49.6 ps |
| `sel` fall before `fb` falls | 27.6 ps | 61.7 ps | 36.3 ps | 66.4 ps | 42.2 ps |

At ff and 125 °C the N = 12 run stopped before any margin: in its first held run `en` did not rise in
the cycle of the ring's own Nth edge, so the counter's start, taken from a run of the counter alone,
was out of step with the ring. That mode has no figure at this crossing.

The pump with seven bits and the range bit ran on the `detector` bench at the crossings that the
specification's ranges allow (ss corner with passives at +20 % and ff at -20 % already):

| Crossing | `net_up_ps` |
|---|---|
| ss, -40 °C | -32.50 |
| ff, 125 °C, 0.665 V | -32.39 |
| tt, passives +20 % | -32.42 |
| tt, passives -20 % | -32.34 |
| ss, passives -20 % | -32.97 |
| ff, passives +20 % | -31.86 |

Every crossing meets `detector_stuck_up` (at most -15 ps).

## Loop bench carried on from the model bench

These `loop` bench runs were made with `signoff sim signoff/mdll.toml loop --corner C` on copies of
the commits named, outside CI and with other runs sharing the machine, while the bench was built up.
All are schematic.

With `vc` held on the filter's capacitors and the detector held reset, the ring's start lifts `vc`
from the curve fit's lock point (0.33590, 0.32882 and 0.31839 V) to 0.33814, 0.33042 and 0.32140 V
(tt, ss, ff), where the capacitors then hold it within 1 µV (tt, ff) and 25 µV (ss) over the timed
cycles. The realigned ring's own errors there settle near -49 ps (tt), -2 ps (ss) and -103 ps (ff).

| Run | Commit | Corner | Memory, four lags (ps/ps) | Result |
|---|---|---|---|---|
| first timing, waited cycle 5 ps long | 59cb57c with the stand-in taken about the held `vc` | tt | +0.145 | gap 14.14 ps; transistor run refused, spread 0.415 ps (first cycle 2 ps early) |
| | | ss | -0.064 | gap 19.25 ps |
| | | ff | not measured | refused: the first two timed cycles follow errors 10.03 ps apart, outside 13 to 22 ps |
| edge moved 17 ps after two running cycles | 71dc6d4 | tt, ss, ff | +0.085, -0.078, +0.071 | gaps within 13 to 22 ps at every corner |
| placed cycles at the settling run's filter levels | cfcc4ba | ss | -0.078 | transistor run refused, spread 0.314 ps: the ring moved -0.8 ps a cycle at the settled `vc` and its first cycle rang through the judged ones |
| filter moved by the placed cycles' drift, three placed cycles | 570222b | tt | +0.085 | refused, spread 0.201 ps: first cycle lifted 0.58 ps by the memory of the timed errors |
| | | ss | -0.078 | accepted, spread 0.135 ps; 0 bad cycles, 5.54 mW; the comparison stopped (the ring level did not move the tabled curve) |
| four placed cycles, filter moved until the drift is under 0.1 ps | 31ba82e | tt | +0.085 | accepted, spread 0.162 ps, offset -0.003 ps; 1 bad cycle, 5.99 mW, agreement 80.05 % |
| | | ss | -0.078 | accepted, spread 0.152 ps, offset -0.348 ps; 0 bad cycles, 5.54 mW, agreement 59.39 % |

On commit 31ba82e the placed cycles took three attempts at tt and ss. At ff they took three as well,
with the filter moved 189 µV and then 6 µV for a ring 5.9 ps a cycle slow at the settling run's `vc`;
that run was stopped before its transistor run to leave the machine to the CI run.

The model bench's figures from the same runs (the `loop` bench runs the `model` bench's code and logs
them) met `jtf_bandwidth` (7.96, 6.87 and 8.08 MHz), `jtf_peaking` (0 dB), `jitter` (0.81, 0.76 and
0.87 ps) and `lock_time` (1.612, 1.624 and 1.612 µs) at tt, ss and ff. The logic's cases failed 8
checks at ss, all in `cannot_reach`.

At tt the accepted run's step response after the 20 ps reference step was +1.94, +2.02, +1.63, +1.35,
+1.05, +0.86, +0.66, +0.53, +0.38 and +0.24 ps from its pre-step mean, against +3.55, +3.19, +2.59,
+2.11, +1.72, +1.40, +1.14, +0.93, +0.76 and +0.62 ps from the model bench's plant. The second cycle
lies further from lock than the first, so `hold_bad_cycles` counts one cycle. At ss the run's errors
after the step cycle were +9.43, -4.01, +4.58, -0.57, +2.38 and +0.44 ps (pre-step mean +0.34 ps), an
alternation that the plant, whose alternating pole is -0.23, does not reproduce.

## CI run of commit 112ad42

The clean-clone `.ci/run` of commit 112ad42 (empty HOME, nothing else running on the machine) ended in
SIGNOFF OPEN with exit 0 after about 50 minutes on eight cores: 691 unit tests passed, 21 of 32 spec
items passed with every failure on the pending list, and both planted faults were caught. Its `loop`
transistor runs were accepted at every corner:

| Corner | Placed cycles' drift, filter moved | Pre-step spread, offset | Bad cycles | Power | Agreement |
|---|---|---|---|---|---|
| tt | +0.007 ps a cycle, +20.7 µV | 0.162, -0.003 ps | 1 | 5.99 mW | 80.05 % |
| ss | -0.047 ps a cycle, -34.2 µV | 0.152, -0.348 ps | 0 | 5.54 mW | 59.39 % |
| ff | -0.012 ps a cycle, +194.3 µV | 0.090, +0.008 ps | 1 | 6.50 mW | 178.70 % |

At ff the run's error after the step cycle was -1.28, +2.53, +2.28 and +1.80 ps from its pre-step
mean, against +3.25, +3.23, +2.61 and +2.11 ps from the `model` bench's plant: the run answers a cycle
later. The step cycle itself read -18.5 (tt), -19.3 (ss) and -17.5 ps (ff) for a 20 ps step, because
the late reference edge moves the ring's own Nth edge as it arrives. The README tables the CPU of
every bench in this run.

## CI run of commit 3f5b237

The clean-clone `.ci/run` of commit 3f5b237 (empty HOME, eight cores) ended in SIGNOFF OPEN with exit 0:
699 unit tests passed, 21 of 32 spec items passed with every failure on the pending list, and both
planted faults were caught. Its benches were those of commit 112ad42. Other simulations shared the
machine during its fault runs, so its CPU figures are not tabled.

## Phase spacing, nominal and over 20 seeds

The `phases` bench ran at tt, ss and ff with seeds 1 to 20 (`make mismatch`, before commit, schematic,
with other simulations sharing the machine). Figures are the largest error of any phase from ideal
spacing over the N output cycles around one injection, with the reference placed within 0.3 ps of the
ring's own `p7` edge (every placement came within 0.30 ps).

| Corner | N | Nominal | Worst of seeds 1 to 5 | Worst of seeds 1 to 20 | Where the worst lies |
|---|---|---|---|---|---|
| tt | 16 | 4.73 ps | 4.83 ps (seed 1) | 4.95 ps (seed 9) | period that holds the reference's falling edge |
| tt | 12 | 13.84 ps | 15.46 ps (seed 4) | 18.00 ps (seed 10) | `ck180` in the cycle that ends with the injection |
| ss | 16 | 4.27 ps | 4.33 ps (seed 5) | 4.85 ps (seed 6) | falling-edge period; seed 6 at `ck45` after the injection |
| ss | 12 | 4.30 ps | 5.82 ps (seed 4) | 9.15 ps (seed 6) | `ck225` in the cycle that ends with the injection |
| ff | 16 | 6.45 ps | 7.09 ps (seed 1) | 10.44 ps (seed 16) | the cycle that ends with the injection |
| ff | 12 | 13.46 ps | 15.11 ps (seed 5) | 16.62 ps (seed 10) | `ck180` in the cycle that ends with the injection |

Two systematic errors set the nominal figures. In the output cycle that ends with the injection,
`sel` rises while `p4` is still rising (at tt for N = 12, `sel` crosses 156 ps into the 334 ps cycle
and `p4` at 181 ps against its ideal 167 ps), so `ck180` comes 13.8 ps late and the rest of the cycle
follows it: the period that ends with the injected edge is 8.9 ps long, because the ring's own `p7`
edge, on which the reference was placed, is late too. For N = 16 at tt `sel` rises with `p4` and the
same cycle is 2.3 ps long. The period that holds the reference's falling edge is 4.3 to 5.6 ps short
at every corner (S1). Mismatch adds up to 4.5 ps in the cycles with no reference edge.

Each phase's median error over the cycles with no reference edge (the steady spacing, measured from
the cycle's own `ck0`) is at most 0.07 ps (tt), 0.19 ps (ss) and 0.03 ps (ff) without mismatch. Over
seeds 1 to 20 it spans 0.76 to 2.88 ps (tt), 1.04 to 3.61 ps (ss) and 0.60 to 2.62 ps (ff) for
N = 16, and 0.93 to 3.75, 1.31 to 4.61 and 0.73 to 3.41 ps for N = 12, so mismatch alone would miss
the 3 ps row at 3.0 GHz at tt and ss, where the stage delay is longest. The one-stage bench's
0.53 ps stage sigma at tt, added over the four stages from `ck0` to `ck180`, gives about 1.1 ps of
sigma there.

## Dummy multiplexer left off, counter on a tap, and the step

These ran once on copies at tt before commit (schematic), with the `spacing` bench unless a
1 ps step is named.

| Change | Step | Steady error (N = 16, 12) | Largest error over quiet cycles (N = 16, 12) |
|---|---|---|---|
| none | 1 ps | 0.070, 0.074 ps | 0.663, 0.555 ps |
| none | 2 ps | 0.064, 0.076 ps | 0.677, 0.577 ps |
| stage 1 without its dummy path (`tests/faults/dummy_mux_off.patch`) | 2 ps | 0.746, 0.722 ps | 0.818, 0.934 ps |
| counter on `t4` and `t7` (`tests/faults/counter_on_tap.patch`) | 2 ps | 1.077, 1.178 ps | 1.308, 1.442 ps |

At a 1 ps step the dummy fault gave a steady error of 0.75 and 0.73 ps at tt, 0.76 and 0.78 ps at ss
and 0.62 and 0.61 ps at ff, against 0.07, 0.19 and 0.03 ps without it, and a largest error over the
quiet cycles of 0.81 to 0.95 ps at tt, 1.58 to 1.80 ps at ss (1.45 to 1.64 ps without it) and 0.61 to
0.63 ps at ff. The missing dummy moves `ck45` by about 0.75 ps in every cycle, inside the 1 ps row over
the quiet cycles, so the fault is aimed at the steady row (0.5 ps), which it fails at every corner.
`phase_spacing` fails with and without the fault, so it cannot count the fault as caught.

At 2 ps the every-cycle figure of the nominal run came out 13.50 ps against 13.84 ps at 1 ps (tt,
N = 12) and 4.69 against 4.73 ps (N = 16), so the `phases` bench keeps a 1 ps step, and the `spacing`
bench, whose quiet and steady figures moved by at most 0.02 ps, runs at 2 ps.

## Static phase error over five seeds

The `spe` bench ran at tt, ss and ff with seeds 1 to 5 before commit (schematic, other simulations
sharing the machine, 5.6 to 8.3 CPU-minutes a corner). Figures are the injected stage-0 interval less
the free one, worst rail, in ps.

| Corner | Pump offset | Path offset | `offset_ps` | Ripple | Nominal | Seeds 1 to 5 |
|---|---|---|---|---|---|---|
| tt | -0.770 | -0.805 | -1.575 | 0.0020 | +1.331 | -21.88, +11.63, -30.20, -9.95, -8.50 |
| ss | -0.449 | +1.859 | +1.979 | 0.0050 | -1.774 | -21.89, +9.73, -26.87, -12.16, -8.65 |
| ff | -0.797 | -1.106 | -1.903 | 0.0056 | +1.700 | -27.81, +12.46, -38.45, -12.77, -13.55 |

`offset_ps` keeps the offset bench's sign (free interval less injected, worst over three pump
voltages), so the nominal figure at the lock point has the other sign. Against the `loop` bench's
`static_offset_ps` (+1.64, -1.50 and +3.93 ps in the CI run of 112ad42) it agrees within 0.5 ps at tt
and ss and lies 2.2 ps away at ff. A run of the detector and pump on the real filter in place of the
ideal `vc` source moved the zero by +0.49 ps (tt), +0.23 ps (ss) and +1.25 ps (ff), in the direction
that lowers the `spe` figure, so it does not explain ff.

Seeding one block at a time at tt placed the cause of the large seeded figures in the pump: with only
the pump seeded the zero moved 16.7 ps (seed 1) and 20.5 ps (seed 3), and with only the detector
seeded 0.2 and 1.5 ps. The replica amplifier's 4-fin input pair leaves the dump node 21 to 27 mV from
`vc` in those seeds. At ff four of the five seeds stopped at a 2 ps step at the kit buffer's output
and ran again at 1 ps.

## Static phase error over 20 seeds

`make mismatch` ran the `spe` bench with seeds 1 to 20 at tt, ss and ff before commit 5c2ec86
(schematic, with the `phases` runs done and nothing else but the bench's own corners on the machine).

| Corner | Worst of seeds 1 to 20 | Mean, sigma over the seeds | CPU-minutes |
|---|---|---|---|
| tt | -30.20 ps (seed 3) | -3.3, 14.4 ps | 18.3 |
| ss | -26.87 ps (seed 3) | -5.0, 11.9 ps | 14.7 |
| ff | refused at seed 12 | seeds 1 to 11 span -38.45 to +20.75 ps | 15.0 |

At ff seed 12's own-edge run stopped at a 2 ps step, and the bench then refused the corner. Commit
5c2ec86 repeats that run at 1 ps as the comparisons already did, and `make mismatch` was run again at
ff on that commit: seeds 1 to 11 gave the same figures, and seed 12's own-edge run stopped at 1 ps too
(ngspice exited with 1 after singular-matrix warnings at inner nodes of the seeded reference buffer
and detector), so the bench refused the corner again and ff has no 20-seed figure. A sigma of 12 to
14 ps against the 4 ps limit comes from the pump's amplifier offset (section "Static phase error over
five seeds").

## CI run of commit 5c2ec86

The clean-clone `.ci/run` of commit 5c2ec86 (empty HOME, nothing else running on the machine) ended in
SIGNOFF OPEN with exit 0 after 56 minutes on eight cores: 723 unit tests passed, 22 of 35 spec items
passed with every failure on the pending list, and all three planted faults were caught. The
dummy-multiplexer fault gave a steady spacing error of 0.746, 0.775 and 0.609 ps at tt, ss and ff
against 0.5 ps (0.076, 0.190 and 0.046 ps without it). The `phases` bench's seeds 1 to 5 gave the same
figures as in `make mismatch`: worst 15.46 ps at tt (N = 12, seed 4), 5.82 ps at ss and 15.11 ps at ff.
The `spe` bench gave 30.20, 26.87 and 38.45 ps at seed 3 and a nominal +1.33, -1.77 and +1.70 ps. The
README tables the CPU of every bench in this run (about 209 CPU-minutes in all).

## Window flags

The `detector` bench's flag run reads `lk_early` and `lk_late` at each reference cycle's falling edge,
with one error a reference cycle (`u7` less `ref_pd`) of 0, 0, 0, +100, 0, +5, 0, 0, -100, 0, -5, 0, 0,
+30, +10, 0 and 0 ps. On the detector whose flag store was written only while one flop was set (commit
8c668d3, `signoff sim signoff/mdll.toml detector`, schematic, the same at tt, ss and ff):

| Cycles | Error | `lk_early` | `lk_late` |
|---|---|---|---|
| first three | 0 ps | high | high |
| after +100 ps | 0, +5, 0, 0 ps | low | high |
| after -100 ps | 0, -5, 0, 0 ps | high | low |
| +30 ps and after | +30, +10, 0, 0 ps | high | high |

All 13 cycles within 5 ps left a flag high at every corner, and the ladder stopped at its first 70 ps
error, which did not raise its own flag alone. With each flag sampled while both flops are set, none of
the 13 leaves a flag high, and the ladders, each stepping down from an 85 ps error of its own sign, give
these thresholds (`signoff sim` of the landed detector, schematic):

| Corner | Late | Early |
|---|---|---|
| tt | 33.5 ps | 34.5 ps |
| ss | 55.5 ps | 62.5 ps |
| ff | 21.5 ps | 22.5 ps |

The same deck at a 0.6 ns reference period was also run with each rung of a 2 ps ladder after an 85 ps
late error and, separately, after a zero error. The late flag first stayed high at 34 ps after a large
error and 36 ps after a zero one at tt, at 56 and 60 ps at ss, and at 22 and 24 ps at ff, so the flag
holds up to 4 ps of hysteresis. Earlier samplers kept 2 to 8 ps (doc/failures.md). The script that made
those runs was not kept, so they can't be repeated on the present tree.

The first landed sampler loaded each flop output with one 3-fin inverter in place of the former window
gates. That changed how the pump's switches glitch when the whole deck powers up, and the realignment
run at tt then held `vc` 32 µV lower and gave an injection memory of +0.104 ps/ps (+0.084 on the
former detector, limit 0.1). With the former window gates kept as dummy loads and a 1-fin first stage,
the same run gives +0.085 ps/ps (realignment runs of the model bench's script at band 3 and 0.3359 V,
tt, schematic).

A sampler whose threshold was 11.5 ps at ff passed every other check, but around the model bench's ff
plant with those thresholds the logic's reference-step case lost lock at 0.7 times the calibrated trim
in both modes and after steps of either sign (4 failed checks). A 1 % step leaves about 40 ps a cycle at
first, and the lock monitor drops lock on a flag held for 8 cycles. With the plant's thresholds set to
14, 17 and 20 ps the same case failed 2, 1 and 0 checks, so two more inverter stages lift the threshold
to 21.5 ps at ff. Around the model bench's plants from the runs of this
work, with their flag thresholds set to the present ones, the logic's cases fail 0 checks at tt, 8 at
ss (`cannot_reach`, listed in signoff/pending) and 0 at ff, and the nominal plant's logic bench fails
none.

