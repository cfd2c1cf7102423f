* ivory-span input power deck: @cell@ at @corner@, input @pin@ switching with side state @state@, no output switching
@models@
.include "@netlist@"
.temp @temp@

* The same tight reltol as the transition deck, so both energies come from one accuracy.
.option reltol=1e-6

* supplies
@supplies@

* switching input, rising then falling, side inputs at the side state and outputs at their load
vswitch @pin@ 0 dc 0 pwl(0 0 @t_start@ 0 @ramp_end@ @vdd@ @fall_start@ @vdd@ @fall_end@ 0)
@side_inputs@

xdut @connections@ @cell@
@loads@

.control
set num_threads=1

* Vectors made here live in the const plot, which destroy all keeps. The ramp's
* corners are set as a vector, so they keep full precision.
let win = 0
let t_edge2 = 0
let t_fall_end = 0
let t_stop = 0
let t_step = 0
let pwl_corners = vector(10) * 0
let pwl_corners[2] = @t_start@
let pwl_corners[5] = @vdd@
let pwl_corners[7] = @vdd@

* supply currents of the DC states after each edge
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
