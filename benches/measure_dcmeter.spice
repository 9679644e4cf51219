.control
save v(out) v(tbus) v(source)
tran 1n 10.01u
let meter_ohm = @rmeter[resistance]
let bus_farad = @ctest[capacitance]

* readings less the input, because meas keeps only seven digits
let observe_error = v(tbus) - v(source)

* observe mode starts at 1 us; the buffer takes a few periods to recover from a step of the
* test bus, so the periods at 4 and 9 us are measured
let observe_low = 1e9
let observe_high = 1e9
let observe_input_low = 1e9
let observe_input_high = 1e9
meas tran observe_low avg observe_error from=4u to=5u
meas tran observe_high avg observe_error from=9u to=10u
meas tran observe_input_low find v(source) at=4.4375u
meas tran observe_input_high find v(source) at=9.4375u
echo "dcmeter meter_ohm $&meter_ohm"
echo "dcmeter bus_farad $&bus_farad"
echo "dcmeter timing observe 1e-6 500e-9 750e-9"
echo "dcmeter timing test 32.5e-6 500e-9 750e-9"
if observe_low eq 1e9 | observe_input_low eq 1e9
  echo "dcmeter difference observe failed"
else
  echo "dcmeter difference observe $&observe_input_low $&observe_low"
end
if observe_high eq 1e9 | observe_input_high eq 1e9
  echo "dcmeter difference observe failed"
else
  echo "dcmeter difference observe $&observe_input_high $&observe_high"
end

* test mode starts at 1 us, so the periods at 33.5 and 98.5 us are measured
alterparam observe_level=0
alterparam test_level=1
alterparam step_at=66.015u
reset
save v(out) v(tbus) v(source)
tran 1n 131.01u
let test_error = v(tbus) - v(source)
let held_error = v(out) - v(source)
let test_low = 1e9
let test_high = 1e9
let test_input_low = 1e9
let test_input_high = 1e9
let start_low = 1e9
let end_low = 1e9
let start_high = 1e9
let end_high = 1e9
meas tran test_low avg test_error from=33.5u to=66u
meas tran test_high avg test_error from=98.5u to=131u
meas tran test_input_low find v(source) at=33.9375u
meas tran test_input_high find v(source) at=98.9375u
meas tran start_low find held_error at=34.5u
meas tran end_low find held_error at=65.99u
meas tran start_high find held_error at=99.5u
meas tran end_high find held_error at=130.99u
if test_low eq 1e9 | test_input_low eq 1e9
  echo "dcmeter difference test failed"
else
  echo "dcmeter difference test $&test_input_low $&test_low"
end
if test_high eq 1e9 | test_input_high eq 1e9
  echo "dcmeter difference test failed"
else
  echo "dcmeter difference test $&test_input_high $&test_high"
end

* held output 1 us and 32.49 us into the measured periods
if start_low eq 1e9 | end_low eq 1e9
  echo "dcmeter held_difference failed"
else
  echo "dcmeter held_difference $&test_input_low 1e-6 $&start_low 32.49e-6 $&end_low"
end
if start_high eq 1e9 | end_high eq 1e9
  echo "dcmeter held_difference failed"
else
  echo "dcmeter held_difference $&test_input_high 1e-6 $&start_high 32.49e-6 $&end_high"
end
.endc
