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

RESULTS_TABLE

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
| `tr0` to `tr5` | in | pump current code, Icp about 1.7 µA per step |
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
DEVICE_TABLE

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

CPU_TABLE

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
