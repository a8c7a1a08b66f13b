Design review of the 6T plan
============================

The plan of the 6T sizing tool, cell, array and sign-off (ishlobe architecture)
was given, with the requirements, to three reviewers who had no part in it.
Each worked concrete cases through it by reading and hand calculation, and
each hunted one kind of fault (ordinary operation, the limits with errors and
mode changes, or the budgets). Findings R12 to R17 came from a second round,
in which one reviewer also read the landed leaf cell and the next work items.
Findings R18 to R20 came from later reviews of the landed SNM work, R22
from a review of the tile script against a redrawn leaf, R21 and R23 from
reviews of the sizing study, R25, R27 and R29 from the review of the
plan's fourth change (the redraw to Cell M and the CI budget), R24, R26
and R30 from reviews of the plan's 8T cell, and R32 from the review of its
fifth change (the 8T array and the sense amplifier).
Every finding came with its failing case. The fixes are now part of the plan.

Findings
--------

The table gives every finding with what covers it in the repository today. A
name of the form ``unbuilt:...`` is a row of the pending list
(``signoff/pending``), which CI prints and which holds the part until it is
built. The figures of the signoff run come from
``signoff run signoff/sram6t.toml`` on the extracted leaf cell.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ff_hot the read butterfly of the all-minimum cell ends its low output
       at about 0.3 V for Vin = VDD (about 0.6 V with the access_widened
       fault), so an end check that wants a level near 0 returns
       ``SNM_RANGE``. Read SNM then has no figure at any corner, and the fault
       ends in an error instead of a catch.
     - high
     - The extractor takes the case and the supply. Every curve must start
       near VDD. A hold curve must end near 0, and a read curve only below
       VDD/2. A monostable pair is left to the crossing count.
     - The extractor (``tcl/ishlobe/snm.tcl``) takes the case and supply.
       The tests ``snm:read_ends_at_0v3`` and ``snm:read_ends_at_0v6`` pass
       with a figure, ``snm:hold_ends_at_0v4`` gives ``SNM_RANGE``, and
       ``snm:end_levels_at_limits`` tries each window 1 mV inside and outside.
       In the signoff run the extracted leaf's read curves end at 0.30 to
       0.44 V and read_snm has a figure at every corner (204.0 mV worst, at
       ff_hot).
   * - R2
     - The pulldown_narrowed fault cannot fail read SNM on the all-minimum
       cell. Its pull-downs already sit at the 0.42 um logic-rule minimum, and
       a 0.36 um pull-down under a 0.42 um access still gives 191 mV at ff_hot
       on the schematic.
     - high
     - None that keeps the smallest cell. Cell T is reported with its price
       and never drawn for its own sake, and the fault at 0.36 um stays a
       listed miss. See
       `R2. Smallest cell against a testable pull-down`_.
     - On the all-minimum leaf the ``faults`` check of ``signoff`` ran
       pulldown_narrowed at 0.36 um, which ended in ngspice's "could not find
       a valid modelname" at every corner. On the redrawn Cell M leaf it is
       XPD0 at 0.42 um, which is modelled and reads 199.1 mV at ff_hot after
       extraction, and it stays the listed miss
       ``sram6t:faults:pulldown_narrowed``. Its attempts are in
       ``doc/faults.rst``. ``make size`` reports Cell T
       at 0.595/0.42/0.56 um (pull-down, pull-up, access; 7.8838 um2), on
       which the pull-down fault reads 142.7 mV at ff_hot, and both faults at
       every corner on Cell A and on the cell to draw.
       ``size:cell_t_needs_every_fault_caught`` chooses Cell T from a made-up
       table in both orders, and ``size:fault_cases_as_planted`` leaves the
       fault out on a 0.42 um pull-down.
   * - R3
     - ``.meas`` gives the bit-line trip in volts (about 0.545 at ss_cold for
       the all-minimum cell), so against the specification's limit of 250 mV
       the write_margin row fails at every corner.
     - high
     - The trips are measured as ``trip_q`` and ``trip_qb``, and the control
       block prints ``write_margin`` as 1000 times the smaller one, in mV.
     - The write bench (``benches/write.sp``) met the row at all seven
       corners in the signoff run on the extracted cell (533.7 mV worst at
       ss_hot, 548.6 mV at ss_cold). The ``write`` suite checks the bench
       against a slow transient ramp at ss_cold (``write:tran_agrees``).
       ``size:limits_inside_and_past`` judges figures just inside and just
       past each limit, and ``size:sweep_agrees_with_signoff`` holds the
       sizing sweep's write margin within 1 mV of ``signoff sim`` (869.66 mV
       on both at ff_hot).
   * - R4
     - A deck with one instance and ``.nodeset`` Q = 1 starts the mirror sweep
       of BLB with QB at 0, because the nodeset is applied again before every
       sweep. That cell never trips, and its failed measure voids the run.
     - medium
     - The deck holds two instances, one storing a 1 on Q and one a 1 on QB,
       each with its own nodeset and its own bit-line sources. BL of the first
       and BLB of the second are swept from VDD to 0 in 1 mV steps, each in a
       sweep of its own. In one shared sweep the flip of one cell dragged the
       other through a false crossing: on the unequal cell
       ``tests/cases/sram6t_cell_wide_q.spice`` at ss_cold it gave 612.5 mV
       for the QB side, where a sweep of its own gives 577.6 mV.
     - The signoff run printed both trips at all seven corners. The
       ``write`` suite checks that the smaller trip is taken in both orders
       on two unequal cells (``write:min_both_orders``), and that a cell with
       a side that never flips prints no margin (``write:no_flip_fails``,
       ``write:one_side_fails``).
   * - R5
     - Without mismatch the pair stays bistable down to about 50 mV at 27 C
       and 60 mV at 125 C, so a DRV search that stops at 100 mV prints 100 mV
       for any cell. A search for the lowest passing supply can also step over
       a failure above it.
     - medium
     - DRV is the worst of 40 mismatch samples at every corner. The sweep goes
       down to 20 mV with its step and end levels scaled to the supply, DRV is
       one step above the highest failing supply, and a sample that still
       holds at the floor is an error.
     - The stretch row drv takes 40 samples at every corner in the signoff
       run, and its worst runs from 285 mV (ff_cold) to 445 mV (ss_cold and
       ff_hot). The search floor is 100 mV, as the plan now sets it, and a
       sample that still holds there is an error
       (``retention:never_fails``). ``retention:pass_below_failure_both_orders``
       keeps the DRV above a lone failure with holding supplies below it, in
       both orders, and ``retention:changes_once_both_orders`` gives 230 mV
       from one list in three orders.
   * - R6
     - The sizing tool reads every binding row, including ``pattern_errors``,
       which no sizing recipe measures, so either every candidate fails or the
       row is dropped without a word. The rows ``read_snm`` and
       ``read_snm_mc`` also share the figure ``snm.read_snm``, so a lookup by
       figure mixes the 150 mV and 50 mV limits.
     - medium
     - Rows are taken by name. The tool judges hold_snm, read_snm,
       write_margin and cell_area, and its report names ``pattern_errors`` as
       judged by ``signoff`` alone.
     - The ``size`` suite of ``make test``: ``size:rows_by_name`` reads the
       locked file and requires every row that the tool does not judge
       (``pattern_errors`` and the stretch rows) with its reason, and
       ``size:missing_row_fails`` ends a file without a judged row in a named
       error. The ``make size`` report lists every row with its figure or
       reason.
   * - R7
     - The full grid run in one process per corner, with the plots of every
       candidate kept, grows by 0.4 to 1.6 MB a candidate, to about 13 GB for
       seven corners on a 23 GB machine. Its run time had not been measured.
     - medium
     - ``destroy`` the plots after ``wrdata``, filter the grid through the
       area model before simulating, run batches in parallel and load the
       models as includes.
     - ``make size`` on a clean clone of 456e050, default grid, 8 jobs,
       whole study: 98 of 8125 combinations inside 8 um2, 1670
       candidate-corners in 498 batches, 3600 mismatch samples and 756 fault
       cases, 5 min 45 s wall time, 2248 s user and 155 s system CPU time,
       and at most 35 MB resident in any process. The table stage took
       116 s. An earlier run in the working checkout took 4 min 38 s. ``tools/batch_bench.tcl`` timed 8 candidates at ff_hot in one
       batched process (13.27 s) against one process a candidate with the
       models loaded through ``.lib`` (44.55 s), a ratio of 3.36.
   * - R8
     - Measured as ``signoff`` measures it (the lone cell's bounding box over
       every layer, with implant growth and whole shared shapes), the
       all-minimum cell comes to about 8.2 um2 by hand estimate with its taps
       on opposite edges, over the specification's 8 um2.
     - medium
     - Both taps go on one edge (about 6.7 um2 by the same estimate), and the
       area model gives the lone bounding box.
     - The first drawn leaf had both taps butted on its bottom edge and
       measured 6.8961 um2. The tileable leaf that replaced it measures
       7.2791 um2 (``sram6t_cell.area_um2``) in the signoff run, with shared
       shapes held whole, and 4.0698 um2 a bit at its pitch. The area model
       (``tcl/ishlobe/area.tcl``) gives 7.2791 um2 at the drawn widths, and
       ``size:area_model_matches_signoff`` holds it within 1% of the signoff
       figure. Two scratch layouts with wider n strips, checked by the
       signoff run's DRC and LVS, measured exactly what the model gives (see
       R8 below).
   * - R9
     - Ideal piecewise-linear inverters on a 5 mV grid, whose middle crossing
       at (0.9 V, 0.9 V) is a data point of both curves, give
       ``SNM_CROSSINGS 6`` on a valid butterfly, because the note's inclusive
       test finds that crossing on two segments of each curve.
     - medium
     - Segments are half-open, bounding boxes inclusive, and crossings closer
       than 1 uV are merged.
     - ``snm:crossing_on_shared_point`` counts three crossings on this
       butterfly, with the middle one at (0.9 V, 0.9 V), and an SNM of
       800 mV. The rotated-axes method agrees on it
       (``crosscheck:analytic_curves``).
   * - R10
     - In a read at ss_cold on 8 rows, the bit line (about 4 to 6 fF) is
       discharged by 50 to 100 uA and reaches full swing within 0.2 ns, so any
       strobe sees full swing. A read that upsets a cell after the strobe is
       hidden by the next write.
     - low
     - Each bit line carries the load of a 128-cell column taken from the
       extracted bit-line capacitance of one cell, the strobe is at a fixed
       time, and each pattern is read twice before the next write.
     - The pattern bench (``benches/pattern.sp``) of the signoff run, at
       every corner on the extracted 8x8 array: each bit line carries a
       128-cell column of 73.5 to 79.2 fF (mean by corner), the strobe is
       0.25 ns after the word line's midpoint, and read_dv runs from
       153.2 mV (ss_hot) to 537.8 mV (ff_cold), so no strobe sees full
       swing. Each pattern is read twice after all eight rows are written,
       and errors is 0 at every corner. The ``faults`` check catches the
       broken_cell fault at every corner, where the run stops after all ones
       with 2 errors (``doc/faults.rst``).
   * - R11
     - A simulated butterfly committed as a test input is a committed waveform.
     - low
     - The cross-check test simulates its own butterfly with ngspice and runs
       both extractors on it.
     - ``crosscheck:simulated_butterfly`` simulates the schematic at ff_hot
       with ``benches/snm.sp`` and gives 221.189 mV read and 665.438 mV hold
       from both the extractor and ``tools/snm_rotated.py``. No curve is
       committed.

   * - R12
     - The hold butterfly of the extracted leaf at ff_hot and 300 mV has three
       crossings and a 3.8 mV lobe, but its low end sits at 152 mV, so an end
       check before the crossing count stops the DRV search long before the
       state is lost.
     - high
     - The DRV post step checks end levels at 800 mV only, and below it a
       supply holds when the pair has three crossings and a lobe above zero.
     - ``retention:simulated_low_supply_holds`` runs the drv bench on the
       extracted leaf at ff_hot, where the nominal pair holds at 300 mV, its
       DRV, with a lobe of 0.419 mV and its low end at 180.4 mV. The end check
       rejects that pair with ``SNM_RANGE`` and ``drv-post`` counts it as
       holding. ``retention:high_low_end_holds`` does the same on a hand pair
       whose low end is at 30% of the supply.
   * - R13
     - A transient retention check with a 10 ns ramp and a fixed hold measures
       the ramp and the hold time, not retention.
     - high
     - Write the state whose lobe closes first through the bit lines, ramp
       over at least 1 us, hold until the nodes settle and judge the state at
       the end of the hold.
     - ``retention:transient_agrees`` runs the drv bench on sample 1 at tt,
       writes Q = 1, the state of the smaller lobe, through the bit lines,
       ramps the supply and bit lines down over 2 us and holds 2 ms. The
       state is kept at 330 mV, one step above the bench's DRV of 325 mV,
       and lost at 320 mV, and Q - QB moves by under 1 mV over the last
       0.5 ms of each hold.
   * - R14
     - Making the leaf tile moves the word-line contact and the shared
       diffusion, so fault patches and an area test made on the present leaf
       go stale.
     - medium
     - The leaf is made to tile before sizing, and the patches and the area
       test follow the tileable leaf.
     - The leaf was redrawn to tile in both mirrors at a pitch of 3.99 um by
       1.02 um. The 2x2 tile ``sram6t_array_2x2`` passed DRC, LVS and
       extraction in the signoff run, and the 8x8 array ``sram6t_array`` has
       since taken its place there. The fault patches under
       ``tests/faults/`` were regenerated on the new leaf. The area model is
       calibrated on it (``size:area_model_matches_signoff``).
   * - R15
     - The sizing and CI budgets leave out the write sweeps, the Tcl
       extraction, the DRV and the pattern test, which together could take
       the spec stage from 20 to 41 minutes.
     - medium
     - A crossing search that tries only segments whose ranges meet,
       screening before confirmation, faults in area order, and measured CI
       times in each closing note.
     - The extractor's crossing search walks the bitbar curve along with the
       bit curve, and takes about 13 ms for both butterflies of a
       candidate-corner, about 11 s of CPU time in the default grid, so it
       was left as it is. ``make size`` screens at the worst corners of the
       smallest candidate with 5 mV write steps and confirms at every corner
       in 1 mV steps (see R7 for its time). The faults stage plants both
       faults on the candidates that meet the table in area order and stops
       at Cell T (26 s wall of the study's 5 min 45 s).
   * - R16
     - A column load built from the wiring capacitance alone misses the access
       junctions and overlaps and overstates read_dv by 1.5 to 1.75 times.
     - low
     - The bench measures the whole bit-line capacitance of the extracted
       array by a known-current ramp.
     - The pattern bench ramps every bit line of the extracted array with
       20 uA, word lines low, takes off its own periphery (measured on a copy)
       and scales the 8-cell line (4.63 fF for BL and 4.90 fF for BLB at tt,
       devices included) to the 120 cells that are not there.
       ``pattern:column_against_small_signal`` holds the ramp within 20% of a
       small-signal run on the extracted array at ss_hot (76.92 against
       76.94 fF for BL0, 81.27 against 82.45 fF for BLB3), and
       ``pattern:read_dv_against_read_current`` holds read_dv within 20% of
       the DC read current of the extracted leaf into that column (153.2
       against 156.4 mV at ss_hot).
   * - R17
     - At sf and -40 C, at both supplies, the read butterfly of the
       all-minimum cell crosses five times, so read SNM has no figure at a
       combination that the specification's ranges allow.
     - high
     - The sizing report names the smallest cell with three crossings at
       every crossing, or lists each crossing that the drawn cell fails.
     - ``make size`` simulates the 65 candidates that meet the table at the
       12 crossings. None inside 8 um2 has a read figure at sf_cold_1v62
       (``SNM_CROSSINGS 5`` on every one), so there is no Cell X. At
       sf_cold_1v98 the smallest that mends it is 0.56/0.42/0.42 um
       (7.7672 um2, 299.2 mV). The report's analysis stands in the pending
       rows ``crossings:sf_cold_1v62:read_snm`` and
       ``crossings:sf_cold_1v98:read_snm``, which the cell to draw and the
       drawn leaf both miss. ``size:cell_x_crossing_error_is_a_miss`` counts
       an error code at a crossing as a miss. The snm bench after extraction
       at the crossings waits for ``unbuilt:snm_crossings``.
   * - R18
     - Both planted faults changed both devices of the pair. With XAX0 and
       XAX1 at 0.84 um the cell stays symmetric, and its read butterfly crosses
       five times at tt, tt_cold, ss_cold, ff_cold and ff_hot, so the
       extractor gives ``SNM_CROSSINGS 5``, ``signoff`` counts no value, and
       the fault is never a catch.
     - high
     - Each patch changes one device of the Q side, as the specification
       names one device in each fault. The both-device butterfly is kept as
       an extractor test.
     - The ``faults`` check of the signoff run catches access_widened (XAX0
       at 0.84 um) with 51.401 mV at ff_hot, and the read SNM is under 150 mV
       at tt_hot, ff_cold and ff_hot (``doc/faults.rst``).
       ``snm:symmetric_wide_access_crosses_five_times`` simulates both access
       devices at 0.84 um at tt and requires ``SNM_CROSSINGS 5`` from both
       methods. pulldown_narrowed plants XPD0 alone and stays the listed miss
       ``sram6t:faults:pulldown_narrowed``, with four attempts.
   * - R19
     - A bistable hold pair whose high outputs overshoot VDD by tens of
       microvolts has its stable point just outside the swept square, the
       curves miss each other there, and the extractor rejects a pair that
       holds with ``SNM_CROSSINGS``.
     - medium
     - Outputs are clamped to 0 and VDD after the end-level check and before
       the curves are aligned, in the extractor and in the rotated-axes check.
     - ``snm:overshoot_bistable_both_orders`` scales the hand pair to
       overshoot by 30 uV and gets the hand figures of the clamped curves in
       both orders (600 mV and 914.2855 mV lobes).
       ``snm:overshoot_monostable_one_crossing`` still gives
       ``SNM_CROSSINGS 1``. ``crosscheck:analytic_curves`` holds both methods
       within 0.5 mV on the overshooting pairs, and
       ``crosscheck:rotated_rejects_bad_pairs`` rejects the overshooting
       monostable pair. Without the clamp, both methods reject the
       overshooting hand pair with ``SNM_CROSSINGS 1`` (run once on a scratch
       copy). On the all-minimum leaf the clamp changed no figure.
   * - R20
     - The 40-sample read SNM figure at ff_hot swings from 23 to 84 mV with
       the seed set, so a cell aimed at the stretch row's 50 mV passes or
       misses by the draw.
     - medium
     - Cell M aims at 100 mV over 200 samples on the schematic, and the
       datasheet gives the spread.
     - ``signoff sim ... snm --corner ff_hot --samples 400`` with
       ``tools/mismatch_spread.tcl``: 54.9 mV over seeds 1 to 400, 23.2 to
       84.4 mV over ten disjoint sets of 40 (``doc/sram6t_cell.rst``,
       Mismatch). The ``spread`` suite tests the statistics, one point
       against the figure that ``signoff`` printed. ``make size`` gives
       Cell M at 0.49/0.42/0.42 um (7.5341 um2) with 105.9 mV at ff_hot over
       seeds 1 to 200 on the schematic, and 173.0 mV or more at every other
       corner. It is the drawn leaf since the redraw, and over seeds 1 to
       400 at ff_hot after extraction it gives 97.6 mV, with 69.9 to
       120.7 mV over the ten sets of 40.
   * - R21
     - Every candidate takes the same draw from a seed, and seeds 1 to 40
       are a low set, so a 40-sample screen at 100 mV rejects the real Cell M
       and a larger cell is drawn.
     - high
     - No screen. The candidates that meet the table are walked in area order
       with 200 samples at the worst read corner, and the first that passes
       is sampled at every corner. Each seed is a deck of its own.
     - ``make size`` walked 12 candidates at ff_hot (71.5 mV for the
       all-minimum cell, 89.9 mV for 0.455/0.42/0.42, 105.9 mV for
       0.49/0.42/0.42) and confirmed the last at six more corners.
       A deck holds one candidate with its widths written out, because
       widths given as parameters draw another stream.
       ``size:sample_alone_and_among_others`` gets the same figure for a
       seed alone, after another candidate and from ``signoff sim``, and
       ``size:two_seeds_draw_apart`` gets different figures from seeds 1
       and 2. A one-off comparison of the sizing samples with
       ``signoff sim --samples 200`` differed by 0.0005 mV at most, at ff_hot
       and ss_cold. ``size:cell_m_smallest_robust_both_orders`` and
       ``size:sample_error_is_a_miss`` choose Cell M from made-up samples.
   * - R22
     - The tile script placed leaves at a fixed 3.99 um by 1.02 um and its
       labels at fixed spans, so a redrawn leaf such as a 0.49/0.42/0.42 um
       Cell M (about 4.13 um by 1.025 um) would overlap its neighbours and
       fail DRC and LVS in every tile.
     - medium
     - The script reads the pitch from the leaf's FIXED_BBOX and each port's
       layer and rectangle from the leaf's own labels.
     - ``tile:stretched_leaf_tiles_on_its_own_box`` tiles a leaf stretched
       by 0.14 um in x and 0.05 um in y (``tests/cases/``) and checks every
       leaf's slot and every port against that leaf.
       ``tile:leaf_without_box_fails`` and
       ``tile:leaf_without_word_line_label_fails`` stop the script on a leaf
       without its box or a label. A 2x2 tile of the stretched leaf passed
       ``signoff``'s DRC and LVS in a scratch configuration (run once), and the
       script as it was before failed both.
   * - R23
     - The pull-down fault on a 0.42 um pull-down is drawn at 0.36 um, which
       the kit's nfet_01v8 does not model. ngspice stops, the whole batch
       with its good candidates is lost, and the study stops before its
       report.
     - medium
     - The fault is not simulated where the pull-down is at 0.42 um and is
       no catch with that reason. Each fault case runs in a deck of its own,
       so a failed run costs that case only and is no catch.
     - ``size:failed_fault_deck_costs_its_case_only`` plants a pull-down at
       0.36 um beside the access fault (``tests/cases/failing_fault_block.tcl``).
       The failed case is recorded with ngspice's "could not find a valid
       modelname", the access fault still reads 56.5 mV at ff_hot, and the
       report's fault table gives the failed case as no catch.
       ``size:fault_cases_as_planted`` and ``size:cell_t_needs_every_fault_caught``
       cover the reason and a failed case among made-up ones. In ``make size``
       the 12 candidates at 0.42 um were given the reason instead of a run.
   * - R25
     - The CI budget converted CPU-minutes to wall time at two busy cores,
       but ``signoff`` runs each fault's corners one after another, so the
       broken-cell fault alone is seven pattern runs in a row, 10 to 18
       minutes whatever the number of cores.
     - high
     - Each stage is budgeted in wall minutes on 2 cores, the fault chain is
       named, and the pattern bench's time a run is the lever.
     - The time of each stage on 2 cores is given with each change, and the
       pattern bench's own time is in ``doc/sram6t_array.rst``, measured
       side by side with ``farm-bench`` against the bench it replaced.
   * - R27
     - The plan read the extracted resistors of the all-minimum leaf (1.2 to
       2.2 kOhm) as series resistances and aimed at an extraction loss of
       8 mV, under the floor that one diffusion contact a source sets.
     - medium
     - The redraw aims at the one-contact floor, with every other resistance
       of the source and storage paths small, and a second source contact
       is drawn only where the area allows.
     - ``bin/ishlobe resistance`` solves each net's mesh for the path
       resistances, and ``mesh:leaf_series_check`` puts them in series with
       the schematic and matches the extracted read SNM at ff_hot within
       1 mV (218.79 mV against 218.78 mV on the redrawn leaf, 201.53 mV
       against 201.33 mV on the all-minimum leaf). The redrawn leaf loses
       16.1 mV of read SNM at ff_hot, against 19.9 mV before. The study leaf
       with two contacts on each pull-down source loses 12.5 mV at
       7.7339 um2, which the area model's source-contact term gives
       (``size:area_model_matches_two_contact_leaf``).
   * - R28
     - A coarse DRV search that climbs back up in 5 mV steps from the last
       supply that held passes only holding supplies, so it reports a DRV up
       to 45 mV low, or climbs back to 800 mV.
     - low
     - Step down by 50 mV to the first loss, then step down by 5 mV from the
       last supply that held until the pair is lost.
     - ``benches/drv.sp`` searches this way, and its fine walk stops at its
       second loss in a row. ``retention:changes_once_both_orders`` and
       ``retention:pass_below_failure_both_orders`` hold a list that changes
       once and one with a lone failure above holding supplies, and a full
       5 mV walk with a lone failure at 420 mV gives 425 mV.
   * - R29
     - Widening both n strips for Cell M also widens the access devices,
       giving 0.49/0.42/0.49 um, which misses the Cell M condition.
     - medium
     - Only the pull-down part of each n strip is widened, with a step in
       the diffusion edge between the gates.
     - The signoff run's LVS matches the leaf to the Cell M schematic, and
       ``layout:drawn_leaf_is_cell_m`` reads gates of 0.42 um and 0.49 um
       from the layout. The leaf measures 7.534125 um2, the area model's
       7.5341 um2 (``size:area_model_matches_signoff``).
   * - R24
     - A short from RBL to QB holds QB near VDD, so the read butterfly
       leaves its end levels and the extractor gives no figure for any
       drawn short: the fault could never be caught.
     - high
     - read_port_bypassed, local interconnect from RBL to RN across XRA,
       held to read_leakage.
     - read_port_bypassed is a ``[[fault]]`` of ``signoff/sram8t.toml``, a
       patch of the drawn leaf and its schematic. The faults check of the
       run at commit 222a330 caught it after extraction on read_leakage
       (425669 nA at ff_cold against 4 nA, every sample over the limit),
       and read_port_narrowed on read_current (36.489 uA at ss_hot against
       65 uA). ``sram8t:read_port_bypassed_patch`` holds that the patch adds
       one strap from the RN contact to the RBL contacts
       (``doc/faults.rst``).
   * - R26
     - The 8T read current limit was set for the 6T bit line's 80 fF with
       no extraction loss, so a port sized to 55 uA swings 180 mV in
       300 ps on the read bit line.
     - medium
     - read_current at least 65 uA, for about 97 fF; the schematic is sized
       5% above the limit until the 8T leaf is drawn.
     - ``signoff run signoff/sram8t.toml`` at commit c245e9e holds the row on
       the schematic: 68.796 uA at ss_hot, mean minus 3 sigma of 40 samples,
       above the 68.25 uA that the 5% asks (``doc/sram8t_cell.rst``). The
       8T block of the sizing tool asks the same 68.25 uA and names the
       0.595 um read port, the narrowest over it (62.127 uA at 0.56 um), and
       ``size:sizing_bar_either_side`` holds 68.24 and 68.26 uA either side
       of it. After extraction the drawn leaf gives 66.202 uA at ss_hot
       (run at commit 222a330), a loss of 3.77%, under the 5% margin, so
       the bar stays (``doc/sram8t_cell.rst``, Figures at each corner).
   * - R30
     - A read strip beside the QB-side n strip sits under the Q gate poly,
       which inverts the read.
     - medium
     - The read strip goes beside the Q-side n strip, under the QB gate poly.
     - The schematic puts XRD's gate on QB
       (``sram8t:schematic_is_the_sized_cell``), and
       ``sram8t:flipped_state_reads_nothing`` holds that a cell storing
       Q = 1 reads no current. The 8T area model places the read strip
       beside the Q-side n strip, under the QB poly
       (``size:area_model_8t_by_hand``). The drawn leaf puts XRD under the
       QB poly, and its LVS in the run at commit 222a330 matches the
       schematic (8 devices and 7 ports), as does that of the 2x2 tile
       (``tile:sram8t_tile_signoff``).
   * - R32
     - The array and array-netlist scripts place ``sram6t_cell`` by name and
       label only BL, BLB and WL, so the 8T array cannot be tiled, and a
       stop inside a pattern would void the 8T array's fault.
     - medium
     - The leaf's name and its column and row ports come from the block
       description; a 2x2 tile of the 8T leaf joins the tile tests; the 6T
       array comes out the same; the 8T run stops only at a pattern's end,
       and its fault is a patch of the array script.
     - ``layout/array.tcl`` and ``cells/array_netlist.tcl`` take a block
       name and read the ``tile`` key of ``tcl/ishlobe/blocks/``.
       ``tile:sram8t_netlist_order`` holds the 8T tile's ports and instance
       lines, ``tile:sram8t_tile_labels_match_netlist`` its labels, and
       ``tile:sram8t_tile_signoff`` DRC and LVS of a 2x2 tile in both
       mirrors through ``signoff``. ``tile:committed_netlist_is_current``
       holds the 6T array netlist, which comes out byte for byte as before
       but for its first line, and the 6T array's layout differs only in
       its timestamp. The 8T array, its pattern bench and its fault are not
       built yet (``unbuilt:sram8t_array``).

R2. Smallest cell against a testable pull-down
----------------------------------------------

The requirements ask for the smallest cell that meets the table, and for a
narrowed pull-down that fails read SNM. The all-minimum cell (0.42 um for
every device), which was drawn first, is the one that the plan's first
schematic sweep places inside every row. Its pull-downs cannot be narrowed under the
logic-rule minimum (diff/tap.2). The kit's continuous models, which
``signoff`` simulates, hold nfet_01v8 from 0.42 um up, and only
special_nfet_01v8, a device of the SRAM core rules, down to 0.36 um. On the
schematic at ff_hot, 0.36 um special_nfet_01v8 pull-downs under 0.42 um access
devices still give 191 mV, and 164.6 mV with XPD0 alone narrowed, above the
specification's 150 mV. Read SNM falls
below the limit only once the access is about 0.58 um wide over a 0.42 um
pull-down (138 mV at 0.60 um, 156 mV at 0.56 um).

A sizing constraint of at least 0.70 um on the access device would make the
fault fail, but that cell is larger, and every wider cell tried lost 10
to 16 mV of hold SNM at ss_hot (660 mV for the all-minimum cell against 644 to
650 mV). That trades area and hold SNM for a caught fault, which the project
does not do, so no fix keeps both requirements.

The all-minimum cell was therefore drawn first, as Cell A. The sizing report adds
Cell T, the smallest cell in which both planted faults fail read SNM, with its
area and figures as the price of testability. ``make size`` gives Cell T at
0.595/0.42/0.56 um (7.8838 um2, 0.605 um2 over Cell A), where the access
device is wide enough that a 0.42 um pull-down falls to 142.7 mV at ff_hot.
The cell to draw is Cell M (0.49/0.42/0.42 um), chosen for mismatch and not
for testability, and it is the drawn leaf since the redraw. On it the
pull-down fault is XPD0 at 0.42 um, which is modelled and reads 213.7 mV at
ff_hot on the schematic and 199.1 mV after extraction, so it stays a miss, for
the reason that the access device is too narrow rather than for a missing
model. It stays in the pending list as a listed miss with this analysis and
the recorded attempts (``doc/faults.rst``). The cell datasheet (``doc/sram6t_cell.rst``, section
Planted faults) states the conflict.

The figures above come from the first schematic sweep given in ishlobe
architecture (sections Bit cell, Choice of cell and Sign-off). The project's
snm bench reproduces 221.2 mV of read SNM at ff_hot and 660.6 mV of hold SNM
at ss_hot on the schematic of the all-minimum cell, and 191.0 mV for 0.36 um
special_nfet_01v8 pull-downs (``doc/faults.rst``). The continuous models have
no nfet_01v8 bin under 0.42 um, so on the all-minimum leaf the fault at
0.36 um ended in an ngspice error at every corner, which is no catch either.
The access_widened fault, with XAX0 alone at twice the drawn pull-down (R18),
read 51.4 mV at ff_hot after extraction on the all-minimum leaf and reads
25.9 mV on the redrawn leaf, and the ``faults`` check of ``signoff`` catches
it.

R8. Drawn cell and area model
-----------------------------

The drawn cell answers R8 for itself, since its area was measured by
``signoff``. The sizing tool filters its grid through the area model, which
adds up the rules that set each dimension of the tileable leaf. Across the
cell that is 2.705 um of gaps, tap and contact ends and implant growth, plus
twice the wider of the pull-down and access widths and twice the pull-up
width. Down the cell it is 1.66 um, plus 0.005 um where the pull-down and
access widths differ, because the n strip then steps between the two gates
and the 0.32 um gate gap must grow to 0.325 um (poly.7 and poly.4).

The model was compared with real layouts at five points. The two scratch
leaves were stretched from the all-minimum leaf in a scratch copy and are not
committed. Every one passed DRC and LVS in a signoff run. A second contact on
a pull-down source needs a source end 0.61 um wide, which the model takes as
a term of its own on the Q-side n strip only, because the QB-side source end
lies beside the upper gate row, away from the word-line contact.

.. list-table::
   :header-rows: 1

   * - Pull-down, pull-up, access (um)
     - Layout
     - Model (um2)
     - Signoff (um2)
   * - 0.49, 0.42, 0.42
     - drawn leaf, Cell M
     - 7.5341
     - 7.534125
   * - 0.49, 0.42, 0.42, two contacts a pull-down source
     - study leaf (``layout/study``)
     - 7.7339
     - 7.7339
   * - 0.42, 0.42, 0.42
     - all-minimum leaf, drawn before Cell M
     - 7.2791
     - 7.2791
   * - 0.56, 0.42, 0.56
     - scratch, n strips widened
     - 7.7439
     - 7.7439
   * - 0.56, 0.42, 0.42
     - scratch, pull-downs widened with a jog
     - 7.767225
     - 7.767225

Later changes
-------------

If you change the architecture, the change gets the same review before design
work on it starts, and its findings are added to this table.
