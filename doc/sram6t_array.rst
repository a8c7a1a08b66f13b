8x8 array (sram6t_array)
========================

``sram6t_array`` is 64 copies of the 6T leaf (``sram6t_cell``) in 8 rows and
8 columns, tiled from the drawn leaf by ``layout/array.tcl``. Columns
alternate between the leaf and its mirror image in x, and rows between the
leaf and its mirror image in y, so that neighbours share the bit-line and
supply contacts, the taps and the word-line poly contacts. A row shares one
word line, and a column shares one pair of bit lines. The array is the second
block of the specification, and it is judged by the pattern test.

Ports
-----

Each port is labelled over the leaf's own port label in one leaf at the edge
of the array: the bit lines in row 0, the word lines in column 0, and the
supplies in the leaf of row 0 and column 0.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - BL0 to BL7
     - inout
     - metal2
     - bit line of a column, on the side of the Q node
   * - BLB0 to BLB7
     - inout
     - metal2
     - complementary bit line of a column, on the side of the QB node
   * - WL0 to WL7
     - input
     - metal1
     - word line of a row, high to access
   * - VDD
     - power
     - metal2
     - supply, joined over the whole array by the metal3 straps
   * - VSS
     - ground
     - metal2
     - ground and substrate taps, joined the same way

The netlist ``cells/sram6t_array.spice`` has the ports in this order, by
column (BL0, BLB0, BL1, BLB1, and so on), then the word lines and the
supplies. A stored 1 is Q high, so a read of a 1 leaves BL high and
discharges BLB.

Building
--------

``make layout`` writes ``build/layout/sram6t_array.mag``:

.. code-block:: console

   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
       layout/array.tcl sram6t 8 8 sram6t_array

The first argument names a block of the sizing tool, and the script reads the
leaf's cell, its layout file and the tile's ports from that block's
description in ``tcl/ishlobe/blocks/``. The ``tile`` key names the ports that
run along a column and those that run along a row:

.. list-table::
   :header-rows: 1

   * - Block
     - Leaf
     - Column ports
     - Row ports
   * - sram6t
     - ``layout/sram6t_cell.mag``
     - BL, BLB
     - WL
   * - sram8t
     - ``layout/sram8t_cell.mag``
     - BL, BLB, RBL
     - WWL, RWL

VDD and VSS are shared by every leaf. The script finds the description next
to itself (``tcl/`` beside ``layout/``) and the leaf from the working
directory, which must be the project root. An unknown block stops it with
exit status 2, and a block with no drawn leaf with exit status 1. The name of
the tile defaults to ``BLOCK_array_ROWSxCOLUMNS``.

The script reads the pitch from the leaf's abutment box (the FIXED_BBOX
property of ``layout/sram6t_cell.mag``, 4.13 um by 1.025 um) and the layer and
rectangle of each port label from the leaf, so a redrawn leaf tiles without a
change to the script. It stops with an error where the leaf has no FIXED_BBOX
or lacks one of the ports that the block names. The array's own abutment box
is 33.04 um by 8.2 um (270.928 um2, 4.2333 um2 a bit).

``cells/array_netlist.tcl`` types out the matching netlist, one
``sram6t_cell`` instance a bit and no ``m=``:

.. code-block:: console

   tclsh cells/array_netlist.tcl sram6t 8 8 cells/sram6t_array.spice

It takes the same block name. The tile's ports come column by column, each
column's ports in the block's order, then row by row, then VDD and VSS, as
the labels of the layout do. Each instance lists its nets in the order of the
leaf's own ``.subckt`` line in the block's schematic, so the 8T tile reads
``Xbit_r0_c0 BL0 BLB0 WWL0 RBL0 RWL0 VDD VSS sram8t_cell``.

The output is committed, and the ``tile`` suite of ``make test`` fails when it
differs from a fresh run. The same suite tiles a stretched leaf
(``tests/cases/sram6t_cell_stretched.mag``, both n strips 0.07 um wider and
the leaf 0.05 um taller, 4.13 um by 1.07 um) in a scratch folder and checks
that every leaf fills its slot of that pitch and that every port lies on the
stretched leaf's own label. ``tests/cases/stretch_leaf.tcl`` made that leaf
with Magic's ``stretch`` from the all-minimum leaf that was drawn before
Cell M, whose pitch was 3.99 um by 1.02 um.

Sign-off
--------

``sram6t_array`` is a cell of ``signoff/sram6t.toml`` beside the leaf. It
passes the kit's KLayout DRC deck and Magic's full rules, and LVS against
``cells/sram6t_array.spice`` with device sizes, with the leaf flattened and
not black-boxed (384 devices and 26 ports). Density and fill rules are off,
because they apply to a finished tile, and antenna rules are not run.
Resistance and capacitance are extracted (``parasitics = "rc"``), which gives
3,251 resistors and 218.67 fF of wiring capacitance
(``sram6t_array.wiring_fF``), and the pattern test simulates that netlist. The
array's bounding box over every layer (``sram6t_array.area_um2``) is
296.79 um2. These figures are from ``signoff run signoff/sram6t.toml --only
drc,lvs,pex`` at commit 186bcc5 on the Cell M leaf.

A 2x2 tile of the stretched leaf, built by the same script with the
stretched leaf's schematic (``tests/cases/sram6t_cell_stretched.spice``), passed
``signoff``'s DRC and LVS in a scratch configuration (run once, not part of
CI). The script as it was before it read the leaf's box failed both on that
leaf, with the leaves overlapping by 0.14 um in x and 0.05 um in y.

The ``tile`` suite builds a 2x2 tile of each drawn leaf and runs DRC and LVS
on it with ``tests/cases/sram8t_tile.toml``, which names the tile
``BLOCK_array_2x2`` and reads the tile's netlist together with the leaf's
schematic. It holds the 8T leaf by default, and ``-D block=sram6t`` selects
the 6T leaf:

.. code-block:: console

   signoff run tests/cases/sram8t_tile.toml --only drc,lvs

The configuration has no limits include, which ``--only drc,lvs`` does not
need.

Pattern test
------------

``benches/pattern.sp`` writes and reads the extracted array at every corner.
It is typed out by ``benches/pattern_deck.tcl`` from the sequence and timing
in ``tcl/ishlobe/pattern.tcl``, and the ``pattern`` suite fails when the
committed deck differs from a fresh run.

Each bit line has its own periphery in the bench, built from the kit's
devices:

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Connection
   * - precharge
     - sky130_fd_pr__pfet_01v8, w=8, l=0.15
     - from VDD to the bit line, gate on the precharge clock (low active)
   * - write driver
     - sky130_fd_pr__nfet_01v8, w=2, l=0.15
     - from the bit line to VSS, gate from a source that encodes the data

Word lines, the precharge clock and the write-driver gates have 50 ps edges.
The precharge clock is a pulse source. The word lines and the write-driver
gates are behavioural sources, ``V=pwl(time, ...)``, because ngspice sets a
breakpoint at every corner of a pulse or PWL source and restarts the step at
each one, small and at first order. A PWL source on a node of its own
(``VRISE``) puts back a breakpoint at the start and the end of every word
line's rise, which the read depends on. ``signoff`` notes the 34 bench devices
as kit devices in no layout.

**Column load.** A column of 128 cells is modelled by the 8 cells of the
array and a capacitor on each bit line for the other 120. Before the pattern
run, the bench measures every bit line's whole capacitance on the extracted
array, devices included, by a known-current ramp: with every word line low
and the bit lines starting at VDD, a 20 uA sink discharges the line, and the
time from 50 mV to 250 mV under VDD gives the capacitance. The lines of the
even columns are ramped in one run and those of the odd columns in a second,
so that the neighbouring line of a ramped line stands still, as it does in a
read. A copy of one bit line's periphery is ramped alone, its figure is taken
off each line, and the remainder (the 8-cell bit line) is scaled by 15 for the
load capacitor. The bench writes all of these to ``column.txt`` in its run
folder. Each ramp runs for 0.14 ns in 1 ps steps; the slowest line leaves the
window by 0.103 ns (8.17 fF at ss_hot). Between the runs the sinks and the load
capacitors are set by ngspice's ``alter``, on the circuit as it stands.

**Sequence.** Each of four patterns is written and then read back twice, in
this order: all zeros, all ones, checkerboard (bit = (row + column) mod 2),
inverse checkerboard. A pattern is written row by row (rows 0 to 7), and then
rows 0 to 7 are read, and read again, so that a read that upsets a cell after
its strobe, or a write that disturbs a row written before, is seen on a later
read. That is 96 slots: 32 writes and 64 reads. As a memory tester does, the
run stops after the first pattern that reads a bit wrong, so the error count
of a failing array covers the reads up to the end of that pattern. A correct
array runs all four patterns.

**Timing.** The first slot starts after 1 ns in which the bit lines are
measured. Every slot is 1.5 ns long and starts with a 0.5 ns precharge of both
bit lines of every column, which ends 50 ps before the word line of the
slot's row rises at 0.6 ns. The word line stays high for 0.7 ns. In a write
slot, the driver of BL (for a 0) or BLB (for a 1) in every column is on from
0.55 ns to 1.45 ns. In a read slot, the bench samples BL - BLB of every
column 0.25 ns after the word line's midpoint, and writes the samples to
``strobes.txt``. The whole run is 145 ns.

**Figures.** ``bin/ishlobe pattern-post`` reads both files. A bit reads 1
where BL is above BLB at the strobe. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``errors``
     - bits read back wrong over all 512 bit reads, or up to the stop (a difference of exactly 0 counts as wrong)
   * - ``read_dv``
     - least bit-line difference at any strobe, in the direction of the stored bit, in mV (negative where a bit reads wrong)
   * - ``column_ff``
     - mean capacitance of the 128-cell column over the 16 bit lines, in fF, without the periphery

Results
-------

The figures come from ``signoff run signoff/sram6t.toml`` (the signoff run of
this commit), as its post step printed them in
``build/signoff/sram6t/spec/pattern/CORNER/post.log``. pattern_errors is met
at every corner. The last column is read_dv from the deck as it was before
the run-time change below (pulse and PWL sources, ramps to 0.6 ns, no step
limit), run with ``signoff sim signoff/sram6t.toml pattern`` on the same
leaf.

.. list-table::
   :header-rows: 1

   * - Corner
     - errors
     - read_dv (mV)
     - Column of 128 cells (fF), mean and range
     - Periphery (fF)
     - read_dv, earlier deck (mV)
   * - tt
     - 0
     - 331.2
     - 75.90 (74.29 to 77.34)
     - 3.03
     - 331.2
   * - tt_cold
     - 0
     - 369.4
     - 75.70 (74.10 to 77.14)
     - 3.03
     - 369.2
   * - tt_hot
     - 0
     - 291.0
     - 76.07 (74.47 to 77.51)
     - 3.03
     - 290.4
   * - ss_cold
     - 0
     - 213.3
     - 78.34 (76.72 to 79.80)
     - 3.16
     - 213.3
   * - ss_hot
     - 0
     - 167.7
     - 78.80 (77.19 to 80.25)
     - 3.16
     - 167.7
   * - ff_cold
     - 0
     - 572.7
     - 73.08 (71.51 to 74.48)
     - 2.90
     - 572.7
   * - ff_hot
     - 0
     - 448.0
     - 73.43 (71.86 to 74.82)
     - 2.88
     - 447.7

The least read_dv is 167.7 mV at ss_hot, in the second read of the
checkerboard at row 7, column 6. The two decks' read_dv differ by 0.52 mV at
most (tt_hot), and their 512 strobes by 1.44 mV at most (tt_cold, one
strobe). BLB lines carry about 3.8% more than BL lines (77.3 against 74.5 fF
at tt), and the BL lines of columns 0 and 7 at the edge of the array carry
0.3% less than the inner ones. The 8-cell bit line is 4.66 fF for BL and
4.83 fF for BLB at tt, 0.58 to 0.60 fF a cell.

Checks of the bench
-------------------

Two cases of the ``pattern`` suite check the bench's own figures at ss_hot,
the corner of the least read_dv, against a second calculation. Both run the
bench with ``signoff sim signoff/sram6t.toml pattern --corner ss_hot``.

``pattern:read_dv_against_read_current`` takes the read current of the
extracted leaf with Q low and WL, BL and BLB at VDD from a DC run
(``tests/cases/read_current.sp``, 56.78 uA), and divides the charge that it
removes in the 0.25 ns strobe delay by the column's whole capacitance (the
128-cell column and the periphery, 81.96 fF). That gives 173.2 mV against the
bench's 167.7 mV, and the case requires 20%.

``pattern:column_against_small_signal`` drives BL0 and BLB3 of the extracted
array alone with a 100 MHz small-signal source at 150 mV under VDD, with every
other line and word line held (``tests/cases/column_ac.sp``). Sixteen times
that capacitance is 77.20 fF for BL0 and 81.29 fF for BLB3, against 77.19 fF
and 80.25 fF from the ramp, and the case requires 20%. Ramping every line at
once instead had read BLB3 4.8% low at tt on the all-minimum leaf, because the
neighbouring BLB line of the next column moved with it.

The figures of both cases are those that ``make test`` printed in the CI run
on a clean clone of this deck.

The counting of the post step is tested on a copy of the bench's output at tt
(``tests/cases/pattern_strobes.txt``). The copy reads clean, and one bit of
the checkerboard inverted in the copy gives exactly one error, for a stored 0
(row 2, column 4) and for a stored 1 (row 3, column 4). A strobe file that is
missing, short, long, out of order or not numeric, and a column file that
lacks a line or holds a non-positive or garbled figure, each end the post step
with an error and no figure.

A run that stopped after a pattern is accepted only with the stop line at the
end of ``strobes.txt``, exactly the reads up to the end of the named pattern,
and at least one bit read wrong among them
(``pattern:stopped_run_counts_to_its_stop``). A short file without the line, a
stop line with no wrong bit, one read too many or too few, a stop after the
last pattern and a garbled or misplaced stop line each end the post step with
an error (``pattern:stopped_files_fail``). ``pattern:stops_fall_between_patterns``
checks that every stop of the committed deck falls after its pattern's last
strobe, before the next word line rises, on a corner of the precharge clock.

Planted fault
-------------

``tests/faults/broken_cell.patch`` makes the array script paint a strap of
local interconnect from the VSS pad of the pull-down to the Q pad in the leaf
of row 5, column 2, so that this one cell holds a 0 for good. The ``faults``
check of ``signoff`` plants it in a copy of the project, rebuilds the array
with ``make layout`` and simulates the pattern row. See ``doc/faults.rst``
for its verdict.

Run time
--------

The bench sets ngspice's KLU solver. On a 0.5 ns transient of the extracted
array of the all-minimum leaf, the whole ngspice process took 2.58 s with KLU against 14.71 s with the
default Sparse 1.3 solver (median of three runs each with ``farm-bench``, a
ratio of 0.18).

The planted broken-cell fault runs the pattern bench at the seven corners one
after another, so one pattern run sets the longest chain of CI (review R25).
Where its time went was read from ngspice's ``rusage all`` after each
transient, in a copy of the tt run folder, on one core (the two decks ran at
once, on cores 0 and 1):

.. list-table::
   :header-rows: 1

   * - Part of the run
     - Earlier deck
     - This deck
   * - netlist read and expanded
     - 8.4 s, and 2.9 s again at each of two ``reset``
     - 8.1 s, once
   * - column ramps (two runs)
     - 0.6 ns each: 608 time points and 1,818 and 1,238 Newton iterations, 44.8 s
     - 0.14 ns each: 148 time points and 439 and 318 iterations, 12.4 s
   * - pattern run, time points (rejected)
     - 4,891 (261)
     - 3,890 (228)
   * - pattern run, Newton iterations
     - 16,146
     - 13,156
   * - pattern run, analysis
     - 252.7 s: factor 195.1, device load 38.2, solve 7.3, truncation 4.7
     - 188.6 s: factor 145.6, device load 29.9, solve 5.6, truncation 3.4
   * - whole process
     - 309.6 s
     - 208.4 s

The matrix has 3,927 equations (3,929 in this deck) and 33,529 entries,
which LU factoring fills to 150,414, so each Newton iteration costs about
14 ms, three quarters of it in the factoring. The time is therefore the count of iterations, about 3.4 a
time point. Most time points follow breakpoints: ngspice sets one at every
corner of a pulse or PWL source and restarts the step there at a tenth of the
last one and at first order. The earlier deck's word lines, precharge clock
and write-driver gates gave 8 breakpoints a read slot and 12 a write slot,
and 48 time points a slot. The word lines and write drivers are now behavioural sources, which set
none, and the deck keeps breakpoints only at the precharge clock's four corners and
the start and end of each word line's rise, five a slot: 36 time points a read slot
and 41 a write slot at tt. Each ramp stops soon after its slowest line has
left the window, and ``alter`` switches the sinks and loads without
expanding the netlist again.

Other settings were run at ss_cold and tt_cold, the two corners where the
decks' strobes differ most, and put back. Without a step limit, or with
0.15 ns or more, steps of up to 0.4 ns in the precharge that follows a write
left the first read after a write up to 6 mV off at ss_cold (a run in 10 ps
steps at reltol 1e-5 gave -217.22 mV for that strobe, the earlier deck
-217.88 mV and this deck without the limit -222.97 mV), so the step is held
to 0.1 ns, the earlier deck's own limit; 0.12 ns saved 3% of the time points
and moved read_dv by 0.68 mV at tt_cold. A behavioural precharge clock, with
breakpoints kept at some of its corners or none, gave 6 to 54% fewer time
points and moved single strobes by 0.4 to 32 mV, and dropping the breakpoints
of the word line's rise moved them by 7 mV. Gear integration gave more time
points. trtol 14 moved read_dv by 1.3 mV at ss_cold. chgtol 1e-13, abstol
1e-10, vntol 1e-5 and device bypass each changed the Newton iterations by
under 10%, in both directions, and chgtol 1e-15 gave more time points.

Side by side with ``farm-bench`` on one core, in turn, three runs each of the
tt run folder (whole ngspice process, median and spread):

.. list-table::
   :header-rows: 1

   * - Deck
     - Wall time (s)
     - CPU time (s)
   * - earlier deck
     - 317.5 (302.0 to 381.6)
     - 317.4 (301.9 to 381.0)
   * - this deck
     - 225.6 (198.0 to 234.1)
     - 225.5 (198.0 to 233.9)
   * - ratio, pair by pair
     - 0.624 (0.614 to 0.747)
     - 0.624 (0.614 to 0.747)

The read_dv of the two decks at each corner is in the table under Results.

On 2 cores, the CI run of this deck on a clean clone took 66.1 minutes
(92.3 CPU-minutes) against the plan's 57-minute budget and 60-minute limit.
The set-up, array build and tests took 14.2 minutes (budget 6), DRC, LVS and
extraction 0.3 (budget 1), the spec stage 17.8 (budget 22) and the faults
34.1 (budget 18). A pattern run took about 4 minutes in the spec stage, two at
once, and 4.6 to 5.2 minutes in the broken-cell chain, one after another, so
the chain alone is over the faults budget on that machine. The tests were then
cut by the two runs that repeated other work: the quick sizing study is run
once and compared with a committed copy of its table
(``tests/cases/quick_candidates.csv``) instead of twice, and ``make check``
runs the sign-off first, so that the two checks of the pattern bench read its
run at ss_hot instead of running the bench again. Those two runs took about
4.6 minutes each in that CI run.

The pattern run now stops after the first pattern that reads a bit wrong.
ngspice sets a breakpoint at a stop given before the run, so each stop lies
on the first corner of the precharge clock in the next pattern, where the run
has a time point already. On the correct array at tt and ss_hot the errors,
read_dv and column figures are the same as before to the printed digit, with
the same number of time points, and no strobe moved by more than 1e-8 mV. On
the broken-cell array at tt the run stops after the all-ones pattern with 2
errors (4 over the whole run), and its ngspice process took 127.8 s against
253.4 s, a pair-by-pair ratio of 0.511 (``farm-bench``, three runs each on one
core, median). The faults chain therefore takes about half its time.

With the retention row added to the spec check, and the tests started beside
the faults check (``tools/check.sh``), the CI run of commit 6a2611d, before
the early stop, took 53.3 minutes on a clean clone on 2 cores (86.1
CPU-minutes). The spec check took 22.6 minutes (budget 22), of which the
retention row's 287 runs took about 5.5, and the faults check 30.7 minutes
(budget 18). The tests ended inside the faults check.

``make check`` now runs both configurations. The 8T sign-off starts with the
tests once the 6T spec check has printed its verdict, niced, beside the 6T
faults check. In the CI run of commit c245e9e on a clean clone on 2 cores the
whole run took 42.9 minutes (2,576.8 s) and 85.0 CPU-minutes. The 6T spec
check took 24.6 minutes (1,474 s, budget 22) and its faults check 18.3 minutes
(1,100 s, budget 18). Inside that faults check the 8T spec check took 14.1
minutes (845 s) and its faults check 3.2 (193 s), one after the other, and
the tests (188 cases) ran beside them. The whole run was no longer than the
last two CI runs without the 8T cell (42.6 minutes at b0b72a3 and 44.6 at
00e3abf).
