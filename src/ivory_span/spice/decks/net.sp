* ivory-span @kind@ deck: @case@, @driver@ switching
* Linear elements only. The tolerances and the largest step keep every crossing well within the
* 1 ps that the order choice resolves.
.option reltol=1e-6 abstol=1e-18 vntol=1e-9 chgtol=1e-24

@circuit@

* switching source and the quiet drivers, held at 0 V
vswitch @source@ 0 dc 0 pwl(0 0 @first_rise@ 1)
@quiet@

.control
set num_threads=1
@points@
quit
.endc
.end
