Planted faults
==============

Two faults are planted in the 6T leaf to show that the read SNM row catches a
cell whose access device overpowers its pull-down, and one in the 8x8 array
to show that the pattern test catches a broken cell. The leaf faults each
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
     - XAX0 at 0.84 um, twice the drawn pull-down width
     - read_snm
     - caught: 51.4 mV at ff_hot, under 150 mV at three corners
     - none
   * - pulldown_narrowed
     - XPD0 at 0.36 um, under the drawn 0.42 um
     - read_snm
     - not caught: ngspice finds no model at every corner
     - ``sram6t:faults:pulldown_narrowed``
   * - broken_cell
     - Q of the array's cell in row 5, column 2 tied to VSS
     - pattern_errors
     - caught: 4 errors at every corner
     - none

No fault makes the design weaker. They live only in the patches, the drawn
leaf stays at 0.42 um for every device, and the array is built from the
unchanged leaf.

Access device widened
---------------------

``tests/faults/access_widened.patch`` widens the Q-side access channel by
0.42 um on its outer side, away from the n-well, together with the bit-line
diffusion beyond it, and moves the word-line poly contact out with it. Only
the widened part of the storage node breaks a rule in Magic's DRC (poly.7),
because it ends 0.19 um from the access gate to keep 0.27 um from the
substrate tap.

With XAX0 at twice the width of XPD0, the cell ratio of the Q side is 0.5. In
a read, the wide access device holds a stored 0 on Q at a higher level, so the
lobe of that state shrinks while the QB side keeps its own. The butterfly is
no longer symmetric and keeps exactly three crossings at every corner, so the
extractor gives a figure everywhere.

The figures below are the read SNM after extraction, from
``signoff sim signoff/sram6t.toml snm --samples 0`` in a patched copy, and on
the patched schematic with ``--schematic``. The drawn leaf is given beside them
from the signoff run. The ``faults`` check of the signoff run gave the same
51.401 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn leaf (mV)
     - access_widened, extracted (mV)
     - access_widened, schematic (mV)
   * - tt
     - 291.4
     - 159.4
     - 162.0
   * - tt_cold
     - 308.5
     - 176.2
     - 178.1
   * - tt_hot
     - 269.3
     - 139.7
     - 143.1
   * - ss_cold
     - 329.0
     - 223.9
     - 224.9
   * - ss_hot
     - 312.5
     - 198.5
     - 200.2
   * - ff_cold
     - 249.0
     - 89.3
     - 92.6
   * - ff_hot
     - 201.3
     - 51.4
     - 56.5

The fault fails the specification's 150 mV at tt_hot, ff_cold and ff_hot.
Hold SNM is unchanged within 0.1 mV, because the access device is off in hold.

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

``tests/faults/pulldown_narrowed.patch`` draws XPD0 at 0.36 um. The channel
loses 0.06 um on its outer side, and the source diffusion is narrowed over its
whole length. Magic's DRC reports diff/tap.2 for the narrow channel and poly.7
at the storage-node step.

The drawn pull-downs are at 0.42 um, the logic-rule minimum (diff/tap.2) and
the narrowest width of ``sky130_fd_pr__nfet_01v8`` in the kit's continuous
models, which ``signoff`` simulates. The kit's binned models reach down to
0.36 um, but they are not the ones that sign-off uses. A narrower pull-down
therefore either has no model or is a different device. The all-minimum cell
cannot take this fault, so it stays a ``[[fault]]`` entry and a listed miss.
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

Attempts 1 and 2 are the patches ``pulldown_narrowed_both.patch`` and
``pulldown_narrowed.patch``, run on the extracted leaf with
``signoff sim signoff/sram6t.toml snm --samples 0`` in a patched copy. ngspice
stops at every corner with "could not find a valid modelname", because the
continuous nfet_01v8 model has no bin under 0.42 um. A crash is no catch.
Attempt 2 is the planted fault, and the ``faults`` check of the signoff run
gives the same error.

Attempts 3 and 4 replace the pull-downs in the schematic by the kit's
``sky130_fd_pr__special_nfet_01v8`` at 0.36 um, the only nfet that the kit
models at that width, and were run with ``--schematic``. That device belongs to
the SRAM core rules, which the cell does not use, so it cannot be drawn here.
With both pull-downs narrowed the lowest read SNM is 191.0 mV at ff_hot, and at
ff_cold the read butterfly has five crossings. With XPD0 alone narrowed the cell
is no longer symmetric, the butterfly crosses three times at every corner, and
the lowest read SNM is 164.6 mV at ff_hot. Both stay above the specification's
150 mV.

The narrowest pull-down that the continuous models hold as nfet_01v8 is the
drawn 0.42 um, so no further attempt is left that changes the cell. In this
kit under logic rules you cannot have both the smallest cell that meets the
table and a narrowed pull-down that fails read SNM. The sizing study
(``make size``) reports the smallest cell in which both faults fail, Cell T,
at 0.595/0.42/0.56 um (pull-down, pull-up, access) and 7.8838 um2. On its
schematic the pull-down fault, XPD0 narrowed to 0.42 um, reads 142.7 mV at
ff_hot, and its worst hold SNM is 651.5 mV at ss_hot against 660.6 mV for
the all-minimum cell. On the cell to draw, 0.49/0.42/0.42 um, the same fault
reads 213.7 mV at ff_hot and is no catch.

Broken cell in the array
------------------------

``tests/faults/broken_cell.patch`` changes ``layout/array.tcl`` and nothing
else. After the leaves are placed, the patched script paints a 0.17 um wide
strap of local interconnect over the leaf of row 5, column 2, from the VSS pad
of the pull-down's source contact up to the Q pad, across the pull-down gate.
That cell's Q node is then tied to VSS, and the other 63 cells are as drawn.
The fault's ``build = "make layout"`` rebuilds the array from the patched
script in the copy. In a patched scratch copy, ``signoff run ... --only
drc,lvs`` passed DRC on the faulted array and failed LVS, with that cell's Q
merged into VSS, because the schematic is not changed. The fault names only
the pattern row.

The cell can still be read as a 0, so the zeros and inverse-checkerboard
patterns pass over it. Writing a 1 fails, and in the all-ones and
checkerboard patterns (bit (5 + 2) mod 2 = 1) both reads of that bit come back
wrong. The ``faults`` check of the signoff run gave 4 errors at each of the
seven corners, and the least difference of each run was at row 5, column 2
(-510.8 mV at tt, -330.3 mV at ss_cold).
