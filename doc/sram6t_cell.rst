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
     - Write margin (mV)
   * - tt
     - tt
     - 1.80
     - 27
     - 712.6
   * - tt_cold
     - tt
     - 1.80
     - -40
     - 718.6
   * - tt_hot
     - tt
     - 1.80
     - 125
     - 701.7
   * - ss_cold
     - ss
     - 1.62
     - -40
     - 548.6
   * - ss_hot
     - ss
     - 1.62
     - 125
     - 533.7
   * - ff_cold
     - ff
     - 1.98
     - -40
     - 890.6
   * - ff_hot
     - ff
     - 1.98
     - 125
     - 888.7

The specification asks for at least 250 mV, so the worst corner (ss_hot) has
283 mV in hand. The schematic gives 529.6 mV at ss_hot and 544.6 mV at ss_cold
(``signoff sim signoff/sram6t.toml write --schematic``). The plan's first sweep
put the worst write corner at ss_cold with 545 mV, and the schematic agrees with
that figure, but ss_hot is lower by 15 mV on both netlists.

The write margin is the bit-line voltage at which the cell flips while the
other bit line and the word line stay at VDD, taken as the smaller of the two
sides (``benches/write.sp``). The project's ``write`` tests compare it with a
slow transient ramp of the bit line.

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

Hold and read SNM, the pattern test, the mismatch rows and the data retention
voltage have no bench yet. Each is a row of ``signoff/pending``.
