* ivory-span DC deck: @cell@ at @corner@, every input vector
@models@
.include "@netlist@"
.temp @temp@

.param vdd=@vdd@

* supplies
@supplies@

* inputs
@inputs@

xdut @connections@ @cell@

.control
set num_threads=1
@vectors@
quit
.endc
.end
