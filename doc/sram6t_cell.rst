6T bit cell datasheet
=====================

``sram6t_cell`` is a six-transistor SRAM bit cell on the SKY130 1.8 V devices,
drawn under ordinary logic rules. Every device is at the logic-rule minimum of
0.42 um wide and 0.15 um long. These are the widths that the sizing tool
(``make size``) chooses as Cell A, the smallest cell that meets every row of
the specification at every corner. The sizing study names a larger cell to
draw, Cell M at 0.49/0.42/0.42 um (pull-down, pull-up, access), for its read
SNM over mismatch. The leaf described here is Cell A until that redraw.

Ports and devices
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - BL
     - inout
     - bit line, true side
   * - BLB
     - inout
     - bit line, complement side
   * - WL
     - input
     - word line, active high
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
     - access, Q side
     - nfet_01v8
     - BL, WL, Q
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
     - access, QB side
     - nfet_01v8
     - BLB, WL, QB
     - 0.42 / 0.15

The storage nodes Q and QB are labelled on local interconnect, so that
testbenches can probe ``v(xdut.q)`` and ``v(xdut.qb)``. They are not ports.

Sizing
------

``make size`` (``bin/ishlobe size``) simulates the schematic of each candidate
with the recipes of the snm and write benches and judges it against the
specification's rows by name. It sweeps the pull-down and access widths from
0.42 um to 1.26 um and the pull-up width from 0.42 um to 0.84 um, in 0.035 um
steps. The area model (``tcl/ishlobe/area.tcl``) keeps 98 of the 8125
combinations inside 8 um2. The smallest candidate is simulated at every
corner, every other one is screened at that one's worst corners (ss_hot and
ff_hot) with the write sweep in 5 mV steps, and the 95 that pass are confirmed
at every corner in 1 mV steps.

In the run of the default grid (``make size`` on a fresh clone, 8 jobs, see
the table of stages below), 65 candidates meet every row at every corner. The
all-minimum cell is the smallest of them, so it
is Cell A and it is the drawn cell. Its schematic figures at the worst corners
are given below.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst corner
     - Schematic
     - Limit
   * - hold_snm
     - ss_hot
     - 660.6 mV
     - at least 450 mV
   * - read_snm
     - ff_hot
     - 221.2 mV
     - at least 150 mV
   * - write_margin
     - ss_hot
     - 529.6 mV
     - at least 250 mV
   * - cell_area
     - area model
     - 7.2791 um2
     - at most 8 um2

Of the 33 candidates that miss, 31 have a third, middle equilibrium in the read
butterfly at ff_cold, which the extractor reports as ``SNM_CROSSINGS 5`` (7 or
11 in three of them, where the curves run close together near the diagonal).
Their access devices are at least as wide as their pull-downs. For the
pull-down and access at 0.525 um over a 0.42 um pull-up, the curves cross at
(0.909 V, 1.011 V), on the diagonal at 0.958 V and at (1.011 V, 0.909 V), so the
read curve's gain at its trip point is weaker than -1. The other two were
screened out at ff_hot with 140.5 mV and 147.5 mV of read SNM.

The area model adds up the rules that set each dimension of the drawn leaf
(see the design review, R8). It gives 7.2791 um2 at the drawn widths, the
figure of the signoff run, and it gave exactly the bounding boxes of two
scratch leaves stretched from this one (7.7439 um2 with both n strips at
0.56 um, and 7.767225 um2 with only the pull-downs at 0.56 um, where the n strip
steps between the gates and the cell grows 5 nm taller).

Cells of the study
~~~~~~~~~~~~~~~~~~

The study goes on from the candidates that meet the table and reports three
more cells, each the smallest inside 8 um2 with one more condition. Cell M
needs a read SNM mean minus 3 sigma of at least 100 mV at every corner over
seeds 1 to 200 on the schematic. Cell X needs every row, with three crossings,
at the 12 corner crossings. Cell T needs both planted faults to fail read SNM
at one corner or more. The figures below come from the run of the default
grid named above the table of stages.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pull-down, pull-up, access (um)
     - Area (um2)
     - Hold SNM (mV)
     - Read SNM (mV)
     - Write margin (mV)
   * - A
     - 0.42, 0.42, 0.42
     - 7.2791
     - 660.6 (ss_hot)
     - 221.2 (ff_hot)
     - 529.6 (ss_hot)
   * - M, the cell to draw
     - 0.49, 0.42, 0.42
     - 7.5341
     - 658.7 (ss_hot)
     - 234.9 (ff_hot)
     - 512.6 (ss_hot)
   * - X
     - none inside 8 um2
     -
     -
     -
     -
   * - T
     - 0.595, 0.42, 0.56
     - 7.8838
     - 651.5 (ss_hot)
     - 220.8 (ff_hot)
     - 597.6 (ss_hot)

The mismatch walk sampled the 12 candidates that meet the table up to
7.5341 um2 at ff_hot, their worst read corner. The all-minimum cell gives
71.5 mV, 0.455/0.42/0.42 um gives 89.9 mV and none of the others reaches
100 mV until 0.49/0.42/0.42 um, which gives 105.9 mV. Sampled at every corner,
Cell M's predicted read SNM on the schematic is as follows. Extraction costs up
to 22 mV of read SNM on the drawn leaf, so the redrawn leaf must be measured
after extraction before these figures stand for it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Least (mV)
   * - tt
     - 297.5
     - 32.5
     - 200.0
     - 165.2
   * - tt_cold
     - 317.2
     - 31.5
     - 222.7
     - 188.8
   * - tt_hot
     - 272.7
     - 33.2
     - 173.0
     - 137.4
   * - ss_cold
     - 327.3
     - 29.7
     - 238.2
     - 210.0
   * - ss_hot
     - 310.8
     - 31.8
     - 215.3
     - 181.5
   * - ff_cold
     - 270.9
     - 32.6
     - 173.2
     - 138.1
   * - ff_hot
     - 207.8
     - 33.9
     - 105.9
     - 69.0

Each sample is a deck of its own with the candidate's widths written out. With
the widths given as parameters, ngspice draws another stream for the same seed
(205.7 mV against 225.3 mV of read SNM for the all-minimum cell, seed 1,
ff_hot, one-off run), so only the written-out deck takes the draw of
``signoff sim --schematic``. Over seeds 1 to 200 the sizing samples of the
all-minimum cell differed from the samples of ``signoff sim`` by 0.0005 mV at
most, at ff_hot and at ss_cold (one-off comparison).

No candidate that meets the table has a read figure at sf_cold_1v62: every
one crosses five times there. The read butterfly at sf_cold_1v98 has three
crossings from a 0.56 um pull-down (0.56/0.42/0.42 um, 7.7672 um2, 299.2 mV).
So there is no Cell X, and both the cell to draw and the drawn leaf miss read
SNM at sf and -40 C at both supplies. Each of these stands in
``signoff/pending`` as ``crossings:CROSSING:ROW``. The cell to draw meets every
other row at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cell A read SNM (mV)
     - Cell M read SNM (mV)
     - Cell M hold SNM (mV)
     - Cell M write margin (mV)
   * - ss_cold_1v98
     - 358.9
     - 390.1
     - 819.6
     - 756.6
   * - ss_hot_1v98
     - 313.4
     - 344.6
     - 743.4
     - 717.7
   * - ff_cold_1v62
     - 280.8
     - 294.0
     - 672.8
     - 631.6
   * - ff_hot_1v62
     - 243.7
     - 249.3
     - 592.0
     - 619.7
   * - sf_cold_1v62
     - ``SNM_CROSSINGS 5``
     - ``SNM_CROSSINGS 5``
     - 582.5
     - 738.6
   * - sf_hot_1v62
     - 195.4
     - 214.6
     - 591.9
     - 725.6
   * - sf_cold_1v98
     - ``SNM_CROSSINGS 5``
     - ``SNM_CROSSINGS 5``
     - 703.3
     - 972.6
   * - sf_hot_1v98
     - 180.1
     - 210.2
     - 665.1
     - 957.6
   * - fs_cold_1v62
     - 393.4
     - 401.4
     - 700.4
     - 439.6
   * - fs_hot_1v62
     - 359.0
     - 366.6
     - 619.2
     - 428.7
   * - fs_cold_1v98
     - 400.3
     - 422.0
     - 823.7
     - 661.6
   * - fs_hot_1v98
     - 351.3
     - 369.6
     - 724.4
     - 634.7

The faults stage planted both faults on the 65 candidates that meet the table,
smallest first, at every corner, until 0.595/0.42/0.56 um. The access fault is
caught on every candidate. The pull-down fault is not simulated on the 12
candidates with 0.42 um pull-downs and is no catch on the others until the
access device is wide enough, at 0.56 um over a 0.595 um pull-down, where it
reads 142.7 mV at ff_hot. On the cell to draw it reads 213.7 mV at ff_hot
(see Planted faults).

The cell to draw is chosen by rule: the smallest candidate that meets the
conditions of Cell M and Cell X, where none does the smallest that meets Cell
M's, and where none does Cell A. With no Cell X inside 8 um2, it is Cell M.
This leaf has not been redrawn yet, and the redraw stands in
``signoff/pending`` as ``unbuilt:cell_redraw``.

The study's time on 8 jobs, as the report of ``make size`` on a clean clone of
456e050 gives it (an earlier run in the working checkout took 277.6 s):

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - table
     - 116.0
     - 827.4
   * - mismatch
     - 152.3
     - 1041.5
   * - crossings
     - 49.7
     - 342.8
   * - faults
     - 25.7
     - 190.2
   * - whole study
     - 344.3
     - 2402.4

``build/sizing/report.md`` gives every cell with its figures, the candidates
walked in each stage, the closest candidate where a cell does not fit, both
faults on Cell A and on the cell to draw at every corner, and the drawn leaf's
schematic figures beside the extracted ones of the last ``make signoff``.
``build/sizing/candidates.csv`` holds every figure at every corner and
crossing simulated.

Layout
------

The layout (``layout/sram6t_cell.mag``) was drawn rectangle by rectangle in
Magic on the kit's layers, with no device generator and no kit cell. It is a
wide, short cell with four vertical diffusion strips (n, p, p, n) and two rows
of gates, and apart from its edges it is symmetric under a half turn about its
centre. The left n strip holds the Q-side pull-down in the lower gate row and
the Q-side access device in the upper row, with the Q contact between them. The
right n strip holds the QB-side pair in the opposite rows. Each p strip holds
one pull-up and ends at its storage-node contact. Each inverter gate is one
straight poly line across its n and p strip, and both cross-couplings are made
in local interconnect through poly contacts in the gap between the p strips.

The leaf is drawn to be tiled by mirroring: columns alternate between the leaf
and its mirror image in x, and rows between the leaf and its mirror image in y.
The pitch is 3.99 um in x and 1.02 um in y, so the array spends 4.0698 um2 on
each bit. Shapes that neighbours share straddle the pitch lines, and each leaf
holds them whole, so the lone leaf is larger than its pitch.

.. list-table::
   :header-rows: 1

   * - Shared shape
     - Where
     - Shared by
   * - BL and BLB contacts
     - ends of the n strips, on the horizontal pitch lines
     - the cells above and below
   * - VSS contacts of the pull-downs and VDD contacts of the pull-ups
     - the other ends of the strips, on the horizontal pitch lines
     - the cells above and below
   * - n taps
     - under the end of each p strip, on the horizontal pitch lines
     - the cells above and below
   * - p tap
     - at the corner of the pitch box beside the Q-side n strip
     - four cells
   * - word-line poly contacts
     - on the vertical pitch lines, one for each access device
     - the cells left and right
   * - VSS rails
     - metal2 on the vertical pitch lines
     - the columns left and right
   * - VDD and VSS straps
     - metal3 on the horizontal pitch lines, VDD on one and VSS on the next
     - the rows above and below

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Direction
   * - WL
     - metal1, 0.48 um wide, over both word-line poly contacts
     - horizontal, continuous along a row
   * - BL, BLB
     - metal2, over the left and right n strips
     - vertical, continuous along a column
   * - VDD
     - metal2 over the gap between the p strips, and a metal3 strap
     - vertical rail and horizontal strap
   * - VSS
     - metal2 on both vertical pitch lines, and a metal3 strap
     - vertical rails and horizontal strap
   * - Q, QB
     - local interconnect
     - inside the cell

The n-well runs along a column without a break. The metal3 straps join the
VDD rails of all columns, whose n-wells are separate, and the two VSS rails of
the lone leaf, so the leaf and every tile are connected in metal.

The p tap sits at the corner, 0.27 um from the nearest n diffusion, and not
butted to the pull-down source. A butted tap must lie 0.27 um from any n gate
(diff/tap.3), which at this pitch would leave it shorter than the 0.29 um that
a butted tap needs along the diffusion. The n taps stand alone in the n-well
where the other p strip has ended, 0.30 um from it.

The cell passes the kit's KLayout DRC deck and Magic's full rules, and matches
its schematic in netgen LVS with device sizes. Resistance and capacitance are
extracted (``parasitics = "rc"``), and every figure below is taken on that
netlist.

.. list-table::
   :header-rows: 1

   * - Measure
     - Value
   * - lone leaf, every layer (``sram6t_cell.area_um2``)
     - 4.385 um by 1.66 um, 7.2791 um2
   * - pitch
     - 3.99 um by 1.02 um
   * - area per bit in a tile
     - 4.0698 um2
   * - 8x8 array, every layer (``sram6t_array.area_um2``)
     - 285.56 um2, 4.462 um2 a bit with its edges

The lone leaf is measured as ``signoff`` measures it, on the GDS that Magic
writes, where the implants grow back. Its box is set by the n-well round the
VDD diffusion on the horizontal pitch lines (0.305 um past each line), the
p implant round the corner tap, and the nitride cut round the word-line poly
contacts. The leaf drawn before it was tiled measured 6.8961 um2 and did not
tile. The lone leaf is 5.6% larger, and the array needs 41% less area a bit
than that leaf's box.

Tiles
-----

``layout/array.tcl`` tiles the leaf into the 8x8 array ``sram6t_array``,
which ``doc/sram6t_array.rst`` describes with its pattern test. The script
takes the pitch from the leaf's FIXED_BBOX property (0 0 798 204 in Magic's
internal units of 5 nm) and each port's label from the leaf, so the property
must follow any redraw of the leaf. The same script builds a tile of any size
(``array.tcl ROWS COLUMNS``), which the ``tile`` suite uses.

Results
-------

The figures come from ``make signoff`` (``signoff run signoff/sram6t.toml``) on
the extracted netlist, as written to ``build/signoff/sram6t/spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Hold SNM (mV)
     - Read SNM (mV)
     - Write margin (mV)
   * - tt
     - tt
     - 1.80
     - 27
     - 722.0
     - 291.4
     - 712.6
   * - tt_cold
     - tt
     - 1.80
     - -40
     - 752.1
     - 308.5
     - 719.6
   * - tt_hot
     - tt
     - 1.80
     - 125
     - 671.3
     - 269.3
     - 702.7
   * - ss_cold
     - ss
     - 1.62
     - -40
     - 713.0
     - 329.0
     - 548.6
   * - ss_hot
     - ss
     - 1.62
     - 125
     - 659.8
     - 312.5
     - 533.7
   * - ff_cold
     - ff
     - 1.98
     - -40
     - 748.0
     - 249.0
     - 890.6
   * - ff_hot
     - ff
     - 1.98
     - 125
     - 658.3
     - 201.3
     - 889.7

The specification asks for at least 450 mV of hold SNM, 150 mV of read SNM and
250 mV of write margin. The worst corners keep 208.3 mV of hold SNM (ff_hot),
51.3 mV of read SNM (ff_hot) and 283.7 mV of write margin (ss_hot) in hand.

On the schematic (``signoff sim signoff/sram6t.toml snm --schematic``) the
worst read SNM is 221.2 mV at ff_hot and the worst hold SNM 660.6 mV at ss_hot,
which are the figures of the plan's first sweep (221 mV and 660 mV). Extraction
costs 19.9 mV of read SNM at ff_hot and moves the worst hold corner to ff_hot,
where the extracted leaf gives 658.3 mV against 659.8 mV at ss_hot. With every
extracted resistor set to 1 mOhm (a copy of the extracted netlist given to
``signoff sim`` as ``extracted``), the leaf gives the schematic's 221.19 mV and
665.44 mV at ff_hot again, so the loss comes from the wiring resistance.

The write schematic gives 529.6 mV at ss_hot and 544.6 mV at ss_cold
(``signoff sim signoff/sram6t.toml write --schematic``). The plan's first sweep
put the worst write corner at ss_cold with 545 mV, and the schematic agrees with
that figure, but ss_hot is lower by 15 mV on both netlists.

Static noise margin
-------------------

The snm bench (``benches/snm.sp``) forces Q through its flattened name
(``xdut.q``) from 0 to VDD in 5 mV steps and reads QB, then forces QB and reads
Q, with the word line low (hold) and then high (read) and both bit lines at
VDD. The forcing source drives the node through 1 mOhm, and the idle one is
set to 1 TOhm, so one instance keeps its mismatch sample through all four
sweeps. ``bin/ishlobe snm-post`` runs the project's extractor
(``tcl/ishlobe/snm.tcl``) on the four curves and prints ``hold_snm`` and
``read_snm`` in mV.

The extractor follows the Static Noise Margin Parametric Test note (sections
Test Procedure, Data Reduction Procedure and Pseudo-code for Computation of
Static Noise Margin). It checks the end levels, aligns the two curves, counts
their crossings, and takes the longest 45 degree diagonal from every data point
of either curve in each lobe. The smaller lobe is the SNM. It reports an error
code instead of a figure when a curve is unusable or the curves do not cross
exactly three times.

After the end-level check, every output is clamped to 0 and VDD. A simulated
hold curve can overshoot VDD by some tens of microvolts near Vin = 0, and the
stable point of a bistable pair then lies just outside the swept square, where
the two curves miss each other by under a microvolt. Without the clamp such a
pair would be rejected with ``SNM_CROSSINGS``. The rotated-axes check clamps in
the same way. On the drawn leaf the clamp changes nothing yet. The curves of a
signoff run (seven corners, each nominal and with 40 samples) and of the
400-sample run at ff_hot below overshoot VDD by at most 1.5 uV, and the SNM of
each of their 1,376 butterflies is the same to 1 nV with and without the clamp.

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - ``SNM_INPUT``
     - a curve is missing, has fewer than 3 points, holds a value that is not
       a number, does not rise in Vin, does not sweep 0 to VDD, or rises at 45
       degrees or steeper
   * - ``SNM_RANGE``
     - a curve starts under 90% of VDD, or ends over 10% of VDD in hold or at
       VDD/2 or over in read
   * - ``SNM_CROSSINGS n``
     - the curves cross n times instead of three
   * - ``SNM_SIDE``
     - a diagonal lands on the wrong side of its curve, as in a monostable
       pair that meets at both rail corners

The ``snm``, ``post``, ``crosscheck`` and ``faults`` suites of ``make test``
test it. Two comparisons tie the figures to independent work. The rotated-axes
method of Seevinck, List and Lohstroh (``tools/snm_rotated.py``) agrees with
the extractor within 0.5 mV on analytic curves and on a butterfly that the test
simulates at ff_hot (221.189 mV read and 665.438 mV hold on the schematic from
both). On the hand pair with every output scaled to overshoot VDD by 30 uV,
both methods give 600.000 mV, and without the clamp both reject it with
``SNM_CROSSINGS 1``. Static noise sources in series with both gates
(``tests/cases/snm_noise.sp``) flip a stored 1 at the lower lobe's side and a
stored 0 at the upper lobe's, within 1 mV, on the drawn cell and on a cell with
a wider Q-side access device, whose read lobes are 138.3 mV and 221.2 mV.

Mismatch
--------

The stretch rows read_snm_mc and hold_snm_mc run the snm bench on 40 mismatch
samples at every corner, and every sample of every corner gives a butterfly
with three crossings in hold and in read. ``signoff`` prints both rows. The
read row is missed: its mean minus 3 sigma is 29.3 mV at ff_hot, under the
stretch limit of 50 mV, and the row stands in ``signoff/pending``. Cell M of
the sizing study (see Sizing) is the cell sized for this row. The hold row
has no limit, and its least mean minus 3 sigma is 551.0 mV at ff_hot.

The table gives the statistics of each corner from the ``post.log`` of each
sample folder of the same signoff run, with the sample standard deviation, as
``tclsh tools/mismatch_spread.tcl build/signoff/sram6t CORNER FIGURE`` prints
them for the figures read_snm and hold_snm. They agree with the figures that
``signoff`` prints.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold mean (mV)
     - Hold sigma (mV)
     - Hold mean - 3 sigma (mV)
     - Read mean (mV)
     - Read sigma (mV)
     - Read mean - 3 sigma (mV)
     - Least read (mV)
   * - tt
     - 694.3
     - 25.9
     - 616.6
     - 253.8
     - 42.1
     - 127.6
     - 154.5
   * - tt_cold
     - 724.4
     - 27.3
     - 642.4
     - 272.0
     - 40.6
     - 150.2
     - 176.1
   * - tt_hot
     - 644.1
     - 24.2
     - 571.5
     - 230.9
     - 43.0
     - 101.8
     - 129.2
   * - ss_cold
     - 687.8
     - 23.8
     - 616.5
     - 296.3
     - 36.9
     - 185.6
     - 208.7
   * - ss_hot
     - 633.8
     - 20.4
     - 572.5
     - 275.8
     - 40.6
     - 153.9
     - 179.3
   * - ff_cold
     - 718.9
     - 29.8
     - 629.6
     - 210.8
     - 43.2
     - 81.3
     - 110.4
   * - ff_hot
     - 630.1
     - 26.4
     - 551.0
     - 162.3
     - 44.4
     - 29.3
     - 58.4

The mean lies below the nominal figure at every corner because the SNM is the
smaller of two lobes, and mismatch shrinks one lobe as it grows the other.

The leaf drawn before it was tiled, with the same device sizes, gave 43.7 mV
at ff_hot, a read sigma of 35 to 38 mV, and two samples at ff_cold whose read
butterfly crossed five times. The devices take their draws in the order of
the device lines of the extracted netlist. With those lines of this leaf
reversed in a copy given to ``signoff sim`` as ``extracted``, the first five
ff_hot samples read 121.9 to 153.4 mV instead of 74.7 to 215.0 mV. The redraw
changed that order, so the two leaves saw different draws. Forty samples fix a
sigma only to about 11%, and the two sets of figures differ by about that much.

Spread of the 40-sample figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Forty samples fix the mean minus 3 sigma only loosely. You can see how loosely
by drawing ten times as many samples and splitting them into sets of 40:

.. code-block:: console

   signoff sim signoff/sram6t.toml snm --corner ff_hot --samples 400
   tclsh tools/mismatch_spread.tcl build/signoff/sram6t.sim.snm ff_hot

The first command runs the snm bench on the extracted leaf at ff_hot with
seeds 1 to 400 (33 s wall time on 8 cores). The second reads read_snm from
each sample's ``post.log`` and prints the statistics of each disjoint set of
40 seeds and of all 400, with the sample standard deviation. The sign-off
draws seeds 1 to 40, which is set 1.

.. list-table::
   :header-rows: 1

   * - Set
     - Seeds
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Least (mV)
   * - 1
     - 1 to 40
     - 162.3
     - 44.4
     - 29.3
     - 58.4
   * - 2
     - 41 to 80
     - 171.3
     - 32.6
     - 73.6
     - 79.8
   * - 3
     - 81 to 120
     - 165.5
     - 47.4
     - 23.2
     - 38.5
   * - 4
     - 121 to 160
     - 163.7
     - 38.5
     - 48.1
     - 73.2
   * - 5
     - 161 to 200
     - 170.7
     - 31.8
     - 75.2
     - 82.1
   * - 6
     - 201 to 240
     - 156.8
     - 43.0
     - 27.9
     - 52.8
   * - 7
     - 241 to 280
     - 162.2
     - 32.3
     - 65.4
     - 76.0
   * - 8
     - 281 to 320
     - 169.2
     - 28.3
     - 84.4
     - 90.4
   * - 9
     - 321 to 360
     - 156.7
     - 32.0
     - 60.7
     - 75.5
   * - 10
     - 361 to 400
     - 172.5
     - 31.8
     - 77.2
     - 102.1
   * - all
     - 1 to 400
     - 165.1
     - 36.7
     - 54.9
     - 38.5

Over all 400 samples the figure is 54.9 mV, 4.9 mV above the stretch limit of
50 mV, and ``signoff sim`` printed the same 54.91 mV for the read_snm_mc row
of that run. The ten sets give 23.2 to 84.4 mV, and four of them miss 50 mV.
The sign-off's set gives 29.3 mV, the lowest but one. The set means lie
between 156.7 and 172.5 mV, while the set sigmas range from 28.3 to 47.4 mV
against 36.7 mV over all 400, so most of the scatter comes from the sigma,
which 40 samples fix only to about 11%. A cell whose 400-sample figure lies
this close to the limit passes or misses the 40-sample row by the draw, and
the read_snm_mc row of the sign-off says little more than that the cell lies
near the limit.

Planted faults
--------------

``doc/faults.rst`` gives the two planted faults of the read SNM row and their
figures. With the Q-side access device at twice the pull-down width, the
extracted leaf reads 51.4 mV at ff_hot, 89.3 mV at ff_cold and 139.7 mV at
tt_hot, and the ``faults`` check of ``signoff`` catches it. A pull-down
narrower than the drawn 0.42 um has no model in the kit's continuous models,
which sign-off simulates, so with the drawn widths, which are the smallest
cell, a narrowed pull-down cannot fail read SNM. On the schematic of the cell
to draw (0.49/0.42/0.42 um) the pull-down narrowed to 0.42 um reads 213.7 mV at
ff_hot and the access fault 34.4 mV. The smallest cell that catches both is
Cell T (see Sizing).

Corner crossings
----------------

``make crossings`` ran the write bench on the extracted netlist of the tiled
leaf at the twelve combinations of the specification's ranges that its corners
leave out (12 runs, 45 s wall on one core). Every one meets the row.

.. list-table::
   :header-rows: 1

   * - Process
     - VDD (V)
     - -40 C (mV)
     - 125 C (mV)
   * - ss
     - 1.98
     - 786.6
     - 754.7
   * - ff
     - 1.62
     - 643.6
     - 631.7
   * - sf
     - 1.62
     - 755.6
     - 742.6
   * - sf
     - 1.98
     - 998.6
     - 996.6
   * - fs
     - 1.62
     - 453.6
     - 446.7
   * - fs
     - 1.98
     - 688.7
     - 668.7

The lowest crossing, fs at 1.62 V and 125 C, has 196.7 mV in hand.

Not measured yet
----------------

The data retention voltage has no bench yet, and the SNM bench has not been
run on the extracted leaf at the corner crossings. Each open item is a row of
``signoff/pending``.
