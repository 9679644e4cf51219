.control
save v(out) v(out_ref) v(bus) v(bus_ref) v(xdut.xcore.x) v(xdut.xcore.y) v(xref.xcore.x) v(xref.xcore.y)
tran 0.5n 3u
let failed = 0
let worst = 0
let worst_core = 0
let worst_buffer = 0
* 1.5 V held in the period at 1 us, 0.3 V in the next
let period = 1
foreach level high low
  let at = (period + 0.99) * 1e-6
  let period = period + 1
  let out_s = 1e9
  let out_r = 1e9
  let bus_s = 1e9
  let bus_r = 1e9
  let x_s = 1e9
  let x_r = 1e9
  let y_s = 1e9
  let y_r = 1e9
  meas tran out_s find v(out) at=$&at
  meas tran out_r find v(out_ref) at=$&at
  meas tran bus_s find v(bus) at=$&at
  meas tran bus_r find v(bus_ref) at=$&at
  meas tran x_s find v(xdut.xcore.x) at=$&at
  meas tran x_r find v(xref.xcore.x) at=$&at
  meas tran y_s find v(xdut.xcore.y) at=$&at
  meas tran y_r find v(xref.xcore.y) at=$&at
  if out_s eq 1e9 | out_r eq 1e9 | bus_s eq 1e9 | bus_r eq 1e9 | x_s eq 1e9 | x_r eq 1e9 | y_s eq 1e9 | y_r eq 1e9
    let failed = 1
  end

  * the buffer's share is what out moves beyond the bus
  let out_change = 1000 * (out_s - out_r)
  let bus_change = 1000 * (bus_s - bus_r)
  let buffer_change = out_change - bus_change
  let y_change = 1000 * (y_s - y_r)
  let xy_change = 1000 * ((x_s - y_s) - (x_r - y_r))
  echo "out_change_mv_$level = $&out_change"
  echo "bus_change_mv_$level = $&bus_change"
  echo "buffer_change_mv_$level = $&buffer_change"
  echo "y_change_mv_$level = $&y_change"
  echo "xy_change_mv_$level = $&xy_change"
  if abs(out_change) gt worst
    let worst = abs(out_change)
  end
  if abs(bus_change) gt worst_core
    let worst_core = abs(bus_change)
  end
  if abs(buffer_change) gt worst_buffer
    let worst_buffer = abs(buffer_change)
  end
end
if failed
  echo "step_error_mv = failed"
  echo "step_core_mv = failed"
  echo "step_buffer_mv = failed"
else
  echo "step_error_mv = $&worst"
  echo "step_core_mv = $&worst_core"
  echo "step_buffer_mv = $&worst_buffer"
end
.endc
