# Design failures

Each entry gives the symptom, the cause and the fix. All runs are schematic simulations in ngspice
on the ASAP7 models.

## Blocks

**Ring too slow at ss and too fast at ff.** The first ring reached only 3.64 GHz at its top band at ss
and 125 °C, and 2.81 GHz at its bottom band at ff and 125 °C. The band range was too narrow and the
data devices too slow. The data and select devices are now slvt, the band's unit capacitor is 0.18 fF
and the V-to-I mirror ratio is 24:4.

**Counter skipped a state in the 12 mode.** The sequence went 1110 to 1000, skipping 1010. Next-state
logic inside the TSPC input stage coupled charge onto a floating node and discharged the evaluate
node within the cycle. The next-state logic is now static, in front of a plain TSPC flop.

**`sel` fell too late.** In the first counter `sel` fell 99 ps (11.2 d) after `u0` at tt. The decode
chain had too many stages on loaded nodes. `en` now comes from a flop that registers the next-state
decode, and the select path is lvt.

**Detector flags never set, then disturbed the detector.** The window was too narrow for a 2-fin pass
gate against its keeper, and sampling the flop's internal node directly cut the late side's reset
pulse from 39 to 30 ps. The flag window is now "exactly one flop set", read through an isolating
inverter.

**Slow reference edge.** `ref` had an 18 ps edge at ss behind an output pass gate. The pass gate now
sits in front of the driver.

**Pump trim compressed.** Code 63 gave 62 µA because the enable switches sat on the drains and acted
as followers. They now sit at the sources of their bits. A matching always-on switch under the PMOS
diode keeps the up and down ratio independent of code.

**Pump bias too slow after enable.** The replica amplifier's output took 64 ns to settle, longer than
the 50 ns bias wait. A larger tail and a smaller compensation capacitor bring it to 11 to 15 ns.

**`vmid` too low.** An 8-fin rvt ladder switch dropped 39 mV. It is now a 16-fin slvt switch.

## Simulation

**Kit cells in the extracted view.** The kit's extracted buffer (`BUFx2_ASAP7_75t_R`) holds a 10 µΩ
parasitic resistor. With it the loop needed 8 to 20 Newton iterations a time step in place of 4, and
a static low input alone took 73,000 iterations for 1 ns. The kit's extracted flop doubled the loop's
CPU time (14.8 s against 7.4 s for 0.4 ns). The kit cells that drive and load the MDLL in the benches
are now simulated from the kit's schematic netlist, as the MDLL's own blocks are, and the flop's
wiring is added back as 0.25 fF on its clock pin (0.470 fF against 0.217 fF of clock-pin charge per
volt, measured at tt).

**No DC operating point.** The TSPC counter's dynamic nodes, the filter's NAND stacks and the bias
start-up have no operating point that ngspice finds. Every transient bench starts from `.ic` with
`uic`, as a ring bench must anyway.

**Start-up charge on `vc`.** With the detector enabled from power-up, the first reference edges set UP
before the counter was aligned and before the pump's bias had settled, and pumped `vc` 38 mV above its
preset. The loop bench now enables the detector in the fourth reference cycle.

**Loop at ff ran away from a slow start.** At ff the slowest band reaches 4.0 GHz only near
`vc` = 0.28 V, where its curve is steep (20 GHz/V). The loop bench fitted the curve at 0.293, 0.333
and 0.373 V and extrapolated below them, so the preset that was meant to be 1 % slow was 4.8 % slow.
The reference then arrived before `sel`, the ring was not realigned, and stalled at the multiplexer
until the next reference edge. The detector saw that stalled ring as fast, DN pulled `vc` down and
the ring stopped. The bench now refits the curve around its own estimate until the lock point lies
within its fitted points. The underlying limit (no pull-in from a ring slower than the `sel` window)
is written in the datasheet.

**Band bench took hours at -40 °C.** At 0.20 V and -40 °C the slow bands need tens of ns for three
edges, and each such run cost minutes. A ring too slow for three edges in the 1.8 ns window is now
entered at the upper bound that its edge count allows, which can only raise a band's lower end and
lower the overlap.

**Band figures of 0 GHz.** The band bench divided `band_ends`' figures, already in GHz, by 1e9 again,
and the band measurement refused a stopped ring's 0 Hz lower end as a unit error. Both showed in the
clean-clone CI run of commit 7bdd31a. The bench now prints the figures as they come, and a lower end
of exactly 0 is accepted as a stopped ring (`tests/test_bands.py`).
