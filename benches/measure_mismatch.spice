.control
save v(out) v(vin)
tran 0.5n 4u
let failed = 0
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
foreach period 1 2 3
  let held = 1e9
  let sampled = 1e9
  let held_at = ($period + 0.99) * 1e-6
  let sampled_at = ($period + 0.43) * 1e-6
  meas tran held find v(out) at=$&held_at
  meas tran sampled find v(vin) at=$&sampled_at
  if held eq 1e9 | sampled eq 1e9
    let failed = 1
  end
  let count = count + 1
  let sum_x = sum_x + sampled
  let sum_y = sum_y + held
  let sum_xx = sum_xx + sampled * sampled
  let sum_xy = sum_xy + sampled * held
end

* least-squares line through three points
let slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x)
let intercept = (sum_y - slope * sum_x) / count
let gain_error_pct = abs(slope - 1) * 100
let pedestal_mv = (intercept + slope * 0.9 - 0.9) * 1000
let pass = 0
if gain_error_pct le 0.5 & abs(pedestal_mv) le 20
  let pass = 1
end
if failed
  echo "pass = failed"
  echo "gain_error_pct = failed"
  echo "pedestal_mv = failed"
else
  echo "pass = $&pass"
  echo "gain_error_pct = $&gain_error_pct"
  echo "pedestal_mv = $&pedestal_mv"
end
.endc
