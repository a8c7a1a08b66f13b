# ishlobe

ishlobe is a set of SRAM blocks for the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8) under ordinary logic rules, with a Tcl sizing tool that drives ngspice. The first block is the 6T bit cell `sram6t_cell`, drawn at the widths of Cell M of the sizing study (0.49/0.42/0.42 um, pull-down, pull-up, access). Its schematic is hand-written, its layout is drawn by hand in Magic, and it is signed off on the extracted netlist against the specification's table at seven corners. The second block is the 8x8 array `sram6t_array`, which `layout/array.tcl` tiles from the drawn leaf and which the write-and-read pattern test of `benches/pattern.sp` judges after extraction (`doc/sram6t_array.rst`). The third is the 8T bit cell `sram8t_cell`, the 6T core at 0.42 um with a read port of two 0.595 um nfets on a read bit line, which exists on its hand-written schematic (`cells/sram8t_cell.spice`) and is held there by `signoff/sram8t.toml` until its leaf is drawn (`doc/sram8t_cell.rst`).

Hold and read static noise margins are measured by the project's own extractor, a Tcl implementation of the Static Noise Margin Parametric Test note, which `bin/ishlobe snm-post` runs on the butterfly curves of `benches/snm.sp` (and `benches/sram8t_snm.sp` for the 8T cell, which shares its recipe, `benches/butterfly.inc`). `tools/snm_rotated.py` computes the same margins by the rotated-axes method, as an independent check. The data retention voltage comes from `benches/drv.sp`, which runs the hold butterfly at supplies from 800 mV down, 50 mV steps to the first loss and then 5 mV steps, and `bin/ishlobe drv-post`, which judges every supply's curves with the same extractor and prints the DRV one step above the highest supply that lost the state (`doc/sram6t_cell.rst`, Data retention).

## Set-up on a fresh machine

You need the sky130A PDK in `$PDK_ROOT` and these tools on the path: `ngspice`, `magic`, `netgen`, `klayout`, `tclsh` (8.6, with tcllib), `python3` (3.11 or later, with numpy), `patch` and `signoff`, the sign-off command installed on the machine (read `signoff help`). `make` installs tcllib and patch from Debian and numpy from PyPI where they are missing, and stops with the name of any other missing tool.

```
make size       # runs the sizing study of the 6T cell over the default grid and writes build/sizing/report.md
make check      # runs the sign-off of both cells, and every test of the project beside it
```

`make size` runs `bin/ishlobe size`, the project's main job (described below). `make check` builds the 8x8 array first (`make layout`), which `layout/array.tcl` writes to `build/layout/sram6t_array.mag` from the leaf. `make signoff` runs the sign-off alone, `signoff/sram6t.toml` and then `signoff/sram8t.toml`: DRC, LVS, extraction and the benches at every corner, for the 6T cell and the array, the 8T benches on its schematic, and the planted faults. `tools/check.sh` runs the 6T sign-off and starts the tests and the 8T sign-off once the 6T spec check has printed its verdict, so that they run beside its faults check, which leaves a core idle, and the checks of the pattern bench read its run at ss_hot. The 8T sign-off's output and then the tests' follow the 6T sign-off's, and their logs are in `build/check/`. The exit status is non-zero when either sign-off fails or a test fails. The pattern bench takes about 4 minutes of one core at each corner on the machine of the last CI run, and its planted fault runs it again at every corner one after another. That run stops after the first pattern that reads a bit wrong, which halves the chain. On 2 cores the CI run of commit c245e9e, with both configurations, took 42.9 minutes on a clean clone (85.0 CPU-minutes, see `doc/sram6t_array.rst`, Run time).

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, part and fault that is not met or not built yet. CI runs `bash .ci/run`, which runs `make check` and prints that list.

## Sizing

`bin/ishlobe size` chooses the widths of the 6T cell from the specification. It reads the corners and rows of `signoff/sram6t.limits.toml` by name, and judges hold SNM, read SNM and write margin on the schematic at every corner and the cell area by an area model of the drawn leaf (`tcl/ishlobe/area.tcl`). The pattern test and the stretch rows are judged by `signoff` alone. The widths, their grid, the template netlist, the recipes, the mismatch condition and the planted faults of the cell are given in `tcl/ishlobe/blocks/sram6t.tcl`.

The study reports four cells. Each is the smallest candidate inside the area limit that meets every row at every corner, and each adds one condition.

| Cell | Condition |
|---|---|
| A | none |
| M | read SNM mean minus 3 sigma of at least 100 mV at every corner, over seeds 1 to 200 on the schematic |
| X | every row met, with three crossings, at the 12 corner crossings that `tools/crossings.tcl` lists |
| T | both planted faults, as `signoff` plants them, fail read SNM at one corner or more |

The cell to draw is the smallest candidate that meets the conditions of Cell M and Cell X. Where none does, Cell X's condition is dropped, and where no candidate meets Cell M's either, Cell A is drawn. Cell T is reported and never drawn for its own sake. A tie in area goes to the largest worst-case margin in mV.

The study runs in four stages, each in a file of its own under `tcl/ishlobe/`.

| Stage | File | What runs |
|---|---|---|
| table | `size.tcl` | The grid runs from 0.42 um to 1.26 um for the pull-down and access devices and to 0.84 um for the pull-up, in 0.035 um steps, and only candidates that the area model puts inside the area limit are simulated. The smallest candidate is simulated at every corner first. Every other candidate is screened at the worst corners of that one, with the write sweep in 5 mV steps, and those that pass are confirmed at every corner in 1 mV steps. |
| mismatch | `size_mismatch.tcl` | The candidates that meet the table are walked smallest first with 200 samples at their worst read corner, and the first that passes is sampled at every other corner. |
| crossings | `size_crossings.tcl` | The candidates that meet the table are simulated at the crossings, with the write sweep in 5 mV steps, and those within one step of every row, Cell A and Cell M again in 1 mV steps. |
| faults | `size_faults.tcl` | Both faults are planted at every corner on the candidates that meet the table, smallest first, until Cell T, and on Cell A and the cell to draw. |

The grid, the decks and batches, the choice of each cell and the report are in `size_grid.tcl`, `size_batch.tcl`, `size_choice.tcl` and `size_report.tcl`. In the table and crossing stages each ngspice process loops over a batch of candidates with `alterparam` and `reset`, and each recipe (`benches/snm.sp`, `benches/write.sp`) has a deck of its own. A mismatch sample or a fault case is a deck of its own, with the widths written out. A deck with `.option seed=N` draws the same numbers again on every `reset`, and widths given as parameters draw another stream than the same widths written out, so a sample deck holds one candidate and takes the draw that `signoff sim --schematic` takes for that seed. A sample whose butterfly gives an error code, and a fault case whose run fails, count as misses.

| Option | Effect |
|---|---|
| `--quick` | three widths each, and Cell M sampled at its worst corner only, for the tests |
| `-j N` | ngspice runs at once, one thread each (default: the cores) |
| `--limits FILE` | another limits file |
| `--block NAME` | another block description |
| `--out FOLDER` | where `report.md`, `candidates.csv` and the runs go (default `build/sizing`) |

The command prints a progress line for each batch, sampled corner and fault case, the wall and CPU time of each stage, then each cell and the cell to draw. It exits non-zero when no candidate meets the table or a batch of the table stage fails. `report.md` gives each cell with its figures, the closest candidate and what it misses where a cell does not fit, the crossings that the cell to draw misses with the smallest candidate that mends each, both faults on Cell A and on the cell to draw at every corner, the drawn leaf's schematic figures beside the extracted ones of the last `make signoff`, and the time of each stage. `candidates.csv` holds every candidate's figures at every corner and crossing that it was simulated at.

`make size` on a clean clone of commit 456e050 with 8 jobs took 5 min 45 s of wall time and 2403 s of CPU time: 116 s for the table, 152 s for the mismatch walk, 50 s for the crossings and 26 s for the faults. An earlier run of the same stages in the working checkout took 4 min 38 s and 2111 s of CPU time, so on this machine the time varied by a quarter between two runs, on either side of the plan's goal of 5 minutes. It reports Cell A at 0.42/0.42/0.42 um (pull-down, pull-up, access), Cell M at 0.49/0.42/0.42 um, no Cell X inside 8 um2 and Cell T at 0.595/0.42/0.56 um, and names Cell M as the cell to draw. The drawn leaf is Cell M, and the report names it so.

## Path resistance of the extracted leaf

`bin/ishlobe resistance` reads the R/C mesh that `signoff extract signoff/sram6t.toml sram6t_cell` writes to `build/extracted/sram6t_cell.spice` and prints the two-point resistance from every port and labelled node (Q, QB) to each device terminal on its net, solved over the whole mesh of the net. Each extracted device is paired with its schematic device by model, width, length and nets, so the rows carry the schematic names (for example `VSS XPD0.source 234`). Each row also splits the resistance into the diffusion or poly contact that the kit's Magic extraction charges (read from `sky130A.tech` under `$PDK_ROOT`) and the remainder in diffusion, local interconnect and metal. The split counts one contact cut a terminal, as the drawn leaf has; on the study leaf with two contacts on each pull-down source it overstates the contact part of those two rows. `--netlist`, `--schematic` and `--tech` name other files. A missing or garbled netlist, a resistor of zero or less, a device that the extraction lacks and a terminal with no resistor path to its port each stop the command with a `MESH_` error.

`tclsh tools/series_check.tcl` writes the schematic leaf with these resistances to `build/mesh/sram6t_cell_series.spice`, runs `benches/snm.sp` at ff_hot on it and on the extracted netlist, and fails when the two read SNMs differ by more than 1 mV. Each path of a port is placed as a resistor in series with its terminal. The storage nodes are not, because the mesh joins the access source and the pull-down drain directly (about 91 ohm) and not through the Q label, so a resistor from the label to each terminal puts the read SNM 7.4 mV above the extracted figure at ff_hot. Instead, the mesh of each labelled net is reduced to resistors between its label and its terminals, which keeps every two-point resistance among them. `--nets` and `--reduce` choose other nets (`none` for none), and `--corner` picks another corner.

The drawn leaf and the all-minimum leaf drawn before it give these read SNMs at ff_hot.

| Netlist | Cell M leaf (mV) | All-minimum leaf (mV) |
|---|---|---|
| schematic | 234.90 | 221.19 |
| extracted | 218.78 | 201.33 |
| ports in series, Q and QB reduced (the default) | 218.79 | 201.53 |
| VDD and VSS in series only | | 200.74 |

On the all-minimum leaf the default stayed within 0.3 mV of the extracted figure at all seven corners, and the supply paths alone missed it by 1.6 mV at tt and 3.4 mV at ff_cold. The path resistances of both leaves are tabled in `doc/sram6t_cell.rst` (Extraction loss).

## Layout of the repository

| Folder | Contents |
|---|---|
| `bin/` | the `ishlobe` command |
| `cells/` | the hand-written schematics of the 6T leaf and the 8T cell, and `array_netlist.tcl` with the array netlist that it typed out |
| `layout/` | the hand-drawn Magic leaf, and `array.tcl`, which tiles it; `study/` holds a leaf with two contacts on each pull-down source, kept for its extraction loss and area |
| `benches/` | ngspice testbenches that `signoff` runs at each corner (`sram8t_*.sp` for the 8T cell), the recipes that the benches of both cells include (`butterfly.inc`, `write_trip.inc`), and `pattern_deck.tcl` with the pattern bench that it typed out |
| `signoff/` | the sign-off configurations of both cells, the copies of the locked limits, the pending list |
| `tcl/ishlobe/` | the project's Tcl package |
| `tools/` | set-up and study scripts (`batch_bench.tcl` times a batched sizing deck against one process a candidate, `mismatch_spread.tcl` splits the samples of a `signoff sim` run into seed sets), and the rotated-axes SNM check |
| `tests/` | the project's tests, with their inputs in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |
| `doc/` | datasheets of the 6T cell, the array and the 8T cell, planted faults and design review |

## Tests

`make test` runs `tclsh tests/run.tcl`, which prints one line per case and closes with `N passed, N failed`. You can run one suite by name, for example `tclsh tests/run.tcl snm`, or cases by `SUITE:CASE`, where CASE may hold `*`. The suites are `snm` (the extractor), `post` (`bin/ishlobe snm-post`), `crosscheck` (the rotated-axes method and static noise sources against the extractor), `write`, `layout`, `tile` (the tile script and the array netlist), `pattern` (the pattern bench's sequence, its counting, and its figures against a hand calculation and a small-signal run), `size` (the sizing tool, its choice of each cell on made-up tables, its mismatch samples against `signoff sim`, and the area model), `spread` (the mismatch statistics of `tools/mismatch_spread.tcl`), `retention` (the DRV search on pass and fail lists, `bin/ishlobe drv-post`, a simulated low-supply pair and a transient retention check), `crossings`, `mesh` (the path resistances on hand-written networks, and the series check on the extracted leaf), `recipes` (included files in decks, and the recipes that both cells share) and `sram8t` (the 8T read bench's stored state, its read current against a transient and its leakage against a lone device, and the read-port fault's patch). A case that fails and is listed in `signoff/pending` as `tests:SUITE:CASE` is reported as a listed miss and does not fail the run.

## Corner crossings

The specification's corners leave out some combinations of its process, supply and temperature ranges (ss at the high supply, ff at the low supply, and the skewed sf and fs processes). `make crossings` runs the write bench, the snm bench and the retention bench (with its 40 mismatch samples) at each of them on the extracted cell, and fails if any misses a row. Where the snm bench's post step fails, the tool reads the hold and read curves of the run folder one case at a time, so that you still get the hold SNM and the read SNM's error code apart. It is run outside CI, before the corners count as closed, and its results are recorded in the datasheet.

## Specification

The limits live in `signoff/sram6t.limits.toml` and `signoff/sram8t.limits.toml`, unchanged copies of the locked specification. Never edit them: `signoff` compares each with its locked file on every run.
