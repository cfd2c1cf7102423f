# ivory-span

ivory-span characterises standard cells of sky130_fd_sc_hd and sg13g2_stdcell with ngspice and writes
Liberty that you can read into OpenSTA and Yosys. Every delay, transition, capacitance and leakage figure
comes from its own ngspice runs on the kits' transistor netlists. Only the header facts (thresholds,
derate, units, nominal voltage) and the starting index grids are read from the kits' shipped Liberty.

## Setting up and running

On a fresh machine with the kits under `$PDK_ROOT` (default `/opt/pdk`), ngspice and `signoff` on the
PATH, you need two commands. Each creates the virtual environment under `build/venv` and installs the
package first.

| command | what it does |
|---|---|
| `make lib` | characterises every cell of `cells/KIT.txt` at the built corners of `spec/ivory.toml`, writes the fragments under `lib/KIT/CORNER/cells/` and merges each kit and corner into `build/lib/KIT/CORNER/ivory_KIT_CORNER.lib` |
| `make check` | runs the unit tests, characterises the CI sample afresh into `build/lib`, merges the libraries, runs `signoff run` for both kits and prints `signoff/pending` |

After `make lib`, you can run `make reports`, which merges the committed fragments, runs signoff on them and writes
`reports/KIT/CORNER.md` with the kit median error and the grid of every arc.

`.ci/run` installs the Debian packages it needs (make, python3-venv) where they are missing and calls
`make check`. You set the number of ngspice processes run at once with `WORKERS=N` (default: the
machine's cores).

A corner is built when no `KIT:liberty:CORNER/present` row of `signoff/pending` leaves it out, and
`python -m ivory_span built` lists the built kits and corners that make works through. The built corners
are tt_025C_1v80 (sky130hd) and typ_1p20V_25C (ihp-sg13g2).

Bad input, such as a kit, corner or cell that the spec lacks or a garbled line of the spec, ends a
command with one line that names the file and line (or the option) and exit status 2, before any run
or output folder is made. A failed ngspice run ends it with one line that names the kit, corner, cell
and arc and the run folder, and exit status 1. `--debug` after the command name shows the traceback.

Runs are cached in `build/cache` (`IVORY_CACHE`) under the SHA-256 of the deck, every file that it
loads and the ngspice binary with its code models. An entry holds the digest of its output, and an
entry that does not match it or does not parse completely is reported by name, removed and simulated
again. Every run has a folder of its own in `build/runs` (`IVORY_RUNS`), which is kept when the run
fails.

## Tools and packages

`signoff` is a tool that the project needs. It is the project's sign-off, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. The configurations are `signoff/sky130hd.toml` and `signoff/ihp-sg13g2.toml`, and
each includes its locked limits file.

Other tools used from the machine: ngspice 45 (with OSDI, for the sg13g2 PSP models) and make.

Python packages, all installed from PyPI by `make setup`: numpy, scipy, sympy, networkx, joblib,
spicelib, liberty-parser, matplotlib and pytest. None had to be replaced.

## Layout

| path | contents |
|---|---|
| `spec/ivory.toml`, `cells/` | the spec file with every corner, and one cell list a kit |
| `lib/KIT/CORNER/cells/` | committed Liberty fragments and cell summaries, one a cell, written by `make lib` |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `reports/KIT/CORNER.md` | grid sizes and worst midpoint errors of every arc, and the kit median error, written by `make reports` |
| `doc/design_review.rst` | the project's table of design-review findings and the measured CI step times |
| `tests/` | unit tests in folders that mirror the package, with `tests/cases/` for inputs the project writes |

## Modules

The package `src/ivory_span/` has one folder a concern. You will find the Liberty names (`related_pin`,
`cell_rise`, `timing_sense`) used in the code as they are in the files.

| module | what you find there |
|---|---|
| `cli.py` | the command line (`char`, `merge`, `built`, `gates`, `report`), which parses arguments and maps errors to exit statuses |
| `spec.py` | the spec file reader, which names the file, line and key of every error |
| `pending.py` | the pending list reader and the accuracy gates |
| `report.py` | the corner reports |
| `kits/` | the one kit table (paths under the PDK root, pg pins, processes, Liberty folder) and the readers of the kit's SPICE netlist, Verilog and LEF |
| `spice/` | running ngspice and reading its output, the reader of model files and `.spiceinit`, the cache and run folders, and the deck templates in `spice/decks/` |
| `liberty/` | the Liberty model (library, cell, pin, timing group, table), the kit header reader, the writer, the fragment reader and merge |
| `characterise/` | truth tables and arcs, DC states and leakage, the timing measurement and its window rule, grid refinement, and the phases that fill the Liberty model |

Characterisation fills a Liberty model for each cell and the writer prints it, so the merge and every
later writer read the model and never the characterisation results.
