# gwaun-mdll datasheet

gwaun-mdll multiplies a 250 MHz reference to 4.0 GHz or 3.0 GHz in eight phases for the transmitter
of a quarter-rate serializer on ASAP7. The ring is realigned to the reference on every reference
edge, so the reference's phase reaches the output directly and the loop only trims the ring's
frequency. This release is a pre-layout schematic on the predictive ASAP7 models. The logic in
`logic/` sequences start-up, band search and gain calibration; it has been simulated around the
phase-domain model, not with the transistor loop.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply `vdd` | 0.665 to 0.735 V (0.70 V nominal) |
| Temperature | -40 to 125 °C |
| Reference | 250 MHz, driven by a kit buffer through about 200 Ω |
| Output | 4.0 GHz (`mode` = 1, N = 16) or 3.0 GHz (`mode` = 0, N = 12), eight phases 45° apart |
| Load | one `DFFHQNx1_ASAP7_75t_R` clock pin and its wiring on each phase |
| Control voltage `vc` | 0.20 to 0.45 V |

## Measured performance

Figures come from the clean-clone CI run of commit d6a2664 (`signoff run signoff/mdll.toml`).
"Schematic" rows are transistor simulations in ngspice, "model" rows come from the phase-domain model
with parameters from schematic block runs at the same corner.

| Parameter | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest band at 0.20 V, -40 / 125 °C | 0.49 / 0.83 GHz | 0.83 / 0.51 GHz | 0.48 / 1.03 GHz | at most 2.8 GHz | bands, schematic |
| Highest band at 0.45 V, -40 / 125 °C | 9.32 / 9.53 GHz | 8.60 / 8.49 GHz | 9.95 / 10.42 GHz | at least 4.2 GHz | bands, schematic |
| Ring gain ratio between `vlo` and `vhi`, worst band | 1.31 | 1.19 | 1.40 | at most 1.5 | bands, schematic |
| Band and lock point at 4.0 GHz | 3, 0.336 V | 3, 0.329 V | 2, 0.318 V | 0.20 to 0.45 V | model bench's curve runs, schematic |
| Pump trim in 0.16 µA units, set by the start-up sequence | 72 | 100 | 39 | 1 to 254 | model |
| Lock residual, last ten cycles | 0.077 ps | 0.168 ps | 0.013 ps | at most 1 ps | loop settling run, schematic with behavioural ring and counter |
| Settled detector error | +0.59 ps | +0.73 ps | +1.60 ps | | loop settling run, as above |
| Injection memory, four cycles | +0.086 | -0.075 | +0.071 | -0.1 to 0.1 (project) | loop realignment run, schematic |
| Transistor run, spread of the three judged cycles before the step | 0.19 ps | 0.16 ps | 0.11 ps | at most 0.2 ps, else refused | loop transistor run, schematic |
| Bad cycles after a 20 ps reference step | 1 | 0 | 1 | 0 | loop transistor run, schematic |
| Model against transistors after the step | 80.7 % | 60.8 % | 180.3 % | at most 20 % | loop transistor run and model |
| Systematic offset at the ring | -1.47 ps | +2.02 ps | -1.85 ps | -1 to 1 ps (project) | spe nominal comparisons, schematic |
| Static phase error without mismatch (injected less free interval) | +1.24 ps | -1.83 ps | +1.64 ps | | spe, schematic |
| Static phase error, worst of seeds 1 to 5 (seed 5 at each corner) | 27.47 ps | 20.37 ps | 42.28 ps | at most 4 ps | spe, schematic |
| Phase spacing error without mismatch, 4.0 / 3.0 GHz | 4.73 / 13.84 ps | 4.27 / 4.30 ps | 6.45 / 13.46 ps | at most 1 ps (project) | phases, schematic |
| Phase spacing error, worst of seeds 1 to 5 | 15.46 ps | 5.82 ps | 15.11 ps | at most 3 ps | phases, schematic |
| Steady phase spacing without mismatch | 0.08 ps | 0.19 ps | 0.05 ps | at most 0.5 ps (project) | spacing, schematic |
| Supply power in lock at 4.0 GHz | 5.99 mW | 5.54 mW | 6.50 mW | at most 8 mW at tt | loop transistor run, schematic |
| Free output period spread in lock | 4.83 ps | 4.25 ps | 6.96 ps | at most 0.2 ps (project) | loop transistor run, schematic |
| Reference spur from the `p0` edges | -31.7 dBc | -36.3 dBc | -27.0 dBc | at most -40 dBc (stretch) | loop transistor run, schematic |
| Reference spur, model | -57.8 dBc | -54.0 dBc | -54.1 dBc | at most -40 dBc (stretch) | model |
| Jitter-transfer bandwidth, tracking loop (note below) | 8.09 MHz | 7.00 MHz | 8.18 MHz | 6 to 12 MHz | model with the measured injection memory |
| Jitter peaking, tracking loop (note below) | 0 dB | 0 dB | 0 dB | at most 1 dB | model, as above |
| Random jitter, 10 kHz to 125 MHz | 0.81 ps | 0.76 ps | 0.87 ps | at most 4 ps | model estimate, as above |
| Lock time from cold start | 1.600 µs | 1.592 µs | 1.608 µs | at most 2 µs | model with the logic, as above |
| Window flag threshold, late / early | 33.5 / 34.5 ps | 55.5 / 62.5 ps | 21.5 / 22.5 ps | 20 to 70 ps (project) | detector ladders, schematic |
| Small-error cycles that leave a flag high | 0 | 0 | 0 | 0 (project) | detector flag run, schematic |

The jitter-transfer rows give the frequency-tracking loop, from the reference's phase to the phase
that the ring accumulates between injections. From the reference to the outputs the transfer is
close to one at all offsets, so the reference's jitter reaches the outputs unfiltered.

The lowest band's figure is an upper bound where the ring shows fewer than three edges in its 2.4 ns
window (`benches/ringcurve.py`). The injection's memory is measured with `vc` held on the filter's
capacitors and the detector held reset, a few tens of ps from the settled error at tt and ff.
`signoff/pending` lists every row that is not met, with its reason.

## Wire loads

Nothing is drawn on ASAP7, so in place of a layout plot `doc/wire_loads.md` gives every row's figure
at every corner with the estimated wire loads at `wscale` 1 and doubled, its margin at both and the
change. It is generated by `make wires` (`benches/wires.py`). With doubled wire loads the model bench's
pump noise run finds no operating point at ff, and at ss the memory (-0.135 ps/ps), the jitter-transfer
bandwidth (5.45 MHz), the cold start and the detector and pump offset (-1.15 ps) miss their limits.
`signoff/pending` lists them under `wires-` keys.

## Using the MDLL

The logic (`logic/mdll_logic.sv`) runs at the reference rate from `ref_clk` and does the following
after reset:

1. It raises `bias_en` and waits for the bias with `vc` at `vmid`. It then picks the band by a binary
   search at `vmid`, counting ring edges over 16 reference cycles, and checks the band's range at
   `vlo` and `vhi` over 32 cycles, stepping a band where the target lies outside it.
2. It presets `vc` to the highest level below the target and releases it with a first kick of
   `force_up`, counts 64 cycles, gives a counted kick of 1 to 8 cycles at a code of 24 to 127, and
   counts again. The trim is set from the count change so that the loop's gain Icp·Kvco/(C·N·fref²)
   is 0.19 a cycle. One code of `force_up` gives 0.85 of the detector's charge slope, so the count
   aims at 0.85 of that (`GAIN_Q8` in `logic/sequencer.sv`). A trim of more than 127 units sets the
   range bit and halves the code, rounded, and a trim of more than 254 units ends in `cal_fail`.
   The trim holds the loop's bandwidth at the temperature and supply at which the sequence ran. A
   later change of either moves the loop's gain with the ring's, so write `mode` to run the sequence
   again after such a change.
3. It closes the loop from the level nearest above the target with `inj_en` and `pd_en` raised, and
   `lock_monitor.sv` flags lock after 32 cycles with a correct edge count and quiet window flags.

You can force the band (`band_force`) and the trim (`trim_force`) from the registers. A ring that
cannot reach N·fref in any band ends in `cal_fail`.

The pump's current is the trim code times 0.16 µA times 1 + `trr`, so the range bit doubles the unit.
The reference mirror's device `Nref` in `circuits/cp.sp` sets the unit.

| Register | Address | Bits |
|---|---|---|
| `mode` | 0 | 0: `mode` (0 for N = 12, 1 for N = 16); a write restarts the band search |
| `band` | 1 | 3:0 band code, 4: `band_force`, 5: `trim_force` |
| `trim` | 2 | 6:0 trim code, 7: range bit `trr`; reads the trim in use |
| `status` | 3 | `bias_ok`, `band_done`, `cal_done`, `cal_fail`, `lock`, `lost` from bit 0; a write clears `lost` |

## Limitations

- The transistor loop answers a 20 ps reference step with an error that, at tt and ff, lies further
  from lock in the second cycle after the step than in the first, and at ss it alternates for about
  six cycles. The model does not reproduce either (80 to 179 % against the 20 % agreement), because a
  reference edge that arrives with the ring's own Nth edge moves that edge and the model leaves this
  out.
- The systematic offset at the ring is up to 2 ps, because the multiplexer's path from `ref` tracks
  its path from `p7` differently at ss than at tt and ff.
- In lock the output period that holds the reference's falling edge is about 4 ps short, which gives
  a reference spur of -27 to -36 dBc at the ring.
- The select hand-over delays `ck180` by up to 14 ps in the output cycle before each injection at
  3.0 GHz, and with mismatch the phases lie up to 18 ps from ideal spacing over 20 seeds, against 3 ps.
- The pump's replica amplifier offset moves the static phase error by up to 42 ps with mismatch,
  against 4 ps.
- With every band at 0.3 of its frequency, the ss plant still reaches 4.0 GHz inside the `vc`
  window, so the logic's case for a ring that cannot reach its target does not end in `cal_fail` at ss.
