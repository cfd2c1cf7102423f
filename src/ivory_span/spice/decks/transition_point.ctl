* point @index@
alterparam ramp_rise = @ramp_rise@
alterparam ramp_fall = @ramp_fall@
alterparam load = @load@
@window@
alterparam win = $win
reset
@side_states@
let t_edge2 = @t_start@ + @ramp_rise@ + $win
let t_stop = t_edge2 + @ramp_fall@ + $win
let t_step = t_stop / 500
tran $&t_step $&t_stop
let t_before2 = t_edge2 - 1e-4 * $win
meas tran delay1 trig v(@pin@) val=@input_rise_v@ rise=1 targ v(@output@) val=@output1_v@ @edge1@=1
meas tran transition1 trig v(@output@) val=@slew1_from_v@ @edge1@=1 targ v(@output@) val=@slew1_to_v@ @edge1@=1
meas tran delay2 trig v(@pin@) val=@input_fall_v@ fall=1 targ v(@output@) val=@output2_v@ @edge2@=1
meas tran transition2 trig v(@output@) val=@slew2_from_v@ @edge2@=1 targ v(@output@) val=@slew2_to_v@ @edge2@=1
meas tran settled1 find v(@output@) at=$&t_before2
let t_end = t_stop * 0.9999
meas tran settled2 find v(@output@) at=$&t_end
meas tran charge1 integ i(vswitch) from=@t_start@ to=$&t_before2
meas tran charge2 integ i(vswitch) from=$&t_edge2 to=$&t_stop
echo "point @index@ @report@"
let next_window = @min_window@
let next_window = @next_window@
set win = "$&next_window"
destroy all
