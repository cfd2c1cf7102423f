* point @index@
alter cload c = @load@
let load_now = @load@
let win = @min_window@
if big_load > 0
  let win = max(@min_window@, @window_factor@ * big_span * load_now / big_load)
end
let pwl_corners[4] = @t_start@ + @ramp_rise@
let t_step = (pwl_corners[4] + 2 * win + @ramp_fall@) / 500

* Each attempt runs the point with twice the window of the one before, at the step
* of the first. An attempt whose output reached its rail before the second edge and at
* the end is measured when the supply current is back at leakage there too, or when it
* is the last, whose supply_settled then tells that its power is left out.
let attempt_count = 0
repeat @attempts@
  let attempt_count = attempt_count + 1
  let t_edge2 = pwl_corners[4] + win
  let t_fall_end = t_edge2 + @ramp_fall@
  let t_stop = t_fall_end + win
  let pwl_corners[6] = t_edge2
  let pwl_corners[8] = t_fall_end
  alter @vswitch[pwl] = pwl_corners
  tran $&t_step $&t_stop
  let t_before2 = const.t_edge2 - 1e-4 * const.win
  meas tran settled1 find v(@output@) at=$&t_before2
  let t_end = const.t_stop * 0.9999
  meas tran settled2 find v(@output@) at=$&t_end
@supply_measures@
@supply_settle@
  echo "attempt @index@ @attempt_report@"
  if abs(settled1 - @rail1@) <= @tolerance@ & abs(settled2 - @rail2@) <= @tolerance@ & (supply_settled = 1 | const.attempt_count = @attempts@)
    meas tran delay1 trig v(@pin@) val=@input_rise_v@ rise=1 targ v(@output@) val=@output1_v@ @edge1@=1
    meas tran transition1 trig v(@output@) val=@slew1_from_v@ @edge1@=1 targ v(@output@) val=@slew1_to_v@ @edge1@=1
    meas tran delay2 trig v(@pin@) val=@input_fall_v@ fall=1 targ v(@output@) val=@output2_v@ @edge2@=1
    meas tran transition2 trig v(@output@) val=@slew2_from_v@ @edge2@=1 targ v(@output@) val=@slew2_to_v@ @edge2@=1
    meas tran charge1 integ i(vswitch) from=@t_start@ to=$&t_before2
    meas tran charge2 integ i(vswitch) from=$&const.t_edge2 to=$&const.t_stop
    echo "point @index@ @report@"
    let span_now = max(delay1 + transition1, delay2 + transition2)
    if const.load_now > const.big_load
      let const.big_load = const.load_now
      let const.big_span = span_now
    end
    if const.load_now = const.big_load
      let const.big_span = max(const.big_span, span_now)
    end
    destroy all
    break
  end
  destroy all
  let win = 2 * win
end
