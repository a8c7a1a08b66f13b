# ishlobe

ishlobe is a set of SRAM blocks for the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8) under ordinary logic rules, with a Tcl sizing tool that drives ngspice. The first block is the 6T bit cell `sram6t_cell`. Its schematic is hand-written, its layout is drawn by hand in Magic, and it is signed off on the extracted netlist against the specification's table at seven corners. The second block is the 8x8 array `sram6t_array`, which `layout/array.tcl` tiles from the drawn leaf and which the write-and-read pattern test of `benches/pattern.sp` judges after extraction (`doc/sram6t_array.rst`).

Hold and read static noise margins are measured by the project's own extractor, a Tcl implementation of the Static Noise Margin Parametric Test note, which `bin/ishlobe snm-post` runs on the butterfly curves of `benches/snm.sp`. `tools/snm_rotated.py` computes the same margins by the rotated-axes method, as an independent check.

## Set-up on a fresh machine

You need the sky130A PDK in `$PDK_ROOT` and these tools on the path: `ngspice`, `magic`, `netgen`, `klayout`, `tclsh` (8.6, with tcllib), `python3` (3.11 or later, with numpy), `patch` and `signoff`, the sign-off command installed on the machine (read `signoff help`). `make` installs tcllib and patch from Debian and numpy from PyPI where they are missing, and stops with the name of any other missing tool.

```
make size       # sizes the 6T cell over the default grid at every corner and writes build/sizing/report.md
make check      # runs every test of the project, then the sign-off
```

`make size` runs `bin/ishlobe size`, the project's main job (described below). `make check` builds the 8x8 array first (`make layout`), which `layout/array.tcl` writes to `build/layout/sram6t_array.mag` from the leaf. `make signoff` runs the sign-off alone: DRC, LVS, extraction and the benches at every corner, for the cell and the array, and the planted faults. The pattern bench takes about 2.5 minutes of one core at each corner, and its planted fault runs it again at every corner, so `bash .ci/run` took 32.6 minutes on a clean clone on 2 cores (44.5 CPU-minutes).

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every row, part and fault that is not met or not built yet. CI runs `bash .ci/run`, which runs `make check` and prints that list.

## Sizing

`bin/ishlobe size` chooses the widths of the 6T cell from the specification. It reads the corners and rows of `signoff/sram6t.limits.toml` by name, and judges hold SNM, read SNM and write margin on the schematic at every corner and the cell area by an area model of the drawn leaf (`tcl/ishlobe/area.tcl`). The pattern test and the stretch rows are judged by `signoff` alone. The widths, their grid, the template netlist and the recipes of the cell are given in `tcl/ishlobe/blocks/sram6t.tcl`.

The grid runs from 0.42 um to 1.26 um for the pull-down and access devices and to 0.84 um for the pull-up, in 0.035 um steps, and only candidates that the area model puts inside the area limit are simulated. Each ngspice process loops over a batch of candidates with `alterparam` and `reset`, running the recipes of `benches/snm.sp` and `benches/write.sp`. The smallest candidate is simulated at every corner first. Every other candidate is screened at the worst corners of that one, with the write sweep in 5 mV steps, and the candidates that pass are confirmed at every corner in 1 mV steps. Cell A is the smallest candidate that meets every row at every corner, and a tie in area goes to the largest worst-case margin in mV.

| Option | Effect |
|---|---|
| `--quick` | three widths each, for the tests |
| `-j N` | batches run at once, one ngspice thread each (default: the cores) |
| `--limits FILE` | another limits file |
| `--block NAME` | another block description |
| `--out FOLDER` | where `report.md`, `candidates.csv` and the runs go (default `build/sizing`) |

The command prints a progress line for each batch and exits non-zero when no candidate meets the table or a run fails. `report.md` names Cell A with its worst-corner figures and margins, and sets the drawn cell's schematic figures beside the extracted ones of the last `make signoff`. `candidates.csv` holds every candidate's figures at every corner that it was simulated at.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bin/` | the `ishlobe` command |
| `cells/` | the hand-written leaf schematic, and `array_netlist.tcl` with the array netlist that it typed out |
| `layout/` | the hand-drawn Magic leaf, and `array.tcl`, which tiles it |
| `benches/` | ngspice testbenches that `signoff` runs at each corner, and `pattern_deck.tcl` with the pattern bench that it typed out |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `tcl/ishlobe/` | the project's Tcl package |
| `tools/` | set-up and study scripts (`batch_bench.tcl` times a batched sizing deck against one process a candidate, `mismatch_spread.tcl` splits the samples of a `signoff sim` run into seed sets), and the rotated-axes SNM check |
| `tests/` | the project's tests, with their inputs in `tests/cases/` and files taken from elsewhere in `tests/fixtures/` |
| `doc/` | datasheets of the cell and the array, planted faults and design review |

## Tests

`make test` runs `tclsh tests/run.tcl`, which prints one line per case and closes with `N passed, N failed`. You can run one suite by name, for example `tclsh tests/run.tcl snm`. The suites are `snm` (the extractor), `post` (`bin/ishlobe snm-post`), `crosscheck` (the rotated-axes method and static noise sources against the extractor), `write`, `layout`, `tile` (the tile script and the array netlist), `pattern` (the pattern bench's sequence, its counting, and its figures against a hand calculation and a small-signal run), `size` (the sizing tool and the area model), `spread` (the mismatch statistics of `tools/mismatch_spread.tcl`) and `crossings`. A case that fails and is listed in `signoff/pending` as `tests:SUITE:CASE` is reported as a listed miss and does not fail the run.

## Corner crossings

The specification's corners leave out some combinations of its process, supply and temperature ranges (ss at the high supply, ff at the low supply, and the skewed sf and fs processes). `make crossings` runs the write bench at each of them on the extracted cell. It is run outside CI, before the corners count as closed, and its results are recorded in the datasheet.

## Specification

The limits live in `signoff/sram6t.limits.toml`, an unchanged copy of the locked specification. Never edit it: `signoff` compares it with the locked file on every run.
