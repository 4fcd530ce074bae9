# gwaun-mdll datasheet

gwaun-mdll multiplies a 250 MHz reference to 4.0 GHz or 3.0 GHz in eight phases for the transmitter
of a quarter-rate serializer on ASAP7. The ring is realigned to the reference on every reference
edge, so the reference's phase reaches the output directly and the loop only trims the ring's
frequency. This release is a pre-layout schematic on the predictive ASAP7 models. The logic that
sequences start-up, band search and gain calibration, and the phase-domain model, are not built
yet, so the codes below are set from outside.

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

All figures come from schematic simulations in ngspice, run by `signoff run signoff/mdll.toml` in
the run named in each row, unless the row says otherwise.

| Parameter | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lowest band at 0.20 V, -40 / 125 °C | 0.56 / 1.91 GHz | stopped / 1.27 GHz | 0.84 / 2.72 GHz | at most 2.8 GHz | bands, commit 8c800de |
| Highest band at 0.45 V, -40 / 125 °C | 6.53 / 5.52 GHz | 5.03 / 4.22 GHz | 8.15 / 6.95 GHz | at least 4.2 GHz | bands, commit 8c800de |
| Smallest overlap of adjacent bands, -40 / 125 °C | 93.9 / 78.4 % | 89.0 / 77.7 % | 99.4 / 82.3 % | at least 10 % | bands, commit 8c800de |
| Band and lock point at 4.0 GHz | 7, 0.305 V | 0, 0.312 V | 15, 0.279 V | 0.20 to 0.45 V | loop, CI run of 3823147 |
| Ring gain at the lock point | 5.7 GHz/V | 3.5 GHz/V | 18 GHz/V | | loop, CI run of 3823147 |
| Pump code for a loop gain of 0.19 | 33 | 60 | 7 | 1 to 63 | loop, CI run of 3823147 |
| Lock residual, last ten cycles | 0.111 ps | 0.203 ps | 0.074 ps | at most 1 ps | loop settling run, CI run of 3823147 |
| Settled detector error | +5.8 ps | +9.5 ps | +3.1 ps | | loop settling run, CI run of 3823147 |
| Static offset at the ring | -0.32 ps | -2.18 ps | +1.65 ps | | loop transistor run, CI run of 3823147 |
| Supply power in lock at 4.0 GHz | 0.277 mW | 0.265 mW | 0.307 mW | at most 8 mW at tt | loop transistor run, CI run of 3823147 |
| Net UP after UP was left on | -31.7 ps | -31.5 ps | -31.4 ps | at most -15 ps | detector, CI run of 3823147 |

The lowest band's figure is an upper bound where the ring shows fewer than three edges in its 1.8 ns
window (`benches/ringcurve.py`), and "stopped" means no edge and less than half the supply of swing
in that window. A "stopped" end is entered as 0 GHz, which is not a bound: a ring slower than one
period in 3.6 ns could show the same.
The ring's own block figures (the tuning curves in `doc/tuning_curves.png`) and the loop's behaviour
are described in the README.

## Using the MDLL

Until the logic exists, you set the codes as the loop bench does (`benches/loop.py`):

1. Raise `bias_en` and set `mode`.
2. Choose the band whose ring runs nearest N × 250 MHz at `vc` = 0.333 V (binary search over the
   band code), and find the lock point on that band's curve.
3. Set `tr5..tr0` so that the per-cycle loop gain Icp·Kvco/(C·N·fref²) is about 0.19, with Kvco the
   ring's gain at the lock point and C = 1.6 pF.
4. Hold `vc` near its lock point (`preset_en` with `vlo`, `vmid` or `vhi`), raise `inj_en`, release
   the preset and raise `pd_en` in a low half of `ref_in`, after the pump's bias has settled (about
   15 ns after `bias_en`).

The detector is held reset while `pd_en` is low, and its UP flop is cleared while `ref_pd` is low, so
UP can never last into the next reference edge. The detector must not be enabled before injection has
aligned the ring and counter to the reference (two reference cycles), because an UP pulse with no
Nth edge in its cycle lasts the whole high half of the reference.

## Limitations

- The ring must start within about one stage delay of lock. A ring slower than that misses the
  `sel` window, is not realigned, and then looks fast to the detector, which drives it slower still
  (seen at ff when the preset was 5 % slow, `doc/failures.md`).
- `sel` and `en` end on the injected `p0` edge only (case R2 of the design review, open).
- The band, trim and preset codes must come from outside until the logic is built.
