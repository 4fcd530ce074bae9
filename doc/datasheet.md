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

Figures come from the clean-clone CI run of commit c16bf7c (`signoff run signoff/mdll.toml`). "Schematic" rows are transistor simulations in ngspice, "model" rows come
from the phase-domain model with parameters from schematic block runs at the same corner.

| Parameter | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lowest band at 0.20 V, -40 / 125 °C | 0.49 / 0.83 GHz | 0.83 / 0.51 GHz | 0.48 / 1.03 GHz | at most 2.8 GHz | bands, schematic |
| Highest band at 0.45 V, -40 / 125 °C | 9.32 / 9.53 GHz | 8.60 / 8.49 GHz | 9.95 / 10.42 GHz | at least 4.2 GHz | bands, schematic |
| Ring gain ratio between `vlo` and `vhi`, worst band | 1.31 | 1.19 | 1.40 | at most 1.5 | bands, schematic |
| Band and lock point at 4.0 GHz | 3, 0.336 V | 3, 0.329 V | 2, 0.318 V | 0.20 to 0.45 V | loop, schematic |
| Ring gain at the lock point | 23.5 GHz/V | 18.6 GHz/V | 31.5 GHz/V | | loop, schematic |
| Pump code for a loop gain of 0.19 | 45 | 59 | 24 | 1 to 63 | loop, schematic |
| Lock residual, last ten cycles | 0.093 ps | 0.104 ps | 0.067 ps | at most 1 ps | loop settling run, schematic with behavioural ring and counter |
| Settled detector error | +0.44 ps | +0.66 ps | +1.27 ps | | loop settling run, as above |
| Bad cycles after a 20 ps reference step | 0 | 3 | 7 | 0 | loop transistor run, schematic |
| Systematic offset at the ring | -1.57 ps | +1.98 ps | -1.90 ps | -1 to 1 ps (project) | offset, schematic |
| Supply power in lock at 4.0 GHz | 5.98 mW | 5.52 mW | 6.49 mW | at most 8 mW at tt | loop transistor run, schematic |
| Jitter-transfer bandwidth | 7.16 MHz | 7.07 MHz | 7.35 MHz | 6 to 12 MHz | model |
| Jitter peaking | 0 dB | 0 dB | 0 dB | at most 1 dB | model, as above |
| Random jitter, 10 kHz to 125 MHz | 0.85 ps | 0.90 ps | 0.70 ps | at most 4 ps | model estimate, as above |
| Lock time from cold start | 1.608 µs | 1.608 µs | 1.604 µs | at most 2 µs | model with the logic, as above |

The lowest band's figure is an upper bound where the ring shows fewer than three edges in its 1.8 ns
window (`benches/ringcurve.py`). `signoff/pending` lists every row that is not met, with its reason.

## Using the MDLL

The logic (`logic/mdll_logic.sv`) runs at the reference rate from `ref_clk` and does the following
after reset:

1. It raises `bias_en` and waits for the bias with `vc` at `vmid`. It then picks the band by a binary
   search at `vmid`, counting ring edges over 16 reference cycles, and checks the band's range at
   `vlo` and `vhi` over 32 cycles, stepping a band where the target lies outside it.
2. It presets `vc` to the highest level below the target and releases it with a lead kick of
   `force_up`, counts 64 cycles, gives a counted kick of 1 to 8 cycles at a code of 12 to 63, and
   counts again. The trim is set from the count change so that Icp·Kvco/(C·N·fref²) is 0.19.
3. It closes the loop from the level nearest above the target with `inj_en` and `pd_en` raised, and
   `lock_monitor.sv` flags lock after 32 cycles with a correct edge count and quiet window flags.

You can force the band (`band_force`) and the trim (`trim_force`) from the registers. A ring that
cannot reach N·fref in any band ends in `cal_fail`.

## Limitations

- At ss the error alternates in sign for several cycles after a reference phase step, because the
  first period of each injected cycle moves with the ring's own edge. At ff the loop settles for more
  than ten cycles after a step from the transistor run's start.
- The systematic offset at the ring is up to 2 ps, because the multiplexer's path from `ref` tracks
  its path from `p7` differently at ss than at tt and ff.
- In lock the output period that holds the reference's falling edge is about 4 ps short.
- The pump code lands at 59 of 63 at ss, so the range has about 6 % left there.
