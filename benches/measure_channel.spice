.control
save v(out) v(vin)
tran 0.5n 5u
let failed = 0
let worst = 0
foreach period 1 2 3 4
  let held = 1e9
  let sampled = 1e9
  let held_at = ($period + 0.99) * 1e-6
  let sampled_at = ($period + 0.43) * 1e-6
  meas tran held find v(out) at=$&held_at
  meas tran sampled find v(vin) at=$&sampled_at
  if held eq 1e9 | sampled eq 1e9
    let failed = 1
  end
  echo "sampled_$period = $&sampled"
  echo "held_$period = $&held"
  if abs(held - sampled) gt worst
    let worst = abs(held - sampled)
  end
end
let worst_error_mv = worst * 1000
if failed
  echo "worst_error_mv = failed"
else
  echo "worst_error_mv = $&worst_error_mv"
end
.endc
