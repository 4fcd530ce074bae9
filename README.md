# gwaun-mdll

gwaun-mdll is a multiplying delay-locked loop (MDLL) that clocks the transmitter of a quarter-rate
serializer on ASAP7. From a 250 MHz reference it delivers 4.0 GHz (N = 16) or 3.0 GHz (N = 12) in
eight phases, each loaded by a serializer flop, from 0.7 V ±5 % over -40 to 125 °C. A four-stage
pseudo-differential ring is realigned to the reference on every reference edge: the injection
multiplexer in its first stage passes the reference edge in place of the ring's own Nth edge. A gated
detector compares the reference with the ring's own Nth edge, taken before the multiplexer, and a
charge pump trims the ring so that the injected edge lands where the ring's own edge would.

This is a pre-layout design on the predictive ASAP7 models. Every figure below comes from schematic
simulations in ngspice. Nothing is drawn yet.

## Block diagram

```
             ref_in
               |
           +--------+  ref, refb   +-------------------------------+  p0..p7  +------+  t0..t7  +--------+
           | refbuf |------------->| ring: mux stage + 3 stages,   |--------->| taps |--------->| outbuf |--> ck0..ck315
           +--------+              | bands b[3:0], V-to-I          |          +------+          +--------+
             |  ref_pd             +-------------------------------+            | u0..u7
             |                        ^ vc        ^ sel, selb                    |
             |                        |           |                u0, u3        v
             |                    +--------+   +---------+ <-------------------- +
             |                    | filter |   | counter |  en                   |
             |                    +--------+   +---------+------+                | u7
             |                        ^                         v                v
             |                    +------+   up, dn        +-------+             |
             +------------------->|  cp  |<----------------|  pfd  |<------------+
                                  +------+                 +-------+
                                     ^ ibias
                                  +------+  vlo, vmid, vhi
                                  | bias |---------------------> filter presets
                                  +------+
```

## Results

Each figure names the run that made it. "Schematic" means the transistor netlists of `circuits/`
with estimated wire loads, simulated in ngspice on the kit's models. "Model" means the phase-domain
model with parameters from schematic block runs at the same corner. The CI run is the clean-clone
run of commit d6a2664, whose circuits and benches are those of this commit.

| Row | Limit | Worst figure | Where | Run, source |
|---|---|---|---|---|
| `band_low` | at most 2.8 GHz | 1.033 GHz | ff, 125 °C | `bands`, CI run, schematic |
| `band_high` | at least 4.2 GHz | 8.488 GHz | ss, 125 °C | `bands`, CI run, schematic |
| `band_overlap` | at least 10 % | 42.4 % | ss, -40 °C | `bands`, CI run, schematic |
| `band_low_margin` (project) | at most 2.66 GHz | 1.033 GHz | ff, 125 °C | `bands`, CI run, schematic |
| `band_high_margin` (project) | at least 4.41 GHz | 8.488 GHz | ss, 125 °C | `bands`, CI run, schematic |
| `ring_gain_ratio` (project) | at most 1.5 | 1.396 | ff, 125 °C | `bands`, CI run, schematic |
| `edge_band_margin` (project) | at least 1 | 1 | ss, -40 °C | `bands`, CI run, schematic |
| `lock_typical` | at most 1 ps | 0.077 ps | tt | `loop` settling run, CI run, schematic with behavioural ring and counter |
| `lock` | at most 1 ps | 0.168 ps | ss (tt 0.077, ff 0.013) | `loop` settling run, as above |
| `hold_typical` | 0 | 1, not met | tt | `loop` transistor run, accepted (pre-step spread 0.162 ps), CI run, schematic |
| `hold` | 0 | 1, not met | tt and ff (ss 0) | `loop` transistor runs, all accepted (spread 0.162, 0.152 and 0.090 ps) |
| `model_agreement` | at most 20 % | 180.3 %, not met | ff (tt 80.68, ss 60.79) | `loop` transistor runs against the `model` bench's plant, CI run |
| `power` | at most 8 mW | 5.99 mW | tt | `loop` transistor run, accepted, CI run, schematic |
| `injection_memory` (project) | -0.1 to 0.1 ps/ps | +0.086 | tt (ss -0.075, ff +0.071) | realignment run of the `loop` bench, CI run, schematic |
| `period_spread` (project) | at most 0.2 ps | 6.96 ps, not met | ff (tt 4.83, ss 4.25) | `loop` transistor run's `p0` edges, CI run, schematic |
| `edge_spur_dbc` (project, stretch) | at most -40 dBc | -27.0 dBc, not met | ff (tt -31.7, ss -36.3) | `loop` transistor run's `p0` edges, CI run, schematic |
| `detector_stuck_up` (project) | at most -15 ps | -31.77 ps | ff (tt -32.24, ss -32.55) | `detector`, CI run, schematic |
| `flags_clear` (project) | 0 | 0 | tt, ss and ff | `detector` flag run, CI run, schematic |
| `flag_threshold_late` (project) | 20 to 70 ps | 21.5 ps | ff (tt 33.5, ss 55.5) | `detector` ladders, CI run, schematic |
| `flag_threshold_early` (project) | 20 to 70 ps | 22.5 ps | ff (tt 34.5, ss 62.5) | `detector` ladders, CI run, schematic |
| `offset_systematic` (project) | -1 to 1 ps | +2.02 ps, not met | ss (tt -1.47, ff -1.85) | `spe` nominal comparisons, CI run, schematic |
| `detector_pump_offset` (project) | -1 to 1 ps | -0.75 ps | ff (tt -0.68, ss -0.38) | `spe` nominal comparisons, CI run, schematic |
| `static_phase_error` | at most 4 ps | 42.28 ps, not met | ff, seed 5 (tt 27.47, ss 20.37, both seed 5; nominal +1.24, -1.83, +1.64) | `spe`, seeds 1 to 5, CI run, schematic |
| `phase_spacing` | at most 3 ps | 15.46 ps, not met | tt, N = 12, seed 4 (ss 5.82 seed 4, ff 15.11 seed 5) | `phases`, seeds 1 to 5, CI run, schematic |
| `spacing_nominal` (project) | at most 1 ps | 13.84 ps, not met | tt, N = 12 (ss 4.30, ff 13.46) | `phases` nominal run, CI run, schematic |
| `spacing_nominal_quiet` (project) | at most 1 ps | 1.616 ps, not met | ss, N = 16 (tt 0.677, ff 0.826) | `spacing`, CI run, schematic |
| `spacing_steady` (project) | at most 0.5 ps | 0.190 ps | ss, N = 16 (tt 0.076, ff 0.046) | `spacing`, CI run, schematic |
| `sel_end_extra_edges` (project) | 0 | 0 | tt, ss and ff | `sel_end`, CI run, schematic |
| `sel_end_dn_pulses` (project) | at least 1 | 1 | tt, ss and ff | `sel_end`, CI run, schematic |
| `jtf_bandwidth` | 6 to 12 MHz | 7.00 MHz | ss (tt 8.09, ff 8.18) | `model`, CI run, model with the measured injection memory, tracking loop (note below) |
| `jtf_peaking` | at most 1 dB | 0 dB | tt, ss and ff | `model`, as above, tracking loop (note below) |
| `tracking_peaking` (project) | at most 1 dB | 0 dB | tt, ss and ff | `tracking`, CI run, model without the injection memory |
| `jitter` | at most 4 ps | 0.868 ps, an estimate | ff (tt 0.813, ss 0.762) | `model`, CI run, model from `.noise` and impulse sensitivity, with the measured injection memory |
| `lock_time` | at most 2 µs | 1.608 µs | ff (tt 1.600, ss 1.592) | `model`, CI run, model with the logic |
| `reference_spur` (stretch) | at most -40 dBc | -53.99 dBc | ss (tt -57.80, ff -54.12) | `model`, CI run, model |
| `logic_case_failures` (project) | 0 | 8 at ss, not met | tt and ff 0 | `model`, CI run, the logic's cases around each corner's plant |
| `logic_failures` | 0 | 0 | | `logic`, CI run, model |
| `logic_cases` | at least 7 | 11 | | `logic`, CI run, model |

The jitter-transfer rows give the frequency-tracking loop, from the reference's phase to the phase
that the ring accumulates between injections. From the reference to the outputs the transfer is
close to one at all offsets, so the reference's jitter reaches the outputs unfiltered.

The three planted faults were caught in the CI run. The tenfold zero resistor fails `tracking_peaking`
(25.13 dB at tt and 4.88 dB at ff, and at ss a calibrated loop with a pole outside the unit circle,
whose peaking is not finite), the swapped Gray bits fail `logic_failures`, and stage 1 without its
dummy multiplexer path fails `spacing_steady`. In the CI run of commit 2e01fda the zero resistor was
planted against `jtf_peaking` on the whole `model` bench, which it failed.

The start-up sequence on each corner's plant sets the pump to 72 (tt), 100 (ss) and 39 (ff) units of
0.16 µA, all in range 0, in bands 3, 3 and 2, and the `loop` bench runs with that trim. In lock at
4.0 GHz the settled detector error is +0.59 ps at tt, +0.73 ps at ss and +1.60 ps at ff (settling run).
The transistor runs start +0.02, -0.34 and -0.02 ps from it, and their three judged cycles spread
0.19, 0.16 and 0.11 ps, so every corner's run is accepted. The period that holds the reference's
falling edge is about 4 ps short, so the free output periods spread 4.8, 4.3 and 7.0 ps from their
median. After the 20 ps reference step the transistor loop answers with less than the model at tt,
rings at ss, and lags it by a cycle at ff, so the model's agreement is missed at every corner.
A reference edge that arrives with the ring's own Nth edge moves that edge, which the cycle model
does not carry (`signoff/pending`, `model_agreement`).

| Corner | Power (mW) | Ring gain at lock (GHz/V) | Jitter: ring | reference | pump, filter, bias | total (ps) |
|---|---|---|---|---|---|---|
| tt | 5.99 | 23.5 | 0.475 | 0.049 | 0.657 | 0.813 |
| ss | 5.54 | 18.6 | 0.460 | 0.102 | 0.599 | 0.762 |
| ff | 6.50 | 31.5 | 0.518 | 0.030 | 0.696 | 0.868 |

Power is the `loop` transistor runs', the ring gain the `model` bench's curve fit at the lock point and
the jitter the `model` bench's, all from the CI run.

A redraw of the ring with equal guarded multiplexer paths, clamps on the idle path and a
source-follower V-to-I meets every band row and the injection memory at every corner, draws 4.3 mW at
tt and gives 0.40 to 0.44 ps of jitter from pump, filter and bias, but its clamps glitch `p4` at ff,
so it is not in `circuits/` yet (doc/runs.md, "Whole signoff run of the follower redraw", and
doc/failures.md).

The flow's rows have no bench yet. `signoff/pending` gives the reason for every row that is not met,
with its figure.

Phase spacing misses before any mismatch. In the output cycle that ends with the injection `sel`
rises while `p4` is still rising, so for N = 12 `ck180` comes about 13.8 ps late at tt and ff, and
the period that holds the reference's falling edge is 4 to 6 ps short. Over 20 seeds
(`make mismatch`) the worst error is 18.0 ps (tt), 9.1 ps (ss) and 16.6 ps (ff), and mismatch alone
gives up to 4.6 ps of steady spacing error at 3.0 GHz. The static phase error is 1.2 to 1.8 ps
without mismatch, but the pump's replica amplifier has a 4-fin input pair, and with mismatch the static
phase error reaches 42 ps over five seeds in the CI run (doc/runs.md).

The tuning curves of the redrawn ring at tt (`make curves`, commit 342dd93, schematic):

![tuning curves](doc/tuning_curves.png)

The lock transient below comes from the `loop` bench at tt in the CI run of commit 112ad42, drawn by
`benches/plot_lock.py` as `make demo` does. The top two panels are the settling run, with a
behavioural ring and counter fitted at the corner and every other block on transistors: the detector
is enabled at the dotted line with the ring 1 % fast, and the reference steps 20 ps late at 80 ns. The
bottom panel sets the transistor run's cycles around the same step beside it. That run is accepted:
its three judged cycles before the step spread 0.16 ps and their mean lies 0.003 ps from the settling
run's error.

![lock transient](doc/lock_transient.png)

The rows of the specification that are not met yet, and the parts not built yet, are listed in
`signoff/pending` with their reasons. CI prints that list.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. |
| ngspice 45 with OSDI | Every simulation. |
| ASAP7 in `$PDK_ROOT/asap7` | Device models (`bsimcmg.osdi`, `7nm_TT.pm`, `_SS`, `_FF`) and the kit cells that drive and load the MDLL in the benches. |
| Python 3.11 with NumPy, SciPy, Matplotlib and pytest | Sizing tables, benches, measurements and tests (`requirements.txt`). |
| Icarus Verilog 13 and cocotb | The logic's testbench and its reset test (`benches/logic.py`). cocotb comes from `requirements.txt`. |

## Getting started

Two commands do all the set-up on a fresh machine:

```
make demo    # the loop bench at tt, then doc/lock_transient.png from its two runs
make test    # unit tests, then signoff run signoff/mdll.toml
```

`make demo` takes about half an hour of one core, and `make test` longer (see the CPU table). While you
work on one bench, run it at one corner with `signoff sim signoff/mdll.toml BENCH --corner tt`.
The recorded runs of the design review run on `signoff sim` too, from `benches/review.toml`, and
`doc/runs.md` gives their results.

| Target | What it runs |
|---|---|
| `make loop CORNER=ss` | the `loop` bench at one corner: the `model` bench's block runs and model, then the calibration, settling, placed-cycle and transistor runs |
| `make loop-full CORNER=ss` | the whole 45-cycle transistor loop, about an hour a corner |
| `make model CORNER=ss` | block runs at the corner, then the phase-domain model |
| `make logic` | the logic in Icarus around the plant model, with its reset test |
| `make dr1 CORNER=ss` | the detector with injection off, ring 3 % fast and slow (DR1) |
| `make dr2 CORNER=ss` | `sel` timed against both multiplexer inputs in both modes (DR2) |
| `make dr5` | the `loop` bench at tt on a copy with the detector's enable held low (DR5) |
| `make curves` | the ring's tuning curves at tt, written to `doc/tuning_curves.csv` and `.png` |
| `make injection CORNER=ss DUTY=0.4` | one realignment run at the lock point: the injection's memory by lag, every free period, stage 0's inner nodes, the bias steps at each edge and power |
| `make mismatch` | the `phases` and `spe` benches with seeds 1 to 20 at tt, ss and ff (`SEEDS=40` for more), about an hour of wall time on three cores |
| `make wires JOBS=8` | every bench at every corner with `wscale` 1 and 2, then `doc/wire_loads.md` with each row's margin at both and its change |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| `ref_in` | in | 250 MHz reference |
| `ck0` to `ck315` | out | eight phases, `ck(45k)` in phase with ring node `pk` |
| `mode` | in | 1 for N = 16 (4.0 GHz), 0 for N = 12 (3.0 GHz) |
| `b0` to `b3` | in | ring band code, 0 fastest |
| `tr0` to `tr6`, `trr` | in | pump current code, Icp proportional to the code (about 0.16 µA a step), doubled while the range bit `trr` is high |
| `pd_en` | in | detector enable; low holds both detector flops reset |
| `inj_en` | in | injection enable; gates `sel` only |
| `force_up` | in | adds one UP current while high |
| `bias_en` | in | bias enable |
| `preset_en`, `ps0`, `ps1` | in | tie `vc` to `vlo` (00), `vmid` (01) or `vhi` (10) |
| `ref_clk` | out | buffered reference for the logic |
| `wrap`, `g0` to `g3` | out | last-state window and Gray state of the edge counter |
| `lk_early`, `lk_late` | out | ring early or late by more than the flag threshold (33.5 to 34.5 ps at tt, 55.5 to 62.5 ps at ss, 21.5 to 22.5 ps at ff), written at every comparison, so a smaller error clears both; held through a cycle without a comparison, low while `pd_en` is low |
| `vc` | analog | control voltage, 0.20 to 0.45 V |
| `vdd`, `vss` | supply | 0.7 V |

## Blocks

| Block | File | Transistors | Function |
|---|---|---|---|
| `refbuf` | `circuits/refbuf.sp` | 26 | reference buffer: `ref`, `refb` to the multiplexer, `ref_pd` delayed by a tap and buffer to the detector, `ref_clk` |
| `ring` | `circuits/ring.sp` | 148 | four current-starved pseudo-differential stages, injection multiplexer in stage 0 with select devices on both sides of each data pair and dummies in stages 1 to 3, 4-bit capacitor band on every node, degenerated V-to-I converter with no floor current |
| `taps` | `circuits/taps.sp` | 32 | inverting tap and equal internal buffer on every ring node |
| `counter` | `circuits/counter.sp` | 139 | TSPC Gray mod-16 or mod-12 edge counter, `en` and `sel` held until `u3` falls, tapered select drivers, `wrap`, `g[3:0]` |
| `pfd` | `circuits/pfd.sp` | 192 | gated tri-state detector with reset delay, UP cleared while `ref_pd` is low, window flags sampled while both flops are set |
| `cp` | `circuits/cp.sp` | 46 | steered charge pump, 7-bit binary trim and a range bit that doubles its unit, `force_up`, replica amplifier holding the dump node at `vc` |
| `filter` | `circuits/filter.sp` | 34 | R = 1.2 kΩ in series with C1 = 1.5 pF, C2 = 0.1 pF, preset transmission gates |
| `bias` | `circuits/bias.sp` | 13 | beta multiplier with start-up, 20 µA to the pump, `vlo`, `vmid`, `vhi` ladder |
| `outbuf` | `circuits/outbuf.sp` | 16 | eight matched output inverters, each loaded by a kit flop |
| `mdll` | `circuits/mdll.sp` | 656 | top level, with a dummy tap load on `u1`, `u2`, `u4`, `u5`, `u6` |

Every local net carries `cwire` (0.15 fF) times `wscale`. Resistors and capacitors are ideal and
scale with the corner's `rscale` and `cscale`. The sizing tables in `sizing/tables/` come from
`sizing/make_tables.py` (`make tables`).

## Timing

Take t = 0 as the rising edge of `p0` that starts the last ring cycle, with stage delay d = T/8. Every
tap inverts, so each edge is named at the ring node that causes it. The counter enters its last state
(1000 in both modes) on the `u0` edge at t = 0, and `en` covers the loop input `fb` (node `p7`) rising
at 7d. `sel` rises after the edge caused by `p3` rising (3d). Both `en` and `sel` are held until `u3`,
the other rail of the last stage, has fallen after the injected `p0` edge, so they end only after
`fb` has risen even when the reference injects early. A timer ends the hold when the ring's own edge
died in the multiplexer. The detector's UP flop is clocked by every `ref_pd` edge and cleared while
`ref_pd` is low, and its DN flop by the `u7` edge that marks `fb` rising, only while `en` is high.
While both flops are set, each window flag samples its own flop's output delayed by the flag
threshold, so the flags change 80 to 165 ps after the later input edge, near the rising edge of
`ref_clk`, and the logic takes them through its synchronizer.

## How the loop is verified

The `loop` bench is the `model` bench's script carried on. It makes the `model` bench's block runs at
the corner (bias ladder, filter, band search and curve, detector and pump, window-flag ladders and the
realignment run) and builds the same plant. It leaves out the noise runs and the model's figures,
which no loop figure uses, and then makes four runs of its own.

1. The calibration run places the stand-in ring's Nth edge on the transistor ring's own `u7` edges
   at the `vc` that the realignment run held.
2. The settling run closes the loop on transistors around the stand-in ring and counter, with the
   trim that the start-up sequence sets on the model's plant. It steps the reference by 20 ps and
   gives `lock_residual_ps` and the settled error.
3. The placed cycles carry the realignment run on at the settling run's filter levels with the
   detector held reset. Their reference edges are placed so that four cycles meet the settled error,
   and the run is made again from the same state until the last cycle lies within 0.2 ps of it and
   the ring drifts less than 0.1 ps a cycle there. The filter is moved by the few µV that this takes.
4. The transistor run starts from that cycle's ring and the settling run's pump, bias and filter.
   Its first two cycles are not judged. When the next three spread over 0.2 ps or lie over 1 ps from
   the settled error, the run is refused and prints nothing but `prestep_spread_ps` and
   `prestep_offset_ps`. An accepted run gives power, `hold_bad_cycles`, the pattern of the output
   periods and `agreement_pct` against the `model` bench's plant started from the run's own state.

The realignment run holds `vc` on the filter's capacitors, never on a source, and the detector is held
reset while it runs. No bench reads a run that another bench or an earlier run made, so the `loop`
bench pays for the `model` bench's block runs again.

The `tracking` bench makes the same block runs without the noise runs and the realignment run, so its
plant has no injection memory. It calibrates that plant in both modes at count errors of 0 and ±2 %
and gives the worst peaking of the tracking loop from the filter, pump and ring gain alone
(`tracking_peaking`). A case whose calibration fails stops the bench with no figure. The tenfold
zero resistor is planted against this short bench, so that the fault does not rerun the realignment
run and the noise runs at every corner.

## How phase spacing is measured

The `phases` bench holds the ring, taps, output buffers with a kit flop on every phase, the edge
counter and the reference buffer, with injection on, at 3.0 and 4.0 GHz. A search of free runs puts the
ring on the band and `vc` for N fref, a run of the counter alone gives its state a few cycles before
its last, and the held runs start from `.ic`. Short probe runs move the reference until it reaches the
multiplexer within 0.3 ps of the ring's own `p7` edge, so the figure holds no static phase error (the
`spe` bench gives that), and then one run covers the N output cycles around the injection: the cycle
that ends with the injected `ck0` edge and the N - 1 free cycles after it, which hold the reference's
falling edge.

In every one of those cycles each phase's rising edge is compared with the cycle's own `ck0` edge plus
k pitches, and the next cycle's `ck0` with eight pitches. The pitch is an eighth of the median period
of the cycles after the injection, which the loop would hold at T_ref/N. `worst_error_ps` is the
largest such error over every cycle, both modes and the seeds.

Mismatch is a threshold offset (`delvtrand`) of 15 mV/sqrt(nfin) sigma on every transistor of the
ring, taps, output buffers, counter, reference buffer and tap loads. Each block instance gets its own
seeded copy of its subcircuits (`measure/mismatch.py`), and the kit's reference driver and flops carry
none. CI runs seeds 1 to 5 at every corner and in both modes (`seeds` in `signoff/mdll.toml`), and
`make mismatch` runs seeds 1 to 20. Each seed's ring is moved to its own `vc` for N fref within 0.2 %,
as the loop would, because the bias mirrors' mismatch moves the whole ring by several per cent.

The `spacing` bench is the nominal run alone, at a 2 ps step. Its project rows hold the largest error
over the cycles that hold no reference edge to 1 ps, and each phase's median error over those cycles,
the spacing that every settled cycle repeats, to 0.5 ps. The dummy-multiplexer fault is aimed at the
second.

## How the static phase error is measured

The static phase error is the injected cycle's stage-0 interval less the free cycles', in lock, on
both rails. The `spe` bench holds the reference buffer, the ring at its lock point for 4.0 GHz with
its taps and loads, the multiplexer, the detector and the pump, with the ring's gain measured at the
corner. Three comparisons, each a run of its own, impose input errors around the detector's zero, and
the detector and pump offset is the error at zero net charge. The path differences (`ref` to `ref_pd`
against `p7` to `u7`, and the multiplexer's two paths on each rail) are added, and so is the shift that
the pump's ripple on `vc` gives the ring's Nth edge, from the charge's first moment at zero net charge,
the filter's R, C1 and C2 and the ring's gain. The nominal run repeats the comparisons with the pump at
0.28 and 0.38 V for `detector_pump_offset` and `offset_systematic`. Each seed gets its own lock point,
pump settling and three comparisons, and `worst_ps` is the largest magnitude over the seeds and rails.

## Simulation cost

Every row comes from the clean-clone CI run of commit d6a2664, with nothing else started on the
machine. It took 61 minutes of wall time on eight cores, with the benches running at once (the spec
3182 s and the faults 410 s). Each bench says its own CPU (its process and its simulators) when it
ends, and the table takes those figures. CPU per step is about twice as high while the cores are
shared as on a quiet machine. No bench shares a run with another, so the `loop` and `tracking` benches
make the `model` bench's block runs again, the `loop` bench without the noise runs and `tracking`
without the realignment run as well.

| Bench | Transistors | Time points | CPU a corner (tt, ss, ff) | µs per device-step |
|---|---|---|---|---|
| `loop`, with the `model` bench's block runs | 20 to 660 a run | | 26.51, 23.26, 38.28 min | |
| `model`, with the logic's cases | 20 to 660 a run | | 12.45, 10.13, 14.21 min | |
| `tracking` | 20 to 275 a run | | 3.70, 2.97, 4.05 min | |
| `phases`, nominal and seeds 1 to 5 in both modes | 571 a held run | about 5,200 a held run | 18.72, 18.73, 18.91 min | |
| `spe`, nominal and seeds 1 to 5 | 510 a run | 880 to 900 a comparison | 9.79, 7.47, 12.48 min | |
| `spacing` (2 ps step) | 571 a held run | about 2,600 a held run | 3.17, 2.87, 3.06 min | |
| `bands` (-40 and 125 °C) | 212 a run | | 3.98, 4.26, 6.00 min | |
| `sel_end` | 800 a run | | 1.85, 1.88, 2.11 min | |
| `detector`, UP left on, the flag run and two ladders | 244 and 275 a run | | 3.35, 3.18, 4.17 min | |
| `logic` (no corners) | | | 1.26 min | |

The faults rerun `tracking` at every corner in a patched copy (3.47, 3.08 and 3.72 minutes),
`spacing` at every corner (3.43, 3.24 and 2.94) and `logic` once (1.43). The whole `signoff run` came
to about 285 CPU-minutes: `loop` 88.1, `phases` 56.4, `model` 36.8, `spe` 29.7, `bands` 14.2,
`tracking` 10.7 and its fault 10.3, `detector` 10.7, `spacing` 9.1 and its fault 9.6, `sel_end` 5.8
and `logic` with its fault 2.7. The run of commit 2e01fda came to about 378, with the resistor fault
on the whole `model` bench (41.9) and the `loop` bench making its noise runs and figures. Both are over
the plan's 160 CPU-minutes, so `signoff/pending` lists it (`cpu-budget`). A two-core machine would
need close to the 120 minutes that CI may take.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `mdll.sp` |
| `benches/` | command benches (`bands.py`, `loop.py`, `model.py`, `tracking.py`, `logic.py`, `detector.py`, `spe.py`, `sel_end.py`, and `phases.py` for both the `phases` and `spacing` benches), the realignment run of the `model` bench and its placed cycles (`realign.py`), recorded runs (`dr1.py`, `dr2.py`, `curves.py`, configured in `review.toml`), the wire-load table's generator (`wires.py`), the settling run's stand-ins in `standins/` |
| `model/` | phase-domain model: the plant the logic closes its loops around, the cycle model, noise and parameter extraction |
| `logic/` | SystemVerilog logic at the reference rate, and its cocotb testbench in `tb/` |
| `measure/` | waveform measurements used by the benches |
| `sizing/` | gm/ID and delay tables and their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failures, recorded runs and plots |
| `tests/` | unit tests (`make unit`), test cases and planted faults |
