Planted faults
==============

Two faults are planted in the 6T leaf to show that the read SNM row catches a
cell whose access devices overpower its pull-downs. Each is a patch under
``tests/faults/`` that changes the drawn layout and the schematic together, so
the fault reaches the extracted netlist and LVS of the faulted copy still
matches. Each patch begins with a paragraph saying that it is a deliberate test
bug. ``signoff/sram6t.toml`` lists both as ``[[fault]]`` entries with
``fails = "spec:read_snm"``, and the ``faults`` check of ``signoff`` plants
each in a copy of the project and simulates the read_snm row at every corner.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Verdict of ``signoff``
     - Pending row
   * - access_widened
     - XAX0 and XAX1 at 0.84 um, twice the drawn pull-down width
     - not caught: read_snm ends in an error, not a fail
     - ``sram6t:faults:access_widened`` (tool)
   * - pulldown_narrowed
     - XPD0 and XPD1 at 0.36 um, under the drawn 0.42 um
     - not caught: ngspice finds no model at every corner
     - ``sram6t:faults:pulldown_narrowed``

Neither fault makes the design weaker: both live only in the patches, and the
drawn leaf stays at 0.42 um for every device.

The patches were made on the tileable leaf. Each faulted layout extracts to
six devices at the patched widths, with their bulks on VSS and VDD, and
matches its patched schematic. None of them is clean in Magic's DRC, and the
header of each patch names the rules that it breaks: poly.7 for
access_widened, whose channels are widened outward and whose word-line poly
contacts move out with them past the pitch, and diff/tap.2 and poly.7 for the
narrowed pull-downs.

Access device widened
---------------------

With the access devices at 0.84 um the cell ratio is 0.5. After the pull-down
turns on, the read curve falls only slowly (a gain of about -0.5 from 0.9 V
up), so the two read curves cross three times near the middle of the
butterfly. The middle point is then a third stable state in read, and the
extractor rejects the butterfly with ``SNM_CROSSINGS 5``, as the parametric
test note asks for any pair that does not cross exactly three times. The
rotated-axes method counts five crossings on the same curves, and the patched
schematic gives five crossings at the same corners, so this comes from the
devices and not from extraction.

The figures below are the read SNM of the faulted leaf after extraction, from
``signoff sim signoff/sram6t.toml snm --samples 0`` in a patched copy. The
drawn leaf is given beside it from the signoff run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn leaf (mV)
     - access_widened
   * - tt
     - 291.4
     - SNM_CROSSINGS 5
   * - tt_cold
     - 308.5
     - SNM_CROSSINGS 5
   * - tt_hot
     - 269.3
     - 135.35 mV
   * - ss_cold
     - 329.0
     - SNM_CROSSINGS 5
   * - ss_hot
     - 312.5
     - 196.29 mV
   * - ff_cold
     - 249.0
     - SNM_CROSSINGS 5
   * - ff_hot
     - 201.3
     - SNM_CROSSINGS 5

The fault fails the specification's 150 mV at tt_hot, and at five corners the
cell no longer has a read butterfly at all. ``signoff`` takes a run whose post
step exits non-zero as giving no value, so the read_snm row of the faulted copy
ends as an error, which its ``faults`` check does not count as a catch. The
project's test ``faults:access_widened_fails_read`` stands in for it. The test
plants the patch in a scratch copy of the leaf, extracts it with
``signoff extract``, runs the snm bench at every corner and the extractor on the
curves. It counts a catch when no corner crashes and one corner or more is under
150 mV or is rejected by a crossing, side or range code. The same test requires
the drawn leaf to give a figure of at least 150 mV at every corner.

ishlobe architecture (section Sign-off) expected about 100 mV at ff_hot for
this fault. That figure cannot be reproduced with the crossing rule of the
note, because at ff_hot the faulted butterfly has five crossings.

Pull-down narrowed
------------------

The drawn pull-downs are at 0.42 um, the logic-rule minimum (diff/tap.2) and
the narrowest width of ``sky130_fd_pr__nfet_01v8`` in the kit's continuous
models, which ``signoff`` simulates. The kit's binned models reach down to
0.36 um, but they are not the ones that sign-off uses. A narrower pull-down
therefore either has no model or is a different device, so the fault cannot
fail read SNM on this cell. Three attempts were made to plant it within
the kit's models.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1: both at 0.36 um
     - 2: XPD0 at 0.36 um
     - 3: both special_nfet_01v8 at 0.36 um (schematic)
   * - tt
     - no model
     - no model
     - 299.0 mV
   * - tt_cold
     - no model
     - no model
     - 316.5 mV
   * - tt_hot
     - no model
     - no model
     - 276.7 mV
   * - ss_cold
     - no model
     - no model
     - 323.1 mV
   * - ss_hot
     - no model
     - no model
     - 318.9 mV
   * - ff_cold
     - no model
     - no model
     - SNM_CROSSINGS 5
   * - ff_hot
     - no model
     - no model
     - 191.0 mV

Attempts 1 and 2 are the patches ``pulldown_narrowed.patch`` and
``pulldown_narrowed_one.patch``, run on the extracted leaf with
``signoff sim signoff/sram6t.toml snm --samples 0`` in a patched copy. ngspice
stops at every corner with "could not find a valid modelname", because the
continuous nfet_01v8 model has no bin under 0.42 um. A crash is no catch. Both layouts
also break diff/tap.2 and poly.7 in Magic's DRC.

Attempt 3 replaces both pull-downs in the schematic by the kit's
``sky130_fd_pr__special_nfet_01v8`` at 0.36 um, the only nfet that the kit
models at that width, and was run with ``--schematic``. That device belongs to
the SRAM core rules, which the cell does not use, so it cannot be drawn here.
Its lowest read SNM is 191.0 mV at ff_hot, above the specification's 150 mV,
and at ff_cold its read butterfly has five crossings.

The narrowest pull-down that the continuous models hold as nfet_01v8 is the
drawn 0.42 um, so no fourth attempt is left that changes the cell. The fault stays a
``[[fault]]`` entry and a listed miss. In this kit under logic rules you cannot
have both the smallest cell that meets the table and a narrowed pull-down that
fails read SNM. The sizing study, when it is built, reports the smallest cell in
which both faults would fail (Cell T) and its price in area and hold SNM.
