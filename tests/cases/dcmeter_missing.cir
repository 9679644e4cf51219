test bus readings without a held output
.param held_low=0.302 rate_low=30 held_high=1.496 rate_high=60
.include dcmeter_standin.spice
.include ../../benches/measure_dcmeter.spice
.end
