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

**Window flags kept the last large error.** `pfd_flag` wrote its store only while the window (one
flop set, the other not) was open, and a window shorter than about 100 ps at tt never turned its pass
gates on. After a large error of either sign, and from power-up, a flag stayed high through every
small error: the detector bench's flag run found 13 of 13 cycles within 5 ps with a flag high at tt,
ss and ff, so the lock monitor could never have declared lock. The plant's fixed 20 ps window, with no
memory, hid it from the model and the logic's cases. Each flag is now a master-slave latch that takes
its own flop's output, delayed by the threshold, while both flops are set, so every comparison writes
both flags. The first samplers kept 2 to 8 ps of hysteresis near the threshold, because the slave's old
level kicked back through its pass gate into the master and the master's old level lifted the delay
line's last node when it opened. A clocked-inverter slave, a 4-fin last stage and a light master bring
it to 0 to 4 ps. The first such flag hung a 3-fin inverter on each flop output in place of the former
window gates, which changed the pump's switch glitch at power-up enough to move the realignment run's
held `vc` by 32 µV and the injection memory at tt from +0.084 to +0.104 ps/ps, over its 0.1 limit. The
former window gates now stay as dummy loads, with a 1-fin first stage, and the memory is +0.085 again.
A threshold of 11.5 ps at ff then made the logic drop lock
during a 1 % reference step at 0.7 times the calibrated trim, because the lock monitor's 8 flagged
cycles were sized for a 20 ps window. Two more inverter stages lift the threshold to 21.5 ps at ff,
and 55.5 to 62.5 ps at ss, since every gate delay in the path is 2.6 to 2.8 times longer there.
Trap integration stopped the flag runs at ff on a too-small step at an input edge, so they use Gear.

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

**CI over its time.** The window-flag latches nearly doubled the detector (244 transistors with the
pump, from 146), and every run that holds it grew with it (in `model` bench runs of both versions at
tt, made here with other runs on the machine, the realignment run took 410 against 320 s of CPU and the
detector and pump run 74 against 43 s). The flag ladders added
65 s a corner to each of the `model`, `loop` and resistor-fault runs. The clean-clone CI of commit
2e01fda then came to about 378 CPU-minutes, and CI on a smaller machine did not end within its
120 minutes. The `loop` bench now leaves out the `model` bench's noise runs and figures, which no
loop figure uses (about 3 CPU-minutes a corner), and the tenfold zero resistor is planted against
the new `tracking` bench, which leaves out the realignment run as well (3.70 against 12.45
CPU-minutes at tt in the CI run of commit d6a2664). The clean-clone CI of commit d6a2664 came to about 285 CPU-minutes and 61 minutes
on eight cores, which is still over the plan's 160 (`cpu-budget` in `signoff/pending`).

## Static offset

**Pump offset from source switching.** The loop settled with the detector error at +5.1 ps (tt),
+7.8 ps (ss) and +2.8 ps (ff). The pump's PMOS and NMOS sources are switched at their sources and turn
on at different rates, which alone gave +5.75, +7.71 and +3.95 ps with identical inputs, and the UP
and DN drivers differed by 1.1 to 2.6 ps. A pump whose sources run continuously and are steered
between `vc` and a dump node by equal NMOS pairs, with identical cross-coupled NAND drivers, brought
the detector and pump offset to -0.1 to -1.0 ps on the open-loop offset bench. Three further causes
were found on the way: `force_up` leaked 13 nA into `vc` at 125 °C (+0.77 ps at ss), the replica
amplifier's mirror ran at half the down source's current density (about 1.5 ps), and a 100 fF dump
node gave each comparison a memory of the last (-11.5 ps). This steered pump is the one in `circuits/cp.sp`.

**`ref_pd` faster than `u7`.** The reference reached the detector 7.2 ps (tt), 7.7 ps (ss) and 6.5 ps
(ff) before the ring's own Nth edge would have, for equal times at the multiplexer. `ref_pd` had a
4-fin chain and `u7` the 2-fin tap chain behind a slow starved `p7` edge. A copy of the tap chain
with three fins of extra load leaves +0.03, +1.02 and -0.63 ps. The rest follows the corner because a
CMOS delay scales with it and the `p7` edge, fixed by the 4 GHz lock, does not. With the multiplexer's
rails 2.6 ps apart at ss, the whole offset was -0.53 ps (tt), -2.14 ps (ss) and -1.88 ps (ff), so the
1 ps budget is not met at ss and ff. This is the third attempt listed under `static-offset` in
`signoff/pending`.

## Model and logic

**Zero resistor at a tenth not caught.** The planted fault with the filter's zero resistor at 60 Ω
left `jtf_peaking` at 0 dB at every corner. The loop is first order in frequency, and the resistor
only adds a proportional kick, so a smaller resistor removes peaking rather than adding it. The patch
stays as a listed miss, and the fault in the configuration is the resistor at ten times its value.

**Operating points at ff and -40 °C.** The bias with the pump, the filter, the reference buffer's trip
and the steered pump's both-on state had no operating point that ngspice found. The model bench
starts the pump and bias from a 120 ns transient from 0 V, and runs the ladder and filter alone with
`itl1=1000`.

**Pump noise run on a knife edge at ff.** With the sampled window flags the pump settling run at ff
held the bias at 0.200819 V, and the pump noise run found no operating point there, while the old
detector's cells gave the same failure at that level and 1 µV either side converged. The pump noise run
now tries a failed operating point once more with the bias held 1 µV higher.

**Bent ring curve fitted by a polynomial.** A polynomial through the first ring's bent curve wiggled
to 0.37 GHz/V at `vhi`, which gave trim 63 and 24 MHz. The model now uses a monotone cubic table of
the measured points.

**Impulse sensitivity read an unsettled ring.** With kicks one period apart the ring's frequency was
still drifting and every kick read 6.6 ps. The kicks are now three periods apart, each read against
the free periods on either side.

**Plant dropped DN after an early injection.** When the ring's own `fb` edge came after the injected
reference, the plant dropped that DN and gave UP for half a period, so every +1 % reference step lost
lock in the logic bench. The plant now lets `p7` set DN when injection comes early, as the detector
does.

**False `force_up` at loop close.** The first realigned cycle counted 4 of 16 edges, recovery fired
and kicked `vc` to 0.49 V. The monitor ignores the first 6 cycles after the loop closes, and needs
both 4-cycle halves of its 8-cycle window to be 2 edges short, because a single 15-edge cycle during
pull-in fired it too.

**`lost` set by a mode write.** The counter's modulus changed while the monitor was enabled. The
monitor is disabled in the same cycle as the mode write.

**Restart at the moment of lock.** At N = 12, pull-in from `vmid` took 64 cycles and hit the restart
timeout. The loop now closes from the nearest preset above the target.

**Calibration code too large at N = 12.** A 6 % step from `vmid` on the flat part of the first ring's
curve asked for trim 81. The calibration step now starts below the target and straddles it.

**Python steps a cycle short in each divide.** The sequencer's quotient grew to 10 bits with the
range bit, so each divide takes 12 cycles, but the Python start-up steps still waited 11. Their plant
drifted from the logic's by a cycle a divide. They now take the divide's length from the quotient's
width.

**Python steps counted a late edge a cycle early.** The counter's state reaches its sampling flops
10 ps after `ref_clk`, so the logic counts an edge from the last 10 ps of a cycle in the next one. On
the redrawn ring a lead kick moves the 64-cycle count by only 25 to 40 edges, so a count one or two
edges apart moved the counted kick by 4 to 11 % (71 against 79 at tt, 84 against 87 at ss), and the
calibration mirror case failed. The Python steps take the counter's skew when they mirror the logic,
and then choose the logic's kicks and trim on all four corner plants.

**Count check and flops split a transition on the clock edge.** When a counter transition fell on the
same femtosecond as `ref_clk` in the testbench, the flops took the old state but the check counted the
new one, which reported two wrong counts in the ss cold start (about one edge in 500 000 lands there).
The testbench moves `ref_clk` a femtosecond ahead of such a transition.

**Second charge after a held slip forced a restart.** With the ring held one edge short for 16
cycles, the monitor charged again 5 cycles after the release, from the stalled cycle still in its
window, since counts reach it three cycles late. The ring was already back at N, so the charge threw
`vc` about 45 mV past lock, and pull-in and the 32 lock cycles overran the 64-cycle timeout from the
loss. Every corner plant relocked only through a restart (about 1.75 us). At ss with 1.2 kohm band 1
locks at `vmid`, so the restarted search needed a band step and relock took 2.06 us. The monitor now
gives no charge once two counts running reach N, and the held ring relocks in 0.16 us. Loop gain and
trim were not at fault, because the error fell by about 15 % a cycle after each charge.

**`$isunknown` in Icarus 13.** `if ($isunknown(x))` was taken even where the call returned 0. The
reset test uses `(^x) === 1'bx`.

## Redraw of the ring and counter

**Select and reference lines of the redrawn ring.** A ring redrawn for range, gain linearity and
matching (768-fin and 544-fin starving devices, 480-fin data devices, 384-fin select devices, a
degenerated V-to-I) puts about 125 fF on each of `sel` and `selb` and about 52 fF on `ref` and `refb`,
against about 2 fF before. The counter's 5-fin select drivers then gave 150 ps edges, and the
reference buffer's 4-fin drivers moved `ref` from 35 % to 63 % of the supply in about 165 ps. A
counter with tapered select drivers, a fast clear of the select node and a hold of `sel` and `en`
until `fb` has risen reached DR2 margins of 18.6 ps at ss and N = 16 (40 ps or more elsewhere) with a
64-fin stand-in for the reference drivers. The reference buffer was later sized for that load.
Smaller select and data devices in the ring are still to come.

**Held select stopped the ring.** Holding `sel` until `u3` fell stopped the ring when the reference
was early enough that the ring's own Nth edge died in stage 0, because `u3` then never fell. A timer
that ends the hold after the counter leaves its last state fixed it in the redrawn counter.

**Floating nodes under `uic`.** OSDI devices start without charge, and the first step moved floating
nodes by up to about 0.3 V, so the TSPC state came up wrong. The counter benches start the counter
from every node of a run of the counter alone.

**Gain of the redrawn ring fell at high current.** At ff and 125 °C the gain ratio between `vlo` and
`vhi` was 1.8 with 192-fin data devices, because the drop across the data path pushed the starving
devices out of saturation. Data and select devices of 480 and 384 fins brought it to 1.40.

**Redrawn ring stopped in a static state.** With a 24-fin latch the ring stopped at ss, 125 °C and
0.45 V. A 36-fin latch keeps it running.

**Reference coupling grew with device size.** With large data devices in the idle multiplexer path,
the reference edge moved the free periods by up to 3.9 ps. Select devices on both sides of the idle
data pair keep the edge off the shared starving nodes, and every free period then lies within 0.15 ps
of the median at tt.

**Time step too small at the starving bias.** Steps above about 4 ps stopped the redrawn ring's runs
at `vbp`, where the gates of the 768-fin starving devices meet. The band bench caps the step at 4 ps
and repeats a failed run at 2 ps with reltol 1e-5.

**Bounded band ends raised the overlap.** A band end that is only an upper bound, taken as the band's
low end, can raise the overlap figure. The overlap is now a guaranteed minimum
(`bounded_overlap_pct`).

## Reference buffer for the redrawn ring

**Reference buffer too weak for the redrawn ring.** With 4-fin drivers into about 52 fF, `ref` took
about 200 ps to rise, so the offset bench could not find the reference edge and the DR2 bench could
not place it within 3 ps. Tapered drivers give a 45 ps rise at tt, close to `p7`'s own.

**Multiplexer's ref path slower than its loop path.** Path a is a stack of three devices against two,
so the injected edge came 0.5 to 2.9 ps late, and fast reference edges let `ref_pd` run ahead of `u7`,
which put the offset at the ring at -2.2 to -4.4 ps. The reference edge was slowed and the `ref_pd`
dummy load given 2 more fins. A lasting fix is the same stack on both paths in the ring.

**p0 rail needs refb early.** That rail's PMOS stack is slower still, so `refb` must fall 5 to 6 ps
before `ref` rises. With rvt in both branches that advance followed the corner from 2.3 ps (ff) to 6.3 ps
(ss). An slvt `ref` branch with an rvt `refb` branch holds it at 5.6 to 6.5 ps.

**Offset bench's select did not match the new ring.** Its 6-fin select drivers gave about 150 ps edges
into 125 fF, and the select fell in the middle of the injected transition. The bench now sets the
select from `u3` and clears it from `u0` through the counter's tapered drivers.

**Offset comparisons could not share a run.** The launch moves the ring's bias, which recovers over
about 150 ps at ss, so comparisons placed one after another missed their targets. Each comparison now
has its own run, and the reference is placed by a straight-line fit through the runs so far.

## Pump with a fine current step

**force_up weaker than UP.** force_up gave 12 to 40 % less current than UP, because the drop across
its switch lowered its source's gate drive. Every PMOS source on `vbp` now has an always-on switch
with the same fins per source fin, and the force path has an always-on copy of the UP switch.

**Trim code line bent.** A single slvt PMOS mirror bent the code line by 14 % from code 6 to 38, and
at 125 °C the diode sat at a 26 mV drop at low codes. Stacked rvt pairs bring this to 4 to 6 %.

**Replica amplifier slow at a few uA.** At about 6 uA the amplifier was underdamped and still moving
after 300 ns. The tail is now a quarter of Icp, the loads 8 fins and the zero resistor 48 kohm.

**Switch charge dominated small currents.** At 6.5 uA the 32-fin steering switches gave detector
slopes of 9.2 and 14.8 uA, and the plant did not lock. The switches are now 8 fins, so Icp at ss,
-40 °C and `vc` 0.45 V drops to 4.6 uA.

**Calibration step short of the lock point.** With one cycle of `force_up`, even code 63 moved `vc` by
only about 50 mV, so the secant was taken below the lock point and the crossed-corner case calibrated
5 to 11 % low. A single kick sized in advance cannot be centred on the lock point, because the volts a
code-cycle gives vary 2.2 to 1 with pump current and C. The sequencer now gives a first kick for 3/8 of
the distance as it releases the preset, and the count change from that first kick sizes the counted kick to
end as far above the target as it starts below. Kicks run for 1, 2, 4 or 8 cycles with codes 12 to 63,
and the trim scales with the length. The crossed-corner case now calibrates within 4.2 % (model). About
2.3 % of each error comes from `force_up` using only the UP current, and a lock point above `vmid` in
a band without a searched `vmid` count still calibrates 5 to 7.5 % low.

## Loop bench on the redrawn blocks

**Settling run pulled to twice the frequency.** With the redrawn ring's 23.5 GHz/V, the settling run
lost lock and settled at 32 edges a cycle with `vc` at 0.54 V. The deck started the pump from 0 V under
`uic`. Its nodes took 3 mV off `vc` at power-up, and the steered pump's amplifier, which takes 80 to
100 ns to settle, was still far from balance when the detector was enabled at 18 ns, so the first
pulses moved `vc` by 23 mV. The stand-in ring then ran 3 % slow, its select came after the reference
edge, and the realignment slipped a little more each cycle. The settling run now starts the pump and
bias from a 200 ns run of the two alone, at the lock point's `vc` and the loop's trim, as the start-up
sequence leaves them.

**Calibration run spread.** The stand-in's net UP time at a held `vc` differed by 0.4 ps between the
first two cycles after the detector was enabled. The calibration run now takes the last two of six.

**Transistor run stopped at 3 ps steps.** The whole-deck run of the redrawn ring ended without data
at a 3 ps step limit and took 40 CPU-minutes at 1 ps with the kit flops as loads. The loop's
transistor decks now load each phase output with the flop's clock-pin capacitance and wiring, which
moved the ring's frequency by under 1e-6 on the curve deck, and run at 2 ps. At tt the 2 ps run gave
the 1 ps run's per-cycle errors within 0.21 ps from the step on (0.54 ps before it) and took 9.8
CPU-minutes.

**Hold cycles from an unsettled pump.** On the landed circuits the transistor run had counted 1 bad
cycle at tt and 2 at ss, because its deck had not settled in the three cycles before the step. With
the pump's bias carried from its own settled run into the settling run, and the reference placed so
that the first Nth edge meets the settled error, tt and ss give 0 and ff gives 1 (doc/runs.md).

**Reference edge moved by the ring's own timing.** With the reference drivers sized for a rise as
slow as `p7`'s (12-fin PMOS into 52 fF), the delay from the reference source to `ref` changed by
-0.29 ps per ps of detector error in the transistor run at tt, from 59.5 to 68.6 ps. The multiplexer's
data gates load `ref` differently when the ring's own edge has already passed than when it is still
coming. Each cycle's error then pushed about half of itself, with the opposite sign, into the next, and
the error alternated after the step (17.4, -2.1, 10.9, 1.5 ps). The drivers are now three times
stronger, and at tt the `ref` delay moves by under 0.4 ps over the run.

**Offset at the ring with strong reference drivers.** With drivers three times stronger, the offset
at the ring was -5.0 ps (tt), -4.7 ps (ss) and -4.1 ps (ff). The fast `ref` edge tripped the `ref_pd`
tap sooner than `p7`'s slow edge trips its own tap, and it cut the `refb` advance to between -0.8 and
+0.2 ps, which left the `p0` rail 0.9 to 3.9 ps below the `p4` rail. A 7-fin tap dummy brings `ref` to
`ref_pd` within 0.1 ps of `p7` to `u7` at every corner, and an slvt falling-edge driver on `refb` gives
an advance of 3.6 to 5.9 ps, which brings the two rails within 0.35 ps. The offset is now -1.57 ps (tt),
+1.98 ps (ss) and -1.90 ps (ff). The rest comes from the multiplexer, whose path from `ref` is 0.7 ps
(tt) and 1.0 ps (ff) slower than its loop path but 1.8 ps faster at ss. Every delay in the reference
buffer grows by 1.2 to 1.45 times at ss, so none can follow this. The same stack on both multiplexer
paths is the lasting fix.

**Stand-in calibrated on an injection into a waiting ring.** The realignment run timed the cycle
injected into a ring that had waited at the multiplexer. An edge injected into a running ring, as in
lock, lands up to 20 ps away (tt -11.1 against +8.5 ps, ff -20.0 against -1.9 ps), so the transistor
run started 10 to 35 ps from its lock and did not settle before the step. The realignment run now
times the second cycle, and at tt the transistor run's first three errors are 1.8, 1.7 and 1.4 ps.

**Settling run lost the ring from a slow preset.** At ss the realigned cycle's Nth edge came 33 ps
late at the fitted lock point. A preset 1 % slow added 40 ps, which put the Nth edge after `en` had
closed, and the stand-in stopped. The settling run now starts 1 % fast, as the logic closes the loop
from the nearest level above the target.

**Step response rose after the step at tt.** After the 20 ps step the error rose from 3.3 to 4.0 ps
in the next cycle, one bad cycle at tt. An edge of the ring that comes early against the reference
shortens the next injected cycle's first period by about 0.05 ps per ps, against the resistor's kick.
The zero resistor is now 1.2 kohm, so the kick is about 0.4 of the integral step, and the error falls
from 4.1 to 3.6 ps. A smaller resistor (150 ohm) made it worse (2.8 to 4.3 ps) and did not change ss.

**Alternating error at ss.** At ss the error still alternates after the step (15.7, -2.5, 9.9, 0.7 ps
with 1.2 kohm). The first period of each injected cycle moves by -0.27 ps per ps of the previous
error, and the injection delay by about -0.1 ps per ps, with the 1.2, 0.6 and 0.15 kohm resistors
alike, so the kick is not its cause. The cause in the multiplexer has not been found, and `hold` is
not met at ss.

**Model's reference noise run loaded ref with 1 fF.** The redrawn ring loads `ref` and `refb` with
about 52 fF of data gates. With 1 fF the edge ran faster than the noise sweep's top frequency and the
bench stopped at tt. The run now loads both with the data devices' gates.

**No operating point near the reference buffer's trip.** With the strong drivers the open buffer's
four inverters in a row have so much gain that Newton found no operating point near the trip at ff
and -40 °C, from scratch, with `.nodeset` values taken from the transfer sweep, or with larger gmin
and iteration limits, and at ss the transfer sweep itself stopped at 0.3385 V. The bench now drives
each inverter alone from a source at its input, with the node after its output held at half the
supply, reads that stage's noise over its own edge's slope, and adds the stages in power. The
estimate at tt rose from 14 fs to 52 fs, because the first three stages are now counted too.

**Filter run without an operating point at ff.** With the 1.2 kohm zero resistor the filter's
impedance deck found no operating point at ff and -40 °C. A 1 Tohm shunt from every node to ground,
1e7 times the filter's impedance at 1 MHz, lets it converge.

## Loop figures on a run in lock

**Transistor run refused for a slow ring.** With the stand-in calibrated at the settled error, the
transistor run's first cycle at tt landed 0.95 ps from the settling run's error and the next two sat
0.6 to 1.0 ps high, then fell back after the step. The three cycles before the step spread 0.25 ps at
tt and 0.69 ps at ff against 0.2 ps, so the bench refuses both runs and prints no `hold_bad_cycles` or
`agreement_pct`. The realignment run holds `vc` with an ideal source, so it sees neither the ring's
2.3 mV ripple on `vc` nor the pump's kick through the zero resistor, and 1 ps a cycle is only about
0.05 mV of `vc` at 18.6 to 31.5 GHz/V. A realignment run that holds `vc` through the filter has not
been tried. This is the first recorded attempt under `hold` in `signoff/pending`.

**Memory measured far from lock at ss.** With `vc` held at the free ring's lock point, the realigned
ring's own errors at ss alternate and grow (8.9, 21.5, 7.9, 23.2, 5.6 and 25.0 ps), and the first lag
of the memory comes out at -1.08 ps/ps (-1.13 over four lags). Carried into the model, it puts a pole
outside the unit circle, so the model bench prints no bandwidth, peaking or lock time at ss. The earlier
transistor loop at ss alternated after a step but decayed (fitted at -0.52 ps/ps), so the memory near
lock is smaller than the one measured between errors of 9 and 25 ps. Holding `vc` 1.5 to 2 mV lower
would bring the held ring's errors near the settled error, but that needs a second realignment run.

**Gain calibration counted through `force_up`.** One code of `force_up` gives 0.85 of the detector's
charge slope a code (0.847, 0.848 and 0.855 at tt, ss and ff, model bench detector runs at the 4 ns
reference period), while the calibration took them as equal. Every crossed corner then missed its
loop gain by +15 to +20 % and the bandwidth rose to about 9.5 MHz. The logic's target as counted is now
0.85 of 0.19 (`GAIN_Q8` 2646), and the `loop` bench sets its trim from the same target.

**Case plants kept `force_up` unscaled.** The crossed-corner and calibration cases scaled UP and DN by
the pump factor but left `force_up`'s own current, so calibration saw the wrong charge. All three now
scale together.

**Start-up steps in Python out of step with the sequencer.** `model/sequence.py` let `vc` settle before
counting, where the logic counts first and settles after, and it had no decide cycle, divider waits or
close without a preset. A trim out of range set `cal_fail` but still closed the loop. They now follow
the sequencer cycle by cycle, and the calibration mirror case passes at every corner.

**Late `force_up` for a short count.** The two 4-cycle halves of the short-count check ran free, so the
first `force_up` came 10 to 13 cycles after the ring lost an edge. The first short count now starts the
halves, and `force_up` comes on the eighth short cycle.

**`force_up`'s inner node floats while off.** In the `loop` bench's pump run, started from a transient
power-up, the force source's node `fu_m` sits at 0.034 V, where the operating point puts it at 0.336 V.
The first cycle of `force_up` spends part of its charge lifting it, so that run reads 9.22 uA against
the model bench's 9.62 uA at tt. The circuit is unchanged, and the real first kick after power-up sees
the same charge loss.

**Tenfold zero resistor stopped the model bench.** At tt and ss the tenfold resistor gives a pole
outside the unit circle, so the cycle model never locked and the bench stopped. The bandwidth and
peaking now come from the tracking transfer's poles, and an unstable loop prints an unbounded peaking,
which fails the row.

**Jitter estimated without the memory.** The model bench printed a jitter figure at ss from a loop
without the injection's memory, while the same loop with it had a pole outside the unit circle and
gave no bandwidth. The jitter's cycle model now moves each injected cycle by the memory times the
previous error, and an unstable loop gives no jitter figure.

**Cycle model pumped `force_up`'s charge.** The `loop` bench's cycle model took the detector's current
a code from the `force_up` rate, 0.85 of the detector's charge slope, so its loop gain was about 15 %
low. It now takes the detector's current as the `force_up` current over 0.85.

## Injection multiplexer

The redraw below was built on the injection bench and the `bands` bench, and is kept out of
`circuits/ring.sp` (branch `vtoi1`). With the first V-to-I it missed the band edge margin at -40 °C,
which the landed ring meets. With the follower V-to-I and the 15 fF band unit described at the end of
this section it meets every band row and the memory at every corner, but its clamps glitch `p4` at ff
and stop the `loop` bench there, so the landed ring is still the one with 480-fin data devices and no
clamps.

**Reference edges fired the idle multiplexer path.** With `sel` low, the 480-fin data devices of stage
0's idle path still took the full `ref` and `refb` edges, and their gate charge drove the floating
inner nodes to -0.19 V (`xr4.na1`) and 0.90 V (`xr0.pa`) at tt. The off select devices then
conducted, and the period that holds the reference's falling edge was 4.6 ps short. In the redraw
both paths are select-data-select, and clamps gated by the same select lines hold an idle path's inner
nodes at their rails. At tt the inner nodes then stay within 0.07 V of the rails and that period moves by
0.06 ps. At ss it is still 0.65 ps short, because at 125 °C the slvt outer select leaks with its
source 40 to 50 mV past the rail. Outer clamps of 128 fins held the nodes within 0.04 V and cut that
period's error to 0.23 ps, but their drains added charge at the hand-over from path a to path b, and
the first free period then ran 3.4 ps short, so the 32-fin clamps stay.

**Memory at ss is not carried by the starving biases.** With the redrawn multiplexer the injected
cycle's memory at ss was -1.15 ps/ps, as before the redraw. The same realignment run with `vbp` and
`vbn` held by 1 µF gave -1.12, so the shared biases do not carry it. The realignment run held `vc` at
the curve's lock point, where the ring ran 0.58 % slow, so its own wave reached stage 3 only 14 ps
before the injected edge. Stages 1 to 3 then switched again before their outputs had settled (`p1`
still 60 mV off its rail) and each ran up to 6 ps fast, by an amount that follows the previous error.
A latch of 0.23 of the data width gave -0.01 at ss but slowed the ring by two bands. With the redraw's
sizes the run's settled errors lie within 3 ps of zero and the memory is -0.082 (ss), +0.049 (tt) and
+0.095 (ff), so the margin at ff is small.

**First free period after an injection.** The period from the injected edge to the next `p0` edge
is off by +0.14 ps at tt in settled cycles but by -1.55 ps at ss and +0.45 ps at ff, and by -1.5 ps
at tt after a previous error of -13 ps. Stage 0 hands over from path a to path b 41 to 80 ps after the injected
edge, and the clamped inner nodes of path b share charge with the output as they connect.

**Stack of three flattened the gain at 125 °C.** With 160-fin data and 128-fin select devices at a
third of the first ring's current, the third series device of path b took the starving devices out
of saturation near `vhi`, and the gain ratio for 3.0 GHz at tt and 125 °C was 1.73. Data devices of
320 fins and select devices of 256 fins brought it to 1.29.

**Band range against gain ratio.** With the wider stack the ring was too slow at -40 °C: 4.0 GHz fell
to band 0 at tt and ss. More current (250 to 180 or 200 ohm in the V-to-I) moved it only to 4.36 GHz
in band 0 at ss, -40 °C, and brought the gain ratio at 125 °C back to 1.55 to 1.73. The V-to-I's
input device takes 0.18 to 0.21 V of `vc` against 0.14 V across the resistor at tt, so its current at
`vmid` follows threshold and temperature closely and the bands must span both ends. A V-to-I whose
input offset follows temperature and process less is still needed. More current through the
mirrors, with the resistor kept, does not serve either: a diode of 192 fins in place of 288 (1.5 times
the rail current) put 4.0 GHz two bands in at ss, -40 °C, but gave a gain ratio of 1.84 at tt, 125 °C
and 1.92 at ff, 125 °C, where 3.0 GHz also fell to band 15; 216 fins (1.33 times) gave a margin of one
band at ss, -40 °C and a gain ratio of 1.66 at tt, 125 °C; and starving devices of 1152 and 816 fins
with the diodes kept gave 1.84 (tt), 1.69 (ss) and 1.91 (ff) at 125 °C. At high current the ring's
delay nears that of the unstarved stack, so its curve flattens near `vhi` when hot, while at -40 °C
the V-to-I gives too little current at `vmid`.

**V-to-I current over temperature and process.** Runs of the ring with its input current forced (a
1 mA/V source in place of `Nvin` and `Rdeg`) show what the V-to-I must give. With 0.55 mA into the
diode, band 0 ran at 5.56, 4.77 and 3.73 GHz at ss, tt and ff at -40 °C, and at 5.14, 4.60 and
3.78 GHz at 125 °C. The ring therefore needs about 1.5 times as much current at ff as at ss, and
nearly the same current at both temperatures. The first V-to-I gave 0.34 mA at `vmid` at ss, -40 °C
and 0.98 mA at ff, 125 °C, 2.9 times as much. In its place a PMOS source follower (`Npfol`, slvt,
about 2 µA per fin through `Rfol`) lifts `vc` by its own gate voltage before the degenerated input
device, which is now sram. Both gate voltages fall with temperature at nearly the same rate and their
difference stays near 0.19 V, so the current at `vmid` rises by only 6 to 8 % from -40 to 125 °C, and
it follows the resistor corner, as the ring needs. The follower's density sets that balance: at
about 0.5 µA per fin the current at ss fell 10 % from -40 to 125 °C. Two other forms were dropped on
DC runs of the V-to-I alone. The old slvt input beside a follower branch still spread the current by
2.5 times from ss, -40 °C to ff, 125 °C, and an rvt input with a larger resistor narrowed the spread
from ss to ff to 1.9 times but lowered the gain by 27 %.

**Band window between ss and ff.** With the follower V-to-I and the 12 fF band unit, 4.0 GHz took
band 1 at ss, 125 °C, and 3.0 GHz took band 14 at ff at both temperatures (2.956 GHz at -40 °C,
within 2 % of band 15). The current still spreads by 2.0 times from ss to ff because of the
resistor corner and the ladder's `vmid`, which follows the supply. The band unit is also a smaller
share of the node's load at ff, because the corner's capacitance scale reaches the band capacitors
and not the devices. A 15 fF unit, with its switches scaled to 9 fins, put 3.0 GHz in band 11 or 12
at ff and kept 4.0 GHz in band 2 at ss.

**Memory at ss with the 15 fF unit.** With the 15 fF unit and the 24-fin latch the injected cycle's
memory at ss was -0.124 ps/ps and the settled spread 2.1 ps, because 4.0 GHz now locks in band 2 with
more capacitance on each node and the stages settle more slowly before the injected edge. A 40-fin
latch gave -0.015 but slowed the ring so that 4.0 GHz fell to band 0 at ss, -40 °C. The 32-fin
latch gives -0.038 with one band of margin at ss.

**sram input device against the circuit test.** The input device `Nvin` uses the kit's `nmos_sram`
model, which the circuit file test did not list among the kit models (it listed rvt, lvt and slvt), so
`tests/test_circuits.py` failed on `ring.sp`. The model is in the kit's files at all three corners, so
the test now takes the sram flavour. An rvt input would need about 330 ohm for the same current at
`vmid` and give 27 % less V-to-I gain.

**Clamped inner nodes glitch the output at ff.** The follower version ran the whole `signoff run` on
a fresh clone. At tt it met `period_spread` (0.045 ps), the edge spur (-47.6 dBc) and `hold` (no bad
cycle), and at ss the memory was -0.038 with a step response that decays without alternating. At ff
the `loop` bench stopped on 17 ring periods between two injections: `p4` rose at 453.6 ps and fell
again at 461.1 ps, through the half-supply level, at every `sel` rise. Path a's NMOS select then joins
the rising `p4` to `na`, which the clamp has held at ground, as on the clamp copy of the landed ring.
The `sel_end` bench at ff also stopped, because `en` rose after the ring's own Nth edge. Landing it
would leave `lock` unmeasured at ff, where the landed ring meets it, so the redraw stays on its branch.
The fix is to clamp each of stage 0's inner nodes to the level that the output has when its path takes
over: `p4` is high when `sel` rises and low when it falls, and `p0` the opposite, so the two rails of
stage 0 need clamps of opposite polarity on their output-side nodes. The first free period after the
hand-over to path b (-1.2 ps at ss) comes from the same charge.

**Output-following clamps draw a crowbar current.** On branch `clamp2` the output-side nodes of
stage 0 (`pa`, `na`, `pb`, `nb`) were clamped to the level its output has at each hand-over, high for
`p4` when `sel` rises and low when it falls, the opposite for `p0`, while the supply-side nodes kept
their clamps to the rails. On the injection bench at ff the `p4` glitch was gone (as many falling as
rising crossings) and the memory was +0.057, but the supply current rose from 6.0 to 10.6 mW and the
first free period ran 1.25 ps long. While `ref` is high in the idle half of the cycle, the on data
device joins `na`, held at vdd, to `na1`, held at ground, so the two clamps conduct through it, and the
PMOS clamp on `na` turns on before the NMOS select turns off as `sel` falls. A clamp on each side of a
data device must hold the same level, and the clamp gates need a delay against the select.

**Floating band capacitors.** A second version of the redraw, kept on its own branch, doubled the band
unit to 24 fF with more current and a wider stack in place of the follower V-to-I. Its injection
bench at ss gave a memory of -0.64 and a settled spread of 13 ps, because the realignment run's ring
ran 0.76 % slower than the curve runs had found at the same `vc`. The inner node of an idle band
capacitor floats behind its off switch and drifted by up to 90 mV over 5 ns, while the curve runs time
the ring after two periods. An NMOS shunt across each capacitor, gated by the inverted band bit, made
the period settle within two cycles. The landed ring's band capacitors have no shunt yet, so
`signoff/pending` lists it (`band-node-float`). That version also met every band row, with starving
devices of 1536 and 1088 fins, 512-fin inner selects and diodes of 432 and 306 fins, and brought the
stage sigma to 0.505 ps, but its summed memory was +0.121 (tt) and +0.191 (ff), and a stronger latch
raised the memory at every corner, so it was not landed (doc/runs.md).

**Stage sigma over 0.5 ps.** At half the first ring's current the 768-fin and 544-fin starving
devices run at a higher gm/ID, and the data devices have 320 fins in place of 480, so the stage-delay
sigma at 3.0 GHz rose from 0.530 to 0.614 ps. Larger starving devices, or the first ring's current
density, are still needed.

**Quarter-period filter zero not yet usable.** With the zero resistor at 0.67 kohm (R C1 of 1.0 ns) on
the ring without clamps, one logic case check of the model bench failed at tt, where the 1.2 kohm
resistor has none. The same run at ff stopped in the pump noise run described below, so it says
nothing of the resistor. The
injection's memory on the landed ring is +0.08 (tt) and -1.13 (ss), so the resistor stays at 1.2 kohm.

**Pump noise operating point at ff.** With the range bit's second diode half in the pump, the model
bench's pump noise deck (UP held on, `vc` held) found no operating point at ff and -40 °C: gmin
stepping, source stepping and the transient start all failed, with the zero resistor at 1.2 or
0.67 kohm, in either range and at other `vc`. A larger gmin or more steps did not help. A 1 Tohm shunt
on every node (`rshunt`), as the filter run already has, gives the operating point and adds under 1 pA.

**Clamps alone glitch the multiplexer's output at ff.** The redraw's clamps on path a alone, added to
the landed ring, cut the period spread of the locked transistor cycles from 4.74 to 0.25 ps at tt and
from 4.35 to 2.08 ps at ss, and the edge spur at tt from -33.8 to -51.9 dBc. At ff the loop bench
stopped: every cycle of `p4` had 17 falling crossings against 16 rising ones. `sel` rises while `p4`
is rising, and path a's NMOS select then joins `p4` to `na`, which the clamp has held at ground, so
`p4` fell from 0.44 to 0.34 V, through the half-supply level, before it rose on. A clamp must leave an
idle path's inner nodes where the hand-over finds them, or the hand-over must come while the output is
at a rail, so the clamps are not landed.

## Loop bench carried on from the model bench

**Placed cycles restarted from zero inside the devices.** The realignment run's carried-on cycles first
started from its node voltages with `uic`, so the devices' internal nodes began at 0 V. The ring lost
about 80 ps in its first period and then ran 1.2 % fast (244.4 ps against the realignment run's
247.3 ps at tt), and the second placed reference edge found no `u7` edge within a quarter period. The
carried-on run now solves its operating point with every node held by `.ic`, as the transistor run
does, and its first cycle then follows the realignment run.

**Placed cycles missed the settled error by 1 to 2 ps.** With `vc` held on the filter's capacitors
at the curve fit's lock point, the realigned ring's own errors settle near -49 ps at tt, so the
memory's straight line is taken some 50 ps from the settled error, and a reference edge that arrives
with the ring's own Nth edge moves that edge too (0.84 ps for each ps the reference moved, at tt). The
first placement at +0.50 ps gave -0.63, -1.45 and -1.56 ps. The run is now made again from the same
state with each edge moved by its cycle's miss less the share of the earlier misses that the memory
carries, over the gain read from the two attempts before. The second attempt gave +0.31, +0.03 and
-0.09 ps and the third +0.46, +0.41 and +0.35 ps, within the 0.2 ps that the transistor run's start needs.

**Placed cycles too few for the memory's four lags.** With three placed cycles the carried cycle's
history still held two timed errors near -49 ps at tt, and the memory's third and fourth lags
(-0.009 and -0.011 ps/ps) then lifted the transistor run's first cycle by 0.58 ps. That step decayed
through the judged cycles (0.84, 0.71, 0.64 ps against a settled 0.51 ps), so the run was refused for
a spread of 0.201 ps against 0.2 ps. The run now places four cycles, so that every lag of the cycle
after the carried one lies at the settled error.

**Stand-in's lock away from the transistor ring's.** The settling run's `vc` is where the stand-in,
timed at the realignment run's held `vc`, holds the settled error. That level lies 1.8 mV (tt) to 3 mV
(ff) below the held one, and the stand-in's curve is scaled from free-running ring runs, so at the
settling run's `vc` the transistor ring moved by -0.8 ps (ss) to +5.9 ps (ff) a cycle before the pump
acted. At ss the transistor run's first cycle then came 1.1 ps early and rang through the judged
cycles (0.20, -0.11, 0.10 ps). The placed cycles now measure that drift, less the memory of the
timed cycles, and move the filter until it is under 0.1 ps a cycle (16 to 21 µV at tt, 34 µV at ss,
about 190 µV at ff), and the transistor run starts at that level.

**Cycle model's ring level did not move.** The comparison moves the plant's ring level until it
holds the run's settled error, but it moved only the band polynomial, while the `model` bench's plant
reads its tabled curve. Every level then gave the same error (-27.3 ps at ss) and the comparison
stopped. The level now moves the table too.

## Phase spacing and static phase error

**The select hand-over delays `p4` before the injection.** On the `phases` bench without mismatch,
`ck180` in the output cycle that ends with the injection came 13.8 ps late for N = 12 at tt and
13.5 ps at ff, and that cycle was 6 to 9 ps long. The counter's `sel` rises while `p4` is still
rising (156 ps into the 334 ps cycle at tt, where `p4` crosses at 181 ps against an ideal 167 ps),
and path a's unclamped inner nodes share their charge with `p4` as it takes over. The counter's own
delay sets that edge, so its place against `p4` changes with corner and mode. Placing each `sel` edge
with a ring phase and clamping the idle path's inner nodes to the level that the output has at the
hand-over is the fix. It is not in the landed ring, and `phase_spacing` and `spacing_nominal` stand in
`signoff/pending`.

**Mismatch spreads the phases by up to 4.6 ps at 3.0 GHz.** Over 20 seeds the steady spacing error
(each phase's median error over the settled cycles, from the cycle's `ck0`) reached 3.75 ps at tt and
4.61 ps at ss for N = 12. The ring's stage sigma of about 0.53 ps at tt adds up over the four stages
from `ck0` to `ck180`, and it grows with the stage delay. Larger starving and data devices, or a
measure of spacing that takes out the common offset of a cycle, would bring it down. Neither is made
here.

**The pump's amplifier offset moves the detector's zero by up to 38 ps.** With mismatch on every
block the `spe` bench gave -30.2 ps (tt), -26.9 ps (ss) and -38.5 ps (ff) at seed 3. With only the
pump seeded, the zero moved 16.7 and 20.5 ps at seeds 1 and 3, and with only the detector seeded
0.2 and 1.5 ps. The replica amplifier's 4-fin input pair leaves the dump node 21 to 27 mV from `vc`,
so the UP and DN currents differ while both conduct. A larger input pair is the fix. It is not made
here, and `static_phase_error` stands in `signoff/pending`.

## Rows still missed after three attempts

The attempts below were each a version of the ring or of the `loop` bench that ran on the benches
named, with its figures at tt, ss and ff, and the reason it was not landed. With the realignment run
holding `vc` on the filter's capacitors, the landed ring meets `injection_memory` at every corner
(+0.085, -0.078 and +0.071 ps/ps in the CI run of commit 112ad42), and its transistor runs are
accepted at every corner. `period_spread`, `hold` and `model_agreement` are still missed.

| Row | Landed ring | Attempt | Figures | Not landed because |
|---|---|---|---|---|
| `injection_memory` | +0.078, -1.134, +0.259 | redraw, first V-to-I (injection bench) | +0.049, -0.082, +0.095 | band edge margin 0 at -40 °C |
| | | clamps on path a alone (`loop`) | +0.045, -1.128, +0.201 | `p4` glitch at ff |
| | | wider stack, shunted bands (injection bench) | +0.121, -0.014, +0.191 | memory at tt and ff |
| | | follower V-to-I redraw (`loop`) | +0.032, -0.038, +0.047 | `p4` glitch at ff stops the loop bench |
| `period_spread` | 4.74, 4.36, 6.78 ps | redraw, first V-to-I (injection bench, settled) | 0.14, 1.55, 0.45 ps | band edge margin |
| | | clamps on path a alone (`loop`) | 0.249, 2.08 ps, stopped | `p4` glitch at ff |
| | | follower V-to-I redraw (`loop`) | 0.045, 1.12 ps, stopped | `p4` glitch at ff |
| | | landed ring, accepted runs (CI run of 112ad42) | 4.84, 4.25, 6.99 ps | the circuit is unchanged |
| `hold` | refused at every corner | stand-in taken at the settled error (section "Loop figures on a run in lock") | refused (pre-step spread 0.25, 14.4, 0.75 ps) | runs not settled |
| | | clamps on path a alone | refused (0.34, 15.39 ps), stopped | `p4` glitch at ff |
| | | follower V-to-I redraw | 0 bad cycles at tt; ss refused (0.385 ps); stopped at ff | `p4` glitch at ff |
| | | landed ring, realignment held on the filter's capacitors, placed cycles (CI run of 112ad42) | 1, 0, 1 bad cycles, every run accepted | landed; the second cycle after the step lies further from lock than the first at tt and ff |
| `model_agreement` | refused at every corner | stand-in at the settled error | refused | runs not settled |
| | | clamps on path a alone | refused | `p4` glitch at ff |
| | | follower V-to-I redraw | 20.60 % at tt against 20 %; ss refused | `p4` glitch at ff |
| | | the `model` bench's plant against accepted runs (CI run of 112ad42) | 80.05, 59.39, 178.70 % | landed; the model leaves out how a reference edge moves the ring's own Nth edge |

At ss the follower redraw's transistor run was refused because its first cycle came 0.8 ps from lock
against 0.42 and 0.49 ps for the next two, a start transient of the carried state, while its step
response decayed without alternating. The next version of stage 0 needs clamps whose level follows the
output at each hand-over (section "Injection multiplexer"), and the transistor run a settled cycle
ahead of the three it judges.
