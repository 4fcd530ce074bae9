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
run of commit 3823147, whose circuits and benches are those of this commit.

| Row | Limit | Worst figure | Where | Run, source |
|---|---|---|---|---|
| `band_low` | at most 2.8 GHz | 2.720 GHz | ff, 125 °C | `bands`, CI run, schematic |
| `band_high` | at least 4.2 GHz | 4.214 GHz | ss, 125 °C | `bands`, CI run, schematic |
| `band_overlap` | at least 10 % | 64.0 % | ss, -40 °C | `bands`, CI run, schematic |
| `band_low_margin` (project) | at most 2.66 GHz | 2.720 GHz, not met | ff, 125 °C | `bands`, CI run, schematic |
| `band_high_margin` (project) | at least 4.41 GHz | 4.214 GHz, not met | ss, 125 °C | `bands`, CI run, schematic |
| `ring_gain_ratio` (project) | at most 1.5 | 12.6, not met | ss, -40 °C | `bands`, CI run, schematic |
| `edge_band_margin` (project) | at least 1 | 0, not met | tt, ss and ff | `bands`, CI run, schematic |
| `lock_typical` | at most 1 ps | 0.111 ps | tt | `loop` settling run, CI run, schematic with behavioural ring and counter |
| `lock` | at most 1 ps | 0.203 ps | ss (tt 0.111, ff 0.074) | `loop` settling run, CI run, schematic with behavioural ring and counter |
| `hold_typical` | 0 | 0 | tt | `loop` transistor run, CI run, schematic |
| `hold` | 0 | 1, not met | ff (tt 0, ss 0) | `loop` transistor run, CI run, schematic |
| `power` | at most 8 mW | 0.277 mW | tt | `loop` transistor run, CI run, schematic |
| `detector_stuck_up` (project) | at most -15 ps | -31.39 ps | ff (tt -31.73, ss -31.52) | `detector`, CI run, schematic |
| `jtf_bandwidth` | 6 to 12 MHz | 10.38 MHz | ss (tt 10.37) | `model`, CI run, model |
| `jtf_peaking` | at most 1 dB | 0.000 dB | tt and ss | `model`, CI run, model |
| `jitter` | at most 4 ps | 2.04 ps, an estimate | ss (tt 1.27) | `model`, CI run, model from `.noise` and impulse sensitivity |
| `lock_time` | at most 2 µs | not printed, not met | | `model`, CI run: the cold start around the plant fitted to this ring does not lock every ring phase |
| `reference_spur` (stretch) | at most -40 dBc | -29.8 dBc | ss (tt -32.7) | `model`, CI run, model |
| `logic_failures` | 0 | 0 | | `logic`, CI run, model |
| `logic_cases` | at least 7 | 10 | | `logic`, CI run, model |

In lock the settled detector error is +5.81 ps at tt, +9.48 ps at ss and +3.15 ps at ff (settling
run), and the static offset at the ring is -0.32 ps at tt, -2.18 ps at ss and +1.65 ps at ff
(transistor run). The free output periods spread 0.85, 1.44 and 0.84 ps from their median. These are
the first ring's and pump's, because their repairs are not landed. The redrawn blocks are kept on the
branch `redraw` until the whole loop closes on them (`doc/runs.md`). At ff the
model bench stops, because the first ring's top band is already above 4.0 GHz at the lowest point of
its curve run.

The rows `phase_spacing`, `static_phase_error`, `model_agreement` and the flow's rows have no bench
yet. `signoff/pending` gives the reason for every row that is not met, with its figure.

The tuning curves at tt (`make curves`, commit 8c800de, schematic):

![tuning curves](doc/tuning_curves.png)

The lock transient at tt (clean-clone CI run of commit 7bdd31a, schematic): the detector is enabled
at the dotted line with the ring 1 % slow, and the reference steps 20 ps late at 80 ns.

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
make demo    # typical-corner closed loop, writes doc/lock_transient.png
make test    # unit tests, then signoff run signoff/mdll.toml
```

`make demo` takes about an hour of one core, and `make test` longer (see the CPU table). While you
work on one bench, run it at one corner with `signoff sim signoff/mdll.toml BENCH --corner tt`.
`make closure STANDIN=counter,pfd` closes the loop with behavioural stand-ins for the named blocks
(`benches/standins/`), which is how the loop was first closed.

| Target | What it runs |
|---|---|
| `make loop CORNER=ss` | the `loop` bench at one corner: settling run and transistor run |
| `make loop-full CORNER=ss` | the whole 45-cycle transistor loop, about an hour a corner |
| `make model CORNER=ss` | block runs at the corner, then the phase-domain model |
| `make logic` | the logic in Icarus around the plant model, with its reset test |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| `ref_in` | in | 250 MHz reference |
| `ck0` to `ck315` | out | eight phases, `ck(45k)` in phase with ring node `pk` |
| `mode` | in | 1 for N = 16 (4.0 GHz), 0 for N = 12 (3.0 GHz) |
| `b0` to `b3` | in | ring band code, 0 fastest |
| `tr0` to `tr5` | in | pump current code, Icp proportional to the code (about 0.32 µA a step) |
| `pd_en` | in | detector enable; low holds both detector flops reset |
| `inj_en` | in | injection enable; gates `sel` only |
| `force_up` | in | adds one UP current while high |
| `bias_en` | in | bias enable |
| `preset_en`, `ps0`, `ps1` | in | tie `vc` to `vlo` (00), `vmid` (01) or `vhi` (10) |
| `ref_clk` | out | buffered reference for the logic |
| `wrap`, `g0` to `g3` | out | last-state window and Gray state of the edge counter |
| `lk_early`, `lk_late` | out | detector error over about 20 ps, ring early or late |
| `vc` | analog | control voltage, 0.20 to 0.45 V |
| `vdd`, `vss` | supply | 0.7 V |

## Blocks

| Block | File | Transistors | Function |
|---|---|---|---|
| `refbuf` | `circuits/refbuf.sp` | 26 | reference buffer: `ref`, `refb` to the multiplexer, `ref_pd` delayed by a tap and buffer to the detector, `ref_clk` |
| `ring` | `circuits/ring.sp` | 148 | four current-starved pseudo-differential stages, injection multiplexer in stage 0 with select devices on both sides of each data pair and dummies in stages 1 to 3, 4-bit capacitor band on every node, degenerated V-to-I converter with no floor current |
| `taps` | `circuits/taps.sp` | 32 | inverting tap and equal internal buffer on every ring node |
| `counter` | `circuits/counter.sp` | 139 | TSPC Gray mod-16 or mod-12 edge counter, `en` and `sel` held until `u3` falls, tapered select drivers, `wrap`, `g[3:0]` |
| `pfd` | `circuits/pfd.sp` | 100 | gated tri-state detector with reset delay, UP cleared while `ref_pd` is low, window flags |
| `cp` | `circuits/cp.sp` | 41 | steered charge pump, 6-bit binary trim, `force_up`, replica amplifier holding the dump node at `vc` |
| `filter` | `circuits/filter.sp` | 34 | R = 1.2 kΩ in series with C1 = 1.5 pF, C2 = 0.1 pF, preset transmission gates |
| `bias` | `circuits/bias.sp` | 13 | beta multiplier with start-up, 20 µA to the pump, `vlo`, `vmid`, `vhi` ladder |
| `outbuf` | `circuits/outbuf.sp` | 16 | eight matched output inverters, each loaded by a kit flop |
| `mdll` | `circuits/mdll.sp` | 559 | top level, with a dummy tap load on `u1`, `u2`, `u4`, `u5`, `u6` |

Every local net carries `cwire` (0.15 fF) times `wscale`. Resistors and capacitors are ideal and
scale with the corner's `rscale` and `cscale`. The sizing tables in `sizing/tables/` come from
`sizing/make_tables.py` (`make tables`).

## Timing

Take t = 0 as the rising edge of `p0` that starts the last ring cycle, with stage delay d = T/8. Every
tap inverts, so each edge is named at the ring node that causes it. The counter enters its last state
(1000 in both modes) on the `u0` edge at t = 0, and `en` covers the loop input `fb` (node `p7`) rising
at 7d. `sel` rises after the edge caused by `p3` rising (3d) and falls when `en` falls after the
injected `p0` edge (8d). The detector's UP flop is clocked by every `ref_pd` edge and cleared while
`ref_pd` is low, and its DN flop by the `u7` edge that marks `fb` rising, only while `en` is high.

## Simulation cost

CPU time was measured while other simulations kept the machine's eight cores busy, at 22 to 32 µs
per device-step against 19 to 27 µs on a quiet machine, so these are upper figures. Every row comes
from the clean-clone CI run of commit 3823147, which took 22 minutes of wall time and 72 CPU-minutes
in all.

| Bench | Transistors | Time points | CPU a corner | µs per device-step |
|---|---|---|---|---|
| `loop`, fitting, realignment, calibration and pump runs | 196 to 503 | | 1.9 to 2.5 min | |
| `loop`, settling run and the pump's bias run | 208 (stand-ins for ring and counter) | 22,500 to 55,000 | 1.8 (tt, ss) and 4.5 (ff, two attempts) min | 22 to 23 |
| `loop`, transistor run | 503 | 26,600 to 26,900 | 5.5 to 6.4 min | 25 to 28 |
| `loop`, whole bench | | | 9.3 (tt), 9.2 (ss), 13.4 (ff) min | |
| `bands` (one temperature) | 196 a run | 30,300 to 51,000 | 2.8 to 5.3 min | 24 to 32 |
| `model` (one corner) | 20 to 400 a run | | 1.9 min, of which 1.75 in ngspice | |
| `logic` (no corners) | | | 1.0 min | |
| `detector` (one corner) | 135 | 29,200 | 1.4 to 1.5 min | |

The two faults rerun `model` at every corner and `logic` once. The whole `signoff run` came to about
72 CPU-minutes: `loop` 32, `bands` 21, `model` with its fault 12, `detector` 4.4 and `logic` with its
fault 2.3.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `mdll.sp` |
| `benches/` | command benches (`bands.py`, `loop.py`, `model.py`, `logic.py`, `detector.py`), recorded runs (`dr1.py`, `dr2.py`), the settling run's stand-ins in `standins/` |
| `model/` | phase-domain model: the plant the logic closes its loops around, the cycle model, noise and parameter extraction |
| `logic/` | SystemVerilog logic at the reference rate, and its cocotb testbench in `tb/` |
| `measure/` | waveform measurements used by the benches |
| `sizing/` | gm/ID and delay tables and their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failures, recorded runs and plots |
| `tests/` | unit tests (`make unit`), test cases and planted faults |
