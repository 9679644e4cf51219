.control
save v(out)
tran 0.5n 9u
let failed = 0
let short_up = 1e9
let settled_up = 1e9
let short_down = 1e9
let settled_down = 1e9
meas tran short_up find v(out) at=2.99u
meas tran settled_up find v(out) at=5.49u
meas tran short_down find v(out) at=6.49u
meas tran settled_down find v(out) at=8.99u
if short_up eq 1e9 | settled_up eq 1e9 | short_down eq 1e9 | settled_down eq 1e9
  let failed = 1
end
let error_up_mv = 1000 * abs(short_up - settled_up)
let error_down_mv = 1000 * abs(short_down - settled_down)
let error_mv = error_up_mv
if error_down_mv gt error_up_mv
  let error_mv = error_down_mv
end
if failed
  echo "error_mv = failed"
else
  echo "error_up_mv = $&error_up_mv"
  echo "error_down_mv = $&error_down_mv"
  echo "error_mv = $&error_mv"
end
.endc
