.control
save v(out) v(vin)
tran 0.5n 8u
let failed = 0
let count = 0
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
foreach period 1 2 3 4 5 6 7
  let held = 1e9
  let sampled = 1e9
  let held_at = ($period + 0.99) * 1e-6
  let sampled_at = ($period + 0.43) * 1e-6
  meas tran held find v(out) at=$&held_at
  meas tran sampled find v(vin) at=$&sampled_at
  if held eq 1e9 | sampled eq 1e9
    let failed = 1
  end
  let sampled_$period = sampled
  let held_$period = held
  echo "sampled_$period = $&sampled"
  echo "held_$period = $&held"
  let count = count + 1
  let sum_x = sum_x + sampled
  let sum_y = sum_y + held
  let sum_xx = sum_xx + sampled * sampled
  let sum_xy = sum_xy + sampled * held
end

* least-squares line
let slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x)
let intercept = (sum_y - slope * sum_x) / count
let inl = 0
foreach period 1 2 3 4 5 6 7
  let residual = abs(held_$period - intercept - slope * sampled_$period)
  if residual gt inl
    let inl = residual
  end
end
let gain_error_pct = abs(slope - 1) * 100
let inl_mv = inl * 1000
let pedestal_mv = (intercept + slope * 0.9 - 0.9) * 1000
if failed
  echo "gain_error_pct = failed"
  echo "inl_mv = failed"
  echo "pedestal_mv = failed"
else
  echo "gain_error_pct = $&gain_error_pct"
  echo "inl_mv = $&inl_mv"
  echo "pedestal_mv = $&pedestal_mv"
end
.endc
