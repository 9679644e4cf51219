.control
save v(out) v(out_ref) v(vin) v(ready) v(tbus) v(vddl) v(az) v(az_ref) v(rd) v(rd_ref)
tran 0.5n 6u
let failed = 0

* ready in the period where observe is asserted, then the two periods that may convert in observe mode
* the error compares out with the copy in normal mode at the same instants, so the pedestal and gain
* error of the hold cancel; the absolute error compares out with the sampled input
let worst_observe = 0
let worst_observe_absolute = 0
foreach period 2 4 5
  let at_ready = 1e9
  let at_end = 1e9
  let normal_ready = 1e9
  let normal_end = 1e9
  let sampled = 1e9
  let ready_at = ($period + 0.94) * 1e-6
  let end_at = ($period + 0.99) * 1e-6
  let sampled_at = ($period + 0.43) * 1e-6
  meas tran at_ready find v(out) at=$&ready_at
  meas tran at_end find v(out) at=$&end_at
  meas tran normal_ready find v(out_ref) at=$&ready_at
  meas tran normal_end find v(out_ref) at=$&end_at
  meas tran sampled find v(vin) at=$&sampled_at
  if at_ready eq 1e9 | at_end eq 1e9 | normal_ready eq 1e9 | normal_end eq 1e9 | sampled eq 1e9
    let failed = 1
  end
  let error = 1000 * max(abs(at_ready - normal_ready), abs(at_end - normal_end))
  let absolute = 1000 * max(abs(at_ready - sampled), abs(at_end - sampled))
  echo "ready_error_$period = $&error"
  echo "absolute_error_$period = $&absolute"
  let period_number = ($period + 0)
  if period_number gt 2 & error gt worst_observe
    let worst_observe = error
  end
  if period_number gt 2 & absolute gt worst_observe_absolute
    let worst_observe_absolute = absolute
  end
  if period_number eq 2
    let mode_change_error_mv = error
    let mode_change_absolute_mv = absolute
  end
end

* ready must stay low in the first observe period and be high in the next
let ready_first = 1e9
let ready_next = 1e9
meas tran ready_first max v(ready) from=3.9u to=4u
meas tran ready_next max v(ready) from=4.9u to=5u
let ready_wrong = 0
if ready_first gt 0.6
  let ready_wrong = ready_wrong + 1
end
if ready_next lt 0.6
  let ready_wrong = ready_wrong + 1
end
if failed | ready_first eq 1e9 | ready_next eq 1e9
  echo "mode_change_error_mv = failed"
  echo "mode_change_absolute_mv = failed"
  echo "observe_error_mv = failed"
  echo "observe_absolute_mv = failed"
  echo "ready_wrong = failed"
else
  echo "mode_change_error_mv = $&mode_change_error_mv"
  echo "mode_change_absolute_mv = $&mode_change_absolute_mv"
  echo "observe_error_mv = $&worst_observe"
  echo "observe_absolute_mv = $&worst_observe_absolute"
  echo "ready_wrong = $&ready_wrong"
end

* the copy's phases come from the bench, so its az opening and rd closing must line up with the
* sequencer's in every measured period
let vddl_level = 1e9
meas tran vddl_level find v(vddl) at=1u
let half = vddl_level / 2
let skew_failed = 0
let worst_skew = 0
foreach period 2 4 5
  let from_at = ($period + 0.3) * 1e-6
  let az_open = 1e9
  let az_open_normal = 1e9
  let rd_close = 1e9
  let rd_close_normal = 1e9
  meas tran az_open when v(az)=$&half fall=1 td=$&from_at
  meas tran az_open_normal when v(az_ref)=$&half fall=1 td=$&from_at
  meas tran rd_close when v(rd)=$&half rise=1 td=$&from_at
  meas tran rd_close_normal when v(rd_ref)=$&half rise=1 td=$&from_at
  if vddl_level eq 1e9 | az_open eq 1e9 | az_open_normal eq 1e9 | rd_close eq 1e9 | rd_close_normal eq 1e9
    let skew_failed = 1
  end
  let skew = 1e9 * max(abs(az_open - az_open_normal), abs(rd_close - rd_close_normal))
  if skew gt worst_skew
    let worst_skew = skew
  end
end
if skew_failed
  echo "hold_skew_ns = failed"
else
  echo "hold_skew_ns = $&worst_skew"
end
.endc
