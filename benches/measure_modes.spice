.control
save v(out) v(vin) v(ready) v(tbus)
tran 0.5n 6u
let failed = 0

* ready in the period where observe is asserted, then the two periods that may convert in observe mode
let worst_observe = 0
foreach period 2 4 5
  let at_ready = 1e9
  let at_end = 1e9
  let sampled = 1e9
  let ready_at = ($period + 0.94) * 1e-6
  let end_at = ($period + 0.99) * 1e-6
  let sampled_at = ($period + 0.43) * 1e-6
  meas tran at_ready find v(out) at=$&ready_at
  meas tran at_end find v(out) at=$&end_at
  meas tran sampled find v(vin) at=$&sampled_at
  if at_ready eq 1e9 | at_end eq 1e9 | sampled eq 1e9
    let failed = 1
  end
  let error = 1000 * max(abs(at_ready - sampled), abs(at_end - sampled))
  echo "ready_error_$period = $&error"
  let period_number = ($period + 0)
  if period_number gt 2 & error gt worst_observe
    let worst_observe = error
  end
  if period_number eq 2
    let mode_change_error_mv = error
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
  echo "observe_error_mv = failed"
  echo "ready_wrong = failed"
else
  echo "mode_change_error_mv = $&mode_change_error_mv"
  echo "observe_error_mv = $&worst_observe"
  echo "ready_wrong = $&ready_wrong"
end
.endc
