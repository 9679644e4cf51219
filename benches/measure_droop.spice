.control
save v(out)
tran 1n 66.1u
let failed = 0
let low_start = 1e9
let low_end = 1e9
let high_start = 1e9
let high_end = 1e9
meas tran low_start find v(out) at=2.25u
meas tran low_end find v(out) at=33.49u
meas tran high_start find v(out) at=34.75u
meas tran high_end find v(out) at=65.99u
if low_start eq 1e9 | low_end eq 1e9 | high_start eq 1e9 | high_end eq 1e9
  let failed = 1
end

* both windows last 31.24 us of the 32 us hold
let droop_low_mv = 1000 * abs(low_end - low_start) * 32 / 31.24
let droop_high_mv = 1000 * abs(high_end - high_start) * 32 / 31.24
let droop_mv = droop_low_mv
if droop_high_mv gt droop_low_mv
  let droop_mv = droop_high_mv
end
if failed
  echo "droop_mv = failed"
else
  echo "droop_low_mv = $&droop_low_mv"
  echo "droop_high_mv = $&droop_high_mv"
  echo "droop_mv = $&droop_mv"
end
.endc
