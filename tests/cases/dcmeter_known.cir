held 0.302 V falling 30 uV/us at 0.3 V and 1.496 V falling 60 uV/us at 1.5 V
.param held_low=0.302 rate_low=30 held_high=1.496 rate_high=60
.include dcmeter_standin.spice
vout out 0 pwl(0 {held_low} 34u {held_low} 66u {test_end_low} 98.5u {held_high} 99u {held_high} 131u {test_end_high} 131.01u {test_end_high})
.include ../../benches/measure_dcmeter.spice
.end
