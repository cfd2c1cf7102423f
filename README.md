# ivory-span

ivory-span characterises standard cells of sky130_fd_sc_hd and sg13g2_stdcell with ngspice and writes
Liberty that you can read into OpenSTA and Yosys. Every delay, transition, capacitance, leakage and energy figure
comes from its own ngspice runs on the kits' transistor netlists. Only the header facts (thresholds,
derate, units, nominal voltage) and the starting index grids are read from the kits' shipped Liberty.

## Setting up and running

On a fresh machine with the kits under `$PDK_ROOT` (default `/opt/pdk`), ngspice and `signoff` on the
PATH, you need two commands. Each creates the virtual environment under `build/venv` and installs the
package first.

| command | what it does |
|---|---|
| `make lib` | characterises every cell of `cells/KIT.txt` at the built corners of `spec/ivory.toml`, writes the fragments under `lib/KIT/CORNER/cells/` and merges each kit and corner into `build/lib/KIT/CORNER/ivory_KIT_CORNER.lib` |
| `make check` | runs the unit tests and the net playback (`make nets` into `build/nets.md`), characterises the CI sample afresh into `build/lib`, merges the libraries, writes and checks the timing views of the small design at every built corner (`make views`), runs `signoff run` for both kits (the three planted faults included) and prints `signoff/pending` |

After `make lib`, you can run `make reports`, which merges the committed fragments, runs signoff on them and writes
`reports/KIT/CORNER.md` with the kit median error, the grid of every arc and its worst held-out error.

`.ci/run` installs the Debian packages it needs (make, python3-venv) where they are missing and calls
`make check`. You set the number of ngspice processes run at once with `WORKERS=N` (default: the
machine's cores).

A corner is built when no `KIT:liberty:CORNER/present` row of `signoff/pending` leaves it out, and
`python -m ivory_span built` lists the built kits and corners that make works through. Every corner of
the spec is built:

| kit | shipped corners | reduced supply |
|---|---|---|
| sky130hd | tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, ss_n40C_1v28 | tt_025C_1v20 (1.20 V) |
| ihp-sg13g2 | typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C | typ_0p90V_25C (0.90 V) |

A reduced-supply corner takes its header facts (thresholds, derate, units) and its starting grids from
the nominal corner of the same process, since the kits ship no Liberty there. Its supply voltage and
temperature come from the spec.

### Reduced-supply limits

At a reduced supply the cells switch several times more slowly, so the nominal slew axis,
`max_transition` and `max_capacitance` would let a cell drive a load its library permits with a
transition far past the last slew index of every cell it drives. The three are therefore formed from
the corner's own runs so that they close on each other:

1. Every arc of every cell of the kit's list is run at the nominal header's `default_max_transition`
   and at the output's nominal `max_capacitance`, once at the reduced supply and once at the nominal
   one (the spec's nominal corner with the same header, process and temperature). Each transition
   table is taken as the greatest over the arc's side states. The slew axis of every arc ends at S,
   `default_max_transition` times the greatest ratio of reduced to nominal transition, written to six
   digits, and S is the `max_transition` of every input pin.
2. Each output's `max_capacitance` is the greatest load at which every transition table of the pin
   stays at most S at input transition S, and never more than the nominal value. A first deck runs
   the kit's loads at input S. The nominal value is kept when the pin's greatest transition there is
   at most 99.8% of S. Otherwise the Illinois form of regula falsi looks for the load where it is
   99.65% of S, a deck a round and at most 12 rounds, and stops at a load where it lies between 99.5%
   and 99.8% of S. The margin below S is there because the same point run again inside a grid deck,
   whose windows differ, moved a transition by up to 0.05%. That was measured at commit 99f5629 on
   inv_1 of both kits at their reduced supplies, at the last point of the kit's grid, once alone in a
   deck and once inside a deck of the whole kit grid.
3. Both axes start from the kit's grid of the arc, stretched on a log scale from its first point to S
   or to `max_capacitance` with the same count of points, as the kit's own
   sky130_fd_sc_hd__ss_n40C_1v28 spaces its axes. They are then refined like any other grid.
4. The closure check reads the library of each cell before it is written. A transition table value
   past S at a slew up to S and a load up to `max_capacitance`, a table that stops short of either
   limit, or a garbled table fails it. A cell that fails is not written, its old fragment is removed,
   and it must stand on `signoff/pending` as `KIT:liberty:CELL/CORNER/present` with its greatest
   transition. `python -m ivory_span left-out` prints that row, and the `gates` step fails on a cell
   left out that the list does not name.

`lib/KIT/CORNER/limits.json` holds S, the ratio and every transition it was taken from. Each cell
summary holds its search and closure record, and the corner report has a section on the limits. The
run of `make lib` at f89325d gave these figures:

| corner | S | ratio | set by | `max_capacitance` lowered |
|---|---|---|---|---|
| sky130hd tt_025C_1v20 | 5.79281 ns | 3.8619 | xor2_1 B to X rise_transition, 6.29929 against 1.63115 ns | buf_8 (1.28726 pF against 5 pF), inv_1, nand2_1, xor2_1 |
| ihp-sg13g2 typ_0p90V_25C | 5.40242 ns | 2.1546 | nand3_1 B to Y fall_transition, 5.23104 against 2.42786 ns | none |

Bad input, such as a kit, corner or cell that the spec lacks or a garbled line of the spec, ends a
command with one line that names the file and line (or the option) and exit status 2, before any run
or output folder is made. A failed ngspice run ends it with one line that names the kit, corner, cell
and arc and the run folder, and exit status 1. `--debug` after the command name shows the traceback.

Runs are cached in `build/cache` (`IVORY_CACHE`) under the SHA-256 of the deck, every file that it
loads and the ngspice binary with its code models. An entry holds the digest of its output, and an
entry that does not match it or does not parse completely is reported by name, removed and simulated
again. Every run has a folder of its own in `build/runs` (`IVORY_RUNS`), which is kept when the run
fails.

## Arcs and side states

The function of each output comes from a DC deck that visits every input vector, and the arcs follow
from the truth table. A side state is a level of the other inputs under which the related pin switches
the output. An arc with one side state is written as one `timing` group. An arc with several (either
input of an xor, the select and the data inputs of a mux, B1 of a21oi) is written as one conditional
group a side state, with `when` and `sdf_cond`, and a default group without `when`, so case analysis
and SDF `COND` can select a state.

Every delay and transition table of the default group holds, at every point, the greatest value of
that table over the arc's side states. The delay and the transition can therefore come from different
states, and a timer that reads no `when` sees both the slowest delay and the slowest transition. At
sky130_fd_sc_hd__mux2i_1 A0 to Y (tt_025C_1v80, 1.5 ns, 1.136 fF) the greatest cell_fall comes from
`!A1&!S` and the greatest fall_transition from `A1&!S` (`tests/characterise/test_default_arcs.py`).
Refinement judges every table that is written, each side state's own and the default group's maxima,
so a bend where two states cross gets grid points like any other.

## Internal power

Every output arc has `internal_power` groups with `rise_power` and `fall_power` on the grid of its
timing tables, measured in the same transient as its delays. A figure is the energy that the supplies
deliver over one output edge, less the load's C·V² where the supply charges the load (the rising
output) and less the DC leakage of the state after the edge over the same interval. It is written in
`capacitive_load_unit` times `voltage_unit` squared (1 pJ in both kits). An arc with several side
states has one group a state with `when`, and a default group that holds the mean over the states,
not the greatest, because OpenSTA's `report_power` averages every group of a related pin with equal
weight.

An input pin has a group for every side state in which it switches no output (input A of a nand2
with B low), on a one-axis table of `input_transition_time`, with `when` set to the state. A state in
which the pin switches an output has its energy in the arc's tables already, so it gets no input
group. The inverter and buffer inputs therefore have none.

The energy of a point counts only when the supply current, averaged over the last tenth of each
interval, is back at the DC leakage of the state after the edge, within 1% of both edges' internal
energies. Otherwise the point is run again with twice the window, as for the output rails. A point
whose current is still off leakage on its last attempt keeps its delays and transitions, but the power
groups of its arc (or its input pin's state) are left out of the library. They must stand in
`signoff/pending` as `ivory-span:power:KIT/CORNER/CELL/PIN->OUT` or
`ivory-span:power:KIT/CORNER/CELL/PIN(WHEN)` with the share measured, and `make check` fails when
the list and the cell summaries disagree. An internal node that an NMOS charges towards VDD less its
threshold keeps drawing a subthreshold current that falls as 1/t, which no window doubling settles.
`make lib` at fdb9324 left out the power of 27 output arcs and 30 input pin states in this way, at
every corner, 49 of them between 1.0% and 1.8% and the worst at 4.94% (sg13g2_nand3_1 A with B&!C at
slow_1p08V_125C). Most are at typ_0p90V_25C (15), slow_1p08V_125C (14), tt_025C_1v20 and ss_n40C_1v28
(8 each).

## Index grids

Every arc starts from the kit's grid of the cell, and refinement adds points where bilinear
interpolation, as OpenSTA does it, misses ngspice between them. Each round simulates every grid point,
the midpoint of every interval on every grid line and the centre of every grid cell. A midpoint whose
linear estimate from the ends of its interval misses ngspice by more than 2.5% and by more than 1 ps
becomes a grid point. A centre is estimated from the four corners of its cell, and where it misses by
as much, the middle of one of its intervals becomes a grid point: that of the axis along which the
centre is worse estimated from the midpoints of the cell's edges. At slow input slews delay bends with
slew and load together, so a centre can miss where every midpoint on the grid lines passes. The grid
stays a product grid, so a new slew point adds a row across all loads. Refinement ends after a round
that adds no point, and an axis holds at most 25 points.

The worst error of a midpoint or centre of the settled grid is kept in the cell summary as
`worst_midpoint`, with its share of the held-out bound below. An arc whose grid reached 25 points with
that share above 1 is left out of the written library, as an arc that misses at a held-out point is.

## Held-out points

After refinement has settled an arc's grid, every written table of the arc (each side state's own and
the default group's) is simulated at points that refinement never saw, and the bilinear interpolation
of the table is compared with ngspice there. Six points are spread over the grid by a fixed Halton
sequence (bases 2 and 3, from index 12), scaled to intervals rather than to values so that a geometric
axis is covered evenly, and the first of them is put in the last interval of both axes. Every other
cell of the last interval of either axis, at the slowest input slews and the largest loads, then gets
one point, placed in the cell by the next Halton pairs. A point must lie at least a tenth of an
interval away from every grid line, so no held-out point is a grid point, a midpoint or a centre that
refinement simulated. The same grid always gives the same points.

An arc passes when, at every held-out point of every table, the error is at most 5% or at most 2 ps,
and its worst midpoint or centre is within the same bound. An arc that misses is left out of the
written library, its pin capacitance stays in it, and it must stand in `signoff/pending` as
`ivory-span:arc:KIT/CORNER/CELL/PIN->OUT` with its worst error. `make check` fails when an arc misses
without such a row, and when a row names an arc that passes. The points and errors are kept in the cell
summary (`lib/KIT/CORNER/cells/CELL.json`), and the worst of each arc is in `reports/KIT/CORNER.md`.

## Datasheets

A datasheet page shows one cell at one corner as the library holds it, beside the three comparisons
that judge it. The page compares nothing itself. It draws the tables of the committed fragment and
reads every error from signoff's output and from the cell summary that `char` writes beside the
fragment, so a figure on the page is the figure that signoff or the characterisation reported.

You write the pages of every built corner with `make datasheet`, after `make reports` (or `make merge`
and `make signoff` on libraries merged from the same fragments). Each page goes to
`build/datasheet/KIT/CORNER/CELL.png`. For some cells of one corner you can run
`python -m ivory_span datasheet --kit KIT --corner CORNER --cells CELL,CELL`, which reads `lib/` and
`build/signoff/` unless you give `--fragments` and `--signoff`. A cell that `signoff/pending` leaves out
gets no page.

| part of the page | contents | read from |
|---|---|---|
| curves | cell_rise, cell_fall, rise_transition and fall_transition of each arc's default group against load, one line an input transition of the grid | the fragment `lib/KIT/CORNER/cells/CELL.lib` |
| kit histogram | (own - kit) / \|kit\| at every table point of every group | `build/signoff/KIT/models/reference.CORNER.csv` |
| signoff histogram | (table - ngspice) / \|ngspice\| at each grid point and point between that signoff simulated, against the greatest ngspice value over the side states | `table_ps` and `ngspice_ps` of the delay and slew items of the arcs check in `build/signoff/KIT/report.json` |
| held-out histogram | (interpolated - simulated) / \|simulated\| at every held-out point of every written table | the `heldout` record of each arc in `lib/KIT/CORNER/cells/CELL.json` |
| notes | the files read, and each arc's worst held-out error as a share of its bound, with the arcs left out of the library | the same files |

Errors are signed and in percent, and a positive error means that the library's value is the larger.
Each histogram's title gives the count, the median magnitude and the worst error. Errors beyond 100%
are drawn in the end bins, and their count is printed on the plot. Conditional groups are counted in
the histograms but not drawn as curves, to keep the page readable. An arc that the characterisation
left out of the library is named in the notes, and its held-out errors are not in the histogram.

At a corner that the kit does not ship (tt_025C_1v20 and typ_0p90V_25C), signoff writes no
`reference.CORNER.csv` and notes in its reference check that the kit ships none of its cells there.
The page then has no kit histogram and prints signoff's note in its place.

Every input of a corner is read and checked before the first page is drawn. A missing or garbled file,
a report without its arcs or reference check, a summary arc without its held-out record, or a value
that is not a finite number ends the command with one line that names the file (and the line or the
item) and exit status 2. So does a comparison that does not fit the fragment, because signoff then
judged another library: an `own_ps` or a grid-point `table_ps` that is no table entry within a
relative 1e-5, or an arc that the fragment lacks.

The pages are drawn on matplotlib's Agg canvas in its default style, whatever your `matplotlibrc`
says, and with no date or software entry, so the same inputs and matplotlib give the same bytes. make
sets `MPLCONFIGDIR` to `build/matplotlib`, so an empty HOME works. The tests read the case in
`tests/cases/datasheet/`, which `write_cases.py` there writes from the committed sg13g2_xnor2_1
fragment at typ_1p20V_25C, with kit, signoff and held-out values chosen so that every error has a short hand calculation in
the tests.

Two pages are committed as samples in `doc/datasheet/`: sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 and
sg13g2_nand2_1 at the reduced supply typ_0p90V_25C, where the kit comparison is absent. Both were
written by `python -m ivory_span datasheet --kit KIT --corner CORNER --cells CELL` after `make reports`
at commit cf82b9e, from the fragments of `make lib` at fdb9324.

## Wire reduction

Wire delays come from a reduced-order model of each net, built by the method of "A General S-Domain
Hierarchical Network Reduction Algorithm" (Tan, ICCAD 2003), sections 2 to 4. The engine in
`src/ivory_span/reduce/` works on the nodal matrices `G + sC` of an RC network and suppresses every node
that is not a port. `src/ivory_span/parasitics/` reads SPEF into those matrices, `src/ivory_span/dcalc/`
turns each sink's reduced transfer function into a 50% delay and a 20% to 80% slew, and the
section Wire timing below describes how the result is judged against ngspice. You can also call the
engine from Python.

```python
from ivory_span.reduce.hurwitz import approximate
from ivory_span.reduce.network import Network
from ivory_span.reduce.series import Arithmetic
from ivory_span.reduce.suppress import reduce

network = Network.from_elements(resistors, capacitors, ports=["drv", "s1", "s2"])
scaled = network.scaled(*network.elmore_scale("drv"))
numbers = Arithmetic(float)
for transfer in reduce(scaled, numbers).transfer("drv", ["s1", "s2"]):
    model = approximate(numbers, transfer, 15)
```

Resistors are given as `(a, b, conductance)` and capacitors as `(a, b, capacitance)`, with `"0"` for
ground. `elmore_scale` returns the conductance at the driver and the Elmore delay of the net's whole
capacitance behind it, and `scaled` divides the admittance and multiplies s by them, so every
coefficient is of moderate size and the frequency variable is in units of that delay.

The nodes are suppressed block by block. A block names its inner nodes and its child blocks, and
children are suppressed before their parent. When you give no partition, recursive Kernighan-Lin
bisection (networkx, seed 1) makes one, with the separator of each cut in the parent and at most 12
inner nodes in a leaf. A node listed twice, a port listed as inner, a node the network lacks and a node
that no block lists are errors that name the node. Each block is eliminated by Bareiss's fraction-free
recurrence on its bordered matrix, which gives `det(A_II)` and every entry of
`A_BB - A_BI adj(A_II) A_IB / det(A_II)` over it. The suppressed nodes form components, and each
component keeps its determinant and the numerators of the admittances it adds between its boundary
nodes. When a block touches components suppressed before it, their determinants multiply into the
divisor of the first Bareiss step, which removes the common factor that every product of two of their
admittances carries (the paper's Corollary 1). Every determinant is then `det(A_KK)` of the original
matrix, of degree equal to the number of nodes it holds. A block whose nodes have no resistive path to
a port is singular at s = 0 and fails with the block's nodes named.

| mode | coefficients | polynomials | division |
|---|---|---|---|
| exact | Fraction | untruncated | long division, whose remainder must be zero |
| production | Fraction or float64 | power series modulo s^16 | ascending series division |

Production on float64 is the one for real nets. It holds every polynomial with a constant term of one
and keeps the scale apart, as a logarithm, because the constant terms multiply up to `det(G)` of every
suppressed node (1e495 for the 32x32 mesh of `reports/reduce.md`, past the range of float64). The pivot updates run on numpy
arrays of shape (rows, rows, 16).

`transfer` gives `H(s) = N(s)/D(s)` from the driver to each sink, with the sinks open and any other port
held at ground, and the constant term of D one. `approximate` expands the odd and even parts of D into
the continued fraction of the paper's equation 26, starting from the constant term, and keeps the
coefficients c1, c2 and so on while they are positive. `D_k` is rebuilt from the first k of them, and
`N_k` is chosen so that the first k moments of `H_k` are those of H. You ask for an order up to 15 and
get the highest stable order at or below it, with the index of the first coefficient that is not positive
in `first_nonpositive`.

The tests run the engine in all three arithmetics on a three-sink tree (a trunk of 10 segments and
branches of 6, 9 and 14) and a 30-node tree, both in `tests/cases/nets/shapes.py`. Exact and production
agree exactly in the first sixteen coefficients of every determinant, numerator and transfer function,
and the sixteen moments of every float64 entry are within 1e-9 of Fraction. The float64 coefficients
themselves drift from about s^8 upward, because ascending division loses the high powers, and the
continued fraction of one sink of the 30-node tree turns non-positive at c10 in float64 against c14 on
Fraction. That stands in `signoff/pending` as `float_coefficients`. On the 32x32 meshes the float64
moments are compared with those of a Fraction run committed in `tests/cases/nets/`, and
`reports/reduce.md` (`make reduce-report`) gives the time and the count of coefficient products of the
float64 path on 32x32 and 64x64 meshes.

## Wire timing

A net is read from IEEE 1481 SPEF (`*T_UNIT`, `*C_UNIT`, `*R_UNIT`, `*L_UNIT`, `*NAME_MAP`, `*PORTS`
and `*D_NET` with `*CONN`, `*CAP` and `*RES`). Internal nodes are written `NET:INDEX`, as OpenSTA
requires. A line the reader cannot parse, an unknown unit, a pin that a net's `*CAP` or `*RES` uses
without listing it in `*CONN`, a net named twice and a `*D_NET` total that differs from its
capacitors are errors that name the file and the line.

The nets joined by coupling capacitors form one group and one network. A coupling capacitor to a net
outside the group, or to a net with no `*D_NET` in the file, is grounded at that end. A node with no
resistive path to its net's driver is an error that names the file, the net and the node. A driver
given a resistance is fed through it from a source node, which becomes the port, so each sink's
transfer function runs from the ideal source to the sink, and every other driver of the group is held
at 0 V through its own resistance.

The partition file lists a tree of blocks a net, one line a block, parents first:

```
net tree
block tree nodes tree:1 tree:2 tree:3
block tree.a parent tree nodes tree:11 tree:12
```

A driver pin fed through a resistance joins its net's root block. A node listed twice, a pin, and a
node the SPEF lacks are errors that name the node.

Each sink's `H_k` is expanded into poles and residues, and its response to a saturated ramp is
written in closed form. The 50% delay (from the ramp's 50% point) and the 20% to 80% slew are found
by `brentq` after a scan of 4096 points across the window. An input slew is the ramp's own 20% to 80%
time, so the full ramp lasts slew / 0.6.

`make nets` runs `python -m ivory_span nets` on the cases of `tests/cases/nets/cases.toml` and writes
`reports/nets.md`. For every case and driver, ngspice runs the case's own netlist of the full RC net,
never the SPEF, at every slew. Each case class (trees, coupled buses, meshes) then gets the smallest
order of 1 to 8 whose closed-form delays and slews lie within 2.5% or 1 ps of the full net at every
training point, and its held-out points (held-out sinks at every slew, every sink at the held-out
slews) are judged at 5% or 2 ps, by the closed form and by ngspice playback of the same model. The
playback realises `H_k` as modal sections: a first-order section of unit DC gain a real pole, a
second-order section a complex pair, summed by residue. The orders stop at 8 because float64 keeps the
reduced coefficients only up to about s^8 (pending row `float_coefficients`). `--requested tree=15` runs
the tree class again on Fraction coefficients at the highest stable order at or below 15, and the
report lists the first non-positive continued-fraction coefficient of every sink. A class that misses
its held-out bound fails the run, and a class for which no order meets the training bound is refused
and must stand in `signoff/pending` as `ivory-span:nets:CLASS`.

`python -m ivory_span net-check --case NAME --slew-ps SLEW --order K` plays one case back at one slew
against its full net and exits with 1 and a line `playback misses` for every point past 5% or 2 ps.
The three `[[fault]]` entries of `signoff/sky130hd.toml` run it on the three-sink tree at 25 ps with a
patch from `tests/faults/`: the sign of the Schur update flipped, a negative continued-fraction
coefficient kept (at order 15), and one segment of the SPEF at 1000 times its resistance.

The cases are written by `tests/cases/nets/write_cases.py` from one segment list each, as SPEF,
partition, ngspice netlist and a small Verilog netlist. OpenSTA reads every SPEF after its Verilog
netlist with no warning (`tests/parasitics/test_sta_read.py`).

## SDF and specify blocks

The written libraries and the reduced nets become the timing views that a flow reads: one SDF a kit,
corner and primary-input transition, and a Verilog model with a `specify` block for every cell and
corner. Both are written from the Liberty model, never from the characterisation results.

### The small design

`tests/cases/design/` holds a small design a kit, written by `write_design.py` there with its SPEF,
partition file, ngspice netlist of the full RC nets and `design.toml`. It instantiates the path cells by
name (buf_8, nand3, xor2 or xnor2, mux2i or mux2, a21oi), because ABC would remove the buffer and choose
its own gates, and leaves one NAND of two inputs as glue for ABC. Yosys (`synth`, then `abc -liberty`,
`opt_clean -purge` and `autoname`) maps the design onto each written library, and every mapped netlist
must still hold buf_8, nand3 and the kit's xor or xnor.

| net | shape |
|---|---|
| the buffer's output | a trunk of 6 segments and branches of 4, 9 and 13 to the NAND3, the XOR and the MUX |
| the NAND3's output | a trunk of 4, a branch of 5 to the AOI and one of 8 to its output port |
| the XOR's and the MUX's outputs | a coupled bus of 10 and 12 segments, its couplings stepping along the shared length |
| the AOI's output, the glue's output and every primary input | runs of 2 to 5 segments |

The SPEF holds every net of the design, with no pin capacitance, because the timer adds each sink pin's
capacitance from the Liberty model. `design.toml` names the files, the primary-input transitions
(30 and 250 ps), the constant side inputs that sensitise the paths from `in`, the ports of the
ngspice netlist and the three paths that the Icarus check follows.

### Delay calculation

The cells are taken in topological order from the primary inputs. Each net of the SPEF is reduced a
driver and an edge, with its sink pins loaded by their `rise_capacitance` or `fall_capacitance`, to an
order-4 transfer function to each sink and an order-4 model of its driving-point admittance with the
sinks open. Couplings to other nets are grounded, so a path through a coupled net whose neighbour
switches against it is timed early. The small design's paths from `in` to `y_xor` and to `y_aoi`
are such paths, since the XOR and MUX outputs share the coupled bus and switch in opposite senses,
and at every sky130hd corner they fail the specification's 10% path bound against transistor-level
ngspice (pending row `paths`).

For every timing group of an instance, at the transition that has reached its related pin:

1. The effective capacitance starts at the net's whole capacitance. The driver's transition is the
   group's `rise_transition` or `fall_transition` at the input transition and that capacitance, and the
   driver pin follows a saturated ramp with that transition (20% to 80%). The charge that the net takes
   up to the ramp's 50% point, over half the swing, is the next capacitance. This is repeated until two
   steps agree to 1e-6 of the net's capacitance, and at most 50 times, after which the run fails.
2. The cell delay is `cell_rise` or `cell_fall` at the input transition and the effective capacitance,
   interpolated bilinearly as OpenSTA does. A non-unate arc takes the greater of its two input edges.
3. Each sink's wire delay is its 50% time less the ramp's, and its transition is its own 20% to 80%
   time. A pin that several arcs reach keeps the greatest transition of each edge.

The wire delays and sink transitions come from the arcs that switch the output: for each input that
the constants do not hold, the conditional group whose `when` holds under them, or else the default
group. A primary input drives its net with an ideal ramp at the SDF's transition. A net with no SPEF
entry is an ideal wire loaded by its sink pins. The library's thresholds must be 50% for delay and 20%
and 80% for transitions, with a derate of 1, as both kits' are, and a library with others is refused.

### SDF

`python -m ivory_span views` writes `ivory_design_30ps.sdf` and `ivory_design_250ps.sdf` a kit and corner
under `build/views/KIT/CORNER/`, because OpenSTA ignores `set_input_transition` once an SDF is read, so a
cell driven by a primary input needs an SDF of its own transition. A `//` line at the top names the kit,
corner, library and primary-input transition. Values are in ns with `(TIMESCALE 1ns)`, because Icarus
reads every value in the module's own unit, and every triple is written in full
(`(0.1325:0.1325:0.1325)`), because Icarus annotates nothing from a triple with an empty typical field.

| entry | value |
|---|---|
| `INTERCONNECT` | every driver pin (or input port) to every sink pin (or output port), the greatest wire delay of each edge |
| `IOPATH` | every timing group of every instance, rise and fall of the output |
| `COND` | each conditional group, its Liberty `sdf_cond` as the condition, after the default `IOPATH` of the same pins |

The default `IOPATH` comes first, because OpenSTA lets an `IOPATH` without `COND` annotate every arc of
its pins and a later one would overwrite the conditional values. `ivory_design_30ps.icarus.sdf` is the
same file without `COND`, because Icarus drops `COND` with a warning. In Icarus the default `IOPATH`
then sets every path of its pins, the conditional ones too, so a conditional path carries the default
delay, which is the slowest side state's.

### Verilog models

`make verilog` writes `verilog/KIT/CORNER/CELL.v` for every cell and corner from the merged libraries
in `build/lib` (run `make merge FRESH=lib` first on a desk). Each model has `assign` statements from the
Liberty `function` and a `specify` block with one path a timing group, in Liberty order: the default
group as `(A => X)`, `(A +=> X)` or `(A -=> X)` by its sense, and each conditional group as
`if (SDF_COND) (A +=> X)`. Each delay is one stated entry of that corner's own table, `cell_rise` and
`cell_fall` at the second point of `index_1` and the second point of `index_2`, so a simulation without
SDF never gets the delays of another corner. The first lines name the generator, the kit and corner,
and the entry. Without SDF, Icarus takes the smallest delay of the paths whose condition holds, which is
the tied state's own entry.

### Checks

`make views` runs for every built corner, and CI runs it after the merge.

| check | fails on |
|---|---|
| Yosys map | a nonzero exit, an `ERROR` or `Warning:` line, an ABC warning other than "The network is combinational", or a mapped netlist without buf_8, nand3 and the xor or xnor |
| OpenSTA reads (`read_liberty`, `read_verilog`, `link_design`, `read_spef`, `read_sdf`) | a nonzero exit, any line beginning with `Error` or `Warning`, a driver that `report_parasitic_annotation` lists, an arc or net that `report_annotated_delay` lists as not annotated, or a report it cannot parse |
| Icarus (`iverilog -g2012 -gspecify -ginterconnect`, `vvp bench.vvp -sdf-warn`) | a nonzero exit, any line beginning with `SDF ERROR`, `SDF WARNING`, `Error` or `Warning`, an SDF without `(TIMESCALE 1ns)` or with a triple lacking its typical value, any other line than a change of an output and `$finish` |
| path arrivals | an output change in Icarus that differs from the sum of its path's default `IOPATH` and `INTERCONNECT` values by more than 0.5 ps a value, since Icarus keeps each delay on the models' 1 ps grid |
| models | a file under `build/views/KIT/CORNER/verilog/` that differs from the committed `verilog/KIT/CORNER/` |

Note that vvp takes `-sdf-warn` after the compiled file, and that without `-ginterconnect` it drops every
`INTERCONNECT`, prints "SDF ERROR" and still exits 0.

The tests compare each kind of figure once with a second calculation. On sky130hd tt_025C_1v80 at 30 ps,
the buffer's `IOPATH` rise is the bilinear interpolation of its table worked by hand, 0.132538 ns at
0.0300 ns and 0.082615 pF, and the `INTERCONNECT` from the buffer to the MUX is 21.968 ps and from the
XOR to its output port, on the coupled bus, 2.996 ps, as ngspice gives on the full RC nets and on the
order-4 playback with the same ramp and pin loads (`pytest -s tests/dcalc/test_design.py`, the hand
check and the buffer's net at commit 368834f, the bus at commit 8119a3e).

## How the decks run

A deck holds the points of one side state of one arc in one refinement round, and every round's
decks of every arc go to one pool together, the longest first. Between points the deck's `.control`
loop alters the load and the corners of the input ramp and never calls `reset`. A point whose output
has not come within 0.5% of its rail before the second edge and at the end is run again in the same
process with twice the window, four attempts at most, and then fails the arc. A point's first window
is three times the delay plus transition at the largest load already run, scaled by the load ratio
(at least 2 ns). Every ngspice run has a watchdog of 20 times (6 s plus 0.1 s an analysis), and a run
that reaches it fails. A deck that fails lets the other decks of its pool finish, and their outputs
stay in the cache; the command then fails with the error of the first failed deck in the pool's
order. `char` prints what its runs cost: decks, points, transients, table points and
ngspice CPU seconds.

Every run folder gets its own `.spiceinit` and is the run's `HOME`, so a `~/.spiceinit` never reaches a
run. sg13g2 decks get the kit's `libs.tech/ngspice/.spiceinit`. sky130 decks get an empty one, so they
run without the `set ngbehavior=hsa` of the kit's own start-up file (`libs.tech/combined/spinit`),
which signoff's runs set; direct runs made with that setting give rising outputs that differ from the
sky130 tables at the corners other than tt, by an amount that no run of ours has measured.

`char --one-process-a-point` writes every point of a deck into a deck of its own, so each point runs
in an ngspice process of its own and the pool gets all of a round's points at once. It uses the same
template, seeds and checks as the normal mode and is there only to measure what batching saves (see
Speed). Its tables differ slightly from the normal mode's, so `make lib` never uses it.

## Speed

`make lib WORKERS=6` characterised every corner from an empty cache in two runs on this project's
machine (8 cores, ngspice 45): the first four corners of the table in the run at commit 8d2ee13,
while another job used two cores, and the others in the run at b9dcde3, whose characterisation code
differs only in how the reader checks the deck's settle verdict. Each figure counts refinement, held-out
points and internal power. The cache held the seven logic decks of each corner from an earlier run,
which take well under a CPU second each. tt_025C_1v20 is not listed, because 20 of its 110 decks came
from the cache of the first run.

| kit | corner | ngspice CPU s | table points | CPU s a table point | wall s |
|---|---|---|---|---|---|
| sky130hd | tt_025C_1v80 | 1029.2 | 2644 | 0.389 | 222 |
| sky130hd | ss_100C_1v60 | 1385.3 | 3237 | 0.428 | 443 |
| sky130hd | ff_n40C_1v95 | 961.4 | 3278 | 0.293 | 198 |
| sky130hd | ss_n40C_1v28 | 1072.4 | 1951 | 0.550 | 286 |
| ihp-sg13g2 | typ_1p20V_25C | 547.8 | 1797 | 0.305 | 150 |
| ihp-sg13g2 | slow_1p08V_125C | 859.4 | 1761 | 0.488 | 249 |
| ihp-sg13g2 | fast_1p32V_m40C | 442.6 | 1884 | 0.235 | 85 |
| ihp-sg13g2 | typ_0p90V_25C | 2152.6 | 2236 | 0.963 | 557 |

The typ_0p90V_25C row comes from the run of `make lib` at f89325d, which built the reduced-supply
limits, from an empty cache on 6 workers. The same run took 2341.9 CPU s at tt_025C_1v20 for 2327 table
points (1.006 CPU s a table point, 626 s wall), with 58 of its 193 decks from the cache of an earlier run
of inv_1 alone. The slow and reduced corners cost most a table point, because a point whose supply
current stays off leakage runs all four windows before its power is left out. The reduced corners also
reach slews of over 5 ns, and their limits cost two decks an arc and side state of every cell.

The figures below come from runs of commit 66d4f5b, before held-out points and internal power, from an
empty cache. A table point is a point of an arc's final grid for one side state, so the cost of the
refinement midpoints that never reach a table is in the figure.

| figure | sky130hd tt_025C_1v80 | ihp-sg13g2 typ_1p20V_25C |
|---|---|---|
| CPU s a table point, one cell | 0.173 (a21oi_2: 114.9 CPU s, 666 table points, 43 s) | 0.127 (a21oi_1: 53.6 CPU s, 422 table points, 20 s) |
| CPU s a table point, every cell | 0.188 (481.0 CPU s, 2562 table points) | 0.168 (287.6 CPU s, 1715 table points) |
| share of a deck's ngspice CPU in transient analysis | 63.4% (5.19 of 8.18 CPU s) | 96.9% (5.89 of 6.08 CPU s) |

- One cell: `taskset -c 0-3 python -m ivory_span char --kit KIT --corner CORNER --cells CELL --workers 4`,
  with `IVORY_CACHE` an empty folder. The figure is the ngspice CPU that `char` prints.
- Every cell: `taskset -c 0-3 make lib WORKERS=4` with an empty cache. It ran 211.6 s and used
  786.1 CPU s, an average of 3.71 of 4 cores busy. It wrote fragments byte-identical to the committed
  ones.
- Share: `python -m ivory_span speed --kit KIT --corner CORNER --cell CELL --repeats 5` on one core,
  with sky130_fd_sc_hd__a21oi_2 and sg13g2_a21oi_1, while `make lib` ran on four other cores. It runs
  the first refinement round of the A1 arc's first side state in one deck, and the same points twice
  in another, five times each. At 66d4f5b that round held 133 points (49 grid points and 84
  midpoints). It now holds 169, with the 36 cell centres, and the share has not been measured since. The second pass costs only transients, so the difference of the median
  CPU seconds is the transient CPU of the first deck.

The aim of design review R17 is at least 65% in transient analysis at tt on sky130 and at least 3 of
4 cores busy. The cores are met. The share is not: 63.4%. Everything in a sky130 deck but its
transients, mostly loading the models, costs 2.99 CPU s here and a transient 0.039 CPU s, so 133
points spend 5.19 CPU s in transients. In sg13g2 the rest is 0.19 CPU s. The missed aim stands in
`signoff/pending` as `ivory-span:build:transient_share`.

### Batched decks against one process a point

A deck batches every point of one side state and round into one ngspice process, because a process
spends its first CPU seconds loading the models. `python -m ivory_span batching` measures what that
saves. It characterises the cells you name at one corner twice, on the same number of workers and each
time from an empty cache of its own: first in the normal mode of `char`, then with
`char --one-process-a-point`. For each mode it prints the decks, points, transients, ngspice CPU
seconds and table points, then the ratio of the CPU seconds a table point. It also compares the two
modes' timing tables at every point that both grids hold and prints the largest difference. The
fragments of both modes are kept in a new folder under `build/batching`. A mode with a deck from the
cache, no table point or no CPU time fails the command, and so do fragments that differ in cells or
timing groups.

| figure | sky130hd tt_025C_1v80 | ihp-sg13g2 typ_1p20V_25C |
|---|---|---|
| cells | inv_1, nand2_1 | inv_1, nand2_1 |
| table points (both modes) | 405 | 261 |
| batched: decks, transients, CPU s | 14, 1163, 96.2 | 16, 745, 23.5 |
| one process a point: decks, transients, CPU s | 1165, 1269, 5503.3 | 747, 859, 150.9 |
| CPU s a table point, batched | 0.2376 | 0.0899 |
| CPU s a table point, one process a point | 13.5884 | 0.5780 |
| ratio, one process a point over batched | 57.19 | 6.43 |
| largest table difference, relative | 0.088% (inv_1 A to Y fall_transition, 0.6507 ns, 0.1246 pF) | 0.149% (nand2_1 B to Y cell_rise, 0.0186 ns, 0.108 pF) |
| largest table difference, absolute | 0.85 ps | 1.78 ps |

Both columns come from `python -m ivory_span batching --kit KIT --corner CORNER --cells CELLS
--workers 2`, with the full cell names, the sky130hd column at commit 91de197 and the ihp-sg13g2
column at commit fd5fff8, whose sources are the same. Both ran while a `make lib` used five other
cores of the machine. The decks include one states deck a cell and the held-out points in both modes.
The figures of the table above were made before held-out points were simulated. Both columns were
also measured before internal power was added to the decks, and the ratio has not been measured since.
The comparison runs on two cells, not on the whole of `make lib`, because one process a point would
take about 57 times the batched CPU at a sky130 corner, some 16 hours at tt_025C_1v80.

A sky130 process alone costs 4.7 CPU s, almost all of it loading the models, against 0.20 CPU s in
sg13g2, so batching saves far more in sky130. The one-process mode also runs more transients, because
a point alone sizes its first window from the earlier round only and not from the heavier loads
already run in its deck, so more points need a second window. Every table had the same grid in both
modes. The entries differ slightly, because the first windows differ and ngspice chooses its time
steps from them, so no fragment was equal byte for byte.

Note that the CPU seconds of a run vary with the load on a shared machine. The same batched sky130
work took 76.9 CPU s in a later run at the branch's base commit 553b0a0, a fifth less than in the
table, so the ratio carries that uncertainty. In that run, the normal mode at the base commit wrote
fragments and summaries of all four cells byte-identical to the batched mode of both columns.

## Tools and packages

`signoff` is a tool that the project needs. It is the project's sign-off, and only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`. The configurations are `signoff/sky130hd.toml` and `signoff/ihp-sg13g2.toml`, and
each includes its locked limits file.

Other tools used from the machine: ngspice 45 (with OSDI, for the sg13g2 PSP models), Yosys 0.69,
OpenSTA 3.1.0, Icarus Verilog 13 and make.

Python packages, all installed from PyPI by `make setup`: numpy, scipy, sympy, networkx, joblib,
spicelib, liberty-parser, matplotlib and pytest. None had to be replaced.

## Layout

| path | contents |
|---|---|
| `spec/ivory.toml`, `cells/` | the spec file with every corner, and one cell list a kit |
| `lib/KIT/CORNER/cells/` | committed Liberty fragments and cell summaries, one a cell, written by `make lib` (a reduced-supply corner also has `limits.json` beside `cells/`) |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `reports/KIT/CORNER.md` | grid sizes, worst midpoint and held-out errors of every arc, the power groups left out, and the kit median error, written by `make reports` |
| `doc/datasheet/` | two sample datasheet pages, written by `python -m ivory_span datasheet` |
| `reports/reduce.md` | the float64 reduction of 32x32 and 64x64 meshes timed, written by `make reduce-report` |
| `reports/nets.md` | each net class's order and its worst training and held-out errors against ngspice, written by `make nets` |
| `verilog/KIT/CORNER/` | Verilog cell models with specify blocks, one a cell, written by `make verilog` |
| `doc/design_review.rst` | the project's table of design-review findings and the measured CI step times |
| `tests/` | unit tests in folders that mirror the package, with `tests/cases/` for inputs the project writes (`tests/cases/nets/` holds the test nets and their generators, `tests/cases/design/` the small design and its generator, `tests/cases/reduced_limits/` a reduced-supply library of the nominal limits and its generator) and `tests/faults/` for the planted faults |

## Modules

The package `src/ivory_span/` has one folder a concern. You will find the Liberty names (`related_pin`,
`cell_rise`, `timing_sense`) used in the code as they are in the files.

| module | what you find there |
|---|---|
| `cli.py` | the command line (`char`, `speed`, `batching`, `merge`, `built`, `gates`, `left-out`, `report`, `datasheet`, `nets`, `net-check`, `verilog`, `views`), which parses arguments and maps errors to exit statuses |
| `spec.py` | the spec file reader, which names the file, line and key of every error |
| `pending.py` | the pending list reader, the accuracy gates and the checks of held-out and power records against the list |
| `report.py` | the corner reports |
| `kits/` | the one kit table (paths under the PDK root, pg pins, processes, Liberty folder) and the readers of the kit's SPICE netlist, Verilog and LEF |
| `spice/` | running ngspice and reading its output, the reader of model files and `.spiceinit`, the cache and run folders, the pool jobs whose errors come back as values, and the deck templates in `spice/decks/` |
| `liberty/` | the Liberty model (library, cell, pin, timing and internal_power groups, table), the kit header reader, the writer, the fragment reader and merge, and the parser of `function` and `when` expressions |
| `characterise/` | truth tables and arcs, DC states and leakage, the timing deck and its reader, supply energy and its settle test, input pin power, grid refinement a round at a time, the reduced-supply limits and their closure check, held-out points, the pool of decks, the speed measurements, and the phases that fill the Liberty model |
| `datasheet/` | the datasheet inputs and their checks, the error figures and the page |
| `reduce/` | the nodal matrices of an RC network, the series arithmetic, fraction-free elimination, the partition tree, suppression with de-cancellation, transfer functions and moments, and the Hurwitz approximation |
| `parasitics/` | the SPEF reader, the partition file reader and the nodal network of a net or coupled group |
| `dcalc/` | the sink response in closed form, the order choice and its bounds, the full-net and playback decks, the test net cases and their report, the effective capacitance and driver ramp, and the delays of a mapped design |
| `design/` | the design file, the Yosys map and its script, the mapped-netlist reader, and the views of the small design at one corner |
| `sdf/` | the SDF model and writer |
| `verilog/` | the cell models with specify blocks, the testbench and the Icarus run |
| `sta/` | the OpenSTA read check and its Tcl |

Characterisation fills a Liberty model for each cell and the writer prints it, so the merge and every
later writer read the model and never the characterisation results.
