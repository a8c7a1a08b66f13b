Planted faults
==============

Two faults are planted in the 6T leaf to show that the read SNM row catches a
cell whose access device overpowers its pull-down, one in the 8x8 array
to show that the pattern test catches a broken cell, and two in the 8T leaf
to show that the read current row catches a narrow read port and the read
leakage row a bypassed read access device (see Read port faults, below; the
6T paragraphs that follow are about the 6T faults). The 6T leaf faults each
change one device of the Q side, as the specification names one device in
each ("an access device widened past the pull-down", "a pull-down narrowed").
Each is a patch under ``tests/faults/`` that changes the drawn layout and the
schematic together, so the fault reaches the extracted netlist and LVS of the
faulted copy still matches. Each patch begins with a paragraph saying that it
is a deliberate test bug and naming what it breaks. ``signoff/sram6t.toml``
lists them as ``[[fault]]`` entries, and the ``faults`` check of ``signoff``
plants each in a copy of the project and simulates the row that it names at
every corner on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Row
     - Verdict of ``signoff``
     - Pending row
   * - access_widened
     - XAX0 at 0.98 um, twice the drawn pull-down width
     - read_snm
     - caught: 25.9 mV at ff_hot, under 150 mV at four corners
     - none
   * - pulldown_narrowed
     - XPD0 at 0.42 um, under the drawn 0.49 um
     - read_snm
     - not caught: 199.1 mV at ff_hot, the lowest corner
     - ``sram6t:faults:pulldown_narrowed``
   * - broken_cell
     - Q of the array's cell in row 5, column 2 tied to VSS
     - pattern_errors
     - caught: 2 errors at every corner, the run stopped after all ones
     - none
   * - read_port_narrowed (8T)
     - XRD and XRA at 0.42 um, under the read width of 0.595 um
     - read_current
     - caught: 36.489 uA at ss_hot, mean minus 3 sigma of 40 samples
     - none
   * - read_port_bypassed (8T)
     - local interconnect from RBL to RN across XRA
     - read_leakage
     - caught: 425669 nA at ff_cold, every sample over 4 nA
     - none

No fault makes the design weaker. They live only in the patches, the drawn
leaf stays at its widths (0.49/0.42/0.42 um), and the array is built from the
unchanged leaf. The patches follow the drawn leaf, so a redraw of the leaf
redraws them too. The ``layout`` suite of ``make test`` applies each patch to
a copy of the leaf and the array script and checks that it changes the one
device that it names, in layout and schematic alike, and that the
broken-cell strap lands on the leaf's source pad and Q row.

Access device widened
---------------------

``tests/faults/access_widened.patch`` widens the Q-side access channel by
0.56 um on its outer side, away from the n-well, together with the bit-line
diffusion beyond it, and moves the word-line poly contact out with it. Only
the widened part of the storage node breaks a rule in Magic's DRC (poly.7),
because it ends 0.195 um from the access gate to keep 0.27 um from the
substrate tap. The faulted leaf passes LVS against the faulted schematic.

With XAX0 at twice the width of XPD0, the cell ratio of the Q side is 0.5. In
a read, the wide access device holds a stored 0 on Q at a higher level, so the
lobe of that state shrinks while the QB side keeps its own. The butterfly is
no longer symmetric and keeps exactly three crossings at every corner, so the
extractor gives a figure everywhere.

The figures below are the read SNM after extraction, from
``signoff sim signoff/sram6t.toml snm --samples 0`` in a patched copy, and on
the patched schematic with ``--schematic``. The drawn leaf is given beside them
from the signoff run. The ``faults`` check of the signoff run gave the same
25.921 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn leaf (mV)
     - access_widened, extracted (mV)
     - access_widened, schematic (mV)
   * - tt
     - 314.2
     - 146.2
     - 151.9
   * - tt_cold
     - 333.1
     - 163.9
     - 169.5
   * - tt_hot
     - 289.8
     - 125.4
     - 131.2
   * - ss_cold
     - 347.1
     - 215.1
     - 218.1
   * - ss_hot
     - 332.2
     - 190.8
     - 194.1
   * - ff_cold
     - 280.0
     - 72.8
     - 81.7
   * - ff_hot
     - 218.8
     - 25.9
     - 34.4

The fault fails the specification's 150 mV at tt, tt_hot, ff_cold and ff_hot.
Hold SNM is unchanged, because the access device is off in hold. On the
all-minimum leaf, with XAX0 at 0.84 um, the fault read 51.4 mV at ff_hot after
extraction.

Both access devices widened
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first form of this fault widened XAX0 and XAX1 together. The cell then
stays symmetric, the read curve falls with a gain of only about -0.5 past its
trip point, and the two read curves cross three times near the middle of the
butterfly. The middle point becomes a third stable state in read, and the
extractor rejects the butterfly with ``SNM_CROSSINGS 5`` at tt, tt_cold,
ss_cold, ff_cold and ff_hot. ``signoff`` counts a run whose post step exits
non-zero as giving no value, so that form could not be caught. It is kept as
the extractor test ``snm:symmetric_wide_access_crosses_five_times``, which
simulates ``tests/cases/sram6t_cell_wide_access.spice`` at tt and requires
``SNM_CROSSINGS 5`` from both the extractor and the rotated-axes method.

Pull-down narrowed
------------------

``tests/faults/pulldown_narrowed.patch`` draws XPD0 at 0.42 um, the access
width, in place of the drawn 0.49 um. The pull-down part of the Q-side n strip
loses 0.07 um on its inner side, so the strip runs straight from end to end
without the step between the gates. XPD1 keeps 0.49 um. The faulted leaf
passes Magic's DRC and LVS against the faulted schematic.

On the redrawn leaf the fault is modelled, because the kit's continuous
nfet_01v8 model holds 0.42 um. A Q-side cell ratio of 1 against the drawn 1.17
lowers the read SNM by 19.7 mV at ff_hot, which is not enough to fail the row
at any corner. The figures are the read SNM from
``signoff sim signoff/sram6t.toml snm --samples 0`` in a patched copy, on the
extracted netlist and with ``--schematic``. The ``faults`` check of the signoff
run in CI gave 199.1 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn leaf (mV)
     - pulldown_narrowed, extracted (mV)
     - pulldown_narrowed, schematic (mV)
   * - tt
     - 314.2
     - 287.9
     - 296.2
   * - tt_cold
     - 333.1
     - 305.8
     - 314.0
   * - tt_hot
     - 289.8
     - 265.0
     - 273.5
   * - ss_cold
     - 347.1
     - 319.1
     - 322.6
   * - ss_hot
     - 332.2
     - 301.7
     - 305.4
   * - ff_cold
     - 280.0
     - 252.7
     - 267.6
   * - ff_hot
     - 218.8
     - 199.1
     - 213.7

The sizing study predicted 213.7 mV at ff_hot on the schematic, which the
patched schematic gives. The fault stays a ``[[fault]]`` entry and a listed
miss. Catching it needs an access device wide enough to overpower a 0.42 um
pull-down. The smallest cell that does so inside 8 um2 is Cell T of the sizing
study, 0.595/0.42/0.56 um (7.8838 um2), where the fault reads 142.7 mV at
ff_hot. Cell T's own read SNM at ff_hot is 220.8 mV on the schematic against
234.9 mV for Cell M, and its hold SNM at ss_hot 651.5 mV against 658.7 mV, so
drawing it to catch this fault would weaken the design. In this kit under
logic rules you cannot have both the smallest robust cell, which the
specification asks to draw, and a narrowed pull-down that fails read SNM.

Attempts on the all-minimum leaf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the redraw the drawn pull-downs were at 0.42 um, the logic-rule minimum
(diff/tap.2) and the narrowest width of ``sky130_fd_pr__nfet_01v8`` in the
kit's continuous models, which ``signoff`` simulates. The kit's binned models
reach down to 0.36 um, but they are not the ones that sign-off uses. A
narrower pull-down therefore either had no model or was a different device.
Four attempts were made to plant it within the kit's models.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1: both at 0.36 um
     - 2: XPD0 at 0.36 um
     - 3: both special_nfet_01v8 at 0.36 um (schematic)
     - 4: XPD0 special_nfet_01v8 at 0.36 um (schematic)
   * - tt
     - no model
     - no model
     - 299.0 mV
     - 289.3 mV
   * - tt_cold
     - no model
     - no model
     - 316.5 mV
     - 308.6 mV
   * - tt_hot
     - no model
     - no model
     - 276.7 mV
     - 264.6 mV
   * - ss_cold
     - no model
     - no model
     - 323.1 mV
     - 310.0 mV
   * - ss_hot
     - no model
     - no model
     - 318.9 mV
     - 287.3 mV
   * - ff_cold
     - no model
     - no model
     - SNM_CROSSINGS 5
     - 209.8 mV
   * - ff_hot
     - no model
     - no model
     - 191.0 mV
     - 164.6 mV

Attempts 1 and 2 were patches of the all-minimum leaf (XPD0 and XPD1, or XPD0
alone, at 0.36 um), run on the extracted leaf with
``signoff sim signoff/sram6t.toml snm --samples 0`` in a patched copy. ngspice
stopped at every corner with "could not find a valid modelname", because the
continuous nfet_01v8 model has no bin under 0.42 um. A crash is no catch. The
patches were removed with the redraw, because they drew on the all-minimum
leaf, and they stand in the project's history at commit 427122e.

Attempts 3 and 4 replaced the pull-downs in the schematic by the kit's
``sky130_fd_pr__special_nfet_01v8`` at 0.36 um, the only nfet that the kit
models at that width, and were run with ``--schematic``. That device belongs to
the SRAM core rules, which the cell does not use, so it cannot be drawn here.
With both pull-downs narrowed the lowest read SNM was 191.0 mV at ff_hot, and
at ff_cold the read butterfly had five crossings. With XPD0 alone narrowed the
lowest read SNM was 164.6 mV at ff_hot. Both stayed above the specification's
150 mV.

Broken cell in the array
------------------------

``tests/faults/broken_cell.patch`` changes ``layout/array.tcl`` and nothing
else. After the leaves are placed in a tile of the 6T leaf, the patched
script paints a 0.17 um wide strap of local interconnect over the leaf of
row 5, column 2, from the local interconnect of the pull-down's source
contact up to the Q row, across the pull-down gate.
That cell's Q node is then tied to VSS, and the other 63 cells are as drawn.
The fault's ``build = "make layout"`` rebuilds the array from the patched
script in the copy. In a patched scratch copy, ``signoff run ... --only
drc,lvs`` passed DRC on the faulted array and failed LVS, with that cell's Q
merged into VSS, because the schematic is not changed. The fault names only
the pattern row.

The cell can still be read as a 0, so the zeros and inverse-checkerboard
patterns pass over it. Writing a 1 fails, and in the all-ones and
checkerboard patterns (bit (5 + 2) mod 2 = 1) both reads of that bit come back
wrong. The pattern run stops after the first pattern that reads a bit wrong,
so it ends after all ones with 2 errors. ``signoff sim signoff/sram6t.toml
pattern`` on a patched copy of commit 95879f7 gave 2 errors at each of the
seven corners, with the least difference at row 5, column 2 (-513.1 mV at tt,
-273.4 mV at ss_hot, the smallest). Before the run stopped early, the
``faults`` check of the signoff run in CI gave 4 errors at each corner, the
two wrong reads of the checkerboard included.

Read port faults
----------------

Both 8T faults are patches of ``layout/sram8t_cell.mag`` and
``cells/sram8t_cell.spice`` together, listed in ``signoff/sram8t.toml``. The
faults check plants each in a copy, extracts the leaf and simulates the named
row alone at every corner over seeds 1 to 40. The figures below are from the
run at commit 222a330.

``tests/faults/read_port_narrowed.patch`` draws and netlists the read driver
XRD and the read access device XRA at 0.42 um, the logic-rule minimum,
instead of the read width of 0.595 um. In the leaf the read strip loses
0.175 um on its n-well side, so each end keeps the one diffusion contact
beside the Q-side strip, and local interconnect fills the place of the other.
The fault is caught with ``fails = "spec:read_current"``: 36.489 uA at ss_hot,
mean minus 3 sigma, against 65 uA. On the schematic alone it gave 37.965 uA
(run of commit c245e9e), and the pre-study of the read stack 39.6 uA over
200 samples.

``tests/faults/read_port_bypassed.patch`` adds one rectangle of local
interconnect from the RN contact up to the local interconnect of the RBL
contacts, across the gate of XRA, so RN is tied to RBL whatever RWL does. The
schematic puts the read driver's drain on RBL and shorts XRA, so LVS of the
faulted copy still matches. With RWL low and Q holding 0, RBL then sinks the
read driver's on current, and the fault is caught with
``fails = "spec:read_leakage"``: 425669 nA at ff_cold against 4 nA, and every
one of the 280 samples over the limit (the least 126680 nA). A short from RBL
to QB was dropped from the plan because the read butterfly loses its end
levels and gives no figure (review finding R24).

``sram8t:read_port_narrowed_patch`` holds that the first patch narrows the
two read gates of the leaf and the schematic and changes nothing else, and
``sram8t:read_port_bypassed_patch`` that the second adds one rectangle that
joins the RN contact to the RBL contacts and changes no gate. See
``doc/sram8t_cell.rst``.
