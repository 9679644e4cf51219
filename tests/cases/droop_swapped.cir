droop of 3 mV on the low hold and 1 mV on the high hold, each over 32 us
vout out 0 pwl(0 0.3 2.25u 0.3 33.49u 0.29707125 34u 1.5 34.75u 1.5 65.99u 1.49902375 66.1u 1.49902375)
.include ../../benches/measure_droop.spice
.end
