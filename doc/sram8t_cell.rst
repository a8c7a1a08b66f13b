8T bit cell datasheet
=====================

``sram8t_cell`` is the 6T bit cell with a read port: two nfets in series from
the read bit line RBL to VSS, the read access device XRA under the read word
line RWL and the read driver XRD under QB. A read does not touch the storage
nodes, so it cannot flip the cell, and the core is free of the read-stability
ratio. The cell exists on the schematic only (``cells/sram8t_cell.spice``,
hand-written). Its leaf and its 4x4 array come later, and every row is held
on the schematic until the leaf is drawn (see What waits for the leaf).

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

Benches
-------

Each bench is a plain ngspice deck that ``signoff`` runs at every corner and
sample, on the schematic until the leaf exists.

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
extracted 6T leaf, where an ``.ic`` would fix one piece only. The 8T bench has
not run on an extracted netlist yet, because the leaf is not drawn. The second point of the sweep
starts from the first. The bench prints the stored levels of both points, and
``sram8t:read_bench_holds_q_low`` checks them: at tt Q sits at 0.00004 mV and
QB at 1800 mV with RWL low and high.

Figures at each corner
----------------------

From ``signoff run signoff/sram8t.toml`` at commit c245e9e, on the schematic
(the items ``ROW/schematic``). Hold SNM, read SNM and write margin are nominal;
read_current is mean minus 3 sigma and read_leakage the worst of seeds 1 to 40
at each corner, as the specification's rows take them.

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
   * - limit
     - at least 450
     - at least 150
     - at least 250
     - at least 65
     - at most 4

Every row is met at every corner. The least figures are hold and read SNM of
660.645 mV at ss_hot, write margin of 529.638 mV at ss_hot, read current of
68.796 uA at ss_hot and read leakage of 0.53 nA at ff_hot (sample 8).

Read SNM equals hold SNM at every corner, to the last digit: the read port
loads QB with a gate only, so raising RWL moves neither curve.

**Read current over mismatch.** Mean and sigma over seeds 1 to 40 (sigma with
n - 1, which gives ``signoff``'s mean minus 3 sigma), and the least sample,
read from the run logs of the same run.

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
limit and 0.55 uA above the 68.25 uA that the plan asks of the schematic
until the leaf's own extraction loss is measured. The pre-study of the read
stack alone gave 72.1 uA at this width over 40 samples; in the cell the
driver's gate is QB and not an ideal VDD, and the samples draw the core's
mismatch too. The least sample is seed 29 at every corner, and the largest
leakage seed 8.

**Hold SNM over mismatch.** The stretch row hold_snm_mc, mean minus 3 sigma
of 40 samples, runs from 555.543 mV at ff_hot to 641.280 mV at tt_cold
(tt 616.173, tt_hot 571.614, ss_cold 612.573, ss_hot 568.321, ff_cold
631.740 mV). ``signoff`` prints the row as 616.1726 mV at tt: the row has no
limit, so it names no worst corner and gives the first one.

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
68.25 uA on the schematic, 5% above the specification, for the extraction loss
that the leaf will bring.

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
left out the RWL track. The model is written from the rules and not yet
calibrated, because the leaf is not drawn. It must equal ``signoff``'s area
of the drawn leaf within 1%.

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

Planted fault
-------------

read_port_narrowed (``tests/faults/read_port_narrowed.patch``) netlists XRD
and XRA at 0.42 um, the logic-rule minimum. The faults check of ``signoff``
simulates read_current alone at every corner over seeds 1 to 40 on the
faulted schematic and catches it: 37.96 uA at ss_hot, mean minus 3 sigma,
against 65 uA (the pre-study gave 39.6 uA over 200 samples). Read from the
run logs of the faulted copy, the mean minus 3 sigma is 37.965 uA at ss_hot
and 48.835 uA at ss_cold, both under the limit, and 72.649 uA at tt_hot, the
least of the other corners. ``sram8t:read_port_narrowed_patch`` holds that the patch
changes the two read devices and nothing else. Its layout half, and
read_port_bypassed, come with the leaf. See ``doc/faults.rst``.

What waits for the leaf
-----------------------

Each of these is a row of ``signoff/pending``, which CI prints.

- ``sram8t:spec:hold_snm``, ``read_snm``, ``write_margin``, ``read_current``
  and ``read_leakage``: the rows hold on the schematic, and their extracted
  items wait for the leaf. The extraction loss of the read port is not known
  yet; the drawn 6T leaf lost 3.9% of its read current to extraction at
  ss_hot, and the schematic keeps 5.8%.
- ``sram8t:spec:cell_area``: the leaf has no area yet. The area model gives
  10.185 um2 at the drawn widths (see Sizing).
- ``sram8t:spec:pattern_errors``: the 4x4 array and its pattern bench.
- ``unbuilt:sram8t_leaf``: the leaf with its DRC, LVS and extraction, the
  layout half of read_port_narrowed and the read_port_bypassed fault.
- ``unbuilt:sram8t_array``: the 4x4 array with the load of a 128-cell column.

``signoff`` gives DRC, LVS, extraction and LEF of the 8T configuration as not
applicable while no cell has a layout, so they need no row yet.

Run time
--------

The same run on 2 idle cores of this machine (``taskset``, nothing else on
them) took 4.9 minutes wall and 9.2 CPU-minutes: the spec check 237 s (the
read bench's 280 runs and the snm bench's 287 lead it) and the faults
check 56 s. ``make check`` starts it once the 6T sign-off's spec check has
printed its verdict, niced, beside the 6T faults check and the tests. In the
CI run of commit c245e9e on 2 cores it took 14.1 minutes for the spec check
(845 s) and 3.2 for the faults check (193 s), inside the 18.3 minutes of the
6T faults check; the whole CI run took 42.9 minutes and 85.0 CPU-minutes
(``doc/sram6t_array.rst``, Run time).
