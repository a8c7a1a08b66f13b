6T bit cell datasheet
=====================

``sram6t_cell`` is a six-transistor SRAM bit cell on the SKY130 1.8 V devices,
drawn under ordinary logic rules. The pull-downs are 0.49 um wide and the
pull-ups and access devices 0.42 um, the logic-rule minimum, and every device
is 0.15 um long. These are the widths of Cell M, which the sizing tool
(``make size``) names as the cell to draw, because it is the smallest cell
inside 8 um2 that keeps 100 mV of read SNM over mismatch at every corner on
the schematic. The smallest cell that meets the table, Cell A with every
device at 0.42 um, was the drawn leaf until this redraw, and its figures are
kept below where they show what the redraw changed.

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
     - 0.49 / 0.15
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
     - 0.49 / 0.15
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
all-minimum cell is the smallest of them, so it is Cell A. Its schematic
figures at the worst corners are given below.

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
(see the design review, R8). It gives 7.5341 um2 at the drawn widths, which
is the figure of the signoff run (7.534125 um2), and 7.2791 um2 at the
all-minimum widths, the figure of the all-minimum leaf. It also gave exactly
the bounding boxes of two scratch leaves stretched from the all-minimum one
(7.7439 um2 with both n strips at 0.56 um, and 7.767225 um2 with only the
pull-downs at 0.56 um, where the n strip steps between the gates and the cell
grows 5 nm taller), and of the study leaf with two contacts on each pull-down
source (7.7339 um2, see Extraction loss).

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
   * - M, the cell to draw and the drawn leaf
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
Cell M's read SNM on the schematic is as follows. The drawn leaf loses up to
17.5 mV of read SNM to extraction (ff_cold), and its figures after extraction
are given under Mismatch.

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
So there is no Cell X, and the drawn leaf misses read SNM at sf and -40 C at
both supplies, on the schematic and after extraction (see Corner crossings). Each of these stands in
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
M's, and where none does Cell A. With no Cell X inside 8 um2, it is Cell M,
and the leaf is drawn at its widths. The report of ``make size`` names the
drawn leaf as Cell M and sets its schematic figures beside the extracted ones
of the last signoff run.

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

Each n strip is 0.49 um wide under its pull-down and 0.42 um wide under its
access device, with a step in the diffusion edge on the side away from the
n-well between the two gates. The wide part reaches 0.25 um past the pull-down
gate (poly.7) and ends 0.075 um from the access gate poly (poly.4), so the gap
between the gates is 0.325 um, 5 nm more than in the all-minimum leaf.

Every source and storage contact lies at the rule's 0.055 um from its gate
(licon.11), so the diffusion between a contact and its channel is as short as
the rules allow. Both pull-down sources reach the VSS rails through an mcon on
the source contact and metal1, and no path to a supply runs in local
interconnect. The path resistances are given under Extraction loss.

The leaf is drawn to be tiled by mirroring: columns alternate between the leaf
and its mirror image in x, and rows between the leaf and its mirror image in y.
The pitch is 4.13 um in x and 1.025 um in y, so the array spends 4.2333 um2 on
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
     - 4.525 um by 1.665 um, 7.5341 um2
   * - pitch
     - 4.13 um by 1.025 um
   * - area per bit in a tile
     - 4.2333 um2
   * - 8x8 array, every layer (``sram6t_array.area_um2``)
     - 296.79 um2, 4.637 um2 a bit with its edges

The lone leaf is measured as ``signoff`` measures it, on the GDS that Magic
writes, where the implants grow back. Its box is set by the n-well round the
VDD diffusion on the horizontal pitch lines (0.305 um past each line), the
p implant round the corner tap, and the nitride cut round the word-line poly
contacts. The figures come from the signoff run of the redrawn leaf. The
all-minimum leaf measured 7.2791 um2 alone and 285.56 um2 as an 8x8 array, so
Cell M costs 3.5% in the lone leaf and 3.9% in the array.

Tiles
-----

``layout/array.tcl`` tiles the leaf into the 8x8 array ``sram6t_array``,
which ``doc/sram6t_array.rst`` describes with its pattern test. The script
takes the pitch from the leaf's FIXED_BBOX property (0 0 826 205 in Magic's
internal units of 5 nm) and each port's label from the leaf, so the property
must follow any redraw of the leaf. The redraw to Cell M changed the property
and needed no change to the script. The same script builds a tile of any size
and of either leaf (``array.tcl sram6t ROWS COLUMNS``), which the ``tile``
suite uses.

Results
-------

The figures come from ``make signoff`` (``signoff run signoff/sram6t.toml``) on
the extracted netlist of the redrawn leaf, as written to
``build/signoff/sram6t/spec/values.csv``.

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
     - 717.2
     - 314.2
     - 699.6
   * - tt_cold
     - tt
     - 1.80
     - -40
     - 745.6
     - 333.1
     - 705.6
   * - tt_hot
     - tt
     - 1.80
     - 125
     - 669.2
     - 289.8
     - 688.7
   * - ss_cold
     - ss
     - 1.62
     - -40
     - 699.3
     - 347.1
     - 534.6
   * - ss_hot
     - ss
     - 1.62
     - 125
     - 657.8
     - 332.2
     - 517.6
   * - ff_cold
     - ff
     - 1.98
     - -40
     - 745.2
     - 280.0
     - 876.6
   * - ff_hot
     - ff
     - 1.98
     - 125
     - 654.1
     - 218.8
     - 873.7

The specification asks for at least 450 mV of hold SNM, 150 mV of read SNM and
250 mV of write margin. The worst corners keep 204.1 mV of hold SNM (ff_hot),
68.8 mV of read SNM (ff_hot) and 267.6 mV of write margin (ss_hot) in hand.
Against the all-minimum leaf, read SNM rose by 17.5 mV at ff_hot, and write
margin fell by 16.0 mV at ss_hot, as the sizing study predicted for the wider
pull-downs.

Extraction loss
---------------

The loss is the schematic's figure minus the extracted one, each from
``signoff sim signoff/sram6t.toml BENCH --samples 0``, with and without
``--schematic``, on the redrawn leaf and on the all-minimum leaf (a scratch
copy at the commit before the redraw). A negative loss is a gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold, Cell M (mV)
     - Hold, Cell A (mV)
     - Read, Cell M (mV)
     - Read, Cell A (mV)
     - Write, Cell M (mV)
     - Write, Cell A (mV)
   * - tt
     - 1.7
     - 1.8
     - 9.7
     - 11.8
     - -7.0
     - -7.0
   * - tt_cold
     - 0.7
     - 0.9
     - 9.9
     - 12.1
     - -6.0
     - -7.0
   * - tt_hot
     - 3.1
     - 3.3
     - 9.6
     - 11.6
     - -9.0
     - -9.0
   * - ss_cold
     - 0.1
     - 0.1
     - 4.4
     - 5.2
     - -4.0
     - -4.0
   * - ss_hot
     - 1.0
     - 0.8
     - 4.5
     - 5.1
     - -5.0
     - -4.0
   * - ff_cold
     - 2.8
     - 3.4
     - 17.5
     - 21.6
     - -9.0
     - -10.0
   * - ff_hot
     - 6.3
     - 7.2
     - 16.1
     - 19.9
     - -18.0
     - -20.0

Cell M on the schematic gives 660.4 mV of hold SNM and 234.9 mV of read SNM at
ff_hot and 512.6 mV of write margin at ss_hot. The read SNM loss at ff_hot fell
from 19.9 mV to 16.1 mV, against about 15 mV for one contact a source and
nothing else (14.7 mV in the plan's estimate). Extraction raises the write
margin on both leaves, because the resistance in the pull-up sources weakens
the pull-up that a write has to overcome.

The two leaves differ in their devices as well as in their wiring, and a wider
pull-down draws more current through the same resistance. To separate the two,
Cell M's devices were set into the all-minimum leaf's extracted netlist (XPD0
and XPD1 at 0.49 um, with their junction areas scaled) and simulated as an
extracted netlist in a scratch configuration. In that wiring Cell M loses
1.1 mV of hold SNM at ss_hot, 7.2 mV at ff_hot and 22.0 mV of read SNM at
ff_hot, so the redrawn wiring loses less hold and read SNM at every corner than
the old wiring would with the same devices, ss_hot included (657.77 mV against
657.62 mV extracted). Its write margin comes out 0 to 3 mV lower than in the old
wiring, because the pull-up source paths are shorter and the access paths
longer, and it stays above the schematic's at every corner.

Path resistance
~~~~~~~~~~~~~~~

``bin/ishlobe resistance`` solves the extracted mesh of each net for the
two-point resistance from the port or storage label to each device terminal.
The kit's extraction charges 185 Ohm for an n-diffusion contact and 585 Ohm
for a p-diffusion contact, and each source and storage terminal has one. The
remainder is diffusion between the contact and the channel, local
interconnect, mcon, metal and vias. The figures come from
``signoff extract signoff/sram6t.toml sram6t_cell`` on each leaf.

.. list-table::
   :header-rows: 1

   * - Path
     - Contact (Ohm)
     - Cell A leaf (Ohm)
     - Cell M leaf (Ohm)
     - Cell M remainder (Ohm)
   * - VSS to XPD0 source
     - 185
     - 299
     - 234
     - 49
   * - VSS to XPD1 source
     - 185
     - 264
     - 241
     - 56
   * - VDD to XPU0 source
     - 585
     - 693
     - 665
     - 80
   * - VDD to XPU1 source
     - 585
     - 693
     - 665
     - 80
   * - BL to XAX0 drain
     - 185
     - 256
     - 256
     - 71
   * - BLB to XAX1 drain
     - 185
     - 256
     - 256
     - 71
   * - Q to XPD0 drain
     - 185
     - 256
     - 241
     - 56
   * - Q to XAX0 source
     - 185
     - 256
     - 281
     - 96
   * - Q to XPU0 drain
     - 585
     - 699
     - 690
     - 105
   * - QB to XPD1 drain
     - 185
     - 261
     - 253
     - 68
   * - QB to XAX1 source
     - 185
     - 261
     - 293
     - 108
   * - QB to XPU1 drain
     - 585
     - 694
     - 678
     - 93

On the all-minimum leaf the XPD0 source ran 0.4 um in local interconnect to the
tap contact and 0.115 um in diffusion to its gate. On the redrawn leaf it has an
mcon on its contact, and each pull-down and pull-up gate lies 0.055 um from its
source contact. What remains beside the contact is mostly the diffusion from
the contact's centre to the channel, which the rules keep at 0.14 um. The
storage contacts moved toward the pull-downs, so the access paths from Q and QB
grew by 25 and 32 Ohm, which costs no read SNM and a few mV of the gain in
write margin.

``tclsh tools/series_check.tcl`` puts these resistances in series with the
schematic (the storage nets reduced to their label and terminals) and runs the
snm bench on it and on the extracted netlist at ff_hot. The two read SNMs
agree within 1 mV on both leaves: 201.53 mV against 201.33 mV on the
all-minimum leaf, and 218.79 mV against 218.78 mV on the redrawn leaf (the
``mesh:leaf_series_check`` case of ``make test``).

Second source contact
~~~~~~~~~~~~~~~~~~~~~

Two contacts side by side need a source end 0.61 um wide: two 0.17 um
contacts, 0.19 um between their mcons (mcon.2) and 0.04 um of diffusion
around them. The area model takes this as a term of its own. On the QB side
the source end lies in the upper gate row, away from the word-line contact,
and costs no width. On the Q side it widens the n strip by 0.12 um, so the
model gives 7.7339 um2, inside 8 um2. Two contacts on each pull-up source would
widen both p strips by 0.19 um (8.1668 um2 by the model, outside 8 um2), so
they were not drawn.

The study leaf ``layout/study/sram6t_cell_two_contacts.mag`` has two contacts
and two mcons on each pull-down source. Copied over the leaf in a scratch copy
of the project, it passed ``signoff``'s DRC and LVS as a leaf and as the 8x8
array, and measured 7.7339 um2, the model's figure. After extraction it gives
222.4 mV of read SNM at ff_hot, a loss of 12.5 mV against 16.1 mV for the
drawn leaf, for 2.7% more area. Its hold SNM is within 0.2 mV of the drawn
leaf's at every corner, and its write margin is 1 to 3 mV lower. The drawn
leaf keeps one contact a source, because it must match the area model of the
cell that the study chose (7.5341 um2) and it meets read_snm_mc without the
second contact.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - Read SNM at ff_hot (mV)
     - Loss to extraction (mV)
   * - schematic of Cell M
     -
     - 234.9
     -
   * - drawn, one contact a source
     - 7.5341
     - 218.8
     - 16.1
   * - study, two contacts a pull-down source
     - 7.7339
     - 222.4
     - 12.5

Static noise margin
-------------------

The snm bench (``benches/snm.sp``, whose sweeps are the butterfly recipe
``benches/butterfly.inc`` that the 8T cell's snm bench shares) forces Q
through its flattened name (``xdut.q``) from 0 to VDD in 5 mV steps and reads QB, then forces QB and reads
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
the same way. On the all-minimum leaf the clamp changed nothing. The curves of
its signoff run (seven corners, each nominal and with 40 samples) and of its
400-sample run at ff_hot overshot VDD by at most 1.5 uV, and the SNM of each
of their 1,376 butterflies was the same to 1 nV with and without the clamp.
That comparison was not repeated on the redrawn leaf.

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
simulates at ff_hot on the drawn schematic (234.9 mV read and 660.4 mV hold on
Cell M, and 221.189 mV and 665.438 mV on the all-minimum cell, from both). On the hand pair with every output scaled to overshoot VDD by 30 uV,
both methods give 600.000 mV, and without the clamp both reject it with
``SNM_CROSSINGS 1``. Static noise sources in series with both gates
(``tests/cases/snm_noise.sp``) flip a stored 1 at the lower lobe's side and a
stored 0 at the upper lobe's, within 1 mV, on the drawn cell and on an
all-minimum cell with a wider Q-side access device, whose read lobes are
138.3 mV and 221.2 mV.

Read butterfly at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: sram6t_butterfly_ff_hot.png
   :alt: Read butterfly of the extracted leaf at ff_hot, with the largest square in each lobe

The figure shows the two read curves of the extracted leaf at ff_hot, QB with
Q forced and Q with QB forced, and the largest square inscribed in each lobe.
The dots are the ends of each lobe's longest 45 degree diagonal. The lower
lobe, 218.8 mV, is the read SNM of the Results table.

.. list-table::
   :header-rows: 1

   * - Lobe
     - Square side (mV)
     - Extractor (mV)
     - Lower left corner (V)
     - Upper right corner (V)
   * - upper
     - 219.203
     - 219.203
     - (0.5146, 1.5550)
     - (0.7339, 1.7742)
   * - lower
     - 218.781
     - 218.781
     - (1.5550, 0.5152)
     - (1.7738, 0.7340)

The figure and the table come from one run of the following command, which
you can repeat to draw the figure again.

.. code-block:: console

   python3 tools/butterfly_plot.py

It runs ``signoff sim signoff/sram6t.toml snm --corner ff_hot --samples 0``
and reads ``read_q.dat`` and ``read_qb.dat`` from
``build/signoff/sram6t.sim.snm/spec/snm/ff_hot``. It stops with an error when
a curve file is missing or garbled, and when a square's side differs by more
than 0.5 mV from the lobe that ``bin/ishlobe snm-post`` prints for the same
curves. Both squares agreed to the 0.001 mV that ``snm-post`` prints. The
script needs matplotlib, which ``make`` does not install, so install it with
``python3 -m pip install matplotlib`` first. ``--dir FOLDER`` draws from the
curves of an earlier run instead of simulating.

Mismatch
--------

The stretch rows read_snm_mc and hold_snm_mc run the snm bench on the
extracted leaf with 40 mismatch samples (seeds 1 to 40) at every corner, and
every sample of every corner gives a butterfly with three crossings in hold
and in read. ``signoff`` prints both rows. The read row is met at every
corner: its least mean minus 3 sigma is 70.8 mV at ff_hot, against the stretch
limit of 50 mV. The hold row has no limit, and its least mean minus 3 sigma is
567.6 mV at ff_hot. On the all-minimum leaf the read row gave 29.3 mV at
ff_hot and was missed.

The table gives the statistics of each corner from the ``post.log`` of each
sample folder of the signoff run of the redrawn leaf, with the sample standard
deviation, as ``tclsh tools/mismatch_spread.tcl build/signoff/sram6t CORNER
FIGURE`` prints them for the figures read_snm and hold_snm. They agree with
the figures that ``signoff`` prints.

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
     - 21.5
     - 629.8
     - 280.5
     - 36.7
     - 170.3
     - 181.0
   * - tt_cold
     - 722.5
     - 23.1
     - 653.2
     - 300.3
     - 36.0
     - 192.3
     - 204.1
   * - tt_hot
     - 646.5
     - 19.8
     - 587.1
     - 255.6
     - 37.4
     - 143.5
     - 153.8
   * - ss_cold
     - 677.7
     - 23.0
     - 608.7
     - 316.4
     - 34.9
     - 211.5
     - 224.8
   * - ss_hot
     - 635.3
     - 17.8
     - 581.9
     - 299.2
     - 36.2
     - 190.6
     - 202.9
   * - ff_cold
     - 721.6
     - 24.1
     - 649.3
     - 246.2
     - 36.4
     - 137.1
     - 144.4
   * - ff_hot
     - 631.0
     - 21.2
     - 567.6
     - 184.1
     - 37.8
     - 70.8
     - 79.2

The mean lies below the nominal figure at every corner because the SNM is the
smaller of two lobes, and mismatch shrinks one lobe as it grows the other.

On the schematic the sizing study gave Cell M 105.9 mV at ff_hot over seeds 1
to 200. The plan estimated 56.6 mV over seeds 1 to 40 and 85.5 mV over seeds 1
to 200 for Cell M with one contact a source, and the extracted leaf gives
70.8 mV over seeds 1 to 40 and 97.6 mV over seeds 1 to 400 (below). The
devices take their draws in the order of the device lines of the netlist,
which differs between the schematic and the extracted netlist, so single
samples do not correspond between the two.

Spread of the 40-sample figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Forty samples fix the mean minus 3 sigma only loosely. You can see how loosely
by drawing ten times as many samples and splitting them into sets of 40:

.. code-block:: console

   signoff sim signoff/sram6t.toml snm --corner ff_hot --samples 400
   tclsh tools/mismatch_spread.tcl build/signoff/sram6t.sim.snm ff_hot

The first command runs the snm bench on the extracted leaf at ff_hot with
seeds 1 to 400 (2 min 24 s wall time on 2 cores for the redrawn leaf). The
second reads read_snm from each sample's ``post.log`` and prints the
statistics of each disjoint set of 40 seeds and of all 400, with the sample
standard deviation. The sign-off draws seeds 1 to 40, which is set 1. The
all-minimum leaf's figures come from the same commands run before the redraw.

.. list-table::
   :header-rows: 1

   * - Set
     - Seeds
     - Cell M mean (mV)
     - Cell M sigma (mV)
     - Cell M mean - 3 sigma (mV)
     - Cell M least (mV)
     - Cell A mean - 3 sigma (mV)
   * - 1
     - 1 to 40
     - 184.1
     - 37.8
     - 70.8
     - 79.2
     - 29.3
   * - 2
     - 41 to 80
     - 197.8
     - 28.3
     - 112.9
     - 115.7
     - 73.6
   * - 3
     - 81 to 120
     - 185.8
     - 29.3
     - 97.9
     - 118.0
     - 23.2
   * - 4
     - 121 to 160
     - 183.8
     - 34.6
     - 80.1
     - 104.3
     - 48.1
   * - 5
     - 161 to 200
     - 197.4
     - 25.6
     - 120.7
     - 147.4
     - 75.2
   * - 6
     - 201 to 240
     - 183.6
     - 37.9
     - 69.9
     - 104.0
     - 27.9
   * - 7
     - 241 to 280
     - 189.6
     - 29.6
     - 100.8
     - 115.2
     - 65.4
   * - 8
     - 281 to 320
     - 193.4
     - 26.7
     - 113.3
     - 131.1
     - 84.4
   * - 9
     - 321 to 360
     - 190.1
     - 28.0
     - 106.1
     - 104.8
     - 60.7
   * - 10
     - 361 to 400
     - 197.5
     - 26.5
     - 118.1
     - 132.7
     - 77.2
   * - all
     - 1 to 400
     - 190.3
     - 30.9
     - 97.6
     - 79.2
     - 54.9

Every set of the redrawn leaf meets the stretch limit of 50 mV. The lowest,
set 6, gives 69.9 mV, and the sign-off's set gives 70.8 mV, the lowest but one.
On the all-minimum leaf four sets of ten missed 50 mV and the figure over all
400 samples was 54.9 mV. The redrawn leaf gains 25.2 mV of mean (190.3 mV
against 165.1 mV) and loses 5.8 mV of sigma (30.9 mV against 36.7 mV) over
all 400, so its figure over all 400 lies 47.6 mV above the limit.

Planted faults
--------------

``doc/faults.rst`` gives the two planted faults of the read SNM row and their
figures. With the Q-side access device at twice the pull-down width (0.98 um),
the extracted leaf reads 25.9 mV at ff_hot, 72.8 mV at ff_cold, 125.4 mV at
tt_hot and 146.2 mV at tt, and the ``faults`` check of ``signoff`` catches it.
With the Q-side pull-down narrowed from 0.49 um to 0.42 um the fault is
modelled, and the extracted leaf reads 199.1 mV at ff_hot (213.7 mV on the
schematic), so it is no catch. The smallest cell that catches both is Cell T
(see Sizing), which would have a lower read SNM than the drawn cell.

Data retention
--------------

The retention bench (``benches/drv.sp``) runs the hold butterfly of the
extracted leaf at supplies from 800 mV down, with the word line low and both
bit lines on the supply. It steps down by 50 mV until the pair loses its
state, then goes back to the last supply that held and steps down by 5 mV
until it loses it again. Each supply's sweep has 125 steps from 0 to one step
past the supply, so the step scales with the supply (6.4 mV at 800 mV and
1.6 mV at 200 mV). Both curves of a supply come from one DC sweep, whose
outer sweep sets the supply: the bench forces Q and then QB through 1 mOhm
behavioural sources that are switched off, with no conductance, while the
other node is forced. ``bin/ishlobe drv-post`` judges every written pair with
the project's extractor and prints ``drv``, one 5 mV step above the highest
supply that lost the state.

At 800 mV the extractor checks the end levels as for hold SNM, and a pair
that misses them or does not hold there is an error. Below 800 mV a pair
holds when its curves cross exactly three times and both lobes are open. The
end levels are not checked there, because near the retention voltage the low
end of a pair that still holds rises far from 0. At ff_hot the nominal leaf
holds at 300 mV, its DRV, with a lobe of 0.419 mV while the low end of its
curves sits at 180.4 mV (``retention:simulated_low_supply_holds``). A sample
that still holds at 100 mV is an error and gives no figure.

The bench turns both curves by 45 degrees in its control script and counts
the unstable crossings to steer the search, but only ``drv-post`` decides.
Where a lobe of a fraction of a millivolt is lost in the bench and held in
``drv-post``, the fine walk has already gone one step lower, because it stops
at its second loss in a row. ``drv-post`` fails if the supply one step above
its highest loss was not simulated.

The table gives the DRV of the nominal leaf and the statistics of seeds 1 to
40 at each corner, from ``signoff sim signoff/sram6t.toml drv --corner
CORNER`` at commit fab8456, with and without ``--samples 0``. The worst
sample is the figure of the stretch row drv, which allows 500 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (mV)
     - Mean (mV)
     - Sigma (mV)
     - Mean + 3 sigma (mV)
     - Least (mV)
     - Worst (mV)
   * - tt
     - 205
     - 244.5
     - 40.7
     - 366.7
     - 170
     - 350
   * - tt_cold
     - 245
     - 287.2
     - 30.9
     - 380.0
     - 230
     - 360
   * - tt_hot
     - 280
     - 315.8
     - 39.8
     - 435.1
     - 240
     - 420
   * - ss_cold
     - 395
     - 385.2
     - 33.9
     - 487.0
     - 330
     - 445
   * - ss_hot
     - 275
     - 309.0
     - 40.4
     - 430.2
     - 235
     - 415
   * - ff_cold
     - 140
     - 210.6
     - 36.8
     - 321.1
     - 140
     - 285
   * - ff_hot
     - 300
     - 338.4
     - 38.9
     - 455.0
     - 265
     - 445

The row is met at every corner, with 55 mV in hand at ss_cold and ff_hot.
Mismatch raises the DRV, because one inverter of the pair loses its gain
first, so the mean lies above the nominal figure at every corner but
ss_cold. There the nominal leaf holds at 395 mV with lobes of 21.2 mV, and
at 390 mV each lobe opens a third stable point, so its curves cross seven
times. Twelve of the 40 samples, the worst among them, cross five times in
the same way at the supply under their DRV. The extractor counts any count
other than three as a lost state, so at ss_cold the DRV is the supply at
which the pair stops crossing three times, which lies above the supply at
which a stored bit is lost. On sample 13, the worst at 445 mV, a transient
of the kind below with a 50 ms hold (cold leakage settles slower) kept
Q = 0 at 440 mV and 435 mV, where the curves cross five times, and lost it
at 430 mV. That probe was run once by hand and is not a test. At the other
corners every lost supply crosses once.

A transient check ties the bench to the stored bit
(``retention:transient_agrees``). On sample 1 at tt the bench gives 325 mV,
with lobes of 52.497 mV and 0.426 mV at 325 mV, so the state with Q high is
the one that goes. The test writes Q = 1 through the bit lines at 1.8 V,
ramps the supply and bit lines down over 2 us with the word line low, holds
for 2 ms and compares Q and QB at the end of the hold. The state is kept at
330 mV (Q 329.7 mV, QB 149.3 mV) and lost at 320 mV (Q 5.5 mV, QB 320.0 mV),
and Q - QB moves by under 1 mV over the last 0.5 ms of each hold. The flip
at 320 mV takes about 0.44 ms after the ramp, so a short hold would read a
cell that is still on its way as kept.

Corner crossings
----------------

``make crossings`` runs the write bench, the snm bench and the retention
bench on the extracted netlist of the drawn leaf at the twelve combinations
of the specification's ranges that its corners leave out. For each bench,
``tools/crossings.tcl`` adds the crossings as corners to a scratch copy of
``signoff/sram6t.toml`` and runs ``signoff sim`` at each of them with
``--samples 0``. Where the snm bench's post step fails, the tool reads the
curves that the run left in its folder with ``ishlobe::snm::from_run``, one
case at a time, so you still get the hold SNM and, apart from it, the read
SNM or the extractor's error code. The target runs every bench even when one
misses, and fails if any missed a row. The retention bench is described under
Retention at the crossings below.

The figures below come from ``taskset -c 2,3 make crossings`` at commit
083c4b7, which took 2 min 51 s on two cores and exited non-zero.

.. list-table::
   :header-rows: 1

   * - Process
     - VDD (V)
     - Temperature (C)
     - Write margin (mV)
     - Hold SNM (mV)
     - Read SNM (mV)
   * - ss
     - 1.98
     - -40
     - 763.6
     - 818.7
     - 379.3
   * - ss
     - 1.98
     - 125
     - 728.7
     - 740.1
     - 334.6
   * - ff
     - 1.62
     - -40
     - 636.6
     - 672.3
     - 285.9
   * - ff
     - 1.62
     - 125
     - 626.7
     - 589.3
     - 240.8
   * - sf
     - 1.62
     - -40
     - 743.6
     - 582.4
     - ``SNM_CROSSINGS 5``
   * - sf
     - 1.62
     - 125
     - 731.6
     - 590.3
     - 205.4
   * - sf
     - 1.98
     - -40
     - 980.6
     - 702.5
     - ``SNM_CROSSINGS 5``
   * - sf
     - 1.98
     - 125
     - 970.6
     - 660.9
     - 193.9
   * - fs
     - 1.62
     - -40
     - 443.6
     - 700.9
     - 398.3
   * - fs
     - 1.62
     - 125
     - 435.7
     - 618.5
     - 362.2
   * - fs
     - 1.98
     - -40
     - 670.7
     - 821.9
     - 411.9
   * - fs
     - 1.98
     - 125
     - 649.7
     - 720.3
     - 359.1

Every crossing meets the write margin and hold SNM rows. The read SNM row is
missed at sf and -40 C at both supplies, where the read butterfly crosses five
times and has no figure. The two misses stand in ``signoff/pending`` as
``crossings:sf_cold_1v62:read_snm`` and ``crossings:sf_cold_1v98:read_snm``.
Of the rows that are met, the least margin in hand is 185.7 mV of write margin
at fs, 1.62 V and 125 C, 132.4 mV of hold SNM at sf, 1.62 V and -40 C, and
43.9 mV of read SNM at sf, 1.98 V and 125 C. The hold SNM at the two sf cold
crossings is read from the curves, because the post step stops at the read
butterfly before it prints either figure.

With a slow, cold nfet the access device turns on hard where the pull-down
takes over. The read curve's gain at its trip point then falls under 1 in
magnitude, and the middle crossing of the butterfly becomes a third stable
state. The schematic crosses five times as well (``signoff sim`` with
``--schematic`` and ``--samples 0`` on the same scratch configuration), so the
extraction does not cause it. The sizing study found five crossings at
sf_cold_1v62 on every candidate that meets the table, so no cell inside 8 um2
mends both crossings (see Sizing). The extracted middle crossings below come
from the ``make crossings`` run above, and the schematic ones from those
``signoff sim`` runs at the same commit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Netlist
     - Middle crossing of the read butterfly (V)
   * - sf_cold_1v62
     - extracted
     - (0.7566, 0.7568)
   * - sf_cold_1v62
     - schematic
     - (0.7561, 0.7561)
   * - sf_cold_1v98
     - extracted
     - (0.9310, 0.9336)
   * - sf_cold_1v98
     - schematic
     - (0.9292, 0.9292)

Retention at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` also runs the retention bench at every crossing, with
seeds 1 to 40 (``tools/crossings.tcl drv --samples 40``), because the row is
a worst over mismatch. The bench sets its own supply, so the two supplies of
a crossing give the same figures, and the ss and ff crossings repeat the
corners of the same process and temperature. The figures come from that run
at commit fab8456, and the nominal DRV from ``signoff sim`` with
``--samples 0`` on the crossings configuration.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - Nominal (mV)
     - Least (mV)
     - Worst (mV)
     - Sigma (mV)
     - Row
   * - ss
     - -40
     - 395
     - 330
     - 445
     - 33.9
     - met
   * - ss
     - 125
     - 275
     - 235
     - 415
     - 40.4
     - met
   * - ff
     - -40
     - 140
     - 140
     - 285
     - 36.8
     - met
   * - ff
     - 125
     - 300
     - 265
     - 445
     - 38.9
     - met
   * - sf
     - -40
     - 415
     - 320
     - 460
     - 34.8
     - met
   * - sf
     - 125
     - under 100
     - under 100
     - 235
     -
     - no figure
   * - fs
     - -40
     - 240
     - 170
     - 490
     - 74.7
     - met
   * - fs
     - 125
     - 475
     - 435
     - 615
     - 39.3
     - missed

At fs and 125 C the row is missed, with 21 of the 40 samples over 500 mV.
The nominal schematic there gives 475 mV, 480 mV with pull-ups of 0.56 um or
0.84 um and 420 mV with pull-downs of 0.84 um, so the pull-down strength sets
it and not the pull-up. The sizing tool takes no retention row, and no cell
that keeps 500 mV over mismatch at this crossing has been sized. At sf and
125 C the nominal leaf and 6 of the 40 samples still hold at 100 mV, which
the bench reports as an error rather than a DRV, so the row has no figure.
The other 34 samples give 105 mV to 235 mV. Both crossings stand in
``signoff/pending`` at each supply as ``crossings:CROSSING:drv``.

Not measured yet
----------------

Every row of the 6T table is measured on the extracted leaf at every corner.
The read SNM row at the two sf cold crossings and the retention row at the
fs and sf hot crossings are open, as given above, and each is a row of
``signoff/pending``.
