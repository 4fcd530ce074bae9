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
with estimated wire loads, simulated in ngspice on the kit's models.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| `band_low` | at most 2.8 GHz | 2.721 GHz | ff, 125 °C | bands at every corner, commit 8c800de |
| `band_high` | at least 4.2 GHz | 4.218 GHz | ss, 125 °C | bands at every corner, commit 8c800de |
| `band_overlap` | at least 10 % | 77.7 % | ss, 125 °C | bands at every corner, commit 8c800de |
| `lock_typical` | at most 1 ps | 0.117 ps | tt | clean-clone CI run of commit 7bdd31a |
| `lock` | at most 1 ps | 0.220 ps | ss (tt 0.117, ff 0.009) | clean-clone CI run of commit 7bdd31a |
| `power` | at most 8 mW | 0.276 mW | tt | clean-clone CI run of commit 7bdd31a |
| `detector_stuck_up` (project row) | at most -15 ps | -31.4 ps | ff (tt -31.7, ss -31.5) | clean-clone CI run of commit 7bdd31a |

Every figure is from the schematic. The rows `phase_spacing`, `static_phase_error`,
`jtf_bandwidth`, `jtf_peaking`, `jitter`, `lock_time`, `model_agreement`, the logic's and the flow's
rows have no bench yet, and the stretch row `reference_spur` is not measured. In lock the detector
error settles at +5.1 ps at tt and +7.8 ps at ss (the ring's Nth edge after the reference), which is a
systematic offset that the `spe` bench will have to account for against its 4 ps limit (+2.8 ps at ff).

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

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| `ref_in` | in | 250 MHz reference |
| `ck0` to `ck315` | out | eight phases, `ck(45k)` in phase with ring node `pk` |
| `mode` | in | 1 for N = 16 (4.0 GHz), 0 for N = 12 (3.0 GHz) |
| `b0` to `b3` | in | ring band code, 0 fastest |
| `tr0` to `tr5` | in | pump current code, Icp proportional to the code (designed for about 1.6 µA a step) |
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
| `refbuf` | `circuits/refbuf.sp` | 20 | reference buffer: `ref`, `refb` to the multiplexer, `ref_pd` delayed by a tap and buffer to the detector, `ref_clk` |
| `ring` | `circuits/ring.sp` | 132 | four current-starved pseudo-differential stages, injection multiplexer in stage 0 and dummies in stages 1 to 3, 4-bit capacitor band on every node, V-to-I converter with no floor current |
| `taps` | `circuits/taps.sp` | 32 | inverting tap and equal internal buffer on every ring node |
| `counter` | `circuits/counter.sp` | 113 | TSPC Gray mod-16 or mod-12 edge counter, `en`, `sel`, `selb`, `wrap`, `g[3:0]` |
| `pfd` | `circuits/pfd.sp` | 96 | gated tri-state detector with reset delay, UP cleared while `ref_pd` is low, window flags |
| `cp` | `circuits/cp.sp` | 33 | charge pump, 6-bit binary trim, `force_up`, replica amplifier holding UP and DN equal |
| `filter` | `circuits/filter.sp` | 34 | R = 600 Ω in series with C1 = 1.5 pF, C2 = 0.1 pF, preset transmission gates |
| `bias` | `circuits/bias.sp` | 13 | beta multiplier with start-up, 20 µA to the pump, `vlo`, `vmid`, `vhi` ladder |
| `outbuf` | `circuits/outbuf.sp` | 16 | eight matched output inverters, each loaded by a kit flop |
| `mdll` | `circuits/mdll.sp` | 499 | top level, with a dummy tap load on `u1`, `u2`, `u4`, `u5`, `u6` |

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

CPU time was measured in the clean-clone CI run of commit 7bdd31a, with all eight cores of the
machine busy, so a run alone is faster. An 18-transistor ring alone ran at 19 µs per device-step.

| Bench | Transistors | Time points | CPU a corner | µs per device-step |
|---|---|---|---|---|
| `loop` (one corner) | 695 | 181,400 | 57 min, plus 5 min of ring-curve runs | 27 |
| `bands` (one temperature) | 388 | 32 runs of 3,012 | 14 to 15 min | 22 to 25 |
| `detector` (one corner) | 135 | 29,200 | 1.0 to 1.2 min | 15 to 18 |

The whole loop takes about an hour a corner, twice the 30 minutes allowed. A full `signoff run`
needs about 280 CPU-minutes: about 90 minutes on eight cores, where the last loop to start sets the
end, and more than the 120 minutes that CI allows on two cores. The next step is the two-run
replacement of the whole loop: a settling run with a behavioural ring and counter fitted to their
benches at the corner, and ten reference cycles on transistors alone, started in lock.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the top level `mdll.sp` |
| `benches/` | command benches (`bands.py`, `loop.py`), recorded runs (`dr1.py`, `dr2.py`), behavioural stand-ins |
| `measure/` | waveform measurements used by the benches |
| `sizing/` | gm/ID and delay tables and their generator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failures, recorded runs and plots |
| `tests/` | unit tests (`make unit`), test cases and planted faults |
