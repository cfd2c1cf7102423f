# ivory-span

ivory-span characterises standard cells of sky130_fd_sc_hd and sg13g2_stdcell with ngspice and writes
Liberty. Every delay, transition, capacitance and leakage figure comes from its own ngspice runs on the
kits' transistor netlists. Only the header facts (thresholds, derate, units, nominal voltage) and the
starting index grids are read from the kits' shipped Liberty.

## Setting up and running

On a fresh machine with the kits under `$PDK_ROOT` (default `/opt/pdk`), ngspice and `signoff` on the
PATH, two commands do everything. Each creates the virtual environment under `build/venv` and installs
the package first.

| command | what it does |
|---|---|
| `make lib` | characterises every cell of `cells/KIT.txt` at the built corners of `spec/ivory.toml`, writes the fragments under `lib/KIT/CORNER/cells/` and merges each kit and corner into `build/lib/KIT/CORNER/ivory_KIT_CORNER.lib` |
| `make check` | runs the unit tests, characterises the CI sample afresh into `build/lib`, merges the libraries, runs `signoff run` for both kits and prints `signoff/pending` |

`.ci/run` installs the Debian packages it needs (make, python3-venv) where they are missing and calls
`make check`. `WORKERS=N` sets the number of ngspice processes run at once (default: the machine's cores).

Bad input, such as a kit, corner or cell that the spec lacks or a garbled line of the spec, ends a
command with one line that names the file and line (or the option) and exit status 2, before any run
or output folder is made. A failed ngspice run ends it with one line that names the kit, corner, cell
and arc and the run folder, and exit status 1. `--debug` after the command name shows the traceback.

Runs are cached in `build/cache` (`IVORY_CACHE`) under the SHA-256 of the deck, every file that it
loads and the ngspice binary with its code models. An entry holds the digest of its output, and an
entry that does not match it or does not parse completely is reported by name, removed and simulated
again. Every run has a folder of its own in `build/runs` (`IVORY_RUNS`), which is kept when the run
fails.

The built corners are tt_025C_1v80 (sky130hd) and typ_1p20V_25C (ihp-sg13g2). The other corners of the
spec stand in `signoff/pending` until they are built.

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
| `src/ivory_span/` | spec reader, kit facts, header reader, deck templates, pool and cache, logic, measurements, grids, Liberty writer |
| `lib/KIT/CORNER/cells/` | committed Liberty fragments, one a cell, written by `make lib` |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `reports/KIT/CORNER.md` | grid sizes and worst midpoint errors of every arc, and the kit median error |
| `doc/design_review.rst` | the project's table of design-review findings and the measured CI step times |
