.control
save v(vdd) v(vddl) i(vvdd) i(vvddl)
tran 0.5n 4u
let average_power = 1e9
let supply_power = -(v(vdd) * i(vvdd) + v(vddl) * i(vvddl))
meas tran average_power avg supply_power from=2u to=4u
let power_mw = average_power * 1000
if average_power eq 1e9
  echo "power_mw = failed"
else
  echo "power_mw = $&power_mw"
end
.endc
