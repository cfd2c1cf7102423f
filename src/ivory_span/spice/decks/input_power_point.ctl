* point @index@
let win = @first_window@
let pwl_corners[4] = @t_start@ + @ramp_rise@
let t_step = (pwl_corners[4] + 2 * win + @ramp_fall@) / 500

* Each attempt runs the point with twice the window of the one before. An attempt
* whose outputs stayed at their rails counts when the supply current is back at
* leakage before the second edge and at the end, or when it is the last, whose
* supply_settled then tells that the state's power is left out.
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
  let t_end = const.t_stop * 0.9999
@output_measures@
@supply_measures@
@supply_settle@
  echo "attempt @index@ @attempt_report@"
  if @outputs_settled@ & (supply_settled = 1 | const.attempt_count = @attempts@)
    echo "point @index@ @report@"
    destroy all
    break
  end
  destroy all
  let win = 2 * win
end
