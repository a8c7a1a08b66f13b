6T bit cell datasheet
=====================

``sram6t_cell`` is a six-transistor SRAM bit cell on the SKY130 1.8 V devices,
drawn under ordinary logic rules. Every device is at the logic-rule minimum of
0.42 um wide and 0.15 um long, the widths that the plan's first schematic sweep
found inside every row of the specification. The sizing tool, when it is built,
confirms or changes them.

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

Layout
------

The layout (``layout/sram6t_cell.mag``) was drawn rectangle by rectangle in
Magic on the kit's layers, with no device generator and no kit cell. It is a
wide, short cell with four vertical diffusion strips (n, p, p, n) and two rows
of gates, and it is symmetric about its centre apart from the taps. The left n
strip holds the Q-side pull-down in the lower gate row and the Q-side access
device in the upper row, with the shared Q contact between them. The right n
strip holds the same pair in the opposite rows. Each inverter gate is one
straight poly line across its n and p strip, so the two cross-couplings never
cross, and both are made in local interconnect through poly contacts in the gap
between the p strips.

Both taps are butted to the bottom edge of the left strips: a p tap under the
VSS source of the left pull-down and an n tap under the VDD source of the left
pull-up.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Direction
   * - WL
     - metal1, with a poly contact beside each access device
     - horizontal
   * - BL, BLB
     - metal2, over the left and right n strips
     - vertical
   * - VDD, VSS
     - metal2, with metal1 jogs to the corners that hold their contacts
     - vertical
   * - Q, QB
     - local interconnect
     - inside the cell

The cell passes the kit's KLayout DRC deck and Magic's full rules, and matches
its schematic in netgen LVS with device sizes. Resistance and capacitance are
extracted (``parasitics = "rc"``), and every figure below is taken on that
netlist.

The area is 3.81 um by 1.81 um over every layer, 6.8961 um2 against the
specification's 8 um2. It is larger than the plan's hand estimate of about
6.7 um2 for three reasons:

- The word-line poly contacts cannot share the height of the Q and QB
  interconnect in the n-to-p gaps, so they are raised into the upper part of
  the cell.
- A butted tap must lie at least 0.30 um from the nearest gate (poly.6), which
  moves the taps 0.035 um further out than the contact rules alone would.
- The n and p implants of the butted taps meet corner to corner in the left gap,
  so that gap is 0.63 um wide to hold the implant width of 0.38 um (nsdm.2,
  psdm.2).

The cell has not yet been tiled. The 8x8 array, its shared contacts and its
pitch are a later part.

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
     - 722.3
     - 293.3
     - 712.6
   * - tt_cold
     - tt
     - 1.80
     - -40
     - 752.4
     - 310.5
     - 718.6
   * - tt_hot
     - tt
     - 1.80
     - 125
     - 671.7
     - 271.0
     - 701.7
   * - ss_cold
     - ss
     - 1.62
     - -40
     - 713.2
     - 329.9
     - 548.6
   * - ss_hot
     - ss
     - 1.62
     - 125
     - 660.0
     - 313.3
     - 533.7
   * - ff_cold
     - ff
     - 1.98
     - -40
     - 748.5
     - 252.3
     - 890.6
   * - ff_hot
     - ff
     - 1.98
     - 125
     - 658.9
     - 204.0
     - 888.7

The specification asks for at least 450 mV of hold SNM, 150 mV of read SNM and
250 mV of write margin. The worst corners keep 208.9 mV of hold SNM (ff_hot),
54.0 mV of read SNM (ff_hot) and 283.7 mV of write margin (ss_hot) in hand.

On the schematic (``signoff sim signoff/sram6t.toml snm --schematic``) the
worst read SNM is 221.2 mV at ff_hot and the worst hold SNM 660.6 mV at ss_hot,
which are the figures of the plan's first sweep (221 mV and 660 mV). Extraction
costs 17.2 mV of read SNM at ff_hot and moves the worst hold corner to ff_hot,
where the extracted leaf gives 658.9 mV against 660.0 mV at ss_hot. With every
extracted resistor set to 1 mOhm, the extracted leaf gives the schematic's
221.2 mV and 665.4 mV at ff_hot again, so the loss comes from the wiring
resistance.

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
both). Static noise sources in series with both gates
(``tests/cases/snm_noise.sp``) flip a stored 1 at the lower lobe's side and a
stored 0 at the upper lobe's, within 1 mV, on the drawn cell and on a cell with
a wider Q-side access device, whose read lobes are 138.3 mV and 221.2 mV.

Mismatch
--------

The stretch rows read_snm_mc and hold_snm_mc run the snm bench on 40 mismatch
samples at every corner. At ff_cold, samples 13 and 34 have a read butterfly
with five crossings. The read curve of that corner falls steeply to about
1.1 V and then slowly (a gain of about -0.5), and mismatch moves the two trip
points so that the slow parts cross three times, which makes the middle point a
third stable state in read (finding R17 of ``doc/design_review.rst`` is the
same at sf and -40 C). The
extractor rejects those samples, so ``signoff`` prints no figure for either row,
and the rows stand in ``signoff/pending``.

The table gives the statistics of the samples that have a figure, computed
from the ``post.log`` of each sample folder of the same signoff run with the
sample standard deviation. The ff_cold line leaves out the two rejected
samples, so it is not the row's figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Hold mean (mV)
     - Hold sigma (mV)
     - Hold mean - 3 sigma (mV)
     - Read mean (mV)
     - Read sigma (mV)
     - Read mean - 3 sigma (mV)
     - Least read (mV)
   * - tt
     - 40
     - 694.5
     - 26.7
     - 614.3
     - 248.2
     - 35.8
     - 140.8
     - 175.5
   * - tt_cold
     - 40
     - 724.7
     - 28.1
     - 640.6
     - 266.9
     - 34.6
     - 163.1
     - 198.0
   * - tt_hot
     - 40
     - 643.9
     - 25.3
     - 568.1
     - 225.1
     - 36.7
     - 115.2
     - 150.5
   * - ss_cold
     - 40
     - 687.8
     - 25.1
     - 612.5
     - 290.8
     - 30.8
     - 198.3
     - 224.6
   * - ss_hot
     - 40
     - 632.8
     - 21.9
     - 567.2
     - 269.5
     - 34.5
     - 166.0
     - 199.7
   * - ff_cold
     - 38 of 40
     - 719.0
     - 30.3
     - 628.2
     - 205.6
     - 37.7
     - 92.6
     - 126.5
   * - ff_hot
     - 40
     - 630.3
     - 27.3
     - 548.3
     - 157.1
     - 37.8
     - 43.7
     - 78.4

At ff_hot the read SNM's mean minus 3 sigma is 43.7 mV, under the stretch
row's 50 mV. The mean lies below the nominal figure at every corner because
the SNM is the smaller of two lobes, and mismatch shrinks one lobe as it grows
the other.

Planted faults
--------------

``doc/faults.rst`` gives the two planted faults of the read SNM row and their
figures. A cell with both access devices at twice the pull-down width reads
135.1 mV at tt_hot and has no read butterfly at five corners. A pull-down
narrower than the drawn 0.42 um has no model in the kit, so with the drawn
widths, which are the smallest cell, a narrowed pull-down cannot fail read SNM.

Corner crossings
----------------

``make crossings`` ran the write bench on the extracted netlist at the twelve
combinations of the specification's ranges that its corners leave out. Every
one meets the row.

.. list-table::
   :header-rows: 1

   * - Process
     - VDD (V)
     - -40 C (mV)
     - 125 C (mV)
   * - ss
     - 1.98
     - 785.6
     - 754.7
   * - ff
     - 1.62
     - 643.6
     - 631.7
   * - sf
     - 1.62
     - 755.6
     - 741.6
   * - sf
     - 1.98
     - 997.6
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

The pattern test and the data retention voltage have no bench yet, and the SNM
bench has not been run at the corner crossings. Each open item is a row of
``signoff/pending``.
