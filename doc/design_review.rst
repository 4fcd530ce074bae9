Design review
=============

The plan of the MDLL was reviewed before any circuit was drawn, by working concrete cases through it
(headroom, range, stability, start-up, sequences and simulation cost). A second reading of the plan
added cases R1 to R4. Each finding below is a failing case of the plan as it then stood, the fix that
was taken, and the test or run that covers it. "Not built yet" means that the part which carries the
fix comes in a later landing, and the case stands in ``signoff/pending`` with the part.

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
     - ``phases`` bench, not built yet.
   * - DR4
     - Gain trim held the wrong product and ignored the resistor's kick.
     - serious
     - Gain measured around the lock point, target Icp·Kvco/N, 6-bit trim, R·C1 at most a quarter of
       the reference period (0.9 ns in ``circuits/filter.sp``).
     - ``model`` rows ``jtf_bandwidth`` and ``jtf_peaking``, not built yet.
   * - DR5
     - With DN missing the ring stalled at the multiplexer with a constant error, and a residual of 0
       passed the lock row.
     - serious
     - The residual is reported only when every one of the last ten cycles has N edges, UP and DN,
       an error under 20 ps and ``vc`` in its window. Otherwise the largest error is reported, and
       at least one output period for a wrong count (``measure/loop.py``).
     - Unit tests in ``tests/test_loop.py``. The planted ``en``-low patch (``make dr5``) must fail
       ``lock_typical``. Result in ``doc/runs.md``.
   * - DR6
     - ``force_up`` fought acquisition.
     - serious
     - Pull-in runs realigned. ``force_up`` gives one cycle of charge after 8 short counts.
     - Logic bench around the model, not built yet.
   * - DR7
     - A mode change or a failed recovery never returned to band search.
     - serious
     - A ``mode`` write reruns band search and gain. No lock in 64 cycles restarts at band search.
     - Logic bench, not built yet.
   * - DR8
     - The fractional count did not line up with the wrap count.
     - serious
     - Two wrap counters, one on each ``g[3]`` edge, chosen by the sampled ``g[3]``.
     - Logic bench, not built yet.
   * - DR9
     - A 1 % reference step tripped loss of lock.
     - minor
     - Loss of lock after 8 cycles running.
     - Model case, not built yet.
   * - DR10
     - CI time could not hold at the planned simulation rate.
     - serious
     - Every bench's CPU cost is measured and tabled in the README. Ring benches start from ``.ic``.
     - CPU table in ``README.md``.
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
     - One-stage mismatch bench and ``phases``, not built yet.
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
       ``doc/runs.md``. The model's detector state is not built yet.
   * - R2
     - With the ring slow beyond ``d`` plus the ``sel`` path, ``sel`` and ``en`` end before ``fb``
       rises, so the multiplexer passes a low ``fb`` and the count can gain an edge.
     - serious
     - Not fixed yet. Ending ``sel`` and ``en`` on the later of the ``p0`` and ``p7`` edges needs the
       counter to see ``u7``, which changes the equal tap loads.
     - Open, listed in ``signoff/pending``.
   * - R3
     - Calibration fails on targets that fall between two bands' ``vlo`` to ``vhi`` ranges.
     - serious
     - Use the band whose range is nearest and set ``cal_fail`` only if the extrapolated lock point
       leaves the ``vc`` window.
     - Logic bench, not built yet.
   * - R4
     - The pump trim sees only ring gain, so the spread of Icp with temperature and R moves the
       bandwidth outside 6 to 12 MHz at crossed corners.
     - serious
     - Add a calibration step that presets ``vc``, applies a fixed ``force_up`` charge and counts the
       frequency change, and set ``trim`` from it.
     - Logic bench and crossed-corner model runs, not built yet.
