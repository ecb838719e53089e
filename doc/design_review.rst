Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who saw only the
requirements and the plan. They worked concrete cases by hand and reported only faults they could show.
A second review of the plan added the cases C1 to C5. After the first delivery, the plan was reviewed
again against the landed netlists (S1 to S5), and the first delivery's own figures were read against
the rows it claimed (D1 to D5). The drawn channel was then read against its own runs and twelve
``make tran`` points (E1 to E4), and the repairs planned from that reading were reviewed once more
(T1 to T5). Each finding below holds the failing case, its
severity, the fix taken, and the test or run that covers it. Where the covering part is not built yet,
it is named in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Tracking with mismatch at +/-1.5 V and 20 uA. Input devices of 20 um2 give 34 mV at 3 sigma at the
       output, over the 30 mV limit, and a narrow res_xhigh_po string adds 0.5% ratio sigma.
     - serious
     - Input devices of at least 165 um2 each, divider strings at least 2 um wide with about 8,600 um2
       of body, tap time constant rebudgeted to 0.23 us.
     - Row ``tracking_mismatch`` (10 seeds) and row ``comparator_offset`` (25 seeds, both sides within
       4 mV at the taps after the input pair and the latch inputs were enlarged).
   * - R2
     - q2 at ss on 1/2 with all three capacitors in parallel moves 600 pC a fire, a 6 mV step.
     - serious
     - Charge per fire is headroom / (R_SSL f), at most 300 pC where a ratio can be chosen. 1/2 runs on
       C1 alone.
     - Rows ``ripple_q2`` and ``ripple_headroom``, and the one-fire block bench ``fire``.
   * - R3
     - q1 at ff settled on 2/3 probes 1/2, which fires the wrong way three times (10 mV peak to peak).
     - serious
     - A weak shift is a probe that returns at its first firing-side fire and blocks weak shifts for
       256 cycles.
     - Rows ``ripple_q1``, ``ripple_q3`` and ``q1_wrong_way_fires``; ``make long-run``, whose 200 us
       runs at ff keep 2/3 at +2.0 V and 1/3 at -2.0 V with 57 and 60 fires, none the wrong way and no
       flip. The home ratio carries the load there, so no probe runs in either.
   * - R4
     - noload at tt hunts: a count-based direction flip fires both ways, 30 to 40 uW.
     - serious
     - Direction flips on level, from a direction sample with a 3 mV bleed offset every fourth cycle.
     - Rows ``noload_power``, ``noload_direction_flips`` and ``noload_wrong_way_fires``.
   * - R5
     - At 50 uA a sample taken before a retimed fire asks again, so fires come in pairs.
     - serious
     - A sample taken with a fire in flight is ignored, so fires come at most every other cycle.
     - Rows ``*_back_to_back_fires`` and the controller testbench.
   * - R6
     - Without nesting, an OUT switch closing before its rail switch lifts a plate 1 V above VDD.
     - moderate
     - Nested phases: rail switches close first and open last.
     - Rows ``*_plates`` on every channel bench.
   * - R7
     - tran at ff probes the wrong way with about 8 mV of ripple, but ripple was judged only at +2.0 V.
     - moderate
     - Rows ``ripple_q3`` and ``ripple_headroom`` added.
     - Those rows at every corner.
   * - R8
     - A power stage with an LVS or DRC error passes every locked row on schematics.
     - moderate
     - The drawn power stage gets its layout key in the models configuration and an analog
       configuration of its own.
     - Pending with the layout.
   * - R9
     - About 60 channel transients at 3 CPU-minutes each, and a controller with shift histories over 200
       cells.
     - moderate
     - Windowed counters, and the CPU time of one transient and of CI measured. On the machine CI runs
       on, a channel microsecond costs about one CPU-minute, so the runs are 11 us (13 us for psr)
       and psr runs only its ripple points: 64 transients.
     - The closing note of the first delivery; the design notes (channel simulation).
   * - C1
     - A negative-current run at 20 uA ends before the channel leaves UP. OUT rises slowly, nothing fires,
       and the error still reads inside the limit.
     - serious
     - Benches at negative current draw an extra 500 uA for the first 2.7 us, so OUT crosses the band and
       the channel flips to DOWN at its first direction sample, before the window. Every channel run
       must fire in its window.
     - Rows ``*_fires`` on every channel bench.
   * - C2
     - ``skipped_pct`` reads 50% in full saturation, because fires come at most every other cycle, so a
       saturated channel passes compliance.
     - serious
     - Skipped cycles are counted only over free samples (no fire in flight, no direction sample), so
       saturation reads 0%. The quadrants bench uses the same count.
     - Row ``compliance_regulating`` and ``function_typical``, and the unit tests of the figures script.
   * - C3
     - A legal POL change with 2 V still on the output capacitor drives OUT towards VDD + 2 V.
     - serious
     - The controller holds a POL change until direction samples on both sides show OUT within the band
       around REF.
     - The controller testbench and the ``pol_change`` bench on transistors (rows ``pol_change_ret``,
       ``pol_change_out`` and ``pol_change_plates``).
   * - C4
     - No ripple point exercises ratios 0 and 1, where only switch resistance limits the charge.
     - moderate
     - Ratios 0 and 1 conduct only in the nested phase 2, and their series switches are sized for 300 pC.
       The ripple bench adds +0.24 VDD at -50 uA and -0.24 VDD at +50 uA and reports the largest ripple.
     - Row ``ripple_headroom``.
   * - C5
     - When the rail switch and the OUT switch of a plate conduct in series, the plate is pulled beyond a
       rail by the share of the difference across the rail switch.
     - moderate
     - Rail switches S1 to S6 have a small fraction of the OUT and link switches' resistance.
     - Rows ``*_plates`` on every channel bench.
   * - S1
     - q2 at ss with the start ratio 1/2 but the controller starting in UP: nothing fires, OUT drifts
       for 18 us and the flip steps a right 1/2 to 1/3 (426 pC a fire).
     - serious
     - The host gives the start ratio on GEAR, loaded on leaving reset and on a POL change. The
       controller then seeks with both bands armed, so their offsets cancel, and takes DIR from that
       first sample without a gear step. Benches start OUT 2 mV to the side that the load pushes it.
       A first sample on the wrong side of REF with the host's ratio 1 ran away at ff (OUT 22 mV up
       in 17 us), so ratios 1 and 0 now take their direction from the ratio.
     - Rows ``*_fires`` (right-way fires only) and ``*_wrong_way_fires`` on every channel bench; the
       controller testbench (reset scenarios, including ratio 1 and 0 started on the wrong side); the
       ``settle`` bench, which starts two ratios away from the analysis's in each direction and a
       third point on ratio 1 with OUT on the side away from the load.
   * - S2
     - Compliance at +2.2 V, 20 uA, VDD 3.0 V: 3/4 has 50 mV of headroom and cannot carry the load, so
       a search that keeps ratio 1 out never regulates.
     - serious
     - The analysis gives ratio 1 (and 0 in DOWN) wherever no other firing-side ratio carries twice
       the load, and the search leaves the host's ratio only for that end ratio.
     - Rows ``compliance`` and ``compliance_regulating``; the ripple points at ratios 0 and 1.
   * - S3
     - Preconditioning with rail and link switches only moves no charge; tran at tt stepping 1/3 to
       1/4 put B3 at -0.6 V.
     - serious
     - The first fire after every change to a series ratio, and after a start, runs only the ratio's
       parallel phase (phase 2 for 1/4 and 1/3, phase 1 for 2/3 and 3/4). The analysis chooses a
       series ratio only where its stack fits.
     - Rows ``*_plates`` on every channel bench, the controller testbench (precondition scenario) and
       the ``ratio_change`` block bench.
   * - S4
     - Power-up with RST_N high while VDDL ramps could keep both RET switches on.
     - serious
     - One 'closed' register decoded with the polarity register, whose value moves only while the
       switch is open. RST_N must stay low until VDDL is valid.
     - The controller testbench (polarity scenario); the ``power_up`` bench on kit transistors in both
       supply orders with RST_N low and, with VDDL first and RST_N high, from every register at 0 and
       at 1. That bench showed a second fault: below about 1.6 V the RET level shifters have no defined
       state and both RET drivers read them as enabled (1.61 V of overlap at tt). A power-on clamp now
       holds both RET drivers off until VDD passes about 2.3 V; rows ``power_up_ret`` and
       ``power_on_clamp_overlap``. From all registers at 1 with RST_N high, RET then closed on VDD with
       POL low and never reopened; the clamp's release now also holds the controller in reset, and all
       four points fire the right way (row ``power_up_fires``). VDD first with RST_N high still needs
       RST_N low until VDDL is valid (pending).
   * - S5
     - Kit-transistor q1 and q2 at 24 us and the other benches came to about 230 CPU-minutes.
     - moderate
     - Every bench that does not count control power co-simulates the gate-level controller in
       Icarus. Runs start at the analysis's ratio and last 8.5 to 15 us. The sign-off is still over
       the budget of about 200 CPU-minutes (pending), because the windows now open after the pull-in.
     - The CPU-seconds that every channel bench prints (``cpu_s``) and the README's budget.
   * - D1
     - q1 met its efficiency row at ratio 1 (ideal 61 %) after the gear climbed past 2/3 (ideal 91 %).
     - serious
     - Start ratio from the analysis, and a search that holds it.
     - Row ``q1_off_ratio_fires`` and the other ``*_off_ratio_fires`` rows.
   * - D2
     - Most misses were start-up read as steady state, in 11 us windows.
     - serious
     - Runs start at the analysis's ratio with OUT 2 mV from its target, and windows open after the
       pull-in from that start: 9.5 us for q2 and the quadrants, whose DOWN points pull in at about
       1 mV/us, and 7 us for the ripple points, which run 17.5 us so that ratios 0 and 1 at their
       largest headroom show a whole burst period (their 13 us windows had held only the pull-in's
       last fire). With whole bursts, the points away from the headroom row read up to 5.15 mV at ff
       (row ``ripple_range``, pending).
     - Every channel row.
   * - D3
     - The sign-off cost about 490 CPU-minutes, 84 minutes on 8 cores.
     - moderate
     - As S5.
     - As S5.
   * - D4
     - A plate went up to 0.84 V beyond a rail after a ratio change.
     - serious
     - As S3.
     - As S3.
   * - D5
     - DIR changed once at ff in q1, 40 ns after a rising clock edge, which the logic cannot do.
     - moderate
     - Explained: the first delivery's q1 deck at ff flipped DIR again with a 5 ns step and bypass,
       and never with bypass off (at a 5 ns or a 1 ns step). Bypass skipped a register's internal
       transition. The benches keep bypass for its 16 %, and the kit-cell benches carry rows that
       such an upset fails.
     - Row ``q1_direction_flips`` at ff.
   * - E1
     - Every run's first fire came 3.3 to 3.8 us in, from discharged capacitors, and ``make tran``'s
       window held the pull-in: three of twelve points read 5.3 to 6.7 mV of ripple, and a 1.4 uA
       point's efficiency was the output capacitor's energy.
     - serious
     - Steady starts (T3) and windows of whole fire periods (T4).
     - Every channel row; the period rule of the figures script and its tests.
   * - E2
     - The sense taps lagged OUT by 0.62 us, so the sample after a ratio-0 or ratio-1 fire read the old
       OUT and the pull-in ended in a second fire (ripple_headroom 5.09 mV at ss, ripple_range 5.22 mV
       at ss and 5.08 mV at ff).
     - serious
     - Compensated taps (T1).
     - Rows ``divider_settling``, ``ripple_headroom`` and ``ripple_range``.
   * - E3
     - ``tracking_mismatch`` was met on samples that did not regulate: the comparator's mismatch offset
       (about 11 mV at the output at 3 sigma) exceeds the start preset, so several samples set the
       wrong direction or pulled in through the window.
     - serious
     - Each mismatch point first reads its tap shares from an operating point and finds its own
       threshold in a short search of the same sample, then starts from both, with its taps at the
       comparator kick's level. With the threshold alone, 3 of 10 samples still held fewer than two
       whole periods at -1.5 V in the clean-clone run of commit 387d947, because taps started at one
       third relaxed to the sample's own shares and moved the threshold by about 1.3 mV.
     - Rows ``tracking_mismatch`` and ``tracking_mismatch_skipped`` (10 samples); a sample that does
       not regulate fails the period rule and gives no value.
   * - E4
     - At ff with VDD 3.0 V and 85 C, +2.0 V at +50 uA, the rule of twice the load refused 3/4 (89 uA)
       and chose ratio 1, about 10 points of efficiency lower.
     - moderate
     - The capacity margin now follows from the strong-step count: a ratio must pull back a load step
       and the comparator's ripple (2.5 mV) within 14 fires, which gives 1.36 times the load.
     - The analysis's tests, and the crossing runs in the crossings page.
   * - T1
     - A leg compensated in the resistors' 2:1 ratio the wrong way round shows twice the step and
       decays over 1.9 us; turned the right way with 2 and 4 pF, the resistor body still leaves the tap
       at about 90 % at 250 ns, recovering over 3.8 us.
     - serious
     - Equal RC on both legs with the tap's load counted in the lower one, 5.5 pF above each tap,
       bottom plates on OUT, REF or VSS, strings kept at their length.
     - Row ``divider_settling`` (the divider block bench at every corner) and the passive crossings in
       the crossings page.
   * - T2
     - FIRE_HV changes about 1 ns after CLK_HV falls, at the edge where the NOCG's capture flip-flop
       opens its master and closes its slave, so PH2 survived or not by the simulator's settings.
     - serious
     - The capture flip-flop's latches run on non-overlapping local clocks.
     - The NOCG bench's sweep of FIRE's edge and its margin rows, and ``ratio_change`` in plain
       ngspice and in sign-off.
   * - T3
     - A steady start under ``uic`` left compensated taps at 0 V; co-simulation cannot preset Icarus
       registers; a preset at the threshold hides the wrong-direction starts of mismatch.
     - serious
     - Every string node, tap and plate starts at its steady value, the controller keeps its own
       start, and the load starts with the first whole fire.
     - Every channel row, and the settle bench at every corner with its third point started 12 mV on
       the wrong side (rows ``settle_*``, ``settle_wrong_side_peak``).
   * - T4
     - Windows aligned on fire ends do not cancel the output capacitor's energy; ratios 0 and 1 came
       in bursts 8 to 10 us apart.
     - serious
     - Efficiency keeps counting the capacitor's energy change; every window opens at the first
       regulation sample, the run stops once it holds two whole periods (``benches/fires.ctl``), and
       it fails with fewer; noload keeps its own definition.
     - The figures script's tests and the ``periods`` figure of every channel bench.
   * - T5
     - At CI's rates the bench list cost 312 CPU-minutes, and q2 at ff 14.1 in one run.
     - serious
     - Steady starts remove the pull-in from every window, and each run stops once its window
       holds two whole fire periods, but two periods at 20 uA take 5 to 12 us each and settle's UP
       point runs 44 us.
     - The CPU-minutes that CI prints and the README's table (419.8 CPU-minutes in the CI run of
       commit 6851782); over budget, pending.
