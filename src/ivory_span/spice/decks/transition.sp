* ivory-span transition deck: @cell@ at @corner@, input @pin@ to output @output@, side state @state@
@models@
.include "@netlist@"
.temp @temp@

* A tight reltol keeps measured times from moving with the window. The step is a 500th of a
* point's first simulated time, so a longer first window still moves a delay: sky130 inv_1 at
* ss_n40C_1v28 and 60 fF gave a cell_rise 2.64 ps longer with a first window of 140 ns than
* with one of 7 ns, accepted at 14 ns (tests/characterise/test_review_cases.py).
.option reltol=1e-6

* supplies
@supplies@

* switching input, rising then falling, and side inputs at the side state. The control
* loop alters the load and the ramp's corners at every point and never resets.
vswitch @pin@ 0 dc 0 pwl(0 0 @t_start@ 0 @ramp_end@ @vdd@ @fall_start@ @vdd@ @fall_end@ 0)
@side_inputs@

xdut @connections@ @cell@
cload @output@ 0 @first_load@

.control
set num_threads=1

* Vectors made here live in the const plot, which destroy all keeps; after a tran
* they are named with const., because a plain name would find a node first. The
* largest load already run and the longer delay plus transition measured there
* size the first window of a point. The ramp's corners are set as a vector, so
* they keep full precision.
let big_load = @seed_load@
let big_span = @seed_span@
let load_now = 0
let win = 0
let t_edge2 = 0
let t_fall_end = 0
let t_stop = 0
let t_step = 0
let pwl_corners = vector(10) * 0
let pwl_corners[2] = @t_start@
let pwl_corners[5] = @vdd@
let pwl_corners[7] = @vdd@

* Supply currents of the DC states after the first and the second edge, for the settle
* test of the supply current. An op takes the switching input's dc value, which is set
* back to the ramp's start before the first transient.
@leakage_vectors@
alter vswitch dc = @vdd@
op
@leakage1@
destroy all
alter vswitch dc = 0
op
@leakage2@
destroy all
@points@
quit
.endc
.end
