# ishlobe

ishlobe is a set of SRAM blocks for the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8) under ordinary logic rules, with a Tcl sizing tool that drives ngspice. The first block is the 6T bit cell `sram6t_cell`, drawn at the widths of Cell M of the sizing study (0.49/0.42/0.42 um, pull-down, pull-up, access). Its schematic is hand-written, its layout is drawn by hand in Magic, and it is signed off on the extracted netlist against the specification's table at seven corners. The second block is the 8x8 array `sram6t_array`, which `layout/array.tcl` tiles from the drawn leaf and which the write-and-read pattern test of `benches/pattern.sp` judges after extraction (`doc/sram6t_array.rst`). The third is the 8T bit cell `sram8t_cell`, the 6T core at 0.42 um with a read port of two 0.595 um nfets on a read bit line, the widths that the sizing study of the 8T names. Its schematic is hand-written, its leaf (`layout/sram8t_cell.mag`) is drawn by hand in Magic on the floorplan of the 6T leaf, and `signoff/sram8t.toml` signs it off on the extracted netlist at the same seven corners (`doc/sram8t_cell.rst`). Its 4x4 array is not built yet.

Hold and read static noise margins are measured by the project's own extractor, a Tcl implementation of the Static Noise Margin Parametric Test note, which `bin/ishlobe snm-post` runs on the butterfly curves of `benches/snm.sp` (and `benches/sram8t_snm.sp` for the 8T cell, which shares its recipe, `benches/butterfly.inc`). `tools/snm_rotated.py` computes the same margins by the rotated-axes method, as an independent check. The data retention voltage comes from `benches/drv.sp`, which runs the hold butterfly at supplies from 800 mV down, 50 mV steps to the first loss and then 5 mV steps, and `bin/ishlobe drv-post`, which judges every supply's curves with the same extractor and prints the DRV one step above the highest supply that lost the state (`doc/sram6t_cell.rst`, Data retention).

## Set-up on a fresh machine

You need the sky130A PDK in `$PDK_ROOT` and these tools on the path: `ngspice`, `magic`, `netgen`, `klayout`, `tclsh` (8.6, with tcllib), `python3` (3.11 or later, with numpy), `patch` and `signoff`, the sign-off command installed on the machine (read `signoff help`). `make` installs tcllib and patch from Debian and numpy from PyPI where they are missing, and stops with the name of any other missing tool.

```
make size       # runs the sizing studies of the 6T and 8T cells and writes build/sizing/report.md and build/sizing/sram8t/report.md
make check      # runs the sign-off of both cells, and every test of the project beside it
```

`make size` runs `bin/ishlobe size` for each cell, the project's main job (described below). `make check` builds the 8x8 array first (`make layout`), which `layout/array.tcl` writes to `build/layout/sram6t_array.mag` from the leaf. `make signoff` runs the sign-off alone, `signoff/sram6t.toml` and then `signoff/sram8t.toml`: DRC, LVS, extraction and the benches at every corner, for the 6T cell and the array, for the drawn 8T leaf after extraction, and the planted faults. `tools/check.sh` runs the 6T sign-off and starts the tests and the 8T sign-off once the 6T spec check has printed its verdict, so that they run beside its faults check, which leaves a core idle, and the checks of the pattern bench read its run at ss_hot. The 8T sign-off's output and then the tests' follow the 6T sign-off's, and their logs are in `build/check/`. The exit status is non-zero when either sign-off fails or a test fails. The pattern bench takes about 4 minutes of one core at each corner on the machine of the last CI run, and its planted fault runs it again at every corner one after another. That run stops after the first pattern that reads a bit wrong, which halves the chain. On 2 cores the CI run of commit 33da2dc, with both configurations and the drawn 8T leaf, took 37.4 minutes on a clean clone (74.1 CPU-minutes, see `doc/sram8t_cell.rst`, Run time).

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, part and fault that is not met or not built yet. CI runs `bash .ci/run`, which runs `make check` and prints that list.

## Sizing

`bin/ishlobe size` chooses the widths of a cell from the specification. It reads the corners and rows of the cell's limits file by name, and judges each row that a recipe gives on the schematic at every corner and the cell area by an area model of the leaf (`tcl/ishlobe/area.tcl`). The pattern test and the stretch rows are judged by `signoff` alone. A block description in `tcl/ishlobe/blocks/` gives the widths of each cell, their grid, the template netlist, the recipes with the devices that each one measures, the Cell M conditions and the planted faults: `sram6t.tcl` for the 6T cell (the default) and `sram8t.tcl` for the 8T cell (`--block sram8t`).

The study reports four cells. Each is the smallest candidate inside the area limit that meets every row at every corner, and each adds one condition.

| Cell | Condition |
|---|---|
| A | none |
| M | 6T: read SNM mean minus 3 sigma of at least 100 mV at every corner, over seeds 1 to 200 on the schematic. 8T: read current and hold SNM mean minus 3 sigma, each against its row's bound, at every corner over the same seeds |
| X | every row met, with three crossings, at the 12 corner crossings that `tools/crossings.tcl` lists |
| T | every planted fault, as `signoff` plants it, fails its row at one corner or more |

The cell to draw is the smallest candidate that meets the conditions of Cell M and Cell X. Where none does, Cell X's condition is dropped, and where no candidate meets Cell M's either, Cell A is drawn. Cell T is reported and never drawn for its own sake. A tie in area goes to the largest worst-case margin in mV.

The study runs in four stages, each in a file of its own under `tcl/ishlobe/`.

| Stage | File | What runs |
|---|---|---|
| table | `size.tcl` | The grid runs from 0.42 um to 1.26 um for the pull-down and access devices and to 0.84 um for the pull-up, in 0.035 um steps, and only candidates that the area model puts inside the area limit are simulated. The smallest candidate is simulated at every corner first. Every other candidate is screened at the worst corners of that one, with the write sweep in 5 mV steps, and those that pass are confirmed at every corner in 1 mV steps. |
| mismatch | `size_mismatch.tcl` | The candidates that meet the table are walked smallest first with 200 samples at their worst corner of each Cell M row, and the first that passes is sampled at every other corner. |
| crossings | `size_crossings.tcl` | The candidates that meet the table are simulated at the crossings, with the write sweep in 5 mV steps, and those within one step of every row, Cell A and Cell M again in 1 mV steps. |
| faults | `size_faults.tcl` | Every fault is planted at every corner on the candidates that meet the table, smallest first, until Cell T, and on Cell A and the cell to draw. |

The grid, the decks and batches, the choice of each cell, the report and its tables are in `size_grid.tcl`, `size_batch.tcl`, `size_choice.tcl`, `size_report.tcl` and `size_tables.tcl`. In the table and crossing stages each ngspice process loops over a batch of candidates with `alterparam` and `reset`, and each recipe (`benches/snm.sp`, `benches/write.sp`) has a deck of its own. A mismatch sample or a fault case is a deck of its own, with the widths written out. A deck with `.option seed=N` draws the same numbers again on every `reset`, and widths given as parameters draw another stream than the same widths written out, so a sample deck holds one candidate and takes the draw that `signoff sim --schematic` takes for that seed. A sample whose butterfly gives an error code, and a fault case whose run fails, count as misses.

| Option | Effect |
|---|---|
| `--quick` | the block's short grid (three widths each for the 6T), and Cell M sampled at its worst corners only |
| `-j N` | ngspice runs at once, one thread each (default: the cores) |
| `--limits FILE` | another limits file |
| `--block NAME` | another block description |
| `--out FOLDER` | where `report.md`, `candidates.csv` and the runs go (default `build/sizing` for the 6T cell, `build/sizing/sram8t` for the 8T) |

The command prints a progress line for each batch, sampled corner and fault case, the wall and CPU time of each stage, then each cell and the cell to draw. It exits non-zero when no candidate meets the table or a batch of the table stage fails. `report.md` gives each cell with its figures, the closest candidate and what it misses where a cell does not fit, the crossings that the cell to draw misses with the smallest candidate that mends each, both faults on Cell A and on the cell to draw at every corner, the drawn leaf's schematic figures beside the extracted ones of the last `make signoff`, and the time of each stage. `candidates.csv` holds every candidate's figures at every corner and crossing that it was simulated at.

### Groups of widths

Each recipe names the devices that it measures, and the tool simulates it only over the widths of those devices, with the other widths at their least value, so that one deck serves every candidate that shares them. A candidate takes the figures of its widths in each group. The 6T recipes measure all six devices, so the 6T study has one group and runs as before. In the 8T block the snm and write recipes measure the six core devices, whose gate load from the read driver draws no DC current, and the read recipe measures XRD and XRA, which see the core only through QB at the supply. The 8T grid of 210 candidates inside 10.5 um2 therefore needs 55 cores and 10 read widths.

A row over mismatch samples (read_current and read_leakage of the 8T) is taken as `signoff` takes it: seeds 1 to 40 at each corner, one deck a sample with the widths written out, read_current as mean minus 3 sigma and read_leakage as the worst sample. Its samples are run once for each group's widths and corner, and the Cell M walk adds seeds 41 to 200 to the same ones. A sample that fails or prints no figure stops the table and crossing stages, as a failed batch does. The 8T block asks the schematic for 5% more read current than the specification's 65 uA (68.25 uA). The drawn 8T leaf loses 3.77% of its read current to extraction at ss_hot, where the row binds, so the margin holds, and the report gives that loss as its reason. A planted fault is judged against the specification's bound, as `signoff` judges it.

The 8T area model adds to the 6T leaf a read strip at the read width, 0.27 um from the Q-side n strip (diff/tap.3), and a metal1 RWL track with its space, 0.28 um in height (m1.1, m1.2). The QB poly that gates XPD0 crosses the read strip and gates XRD. At the drawn widths the model gives 10.185 um2, which is the area that `signoff` measures on the drawn leaf.

`make size` on a clean clone of commit 7a795e6 with 8 jobs took 13 min 55 s of wall time for both studies. The 6T study took 423.5 s of wall time and 3201 s of CPU time: 138 s for the table, 181 s for the mismatch walk, 60 s for the crossings and 44 s for the faults. It ran the same 1670 candidate-corners, 3600 mismatch samples and 756 fault cases as at commit 456e050, where it took 5 min 45 s and 2403 s of CPU time, so this run was over the 6T study's goal of 5 minutes on 8 cores. It reports Cell A at 0.42/0.42/0.42 um (pull-down, pull-up, access), Cell M at 0.49/0.42/0.42 um, no Cell X inside 8 um2 and Cell T at 0.595/0.42/0.56 um, and names Cell M as the cell to draw. The drawn leaf is Cell M, and the report names it so.

The 8T study took 409.2 s of wall time and 3058 s of CPU time: 118 s for the table, 136 s for the mismatch walk, 141 s for the crossings and 9 s for the faults. It simulated 488 candidate-corners of the core and 7200 samples, most of them the read port's at the 7 corners and 12 crossings. It names the all-minimum core with a 0.595 um read port (10.185 um2 by the area model) as Cell A, Cell M, Cell X and Cell T, and so as the cell to draw, which is the cell of `cells/sram8t_cell.spice`. Its read current at ss_hot is 68.80 uA over seeds 1 to 40 and 70.35 uA over seeds 1 to 200, mean minus 3 sigma, against the 68.25 uA asked. The 0.56 um port gives 62.13 uA. Its figures are in `doc/sram8t_cell.rst` (Sizing).

## Path resistance of the extracted leaf

`bin/ishlobe resistance` reads the R/C mesh that `signoff extract signoff/sram6t.toml sram6t_cell` writes to `build/extracted/sram6t_cell.spice` and prints the two-point resistance from every port and labelled node (Q, QB) to each device terminal on its net, solved over the whole mesh of the net. Each extracted device is paired with its schematic device by model, width, length and nets, so the rows carry the schematic names (for example `VSS XPD0.source 234`). Each row also splits the resistance into the diffusion or poly contact that the kit's Magic extraction charges (read from `sky130A.tech` under `$PDK_ROOT`) and the remainder in diffusion, local interconnect and metal. The split counts one contact cut a terminal, as the drawn 6T leaf has. It overstates the contact part where a terminal has two cuts side by side, which is the case for the pull-down sources of the study leaf and for both ends of the 8T read strip (RBL at the XRA drain, VSS at the XRD source). The two read strip rows come out below one cut, with remainders of about -36 and -39 ohm, and the command names such rows in a note under the table. `--netlist`, `--schematic` and `--tech` name other files. A missing or garbled netlist, a resistor of zero or less, a device that the extraction lacks and a terminal with no resistor path to its port each stop the command with a `MESH_` error.

`tclsh tools/series_check.tcl` writes the schematic leaf with these resistances to `build/mesh/sram6t_cell_series.spice`, runs `benches/snm.sp` at ff_hot on it and on the extracted netlist, and fails when the two read SNMs differ by more than 1 mV. Each path of a port is placed as a resistor in series with its terminal. The storage nodes are not, because the mesh joins the access source and the pull-down drain directly (about 91 ohm) and not through the Q label, so a resistor from the label to each terminal puts the read SNM 7.4 mV above the extracted figure at ff_hot. Instead, the mesh of each labelled net is reduced to resistors between its label and its terminals, which keeps every two-point resistance among them. `--nets` and `--reduce` choose other nets (`none` for none), and `--corner` picks another corner.

`--bench` and `--figure` run another bench and compare another figure. An SNM (`read_snm`, `hold_snm`) is taken from the butterfly curves that the bench writes, as `snm-post` takes it, and any other figure from the `name = value` line that the bench prints. A run that fails, or that prints the figure without a finite number or not at all, fails the check before any figure is printed. `--tolerance` sets the limit in the figure's unit. It is 1 mV for an SNM and 0.02 uA for read_current by default, and any other figure needs it.

The drawn leaf and the all-minimum leaf drawn before it give these read SNMs at ff_hot.

| Netlist | Cell M leaf (mV) | All-minimum leaf (mV) |
|---|---|---|
| schematic | 234.90 | 221.19 |
| extracted | 218.78 | 201.33 |
| ports in series, Q and QB reduced (the default) | 218.79 | 201.53 |
| VDD and VSS in series only | | 200.74 |

On the all-minimum leaf the default stayed within 0.3 mV of the extracted figure at all seven corners, and the supply paths alone missed it by 1.6 mV at tt and 3.4 mV at ff_cold. The path resistances of both leaves are tabled in `doc/sram6t_cell.rst` (Extraction loss).

### Read path of the 8T leaf

The read current of the 8T leaf flows from RBL through XRA, RN and XRD to VSS. You check it with the read bench at ss_hot, the corner of least read current:

```
signoff extract signoff/sram8t.toml sram8t_cell
tclsh tools/series_check.tcl --netlist build/extracted/sram8t_cell.spice --schematic cells/sram8t_cell.spice \
    --corner ss_hot --bench benches/sram8t_read.sp --figure read_current
```

The ports are placed in series and Q, QB and RN are reduced, as on the 6T leaf. `--nets "RBL VSS" --reduce RN` models the read stack alone and gives the same figure, because the gates and bodies carry no DC current. For the same reason the bench cannot check the RWL and QB gate paths. The read stack of the leaf drawn now has these paths.

| Path | Resistance (ohm) |
|---|---|
| RBL to XRA drain | 149 |
| VSS to XRD source | 146 |
| RN, two-point between XRA source and XRD drain | 134 |
| RN reduced, XRA source to XRD drain | 153 |
| RN reduced, label to XRA source and to XRD drain | 283 and 824 |

| Netlist | read_current at ss_hot (uA) |
|---|---|
| schematic | 83.62 |
| extracted | 80.39 |
| ports in series, Q, QB and RN reduced (the default) | 80.38 |

The series leaf reads 0.009 uA below the extracted one. In the mesh the read current raises the body node of XRA and XRD by about 0.4 mV through the 5.2 ohm next to the VSS label that it shares with the XRD source path, while the series leaf ties each body to VSS through a resistor of its own that carries no current. With the bodies tied into that shared piece the two figures agree within 0.001 uA.

The default tolerance of 0.02 uA lies between this residue and the least change that a read stack path at half or twice its resistance makes, which is 0.031 uA for RBL at half. XRA is saturated, so its drain path matters little. VSS and RN at half or twice move the figure by 0.59 to 1.80 uA. The tolerance holds at ss_hot only. The residue is larger at the other corners, up to 0.040 uA at ff_cold, so you must give `--tolerance` there. The test of the read path halves and doubles each of the three paths in the series leaf and requires every change to exceed the tolerance.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bin/` | the `ishlobe` command |
| `cells/` | the hand-written schematics of the 6T leaf and the 8T cell, and `array_netlist.tcl` with the array netlist that it typed out (`array_netlist.tcl sram6t 8 8 cells/sram6t_array.spice`) |
| `layout/` | the hand-drawn Magic leaves, and `array.tcl`, which tiles the leaf of a block (`array.tcl sram6t ROWS COLUMNS`); `study/` holds a leaf with two contacts on each pull-down source, kept for its extraction loss and area |
| `benches/` | ngspice testbenches that `signoff` runs at each corner (`sram8t_*.sp` for the 8T cell), the recipes that the benches of both cells include (`butterfly.inc`, `write_trip.inc`), and `pattern_deck.tcl` with the pattern bench that it typed out |
| `signoff/` | the sign-off configurations of both cells, the copies of the locked limits, the pending list |
| `tcl/ishlobe/` | the project's Tcl package |
| `tools/` | set-up and study scripts (`batch_bench.tcl` times a batched sizing deck against one process a candidate, `mismatch_spread.tcl` splits the samples of a `signoff sim` run into seed sets), and the rotated-axes SNM check |
| `tests/` | the project's tests, with their inputs in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |
| `doc/` | datasheets of the 6T cell, the array and the 8T cell, planted faults and design review |

## Tests

`make test` runs `tclsh tests/run.tcl`, which prints one line per case and closes with `N passed, N failed`. You can run one suite by name, for example `tclsh tests/run.tcl snm`, or cases by `SUITE:CASE`, where CASE may hold `*`. The suites are `snm` (the extractor), `post` (`bin/ishlobe snm-post`), `crosscheck` (the rotated-axes method and static noise sources against the extractor), `write`, `layout`, `tile` (the tile script and the array netlist for both leaves, with DRC and LVS of a 2x2 tile of each through `signoff`), `pattern` (the pattern bench's sequence, its counting, and its figures against a hand calculation and a small-signal run), `size` (the sizing tool, its choice of each cell on made-up tables, the groups of widths and the sizing bar of the 8T, its mismatch samples against `signoff sim`, a short study of the 8T, and the area models), `spread` (the mismatch statistics of `tools/mismatch_spread.tcl`), `retention` (the DRV search on pass and fail lists, `bin/ishlobe drv-post`, a simulated low-supply pair and a transient retention check), `crossings`, `mesh` (the path resistances on hand-written networks, and the series check on the extracted leaf), `recipes` (included files in decks, and the recipes that both cells share) and `sram8t` (the 8T read bench's stored state, its read current against a transient and its leakage against a lone device, the bench on the extracted leaf, and the patches of both read-port faults). A case that fails and is listed in `signoff/pending` as `tests:SUITE:CASE` is reported as a listed miss and does not fail the run.

## Corner crossings

The specification's corners leave out some combinations of its process, supply and temperature ranges (ss at the high supply, ff at the low supply, and the skewed sf and fs processes). `make crossings` runs the write bench, the snm bench and the retention bench (with its 40 mismatch samples) at each of them on the extracted cell, and fails if any misses a row. Where the snm bench's post step fails, the tool reads the hold and read curves of the run folder one case at a time, so that you still get the hold SNM and the read SNM's error code apart. It is run outside CI, before the corners count as closed, and its results are recorded in the datasheet.

## Specification

The limits live in `signoff/sram6t.limits.toml` and `signoff/sram8t.limits.toml`, unchanged copies of the locked specification. Never edit them: `signoff` compares each with its locked file on every run.
