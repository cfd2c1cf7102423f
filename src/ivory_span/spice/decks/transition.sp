* ivory-span transition deck: @cell@ at @corner@, input @pin@ to output @output@
@models@
.include "@netlist@"
.temp @temp@

* A tight reltol keeps measured times from moving with the window. The step is a 500th of the
* window, so a 95 ns window still moves a delay by about 1.5 ps.
.option reltol=1e-6

.param vdd=@vdd@
.param t_start=@t_start@
.param ramp_rise=1e-10 ramp_fall=1e-10 load=1e-15 win=@first_window@

* supplies
@supplies@

* switching input, rising then falling, and side inputs
vswitch @pin@ 0 pwl(0 0 {t_start} 0 {t_start+ramp_rise} {vdd} {t_start+ramp_rise+win} {vdd} {t_start+ramp_rise+win+ramp_fall} 0)
@side_inputs@

xdut @connections@ @cell@
cload @output@ 0 {load}

.control
set num_threads=1
set win = @first_window@
@points@
quit
.endc
.end
