Design review
=============

The plan of the MDLL was reviewed before any circuit was drawn, by working concrete cases through it
(headroom, range, stability, start-up, sequences and simulation cost). A second reading of the plan
added cases R1 to R4. The review of the first landing added L1 to L9, the review of the revised plan
P1 to P5, the review of the second landing S1 to S10, and the review of the plan's next revision Q1
to Q5. The review of the third landing added T1 to T10, the review of the plan's next revision
U1 to U4, and a report on the window flags V1. Each finding below is a failing case of the plan as it then stood, the fix that was
taken, and the test or run that covers it. "Not built yet" means that the part which carries the fix
comes in a later landing, and the case stands in ``signoff/pending`` with the part. "Open" marks a
case whose fix is planned but not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - With injection off, ``en`` followed ``sel`` and never opened, so DN never fired. UP latched on and
       ``vc`` went to the rail within a few ns.
     - serious
     - ``en`` is the last-state decode whatever ``inj_en`` is. Only ``sel`` is gated by ``inj_en``
       (``circuits/counter.sp``).
     - DR1 run (``make dr1``): counter, detector and pump on transistors with ``inj_en`` low and the
       ring 3 % fast and 3 % slow. Result in ``doc/runs.md``.
   * - DR2
     - The plan ignored the inverting taps, so ``sel`` rose before 3d and ``fb``'s edge fell outside
       ``en``.
     - serious
     - Edges are named at the ring node that causes them. ``sel`` is set by the edge caused by ``p3``
       rising and cleared when ``en`` falls after the injected ``p0``.
     - DR2 run (``make dr2``): ``sel`` timed against ``ref`` and ``fb`` at the multiplexer over ten
       locked cycles with reference steps of +20 ps and -20 ps. Result in ``doc/runs.md``.
   * - DR3
     - Unequal loads behind the taps moved one phase by 6 to 10 ps.
     - serious
     - Every tap drives its output buffer and an equal internal buffer, and every internal buffer
       drives exactly one standard load inverter (counter, ``sel`` flop, detector or dummy).
     - ``phases`` bench at every corner in both modes with seeds 1 to 5 in CI and 1 to 20 in
       ``make mismatch``, and the ``spacing`` bench's steady row without mismatch (0.07, 0.19 and
       0.03 ps at tt, ss and ff, at most 0.5 ps). Moving the counter onto the taps ``t4`` and ``t7``
       gave 1.18 ps there (``tests/faults/counter_on_tap.patch``, doc/runs.md). ``phase_spacing``
       misses for other reasons (S1, T9) and is listed in ``signoff/pending``.
   * - DR4
     - Gain trim held the wrong product and ignored the resistor's kick.
     - serious
     - Gain measured around the lock point, target Icp·Kvco/N, 6-bit trim, R·C1 at most a quarter of
       the reference period (0.9 ns in ``circuits/filter.sp``).
     - ``model`` rows ``jtf_bandwidth`` and ``jtf_peaking`` at every corner, both modes, with the
       bandwidth also printed for the lock point at ``vlo`` and at ``vhi``.
   * - DR5
     - With DN missing the ring stalled at the multiplexer with a constant error, and a residual of 0
       passed the lock row.
     - serious
     - The residual is reported only when every one of the last ten cycles has N edges, UP and DN,
       an error under 20 ps and ``vc`` in its window. Otherwise the larger of the 20 ps error limit
       and the largest error is reported, and at least one output period for a wrong count
       (``measure/loop.py``).
     - Unit tests in ``tests/test_loop.py``. The planted ``en``-low patch (``make dr5``) must fail
       ``lock_typical``. Result in ``doc/runs.md``.
   * - DR6
     - ``force_up`` fought acquisition.
     - serious
     - Pull-in runs realigned. ``force_up`` gives one cycle of charge after 8 short counts.
     - Logic bench (``benches/logic.py``): cold start from 50 ring phases in both modes, and a ring one
       edge short that must be forced up.
   * - DR7
     - A mode change or a failed recovery never returned to band search.
     - serious
     - A ``mode`` write reruns band search and gain. No lock in 64 cycles restarts at band search.
     - Logic bench: 12 to 16 relock within 2 µs, and the recovery timeout ending in ``cal_fail``.
   * - DR8
     - The fractional count did not line up with the wrap count.
     - serious
     - Two wrap counters, one on each ``g[3]`` edge, chosen by the sampled ``g[3]``.
     - Logic bench: ring phase swept in 5 ps steps with 2 ps rms jitter, no count error and no slip.
   * - DR9
     - A 1 % reference step tripped loss of lock.
     - minor
     - Loss of lock after 8 cycles running.
     - Logic bench and ``model`` bench: ±1 % reference steps keep lock.
   * - DR10
     - CI time could not hold at the planned simulation rate.
     - serious
     - Every bench's CPU cost is measured and tabled in the README. Ring benches start from ``.ic``.
     - CPU table in ``README.md``, from the CI run of the commit that added the ``phases``,
       ``spacing`` and ``spe`` benches; the whole run is over its 160 CPU-minutes and listed as
       ``cpu-budget``.
   * - DR11
     - 10 % overlap left dead zones for band search at ``vmid``.
     - serious
     - Design overlap of 50 % at tt.
     - ``bands`` bench prints the overlap at every corner.
   * - DR12
     - 32-fin starving devices gave 0.85 to 1.15 ps of stage-delay sigma.
     - serious
     - Larger starving devices, cross-coupled pair of 8 fins a stage, one starving pair for both
       multiplexer paths.
     - One-stage mismatch bench (0.530 ps at tt) and the ``phases`` bench: over 20 seeds the steady
       spacing error reaches 3.75 ps (tt) and 4.61 ps (ss) at 3.0 GHz, so the stage sigma is still
       too large for 3 ps (doc/runs.md, ``phase_spacing`` in ``signoff/pending``).
   * - DR13
     - A floor current lifted the lowest band above 2.8 GHz at ff.
     - serious
     - No floor current in the ring.
     - ``bands`` bench at every corner, -40 and 125 °C. The run with doubled wire loads is not built
       yet.
   * - R1
     - UP left on when the Nth edge comes is only reset by it, and the next reference sets it again,
       so UP stays on most of each cycle and holds the ring at its fastest.
     - serious
     - The detector clears UP with a short pulse at the falling edge of ``ref_pd``
       (``circuits/pfd.sp``).
     - ``detector`` bench and the project's row ``detector_stuck_up``, at every corner. Result in
       ``doc/runs.md``. The plant model (``model/plant.py``) carries the detector's stored state, and
       the cold start runs through it.
   * - R2
     - With the ring slow beyond ``d`` plus the ``sel`` path, ``sel`` and ``en`` end before ``fb``
       rises, so the multiplexer passes a low ``fb`` and the count can gain an edge.
     - serious
     - The counter holds ``en`` and ``sel`` until ``u3``, the other rail of the last stage, has fallen,
       so both end only after ``fb`` has risen, with a timer that ends the hold when the ring's own
       edge died in the multiplexer. The equal tap loads are kept.
     - ``sel_end`` bench at every corner (3.0 GHz, ff run with the reference about 115 ps early): no
       extra edge and one DN pulse, held by the project rows ``sel_end_extra_edges`` and
       ``sel_end_dn_pulses``.
   * - R3
     - Calibration fails on targets that fall between two bands' ``vlo`` to ``vhi`` ranges.
     - serious
     - Use the band whose range is nearest and set ``cal_fail`` only if the extrapolated lock point
       leaves the ``vc`` window.
     - Logic bench case with the target between two bands' ranges.
   * - R4
     - The pump trim sees only ring gain, so the spread of Icp with temperature and R moves the
       bandwidth outside 6 to 12 MHz at crossed corners.
     - serious
     - Add a calibration step that presets ``vc``, applies a fixed ``force_up`` charge and counts the
       frequency change, and set ``trim`` from it.
     - Logic bench case with pump current, R and C at ±20 % against slow and fast ring gain.
   * - L1
     - The loop settles with the detector error at +5.1 ps (tt), +7.8 ps (ss) and +2.8 ps (ff), over the
       1 ps budget before mismatch.
     - serious
     - Causes found on the open-loop offset bench: the pump switched at its sources, unequal UP and DN
       drivers, a ``force_up`` leak, the replica mirror's density, and ``ref_pd`` 7 ps ahead of ``u7``.
       The steered pump, a tap-copy ``ref_pd`` path and reference drivers strong enough that the
       ring's own edge no longer moves ``ref`` bring the settled error to +0.76, +0.67 and +1.24 ps.
       The offset at the ring is -1.57, +1.98 and -1.90 ps, because the multiplexer's path from
       ``ref`` against its path from ``p7`` changes sign at ss. Same stack on both paths is the fix.
     - ``settled_error_ps`` and ``static_offset_ps`` of the ``loop`` bench, ``offset_systematic`` and
       ``detector_pump_offset`` of the ``spe`` bench's nominal comparisons (formerly the ``offset``
       bench); listed as ``static-offset`` and ``offset_systematic`` in ``signoff/pending``. The
       ``spe`` bench's nominal static phase error, +1.33, -1.77 and +1.70 ps, agrees with the ``loop``
       bench within 0.5 ps at tt and ss and not at ff.
   * - L2
     - The ring's gain changes about 6:1 between ``vlo`` and ``vhi``.
     - serious
     - The redrawn ring's degenerated V-to-I gives at most 1.40 at every corner and temperature.
     - ``bands`` prints ``gain_ratio``, held by the project row ``ring_gain_ratio``.
   * - L3
     - The top band has 0.4 % margin, and the loop locks in the end bands at ss and ff.
     - serious
     - Redrawn ring with a wider range and a 35 fF band unit. 3.0 and 4.0 GHz lock at least one band
       inside either end at every corner and crossing run.
     - Project rows ``band_low_margin``, ``band_high_margin`` and ``edge_band_margin`` on ``bands``.
   * - L4
     - CI does not fit a machine with two cores.
     - serious
     - Two-run ``loop`` bench: a settling run with a behavioural ring and counter fitted at the corner,
       and 13 reference cycles of the whole transistor deck started in lock.
     - The CPU table in ``README.md`` from the CI run. The whole 45-cycle loop is ``make loop-full``.
   * - L5
     - R2 was still open.
     - serious
     - As R2.
     - As R2.
   * - L6
     - The ``sel`` path is about 87 ps at ss against 50 ps.
     - serious
     - Redrawn counter with tapered select drivers, ``sel`` set from ``u3`` and ended after ``fb``.
       DR2 worst margins 41.0, 22.6 and 37.9 ps with an earlier reference buffer.
     - ``sel_end`` bench rows at every corner; DR2 listed as ``dr2-margins``.
   * - L7
     - The starving devices are far below DR12's size.
     - serious
     - The redrawn ring has 768-fin and 544-fin starving devices. The bench gives 0.530 ps at tt.
     - One-stage mismatch bench over 20 seeds; listed as ``stage-mismatch``. The ``phases`` bench
       over 20 seeds shows what it costs in spacing (DR12).
   * - L8
     - Power is 0.28 mW against 8 mW.
     - note
     - The redrawn ring spends current on range, gain and matching, about 6 mW in the loop.
     - ``power`` row.
   * - L9
     - The output period that holds the reference's falling edge is about 0.9 ps short.
     - serious
     - Select devices on both sides of the idle data pair keep the edge off the shared starving nodes
       on the ring's own bench (0.15 ps), but in the loop with the strong reference drivers the period
       is about 4 ps short. Not fixed.
     - ``period_spread_ps`` of the ``loop`` bench's transistor run at every corner; listed as
       ``period-spread``.
   * - P1
     - The transistor run could not start close enough to lock for the agreement row.
     - serious
     - Every node the two runs share is carried from the settling run, and three cycles in lock
       precede the step.
     - ``loop`` bench at every corner, which prints ``agreement_pct``. The realigned cycle the stand-in
       is calibrated on is now one injected into a running ring; at ss and ff the run still starts
       6 to 8 ps from lock.
   * - P2
     - The CPU budget left out the seeds and the faults.
     - serious
     - Each fault aims at a short bench: the tenfold zero resistor at ``model``, the Gray bits at
       ``logic``, the missing dummy multiplexer at the nominal ``spacing`` bench. CI runs seeds 1 to
       5 of the ``phases`` and ``spe`` benches, and ``make mismatch`` runs 1 to 20.
     - The CPU table in ``README.md`` from the CI run; over budget, listed as ``cpu-budget``.
   * - P3
     - The ``force_up`` gain measurement overshoots the band.
     - serious
     - The preset is released first with a first kick for 3/8 of the distance, and the counted kick,
       sized from the first kick's own count change and split into 1 to 8 cycles, straddles the target.
       64 cycles are counted before and after.
     - Logic bench calibration and crossed-corner cases; ``lock_time``.
   * - P4
     - Static phase error was defined at the detector's pins.
     - serious
     - It is taken at the ring, on both rails.
     - ``static_offset_ps`` in the ``loop`` bench's transistor run and the ``spe`` bench at every
       corner over seeds 1 to 5 (``make mismatch``: 1 to 20). Mismatch moves the pump's zero by up to
       38 ps through its amplifier's 4-fin input pair, so ``static_phase_error`` is listed in
       ``signoff/pending``.
   * - P5
     - The hold check read the sign at the detector alone.
     - moderate
     - A cycle is bad when its error lies over 1 ps from the settled error and moves further from it,
       read at the ring's own Nth edge.
     - Unit tests of the hold measurement in ``tests/test_hold.py``, a reversed gain among them.

   * - S1
     - The reference's falling edge fires stage 0's idle multiplexer path. Its data devices drive the
       isolated inner nodes past the rails, the off select devices conduct, and in lock the period
       that holds the falling edge is 4 to 7 ps short.
     - serious
     - Not fixed in the landed ring. The injection bench (``make injection``) found the path: the idle
       data gates drive ``xr4.na1`` to -0.19 V and ``xr0.pa`` to 0.90 V at tt. Clamps on path a alone
       cut the spread to 0.25 ps at tt, and the redraw with the follower V-to-I to 0.045 ps at tt and
       1.12 ps at ss, but both glitch ``p4`` at every ``sel`` rise at ff, because a clamp holds ``na``
       at ground while ``p4`` is high. Clamps that follow the output's level at each hand-over are the
       next fix (doc/failures.md, doc/runs.md).
     - ``period_spread`` (project row of the ``loop`` bench, at most 0.2 ps) and ``edge_spur_dbc`` at
       every corner, pending with the final CI run's figures; injection bench runs at 40 % and 60 %
       reference duty in doc/runs.md. The ``phases`` bench sees the same period 4.3 to 5.6 ps short
       without mismatch.
   * - S2
     - The injected cycle remembers the previous cycle's error (+0.12, -0.52 and +0.29 ps/ps fitted at
       tt, ss and ff), so at ss the loop's errors alternate after a step.
     - serious
     - The memory is measured and carried by the model. On the injection bench the redraw with path b
       guarded as path a gave +0.049, -0.082 and +0.095 ps/ps, and freezing ``vbp`` and ``vbn`` left the
       ss memory at -1.12, so the biases do not carry it: at ss the realignment run sits 0.58 % off
       lock and the ring's own late wave carries the error. The redraw with the follower V-to-I gave
       +0.032, -0.038 and +0.047 on the ``loop`` bench, and its ss step response decayed without
       alternating. It is not landed (see S1).
     - ``injection_memory`` of the ``loop`` and ``model`` benches (``benches/realign.py``, five timed
       injected cycles, four lags summed), held to ±0.1 by a project row that stands in
       ``signoff/pending``. Unit tests of the lag solution in ``tests/test_injection.py``.
   * - S3
     - The transistor run did not start in lock, because the stand-in was calibrated on a cycle whose
       previous error was 13 to 21 ps from the settled error, so ``hold`` and the agreement read an
       unsettled baseline.
     - serious
     - The realignment run times five injected cycles, and the stand-in and the carried ring are taken
       at the settled error. The bench refuses a transistor run whose three cycles before the step
       spread over 0.2 ps or lie over 1 ps from the settling run's error, and then prints no
       ``hold_bad_cycles`` or ``agreement_pct``. Both take the pre-step mean as their baseline.
     - Unit tests in ``tests/test_hold.py`` and ``tests/test_agreement.py`` (a converging record is
       refused, a decaying start and a model at half gain fail). The ``loop`` bench prints
       ``prestep_spread_ps`` and ``prestep_offset_ps`` at every corner.
   * - S4
     - A failed lock reported a residual under 1 ps.
     - serious
     - Any failed cycle among the last ten gives at least the 20 ps error limit.
     - Sub-ps unit tests in ``tests/test_loop.py`` for a missing UP, a missing DN and ``vc`` outside
       the window.
   * - S5
     - The model bench accepted aborted analyses.
     - serious
     - One checked run (``measure/raw.py``) for every ngspice run of every bench: abort lines of any
       analysis, row counts and the sweep's end read from the deck's own analysis lines.
     - ``tests/test_run_check.py`` feeds ``tests/cases/aborted.log``, each analysis kind's abort line
       and truncated tables through the benches' run functions.
   * - S6
     - The logic's cases ran around a stale typed-in plant at one corner.
     - serious
     - The ``model`` bench runs every case around its own corner's plant. The nominal plant takes R, C1
       and C2 from ``circuits/filter.sp``. The crossed corners judge the plant's own ring, with
       passives set from the design values. A cold start with a failed check prints no lock time.
     - ``logic_case_failures`` at tt, ss and ff (project row); ``tests/test_logic_plant.py``.
   * - S7
     - The model's pump, trim and band were not the loop's.
     - serious
     - The detector runs at the 4 ns reference period, ``force_up`` has its own measured current, and
       the band and curve come from the loop bench's search. ``force_up`` gives 0.85 of the
       detector's charge slope a code, so the logic's gain target is 0.85 of 0.19 as counted.
     - ``band`` and ``trim`` printed by the ``loop`` and ``model`` benches at every corner.
   * - S8
     - The ring is sized around its multiplexer: 5.98 mW, a 1.0 to 8.5 GHz band range and 18.6 to
       31.5 GHz/V at lock, so the filter resistor's noise dominates the jitter.
     - moderate
     - Not fixed in the landed ring. The redraw (320-fin data, 256-fin select devices) with a PMOS
       source follower ahead of the V-to-I, whose current at ``vmid`` holds within 10 % from -40 to
       125 °C, meets every band row, draws 3.4 to 6.0 mW with 11.6 to 15.9 GHz/V at lock, and gives
       0.40 to 0.44 ps of jitter from pump, filter and bias in the model, but is held back by S1's
       glitch at ff. The pump trim has seven bits and a range bit. The jitter split, the band range
       and R·C1 are listed in ``signoff/pending``.
     - ``power``, the ring gain printed by the ``loop`` bench, and the model's ``jitter_*_ps`` split.
   * - S9
     - ``make loop-full`` no longer runs the landed loop.
     - moderate
     - Not fixed yet; it is brought to the landed blocks before the release.
     - ``make loop-full`` at tt, ss and ff, recorded before the release.
   * - S10
     - Documents, pending rows and benches were out of step with the design, ``benches/closure.py``
       built its own simulator set-up, and three benches fell back to a made-up kit path.
     - moderate
     - The documents and ``signoff/pending`` follow the final CI run. ``benches/closure.py`` is
       removed, and the review runs use ``signoff sim`` (``benches/review.toml``). A bench without
       ``PDK_ROOT`` fails.
     - ``tests/test_run_check.py`` (the missing ``PDK_ROOT``); this table and ``signoff/pending``.
   * - Q1
     - A pulse or gate on the reference only moves S1's disturbance, because its return edge lands
       while ``sel`` is low or passes into the ring.
     - serious
     - Clamp the idle path's inner nodes, as S1. Built on a branch; the clamp levels must follow the output at each hand-over.
     - ``period_spread_ps`` at every corner in both modes.
   * - Q2
     - Decoupling the starving biases cannot remove the memory, because a bump's area is Q/g whatever
       the capacitance.
     - serious
     - Cut the charge where it enters, or raise the bias diode's conductance. Not built yet.
     - ``injection_memory`` summed over four cycles at every corner.
   * - Q3
     - The refusal limits admitted a run that the agreement row must fail, and counting the step's own
       cycle let a model at half gain pass.
     - serious
     - Both responses are taken less the run's own pre-step mean, the model starts there, the pre-step
       spread must be under 0.2 ps, and the step's cycle stays out of the comparison and the peak.
     - ``tests/test_agreement.py``: a model at half gain and a decaying start both fail.
   * - Q4
     - Matching the model's trim to the loop's puts the crossed corners beyond the trim range.
     - serious
     - The crossed setups are scaled from the design values. With the gain target counted through
       ``force_up``'s share, the largest code asked for stays inside 63. The wider trim comes with the
       circuit repairs.
     - The logic's crossed-corner case around every corner's plant (``logic_case_failures``).
   * - Q5
     - The added runs break the CPU budget.
     - serious
     - One realignment run of five injected cycles gives the memory and the timing at the settled
       error, with no second settling run.
     - The CPU table in ``README.md`` from the CI run; ``cpu-budget`` in ``signoff/pending``.
   * - T1
     - A run cache under ``build/runs``, keyed by the deck's text and its included files, shared runs
       between benches and across runs. In one ``signoff run`` the ``model`` bench took the ``loop``
       bench's realignment and curve runs, so the model's memory and ``injection_memory`` came from one
       simulation. After ``make demo`` a later ``make test`` took every curve and realignment run from
       the old tree. The key also left out the device models and the ``.lib`` section name.
     - serious
     - The cache, its key, its lock and its tests are removed from ``benches/runner.py`` and
       ``tests/test_run_check.py``. The ``loop`` bench loads the ``model`` bench's script
       (``benches/model.py``) and calls its ``measure`` (every block run, the plant and the realignment
       run) and its ``figures`` (the model). It then makes its own settling, placed-cycle and transistor
       runs. The block runs are paid for again, so they must be kept short (U4).
     - ``tests/test_run_check.py::test_every_run_is_made_in_its_own_folder``: the same deck in two
       benches' folders runs twice and leaves nothing under ``build/``. The CI run of commit 112ad42,
       where the ``model`` and ``loop`` benches each made their own realignment run at every corner.
   * - T2
     - The ``loop`` bench printed ``power_mw``, ``static_offset_ps``, ``period_spread_ps`` and
       ``edge_spur_dbc`` before it refused the transistor run, and it made the transistor run even when
       the settling run was not locked. At tt the run was refused for a pre-step spread of 0.254 ps
       against 0.2 ps, yet its 5.99 mW met the ``power`` row.
     - serious
     - ``benches/loop.py`` decides the refusal before it prints any figure of the transistor run.
       ``refuse_unsettled`` in ``measure/hold.py`` refuses a pre-step spread over 0.2 ps or a pre-step
       mean over 1 ps from the settling run's error. A refused run prints only ``prestep_spread_ps``
       and ``prestep_offset_ps``. When the settling run is not locked, the bench stops before the
       transistor run.
     - The ``loop`` bench at every corner in the CI run. The rows of a refused corner stand in
       ``signoff/pending`` with the refused run's figures.
   * - T3
     - ``model_agreement`` did not test the ``model`` bench's model. The comparison built its own plant,
       with the pump current taken as the ``force_up`` rate divided by 0.85 (a constant frozen from
       earlier runs), the filter from the netlist and the ring from the stand-in, shifted until it held
       the run's pre-step error. A pump current 30 % off in the ``model`` bench moved
       ``jtf_bandwidth``, ``jitter`` and ``lock_time`` but left ``agreement_pct`` unchanged.
     - serious
     - ``compare`` in ``benches/loopmodel.py`` takes the ``model`` bench's own plant (``PlantParams``),
       with the pump currents from its detector run, its filter fit, the ring's tabled curve and gain,
       and the measured injection memory. Only the run's own state before the step is carried in
       (``vc``, the integrating node and the settled error). The plant's detector zero is placed at that
       error, and its ring level is anchored there.
     - ``tests/test_agreement.py::test_pump_current_thirty_percent_off_fails``. A plant whose pump
       current is 0.7 or 1.3 times the run's gives 30 % against the 20 % limit.
   * - T4
     - The realignment run held ``vc`` with a 0 ohm source while the detector was enabled, so the pump's
       charge went into the source. That run set ``injection_memory``, the stand-in's timing, the ring
       state that starts the transistor run and the model's memory. The transistor run then drifted by
       a few tenths of a ps a cycle, with a pre-step mean of 1.59 ps against the settling run's 0.71 ps
       at tt and 2.13 ps against 1.53 ps at ff, and it was refused at every corner. The step responses
       decayed more slowly than the cycle model with the measured memory predicts, most of all at ff,
       where the model's 12.17 MHz bandwidth rests on that memory.
     - serious
     - ``benches/realign.py`` holds ``vc`` on the filter's own capacitors from ``.ic`` with the detector
       disabled (``pd_en`` low), and the pump and bias start settled at the held ``vc``. The run is then
       carried on (``settle``) at the settled loop's filter levels, with its reference edges placed from
       the measured memory (``placed_rises``) and placed again from each attempt's misses
       (``corrected_rises``) until its last cycle lies within 0.2 ps of the settled error. The ring
       that starts the transistor run is taken from that cycle, and the filter is moved by the few µV
       at which the transistor ring itself holds the settled error (``steady_drift``). The transistor
       run has two unjudged cycles (the carried one and one settled reference cycle) ahead of the three
       it judges.
     - ``tests/test_realign.py``: ``test_placed_edges_put_every_cycle_at_the_target``,
       ``test_corrected_edges_meet_the_target`` and ``test_steady_drift_leaves_out_the_timed_history``.
       The ``prestep_spread_ps`` and ``prestep_offset_ps`` that the ``loop`` bench prints at every
       corner in the CI run.
   * - T5
     - The memory's separation check could not fail. ``benches/realign.py`` only logged a run whose
       first two timed cycles followed errors outside 13 to 22 ps apart, and the solver refused only
       gaps under 5 ps. The recorded ss run had a gap of 12.66 ps.
     - moderate
     - ``check_separation`` in ``benches/realign.py`` raises an error for a gap outside 13 to 22 ps.
     - ``tests/test_realign.py::test_separation_of_the_first_timed_cycles``. Gaps of 12 and 23 ps fail
       and gaps of 13.5 and 21 ps pass, with the two errors in either order.
   * - T6
     - ``tests/test_settling.py::test_stand_in_edges_follow_phase_and_vc`` was marked as an expected
       failure, but it looked for ``u7`` within one reference period after each reference edge. The
       stand-in puts the Nth edge 16.02 periods after the reference, so the first window was empty by
       construction and the test failed for a reason other than the one given.
     - moderate
     - The test looks for ``u7`` from half a reference period after each reference edge. Its
       expected-failure mark and its row in ``signoff/pending`` are removed.
     - The test passes and asserts the edges.
   * - T7
     - The README and ``cpu-budget`` gave 219 CPU-minutes at 43 to 57 µs a device-step, measured while
       other simulations shared the machine. A clean-clone CI run of the same commit with nothing else
       running took 101 CPU-minutes (30 minutes on 8 cores) at 16 to 26 µs a device-step. The pending
       row also named the run cache (T1) as the cure.
     - moderate
     - The README's CPU table is taken from the final CI run with nothing else running. The whole
       ``signoff run`` must stay under 160 CPU-minutes, the CPU budget as U4 revised it.
     - The README's CPU table from the CI run of commit 112ad42, made with nothing else running. That
       run took 176 CPU-minutes, so the limit is not met yet and ``cpu-budget`` stays in
       ``signoff/pending``.
   * - T8
     - Pending rows and documents were out of step with the design. ``corner-crossings`` gave loop and
       model crossings from commits before the landed ring and the seven-bit trim as current.
       ``jtf_bandwidth`` and ``jtf_peaking`` read "not printed" where the bench prints ``nan`` and
       ``inf``. The pending rows cited one CI run and the README another, and the recorded runs held
       neither.
     - moderate
     - Every pending row and every figure in the documents names the final CI run.
     - ``signoff/pending`` and the documents read against the final CI run.
   * - T9
     - The counter times ``sel``, and its delay does not follow the ring. From ``p3`` rising to ``sel``
       it takes 36 ps at ff, -40 °C, 45 ps at tt and 60 ps at ss, 125 °C, while the locked stage delay
       is 31.25 ps at every corner. ``sel`` therefore rises 5.1 ps after ``p4``'s midpoint at ff,
       -40 °C and 28 ps after it at ss, 125 °C. The common shifts of the ``sel`` pulse that keep both
       hand-overs clear of ``p4`` and ``p7`` are +16 to +29 ps at the first and -3 to +3 ps at the
       second, so no one timing fits. An ideal 20 ps delay removed the ff glitch but put the ``sel``
       fall into ``p7``'s fall at tt and ss.
     - serious
     - Open. Each edge of ``sel`` and ``selb`` is to be placed by a ring phase through one gate, with the
       counter only arming it, and the phases are to be chosen so that each edge lies in the middle of
       its window at every corner. Not built yet.
     - ``handover_margin_ps`` at every corner and both temperatures in both modes, with at least 5 ps
       between each hand-over's 20/80 points and those of the nearest ``p4``/``p0`` and ``p7``/``p3``
       transition. Not built yet. Found on the DR2 runs of the landed ring (*Recorded runs*, "DR2 on
       the landed ring at the cold and hot crossings").
   * - T10
     - On the follower redraw at ff, -40 °C ``sel`` is 4.8 to 7.9 ps ahead of ``selb``, and the two cross
       at 539 mV. Around the ``sel`` rise the select device ``Nnsa`` (1.17 mA peak) and the clamp
       ``Nnca`` (1.28 mA, 6.7 fC) conduct together, as do ``Nnsb`` and ``Nncb``, while the pull-up
       hands over from ``Npsb`` to ``Npsa`` with a 2.5 ps gap. ``p4`` falls from 445 mV to 336 mV,
       below half the supply. With ``sel`` alone delayed by 5 ps the dip was gone, and with both selects
       delayed and the skew kept it stayed at 0.15 of the supply.
     - serious
     - Open. ``sel`` and ``selb`` are to come from complementary phases through matched gates and cross
       within 1 ps of each other. Each clamp is to turn on only after its select devices are off and to
       turn off before they turn on. Not built yet.
     - The injection bench at ff, -40 °C with equal numbers of rising and falling ``p4`` crossings and
       no dip below 0.8 of the supply, and ``handover_margin_ps`` at every corner and both
       temperatures in both modes. Found with the injection bench on the follower redraw at ff, -40 °C
       (*Recorded runs*, and *Design failures*, "Injection multiplexer").
   * - U1
     - The counter's arm can end ``sel`` before its placed fall. ``en`` ends one counter delay (36 to
       60 ps) after the injected ``u0`` edge at 8d, while the placed fall comes 1.5d after that edge,
       46.9 ps at 4.0 GHz and 62.5 ps at 3.0 GHz. At 3.0 GHz the counter ends ``sel`` first at every
       corner, and at 4.0 GHz it does so at ff, where the fall lands 8.5 ps past the injected edge's
       80 % point. The arm also opens before the previous cycle's placing pulse ends, so at 3.0 GHz and
       ff ``sel`` pulses from about 36 to 62 ps with ``ref`` low and ``p7`` high.
     - serious
     - Open. The arm is to set a latch that the falling edge's phase clears, so that the counter's
       delay decides neither edge of ``sel``. Not built yet.
     - ``handover_margin_ps`` with the arm's clearance counted in both modes, and the ``sel_end`` rows.
   * - U2
     - With a 10 ps hand-over margin the rise's midpoint must lie between 162.5 and 181.3 ps after
       ``p0`` rises at 4.0 GHz. With path delays spread about ±25 % over the corners, only ``p5``
       through one gate of 11 to 20 ps fits both modes. A gate small enough for the ring cannot drive
       the 125 fF select line, so ``p5`` and ``p1`` would each carry about 26 fF of gate, and by DR3
       every ring node the same. That costs 1.7 band units, and 4.0 GHz at ss, -40 °C has one band to
       spare.
     - serious
     - Open. The hand-over margin is 5 ps, which widens the rise's window to about 29 ps (157.5 to
       186.3 ps). The select line's load is to be cut until a small gate drives it in under 20 ps, or
       the added load is to be budgeted in the band plan, or the select driver is to be built from
       stages starved by a copy of the ring's bias current, so that its delay follows the locked stage
       delay. The window arithmetic for both modes is to be kept in ``doc/``. Not built yet.
     - ``handover_margin_ps`` at every corner and both temperatures in both modes, and the band rows
       with ``wscale`` 1 and 2.
   * - U3
     - The clamp rule contradicted itself. At the ``sel`` rise ``Nnda`` is off, with ``na`` high at
       ``p4``'s level and ``na1`` near 0 V at ``sn``. Take-over levels on both sides make ``Nnda`` join
       two clamped levels for the 1.9 ns of each cycle that ``ref`` is high while path a idles. That is
       the crowbar that raised the power from 6.0 to 10.6 mW at ff. The same low level on both sides
       brings back the ff dip of ``p4`` from 0.44 to 0.34 V. ``Npdb`` at the ``sel`` fall and the ``p0``
       rail have the same conflict.
     - serious
     - Open. All four inner nodes of an idle path are to be clamped to its output's level at that
       path's take-over. The charge then brought to ``sp`` or ``sn`` is bounded by the memory and
       period-spread rows. Not built yet.
     - ``injection_memory``, ``period_spread_ps`` and ``power`` at every corner, and the injection
       bench at ff, -40 °C with equal numbers of rising and falling ``p4`` crossings.
   * - U4
     - The CPU budget did not close. Scaled by the quiet machine's 0.46, the third landing's benches
       cost about 113 CPU-minutes with nothing shared (``loop`` 51, ``model`` 20, its resistor fault 20,
       ``bands`` 12 and the rest 9). Five seeds and a nominal run in both modes at three corners make
       36 ``phases`` runs of 1.4 to 1.9 CPU-minutes, 50 to 68 CPU-minutes against 40 for every
       mismatch bench. A dummy-multiplexer fault aimed at ``phases`` reruns all of it, which with the
       flow gives 230 to 265 CPU-minutes against 150.
     - serious
     - The dummy-multiplexer fault is to aim at a nominal spacing bench of its own, and the hand-over
       bench is to be counted. The ``model`` script's block runs are to be kept short, because they are
       paid three times (the ``model`` bench, the ``loop`` bench and the resistor fault). The limit comes
       from a timed 2-core run. A clean-clone CI of the third landing pinned to two cores with nothing
       else running took 60 minutes for 99 CPU-minutes, so the whole run's limit is 160 CPU-minutes on
       a quiet machine. The ``phases`` bench and that fault are not built yet.
     - The CPU of the whole run is read from the final CI run (the README's CPU table), with nothing
       else running, and must stay under 160 CPU-minutes.
   * - V1
     - The window flags kept the last large error, so small errors never cleared them and lock was
       never declared.
     - serious
     - Each comparison now writes both flags from a sampled, delayed flop output.
     - ``flags_clear`` and the flag thresholds at every corner.
