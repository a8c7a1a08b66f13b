8T bit cell datasheet
=====================

``sram8t_cell`` is the 6T bit cell with a read port: two nfets in series from
the read bit line RBL to VSS, the read access device XRA under the read word
line RWL and the read driver XRD under QB. A read does not touch the storage
nodes, so it cannot flip the cell, and the core is free of the read-stability
ratio. The schematic (``cells/sram8t_cell.spice``) is hand-written, and the
leaf (``layout/sram8t_cell.mag``) is drawn at its widths and signed off after
extraction. Its 4x4 array comes next (see What waits for the array).

The widths are those that the sizing study names (see Sizing): the
all-minimum core, every core device at 0.42 um, and a read width of 0.595 um
for both read devices, which share one diffusion strip. Every device is
0.15 um long.

Ports and devices
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - BL
     - inout
     - write bit line, true side
   * - BLB
     - inout
     - write bit line, complement side
   * - WWL
     - input
     - write word line, active high
   * - RBL
     - output
     - read bit line, precharged high, discharged when Q holds 0
   * - RWL
     - input
     - read word line, active high
   * - VDD
     - supply
     - cell supply and n-well
   * - VSS
     - supply
     - ground and substrate

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Type
     - Drain, gate, source
     - W / L (um)
   * - XPU0
     - pull-up, Q side
     - pfet_01v8
     - Q, QB, VDD
     - 0.42 / 0.15
   * - XPD0
     - pull-down, Q side
     - nfet_01v8
     - Q, QB, VSS
     - 0.42 / 0.15
   * - XAX0
     - write access, Q side
     - nfet_01v8
     - BL, WWL, Q
     - 0.42 / 0.15
   * - XPU1
     - pull-up, QB side
     - pfet_01v8
     - QB, Q, VDD
     - 0.42 / 0.15
   * - XPD1
     - pull-down, QB side
     - nfet_01v8
     - QB, Q, VSS
     - 0.42 / 0.15
   * - XAX1
     - write access, QB side
     - nfet_01v8
     - BLB, WWL, QB
     - 0.42 / 0.15
   * - XRD
     - read driver
     - nfet_01v8
     - RN, QB, VSS
     - 0.595 / 0.15
   * - XRA
     - read access
     - nfet_01v8
     - RBL, RWL, RN
     - 0.595 / 0.15

Every bulk is VSS, and VDD for the pull-ups. The read driver's gate is QB, so
RBL falls when Q holds 0. RN, the node between the read devices, and the
storage nodes Q and QB are inner nodes, not ports.

Layout
------

The leaf (``layout/sram8t_cell.mag``) was drawn rectangle by rectangle in
Magic on the kit's layers, with no device generator and no kit cell. It is the
floorplan of the drawn 6T leaf (``doc/sram6t_cell.rst``, Layout) at the
all-minimum core, with a fifth vertical diffusion strip for the read port
0.27 um to the right of the Q-side n strip (diff/tap.3), between that strip
and the n-well. The QB gate poly, which gates XPD0 on the Q-side strip and
XPU0 on the p strip, crosses the read strip on its way and gates XRD there,
in the lower gate row. XRA lies near the upper edge under a poly line of its
own, RWL, which ends in a poly contact 0.19 um right of the read strip
(licon.14) in the gap to the n-well. RN is the diffusion between the two read
gates, 0.665 um long, with one contact between the gates, labelled RN on local
interconnect; nothing else connects to it, so it carries no current.

Each end of the read strip holds two diffusion contacts side by side under
one mcon: VSS at the lower pitch line, where metal1 joins it to the Q-side
pull-down source and the substrate tap, and RBL at the upper pitch line,
shared with the mirrored neighbour above, as BL is. RBL runs on metal2
between BL and VDD. The rows of metal1 are, from the bottom, the pads of the
lower pitch line, the write word-line band over both WWL poly contacts
(0.48 um), an RWL track of 0.14 um with its own 0.14 um spaces (m1.1, m1.2),
and the pads of the upper pitch line. The RWL track is widened around its
mcon only where no pad lies above it. The contacts of the upper pitch line,
the upper ends of every strip and the n-well move up by 0.275 um against
the 6T leaf, and the Q-side access device moves down by 0.105 um so that its
word-line poly keeps 0.21 um (poly.2) from the end of the RWL poly beside it.
The n tap of the upper pitch line moves right by 0.03 um to keep 0.19 um from
the RWL poly contact.

Every port is labelled on metal in the top cell (BL, BLB, RBL and VDD on
metal2, WWL and RWL on metal1, VSS on metal2 at the cell's edge), and Q, QB and
RN on local interconnect. Magic keeps these names on the extracted nets, so
the nodesets of the benches (``xdut.q``, ``xdut.qb``) reach the extracted leaf.

The leaf tiles by mirroring, as the 6T leaf does, at a pitch of 4.855 um by
1.30 um (its FIXED_BBOX), so the array spends 6.3115 um2 on each bit. The lone
leaf is larger than its pitch because it holds the shared shapes whole:
``signoff`` measures its bounding box over every layer at 5.25 um by 1.94 um,
10.185 um2, against the 10.5 um2 limit. A 2x2 tile in both mirrors passes DRC
and LVS (``tile:sram8t_tile_signoff``).

Benches
-------

Each bench is a plain ngspice deck that ``signoff`` runs at every corner and
sample on the extracted leaf.

``benches/sram8t_snm.sp``
  The butterfly curves in hold (WWL and RWL low) and with the read port on
  (RWL high and RBL at VDD, WWL low, BL and BLB at VDD), judged by
  ``bin/ishlobe snm-post`` with the project's extractor. It prints hold_snm
  and read_snm.
``benches/sram8t_write.sp``
  The bit-line trip of two copies of the cell, one written through BL and one
  through BLB, with WWL high, RWL low and RBL at VDD. It prints write_margin,
  the smaller trip in mV.
``benches/sram8t_read.sp``
  One DC sweep of two points with Q holding 0, WWL low and BL, BLB and RBL at
  VDD: RWL low, then RWL at VDD. It prints read_leakage, the current into RBL
  at the first point in nA, and read_current, that at the second point in uA,
  with the stored levels of both points.

The snm and write benches share their recipes with the 6T cell's:
``benches/butterfly.inc`` holds the storage-node drivers and the sweeps of
both cases, and ``benches/write_trip.inc`` the initial states and the two
trip sweeps. Each bench holds only its cell, its lines and the source that the
read case raises (``VREAD``: the word line of the 6T, RWL here). ``signoff``
reads the included files of a deck, and ``ishlobe::sim::lines`` reads them the
same way for the sizing tool and the tests (``recipes`` suite, which also
holds that both cells' benches run the same control lines).

The read bench sets its state with a nodeset on Q and QB. A nodeset only
guides the first operating point, which then settles in the state that the
cell itself holds. On an extracted net the other pieces follow the labelled
one through their resistors, as the nodesets of the write benches do on the
extracted 6T leaf, where an ``.ic`` would fix one piece only. On the extracted
8T leaf the state holds in each of the 280 read runs of the sign-off (7
corners, 40 samples): Q stays under 1.41 mV and QB at the supply, with RWL low
and high, as read from the run logs. The second point of the sweep starts
from the first. The bench prints the stored levels of both points, and
``sram8t:read_bench_holds_q_low`` checks them: at tt Q sits at 0.00004 mV and
QB at 1800 mV with RWL low and high.

Figures at each corner
----------------------

Every row is met after extraction at every corner. The table gives each row
at its worst corner on the schematic, from ``signoff run
signoff/sram8t.toml`` at commit c245e9e, before the leaf was drawn (the items
``ROW/schematic``), and after extraction, from ``signoff run
signoff/sram8t.toml`` at commit 222a330 on the drawn leaf. Hold SNM, read SNM
and write margin are nominal. read_current is mean minus 3 sigma and
read_leakage the worst of seeds 1 to 40 at each corner, as the
specification's rows take them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted
   * - hold_snm
     - at least 450 mV
     - 660.645 mV at ss_hot
     - 659.099 mV at ff_hot
   * - read_snm
     - at least 150 mV
     - 660.645 mV at ss_hot
     - 658.707 mV at ff_hot
   * - write_margin
     - at least 250 mV
     - 529.638 mV at ss_hot
     - 532.647 mV at ss_hot
   * - read_current
     - at least 65 uA
     - 68.796 uA at ss_hot
     - 66.202 uA at ss_hot
   * - read_leakage
     - at most 4 nA
     - 0.530 nA at ff_hot (sample 8)
     - 0.454 nA at ff_hot (sample 16)
   * - cell_area
     - at most 10.5 um2
     - 10.185 um2 by the area model
     - 10.185 um2, the drawn leaf

The extracted figures at each corner, from the same run at commit 222a330:

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_snm (mV)
     - read_snm (mV)
     - write_margin (mV)
     - read_current (uA)
     - read_leakage (nA)
   * - tt
     - 722.162
     - 721.969
     - 711.635
     - 126.637
     - 0.0028
   * - tt_cold
     - 752.260
     - 752.070
     - 718.608
     - 144.336
     - 0.0018
   * - tt_hot
     - 671.642
     - 671.435
     - 699.674
     - 108.717
     - 0.1277
   * - ss_cold
     - 713.078
     - 713.002
     - 547.588
     - 85.192
     - 0.0016
   * - ss_hot
     - 659.859
     - 659.766
     - 532.647
     - 66.202
     - 0.0609
   * - ff_cold
     - 748.593
     - 748.175
     - 888.649
     - 224.214
     - 0.0020
   * - ff_hot
     - 659.099
     - 658.707
     - 887.661
     - 167.611
     - 0.4537

The schematic figures at each corner, from the run at commit c245e9e:

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_snm (mV)
     - read_snm (mV)
     - write_margin (mV)
     - read_current (uA)
     - read_leakage (nA)
   * - tt
     - 723.737
     - 723.737
     - 705.637
     - 134.170
     - 0.0031
   * - tt_cold
     - 752.956
     - 752.956
     - 712.615
     - 154.470
     - 0.0018
   * - tt_hot
     - 674.609
     - 674.609
     - 693.659
     - 113.964
     - 0.1413
   * - ss_cold
     - 713.091
     - 713.091
     - 544.586
     - 90.107
     - 0.0016
   * - ss_hot
     - 660.645
     - 660.645
     - 529.638
     - 68.796
     - 0.0610
   * - ff_cold
     - 751.355
     - 751.355
     - 880.649
     - 243.016
     - 0.0020
   * - ff_hot
     - 665.438
     - 665.438
     - 869.664
     - 177.525
     - 0.5300

On the schematic read SNM equals hold SNM at every corner, to the last digit,
because the read port loads QB with a gate only. After extraction it lies up
to 0.42 mV under hold SNM (ff_cold). With RWL high the read current flows
through a piece of VSS wiring (5 ohm) that the read strip shares with the
Q-side pull-down, and in the read bench it lifts Q by up to 1.4 mV, read from
the run logs. Write margin rises by 3 to 18 mV after extraction.

**Extraction loss of the read current.** The read port was sized to 5% above
the limit on the schematic, for an extraction loss that was not known before
the leaf existed. The drawn leaf loses 3.77% of its read current at ss_hot,
the corner where the row binds: 66.202 uA against 68.796 uA, mean minus 3
sigma of seeds 1 to 40, so the row keeps 1.20 uA (1.8%) above 65 uA. At the
other corners the loss runs from 4.6% (tt_hot) to 7.7% (ff_cold), where the
current is 1.3 to 3.4 times the limit. The loss is larger where the stack
carries more current, because it comes from resistance in series with the
stack. Solved over the mesh of the extracted leaf (``bin/ishlobe resistance``
on the netlist of ``signoff extract signoff/sram8t.toml sram8t_cell``), the
read path has 149 ohm from RBL to the drain of XRA, 134 ohm of RN diffusion
between the two devices and 146 ohm from the source of XRD to VSS, each end
through two diffusion contacts side by side. The loss
at ss_hot is under the 5% that the sizing bar of ``tcl/ishlobe/blocks/sram8t.tcl``
asks, so the bar stays at 5% and the sizing report gives the measured loss as
its reason.

The series check (``tools/series_check.tcl`` with the read bench, README,
Read path of the 8T leaf) puts these paths in series with the schematic leaf
and gives back the extracted read current: 80.380 uA against 80.390 uA at
ss_hot, nominal, where the schematic gives 83.62 uA. The
``mesh:read_path_series_check`` case of ``make test`` runs it, and fails when
any of the three paths is halved or doubled.

**Read current over mismatch.** Mean and sigma over seeds 1 to 40 (sigma with
n - 1, which gives ``signoff``'s mean minus 3 sigma), and the least sample,
read from the run logs of the schematic run at commit c245e9e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (uA)
     - Mean (uA)
     - Sigma (uA)
     - Mean - 3 sigma (uA)
     - Least sample (uA)
   * - tt
     - 156.62
     - 156.441
     - 7.424
     - 134.170
     - 143.491
   * - tt_cold
     - 179.81
     - 179.562
     - 8.364
     - 154.470
     - 164.994
   * - tt_hot
     - 132.98
     - 132.860
     - 6.299
     - 113.964
     - 121.843
   * - ss_cold
     - 110.67
     - 110.469
     - 6.787
     - 90.107
     - 98.684
   * - ss_hot
     - 83.624
     - 83.526
     - 4.910
     - 68.796
     - 74.978
   * - ff_cold
     - 272.15
     - 271.845
     - 9.610
     - 243.016
     - 254.920
   * - ff_hot
     - 200.74
     - 200.598
     - 7.691
     - 177.525
     - 187.024

The nominal figures come from ``signoff sim signoff/sram8t.toml read
--schematic --samples 0`` at the same commit. ss_hot is the worst corner, as
in the pre-study. Its mean minus 3 sigma, 68.796 uA, is 5.8% above the 65 uA
limit and 0.55 uA above the 68.25 uA that the sizing bar asks of the
schematic. The pre-study of the read
stack alone gave 72.1 uA at this width over 40 samples; in the cell the
driver's gate is QB and not an ideal VDD, and the samples draw the core's
mismatch too. The least sample is seed 29 at every corner, and the largest
leakage seed 8.

**Hold SNM over mismatch.** The stretch row hold_snm_mc, mean minus 3 sigma
of 40 samples, runs from 555.543 mV at ff_hot to 641.280 mV at tt_cold
(tt 616.173, tt_hot 571.614, ss_cold 612.573, ss_hot 568.321, ff_cold
631.740 mV) on the schematic. After extraction it runs from 542.221 mV at
ff_hot to 630.487 mV at tt_cold (tt 607.302, tt_hot 564.969, ss_cold 605.070,
ss_hot 571.893, ff_cold 616.909 mV), from the run at commit 222a330.
``signoff`` prints the row at tt: the row has no limit, so it names no worst
corner and gives the first one.

Sizing
------

``bin/ishlobe size --block sram8t`` sizes the cell from the block description
``tcl/ishlobe/blocks/sram8t.tcl``. The core takes the 6T grid (0.42 um to
1.26 um for the pull-down and access devices, to 0.84 um for the pull-up) and
the read port 0.42 um to 0.84 um, all in 0.035 um steps. The snm and write
recipes are simulated over the core's widths and the read recipe over the read
width, because the read driver's gate draws no DC current from QB. Of the
105,625 combinations, 210 fit in 10.5 um2 by the area model, and they need 55
cores and 10 read widths. read_current and read_leakage are taken over seeds 1
to 40 at each corner, as ``signoff`` takes them, and read_current is asked at
68.25 uA on the schematic, 5% above the specification, which covers the
leaf's measured extraction loss of 3.77% at ss_hot (see Figures at each
corner).

The figures below come from ``make size`` on a clean clone of commit
7a795e6 with 8 jobs (the report is ``build/sizing/sram8t/report.md``), where
the study took 409 s of wall time and 3058 s of CPU time. Every core meets
the core rows at every corner, so the read port alone decides the table. The
read current at ss_hot, its worst corner at every width, is mean minus 3 sigma
of seeds 1 to 40:

.. list-table::
   :header-rows: 1

   * - Read width (um)
     - read_current at ss_hot (uA)
     - Verdict
   * - 0.42
     - 37.965
     - misses 65 uA
   * - 0.525
     - 56.668
     - misses 65 uA
   * - 0.56
     - 62.127
     - misses 65 uA
   * - 0.595
     - 68.796
     - meets the 68.25 uA bar
   * - 0.63
     - 75.371
     - meets the 68.25 uA bar

The smallest candidate that meets the table is the all-minimum core with a
0.595 um read port, 10.185 um2, and it is Cell A, Cell M, Cell X and Cell T at
once, so it is the cell to draw. It is the cell of ``cells/sram8t_cell.spice``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Condition
     - What the study found on the cell to draw
   * - M
     - read_current mean minus 3 sigma of at least 68.25 uA and hold SNM of
       at least 450 mV over seeds 1 to 200 at every corner
     - read_current 70.35 uA at ss_hot (mean 83.71, sigma 4.45 uA) against
       68.80 uA over seeds 1 to 40; hold SNM 567.2 mV at ff_hot
   * - X
     - every row met at the 12 corner crossings
     - met; the least figures are read_current 70.29 uA at fs_hot_1v62,
       write margin 439.7 mV at fs_hot_1v62 and hold SNM 581.7 mV at
       sf_cold_1v62
   * - T
     - read_port_narrowed fails read_current
     - caught at ss_cold (48.84 uA) and ss_hot (37.96 uA)

The read current's sigma is small against its mean, so the 200 samples move
the figure by 1.55 uA at ss_hot, and upward: seeds 1 to 40 are a low set here
too. Read SNM equals hold SNM at every corner and crossing, because the read
butterfly is the hold butterfly with the read port on. So Cell X exists for
the 8T, where the 6T cell misses it at sf and -40 C.

**Area model.** ``ishlobe::area::sram8t`` adds to the 6T leaf a read strip at
the read width, 0.27 um from the Q-side n strip (diff/tap.3), and a metal1
track for RWL with its space, 0.28 um in height (m1.1, m1.2). The QB poly
that gates XPD0 crosses the read strip on its way to the p strip and gates
XRD. The RWL poly contact sits right of the read strip at the height of its
track, where the p strip beside it has no diffusion, so it adds no width. At
the drawn widths the model gives 5.25 um by 1.94 um, 10.185 um2, against
10.5 um2. A first estimate of 9.4 to 9.6 um2, from the read strip alone,
left out the RWL track. The drawn leaf measures exactly the model's 10.185 um2
in ``signoff`` (see Layout), and ``size:area_model_8t_matches_signoff`` holds
the two within 1% against the recorded figure of the drawn leaf.

Second simulations
------------------

**Read current against a transient** (``sram8t:read_current_against_transient``).
``tests/cases/sram8t_read_tran.sp`` puts 100 fF on RBL, starts RBL at the
supply and Q at 0, raises RWL in 1 ps at 20 ps, and times the fall of RBL by
200 mV from RWL's midpoint. At tt the fall takes 131.96 ps, which gives
100 fF x 200 mV / 131.96 ps = 151.57 uA against 156.62 uA from the read bench:
a ratio of 0.968, inside the 10% that the check allows. The transient is
lower because the stack's current falls as RBL leaves the supply, and Q stays
under 1 mV through the read. Probes of the same deck by hand gave 81.20 uA
against 83.62 uA at ss_hot (246.29 ps) and 193.42 uA against 200.74 uA at
ff_hot (103.40 ps), ratios of 0.971 and 0.964.

**Read leakage against a lone device** (``sram8t:read_leakage_against_lone_device``).
With RWL low and Q at 0 the read driver is on and holds RN at VSS, so the
leakage is the off current of one read access device with its drain at the
supply. ``tests/cases/read_port_off_current.sp`` simulates that device alone,
at the read width: 0.00191684 nA at tt and 0.0890209 nA at ff_hot, against
0.00191684 nA and 0.0890206 nA from the bench, equal within 0.001%. A bench
that counted both devices, or measured the other line, would be off by a
factor of 2 or more.

**The stored state swapped** (``sram8t:flipped_state_reads_nothing``). A copy
of the read bench with the nodeset of Q = 1 stores Q at 1800 mV, reads
4.7e-6 uA at tt (against 156.6 uA), and leaks 0.0093 nA at ff_hot against
0.0890 nA with Q = 0, because the two off devices in series pull RN up and
cut the channel current. At tt the leakage barely falls (0.00186 nA against
0.00192 nA): a probe of the lone device found 1.81 pA of its 1.92 pA in the
drain junction and only 0.11 pA through the channel, and the junction does
not see the stored state. The plan's expectation that the leakage falls by
orders of magnitude with XRD off does not hold in this kit: it falls by a
factor of 9.5 at ff_hot, 3.5 at ss_hot and 1.03 at tt (hand probes of the
swapped copy). So the test holds the swapped state to no read current at tt
and ff_hot and to under a fifth of the leakage at ff_hot.

Planted faults
--------------

Each fault is a patch of the drawn leaf and its schematic together, so it
reaches the extracted netlist, and each patch's first lines say that it is a
deliberate test bug. The faults check of ``signoff`` plants each in a copy,
extracts the leaf and simulates the row that the fault must fail at every
corner over seeds 1 to 40. Both were caught in the run at commit 222a330.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Caught by
   * - read_port_narrowed
     - XRD and XRA drawn and netlisted at 0.42 um, the logic-rule minimum:
       the read strip loses 0.175 um on its n-well side and keeps one
       diffusion contact at each end
     - read_current 36.489 uA at ss_hot, mean minus 3 sigma, against 65 uA
   * - read_port_bypassed
     - local interconnect from the RBL contacts down to the RN contact,
       across the gate of XRA; the schematic puts the read driver's drain on
       RBL and shorts XRA, so LVS still matches
     - read_leakage 425669 nA at ff_cold, against 4 nA; every one of the 280
       samples is over the limit, the least 126680 nA

With the bypass, RBL sinks the read driver's on current whenever Q holds 0,
whatever RWL does, as the plan expected (R24). ``sram8t:read_port_narrowed_patch``
holds that the first patch narrows the two read gates in the leaf and the
schematic and nothing else, and ``sram8t:read_port_bypassed_patch`` that the
second adds one rectangle of local interconnect, from the RN contact to the
local interconnect of the RBL contacts, and changes no gate. See
``doc/faults.rst``.

What waits for the array
------------------------

Each of these is a row of ``signoff/pending``, which CI prints.

- ``sram8t:spec:pattern_errors``: the 4x4 array and its pattern bench.
- ``unbuilt:sram8t_array``: the 4x4 array with the load of a 128-cell column,
  its pattern bench and the read_driver_bypassed fault.

Run time
--------

The whole sign-off of the leaf (``signoff run signoff/sram8t.toml`` at commit
222a330, on 4 idle cores of this machine) took 2.5 minutes of wall time and
9.2 CPU-minutes: DRC, LVS and extraction 8 s, the spec check 99 s (280 read
runs, 287 snm runs and the write runs on the extracted leaf) and the faults
check 52 s. The faults check extracts each planted copy and simulates only
the row that the fault must fail.

``make check`` starts it once the 6T sign-off's spec check has printed its
verdict, niced, beside the 6T faults check and the tests. In the CI run of
commit 4bc94b7 on a clean clone on 2 cores, the whole run took 31.8 minutes
(1,906 s) and 62.7 CPU-minutes. The 8T spec check took 12.6 minutes (754 s)
and its faults check 2.3 (138 s), one after the other, beside the 6T faults
check (13.1 minutes, 788 s) and the tests (215 cases), and the 8T chain ended
last. The 6T spec check took 16.8 minutes (1,007 s). On the schematic, in
the CI run of commit c245e9e, the 8T spec check had taken 14.1 minutes and its
faults check 3.2.

The CI run of commit 33da2dc, which differs from 4bc94b7 only in tests and
documents, took 37.4 minutes (2,243 s) and 74.1 CPU-minutes on a clean clone
on 2 cores of the same machine, which was otherwise idle: the 6T spec check
1,214 s, the 6T faults check 900 s, the 8T spec check 850 s and its faults
check 165 s, and 216 tests passed. The same checks took 12 to 20% longer than
in the run of 4bc94b7. Run alone on 2 other cores of the same machine after
it, the 8T sign-off of commit 33da2dc took 5.2 minutes and 9.8 CPU-minutes
(spec 212 s, faults 102 s), under the 18 CPU-minutes that the plan gives the
8T leaf and its 4x4 array, and the tests (``tclsh tests/run.tcl`` on the CI
run's 6T pattern run at ss_hot) took 6.6 minutes and 10.7 CPU-minutes, over
the 10 CPU-minutes that the plan gives the set-up, the array build and the
tests together.
